// ------------------------------------------------------------------------------
// ogsp_cm2_1.v : model written by ogsparse views all
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module ogsp_cm2_1 (GG_N, GP_N, G_N, P_N, GPREV_N, PPREV_N);
    output GG_N;
    output GP_N;
    input  G_N;
    input  P_N;
    input  GPREV_N;
    input  PPREV_N;

    assign GG_N    = G_N & (P_N | GPREV_N);
    assign GP_N    = P_N | PPREV_N;

    specify
        (G_N => GG_N) = (0.346819, 0.2917);
        (P_N => GG_N) = (0.341377, 0.340914);
        (GPREV_N => GG_N) = (0.353018, 0.334746);
        (P_N => GP_N) = (0.318251, 0.312093);
        (PPREV_N => GP_N) = (0.306629, 0.314212);
    endspecify

endmodule
