// ------------------------------------------------------------------------------
// adder16_long_chain.v : behavioural adder16 that loses the longest carry
// ------------------------------------------------------------------------------

module adder16 (CLK, X, Y, Z, S);
    input         CLK;
    input  [15:0] X, Y, Z;
    output [15:0] S;

    reg [15:0] x, y, z, sum, carry, result;
    wire [15:0] shifted = carry << 1;
    wire [15:0] propagate = sum ^ shifted;
    wire        chain = &propagate[14:2] && sum[1] && shifted[1];

    always @*
        if (!CLK) {x, y, z} = {X, Y, Z};

    always @*
        if (CLK) begin
            sum   = x ^ y ^ z;
            carry = (x & y) | (x & z) | (y & z);
        end

    // The carry that starts at bit 1 and runs to bit 15 is lost
    always @*
        if (!CLK) result = (sum + shifted) ^ {chain, 15'b0};

    assign S = result;
endmodule
