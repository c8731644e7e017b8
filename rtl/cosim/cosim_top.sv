`timescale 1ps / 1ps

// Loop logic for co-simulation
module cosim_top #(
    parameter int PRESET_BAND = 20,
    parameter int PRESET_FINE = 16 << 11,
    parameter int START_GEAR = 2,
    parameter int TDC_OFFSET = 16,
    parameter int PRESET_MODE = 1
) (
    input  wire        ref_clk,
    input  wire        rst_n,
    input  wire [31:0] tdc_q,
    input  wire        count_clk,
    output wire [5:0]  band,
    output wire [31:0] fine,
    output wire        presc_en
);

    localparam int FINE_FRACTION = 12;

    // Dither on, and preset mode unless the run starts with the band search
    localparam logic [15:0] CONTROL = 16'h0008 | 16'(PRESET_MODE & 1) | 16'((START_GEAR & 3) << 1);

    logic [15:0] cfg_rdata;
    logic        lock;
    logic        band_fail;
    logic        start_reset_n;
    integer      log_file;
    integer      cycle = 0;
    realtime     last_rise = 0.0;
    realtime     applied_rise;
    string       log_name;
    logic [16:0] applied_word;
    logic [5:0]  applied_units;
    logic [1:0]  applied_gear;
    logic [5:0]  applied_band;
    logic [2:0]  applied_state;
    logic        applied_lock;

    // Pulse reset at time zero, since ivlng sets the inputs before any process waits on them
    initial begin
        start_reset_n = 1'b0;
        #1 start_reset_n = 1'b1;
    end

    jujube_strobe #(
        .RESET_CONTROL    (CONTROL),
        .RESET_BAND       (16'(PRESET_BAND)),
        .RESET_FINE       (16'(PRESET_FINE)),
        .RESET_TDC_OFFSET (16'(TDC_OFFSET))
    ) strobe (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n && start_reset_n),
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

    // Open the cycle log named by +cycle_log:, since ngspice reads an equals sign in sim_args as a parameter
    initial begin
        if (!$value$plusargs("cycle_log:%s", log_name))
            log_name = "loop_cycles.txt";
        log_file = $fopen(log_name, "w");
        $fwrite(log_file, "# cycle rise_ps count code held fine_word units gear band state lock\n");
        $fflush(log_file);
    end

    // Log each edge's code with the word applied after that edge. The code is registered on the next edge,
    // so the row is written just after it, from the outputs read before its registers moved.
    always @(posedge ref_clk) begin
        applied_rise = last_rise;
        last_rise = $realtime;
        if (rst_n && strobe.running) begin
            applied_word = strobe.fine_word;
            applied_units = strobe.fine_units;
            applied_gear = strobe.gear;
            applied_band = band;
            applied_state = strobe.state;
            applied_lock = lock;
            #1;
            $fwrite(log_file, "%0d %0.1f %0d %0d %0d %0.6f %0d %0d %0d %0d %0d\n", cycle, applied_rise,
                    strobe.tdc_count, strobe.tdc_code, strobe.tdc_held, applied_word / real'(1 << FINE_FRACTION),
                    applied_units, applied_gear, applied_band, applied_state, applied_lock);
            $fflush(log_file);
            cycle = cycle + 1;
        end
    end

endmodule
