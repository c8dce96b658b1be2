// ------------------------------------------------------------------------------
// adder16_tb.v : testbench of the three-operand adder
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

`ifndef DUT
`define DUT adder16
`endif
`define QUOTE(name) `"name`"

module adder16_tb;

    parameter WIDTH   = 16;
    parameter COUNT   = 10000;
    parameter SEED    = 1;
    parameter REPORTS = 10;

    localparam GROUPS  = WIDTH / 4;
    localparam CORNERS = 64 + 4 * GROUPS;
    localparam NAME    = `QUOTE(`DUT);

    // ---- clock phase, ns -----------------------------------------------------

    localparam HALF   = 5.0;
    localparam APPLY  = 1.0;
    localparam SAMPLE = 0.5;

    // ---- device --------------------------------------------------------------

    reg              CLK;
    reg  [WIDTH-1:0] X, Y, Z;
    wire [WIDTH-1:0] S;

    `DUT dut (.CLK(CLK), .X(X), .Y(Y), .Z(Z), .S(S));

    // ---- vectors -------------------------------------------------------------

    reg [WIDTH-1:0] cornerX [0:CORNERS-1];
    reg [WIDTH-1:0] cornerY [0:CORNERS-1];
    reg [WIDTH-1:0] cornerZ [0:CORNERS-1];
    integer corners;
    integer seed;

    task corner (input [WIDTH-1:0] x, input [WIDTH-1:0] y, input [WIDTH-1:0] z);
        begin
            cornerX[corners] = x;
            cornerY[corners] = y;
            cornerZ[corners] = z;
            corners = corners + 1;
        end
    endtask

    task rotations (input [WIDTH-1:0] a, input [WIDTH-1:0] b, input [WIDTH-1:0] c);
        begin
            corner(a, b, c);
            corner(b, c, a);
            corner(c, a, b);
        end
    endtask

    // Takes 32 bits a call from $random, so a given seed gives the same
    // operands in every simulator.
    task draw (output [WIDTH-1:0] value);
        integer offset;
        begin
            value = {WIDTH{1'b0}};
            for (offset = 0; offset < WIDTH; offset = offset + 32)
                value = (value << 32) | $unsigned($random(seed));
        end
    endtask

    localparam [WIDTH-1:0] ZERO  = {WIDTH{1'b0}};
    localparam [WIDTH-1:0] ONE   = {{WIDTH-1{1'b0}}, 1'b1};
    localparam [WIDTH-1:0] ONES  = {WIDTH{1'b1}};
    localparam [WIDTH-1:0] FIVES = {WIDTH/2{2'b01}};
    localparam [WIDTH-1:0] TENS  = {WIDTH/2{2'b10}};
    localparam [WIDTH-1:0] TOP   = ONE << (WIDTH - 1);

    integer group;
    integer pattern;

    // The compressor turns X, Y, Z into S_N and CO_N, so the core adds
    // X ^ Y ^ Z to maj(X, Y, Z) << 1. Operand 4 << 4k twice with 8 << 4k
    // gives both core operands bit 4k+3 alone, so the core makes the carry
    // out of bit 4k+3 and no other.
    initial begin
        corners = 0;

        // plain
        corner(ZERO, ZERO, ZERO);
        corner(ONES, ONES, ONES);
        rotations(ONES, ONES, ONE);
        rotations(TOP, TOP, ZERO);
        corner(TOP, TOP, TOP);

        // longest carry chains
        rotations(ONES, ONE, ZERO);
        rotations(ONE, ONES, ZERO);
        rotations(ONES, ONES, ONE << 1);
        rotations(TOP - 1, ONE, ZERO);
        rotations(ONES >> 1, ONES >> 1, ONE << 1);

        // alternating bits
        for (pattern = 0; pattern < 8; pattern = pattern + 1)
            corner(pattern[0] ? TENS : FIVES, pattern[1] ? TENS : FIVES,
                pattern[2] ? TENS : FIVES);
        rotations(FIVES, TENS, ONE);

        // each group's carry alone, from the core and from the compressor
        for (group = 0; group < GROUPS; group = group + 1) begin
            corner(ONE << (4 * group + 2), ONE << (4 * group + 2), ONE << (4 * group + 3));
            corner(ONE << (4 * group + 3), ONE << (4 * group + 3), ZERO);
        end

        // each group's carry through every bit above it
        for (group = 0; group < GROUPS; group = group + 1) begin
            corner(ONE << (4 * group + 2), ONE << (4 * group + 2),
                (ONES << (4 * group + 3)));
            corner(ONE << (4 * group + 2), ONE << (4 * group + 2),
                (ONE << (4 * group + 3)) | (FIVES & (ONES << (4 * group + 4))));
        end
    end

    // ---- checks --------------------------------------------------------------

    reg [WIDTH-1:0] heldX, heldY, heldZ, expected;
    reg [WIDTH+1:0] total;
    integer vectors;
    integer failures;
    integer index;
    reg     failed;

    task check (input [8*4-1:0] phase);
        begin
            if (S !== expected && !failed) begin
                failed = 1'b1;
                failures = failures + 1;
                if (failures <= REPORTS)
                    $display("%0s mismatch: vector %0d, %0s phase, X=%h Y=%h Z=%h S=%h expected %h",
                        NAME, index - 1, phase, heldX, heldY, heldZ, S, expected);
            end
        end
    endtask

    // ---- run -----------------------------------------------------------------

    // Vector i is applied in low phase i and read at the end of low phase i+1,
    // then again at the end of the high phase that follows, while the output
    // latches must still hold it.
    initial begin
        seed = SEED;
        failures = 0;
        CLK = 1'b1;
        {X, Y, Z} = {3 * WIDTH{1'b0}};
        #(HALF);
        vectors = corners + COUNT;
        $display("%0s bench: %0d corner and %0d random vectors, seed %0d",
            NAME, corners, COUNT, SEED);

        for (index = 0; index <= vectors; index = index + 1) begin
            CLK = 1'b0;
            #(APPLY);
            if (index > 0) begin
                heldX = X;
                heldY = Y;
                heldZ = Z;
                total = heldX + heldY + heldZ;
                expected = total[WIDTH-1:0];
            end
            if (index < corners) begin
                X = cornerX[index];
                Y = cornerY[index];
                Z = cornerZ[index];
            end else if (index < vectors) begin
                draw(X);
                draw(Y);
                draw(Z);
            end
            failed = 1'b0;
            #(HALF - APPLY - SAMPLE);
            if (index > 0)
                check("low");
            #(SAMPLE);
            CLK = 1'b1;
            #(HALF - SAMPLE);
            if (index > 0)
                check("high");
            #(SAMPLE);
        end

        if (failures > REPORTS)
            $display("%0s bench: %0d further mismatches not shown", NAME, failures - REPORTS);
        if (failures == 0)
            $display("%0s bench: PASS %0d vectors", NAME, vectors);
        else
            $display("%0s bench: FAIL %0d of %0d vectors", NAME, failures, vectors);
        $finish(0);
    end

endmodule
