`timescale 1ps / 1ps

// Configuration and status registers
module registers #(
    parameter logic [15:0] RESET_CONTROL,
    parameter logic [15:0] RESET_BAND,
    parameter logic [15:0] RESET_FINE,
    parameter logic [15:0] RESET_TDC_OFFSET,
    parameter logic [15:0] RESET_IIR,
    parameter logic [15:0] RESET_ACQUISITION,
    parameter logic [15:0] RESET_TRACKING,
    parameter logic [15:0] RESET_LOCK_WINDOW,
    parameter logic [15:0] RESET_BAND_STEP
) (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        write_enable,
    input  logic [3:0]  address,
    input  logic [15:0] write_data,
    output logic [15:0] read_data,
    input  logic        lock,
    input  logic        band_fail,
    input  logic [2:0]  state,
    input  logic [5:0]  band,
    input  logic [15:0] fine_now,
    input  logic [6:0]  step_up,
    input  logic [6:0]  step_down,
    input  logic [5:0]  measured_band,
    input  logic        up_valid,
    input  logic        down_valid,
    output logic        restart,
    output logic        preset_mode,
    output logic [1:0]  start_gear,
    output logic        dither_enable,
    output logic [5:0]  band_preset,
    output logic [15:0] fine_preset,
    output logic [5:0]  tdc_offset,
    output logic [2:0]  iir_shift_first,
    output logic [2:0]  iir_shift_second,
    output logic [3:0]  acquisition_proportional_shift,
    output logic [3:0]  acquisition_second_proportional_shift,
    output logic [3:0]  acquisition_integral_shift,
    output logic [3:0]  frequency_shift,
    output logic [3:0]  tracking_proportional_shift,
    output logic [3:0]  tracking_second_proportional_shift,
    output logic [3:0]  tracking_integral_shift,
    output logic [3:0]  lock_window,
    output logic [15:0] band_step
);

    localparam logic [3:0] CONTROL = 4'h0;
    localparam logic [3:0] BAND = 4'h1;
    localparam logic [3:0] FINE = 4'h2;
    localparam logic [3:0] TDC_OFFSET = 4'h3;
    localparam logic [3:0] IIR = 4'h4;
    localparam logic [3:0] ACQUISITION = 4'h5;
    localparam logic [3:0] TRACKING = 4'h6;
    localparam logic [3:0] LOCK_WINDOW = 4'h7;
    localparam logic [3:0] BAND_STEP = 4'h8;
    localparam logic [3:0] STATUS = 4'h9;
    localparam logic [3:0] FINE_NOW = 4'ha;
    localparam logic [3:0] PAIR_STEPS = 4'hb;
    localparam logic [3:0] PAIR_BAND = 4'hc;

    // tdc_offset accepts the offsets with which the loop locks at every corner. At ss, where the chain
    // spans 1.18 periods, offsets of 24 and more end in band_fail, and at tt and ff an offset of 2 lets a
    // lock fall, so the range keeps a code or two from each.
    localparam logic [15:0] TDC_OFFSET_LOW = 16'd4;
    localparam logic [15:0] TDC_OFFSET_HIGH = 16'd20;
    // band_step moves the integrator by value / 2048 units. It accepts 8 to 24 units, since a step of
    // more than 24 would land past the opposite locked threshold and step back.
    localparam logic [15:0] BAND_STEP_LOW = 16'(8 << 11);
    localparam logic [15:0] BAND_STEP_HIGH = 16'(24 << 11);

    logic [15:0] status;
    logic        refused;
    logic        valid;
    logic        accepted;

    // Check a write against the fields and ranges of its register
    function automatic logic allowed(input logic [3:0] where, input logic [15:0] value);
        case (where)
            CONTROL: return value[15:4] == '0 && value[2:1] != 2'd3;
            BAND: return value[15:6] == '0;
            FINE: return 1'b1;
            TDC_OFFSET: return value >= TDC_OFFSET_LOW && value <= TDC_OFFSET_HIGH;
            IIR: return value[15:7] == '0 && !value[3] && value[2:0] <= 3'd4 && value[6:4] <= 3'd4;
            ACQUISITION: return 1'b1;
            TRACKING: return value[15:12] == '0;
            LOCK_WINDOW: return value[15:4] == '0 && value[3:0] != '0;
            BAND_STEP: return value >= BAND_STEP_LOW && value <= BAND_STEP_HIGH;
            STATUS: return (value & ~16'h0004) == '0;
            default: return 1'b0;
        endcase
    endfunction

    assign valid = allowed(address, write_data);
    assign accepted = write_enable && valid;

    // Decode a restart from the control write alone, which keeps the other registers' checks off its path
    assign restart = write_enable && address == CONTROL && allowed(CONTROL, write_data);

    // Keep only the fields, since a write that sets any other bit is refused
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            {dither_enable, start_gear, preset_mode} <= RESET_CONTROL[3:0];
            band_preset <= RESET_BAND[5:0];
            fine_preset <= RESET_FINE;
            tdc_offset <= RESET_TDC_OFFSET[5:0];
            iir_shift_first <= RESET_IIR[2:0];
            iir_shift_second <= RESET_IIR[6:4];
            {frequency_shift, acquisition_integral_shift, acquisition_second_proportional_shift,
             acquisition_proportional_shift} <= RESET_ACQUISITION;
            {tracking_integral_shift, tracking_second_proportional_shift,
             tracking_proportional_shift} <= RESET_TRACKING[11:0];
            lock_window <= RESET_LOCK_WINDOW[3:0];
            band_step <= RESET_BAND_STEP;
            refused <= 1'b0;
        end else if (write_enable && !valid) begin
            refused <= 1'b1;
        end else if (accepted) begin
            case (address)
                CONTROL: {dither_enable, start_gear, preset_mode} <= write_data[3:0];
                BAND: band_preset <= write_data[5:0];
                FINE: fine_preset <= write_data;
                TDC_OFFSET: tdc_offset <= write_data[5:0];
                IIR: begin
                    iir_shift_first <= write_data[2:0];
                    iir_shift_second <= write_data[6:4];
                end
                ACQUISITION:
                    {frequency_shift, acquisition_integral_shift, acquisition_second_proportional_shift,
                     acquisition_proportional_shift} <= write_data;
                TRACKING:
                    {tracking_integral_shift, tracking_second_proportional_shift,
                     tracking_proportional_shift} <= write_data[11:0];
                LOCK_WINDOW: lock_window <= write_data[3:0];
                BAND_STEP: band_step <= write_data;
                STATUS: if (write_data[2]) refused <= 1'b0;
                default: ;
            endcase
        end
    end

    assign status = {2'b00, band, 1'b0, state, 1'b0, refused, band_fail, lock};

    // Read the addressed register
    always_comb begin
        case (address)
            CONTROL: read_data = {12'h000, dither_enable, start_gear, preset_mode};
            BAND: read_data = {10'h000, band_preset};
            FINE: read_data = fine_preset;
            TDC_OFFSET: read_data = {10'h000, tdc_offset};
            IIR: read_data = {9'h000, iir_shift_second, 1'b0, iir_shift_first};
            ACQUISITION: read_data = {frequency_shift, acquisition_integral_shift,
                                      acquisition_second_proportional_shift, acquisition_proportional_shift};
            TRACKING: read_data = {4'h0, tracking_integral_shift, tracking_second_proportional_shift,
                                   tracking_proportional_shift};
            LOCK_WINDOW: read_data = {12'h000, lock_window};
            BAND_STEP: read_data = band_step;
            STATUS: read_data = status;
            FINE_NOW: read_data = fine_now;
            PAIR_STEPS: read_data = {1'b0, step_down, 1'b0, step_up};
            PAIR_BAND: read_data = {6'h00, down_valid, up_valid, 2'b00, measured_band};
            default: read_data = '0;
        endcase
    end

endmodule
