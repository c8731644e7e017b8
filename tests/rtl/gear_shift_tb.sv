`timescale 1ps / 1ps

// Gear shift testbench
module gear_shift_tb;

    localparam int FRACTION = 12;
    localparam real UNIT = 4096.0;

    logic              clock = 1'b0;
    logic              reset_n;
    logic signed [6:0] code = -7'sd3;
    logic [16:0]       fine_word;
    logic [16:0]       fine_word_next;
    logic [1:0]        gear;
    logic [1:0]        gear_request;
    logic [1:0]        previous_gear;
    int                edges = 0;
    real               previous_word;
    real               step;
    real               worst_shift_step = 0.0;
    int                shifts = 0;
    int                failures = 0;

    loop_filter #(
        .FINE_FRACTION (FRACTION),
        .START_GEAR    (2'd0)
    ) dut (
        .clock                                 (clock),
        .reset_n                               (reset_n),
        .code                                  (code),
        .count                                 (6'(16 + code)),
        .count_readable                        (1'b1),
        .iir_shift_first                       (3'd1),
        .iir_shift_second                      (3'd1),
        .frequency_shift                       (4'd1),
        .acquisition_proportional_shift        (4'd2),
        .acquisition_second_proportional_shift (4'd0),
        .acquisition_integral_shift            (4'd8),
        .tracking_proportional_shift           (4'd3),
        .tracking_second_proportional_shift    (4'd0),
        .tracking_integral_shift               (4'd10),
        .gear_request                          (gear_request),
        .hold                                  (1'b0),
        .freeze                                (1'b0),
        .load                                  (1'b0),
        .load_word                             (17'h00000),
        .load_gear                             (2'd0),
        .integrator_move                       (18'sd0),
        .integrator_move_carry                 (1'b0),
        .fine_word                             (fine_word),
        .fine_word_next                        (fine_word_next),
        .gear                                  (gear)
    );

    always #1250 clock = ~clock;

    // Request each gear for 24 edges, as the sequencer does
    always @(posedge clock)
        if (reset_n)
            edges <= edges + 1;
    assign gear_request = (edges < 23) ? 2'd0 : (edges < 47) ? 2'd1 : 2'd2;

    initial begin
        reset_n = 1'b0;
        #100 reset_n = 1'b1;
        previous_word = fine_word / UNIT;
        previous_gear = gear;

        // Hold a constant code across both shifts and watch each step
        repeat (70) begin
            @(posedge clock);
            #1;
            step = fine_word / UNIT - previous_word;
            if (gear != previous_gear) begin
                shifts++;
                $display("shift to gear %0d: fine %.4f, step %.4f", gear, fine_word / UNIT, step);
                if (step < 0) step = -step;
                if (step > worst_shift_step) worst_shift_step = step;
            end
            previous_word = fine_word / UNIT;
            previous_gear = gear;
        end

        // A proportional step here would be 0.75 and 0.375 units
        if (shifts != 2) begin
            $display("FAIL saw %0d shifts, expected 2", shifts);
            failures++;
        end
        if (worst_shift_step > 0.05) begin
            $display("FAIL output stepped by %.4f units at a shift", worst_shift_step);
            failures++;
        end
        $display("worst_shift_step = %.4f", worst_shift_step);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
