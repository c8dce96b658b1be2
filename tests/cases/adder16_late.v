// ------------------------------------------------------------------------------
// adder16_late.v : behavioural adder16 with its sums one phase late
// ------------------------------------------------------------------------------

module adder16 (CLK, X, Y, Z, S);
    input         CLK;
    input  [15:0] X, Y, Z;
    output [15:0] S;

    reg [15:0] x, y, z, sum, carry, result, held, late;

    always @*
        if (!CLK) {x, y, z} = {X, Y, Z};

    always @*
        if (CLK) begin
            sum   = x ^ y ^ z;
            carry = (x & y) | (x & z) | (y & z);
        end

    always @*
        if (!CLK) result = sum + (carry << 1);

    // extra latch pair
    always @*
        if (CLK) held = result;

    always @*
        if (!CLK) late = held;

    assign S = late;
endmodule
