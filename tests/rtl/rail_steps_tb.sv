`timescale 1ps / 1ps

// Rail step testbench
module rail_steps_tb;

    localparam logic [16:0] TOP = 17'h1ffff;
    localparam logic [16:0] BOTTOM = 17'h00000;
    localparam logic [16:0] MIDDLE = 17'h10000;

    logic        clock = 1'b0;
    logic        reset_n;
    logic        restart = 1'b0;
    logic        load = 1'b0;
    logic [5:0]  load_band = 6'd0;
    logic        rail_enable = 1'b0;
    logic        step_up_request = 1'b0;
    logic        step_down_request = 1'b0;
    logic        measure_up = 1'b0;
    logic        measure_down = 1'b0;
    logic        choice_up = 1'b0;
    logic        choice_down = 1'b0;
    logic        clear_steps = 1'b0;
    logic [16:0] fine_word = MIDDLE;
    logic [5:0]  band;
    logic        presc_en, search_done, check_done;
    logic [8:0]  window_count;
    logic        band_up, band_down, rail_fail;
    int          failures = 0;

    band_search dut (
        .clock             (clock),
        .reset_n           (reset_n),
        .count_clk         (1'b0),
        .restart           (restart),
        .halt              (1'b0),
        .start_search      (1'b0),
        .start_check       (1'b0),
        .load              (load),
        .load_band         (load_band),
        .step_up_request   (step_up_request),
        .step_down_request (step_down_request),
        .measure_up        (measure_up),
        .measure_down      (measure_down),
        .rail_enable       (rail_enable),
        .choice_up         (choice_up),
        .choice_down       (choice_down),
        .clear_steps       (clear_steps),
        .fine_word         (fine_word),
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

    always #1250 clock = ~clock;

    // Restart the step count and load a band
    task automatic start_at(input logic [5:0] value);
        @(negedge clock);
        rail_enable = 1'b0;
        fine_word = MIDDLE;
        restart = 1'b1;
        @(negedge clock);
        restart = 1'b0;
        load = 1'b1;
        load_band = value;
        @(negedge clock);
        load = 1'b0;
        rail_enable = 1'b1;
    endtask

    // Hold a word for some cycles and return the cycle (from 1) of the first step or failure
    task automatic hold_word(input logic [16:0] word, input int cycles, output int stepped, output int failed);
        stepped = 0;
        failed = 0;
        for (int cycle = 1; cycle <= cycles; cycle++) begin
            fine_word = word;
            #1;
            if ((band_up || band_down) && stepped == 0)
                stepped = cycle;
            if (rail_fail && failed == 0)
                failed = cycle;
            @(negedge clock);
        end
    endtask

    // Take a choice step on one edge and return whether it stepped or failed
    task automatic choose(input logic up, output int stepped, output int failed);
        choice_up = up;
        choice_down = !up;
        #1;
        stepped = band_up || band_down;
        failed = rail_fail;
        @(negedge clock);
        choice_up = 1'b0;
        choice_down = 1'b0;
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
        int stepped;
        int failed;

        reset_n = 1'b0;
        #100 reset_n = 1'b1;

        // Step up after 16 cycles at the top rail, not after 15
        start_at(6'd20);
        hold_word(TOP, 15, stepped, failed);
        hold_word(MIDDLE, 1, stepped, failed);
        hold_word(TOP, 16, stepped, failed);
        expect_equal("top rail step cycle", stepped, 16);
        expect_equal("band after one step", band, 21);

        // Take two more steps, then fail on the fourth rail
        hold_word(TOP, 16, stepped, failed);
        hold_word(TOP, 16, stepped, failed);
        expect_equal("band after three steps", band, 23);
        hold_word(TOP, 16, stepped, failed);
        expect_equal("fourth rail step", stepped, 0);
        expect_equal("fourth rail failure cycle", failed, 16);
        expect_equal("band after the failure", band, 23);

        // Step down at the bottom rail
        start_at(6'd5);
        hold_word(BOTTOM, 16, stepped, failed);
        expect_equal("bottom rail step cycle", stepped, 16);
        expect_equal("band after a bottom step", band, 4);

        // Restart the count when the word changes rail
        start_at(6'd30);
        hold_word(TOP, 10, stepped, failed);
        hold_word(BOTTOM, 10, stepped, failed);
        expect_equal("step after a change of rail", stepped, 0);
        expect_equal("band after a change of rail", band, 30);

        // Count nothing while disabled
        start_at(6'd30);
        rail_enable = 1'b0;
        hold_word(TOP, 20, stepped, failed);
        expect_equal("step while disabled", stepped, 0);

        // Fail after 64 cycles pressing out of band 63, with no step
        start_at(6'd63);
        hold_word(TOP, 63, stepped, failed);
        expect_equal("failure within 63 cycles at band 63", failed, 0);
        hold_word(TOP, 1, stepped, failed);
        expect_equal("failure on cycle 64 at band 63", failed, 1);
        expect_equal("band 63 held", band, 63);

        // Fail after 64 cycles pressing out of band 0
        start_at(6'd0);
        hold_word(BOTTOM, 64, stepped, failed);
        expect_equal("failure cycle at band 0", failed, 64);
        expect_equal("step at band 0", stepped, 0);

        // Count a choice step with the rail steps, so the fourth step of either kind fails
        start_at(6'd20);
        choose(1'b1, stepped, failed);
        expect_equal("choice step up", stepped, 1);
        expect_equal("band after a choice step up", band, 21);
        hold_word(TOP, 16, stepped, failed);
        choose(1'b0, stepped, failed);
        expect_equal("band after a choice step down", band, 21);
        choose(1'b1, stepped, failed);
        expect_equal("fourth step as a choice", stepped, 0);
        expect_equal("choice failure", failed, 1);
        expect_equal("band after the choice failure", band, 21);

        // Clear the count while locked, so three more steps follow
        start_at(6'd10);
        repeat (3) hold_word(TOP, 16, stepped, failed);
        expect_equal("band after three steps before the lock", band, 13);
        fine_word = MIDDLE;
        clear_steps = 1'b1;
        @(negedge clock);
        clear_steps = 1'b0;
        repeat (3) hold_word(TOP, 16, stepped, failed);
        expect_equal("band after three steps after the lock", band, 16);
        expect_equal("failure after three steps after the lock", failed, 0);
        hold_word(TOP, 16, stepped, failed);
        expect_equal("failure cycle of the fourth step after the lock", failed, 16);

        // Step on a request while locked
        start_at(6'd40);
        rail_enable = 1'b0;
        step_up_request = 1'b1;
        #1;
        expect_equal("band_up on request", band_up, 1);
        @(negedge clock);
        step_up_request = 1'b0;
        step_down_request = 1'b1;
        repeat (2) @(negedge clock);
        step_down_request = 1'b0;
        expect_equal("band after one step up and two down", band, 39);

        // Step for the pair measure, which moves the band but reports no band step to the integrator
        measure_up = 1'b1;
        #1;
        expect_equal("band_up on a measure step", band_up, 0);
        @(negedge clock);
        measure_up = 1'b0;
        measure_down = 1'b1;
        #1;
        expect_equal("band_down on a measure step", band_down, 0);
        repeat (2) @(negedge clock);
        measure_down = 1'b0;
        expect_equal("band after one measure step up and two down", band, 38);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
