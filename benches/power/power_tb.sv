`timescale 1ps / 1ps

// Gate-level logic driven from the locked twin
module power_tb #(
    parameter int CYCLES = 2,
    parameter int DUMP_FROM = 0,
    parameter int DUMPED = 1
);
    localparam int PERIOD = 2500;
    localparam int RELEASE_LEAD = 625;
    localparam int SETTLE = 100;
    localparam int PULSE_START = 250;
    localparam int PULSE_SPAN = 2000;
    localparam int PULSE_WIDTH = 60;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        count_clk = 1'b0;
    logic [31:0] tdc_q = 32'h0;
    wire  [15:0] cfg_rdata;
    wire         lock, band_fail, presc_en;
    wire  [5:0]  band;
    wire  [31:0] fine;
    logic [63:0] stimulus [0:CYCLES-1];
    integer      mismatches = 0;
    integer      pulses, position, target;

    jujube_strobe dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .cfg_we(1'b0), .cfg_addr(4'ha), .cfg_wdata(16'h0000),
        .cfg_rdata(cfg_rdata), .lock(lock), .band_fail(band_fail), .tdc_q(tdc_q), .band(band),
        .fine(fine), .presc_en(presc_en), .count_clk(count_clk)
    );

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    function automatic integer ones(input logic [31:0] word);
        ones = 0;
        for (int k = 0; k < 32; k++) ones += word[k];
    endfunction

    initial begin
        $readmemh("stimulus.hex", stimulus);

        // Release reset a quarter period before edge 0
        repeat (2) @(posedge ref_clk);
        #(PERIOD - RELEASE_LEAD) rst_n = 1'b1;

        for (int n = 0; n < CYCLES; n++) begin
            @(posedge ref_clk);
            if (n == DUMP_FROM) begin
                $dumpfile("activity.vcd");
                $dumpvars(0, power_tb.dut);
            end
            #(SETTLE);

            // Compare with the twin
            if (band !== stimulus[n][21:16] || ones(fine) !== stimulus[n][13:8] || lock !== stimulus[n][1]
                    || presc_en !== stimulus[n][0] || band_fail !== 1'b0) begin
                if (mismatches < 5)
                    $display("mismatch at edge %0d: band %0d units %0d lock %b presc_en %b, twin %0d %0d %b %b",
                             n, band, ones(fine), lock, presc_en, stimulus[n][21:16], stimulus[n][13:8],
                             stimulus[n][1], stimulus[n][0]);
                mismatches++;
            end

            // Drive the TDC and the count clock for the coming period
            tdc_q = stimulus[n][63:32];
            pulses = stimulus[n][31:24];
            position = SETTLE;
            for (int k = 0; k < pulses; k++) begin
                target = PULSE_START + k * PULSE_SPAN / pulses;
                #(target - position) count_clk = 1'b1;
                #(PULSE_WIDTH) count_clk = 1'b0;
                position = target + PULSE_WIDTH;
            end
            if (n == DUMP_FROM + DUMPED - 1) begin
                @(posedge ref_clk);
                $dumpflush;
                $display("edges %0d, mismatches %0d, dumped %0d cycles", n + 1, mismatches, DUMPED);
                $finish;
            end
        end
        $display("edges %0d, mismatches %0d, dump window not reached", CYCLES, mismatches);
        $finish;
    end
endmodule
