// ------------------------------------------------------------------------------
// ogsp_fa_1.v : model written by ogsparse views all
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module ogsp_fa_1 (CO_N, S_N, A, B, CI);
    output CO_N;
    output S_N;
    input  A;
    input  B;
    input  CI;

    assign S_N  = ~((A ^ B) ^ CI);
    assign CO_N = ~(((A & B) | (A & CI)) | (B & CI));

    specify
        (A *> S_N) = (0.547849, 0.529244);
        (B *> S_N) = (0.603286, 0.589853);
        (CI *> S_N) = (0.451133, 0.430373);
        (A => CO_N) = (0.453472, 0.446731);
        (B => CO_N) = (0.494856, 0.48272);
        (CI => CO_N) = (0.465017, 0.458733);
    endspecify

endmodule
