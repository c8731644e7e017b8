`timescale 1ps / 1ps

// Loop logic lockstep testbench
module lockstep_tb #(
    parameter logic [15:0] RESET_CONTROL = 16'h000c,
    parameter logic [15:0] RESET_BAND = 16'h0020,
    parameter logic [15:0] RESET_FINE = 16'h8000,
    parameter logic [15:0] RESET_TDC_OFFSET = 16'h0010,
    parameter logic [15:0] RESET_IIR = 16'h0000,
    parameter logic [15:0] RESET_ACQUISITION = 16'h2843,
    parameter logic [15:0] RESET_TRACKING = 16'h0903,
    parameter logic [15:0] RESET_LOCK_WINDOW = 16'h0003,
    parameter logic [15:0] RESET_BAND_STEP = 16'h9000,
    parameter int FREQUENCY_CYCLES = 40,
    parameter int ACQUISITION_CYCLES = 64
);

    logic              ref_clk = 1'b1;
    logic              rst_n = 1'b1;
    logic              count_clk = 1'b0;
    logic              cfg_we = 1'b0;
    logic [3:0]        cfg_addr = '0;
    logic [15:0]       cfg_wdata = '0;
    logic [15:0]       cfg_rdata;
    logic              lock;
    logic              band_fail;
    logic [31:0]       tdc_q = '0;
    logic [5:0]        band;
    logic [31:0]       fine;
    logic              presc_en;
    logic [5:0]        count_before;
    logic signed [6:0] code_before;
    logic              held_before;
    logic              garbled_before;
    logic [8:0]        window_before;
    int                stimulus;
    int                record;
    int                cycle = 0;
    int                mode;
    int                edges;
    int                write_enable;
    int                address;
    int                data;
    logic [31:0]       pattern;
    string             stimulus_name;
    string             record_name;

    jujube_strobe #(
        .RESET_CONTROL      (RESET_CONTROL),
        .RESET_BAND         (RESET_BAND),
        .RESET_FINE         (RESET_FINE),
        .RESET_TDC_OFFSET   (RESET_TDC_OFFSET),
        .RESET_IIR          (RESET_IIR),
        .RESET_ACQUISITION  (RESET_ACQUISITION),
        .RESET_TRACKING     (RESET_TRACKING),
        .RESET_LOCK_WINDOW  (RESET_LOCK_WINDOW),
        .RESET_BAND_STEP    (RESET_BAND_STEP),
        .FREQUENCY_CYCLES   (FREQUENCY_CYCLES),
        .ACQUISITION_CYCLES (ACQUISITION_CYCLES)
    ) dut (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .cfg_we    (cfg_we),
        .cfg_addr  (cfg_addr),
        .cfg_wdata (cfg_wdata),
        .cfg_rdata (cfg_rdata),
        .lock      (lock),
        .band_fail (band_fail),
        .tdc_q     (tdc_q),
        .band      (band),
        .fine      (fine),
        .presc_en  (presc_en),
        .count_clk (count_clk)
    );

    // Spread the cycle's count_clk edges between the reference edges, clear of both
    task automatic pulse_count_clk(input int count);
        int gap;
        if (count > 0) begin
            gap = 2200 / count;
            repeat (count) begin
                #(gap / 2) count_clk = 1'b1;
                #(gap - gap / 2) count_clk = 1'b0;
            end
        end
    endtask

    task automatic write_outputs(input string tag);
        $fdisplay(record, "%s %0d %0d %0d %h %0d %0d %0d %0d %0d %h %0d", tag, cycle, band, presc_en, fine, lock,
                  band_fail, dut.state, dut.gear, dut.fine_units, dut.fine_word, cfg_rdata);
    endtask

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_name) || !$value$plusargs("record=%s", record_name)) begin
            $display("FAIL: +stimulus= and +record= are required");
            $finish;
        end
        stimulus = $fopen(stimulus_name, "r");
        record = $fopen(record_name, "w");
        if (stimulus == 0 || record == 0) begin
            $display("FAIL: cannot open %s or %s", stimulus_name, record_name);
            $finish;
        end

        // Reset once before the first falling edge
        #10 rst_n = 1'b0;
        #40 rst_n = 1'b1;
        #50;

        // Run one reference cycle a line: mode (0 run, 1 reset with capture, 2 reset over the capture),
        // pattern, count_clk edges, write enable, address and write data
        while ($fscanf(stimulus, "%d %h %d %d %h %h\n", mode, pattern, edges, write_enable, address, data) == 6) begin
            fork
                #100 pulse_count_clk(edges);
            join_none
            if (mode != 0) begin
                #250 rst_n = 1'b0;
                #100 write_outputs("R");
                #150 if (mode == 1) rst_n = 1'b1;
            end else begin
                #500;
            end
            #300 tdc_q = pattern;
            cfg_we = (write_enable != 0);
            cfg_addr = 4'(address);
            cfg_wdata = 16'(data);
            #350 ref_clk = 1'b0;
            #300 if (mode == 2) rst_n = 1'b1;
            #940;

            // Sample the decode and the count just before the edge that uses them
            count_before = dut.tdc_count;
            code_before = dut.tdc_code;
            held_before = dut.tdc_held;
            garbled_before = dut.tdc_garbled;
            window_before = dut.window_count;
            #10 ref_clk = 1'b1;
            #100 $fdisplay(record, "E %0d %0d %0d %0d %0d %0d", cycle, count_before, code_before, held_before,
                           garbled_before, window_before);
            write_outputs("O");
            cycle++;
        end
        $fclose(record);
        $display("cycles = %0d", cycle);
        $finish;
    end

endmodule
