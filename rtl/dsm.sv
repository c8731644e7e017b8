`timescale 1ps / 1ps

// Fine bank delta-sigma modulator
module dsm #(
    parameter int FINE_INTEGER = 5,
    parameter int FINE_FRACTION = 12,
    parameter int UNITS = 32,
    parameter logic [FINE_INTEGER+FINE_FRACTION-1:0] PRESET_FINE = 17'h10000
) (
    input  logic                                  clock,
    input  logic                                  reset_n,
    input  logic                                  enable,
    input  logic                                  dither,
    input  logic [FINE_INTEGER+FINE_FRACTION-1:0] word,
    output logic [UNITS-1:0]                      thermometer,
    output logic [FINE_INTEGER:0]                 units
);

    localparam logic [FINE_INTEGER:0] PRESET_UNITS = (FINE_INTEGER + 1)'(PRESET_FINE >> FINE_FRACTION);

    logic [FINE_FRACTION-1:0] residue;
    logic [FINE_FRACTION:0]   fraction_sum;
    logic [FINE_FRACTION:0]   sum;
    logic                     carry;
    logic [FINE_INTEGER-1:0]  whole;
    logic [FINE_INTEGER:0]    units_next;
    logic [UNITS-1:0]         thermometer_whole;
    logic [UNITS-1:0]         thermometer_next;

    // Add the fraction and carry into the integer, or drop the fraction with dither off
    prefix_adder #(.WIDTH(FINE_FRACTION + 1), .KOGGE_STONE(1'b1)) fraction_adder (
        .a({1'b0, residue}), .b({1'b0, word[FINE_FRACTION-1:0]}), .carry_in(1'b0), .sum(fraction_sum));
    assign sum = dither ? fraction_sum : '0;
    assign carry = sum[FINE_FRACTION];
    assign whole = word[FINE_INTEGER+FINE_FRACTION-1:FINE_FRACTION];
    assign units_next = (FINE_INTEGER + 1)'(whole) + (FINE_INTEGER + 1)'(carry);

    // Fold the whole units into the thermometer while the carry settles, then add the carry as one more unit
    always_comb begin
        for (int unit = 0; unit < UNITS; unit++)
            thermometer_whole[unit] = (unit < whole);
    end

    assign thermometer_next = carry ? {thermometer_whole[UNITS-2:0], 1'b1} : thermometer_whole;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            residue <= '0;
            units <= PRESET_UNITS;
            for (int unit = 0; unit < UNITS; unit++)
                thermometer[unit] <= (unit < PRESET_UNITS);
        end else if (enable) begin
            residue <= sum[FINE_FRACTION-1:0];
            units <= units_next;
            thermometer <= thermometer_next;
        end
    end

endmodule
