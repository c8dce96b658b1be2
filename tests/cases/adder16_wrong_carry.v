// ------------------------------------------------------------------------------
// adder16_wrong_carry.v : behavioural adder16 that drops the carry out of bit 7
// ------------------------------------------------------------------------------

module adder16 (CLK, X, Y, Z, S);
    input         CLK;
    input  [15:0] X, Y, Z;
    output [15:0] S;

    reg [15:0] x, y, z, sum, carry, result;
    wire [15:0] shifted = carry << 1;

    always @*
        if (!CLK) {x, y, z} = {X, Y, Z};

    always @*
        if (CLK) begin
            sum   = x ^ y ^ z;
            carry = (x & y) | (x & z) | (y & z);
        end

    always @*
        if (!CLK) begin
            result[15:8] = sum[15:8] + shifted[15:8];
            result[7:0]  = sum[7:0] + shifted[7:0];
        end

    assign S = result;
endmodule
