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
        (P_N => GG_N) = (0.363419, 0.363738);
        (GPREV_N => GG_N) = (0.375966, 0.35891);
        (P_N => GP_N) = (0.336666, 0.338585);
        (PPREV_N => GP_N) = (0.327574, 0.344533);
    endspecify

endmodule
