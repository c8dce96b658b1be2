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
        (A *> S_N) = (0.528614, 0.511473);
        (B *> S_N) = (0.591739, 0.579201);
        (CI *> S_N) = (0.430827, 0.408503);
        (A => CO_N) = (0.502898, 0.484655);
        (B => CO_N) = (0.570537, 0.524018);
        (CI => CO_N) = (0.430363, 0.408205);
    endspecify

endmodule
