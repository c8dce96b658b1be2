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
        (G_N => GG_N) = (0.352563, 0.295574);
        (P_N => GG_N) = (0.347372, 0.346423);
        (GPREV_N => GG_N) = (0.359853, 0.340016);
        (P_N => GP_N) = (0.32237, 0.315855);
        (PPREV_N => GP_N) = (0.310025, 0.317781);
    endspecify

endmodule
