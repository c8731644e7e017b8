`timescale 1ps / 1ps

// Loop logic for co-simulation
module cosim_top #(
    parameter int FINE_FRACTION = 12,
    parameter int FREQUENCY_CYCLES = 40,
    parameter int ACQUISITION_CYCLES = 64,
    parameter int PRESET_BAND = 20,
    parameter int PRESET_FINE = 16 << 12,
    parameter int START_GEAR = 2,
    parameter int TDC_OFFSET = 16,
    parameter int IIR_SHIFT_FIRST = 1,
    parameter int IIR_SHIFT_SECOND = 1,
    parameter int FREQUENCY_SHIFT = 1,
    parameter int ACQUISITION_PROPORTIONAL_SHIFT = 2,
    parameter int ACQUISITION_INTEGRAL_SHIFT = 8,
    parameter int TRACKING_PROPORTIONAL_SHIFT = 3,
    parameter int TRACKING_INTEGRAL_SHIFT = 10
) (
    input  wire        ref_clk,
    input  wire        rst_n,
    input  wire [31:0] tdc_q,
    output wire [5:0]  band,
    output wire [31:0] fine
);

    localparam int WORD = 5 + FINE_FRACTION;

    logic [5:0]        tdc_count;
    logic signed [6:0] tdc_code;
    logic              tdc_held;
    logic [WORD-1:0]   fine_word;
    logic [5:0]        fine_units;
    logic [1:0]        gear;
    logic              start_reset_n;
    integer            log_file;
    integer            cycle = 0;
    realtime           last_rise = 0.0;
    string             log_name;

    // Pulse reset at time zero, since ivlng sets the inputs before any process waits on them
    initial begin
        start_reset_n = 1'b0;
        #1 start_reset_n = 1'b1;
    end

    jujube_strobe_core #(
        .FINE_FRACTION      (FINE_FRACTION),
        .FREQUENCY_CYCLES   (FREQUENCY_CYCLES),
        .ACQUISITION_CYCLES (ACQUISITION_CYCLES),
        .PRESET_BAND        (6'(PRESET_BAND)),
        .PRESET_FINE        (WORD'(PRESET_FINE)),
        .START_GEAR         (2'(START_GEAR))
    ) core (
        .ref_clk                        (ref_clk),
        .rst_n                          (rst_n && start_reset_n),
        .tdc_q                          (tdc_q),
        .tdc_offset                     (6'(TDC_OFFSET)),
        .iir_shift_first                (3'(IIR_SHIFT_FIRST)),
        .iir_shift_second               (3'(IIR_SHIFT_SECOND)),
        .frequency_shift                (4'(FREQUENCY_SHIFT)),
        .acquisition_proportional_shift (4'(ACQUISITION_PROPORTIONAL_SHIFT)),
        .acquisition_integral_shift     (4'(ACQUISITION_INTEGRAL_SHIFT)),
        .tracking_proportional_shift    (4'(TRACKING_PROPORTIONAL_SHIFT)),
        .tracking_integral_shift        (4'(TRACKING_INTEGRAL_SHIFT)),
        .band                           (band),
        .fine                           (fine),
        .tdc_count                      (tdc_count),
        .tdc_code                       (tdc_code),
        .tdc_held                       (tdc_held),
        .fine_word                      (fine_word),
        .fine_units                     (fine_units),
        .gear                           (gear)
    );

    // Open the cycle log named by +cycle_log:, since ngspice reads an equals sign in sim_args as a parameter
    initial begin
        if (!$value$plusargs("cycle_log:%s", log_name))
            log_name = "loop_cycles.txt";
        log_file = $fopen(log_name, "w");
        $fwrite(log_file, "# cycle rise_ps count code held fine_word units gear band\n");
        $fflush(log_file);
    end

    always @(posedge ref_clk)
        last_rise = $realtime;

    // Log each edge's code with the word applied after that edge, once the capture has settled
    always @(negedge ref_clk) begin
        #1;
        if (rst_n && core.captured_valid) begin
            $fwrite(log_file, "%0d %0.1f %0d %0d %0d %0.6f %0d %0d %0d\n", cycle, last_rise,
                    tdc_count, tdc_code, tdc_held, fine_word / real'(1 << FINE_FRACTION),
                    fine_units, gear, band);
            $fflush(log_file);
            cycle = cycle + 1;
        end
    end

endmodule
