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
    logic [1:0]        previous_gear;
    real               previous_word;
    real               step;
    real               worst_shift_step = 0.0;
    int                shifts = 0;
    int                failures = 0;

    loop_filter #(
        .FINE_FRACTION      (FRACTION),
        .FREQUENCY_CYCLES   (24),
        .ACQUISITION_CYCLES (24),
        .START_GEAR         (2'd0)
    ) dut (
        .clock                          (clock),
        .reset_n                        (reset_n),
        .enable                         (1'b1),
        .code                           (code),
        .code_held                      (1'b0),
        .iir_shift_first                (3'd1),
        .iir_shift_second               (3'd1),
        .frequency_shift                (4'd1),
        .acquisition_proportional_shift (4'd2),
        .acquisition_integral_shift     (4'd8),
        .tracking_proportional_shift    (4'd3),
        .tracking_integral_shift        (4'd10),
        .fine_word                      (fine_word),
        .fine_word_next                 (fine_word_next),
        .gear                           (gear)
    );

    always #1250 clock = ~clock;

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
