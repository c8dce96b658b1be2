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
        (A_N => G_N) = (0.311004, 0.301706);
        (B_N => G_N) = (0.300893, 0.306404);
        (A_N => P_N) = (0.33093, 0.276109);
        (B_N => P_N) = (0.332292, 0.287277);
    endspecify

endmodule
