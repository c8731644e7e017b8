`timescale 1ps / 1ps

// Band pair measure
module pair_measure #(
    parameter logic [5:0] RESET_BAND = 6'd32,
    parameter logic [6:0] RESET_STEP = 7'd72,
    parameter int FINE_INTEGER = 5,
    parameter int FINE_FRACTION = 12
) (
    input  logic                                  clock,
    input  logic                                  reset_n,
    input  logic                                  restart,
    input  logic                                  start,
    input  logic                                  measuring,
    input  logic                                  load,
    input  logic [5:0]                            load_band,
    input  logic [6:0]                            load_step,
    input  logic [5:0]                            band,
    input  logic [FINE_INTEGER-1:0]               word_units,
    input  logic [5:0]                            count,
    input  logic                                  count_readable,
    output logic                                  band_up,
    output logic                                  band_down,
    output logic                                  done,
    output logic                                  recentre,
    output logic [FINE_INTEGER+FINE_FRACTION-1:0] lock_word,
    output logic                                  lock_known,
    output logic                                  holding,
    output logic [FINE_INTEGER+FINE_FRACTION-1:0] hold_word,
    output logic                                  up_known,
    output logic [6:0]                            up_step,
    output logic                                  down_known,
    output logic [6:0]                            down_step,
    output logic [5:0]                            measured_band,
    output logic [6:0]                            step_up,
    output logic [6:0]                            step_down,
    output logic                                  up_valid,
    output logic                                  down_valid
);

    localparam int WORD = FINE_INTEGER + FINE_FRACTION;
    localparam int PARTS = 4;
    localparam int SETTLE_CYCLES = 4;
    localparam int DIFFS = 24;
    localparam int TIMEOUT_CYCLES = 255;
    localparam int DIFF_LIMIT = 12;
    localparam int HOLD_BELOW = 8;
    localparam int LOW_MAX = 15;
    localparam int STEP_MIN = 16;
    localparam int STEP_MAX = 95;
    localparam int MIDDLE = 16 << 2;
    // Half the largest pair step that the coarse bank has given (20.6 units), in quarter units
    localparam int REACH = 42;
    localparam logic signed [9:0] REACH_ABOVE = 10'(MIDDLE + REACH);
    localparam logic signed [9:0] REACH_BELOW = 10'(MIDDLE - REACH);
    localparam int SUM_WIDTH = 11;
    localparam int LAST_BIT = 23;

    // The quotient holds half-quarter units, 2 x 64 N / D, so the numerator starts shifted by 7 and the
    // quotient's 8 bits refuse a divisor shifted by 8
    localparam int QUOTIENT_BITS = 8;
    localparam int DIVIDE_WIDTH = SUM_WIDTH + 1;
    localparam int REMAINDER_WIDTH = DIVIDE_WIDTH - 1 + QUOTIENT_BITS - 1;
    localparam int POINT_SHIFT = FINE_FRACTION - 2;

    // Drift of each part
    logic                             active, active_next;
    logic                             pending, pending_next;
    logic                             second, second_next;
    logic [2:0]                       part, part_next;
    logic [7:0]                       tick, tick_next;
    logic [4:0]                       valid, valid_next;
    logic signed [SUM_WIDTH-1:0]      total, total_next, total_sum;
    logic signed [SUM_WIDTH-1:0]      sums [PARTS];
    logic signed [SUM_WIDTH-1:0]      sums_next [PARTS];
    logic [PARTS-1:0]                 missed, missed_next;
    logic [3:0]                       low, low_next, hold_low, moved_low;
    logic [5:0]                       centre, centre_next;
    logic [5:0]                       previous_count;
    logic                             previous_readable;
    logic signed [6:0]                difference;
    logic                             readable, settled, taken, full, finished, counting;

    // Divider operands
    logic signed [DIVIDE_WIDTH-1:0]   span, span_down, lock_signed;
    logic [DIVIDE_WIDTH-1:0]          divisor;
    logic                             divisor_negative;
    logic signed [DIVIDE_WIDTH-1:0]   down_numerator;
    logic [DIVIDE_WIDTH-1:0]          lock_magnitude;
    logic                             lock_below;
    logic signed [DIVIDE_WIDTH-1:0]   up_numerator, up_numerator_next, numerator;

    // Step division, for the up step in bits 0 to 7 and the down step in bits 8 to 15
    logic [4:0]                       bit_index, bit_next;
    logic [2:0]                       position;
    logic                             first_bit, last_bit;
    logic [REMAINDER_WIDTH-1:0]       start_remainder, remainder, remainder_next, remainder_in, trial;
    logic [REMAINDER_WIDTH:0]         trial_difference;
    logic [REMAINDER_WIDTH-1:0]       trial_remainder;
    logic                             step_bits, down_bits;
    logic [QUOTIENT_BITS-1:0]         quotient, quotient_next, quotient_out;
    logic                             overflow, overflow_next, overflow_in, start_overflow, take_bit;
    logic [QUOTIENT_BITS-1:0]         rounded_below, rounded_above;
    logic [6:0]                       rounded;
    logic                             last_take, in_range, up_kept, down_kept;

    // Lock point division, in bits 1 to 8
    logic                             lock_dividing, lock_first;
    logic [2:0]                       lock_position;
    logic [REMAINDER_WIDTH-1:0]       lock_remainder, lock_remainder_in, lock_trial;
    logic [REMAINDER_WIDTH:0]         lock_difference;
    logic [QUOTIENT_BITS-1:0]         lock_quotient, lock_quotient_out;
    logic                             lock_overflow, lock_overflow_in, lock_take, lock_negative;

    // Lock point
    logic [QUOTIENT_BITS-1:0]         lock_step;
    logic signed [9:0]                point, point_next, moved;
    logic                             point_known, nearer_up, nearer_down;
    logic [WORD-1:0]                  point_word, point_word_next, moved_word, moved_word_next;
    logic                             lock_known_held, lock_up_held, lock_down_held;

    // Measured pairs
    logic [5:0]                       measured_band_next;
    logic [6:0]                       band_under, band_over;
    logic [6:0]                       step_up_next, step_down_next;
    logic                             up_valid_next, down_valid_next;
    logic                             same_band, band_below, band_above;

    // Hold 8 units below and above the frequency gear's word, or the moved lock point, inside the fine range
    function automatic logic [3:0] low_of(input logic [FINE_INTEGER-1:0] units);
        if (units < FINE_INTEGER'(HOLD_BELOW))
            return '0;
        else if (units - FINE_INTEGER'(HOLD_BELOW) > FINE_INTEGER'(LOW_MAX))
            return 4'(LOW_MAX);
        else
            return 4'(units - FINE_INTEGER'(HOLD_BELOW));
    endfunction

    assign hold_low = low_of(word_units);
    assign moved_low = low_of(point_word[WORD-1:FINE_FRACTION]);

    // Hold lo + 16 for parts 0 and 1, and lo for parts 2 and 3, the edge before a second measure and the
    // second measure's division
    assign holding = active && (part < 3'(PARTS) || pending || second);
    assign hold_word = {FINE_INTEGER'({part < 3'd2, low}), FINE_FRACTION'(0)};

    // Look up the pair that a step from the present band takes. The bands either side of the measured one
    // are registered, so only equalities lie on the band step's path.
    assign same_band = band == measured_band;
    assign band_below = 7'(band) == band_under;
    assign band_above = 7'(band) == band_over;
    assign up_known = (same_band && up_valid) || (band_below && down_valid);
    assign up_step = (same_band && up_valid) ? step_up : step_down;
    assign down_known = (band_above && up_valid) || (same_band && down_valid);
    assign down_step = (band_above && up_valid) ? step_up : step_down;

    // Take a readable count's move from the edge before, dropping wraps
    assign difference = 7'(count) - 7'(previous_count);
    assign readable = count_readable && previous_readable
        && difference >= -7'(DIFF_LIMIT) && difference <= 7'(DIFF_LIMIT);
    assign settled = tick >= 8'(SETTLE_CYCLES);
    assign taken = settled && readable;
    assign full = taken && valid == 5'(DIFFS - 1);
    assign finished = full || tick == 8'(TIMEOUT_CYCLES);
    assign total_sum = total + SUM_WIDTH'(difference);

    // Divide 16 (P3 - P2) for the up step, 16 (P1 - P0) for the down step and 16 (-P2) for the lock point
    // past lo, each by P1 - P2, with the divisor's sign moved onto the numerator. Register the operands
    // from the sums on every edge, since P0 to P2 are final at least one edge before a division takes
    // them. P3 is final only on the edge that starts the up step, so part 3 runs its own numerator from
    // P2 through its settling edges. When part 3 does not run, the registered divisor is an edge late for
    // the up step, which is not kept.
    assign span = DIVIDE_WIDTH'(sums[1]) - DIVIDE_WIDTH'(sums[2]);
    assign span_down = span < 0 ? DIVIDE_WIDTH'(sums[0]) - DIVIDE_WIDTH'(sums[1])
                                : DIVIDE_WIDTH'(sums[1]) - DIVIDE_WIDTH'(sums[0]);
    assign lock_signed = span < 0 ? DIVIDE_WIDTH'(sums[2]) : -DIVIDE_WIDTH'(sums[2]);

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            divisor <= '0;
            divisor_negative <= 1'b0;
            down_numerator <= '0;
            lock_magnitude <= '0;
            lock_below <= 1'b0;
        end else begin
            divisor <= span < 0 ? DIVIDE_WIDTH'(-span) : DIVIDE_WIDTH'(span);
            divisor_negative <= span < 0;
            down_numerator <= span_down;
            lock_magnitude <= lock_signed < 0 ? DIVIDE_WIDTH'(-lock_signed) : DIVIDE_WIDTH'(lock_signed);
            lock_below <= lock_signed < 0;
        end
    end

    always_comb begin
        if (counting && part == 3'd3 && !settled)
            up_numerator_next = divisor_negative ? DIVIDE_WIDTH'(sums[2]) : -DIVIDE_WIDTH'(sums[2]);
        else if (counting && part == 3'd3 && taken)
            up_numerator_next = divisor_negative ? up_numerator - DIVIDE_WIDTH'(difference)
                                                 : up_numerator + DIVIDE_WIDTH'(difference);
        else
            up_numerator_next = up_numerator;
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            up_numerator <= '0;
        else
            up_numerator <= up_numerator_next;
    end

    assign step_bits = bit_index < 5'(2 * QUOTIENT_BITS);
    assign down_bits = bit_index >= 5'(QUOTIENT_BITS);
    assign numerator = down_bits ? down_numerator : up_numerator;

    // Start each quotient from the shifted numerator, refusing a quotient of 256 or more
    assign position = 3'd7 - bit_index[2:0];
    assign first_bit = bit_index[2:0] == 3'd0;
    assign last_bit = bit_index[2:0] == 3'd7;
    assign start_remainder = numerator > 0 ? REMAINDER_WIDTH'(numerator) << (QUOTIENT_BITS - 1) : '0;
    assign start_overflow = divisor == '0 || numerator <= 0
        || (DIVIDE_WIDTH + 1)'(numerator) >= (DIVIDE_WIDTH + 1)'(divisor) << 1;
    assign remainder_in = first_bit ? start_remainder : remainder;
    assign overflow_in = first_bit ? start_overflow : overflow;

    // Take one quotient bit a cycle by restoring division. The sign of one subtraction gives the bit.
    assign trial = REMAINDER_WIDTH'(divisor) << position;
    prefix_adder #(.WIDTH(REMAINDER_WIDTH + 1)) trial_adder (
        .a({1'b0, remainder_in}), .b(~{1'b0, trial}), .carry_in(1'b1), .sum(trial_difference));
    assign take_bit = !overflow_in && !trial_difference[REMAINDER_WIDTH];
    assign trial_remainder = trial_difference[REMAINDER_WIDTH-1:0];
    assign quotient_out = (first_bit ? '0 : quotient) | (QUOTIENT_BITS'(take_bit) << position);

    // Round the half-quarter units to quarter units and keep a step in range. A step needs its own part
    // and both parts in the band, whose difference scales it. The last bit only picks between the two
    // roundings of the bits above it, which leaves the increment and the range checks off its path.
    assign rounded_below = QUOTIENT_BITS'(quotient[QUOTIENT_BITS-1:1]);
    assign rounded_above = QUOTIENT_BITS'(quotient[QUOTIENT_BITS-1:1]) + QUOTIENT_BITS'(1);
    assign last_take = !overflow && !trial_difference[REMAINDER_WIDTH];
    assign rounded = last_take ? 7'(rounded_above) : 7'(rounded_below);
    assign in_range = !overflow && (last_take
        ? rounded_above >= QUOTIENT_BITS'(STEP_MIN) && rounded_above <= QUOTIENT_BITS'(STEP_MAX)
        : rounded_below >= QUOTIENT_BITS'(STEP_MIN) && rounded_below <= QUOTIENT_BITS'(STEP_MAX));
    assign up_kept = in_range && centre != 6'd63 && (missed & 4'b1110) == '0;
    assign down_kept = in_range && centre != 6'd0 && (missed & 4'b0111) == '0;

    // Divide for the lock point while the up step runs, since its operands are final by then
    assign lock_dividing = active && part == 3'(PARTS) && bit_index >= 5'd1 && bit_index <= 5'd8;
    assign lock_first = bit_index == 5'd1;
    assign lock_position = 3'(5'd8 - bit_index);
    assign lock_remainder_in = lock_first ? REMAINDER_WIDTH'(lock_magnitude) << (QUOTIENT_BITS - 1)
                                          : lock_remainder;
    assign lock_overflow_in = lock_first
        ? divisor == '0 || lock_magnitude == '0 || (DIVIDE_WIDTH + 1)'(lock_magnitude) >= (DIVIDE_WIDTH + 1)'(divisor) << 1
        : lock_overflow;
    assign lock_trial = REMAINDER_WIDTH'(divisor) << lock_position;
    prefix_adder #(.WIDTH(REMAINDER_WIDTH + 1)) lock_adder (
        .a({1'b0, lock_remainder_in}), .b(~{1'b0, lock_trial}), .carry_in(1'b1), .sum(lock_difference));
    assign lock_take = !lock_overflow_in && !lock_difference[REMAINDER_WIDTH];
    assign lock_quotient_out = (lock_first ? '0 : lock_quotient) | (QUOTIENT_BITS'(lock_take) << lock_position);

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            lock_remainder <= '0;
            lock_quotient <= '0;
            lock_overflow <= 1'b0;
            lock_negative <= 1'b0;
        end else if (lock_dividing) begin
            lock_remainder <= lock_take ? lock_difference[REMAINDER_WIDTH-1:0] : lock_remainder_in;
            lock_quotient <= lock_quotient_out;
            lock_overflow <= lock_overflow_in;
            if (lock_first)
                lock_negative <= lock_below;
        end
    end

    // Start the acquisition from the measured lock point. A first measure whose point lies more than REACH
    // from 16 units moves to that neighbour by the pair's step and measures again around it, and the word
    // stays in range. Both stages are registered on every edge, and the second settles after the down step
    // is kept, well before the last bit.
    assign lock_step = QUOTIENT_BITS'((9'(lock_quotient) + 9'd1) >> 1);
    assign point_next = lock_negative ? $signed(10'({low, 2'b00})) - $signed(10'(lock_step))
                                      : $signed(10'({low, 2'b00})) + $signed(10'(lock_step));
    assign point_known = !lock_overflow && (missed & 4'b0110) == '0;
    assign nearer_up = point_known && !second && point > REACH_ABOVE && up_valid;
    assign nearer_down = point_known && !second && !nearer_up && point < REACH_BELOW && down_valid;
    always_comb begin
        if (nearer_up)
            moved = point - $signed(10'(step_up));
        else if (nearer_down)
            moved = point + $signed(10'(step_down));
        else
            moved = point;
        if (moved < 0)
            point_word_next = '0;
        else if (moved >= 10'sd1 <<< (WORD - POINT_SHIFT))
            point_word_next = '1;
        else
            point_word_next = WORD'(moved) << POINT_SHIFT;
    end

    // A second measure that cannot read its lock point starts from the moved one
    assign lock_word = (second && !lock_known_held) ? moved_word : point_word;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            point <= '0;
            point_word <= '0;
            lock_known_held <= 1'b0;
            lock_up_held <= 1'b0;
            lock_down_held <= 1'b0;
        end else begin
            point <= point_next;
            point_word <= point_word_next;
            lock_known_held <= point_known;
            lock_up_held <= nearer_up;
            lock_down_held <= nearer_down;
        end
    end

    always_comb begin
        active_next = active;
        pending_next = 1'b0;
        second_next = second;
        moved_word_next = moved_word;
        part_next = part;
        tick_next = tick;
        valid_next = valid;
        total_next = total;
        for (int index = 0; index < PARTS; index++)
            sums_next[index] = sums[index];
        missed_next = missed;
        low_next = low;
        centre_next = centre;
        bit_next = bit_index;
        remainder_next = remainder;
        quotient_next = quotient;
        overflow_next = overflow;
        measured_band_next = measured_band;
        step_up_next = step_up;
        step_down_next = step_down;
        up_valid_next = up_valid;
        down_valid_next = down_valid;
        band_up = 1'b0;
        band_down = 1'b0;
        done = 1'b0;
        recentre = 1'b0;
        lock_known = 1'b0;
        counting = 1'b0;

        if (restart || (active && !measuring && !start)) begin
            // Stop with the steps as they were when the sequencer leaves the measure or restarts
            active_next = 1'b0;
        end else if (load) begin
            // Keep the band_step register's value for both pairs of a preset band
            measured_band_next = load_band;
            step_up_next = load_step;
            step_down_next = load_step;
            up_valid_next = 1'b1;
            down_valid_next = 1'b1;
        end else if (start || pending) begin
            // A second measure keeps the low hold and the band that the first one moved to
            if (start) begin
                low_next = hold_low;
                centre_next = band;
                second_next = 1'b0;
            end
            active_next = 1'b1;
            tick_next = '0;
            valid_next = '0;
            total_next = '0;
            for (int index = 0; index < PARTS; index++)
                sums_next[index] = '0;
            missed_next = '0;
            bit_next = '0;

            // Run part 0 in the band below, or skip it in band 0
            if (band != 6'd0) begin
                part_next = 3'd0;
                band_down = 1'b1;
            end else begin
                part_next = 3'd1;
            end
        end else if (active && part < 3'(PARTS)) begin
            // Count the drift of 24 readable cycles, or stop at the timeout with what was taken
            counting = 1'b1;
            if (taken) begin
                total_next = total_sum;
                valid_next = valid + 5'd1;
            end
            tick_next = tick + 8'd1;
            if (finished) begin
                // Note a part that timed out, since its drift was too fast, too slow or too garbled to read
                for (int index = 0; index < PARTS; index++) begin
                    if (part == 3'(index)) begin
                        sums_next[index] = taken ? total_sum : total;
                        if (!full)
                            missed_next[index] = 1'b1;
                    end
                end
                tick_next = '0;
                valid_next = '0;
                total_next = '0;
                case (part)
                    3'd0: begin
                        part_next = 3'd1;
                        band_up = 1'b1;
                    end
                    3'd1: part_next = 3'd2;
                    3'd2: begin
                        if (centre != 6'd63) begin
                            part_next = 3'd3;
                            band_up = 1'b1;
                        end else begin
                            part_next = 3'(PARTS);
                            bit_next = '0;
                        end
                    end
                    default: begin
                        part_next = 3'(PARTS);
                        band_down = 1'b1;
                        bit_next = '0;
                    end
                endcase
            end
        end else if (active) begin
            // Divide for the up step's bits 7 to 0, then the down step's, and end with the lock point
            bit_next = bit_index + 5'd1;
            if (step_bits) begin
                remainder_next = take_bit ? trial_remainder : remainder_in;
                quotient_next = quotient_out;
                overflow_next = overflow_in;
                if (last_bit && !down_bits) begin
                    step_up_next = up_kept ? rounded : step_up;
                    up_valid_next = up_kept;
                end else if (last_bit) begin
                    step_down_next = down_kept ? rounded : step_down;
                    down_valid_next = down_kept;
                end
            end else if (bit_index == 5'(LAST_BIT)) begin
                measured_band_next = centre;
                band_up = lock_up_held;
                band_down = lock_down_held;
                lock_known = lock_known_held || second;
                if (lock_up_held || lock_down_held) begin
                    // Move to the neighbour and measure again around the moved point, which is kept
                    low_next = moved_low;
                    centre_next = lock_up_held ? centre + 6'd1 : centre - 6'd1;
                    second_next = 1'b1;
                    pending_next = 1'b1;
                    moved_word_next = point_word;
                    recentre = 1'b1;
                end else begin
                    active_next = 1'b0;
                    done = 1'b1;
                end
            end
        end
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            active <= 1'b0;
            pending <= 1'b0;
            second <= 1'b0;
            moved_word <= '0;
            part <= '0;
            tick <= '0;
            valid <= '0;
            total <= '0;
            for (int index = 0; index < PARTS; index++)
                sums[index] <= '0;
            missed <= '0;
            low <= '0;
            centre <= RESET_BAND;
            bit_index <= '0;
            remainder <= '0;
            quotient <= '0;
            overflow <= 1'b0;
            previous_count <= '0;
            previous_readable <= 1'b0;
            measured_band <= RESET_BAND;
            band_under <= 7'(RESET_BAND) - 7'd1;
            band_over <= 7'(RESET_BAND) + 7'd1;
            step_up <= RESET_STEP;
            step_down <= RESET_STEP;
            up_valid <= 1'b1;
            down_valid <= 1'b1;
        end else begin
            active <= active_next;
            pending <= pending_next;
            second <= second_next;
            moved_word <= moved_word_next;
            part <= part_next;
            tick <= tick_next;
            valid <= valid_next;
            total <= total_next;
            for (int index = 0; index < PARTS; index++)
                sums[index] <= sums_next[index];
            missed <= missed_next;
            low <= low_next;
            centre <= centre_next;
            bit_index <= bit_next;
            remainder <= remainder_next;
            quotient <= quotient_next;
            overflow <= overflow_next;
            previous_count <= count;
            previous_readable <= count_readable;
            measured_band <= measured_band_next;
            band_under <= 7'(measured_band_next) - 7'd1;
            band_over <= 7'(measured_band_next) + 7'd1;
            step_up <= step_up_next;
            step_down <= step_down_next;
            up_valid <= up_valid_next;
            down_valid <= down_valid_next;
        end
    end

endmodule
