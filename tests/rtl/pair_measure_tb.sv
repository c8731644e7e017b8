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
    logic        band_up, band_down, done, recentre, lock_known, holding;
    logic [16:0] lock_word, hold_word;
    logic        up_known, down_known;
    logic [6:0]  up_step, down_step, step_up, step_down;
    logic [5:0]  measured_band;
    logic        up_valid, down_valid;
    int          drift [2][4];
    int          moved_by = 0;
    int          second_low = LOW;
    int          recentres = 0;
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
        .recentre       (recentre),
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
    // count in the silent part of the first measure. Check that each part holds its band and word, about the
    // start band in the first measure and the band it moved to in the second; the edge between the two holds
    // the second's low word in the band moved to.
    always @(negedge clock) begin
        if (holding) begin
            int centre, low;
            centre = START_BAND + (dut.second ? moved_by : 0);
            low = dut.second ? second_low : LOW;
            if (dut.part < 3'd4)
                part_cycles[dut.part]++;
            if (band != 6'(centre + ((dut.part == 0) ? -1 : (dut.part == 3) ? 1 : 0))
                    || hold_word != 17'((dut.part < 2) ? low + 16 : low) << 12)
                wrong_holds++;
            if (dut.part == 3'(silent_part) && !dut.second) begin
                count = 6'd0;
            end else if (dut.part < 3'd4) begin
                phase = (phase + drift[dut.second][dut.part] + 33) % 33;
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

    // Run one measure from START_BAND with a drift for each part, and for each part of a second measure
    // around the band that the first moves to by `move`, whose low hold is `low`, and return the outputs of
    // its last edge
    task automatic measure(input string name, input int first0, input int first1, input int first2,
                           input int first3, input int second0, input int second1, input int second2,
                           input int second3, input int move, input int low, input int silent,
                           output int word, output int known, output int moved);
        int cycles;
        @(negedge clock);
        band = 6'(START_BAND);
        drift[0][0] = first0;
        drift[0][1] = first1;
        drift[0][2] = first2;
        drift[0][3] = first3;
        drift[1][0] = second0;
        drift[1][1] = second1;
        drift[1][2] = second2;
        drift[1][3] = second3;
        moved_by = move;
        second_low = low;
        recentres = 0;
        silent_part = silent;
        wrong_holds = 0;
        for (int part = 0; part < 4; part++)
            part_cycles[part] = 0;
        start = 1'b1;
        @(negedge clock);
        start = 1'b0;
        measuring = 1'b1;
        cycles = 0;
        while (!done && cycles < 8 * PART_LIMIT) begin
            #1;
            if (done)
                break;
            if (recentre) begin
                recentres++;
                expect_equal({name, ": move to the second measure"}, band_up ? 1 : band_down ? -1 : 0, move);
            end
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
        expect_equal({name, ": measures run again"}, recentres, move != 0);
        expect_equal({name, ": measured band"}, measured_band, START_BAND + move);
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
        // 20 and 21 gives drifts of -3, 2, -2 and 1 at hi = 24 and lo = 8: steps of 20 and 12 units and a
        // lock point of 16, over a positive divisor
        measure("positive divisor", -3, 2, -2, 1, 0, 0, 0, 0, 0, LOW, -1, word, known, moved);
        expect_equal("positive divisor: up step in quarter units", step_up, 48);
        expect_equal("positive divisor: down step in quarter units", step_down, 80);
        expect_equal("positive divisor: valid flags", {up_valid, down_valid}, 3);
        expect_equal("positive divisor: lock word", word, 16 << 12);
        expect_equal("positive divisor: lock known", known, 1);
        expect_equal("positive divisor: band move", moved, 0);
        @(negedge clock);
        expect_equal("up step known from band 20", up_known && up_step == 7'd48, 1);
        expect_equal("down step known from band 20", down_known && down_step == 7'd80, 1);

        // At k = -0.5 with lock points of 34, 24 and 10 units the drifts are 5, 0, 8 and 1, a negative
        // divisor, steps of 10 and 14 units and a lock point of 24, which lies within 10.5 units of 16 and
        // so stays in band 20
        measure("negative divisor", 5, 0, 8, 1, 0, 0, 0, 0, 0, LOW, -1, word, known, moved);
        expect_equal("negative divisor: up step in quarter units", step_up, 56);
        expect_equal("negative divisor: down step in quarter units", step_down, 40);
        expect_equal("negative divisor: valid flags", {up_valid, down_valid}, 3);
        expect_equal("negative divisor: lock word", word, 24 << 12);
        expect_equal("negative divisor: lock known", known, 1);
        expect_equal("negative divisor: band move", moved, 0);

        // At k = 0.25 with lock points of 48, 28 and 16 units in bands 19 to 21 the drifts are -6, -1, -5 and
        // -2: steps of 12 and 20 units and a lock point of 28, 12 units above 16, which moves to band 21 at 16
        // units. The second measure holds 24 and 8 units about band 21, with lock points of 28, 16 and 0 in
        // bands 20 to 22 (drifts -1, 2, -2 and 2): steps of 16 up and 12 down and a lock point of 16.
        measure("move up", -6, -1, -5, -2, -1, 2, -2, 2, 1, 8, -1, word, known, moved);
        expect_equal("move up: up step in quarter units", step_up, 64);
        expect_equal("move up: down step in quarter units", step_down, 48);
        expect_equal("move up: valid flags", {up_valid, down_valid}, 3);
        expect_equal("move up: lock word", word, 16 << 12);
        expect_equal("move up: lock known", known, 1);
        expect_equal("move up: band move", moved, 0);
        @(negedge clock);
        expect_equal("up step known from band 21", up_known && up_step == 7'd64, 1);
        expect_equal("down step known from band 21", down_known && down_step == 7'd48, 1);

        // At k = 0.25 with lock points of 24, 4 and -8 units in bands 19 to 21 the drifts are 0, 5, 1 and 4:
        // steps of 12 and 20 units and a lock point of 4, 12 units below 16, which moves to band 19 at 24
        // units. The second measure holds 31 and 15 units about band 19 at k = 1, with lock points of 39, 24
        // and 4 in bands 18 to 20 (drifts -8, 7, -9 and 11): steps of 20 up and 15 down and a lock point of 24.
        measure("move down", 0, 5, 1, 4, -8, 7, -9, 11, -1, 15, -1, word, known, moved);
        expect_equal("move down: up step in quarter units", step_up, 80);
        expect_equal("move down: down step in quarter units", step_down, 60);
        expect_equal("move down: valid flags", {up_valid, down_valid}, 3);
        expect_equal("move down: lock word", word, 24 << 12);
        expect_equal("move down: lock known", known, 1);
        expect_equal("move down: band move", moved, 0);

        // At k = 0.5 with lock points of 22 and 6 units in bands 19 and 20, and no readable count in band 21,
        // part 3 runs to its timeout of 256 edges and the up step is not kept. The lock point lies 2 units
        // below lo and 10 units below 16, within reach, so it stays in band 20.
        measure("timeout", 1, 9, 1, 0, 0, 0, 0, 0, 0, LOW, 3, word, known, moved);
        expect_equal("timeout: part 3 edges", part_cycles[3], 256);
        expect_equal("timeout: up step kept from before", step_up, 80);
        expect_equal("timeout: down step in quarter units", step_down, 64);
        expect_equal("timeout: valid flags", {up_valid, down_valid}, 1);
        expect_equal("timeout: lock word", word, 6 << 12);
        expect_equal("timeout: lock known", known, 1);
        expect_equal("timeout: band move", moved, 0);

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
