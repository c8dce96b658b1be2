// ------------------------------------------------------------------------------
// adder16_split_top.v : behavioural adder16 latches around a separate core
// ------------------------------------------------------------------------------

module adder16 (CLK, X, Y, Z, S);
    input         CLK;
    input  [15:0] X, Y, Z;
    output [15:0] S;

    reg  [15:0] x, y, z, sum, carry, result;
    wire [15:0] total;

    adder16_core core (.A(sum), .B(carry << 1), .S(total));

    always @*
        if (!CLK) {x, y, z} = {X, Y, Z};

    always @*
        if (CLK) begin
            sum   = x ^ y ^ z;
            carry = (x & y) | (x & z) | (y & z);
        end

    always @*
        if (!CLK) result = total;

    assign S = result;
endmodule
