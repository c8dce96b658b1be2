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
        (G_N => GG_N) = (0.37708, 0.312812);
        (P_N => GG_N) = (0.368396, 0.368576);
        (GPREV_N => GG_N) = (0.381875, 0.362796);
        (P_N => GP_N) = (0.339944, 0.341261);
        (PPREV_N => GP_N) = (0.329927, 0.347266);
    endspecify

endmodule
