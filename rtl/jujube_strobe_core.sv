`timescale 1ps / 1ps

// Loop logic core
module jujube_strobe_core #(
    parameter int FINE_INTEGER = 5,
    parameter int FINE_FRACTION = 12,
    parameter int FREQUENCY_CYCLES = 40,
    parameter int ACQUISITION_CYCLES = 64,
    parameter logic [5:0] PRESET_BAND = 6'd20,
    parameter logic [FINE_INTEGER+FINE_FRACTION-1:0] PRESET_FINE = 17'h10000,
    parameter logic [1:0] START_GEAR = 2'd2
) (
    input  logic                                  ref_clk,
    input  logic                                  rst_n,
    input  logic [31:0]                           tdc_q,
    input  logic [5:0]                            tdc_offset,
    input  logic [2:0]                            iir_shift_first,
    input  logic [2:0]                            iir_shift_second,
    input  logic [3:0]                            frequency_shift,
    input  logic [3:0]                            acquisition_proportional_shift,
    input  logic [3:0]                            acquisition_integral_shift,
    input  logic [3:0]                            tracking_proportional_shift,
    input  logic [3:0]                            tracking_integral_shift,
    output logic [5:0]                            band,
    output logic [31:0]                           fine,
    output logic [5:0]                            tdc_count,
    output logic signed [6:0]                     tdc_code,
    output logic                                  tdc_held,
    output logic [FINE_INTEGER+FINE_FRACTION-1:0] fine_word,
    output logic [FINE_INTEGER:0]                 fine_units,
    output logic [1:0]                            gear
);

    logic [31:0] captured_q;
    logic        captured_valid;
    logic [FINE_INTEGER+FINE_FRACTION-1:0] fine_word_next;

    // Capture the TDC half a reference period after its edge, while Late still holds it
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            captured_q <= '0;
            captured_valid <= 1'b0;
        end else begin
            captured_q <= tdc_q;
            captured_valid <= 1'b1;
        end
    end

    tdc_decode decode (
        .clock   (ref_clk),
        .reset_n (rst_n),
        .enable  (captured_valid),
        .q       (captured_q),
        .offset  (tdc_offset),
        .count   (tdc_count),
        .code    (tdc_code),
        .held    (tdc_held)
    );

    loop_filter #(
        .FINE_INTEGER       (FINE_INTEGER),
        .FINE_FRACTION      (FINE_FRACTION),
        .FREQUENCY_CYCLES   (FREQUENCY_CYCLES),
        .ACQUISITION_CYCLES (ACQUISITION_CYCLES),
        .PRESET_FINE        (PRESET_FINE),
        .START_GEAR         (START_GEAR)
    ) filter (
        .clock                          (ref_clk),
        .reset_n                        (rst_n),
        .enable                         (captured_valid),
        .code                           (tdc_code),
        .code_held                      (tdc_held),
        .iir_shift_first                (iir_shift_first),
        .iir_shift_second               (iir_shift_second),
        .frequency_shift                (frequency_shift),
        .acquisition_proportional_shift (acquisition_proportional_shift),
        .acquisition_integral_shift     (acquisition_integral_shift),
        .tracking_proportional_shift    (tracking_proportional_shift),
        .tracking_integral_shift        (tracking_integral_shift),
        .fine_word                      (fine_word),
        .fine_word_next                 (fine_word_next),
        .gear                           (gear)
    );

    dsm #(
        .FINE_INTEGER  (FINE_INTEGER),
        .FINE_FRACTION (FINE_FRACTION),
        .PRESET_FINE   (PRESET_FINE)
    ) modulator (
        .clock       (ref_clk),
        .reset_n     (rst_n),
        .enable      (captured_valid),
        .word        (fine_word_next),
        .thermometer (fine),
        .units       (fine_units)
    );

    // Hold the preset band until the band search writes it
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            band <= PRESET_BAND;
        else
            band <= band;

endmodule
