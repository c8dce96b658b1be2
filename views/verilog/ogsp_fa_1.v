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
        (A *> S_N) = (0.530681, 0.512631);
        (B *> S_N) = (0.595727, 0.581925);
        (CI *> S_N) = (0.433639, 0.412391);
        (A => CO_N) = (0.504003, 0.486798);
        (B => CO_N) = (0.573277, 0.530426);
        (CI => CO_N) = (0.433064, 0.412257);
    endspecify

endmodule
