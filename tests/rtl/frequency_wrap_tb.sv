`timescale 1ps / 1ps

// Frequency gear testbench across a code wrap
module frequency_wrap_tb;

    parameter int FIRST_COUNT = 20;

    // Slow corner: 31 codes a period and G = 0.5, so 75 MHz low is 11.625 units of excess capacitance
    localparam real GAIN = 0.5;
    localparam real PERIOD_CODES = 31.0;
    localparam real IDEAL_FINE = 16.0 - 11.625;
    localparam int CYCLES = 500;

    // A band step is worth the 18 units of the band_step register
    localparam real BAND_UNITS = 18.0;
    localparam int START_BAND = 20;
    localparam logic [2:0] MEASURE = 3'd7;

    logic              ref_clk = 1'b0;
    logic              rst_n;
    logic [31:0]       tdc_q = '0;
    logic [15:0]       cfg_rdata;
    logic              lock, band_fail, presc_en;
    logic              count_clk = 1'b0;
    logic [5:0]        band;
    logic [31:0]       fine;
    logic signed [6:0] tdc_code;
    logic [16:0]       fine_word;
    logic [5:0]        fine_units;
    logic [1:0]        gear;
    real               phase;
    real               fine_value;
    real               lock_point;
    int                measured;
    int                band_before;
    int                measures = 0;
    int                failures = 0;
    int                outside = 0;

    jujube_strobe #(
        .RESET_CONTROL (16'h0009),
        .RESET_BAND    (16'(START_BAND))
    ) dut (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .cfg_we    (1'b0),
        .cfg_addr  (4'h0),
        .cfg_wdata (16'h0000),
        .cfg_rdata (cfg_rdata),
        .lock      (lock),
        .band_fail (band_fail),
        .tdc_q     (tdc_q),
        .band      (band),
        .fine      (fine),
        .presc_en  (presc_en),
        .count_clk (count_clk)
    );

    assign tdc_code = dut.tdc_code;
    assign fine_word = dut.fine_word;
    assign fine_units = 6'($countones(fine));
    assign gear = dut.gear;

    always #1250 ref_clk = ~ref_clk;

    // Count a ring at eight times the reference, one count clock edge a reference period while presc_en is high
    always @(posedge ref_clk) begin
        #600;
        if (presc_en) begin
            count_clk = 1'b1;
            #600 count_clk = 1'b0;
        end
    end

    function automatic logic [31:0] thermometer(input int ones);
        return (ones >= 32) ? 32'hffff_ffff : ((32'd1 << ones) - 1);
    endfunction

    initial begin
        rst_n = 1'b0;
        phase = FIRST_COUNT + 0.5;
        #100 rst_n = 1'b1;

        // Measure each edge, then advance the phase by the units applied after it. The band is signed first,
        // since a band below the start would otherwise wrap the difference.
        band_before = START_BAND;
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(posedge ref_clk);
            #100;
            measured = $rtoi($floor(phase - PERIOD_CODES * $floor(phase / PERIOD_CODES)));
            tdc_q = thermometer(measured);
            phase = phase + GAIN * (fine_units + BAND_UNITS * (int'(band) - START_BAND) - IDEAL_FINE);
            fine_value = fine_word / 4096.0;
            if (cycle % 10 == 0 || cycle < 8)
                $display("cycle %0d: count %0d, code %0d, gear %0d, fine %.3f, band %0d, lock %0b", cycle, measured,
                         tdc_code, gear, fine_value, band, lock);

            // Check the word that the frequency gear leaves for the measure against the lock point of its band
            if (dut.state == MEASURE && measures == 0) begin
                measures++;
                lock_point = IDEAL_FINE + BAND_UNITS * (START_BAND - band_before);
                $display("frequency gear left fine %.3f in band %0d, whose lock point is %.3f", fine_value,
                         band_before, lock_point);
                if (fine_value - lock_point > 1.0 || lock_point - fine_value > 1.0) begin
                    $display("FAIL frequency gear left fine %.3f against %.3f", fine_value, lock_point);
                    failures++;
                end
            end
            band_before = band;
            if (cycle >= CYCLES - 50 && (tdc_code > 3 || tdc_code < -3 || !lock))
                outside++;
        end

        if (measures == 0) begin
            $display("FAIL no measure after the frequency gear");
            failures++;
        end
        if (outside > 0) begin
            $display("FAIL code outside 16 +- 3 or no lock in %0d of the last 50 cycles", outside);
            failures++;
        end
        $display("final fine %.3f in band %0d against %.3f", fine_word / 4096.0, band,
                 IDEAL_FINE + BAND_UNITS * (START_BAND - int'(band)));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
