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
        (A_N => G_N) = (0.312514, 0.304092);
        (B_N => G_N) = (0.30243, 0.308684);
        (A_N => P_N) = (0.333386, 0.278556);
        (B_N => P_N) = (0.334769, 0.289805);
    endspecify

endmodule
