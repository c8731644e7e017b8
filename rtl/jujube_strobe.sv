`timescale 1ps / 1ps

// Loop logic
module jujube_strobe #(
    // Control: dither on, tracking gear, preset mode off
    parameter logic [15:0] RESET_CONTROL = 16'h000c,
    parameter logic [15:0] RESET_BAND = 16'h0020,
    parameter logic [15:0] RESET_FINE = 16'h8000,
    parameter logic [15:0] RESET_TDC_OFFSET = 16'h0010,
    // IIR: first stage bypassed, second at shift 1, because the pipeline's latency took the first's phase
    parameter logic [15:0] RESET_IIR = 16'h0000,
    // Acquisition: frequency shift 1, integral 9, second proportional off, proportional 2
    parameter logic [15:0] RESET_ACQUISITION = 16'h2843,
    // Tracking: integral 9, second proportional 5, proportional 3
    parameter logic [15:0] RESET_TRACKING = 16'h0903,
    parameter logic [15:0] RESET_LOCK_WINDOW = 16'h0003,
    parameter logic [15:0] RESET_BAND_STEP = 16'h9000,
    parameter int FREQUENCY_CYCLES = 40,
    parameter int ACQUISITION_CYCLES = 64
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        cfg_we,
    input  logic [3:0]  cfg_addr,
    input  logic [15:0] cfg_wdata,
    output logic [15:0] cfg_rdata,
    output logic        lock,
    output logic        band_fail,
    input  logic [31:0] tdc_q,
    output logic [5:0]  band,
    output logic [31:0] fine,
    output logic        presc_en,
    input  logic        count_clk
);

    localparam int FINE_INTEGER = 5;
    localparam int FINE_FRACTION = 12;
    localparam int WORD = FINE_INTEGER + FINE_FRACTION;
    localparam int COUNT_WIDTH = 9;

    // Registers
    logic        restart;
    logic        preset_mode;
    logic [1:0]  start_gear;
    logic        dither_enable;
    logic [5:0]  band_preset;
    logic [15:0] fine_preset;
    logic [5:0]  tdc_offset;
    logic [2:0]  iir_shift_first, iir_shift_second;
    logic [3:0]  acquisition_proportional_shift, acquisition_second_proportional_shift;
    logic [3:0]  acquisition_integral_shift, frequency_shift;
    logic [3:0]  tracking_proportional_shift, tracking_second_proportional_shift;
    logic [3:0]  tracking_integral_shift;
    logic [3:0]  lock_window;
    logic [15:0] band_step;

    // Datapath
    logic [23:0]        group_counts;
    logic [31:0]        captured_q;
    logic [23:0]        captured_groups;
    logic signed [6:0]  tdc_code;
    logic               tdc_held;
    logic               tdc_garbled;
    logic               count_readable;
    logic [WORD-1:0]    fine_word, fine_word_next, modulator_word;

    // Keep the count, units and gear for the co-simulation's cycle log
    /* verilator lint_off UNUSEDSIGNAL */
    logic [5:0]         tdc_count;
    logic [5:0]         fine_units;
    logic [1:0]         gear;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [WORD:0]        move_size;
    logic signed [WORD:0] integrator_move;
    logic                 integrator_move_carry;

    // Sequencer, search and lock
    logic [2:0]             state;
    logic                   running, searching, frequency, measuring, tracking, locked, failed, rail_enable;
    logic                   start_search, start_measure, load_band;
    logic                   highest_band, lowest_band;
    logic                   filter_load, filter_hold, filter_freeze;
    logic [WORD-1:0]        filter_load_word;
    logic [1:0]             filter_load_gear, gear_request;
    logic                   step_up_request, step_down_request, band_step_pending;
    logic                   choice_up, choice_down;
    logic                   search_done, check_done, band_up, band_down, rail_fail, steps_spent, beyond_end;
    logic [COUNT_WIDTH-1:0] window_count;
    logic                   start_check, declare, drop, ratio_fail;

    // Pair measure
    logic                   measure_up, measure_down, measure_done;
    logic [WORD-1:0]        lock_word, hold_word;
    logic                   lock_known, holding;
    logic                   up_known, down_known;
    logic [6:0]             up_step, down_step;
    logic [5:0]             measured_band;
    logic [6:0]             pair_step_up, pair_step_down;
    logic                   pair_up_valid, pair_down_valid;

    registers #(
        .RESET_CONTROL     (RESET_CONTROL),
        .RESET_BAND        (RESET_BAND),
        .RESET_FINE        (RESET_FINE),
        .RESET_TDC_OFFSET  (RESET_TDC_OFFSET),
        .RESET_IIR         (RESET_IIR),
        .RESET_ACQUISITION (RESET_ACQUISITION),
        .RESET_TRACKING    (RESET_TRACKING),
        .RESET_LOCK_WINDOW (RESET_LOCK_WINDOW),
        .RESET_BAND_STEP   (RESET_BAND_STEP)
    ) configuration (
        .clock                                 (ref_clk),
        .reset_n                               (rst_n),
        .write_enable                          (cfg_we),
        .address                               (cfg_addr),
        .write_data                            (cfg_wdata),
        .read_data                             (cfg_rdata),
        .lock                                  (lock),
        .band_fail                             (band_fail),
        .state                                 (state),
        .band                                  (band),
        .fine_now                              (fine_word[WORD-1:1]),
        .step_up                               (pair_step_up),
        .step_down                             (pair_step_down),
        .measured_band                         (measured_band),
        .up_valid                              (pair_up_valid),
        .down_valid                            (pair_down_valid),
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

    // Count the ones of each four taps while the TDC settles
    tdc_group_count #(.STAGES(32)) groups (
        .q      (tdc_q),
        .counts (group_counts)
    );

    // Capture the TDC half a reference period after its edge, while Late still holds it. The capture
    // has no reset, since the reset edge never decodes it and a release near the falling edge would
    // leave these flops no recovery time.
    always_ff @(negedge ref_clk) begin
        captured_q <= tdc_q;
        captured_groups <= group_counts;
    end

    // Skip the decode on the reset edge, whose capture may predate reset. The decode registers its
    // outputs, so the filter and the lock detector start from the edge after the capture.
    tdc_decode decode (
        .clock        (ref_clk),
        .reset_n      (rst_n),
        .enable       (running),
        .q            (captured_q),
        .group_counts (captured_groups),
        .offset       (tdc_offset),
        .count        (tdc_count),
        .code         (tdc_code),
        .held         (tdc_held),
        .garbled      (tdc_garbled)
    );

    // Take a count of 1 to 31 ones that is not garbled as readable
    assign count_readable = tdc_count != 6'd0 && !tdc_count[5] && !tdc_garbled;

    // Measure the pairs beside the chosen band, moving the band while the sequencer measures
    pair_measure #(
        .RESET_BAND    (RESET_BAND[5:0]),
        .RESET_STEP    (RESET_BAND_STEP[15:9]),
        .FINE_INTEGER  (FINE_INTEGER),
        .FINE_FRACTION (FINE_FRACTION)
    ) pairs (
        .clock          (ref_clk),
        .reset_n        (rst_n),
        .restart        (restart),
        .start          (start_measure),
        .measuring      (measuring),
        .load           (load_band),
        .load_band      (band_preset),
        .load_step      (band_step[15:9]),
        .band           (band),
        .word_units     (fine_word[WORD-1:FINE_FRACTION]),
        .count          (tdc_count),
        .count_readable (count_readable),
        .band_up        (measure_up),
        .band_down      (measure_down),
        .done           (measure_done),
        .recentre       (),
        .lock_word      (lock_word),
        .lock_known     (lock_known),
        .holding        (holding),
        .hold_word      (hold_word),
        .up_known       (up_known),
        .up_step        (up_step),
        .down_known     (down_known),
        .down_step      (down_step),
        .measured_band  (measured_band),
        .step_up        (pair_step_up),
        .step_down      (pair_step_down),
        .up_valid       (pair_up_valid),
        .down_valid     (pair_down_valid)
    );

    // Move the integrator against each band step by the measured pair's step, in quarter units, while
    // tracking or locked, and by the band_step register on a rail or choice step. The measure's own band
    // steps leave it alone, and the search leaves them out of band_up and band_down. A step up moves the
    // integrator down, so the filter takes the inverted step and carries in the one that completes the
    // negation.
    always_comb begin
        if (step_up_request)
            move_size = (WORD + 1)'(up_step) << (FINE_FRACTION - 2);
        else if (step_down_request)
            move_size = (WORD + 1)'(down_step) << (FINE_FRACTION - 2);
        else
            move_size = (WORD + 1)'({band_step, 1'b0});
        integrator_move_carry = 1'b0;
        if (band_up) begin
            integrator_move = ~move_size;
            integrator_move_carry = 1'b1;
        end else if (band_down) begin
            integrator_move = move_size;
        end else begin
            integrator_move = '0;
        end
    end

    // Give the frequency gear the readable counts and the PI gears the decoded code. A garbled pattern
    // breaks both differences that touch it, and one that stays garbled never locks.
    loop_filter #(
        .FINE_INTEGER  (FINE_INTEGER),
        .FINE_FRACTION (FINE_FRACTION),
        .PRESET_FINE   ({RESET_FINE, 1'b0}),
        .START_GEAR    ((RESET_CONTROL[2:1] == 2'd3) ? 2'd2 : RESET_CONTROL[2:1])
    ) filter (
        .clock                                 (ref_clk),
        .reset_n                               (rst_n),
        .code                                  (tdc_code),
        .count                                 (tdc_count),
        .count_readable                        (count_readable),
        .iir_shift_first                       (iir_shift_first),
        .iir_shift_second                      (iir_shift_second),
        .frequency_shift                       (frequency_shift),
        .acquisition_proportional_shift        (acquisition_proportional_shift),
        .acquisition_second_proportional_shift (acquisition_second_proportional_shift),
        .acquisition_integral_shift            (acquisition_integral_shift),
        .tracking_proportional_shift           (tracking_proportional_shift),
        .tracking_second_proportional_shift    (tracking_second_proportional_shift),
        .tracking_integral_shift               (tracking_integral_shift),
        .gear_request                          (gear_request),
        .hold                                  (filter_hold),
        .freeze                                (filter_freeze),
        .load                                  (filter_load),
        .load_word                             (filter_load_word),
        .load_gear                             (filter_load_gear),
        .integrator_move                       (integrator_move),
        .integrator_move_carry                 (integrator_move_carry),
        .fine_word                             (fine_word),
        .fine_word_next                        (fine_word_next),
        .gear                                  (gear)
    );

    // Hold the search at the integer word, since dither would blur the count, and give the bank the
    // measure's word while a part runs
    assign modulator_word = holding ? hold_word : fine_word_next;

    dsm #(
        .FINE_INTEGER  (FINE_INTEGER),
        .FINE_FRACTION (FINE_FRACTION),
        .PRESET_FINE   ({RESET_FINE, 1'b0})
    ) modulator (
        .clock       (ref_clk),
        .reset_n     (rst_n),
        .enable      (!failed),
        .dither      (dither_enable && !searching),
        .word        (modulator_word),
        .thermometer (fine),
        .units       (fine_units)
    );

    band_search #(
        .RESET_BAND  (RESET_BAND[5:0]),
        .FINE_WIDTH  (WORD),
        .COUNT_WIDTH (COUNT_WIDTH)
    ) search (
        .clock             (ref_clk),
        .reset_n           (rst_n),
        .count_clk         (count_clk),
        .restart           (restart),
        .halt              (failed),
        .start_search      (start_search),
        .start_check       (start_check),
        .load              (load_band),
        .load_band         (band_preset),
        .step_up_request   (step_up_request),
        .step_down_request (step_down_request),
        .measure_up        (measure_up),
        .measure_down      (measure_down),
        .rail_enable       (rail_enable),
        .choice_up         (choice_up),
        .choice_down       (choice_down),
        .clear_steps       (locked),
        .fine_word         (fine_word),
        .band              (band),
        .highest_band      (highest_band),
        .lowest_band       (lowest_band),
        .presc_en          (presc_en),
        .search_done       (search_done),
        .check_done        (check_done),
        .window_count      (window_count),
        .band_up           (band_up),
        .band_down         (band_down),
        .rail_fail         (rail_fail),
        .steps_spent       (steps_spent),
        .beyond_end        (beyond_end)
    );

    lock_detect #(
        .COUNT_WIDTH (COUNT_WIDTH)
    ) detector (
        .clock             (ref_clk),
        .reset_n           (rst_n),
        .restart           (restart),
        .forget            (frequency),
        .tracking          (tracking),
        .locked            (locked),
        .code              (tdc_code),
        .code_held         (tdc_held),
        .code_garbled      (tdc_garbled),
        .window            (lock_window),
        .check_done        (check_done),
        .window_count      (window_count),
        .band_step_pending (band_step_pending),
        .start_check       (start_check),
        .declare           (declare),
        .drop              (drop),
        .ratio_fail        (ratio_fail)
    );

    sequencer #(
        .FREQUENCY_CYCLES   (FREQUENCY_CYCLES),
        .ACQUISITION_CYCLES (ACQUISITION_CYCLES),
        .FINE_INTEGER       (FINE_INTEGER),
        .FINE_FRACTION      (FINE_FRACTION)
    ) control (
        .clock             (ref_clk),
        .reset_n           (rst_n),
        .restart           (restart),
        .preset_mode       (preset_mode),
        .start_gear        (start_gear),
        .fine_preset       (fine_preset),
        .highest_band      (highest_band),
        .lowest_band       (lowest_band),
        .fine_word         (fine_word),
        .step_up_known     (up_known),
        .step_down_known   (down_known),
        .steps_spent       (steps_spent),
        .beyond_end        (beyond_end),
        .search_done       (search_done),
        .declare           (declare),
        .drop              (drop),
        .ratio_fail        (ratio_fail),
        .rail_fail         (rail_fail),
        .measure_done      (measure_done),
        .band_moved        (band_up || band_down),
        .lock_known        (lock_known),
        .lock_word         (lock_word),
        .state             (state),
        .running           (running),
        .searching         (searching),
        .frequency         (frequency),
        .measuring         (measuring),
        .tracking          (tracking),
        .locked            (locked),
        .failed            (failed),
        .rail_enable       (rail_enable),
        .start_search      (start_search),
        .start_measure     (start_measure),
        .load_band         (load_band),
        .filter_load       (filter_load),
        .filter_load_word  (filter_load_word),
        .filter_load_gear  (filter_load_gear),
        .filter_hold       (filter_hold),
        .filter_freeze     (filter_freeze),
        .gear_request      (gear_request),
        .step_up_request   (step_up_request),
        .step_down_request (step_down_request),
        .choice_up         (choice_up),
        .choice_down       (choice_down),
        .band_step_pending (band_step_pending)
    );

    assign lock = locked;
    assign band_fail = failed;

endmodule
