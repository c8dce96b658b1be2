// ------------------------------------------------------------------------------
// ogsp_tgmux2_1.v : model written by ogsparse views all
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module ogsp_tgmux2_1 (X, A0, A1, S);
    output X;
    input  A0;
    input  A1;
    input  S;

    assign X  = (A0 & ~S) | (A1 & S);

    specify
        (A0 => X) = (0.39672, 0.37882);
        (A1 => X) = (0.395321, 0.378989);
        (S *> X) = (0.370229, 0.354104);
    endspecify

endmodule
