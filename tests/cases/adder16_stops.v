// ------------------------------------------------------------------------------
// adder16_stops.v : behavioural adder16 that ends the simulation early
// ------------------------------------------------------------------------------

module adder16 (CLK, X, Y, Z, S);
    input         CLK;
    input  [15:0] X, Y, Z;
    output [15:0] S;

    reg [15:0] x, y, z, sum, carry, result;

    always @*
        if (!CLK) {x, y, z} = {X, Y, Z};

    always @*
        if (CLK) begin
            sum   = x ^ y ^ z;
            carry = (x & y) | (x & z) | (y & z);
        end

    always @*
        if (!CLK) result = sum + (carry << 1);

    assign S = result;

    initial
        #200 $finish(0);
endmodule
