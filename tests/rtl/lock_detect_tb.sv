`timescale 1ps / 1fs

// Lock detector testbench
module lock_detect_tb;

    parameter int RING_MHZ = 3200;

    localparam int PERIOD = 2500;

    logic              clock = 1'b0;
    logic              decode_clock = 1'b0;
    logic              reset_n;
    logic              count_clk = 1'b0;
    logic              tracking = 1'b0;
    logic              locked = 1'b0;
    logic              failed = 1'b0;
    logic              forget = 1'b0;
    logic signed [6:0] code = 7'sd0;
    logic              code_held = 1'b0;
    logic              band_step_pending = 1'b0;
    logic              from_pattern = 1'b0;
    logic [31:0]       pattern = 32'h0000_ffff;
    logic [23:0]       pattern_groups;
    logic [5:0]        decoded_count;
    logic signed [6:0] decoded_code;
    logic              decoded_held, decoded_garbled;
    logic              start_check, declare, drop, ratio_fail;
    logic [5:0]        band;
    logic              presc_en, search_done, check_done;
    logic [8:0]        window_count;
    logic              band_up, band_down, rail_fail;
    int                failures = 0;
    int                edges = 0;
    int                high_cycles = 0;
    int                check_edge = -1;
    int                declare_edge = -1;
    int                drop_edge = -1;
    int                fail_edge = -1;
    int                applied_edge = -1;
    int                read_count = -1;

    // Decode raw chain taps for the detector when asked
    tdc_group_count groups (
        .q      (pattern),
        .counts (pattern_groups)
    );

    tdc_decode decode (
        .clock        (decode_clock),
        .reset_n      (reset_n),
        .enable       (1'b1),
        .q            (pattern),
        .group_counts (pattern_groups),
        .offset       (6'd16),
        .count        (decoded_count),
        .code         (decoded_code),
        .held         (decoded_held),
        .garbled      (decoded_garbled)
    );

    lock_detect detector (
        .clock             (clock),
        .reset_n           (reset_n),
        .restart           (1'b0),
        .forget            (forget),
        .tracking          (tracking),
        .locked            (locked),
        .code              (from_pattern ? decoded_code : code),
        .code_held         (from_pattern ? decoded_held : code_held),
        .code_garbled      (from_pattern && decoded_garbled),
        .window            (4'd3),
        .check_done        (check_done),
        .window_count      (window_count),
        .band_step_pending (band_step_pending),
        .start_check       (start_check),
        .declare           (declare),
        .drop              (drop),
        .ratio_fail        (ratio_fail)
    );

    band_search search (
        .clock             (clock),
        .reset_n           (reset_n),
        .count_clk         (count_clk),
        .restart           (1'b0),
        .halt              (failed),
        .start_search      (1'b0),
        .start_check       (start_check),
        .load              (1'b0),
        .load_band         (6'd0),
        .step_up_request   (1'b0),
        .step_down_request (1'b0),
        .measure_up        (1'b0),
        .measure_down      (1'b0),
        .rail_enable       (1'b0),
        .choice_up         (1'b0),
        .choice_down       (1'b0),
        .clear_steps       (1'b0),
        .fine_word         (17'h10000),
        .band              (band),
        .highest_band      (),
        .lowest_band       (),
        .presc_en          (presc_en),
        .search_done       (search_done),
        .check_done        (check_done),
        .window_count      (window_count),
        .band_up           (band_up),
        .band_down         (band_down),
        .rail_fail         (rail_fail)
    );

    always #(PERIOD / 2) clock = ~clock;

    // Clock the decode just after each falling edge, so that the detector takes the registered decode of a
    // pattern set at that falling edge on the next rising edge
    always @(negedge clock) begin
        #1 decode_clock = 1'b1;
        #100 decode_clock = 1'b0;
    end

    // Run the prescaler on the ring from an arbitrary ring phase
    always @(posedge presc_en) begin
        int ring_edges;
        ring_edges = 0;
        #37.0;
        while (presc_en) begin
            ring_edges++;
            if (ring_edges % 8 == 0)
                count_clk = 1'b1;
            else if (ring_edges % 8 == 4)
                count_clk = 1'b0;
            #(1.0e6 / RING_MHZ);
        end
        count_clk = 1'b0;
    end

    // Act as the sequencer, which passes through the frequency gear for one edge after a loss
    always @(posedge clock) begin
        edges <= edges + 1;
        if (presc_en)
            high_cycles <= high_cycles + 1;
        if (start_check)
            check_edge <= edges;
        if (check_done)
            read_count <= window_count;
        if (declare) begin
            declare_edge <= edges;
            tracking <= 1'b0;
            locked <= 1'b1;
        end
        if (forget) begin
            forget <= 1'b0;
            tracking <= 1'b1;
        end
        if (drop) begin
            drop_edge <= edges;
            forget <= 1'b1;
            locked <= 1'b0;
        end
        if (ratio_fail) begin
            fail_edge <= edges;
            tracking <= 1'b0;
            failed <= 1'b1;
        end
    end

    // Apply one code for the next edge and note that edge
    task automatic apply(input int value, input bit held = 1'b0);
        @(negedge clock);
        from_pattern = 1'b0;
        code = 7'(value);
        code_held = held;
        applied_edge = edges;
    endtask

    // Apply the raw taps of an inverter chain, even taps uninverted, whose edge has passed some stages
    task automatic apply_raw(input int stages);
        @(negedge clock);
        from_pattern = 1'b1;
        pattern = ((32'd1 << stages) - 1) ^ 32'h5555_5555;
        applied_edge = edges;
        @(posedge decode_clock);
        #1;
        if (!decoded_garbled || decoded_held || decoded_code > 0 || decoded_code < -1) begin
            $display("FAIL raw taps past %0d stages: code %0d held %b garbled %b", stages, decoded_code,
                     decoded_held, decoded_garbled);
            failures++;
        end
    endtask

    task automatic expect_equal(input string what, input int value, input int expected);
        if (value != expected) begin
            $display("FAIL %s: %0d, expected %0d", what, value, expected);
            failures++;
        end else begin
            $display("ok %s: %0d", what, value);
        end
    endtask

    initial begin
        int last;

        reset_n = 1'b0;
        #100 reset_n = 1'b1;
        apply(9);
        tracking = 1'b1;

        // Break a run of 15 in-window codes with one outside, then a saturated code inside the window
        for (int cycle = 0; cycle < 15; cycle++)
            apply((cycle % 7) - 3);
        apply(4);
        for (int cycle = 0; cycle < 15; cycle++)
            apply(-3);
        apply(2, 1'b1);
        @(negedge clock);
        expect_equal("declare or check after broken runs", (check_edge >= 0) || (declare_edge >= 0), 0);

        // Break a run with raw taps, then give 20 of them, all decoding inside the window
        for (int cycle = 0; cycle < 15; cycle++)
            apply(1);
        apply_raw(9);
        for (int cycle = 0; cycle < 15; cycle++)
            apply(-1);
        for (int cycle = 0; cycle < 20; cycle++)
            apply_raw(cycle);
        @(negedge clock);
        expect_equal("declare or check after raw taps", (check_edge >= 0) || (declare_edge >= 0), 0);

        // Hold off the count while a band step is pending
        band_step_pending = 1'b1;
        for (int cycle = 0; cycle < 20; cycle++)
            apply(0);
        @(negedge clock);
        expect_equal("declare or check with a band step pending", (check_edge >= 0) || (declare_edge >= 0), 0);
        band_step_pending = 1'b0;
        apply(9);

        // Let the code leave the window during a ratio count of the right ratio, so no lock follows
        if (RING_MHZ == 3200) begin
            for (int cycle = 0; cycle < 16; cycle++)
                apply(0);
            repeat (40)
                apply(5);
            expect_equal("lock or band_fail after a count the code left", (declare_edge >= 0) + (fail_edge >= 0), 0);
            apply(9);
            check_edge = -1;
            high_cycles = 0;
        end

        // Act on the 16th in-window code
        for (int cycle = 0; cycle < 16; cycle++)
            apply(3 - (cycle % 7));
        last = applied_edge;
        apply(0);
        expect_equal("check on the 16th in-window code", check_edge, last);
        wait (declare_edge >= 0 || fail_edge >= 0);
        @(negedge clock);
        $display("ratio count: %0d", read_count);
        $display("lock declared: %0b", declare_edge >= 0);
        expect_equal("check length in edges", ((declare_edge >= 0) ? declare_edge : fail_edge) - check_edge, 36);
        expect_equal("presc_en cycles", high_cycles, 32);
        expect_equal("lock or band_fail", (declare_edge >= 0) + (fail_edge >= 0), 1);

        if (locked) begin
            // Keep lock through three outside codes, lose it on the fourth
            repeat (3) apply(5);
            apply(-1);
            repeat (4) apply(-4);
            last = applied_edge;
            expect_equal("lock until the 4th outside code is clocked", locked, 1);
            apply(1);
            expect_equal("loss on the 4th outside code", drop_edge, last);

            // Relock on the 16th in-window code after the frequency gear, which forgets the ratio check,
            // so a new count comes first
            declare_edge = -1;
            check_edge = -1;
            for (int cycle = 0; cycle < 16; cycle++)
                apply(1);
            last = applied_edge;
            apply(1);
            @(negedge clock);
            expect_equal("check again on the 16th in-window code", check_edge, last);
            wait (declare_edge >= 0 || fail_edge >= 0);
            @(negedge clock);
            expect_equal("relock after a new count", declare_edge - check_edge, 36);
            expect_equal("presc_en cycles after relock", high_cycles, 64);

            // Keep lock through three raw patterns, lose it on the fourth
            repeat (3) apply_raw(16);
            apply(0);
            drop_edge = -1;
            repeat (4) apply_raw(21);
            last = applied_edge;
            expect_equal("lock until the 4th raw pattern is clocked", locked, 1);
            apply(0);
            expect_equal("loss on the 4th raw pattern", drop_edge, last);
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
