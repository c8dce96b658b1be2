// ------------------------------------------------------------------------------
// adder16_garbled.v : adder16 source cut off in its port list
// ------------------------------------------------------------------------------

module adder16 (CLK, X, Y, Z, S);
    input         CLK;
    input  [15:0] X, Y,
    output [15:0] S;
    assign S = X + Y + ;
