// ------------------------------------------------------------------------------
// adder16_port_width.v : behavioural adder16 with a two-bit net on a one-bit pin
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

    // Icarus prunes the upper bit and warns, so the sums stay right
    sg13g2_buf_1 drive (.X(S[0]), .A({1'b0, result[0]}));
    assign S[15:1] = result[15:1];
endmodule
