`timescale 1ps / 1ps

// Band search and band steps
module band_search #(
    parameter logic [5:0] RESET_BAND = 6'd32,
    parameter int FINE_WIDTH = 17,
    parameter int COUNT_WIDTH = 9
) (
    input  logic                   clock,
    input  logic                   reset_n,
    input  logic                   count_clk,
    input  logic                   restart,
    input  logic                   halt,
    input  logic                   start_search,
    input  logic                   start_check,
    input  logic                   load,
    input  logic [5:0]             load_band,
    input  logic                   step_up_request,
    input  logic                   step_down_request,
    input  logic                   measure_up,
    input  logic                   measure_down,
    input  logic                   rail_enable,
    input  logic                   choice_up,
    input  logic                   choice_down,
    input  logic                   clear_steps,
    input  logic [FINE_WIDTH-1:0]  fine_word,
    output logic [5:0]             band,
    output logic                   highest_band,
    output logic                   lowest_band,
    output logic                   presc_en,
    output logic                   search_done,
    output logic                   check_done,
    output logic [COUNT_WIDTH-1:0] window_count,
    output logic                   band_up,
    output logic                   band_down,
    output logic                   rail_fail,
    output logic                   steps_spent,
    output logic                   beyond_end
);

    localparam int SEARCH_CYCLES = 32;
    localparam int CHOICE_CYCLES = 64;
    localparam int SETTLE_CYCLES = 3;
    localparam int RAIL_CYCLES = 16;
    localparam int END_BAND_CYCLES = 64;
    localparam int STEP_LIMIT = 3;

    localparam logic [3:0] LAST_BIT = 4'd5;
    localparam logic [3:0] CHOICE_FIRST = 4'd6;
    localparam logic [3:0] CHOICE_SECOND = 4'd7;
    localparam logic [3:0] CHECK = 4'd8;

    logic                   busy, busy_next;
    logic [3:0]             phase, phase_next;
    logic [7:0]             tick, tick_next;
    logic [7:0]             window_cycles, window_cycles_next;
    logic                   window_end;
    logic [5:0]             band_next, band_above, band_below;
    logic [5:0]             trial_bit;
    logic [5:0]             result;
    logic [COUNT_WIDTH-1:0] first_count, first_count_next;
    logic                   beyond_end_next;
    logic [COUNT_WIDTH:0]   first_distance, second_distance;
    logic                   presc_en_next;
    logic                   count_clear, count_clear_next;
    logic [COUNT_WIDTH-1:0] edges, edges_sum, edges_next;
    logic [COUNT_WIDTH-1:0] count, count_inverted;
    logic                   at_top, at_bottom, outward, rail_step, choice_step;
    logic [6:0]             rail_count, rail_count_next, rail_cycles;
    logic                   rail_top, rail_top_next;
    logic [1:0]             steps, steps_next;

    function automatic logic [7:0] cycles_of(input logic [3:0] which);
        return (which == CHOICE_FIRST || which == CHOICE_SECOND) ? 8'(CHOICE_CYCLES) : 8'(SEARCH_CYCLES);
    endfunction

    function automatic logic [COUNT_WIDTH:0] distance(input logic [COUNT_WIDTH-1:0] value);
        return (value >= COUNT_WIDTH'(CHOICE_CYCLES)) ? (COUNT_WIDTH + 1)'(value - COUNT_WIDTH'(CHOICE_CYCLES))
                                                      : (COUNT_WIDTH + 1)'(COUNT_WIDTH'(CHOICE_CYCLES) - value);
    endfunction

    // Count the prescaler output. count_clear (ref_clk into the counter's asynchronous clear) and
    // window_count (counter into ref_clk) cross with no synchroniser, since both move only while
    // the prescaler is stopped. The clear is released two reference periods before presc_en rises,
    // and the count is read one period after presc_en falls. Give both paths a false path, or a
    // maximum delay of one reference period, in the flow.
    // The counter keeps an inverted copy for the reference side, so that its own flops drive only the
    // increment. The inversion stops synthesis from merging the copy back into the counter.
    always_ff @(posedge count_clk or posedge count_clear) begin
        if (count_clear) begin
            edges <= '0;
            count_inverted <= '1;
        end else begin
            edges <= edges_next;
            count_inverted <= ~edges_next;
        end
    end

    // Stop at all ones, where the increment wraps to zero, with an OR rather than an enable on every flop
    prefix_adder #(.WIDTH(COUNT_WIDTH)) increment (.a(edges), .b('0), .carry_in(1'b1), .sum(edges_sum));
    assign edges_next = edges_sum | {COUNT_WIDTH{&edges}};

    assign count = ~count_inverted;
    assign window_count = count;

    // Time the count windows
    assign window_cycles = cycles_of(phase);
    assign window_end = busy && (tick == window_cycles + 8'(SETTLE_CYCLES));
    assign trial_bit = 6'd1 << (LAST_BIT - phase);
    assign result = (count >= COUNT_WIDTH'(SEARCH_CYCLES)) ? band : (band & ~trial_bit);
    assign first_distance = distance(first_count);
    assign second_distance = distance(count);

    // Find both neighbour bands with prefix adders, since a ripple increment would carry the band's end
    // test, which synthesis shares with it, onto the band step's path
    prefix_adder #(.WIDTH(6)) above (.a(band), .b(6'd0), .carry_in(1'b1), .sum(band_above));
    prefix_adder #(.WIDTH(6)) below (.a(band), .b(6'h3f), .carry_in(1'b0), .sum(band_below));

    // Watch the fine word for a rail
    assign at_top = (fine_word == '1);
    assign at_bottom = (fine_word == '0);
    assign outward = (at_top && highest_band) || (at_bottom && lowest_band);
    assign rail_cycles = (rail_count != 7'd0 && rail_top == at_top) ? rail_count + 7'd1 : 7'd1;
    // Compare the count before the increment, which takes the adder off the band step's path
    assign rail_step = rail_enable && (at_top || at_bottom) && !outward && rail_top == at_top
        && rail_count == 7'(RAIL_CYCLES - 1) && steps != 2'(STEP_LIMIT);
    assign choice_step = (choice_up || choice_down) && steps != 2'(STEP_LIMIT);
    assign steps_spent = steps == 2'(STEP_LIMIT);

    always_comb begin
        busy_next = busy;
        phase_next = phase;
        tick_next = tick;
        band_next = band;
        first_count_next = first_count;
        rail_count_next = '0;
        rail_top_next = rail_top;
        steps_next = steps;
        beyond_end_next = beyond_end;
        search_done = 1'b0;
        check_done = 1'b0;
        band_up = 1'b0;
        band_down = 1'b0;
        rail_fail = 1'b0;

        if (restart) begin
            busy_next = 1'b0;
            steps_next = '0;
        end else if (halt) begin
            busy_next = 1'b0;
        end else begin
            // Start, run and finish the count windows
            if (load) begin
                band_next = load_band;
            end else if (start_search) begin
                busy_next = 1'b1;
                phase_next = '0;
                tick_next = '0;
                band_next = 6'b100000;
            end else if (start_check) begin
                busy_next = 1'b1;
                phase_next = CHECK;
                tick_next = '0;
            end else if (busy && !window_end) begin
                tick_next = tick + 8'd1;
            end else if (window_end) begin
                tick_next = '0;
                if (phase < LAST_BIT) begin
                    phase_next = phase + 4'd1;
                    band_next = result | (trial_bit >> 1);
                end else if (phase == LAST_BIT) begin
                    band_next = result;
                    beyond_end_next = 1'b0;
                    if (result == 6'd63) begin
                        // Band 63 is kept only with the ring at 16 units faster than the target
                        busy_next = 1'b0;
                        search_done = 1'b1;
                        beyond_end_next = 1'b1;
                    end else begin
                        phase_next = CHOICE_FIRST;
                    end
                end else if (phase == CHOICE_FIRST) begin
                    first_count_next = count;
                    phase_next = CHOICE_SECOND;
                    band_next = band_above;
                end else if (phase == CHOICE_SECOND) begin
                    busy_next = 1'b0;
                    search_done = 1'b1;
                    if (second_distance >= first_distance) begin
                        band_next = band_below;
                        // Band 0 counted under the target is slower than it at 16 units
                        beyond_end_next = band == 6'd1 && first_count < COUNT_WIDTH'(CHOICE_CYCLES);
                    end
                end else begin
                    busy_next = 1'b0;
                    check_done = 1'b1;
                end
            end

            // Step toward a rail held for 16 cycles, or fail at an end band or after three steps. A choice
            // step after the frequency gear counts as a step too, and a lock clears the count.
            if (rail_enable && (at_top || at_bottom)) begin
                rail_top_next = at_top;
                rail_count_next = rail_cycles;
                if (outward) begin
                    if (rail_cycles == 7'(END_BAND_CYCLES))
                        rail_fail = 1'b1;
                end else if (rail_cycles == 7'(RAIL_CYCLES)) begin
                    rail_count_next = '0;
                    if (steps == 2'(STEP_LIMIT))
                        rail_fail = 1'b1;
                    else
                        steps_next = steps + 2'd1;
                end
            end
            if (choice_up || choice_down) begin
                if (steps == 2'(STEP_LIMIT))
                    rail_fail = 1'b1;
                else
                    steps_next = steps + 2'd1;
            end
            if (clear_steps)
                steps_next = '0;
        end

        // Step the band on a rail, on a choice or on request. Restart does not gate the step, which keeps
        // the bus off the filter's move, and the load on the next edge replaces the band and the integrator.
        // The pair measure's own steps leave band_up and band_down low, since they do not move the
        // integrator and a restart from the bus can stop them.
        if (!halt) begin
            if (rail_step) begin
                band_up = at_top;
                band_down = at_bottom;
            end
            if (choice_step) begin
                band_up = choice_up;
                band_down = choice_down;
            end
            if (step_up_request)
                band_up = 1'b1;
            if (step_down_request)
                band_down = 1'b1;
            if (band_up || measure_up)
                band_next = band_above;
            else if (band_down || measure_down)
                band_next = band_below;
        end
    end

    // Raise presc_en for exactly one window and clear the count while it is low
    assign window_cycles_next = cycles_of(phase_next);
    assign presc_en_next = busy_next && tick_next >= 8'(SETTLE_CYCLES)
        && tick_next < window_cycles_next + 8'(SETTLE_CYCLES);
    assign count_clear_next = !busy_next || tick_next == 8'd0;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            busy <= 1'b0;
            phase <= '0;
            tick <= '0;
            band <= RESET_BAND;
            highest_band <= (RESET_BAND == 6'd63);
            lowest_band <= (RESET_BAND == 6'd0);
            first_count <= '0;
            presc_en <= 1'b0;
            count_clear <= 1'b1;
            rail_count <= '0;
            rail_top <= 1'b0;
            steps <= '0;
            beyond_end <= 1'b0;
        end else begin
            busy <= busy_next;
            phase <= phase_next;
            tick <= tick_next;
            band <= band_next;
            highest_band <= (band_next == 6'd63);
            lowest_band <= (band_next == 6'd0);
            first_count <= first_count_next;
            presc_en <= presc_en_next;
            count_clear <= count_clear_next;
            rail_count <= rail_count_next;
            rail_top <= rail_top_next;
            steps <= steps_next;
            beyond_end <= beyond_end_next;
        end
    end

endmodule
