// ------------------------------------------------------------------------------
// ogsp_pg_1.v : model written by ogsparse views all
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module ogsp_pg_1 (G_N, P_N, A_N, B_N);
    output G_N;
    output P_N;
    input  A_N;
    input  B_N;

    assign G_N = A_N | B_N;
    assign P_N = A_N & B_N;

    specify
        (A_N => G_N) = (0.313844, 0.305279);
        (B_N => G_N) = (0.303129, 0.309314);
        (A_N => P_N) = (0.335049, 0.279011);
        (B_N => P_N) = (0.336887, 0.290653);
    endspecify

endmodule
