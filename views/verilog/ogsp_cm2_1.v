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
        (G_N => GG_N) = (0.349431, 0.294333);
        (P_N => GG_N) = (0.344221, 0.34349);
        (GPREV_N => GG_N) = (0.355789, 0.337474);
        (P_N => GP_N) = (0.320758, 0.314599);
        (PPREV_N => GP_N) = (0.309031, 0.316622);
    endspecify

endmodule
