// ------------------------------------------------------------------------------
// ogsp_cm2_2.v : model written by ogsparse views all
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module ogsp_cm2_2 (GG_N, GP_N, G_N, P_N, GPREV_N, PPREV_N);
    output GG_N;
    output GP_N;
    input  G_N;
    input  P_N;
    input  GPREV_N;
    input  PPREV_N;

    assign GG_N    = G_N & (P_N | GPREV_N);
    assign GP_N    = P_N | PPREV_N;

    specify
        (G_N => GG_N) = (0.371603, 0.310501);
        (P_N => GG_N) = (0.363418, 0.363737);
        (GPREV_N => GG_N) = (0.375966, 0.35891);
        (P_N => GP_N) = (0.336618, 0.3385);
        (PPREV_N => GP_N) = (0.327535, 0.344473);
    endspecify

endmodule
