`timescale 1ps / 1ps

// Loop filter control testbench
module filter_controls_tb;

    localparam real UNIT = 4096.0;

    logic               clock = 1'b0;
    logic               reset_n;
    logic signed [6:0]  code = 7'sd0;
    logic [5:0]         count = 6'd16;
    logic [3:0]         proportional_shift = 4'd3;
    logic [3:0]         second_shift = 4'd0;
    logic [1:0]         gear_request = 2'd2;
    logic               hold = 1'b0;
    logic               freeze = 1'b0;
    logic               load = 1'b0;
    logic [16:0]        load_word = 17'h00000;
    logic [1:0]         load_gear = 2'd2;
    logic signed [17:0] integrator_move = 18'sd0;
    logic [16:0]        fine_word;
    logic [16:0]        fine_word_next;
    logic [1:0]         gear;
    real                word_before;
    int                 failures = 0;

    loop_filter dut (
        .clock                                 (clock),
        .reset_n                               (reset_n),
        .code                                  (code),
        .count                                 (count),
        .count_readable                        (1'b1),
        .iir_shift_first                       (3'd1),
        .iir_shift_second                      (3'd1),
        .frequency_shift                       (4'd1),
        .acquisition_proportional_shift        (4'd2),
        .acquisition_second_proportional_shift (4'd0),
        .acquisition_integral_shift            (4'd8),
        .tracking_proportional_shift           (proportional_shift),
        .tracking_second_proportional_shift    (second_shift),
        .tracking_integral_shift               (4'd10),
        .gear_request                          (gear_request),
        .hold                                  (hold),
        .freeze                                (freeze),
        .load                                  (load),
        .load_word                             (load_word),
        .load_gear                             (load_gear),
        .integrator_move                       (integrator_move),
        .integrator_move_carry                 (1'b0),
        .fine_word                             (fine_word),
        .fine_word_next                        (fine_word_next),
        .gear                                  (gear)
    );

    always #1250 clock = ~clock;

    task automatic expect_near(input string what, input real value, input real expected);
        if (value - expected > 0.5 / UNIT || expected - value > 0.5 / UNIT) begin
            $display("FAIL %s: %.6f units, expected %.6f", what, value, expected);
            failures++;
        end else begin
            $display("ok %s: %.6f units", what, value);
        end
    endtask

    // Load a word and gear, clearing the IIR
    task automatic load_at(input logic [16:0] word, input logic [1:0] which);
        @(negedge clock);
        load = 1'b1;
        load_word = word;
        load_gear = which;
        gear_request = which;
        code = 7'sd0;
        @(negedge clock);
        load = 1'b0;
    endtask

    // Apply one count for one edge and return the change of the word
    task automatic step_count(input int value, output real change);
        word_before = fine_word / UNIT;
        count = 6'(value);
        @(negedge clock);
        change = fine_word / UNIT - word_before;
    endtask

    // Apply one code for one edge and return the change of the word
    task automatic step_code(input int value, output real change);
        word_before = fine_word / UNIT;
        code = 7'(value);
        @(negedge clock);
        change = fine_word / UNIT - word_before;
    endtask

    initial begin
        real change;

        reset_n = 1'b0;
        #100 reset_n = 1'b1;

        // Load while the code is far off, and take the loaded word and gear exactly
        code = 7'sd12;
        load_at(17'h0d800, 2'd1);
        expect_near("loaded word", fine_word / UNIT, 13.5);
        if (gear != 2'd1) begin
            $display("FAIL loaded gear %0d", gear);
            failures++;
        end

        // A code of -8 reads 2 units of error after both IIR stages. The word holds on the edge the code
        // enters and takes the proportional term alone on the next.
        load_at(17'h10000, 2'd2);
        step_code(-8, change);
        expect_near("edge the code enters", change, 0.0);
        step_code(-8, change);
        expect_near("next edge, one proportional term", change, 0.25);
        second_shift = 4'd5;
        load_at(17'h10000, 2'd2);
        step_code(-8, change);
        step_code(-8, change);
        expect_near("next edge, second term at shift 5", change, 0.25 + 0.0625);
        second_shift = 4'd0;

        // With the proportional term below a word step, the first integral step of 2 / 1024 units
        // reaches the word on the fourth edge
        proportional_shift = 4'd15;
        load_at(17'h10000, 2'd2);
        repeat (3) step_code(-8, change);
        expect_near("word before the integral step", fine_word / UNIT, 16.0);
        step_code(-8, change);
        expect_near("fourth edge, first integral step", change, 2.0 / 1024);
        proportional_shift = 4'd3;

        // Move the integrator by a band step in both signs, and clamp at the bottom rail
        load_at(17'h18000, 2'd2);
        integrator_move = -18'sd73728;
        step_code(0, change);
        expect_near("move down by 18 units", change, -18.0);
        integrator_move = 18'sd73728;
        step_code(0, change);
        expect_near("move up by 18 units", change, 18.0);
        load_at(17'h10000, 2'd2);
        integrator_move = -18'sd73728;
        step_code(0, change);
        expect_near("move down from 16 units to the rail", fine_word / UNIT, 0.0);
        integrator_move = 18'sd0;

        // Hold the word and everything behind it
        load_at(17'h10000, 2'd2);
        hold = 1'b1;
        repeat (5) step_code(-8, change);
        expect_near("word held", fine_word / UNIT, 16.0);
        if (fine_word_next != fine_word) begin
            $display("FAIL next word %h moves while held", fine_word_next);
            failures++;
        end
        hold = 1'b0;
        step_code(-8, change);
        expect_near("edge the code enters after a hold", change, 0.0);
        step_code(-8, change);
        expect_near("next edge after a hold", change, 0.25);

        // Freeze the frequency gear while the count rises by 2 an edge, a step of -1 unit an edge at
        // shift 1. The word holds, and the steps pending at the release are dropped, so the first step
        // comes on the third edge after it.
        load_at(17'h10000, 2'd0);
        freeze = 1'b1;
        for (int value = 4; value <= 12; value += 2) begin
            step_count(value, change);
            if (fine_word_next != fine_word) begin
                $display("FAIL next word %h moves while frozen", fine_word_next);
                failures++;
            end
        end
        expect_near("word frozen", fine_word / UNIT, 16.0);
        freeze = 1'b0;
        step_count(14, change);
        expect_near("first edge after a freeze", change, 0.0);
        step_count(16, change);
        expect_near("second edge after a freeze", change, 0.0);
        step_count(18, change);
        expect_near("third edge after a freeze, one frequency step", change, -1.0);
        step_count(20, change);
        expect_near("fourth edge after a freeze", change, -1.0);
        count = 6'd16;

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
