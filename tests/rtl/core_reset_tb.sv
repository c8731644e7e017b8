`timescale 1ps / 1ps

// Core reset testbench
module core_reset_tb;

    logic              ref_clk = 1'b0;
    logic              rst_n;
    logic [31:0]       tdc_q = 32'h0000_ffff;
    logic [5:0]        band;
    logic [31:0]       fine;
    logic [5:0]        tdc_count;
    logic signed [6:0] tdc_code;
    logic              tdc_held;
    logic [16:0]       fine_word;
    logic [5:0]        fine_units;
    logic [1:0]        gear;
    int                failures = 0;

    jujube_strobe_core #(
        .PRESET_BAND (6'd21),
        .PRESET_FINE (17'h0d800),
        .START_GEAR  (2'd2)
    ) dut (
        .ref_clk                        (ref_clk),
        .rst_n                          (rst_n),
        .tdc_q                          (tdc_q),
        .tdc_offset                     (6'd16),
        .iir_shift_first                (3'd1),
        .iir_shift_second               (3'd1),
        .frequency_shift                (4'd1),
        .acquisition_proportional_shift (4'd2),
        .acquisition_integral_shift     (4'd8),
        .tracking_proportional_shift    (4'd3),
        .tracking_integral_shift        (4'd10),
        .band                           (band),
        .fine                           (fine),
        .tdc_count                      (tdc_count),
        .tdc_code                       (tdc_code),
        .tdc_held                       (tdc_held),
        .fine_word                      (fine_word),
        .fine_units                     (fine_units),
        .gear                           (gear)
    );

    always #1250 ref_clk = ~ref_clk;

    // Reduce with XOR to find an unknown bit, since $isunknown of a wide concatenation misreads here
    task automatic expect_preset(input string when);
        if ((^{band, fine, fine_word, gear}) === 1'bx || band != 6'd21 || fine != 32'h0000_1fff
                || fine_word != 17'h0d800 || gear != 2'd2) begin
            $display("FAIL %s: band %h fine %h word %h gear %h", when, band, fine, fine_word, gear);
            failures++;
        end else begin
            $display("ok %s: band %0d fine %h word %h", when, band, fine, fine_word);
        end
    endtask

    initial begin
        rst_n = 1'b0;
        #1 expect_preset("time zero");

        // Clock in reset, then release between edges
        #5000 expect_preset("clocked in reset");
        rst_n = 1'b1;

        // A centred code keeps the preset apart from the dither
        repeat (4) @(posedge ref_clk);
        #1;
        if ((^{band, fine, tdc_code, fine_word}) === 1'bx || tdc_code != 0) begin
            $display("FAIL after release: code %0d fine %h", tdc_code, fine);
            failures++;
        end else begin
            $display("ok after release: code %0d units %0d", tdc_code, fine_units);
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
