`timescale 1ps / 1ps

// Lock detector
module lock_detect #(
    parameter int CODE_WIDTH = 7,
    parameter int COUNT_WIDTH = 9
) (
    input  logic                         clock,
    input  logic                         reset_n,
    input  logic                         restart,
    input  logic                         forget,
    input  logic                         tracking,
    input  logic                         locked,
    input  logic signed [CODE_WIDTH-1:0] code,
    input  logic                         code_held,
    input  logic                         code_garbled,
    input  logic [3:0]                   window,
    input  logic                         check_done,
    input  logic [COUNT_WIDTH-1:0]       window_count,
    input  logic                         band_step_pending,
    output logic                         start_check,
    output logic                         declare,
    output logic                         drop,
    output logic                         ratio_fail
);

    localparam int LOCK_CYCLES = 16;
    localparam int LOSS_CYCLES = 4;
    localparam int RATIO_LOW = 31;
    localparam int RATIO_HIGH = 33;

    logic signed [CODE_WIDTH-1:0] limit;
    logic       inside_window;
    logic       counting;
    logic       enough_inside;
    logic [3:0] inside_cycles, inside_cycles_next;
    logic [1:0] outside_cycles, outside_cycles_next;
    logic       checking, checking_next;
    logic       verified, verified_next;
    logic       ratio_right;

    // Treat a saturated or garbled code as outside whatever the window
    assign limit = CODE_WIDTH'(window);
    assign inside_window = !code_held && !code_garbled && code <= limit && code >= -limit;

    // Count in-window cycles in tracking with no band step pending, and outside cycles while locked
    assign counting = tracking && !checking && inside_window && !band_step_pending;
    assign enough_inside = counting && inside_cycles == 4'(LOCK_CYCLES - 1);
    assign inside_cycles_next = (counting && !enough_inside) ? inside_cycles + 4'd1 : 4'd0;
    assign outside_cycles_next = (locked && !inside_window && outside_cycles != 2'(LOSS_CYCLES - 1)) ? outside_cycles + 2'd1 : 2'd0;
    assign drop = locked && !inside_window && outside_cycles == 2'(LOSS_CYCLES - 1);

    // Accept one ring edge either way of 256, since a locked ring edge at the release point can
    // cross it under the dither, while ratios of 7 and 9 read 28 and 36
    assign ratio_right = window_count >= COUNT_WIDTH'(RATIO_LOW) && window_count <= COUNT_WIDTH'(RATIO_HIGH);

    // Check the ratio before each lock, a preset start's too. The frequency gear forgets the last
    // check, so every relock checks again. The count also holds a preset start with a large phase
    // error out of lock until its overshoot has passed, since the code climbs through the window in
    // the tracking gear slowly enough to collect 16 in-window cycles before it settles.
    assign start_check = enough_inside && !verified;
    // Declare after the ratio check only if the code is still inside the window, because the 36
    // cycles of the count are long enough for the loop's slow tail to carry it out
    assign declare = (enough_inside && verified)
        || (checking && tracking && check_done && ratio_right && inside_window && !band_step_pending);
    assign ratio_fail = checking && tracking && check_done && !ratio_right;

    always_comb begin
        checking_next = checking;
        verified_next = verified;
        if (restart || forget) begin
            checking_next = 1'b0;
            verified_next = 1'b0;
        end else if (start_check) begin
            checking_next = 1'b1;
        end else if (check_done || !tracking) begin
            checking_next = 1'b0;
            if (declare)
                verified_next = 1'b1;
        end
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            inside_cycles <= '0;
            outside_cycles <= '0;
            checking <= 1'b0;
            verified <= 1'b0;
        end else if (restart) begin
            inside_cycles <= '0;
            outside_cycles <= '0;
            checking <= checking_next;
            verified <= verified_next;
        end else begin
            inside_cycles <= inside_cycles_next;
            outside_cycles <= outside_cycles_next;
            checking <= checking_next;
            verified <= verified_next;
        end
    end

endmodule
