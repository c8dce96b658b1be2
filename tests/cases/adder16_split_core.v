// ------------------------------------------------------------------------------
// adder16_split_core.v : core adder of the split behavioural adder16
// ------------------------------------------------------------------------------

module adder16_core (A, B, S);
    input  [15:0] A, B;
    output [15:0] S;

    assign S = A + B;
endmodule
