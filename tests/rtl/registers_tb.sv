`timescale 1ps / 1ps

// Register map testbench
module registers_tb;

    localparam logic [143:0] RESETS = {16'h0005, 16'h0015, 16'h6c00, 16'h000e, 16'h0032,
                                           16'h2913, 16'h0b54, 16'h0005, 16'h8800};

    logic        clock = 1'b0;
    logic        reset_n;
    logic        write_enable = 1'b0;
    logic [3:0]  address = 4'h0;
    logic [15:0] write_data = 16'h0000;
    logic [15:0] read_data;
    logic        restart;
    logic        preset_mode, dither_enable;
    logic [1:0]  start_gear;
    logic [5:0]  band_preset, tdc_offset;
    logic [15:0] fine_preset, band_step;
    logic [2:0]  iir_shift_first, iir_shift_second;
    logic [3:0]  acquisition_proportional_shift, acquisition_second_proportional_shift;
    logic [3:0]  acquisition_integral_shift, frequency_shift;
    logic [3:0]  tracking_proportional_shift, tracking_second_proportional_shift, tracking_integral_shift;
    logic [3:0]  lock_window;
    logic [15:0] snapshot [9];
    logic [15:0] value;
    int          restarts = 0;
    int          failures = 0;

    registers #(
        .RESET_CONTROL     (RESETS[143:128]),
        .RESET_BAND        (RESETS[127:112]),
        .RESET_FINE        (RESETS[111:96]),
        .RESET_TDC_OFFSET  (RESETS[95:80]),
        .RESET_IIR         (RESETS[79:64]),
        .RESET_ACQUISITION (RESETS[63:48]),
        .RESET_TRACKING    (RESETS[47:32]),
        .RESET_LOCK_WINDOW (RESETS[31:16]),
        .RESET_BAND_STEP   (RESETS[15:0])
    ) dut (
        .clock                                 (clock),
        .reset_n                               (reset_n),
        .write_enable                          (write_enable),
        .address                               (address),
        .write_data                            (write_data),
        .read_data                             (read_data),
        .lock                                  (1'b1),
        .band_fail                             (1'b0),
        .state                                 (3'd5),
        .band                                  (6'h2a),
        .fine_now                              (16'h1234),
        .step_up                               (7'h35),
        .step_down                             (7'h4a),
        .measured_band                         (6'h1b),
        .up_valid                              (1'b1),
        .down_valid                            (1'b0),
        .restart                               (restart),
        .preset_mode                           (preset_mode),
        .start_gear                            (start_gear),
        .dither_enable                         (dither_enable),
        .band_preset                           (band_preset),
        .fine_preset                           (fine_preset),
        .tdc_offset                            (tdc_offset),
        .iir_shift_first                       (iir_shift_first),
        .iir_shift_second                      (iir_shift_second),
        .acquisition_proportional_shift        (acquisition_proportional_shift),
        .acquisition_second_proportional_shift (acquisition_second_proportional_shift),
        .acquisition_integral_shift            (acquisition_integral_shift),
        .frequency_shift                       (frequency_shift),
        .tracking_proportional_shift           (tracking_proportional_shift),
        .tracking_second_proportional_shift    (tracking_second_proportional_shift),
        .tracking_integral_shift               (tracking_integral_shift),
        .lock_window                           (lock_window),
        .band_step                             (band_step)
    );

    always #1250 clock = ~clock;

    function automatic logic [15:0] reset_of(input int index);
        return RESETS[(8 - index) * 16 +: 16];
    endfunction

    always @(posedge clock)
        if (restart)
            restarts++;

    task automatic read(input logic [3:0] where, output logic [15:0] result);
        address = where;
        #1 result = read_data;
    endtask

    task automatic write(input logic [3:0] where, input logic [15:0] data);
        @(negedge clock);
        address = where;
        write_data = data;
        write_enable = 1'b1;
        @(negedge clock);
        write_enable = 1'b0;
    endtask

    task automatic expect_read(input string what, input logic [3:0] where, input logic [15:0] expected);
        read(where, value);
        if (value !== expected) begin
            $display("FAIL %s: address %h reads %h, expected %h", what, where, value, expected);
            failures++;
        end else begin
            $display("ok %s: address %h reads %h", what, where, value);
        end
    endtask

    // Refuse a write, then check that only the refusal flag moved and clear it
    task automatic refuse(input string rule, input logic [3:0] where, input logic [15:0] data);
        int restarts_before;
        for (int index = 0; index < 9; index++) begin
            read(4'(index), value);
            snapshot[index] = value;
        end
        restarts_before = restarts;
        write(where, data);
        for (int index = 0; index < 9; index++) begin
            read(4'(index), value);
            if (value !== snapshot[index]) begin
                $display("FAIL %s: address %0d changed from %h to %h", rule, index, snapshot[index], value);
                failures++;
            end
        end
        read(4'h9, value);
        if (!value[2] || restarts != restarts_before) begin
            $display("FAIL %s: %h to %h not flagged (status %h) or restarted", rule, data, where, value);
            failures++;
        end else begin
            $display("ok refused %s: %h to address %h", rule, data, where);
        end
        write(4'h9, 16'h0004);
        expect_read("flag cleared", 4'h9, 16'h2a51);
    endtask

    initial begin
        reset_n = 1'b0;
        #100 reset_n = 1'b1;

        // Read every reset value and the read-only registers
        for (int index = 0; index < 9; index++)
            expect_read("reset value", 4'(index), reset_of(index));
        expect_read("status", 4'h9, 16'h2a51);
        expect_read("fine_now", 4'ha, 16'h1234);
        expect_read("pair steps", 4'hb, 16'h4a35);
        expect_read("pair band", 4'hc, 16'h011b);
        for (int index = 13; index < 16; index++)
            expect_read("unmapped", 4'(index), 16'h0000);
        if ({preset_mode, start_gear, dither_enable} !== 4'b1100 || band_preset !== 6'h15
                || fine_preset !== 16'h6c00 || tdc_offset !== 6'd14 || iir_shift_first !== 3'd2
                || iir_shift_second !== 3'd3 || acquisition_proportional_shift !== 4'd3
                || acquisition_second_proportional_shift !== 4'd1 || acquisition_integral_shift !== 4'd9
                || frequency_shift !== 4'd2 || tracking_proportional_shift !== 4'd4
                || tracking_second_proportional_shift !== 4'd5 || tracking_integral_shift !== 4'd11
                || lock_window !== 4'd5 || band_step !== 16'h8800) begin
            $display("FAIL reset fields do not match their registers");
            failures++;
        end else begin
            $display("ok reset fields");
        end

        // Refuse one write for each rule
        refuse("control bit outside the fields", 4'h0, 16'h0010);
        refuse("start gear 3", 4'h0, 16'h0006);
        refuse("band bit outside the field", 4'h1, 16'h0040);
        refuse("TDCos 0", 4'h3, 16'h0000);
        refuse("TDCos 3", 4'h3, 16'h0003);
        refuse("TDCos 21", 4'h3, 16'h0015);
        refuse("TDCos 32", 4'h3, 16'h0020);
        refuse("TDCos bit outside the field", 4'h3, 16'h0041);
        refuse("first IIR shift 5", 4'h4, 16'h0015);
        refuse("second IIR shift 5", 4'h4, 16'h0051);
        refuse("IIR bit between the fields", 4'h4, 16'h0019);
        refuse("IIR bit above the fields", 4'h4, 16'h0111);
        refuse("tracking bit outside the fields", 4'h6, 16'h1a03);
        refuse("lock window 0", 4'h7, 16'h0000);
        refuse("lock window bit outside the field", 4'h7, 16'h0013);
        refuse("band_step under 8 units", 4'h8, 16'h3fff);
        refuse("band_step over 24 units", 4'h8, 16'hc001);
        refuse("status read-only bit", 4'h9, 16'h0001);
        refuse("status read-only bit with the clear", 4'h9, 16'h0104);
        refuse("read-only fine_now", 4'ha, 16'h0000);
        refuse("read-only pair steps", 4'hb, 16'h0001);
        refuse("read-only pair band", 4'hc, 16'h0020);
        refuse("unmapped address", 4'hf, 16'h0000);

        // Accept writes at the edges of each range
        write(4'h0, 16'h000b);
        expect_read("control", 4'h0, 16'h000b);
        write(4'h1, 16'h003f);
        expect_read("band", 4'h1, 16'h003f);
        write(4'h2, 16'hffff);
        expect_read("fine", 4'h2, 16'hffff);
        write(4'h3, 16'h0014);
        expect_read("TDCos 20", 4'h3, 16'h0014);
        write(4'h3, 16'h0004);
        expect_read("TDCos 4", 4'h3, 16'h0004);
        write(4'h4, 16'h0044);
        expect_read("IIR shifts 4", 4'h4, 16'h0044);
        write(4'h5, 16'hffff);
        expect_read("acquisition", 4'h5, 16'hffff);
        write(4'h6, 16'h0fff);
        expect_read("tracking", 4'h6, 16'h0fff);
        write(4'h7, 16'h000f);
        expect_read("lock window 15", 4'h7, 16'h000f);
        write(4'h8, 16'h4000);
        expect_read("band_step 8 units", 4'h8, 16'h4000);
        write(4'h8, 16'hc000);
        expect_read("band_step 24 units", 4'h8, 16'hc000);
        write(4'h9, 16'h0000);
        expect_read("status after a plain write", 4'h9, 16'h2a51);
        if (restarts != 1) begin
            $display("FAIL %0d restarts, expected 1 from the accepted control write", restarts);
            failures++;
        end else begin
            $display("ok one restart from the control write");
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
