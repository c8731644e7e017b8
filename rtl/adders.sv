`timescale 1ps / 1ps

// Prefix adder
module prefix_adder #(
    parameter int WIDTH = 8,
    parameter bit KOGGE_STONE = 1'b0
) (
    input  logic [WIDTH-1:0] a,
    input  logic [WIDTH-1:0] b,
    input  logic             carry_in,
    output logic [WIDTH-1:0] sum
);

    localparam int LEVELS = (WIDTH > 1) ? $clog2(WIDTH) : 1;
    localparam int STAGES = KOGGE_STONE ? LEVELS + 1 : 2 * LEVELS;

    // Build the carries with a Brent-Kung tree: an up sweep that combines spans of 2, 4, 8 and so on at
    // the top bit of each span, then a down sweep that fills in the bits between. It needs about two
    // nodes a bit, and most stages of the pipelined filter have time for its twice as many levels. The
    // few sums on the longest paths ask for a Kogge-Stone tree, which combines every bit at every level.
    // The OR propagate gives the same carries and leaves no half adder for synthesis to find.
    logic [WIDTH-1:0] generates [STAGES];
    logic [WIDTH-1:0] propagates [STAGES];

    assign generates[0] = (a & b) | WIDTH'((a[0] | b[0]) & carry_in);
    assign propagates[0] = a | b;

    // Each node keeps its propagate, since synthesis would otherwise fold the tree back into a ripple of
    // adder cells. Bits that a stage passes on are plain wires, so no buffer is kept for them.
    for (genvar stage = 1; stage < STAGES; stage++) begin : tree
        localparam int UP = KOGGE_STONE || stage <= LEVELS;
        localparam int SPAN = UP ? (1 << (stage - 1)) : (1 << (2 * LEVELS - 1 - stage));
        for (genvar bit_index = 0; bit_index < WIDTH; bit_index++) begin : node
            localparam int COMBINE = KOGGE_STONE ? (bit_index >= SPAN)
                : UP ? ((bit_index + 1) % (2 * SPAN) == 0)
                : (bit_index >= 3 * SPAN - 1 && (bit_index + 1 - SPAN) % (2 * SPAN) == 0);
            if (COMBINE) begin : combined
                (* keep *) logic propagate;
                assign propagate = propagates[stage - 1][bit_index] & propagates[stage - 1][bit_index - SPAN];
                assign propagates[stage][bit_index] = propagate;
                assign generates[stage][bit_index] = generates[stage - 1][bit_index]
                    | (propagates[stage - 1][bit_index] & generates[stage - 1][bit_index - SPAN]);
            end else begin : passed
                assign propagates[stage][bit_index] = propagates[stage - 1][bit_index];
                assign generates[stage][bit_index] = generates[stage - 1][bit_index];
            end
        end
    end

    logic [WIDTH-1:0] half;
    logic [WIDTH-1:0] carries;

    assign half = a ^ b;
    assign carries = generates[STAGES - 1];

    if (WIDTH > 1) begin : shifted
        assign sum = half ^ {carries[WIDTH-2:0], carry_in};
    end else begin : single
        assign sum = half ^ carry_in;
    end

endmodule

// Carry-save adder
module carry_save #(
    parameter int WIDTH = 8
) (
    input  logic [WIDTH-1:0] a,
    input  logic [WIDTH-1:0] b,
    input  logic [WIDTH-1:0] c,
    input  logic             carry_in,
    output logic [WIDTH-1:0] sum,
    output logic [WIDTH-1:0] carry
);

    logic [WIDTH-1:0] majority;

    // Shift the carries up one place, which frees the bottom bit for a carry in
    assign sum = a ^ b ^ c;
    assign majority = (a & b) | (a & c) | (b & c);

    if (WIDTH > 1) begin : shifted
        assign carry = {majority[WIDTH-2:0], carry_in};
    end else begin : single
        assign carry = carry_in;
    end

endmodule
