`timescale 1ps / 1ps

// Band pair measure testbench
module pair_measure_tb;

    localparam int START_BAND = 20;
    localparam int START_UNITS = 16;
    localparam int LOW = START_UNITS - 8;
    localparam int PART_LIMIT = 300;

    logic        clock = 1'b0;
    logic        reset_n;
    logic        start = 1'b0;
    logic        measuring = 1'b0;
    logic        load = 1'b0;
    logic [5:0]  band = 6'(START_BAND);
    logic [5:0]  count = 6'd16;
    logic        count_readable = 1'b1;
    logic        band_up, band_down, done, lock_known, holding;
    logic [16:0] lock_word, hold_word;
    logic        up_known, down_known;
    logic [6:0]  up_step, down_step, step_up, step_down;
    logic [5:0]  measured_band;
    logic        up_valid, down_valid;
    int          drift [4];
    int          silent_part = -1;
    int          phase = 16;
    int          part_cycles [4];
    int          wrong_holds = 0;
    int          failures = 0;

    pair_measure dut (
        .clock          (clock),
        .reset_n        (reset_n),
        .restart        (1'b0),
        .start          (start),
        .measuring      (measuring),
        .load           (load),
        .load_band      (6'd40),
        .load_step      (7'd72),
        .band           (band),
        .word_units     (5'(START_UNITS)),
        .count          (count),
        .count_readable (count_readable),
        .band_up        (band_up),
        .band_down      (band_down),
        .done           (done),
        .lock_word      (lock_word),
        .lock_known     (lock_known),
        .holding        (holding),
        .hold_word      (hold_word),
        .up_known       (up_known),
        .up_step        (up_step),
        .down_known     (down_known),
        .down_step      (down_step),
        .measured_band  (measured_band),
        .step_up        (step_up),
        .step_down      (step_down),
        .up_valid       (up_valid),
        .down_valid     (down_valid)
    );

    always #1250 clock = ~clock;

    // Step the band as the search does
    always @(posedge clock)
        if (band_up)
            band <= band + 6'd1;
        else if (band_down)
            band <= band - 6'd1;

    // Drift the count by the present part's codes an edge, wrapping over 33 counts, or give an unreadable
    // count in the silent part. Check that each part holds its band and word.
    always @(negedge clock) begin
        if (holding) begin
            part_cycles[dut.part]++;
            if (band != 6'(START_BAND + ((dut.part == 0) ? -1 : (dut.part == 3) ? 1 : 0))
                    || hold_word != 17'((dut.part < 2) ? LOW + 16 : LOW) << 12)
                wrong_holds++;
            if (dut.part == 3'(silent_part)) begin
                count = 6'd0;
            end else begin
                phase = (phase + drift[dut.part] + 33) % 33;
                count = 6'(phase);
            end
        end else begin
            count = 6'd16;
        end
        count_readable = count >= 6'd1 && count <= 6'd31;
    end

    task automatic expect_equal(input string what, input int value, input int expected);
        if (value != expected) begin
            $display("FAIL %s: %0d, expected %0d", what, value, expected);
            failures++;
        end else begin
            $display("ok %s: %0d", what, value);
        end
    endtask

    // Run one measure from START_BAND with a drift for each part, and return the outputs of its last edge
    task automatic measure(input string name, input int drift_below, input int drift_high, input int drift_low,
                           input int drift_above, input int silent, output int word, output int known,
                           output int moved);
        int cycles;
        @(negedge clock);
        band = 6'(START_BAND);
        drift[0] = drift_below;
        drift[1] = drift_high;
        drift[2] = drift_low;
        drift[3] = drift_above;
        silent_part = silent;
        wrong_holds = 0;
        for (int part = 0; part < 4; part++)
            part_cycles[part] = 0;
        start = 1'b1;
        @(negedge clock);
        start = 1'b0;
        measuring = 1'b1;
        cycles = 0;
        while (!done && cycles < 4 * PART_LIMIT) begin
            #1;
            if (done)
                break;
            @(negedge clock);
            cycles++;
        end
        #1;
        word = lock_word;
        known = lock_known;
        moved = band_up ? 1 : band_down ? -1 : 0;
        expect_equal({name, ": done"}, done, 1);
        @(negedge clock);
        measuring = 1'b0;
        $display("%s: parts of %0d, %0d, %0d and %0d cycles", name, part_cycles[0], part_cycles[1],
                 part_cycles[2], part_cycles[3]);
        expect_equal({name, ": edges off the hold band or word"}, wrong_holds, 0);
        expect_equal({name, ": holding after the measure"}, holding, 0);
        expect_equal({name, ": measured band"}, measured_band, START_BAND);
    endtask

    initial begin
        int word, known, moved;

        reset_n = 1'b1;
        #10 reset_n = 1'b0;
        #100 reset_n = 1'b1;

        // Start with the band_step register's 18 units, 72 quarter units, for both pairs of the reset band
        expect_equal("reset step up", step_up, 72);
        expect_equal("reset step down", step_down, 72);
        expect_equal("reset valid flags", {up_valid, down_valid}, 3);

        // A drift of k (w - L) codes an edge at k = 0.25 with lock points of 36, 16 and 4 units in bands 19,
        // 20 and 21 gives sums of -96, 64, -64 and 32 at hi = 24 and lo = 8: steps of 20 and 12 units and a
        // lock point of 16, over a positive divisor of 128
        measure("positive divisor", -3, 2, -2, 1, -1, word, known, moved);
        expect_equal("positive divisor: up step in quarter units", step_up, 48);
        expect_equal("positive divisor: down step in quarter units", step_down, 80);
        expect_equal("positive divisor: valid flags", {up_valid, down_valid}, 3);
        expect_equal("positive divisor: lock word", word, 16 << 12);
        expect_equal("positive divisor: lock known", known, 1);
        expect_equal("positive divisor: band move", moved, 0);
        @(negedge clock);
        expect_equal("up step known from band 20", up_known && up_step == 7'd48, 1);
        expect_equal("down step known from band 20", down_known && down_step == 7'd80, 1);

        // At k = -0.5 with lock points of 34, 24 and 10 units the sums are 160, 0, 256 and 32, a divisor of
        // -256, steps of 10 and 14 units and a lock point of 24, which lies more than half the up step above
        // 16 and so starts at 10 units in band 21
        measure("negative divisor", 5, 0, 8, 1, -1, word, known, moved);
        expect_equal("negative divisor: up step in quarter units", step_up, 56);
        expect_equal("negative divisor: down step in quarter units", step_down, 40);
        expect_equal("negative divisor: valid flags", {up_valid, down_valid}, 3);
        expect_equal("negative divisor: lock word", word, 10 << 12);
        expect_equal("negative divisor: lock known", known, 1);
        expect_equal("negative divisor: band move", moved, 1);
        @(negedge clock);
        expect_equal("down step known from band 21", down_known && down_step == 7'd56, 1);
        expect_equal("up step unknown from band 21", up_known, 0);

        // At k = 0.5 with lock points of 22 and 6 units in bands 19 and 20, and no readable count in band 21,
        // part 3 runs to its timeout of 256 edges and the up step is not kept. The lock point lies 2 units
        // below lo, more than half the down step of 16 units below 16, so it starts at 22 units in band 19.
        measure("timeout", 1, 9, 1, 0, 3, word, known, moved);
        expect_equal("timeout: part 3 edges", part_cycles[3], 256);
        expect_equal("timeout: up step kept from before", step_up, 56);
        expect_equal("timeout: down step in quarter units", step_down, 64);
        expect_equal("timeout: valid flags", {up_valid, down_valid}, 1);
        expect_equal("timeout: lock word", word, 22 << 12);
        expect_equal("timeout: lock known", known, 1);
        expect_equal("timeout: band move", moved, -1);

        // Load a preset band, which takes the band_step register's value for both its pairs
        load = 1'b1;
        @(negedge clock);
        load = 1'b0;
        expect_equal("preset band", measured_band, 40);
        expect_equal("preset steps", {step_up, step_down}, {7'd72, 7'd72});
        expect_equal("preset valid flags", {up_valid, down_valid}, 3);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
