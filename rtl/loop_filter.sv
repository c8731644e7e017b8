`timescale 1ps / 1ps

// Loop filter
module loop_filter #(
    parameter int CODE_WIDTH = 7,
    parameter int CODE_RANGE = 32,
    parameter int IIR_FRACTION = 8,
    parameter int FINE_INTEGER = 5,
    parameter int FINE_FRACTION = 12,
    parameter int ACCUMULATOR_FRACTION = 20,
    parameter logic [FINE_INTEGER+FINE_FRACTION-1:0] PRESET_FINE = 17'h10000,
    parameter logic [1:0] START_GEAR = 2'd2
) (
    input  logic                                   clock,
    input  logic                                   reset_n,
    input  logic signed [CODE_WIDTH-1:0]           code,
    input  logic [5:0]                             count,
    input  logic                                   count_readable,
    input  logic [2:0]                             iir_shift_first,
    input  logic [2:0]                             iir_shift_second,
    input  logic [3:0]                             frequency_shift,
    input  logic [3:0]                             acquisition_proportional_shift,
    input  logic [3:0]                             acquisition_second_proportional_shift,
    input  logic [3:0]                             acquisition_integral_shift,
    input  logic [3:0]                             tracking_proportional_shift,
    input  logic [3:0]                             tracking_second_proportional_shift,
    input  logic [3:0]                             tracking_integral_shift,
    input  logic [1:0]                             gear_request,
    input  logic                                   hold,
    input  logic                                   freeze,
    input  logic                                   load,
    input  logic [FINE_INTEGER+FINE_FRACTION-1:0]  load_word,
    input  logic [1:0]                             load_gear,
    input  logic signed [FINE_INTEGER+FINE_FRACTION:0] integrator_move,
    input  logic                                   integrator_move_carry,
    output logic [FINE_INTEGER+FINE_FRACTION-1:0]  fine_word,
    output logic [FINE_INTEGER+FINE_FRACTION-1:0]  fine_word_next,
    output logic [1:0]                             gear
);

    localparam logic [1:0] FREQUENCY = 2'd0;
    localparam logic [1:0] ACQUISITION = 2'd1;
    localparam logic [1:0] TRACKING = 2'd2;

    localparam int WORD = FINE_INTEGER + FINE_FRACTION;
    localparam int WIDTH = FINE_INTEGER + ACCUMULATOR_FRACTION + 4;
    localparam int IIR_WIDTH = CODE_WIDTH + IIR_FRACTION + 2;
    localparam int ALIGN = ACCUMULATOR_FRACTION - FINE_FRACTION;
    localparam int ERROR_SHIFT = ACCUMULATOR_FRACTION - IIR_FRACTION;
    localparam logic signed [WIDTH-1:0] FINE_MAX =
        (WIDTH'(1) <<< (FINE_INTEGER + ACCUMULATOR_FRACTION)) - 1;
    localparam logic signed [WIDTH-1:0] FINE_PRESET = WIDTH'(PRESET_FINE) <<< ALIGN;
    localparam logic signed [CODE_WIDTH:0] HALF_RANGE = (CODE_WIDTH + 1)'(CODE_RANGE / 2);
    localparam logic signed [CODE_WIDTH+1:0] JUMP_LIMIT = (CODE_WIDTH + 2)'(12);

    // Filter stage
    logic signed [IIR_WIDTH-1:0]  input_scaled;
    logic signed [IIR_WIDTH-1:0]  first_error, first_step;
    logic signed [IIR_WIDTH-1:0]  first_ahead, lead;
    logic signed [IIR_WIDTH-1:0]  second_step;
    logic signed [IIR_WIDTH-1:0]  first, first_next;
    logic signed [IIR_WIDTH-1:0]  second_negated, second_negated_next;
    logic signed [IIR_WIDTH-1:0]  step;
    logic [5:0]                   previous_count;
    logic                         previous_valid;
    logic                         previous_readable;
    logic signed [CODE_WIDTH:0]   difference, difference_next;
    logic                         difference_valid, difference_valid_next;
    logic                         pair_readable, pair_readable_next;
    logic signed [CODE_WIDTH+1:0] jump;

    // Update and output stages
    logic [1:0]                   requested_gear;
    logic [1:0]                   gear_next;
    logic [3:0]                   integral_shift, first_shift, second_shift;
    logic [3:0]                   first_shift_next, second_shift_next;
    logic                         proportional_on, second_on, proportional_on_next, second_on_next;
    logic signed [CODE_WIDTH:0]   difference_negated;
    logic signed [WIDTH-1:0]      error, change_less_one;
    logic signed [WIDTH-1:0]      update, update_next, update_delayed;
    logic signed [WIDTH-1:0]      proportional_first, proportional_second;
    logic signed [WIDTH-1:0]      move;
    logic [WIDTH-1:0]             output_sums [3], output_carries [3];
    logic signed [WIDTH-1:0]      output_sum;
    // The clamp leaves the top bits clear and the word drops the low fraction
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [WIDTH-1:0]      accumulator, accumulator_next;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [WORD-1:0]              filtered_word;
    logic signed [WIDTH-1:0]      load_value;

    function automatic logic signed [WIDTH-1:0] clamp(input logic signed [WIDTH-1:0] value);
        if (value < 0)
            return '0;
        else if (value > FINE_MAX)
            return FINE_MAX;
        else
            return value;
    endfunction

    // Shift right arithmetically in stages of 1, 2 and 4
    function automatic logic signed [IIR_WIDTH-1:0] shift_iir(
        input logic signed [IIR_WIDTH-1:0] value, input logic [2:0] amount);
        logic signed [IIR_WIDTH-1:0] result;
        result = value;
        for (int stage = 0; stage < 3; stage++)
            if (amount[stage])
                result = result >>> (1 << stage);
        return result;
    endfunction

    // Shift right arithmetically in stages of 1, 2, 4 and 8, or give zero when the term is off
    function automatic logic signed [WIDTH-1:0] shift_wide(
        input logic signed [WIDTH-1:0] value, input logic [3:0] amount, input logic on);
        logic signed [WIDTH-1:0] result;
        result = value;
        for (int stage = 0; stage < 4; stage++)
            if (amount[stage])
                result = result >>> (1 << stage);
        return result & {WIDTH{on}};
    endfunction

    // Pick the integral shift of the present gear
    assign integral_shift = (gear == ACQUISITION) ? acquisition_integral_shift : tracking_integral_shift;

    // Register the proportional shifts of the gear that the next edge brings, so that no decode of the
    // gear lies on the output's path. The frequency gear has no proportional term, and the second term is
    // off when its shift is zero. They follow every edge, held or not, and start off from reset, when the
    // change is zero and no shift would add anything.
    always_comb begin
        if (load)
            gear_next = load_gear;
        else if (hold)
            gear_next = gear;
        else
            gear_next = requested_gear;
    end
    assign first_shift_next = (gear_next == ACQUISITION) ? acquisition_proportional_shift
                                                         : tracking_proportional_shift;
    assign second_shift_next = (gear_next == ACQUISITION) ? acquisition_second_proportional_shift
                                                          : tracking_second_proportional_shift;
    assign proportional_on_next = (gear_next == ACQUISITION) || (gear_next == TRACKING);
    assign second_on_next = proportional_on_next && (second_shift_next != 4'd0);

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            first_shift <= '0;
            second_shift <= '0;
            proportional_on <= 1'b0;
            second_on <= 1'b0;
        end else begin
            first_shift <= first_shift_next;
            second_shift <= second_shift_next;
            proportional_on <= proportional_on_next;
            second_on <= second_on_next;
        end
    end

    // Run both IIR stages. The second is kept negated, since the error is its negative, and
    // -(a >>> s) = (~a >>> s) + 1 negates its step without another adder.
    assign input_scaled = IIR_WIDTH'(code) <<< IIR_FRACTION;
    prefix_adder #(.WIDTH(IIR_WIDTH)) first_error_adder (
        .a(input_scaled), .b(~first), .carry_in(1'b1), .sum(first_error));
    assign first_step = shift_iir(first_error, iir_shift_first);
    prefix_adder #(.WIDTH(IIR_WIDTH)) first_adder (
        .a(first), .b(first_step), .carry_in(1'b0), .sum(first_next));
    prefix_adder #(.WIDTH(IIR_WIDTH)) ahead_adder (
        .a(first), .b(second_negated), .carry_in(1'b0), .sum(first_ahead));
    prefix_adder #(.WIDTH(IIR_WIDTH)) lead_adder (
        .a(first_ahead), .b(first_step), .carry_in(1'b0), .sum(lead));
    assign second_step = shift_iir(~lead, iir_shift_second);
    prefix_adder #(.WIDTH(IIR_WIDTH)) second_adder (
        .a(second_negated), .b(second_step), .carry_in(1'b1), .sum(second_negated_next));

    // Difference consecutive readable counts, dropping wraps, so a held code's count still counts. A wrap
    // moves the count by a period's codes less the drift, which half the range drops only while a period
    // spans more codes than the chain. Where it spans fewer, 23 codes at the fast end, a wrap of a drift of
    // 9 codes a cycle reads -14, so a difference that jumps more than 12 from a readable one before is
    // dropped too: the drift moves by a code or two a cycle, a wrap by a period.
    assign difference_next = (CODE_WIDTH + 1)'(count) - (CODE_WIDTH + 1)'(previous_count);
    assign pair_readable_next = previous_valid && previous_readable && count_readable;
    assign jump = (CODE_WIDTH + 2)'(difference_next) - (CODE_WIDTH + 2)'(difference);
    assign difference_valid_next = pair_readable_next
        && (difference_next <= HALF_RANGE) && (difference_next >= -HALF_RANGE)
        && (!pair_readable || ((jump <= JUMP_LIMIT) && (jump >= -JUMP_LIMIT)));

    // Turn the late-positive code into a capacitance error. The error changes by the second stage's
    // registered step plus one, so the change less one ulp of the error is that step over a fraction of ones.
    // The step starts at -1, a change of zero.
    assign error = WIDTH'(second_negated) <<< ERROR_SHIFT;
    assign change_less_one = {step, {ERROR_SHIFT{1'b1}}};

    // Find the integral step of the present gear
    assign difference_negated = -difference;
    always_comb begin
        update_next = '0;
        case (gear)
            FREQUENCY:
                if (difference_valid)
                    update_next = shift_wide(WIDTH'(difference_negated) <<< ACCUMULATOR_FRACTION,
                                             frequency_shift, 1'b1);
            default: update_next = shift_wide(error, integral_shift, 1'b1);
        endcase
    end

    // The move plus its carry in. Ones below the word's fraction carry it in at the word's last bit.
    assign move = {(WIDTH - ALIGN)'(integrator_move), {ALIGN{integrator_move_carry}}};
    assign load_value = WIDTH'({1'b0, load_word}) <<< ALIGN;

    // Scale the error's change by the present gear, rounded up: ((x - 1) >>> s) + 1, with each one carried
    // into the sum. The output accumulates it, so a gear shift changes the next step and never steps the
    // output.
    assign proportional_first = shift_wide(change_less_one, first_shift, proportional_on);
    assign proportional_second = shift_wide(change_less_one, second_shift, second_on);

    // Accumulate the output in carry-save form: the integral step of two edges back, so the integral path
    // keeps its latency, the proportional change, and the band step last since it comes latest
    carry_save #(.WIDTH(WIDTH)) output_first (
        .a(accumulator), .b(update_delayed), .c(proportional_first), .carry_in(proportional_on),
        .sum(output_sums[0]), .carry(output_carries[0]));
    carry_save #(.WIDTH(WIDTH)) output_second (
        .a(output_sums[0]), .b(output_carries[0]), .c(proportional_second), .carry_in(second_on),
        .sum(output_sums[1]), .carry(output_carries[1]));
    carry_save #(.WIDTH(WIDTH)) output_third (
        .a(output_sums[1]), .b(output_carries[1]), .c(move), .carry_in(integrator_move_carry),
        .sum(output_sums[2]), .carry(output_carries[2]));
    prefix_adder #(.WIDTH(WIDTH), .KOGGE_STONE(1'b1)) output_adder (
        .a(output_sums[2]), .b(output_carries[2]), .carry_in(1'b0), .sum(output_sum));

    assign accumulator_next = clamp(output_sum);
    assign filtered_word = accumulator_next[ALIGN +: WORD];

    // Pick the word that leaves this edge
    always_comb begin
        if (load)
            fine_word_next = load_word;
        else if (hold || freeze)
            fine_word_next = fine_word;
        else
            fine_word_next = filtered_word;
    end

    // The word is the accumulator's integer and top fraction
    assign fine_word = accumulator[ALIGN +: WORD];

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            first <= '0;
            second_negated <= '0;
            step <= '1;
            previous_count <= '0;
            previous_valid <= 1'b0;
            previous_readable <= 1'b0;
            difference <= '0;
            difference_valid <= 1'b0;
            pair_readable <= 1'b0;
            update <= '0;
            update_delayed <= '0;
            accumulator <= FINE_PRESET;
            gear <= START_GEAR;
            requested_gear <= START_GEAR;
        end else if (load) begin
            first <= '0;
            second_negated <= '0;
            step <= '1;
            previous_count <= '0;
            previous_valid <= 1'b0;
            previous_readable <= 1'b0;
            difference <= '0;
            difference_valid <= 1'b0;
            pair_readable <= 1'b0;
            update <= '0;
            update_delayed <= '0;
            accumulator <= load_value;
            gear <= load_gear;
            requested_gear <= load_gear;
        end else if (!hold) begin
            first <= first_next;
            second_negated <= second_negated_next;
            step <= second_step;
            previous_count <= count;
            previous_valid <= 1'b1;
            previous_readable <= count_readable;
            difference <= difference_next;
            difference_valid <= difference_valid_next;
            pair_readable <= pair_readable_next;

            // Keep the integrator and drop the frequency gear's pending steps while frozen. The IIR and
            // the difference follow the code, so the next gear starts from the code of its first edge.
            if (freeze) begin
                update <= '0;
                update_delayed <= '0;
            end else begin
                update <= update_next;
                update_delayed <= update;
                accumulator <= accumulator_next;
            end
            gear <= requested_gear;
            requested_gear <= gear_request;
        end
    end

endmodule
