`timescale 1ps / 1ps

// Loop sequencer
module sequencer #(
    parameter int FREQUENCY_CYCLES = 40,
    parameter int ACQUISITION_CYCLES = 64,
    parameter int FINE_INTEGER = 5,
    parameter int FINE_FRACTION = 12
) (
    input  logic                                  clock,
    input  logic                                  reset_n,
    input  logic                                  restart,
    input  logic                                  preset_mode,
    input  logic [1:0]                            start_gear,
    input  logic [15:0]                           fine_preset,
    input  logic                                  highest_band,
    input  logic                                  lowest_band,
    input  logic [FINE_INTEGER+FINE_FRACTION-1:0] fine_word,
    input  logic                                  step_up_known,
    input  logic                                  step_down_known,
    input  logic                                  steps_spent,
    input  logic                                  beyond_end,
    input  logic                                  search_done,
    input  logic                                  declare,
    input  logic                                  drop,
    input  logic                                  ratio_fail,
    input  logic                                  rail_fail,
    input  logic                                  measure_done,
    input  logic                                  band_moved,
    input  logic                                  lock_known,
    input  logic [FINE_INTEGER+FINE_FRACTION-1:0] lock_word,
    output logic [2:0]                            state,
    output logic                                  running,
    output logic                                  searching,
    output logic                                  frequency,
    output logic                                  measuring,
    output logic                                  tracking,
    output logic                                  locked,
    output logic                                  failed,
    output logic                                  rail_enable,
    output logic                                  start_search,
    output logic                                  start_measure,
    output logic                                  load_band,
    output logic                                  filter_load,
    output logic [FINE_INTEGER+FINE_FRACTION-1:0] filter_load_word,
    output logic [1:0]                            filter_load_gear,
    output logic                                  filter_hold,
    output logic                                  filter_freeze,
    output logic [1:0]                            gear_request,
    output logic                                  step_up_request,
    output logic                                  step_down_request,
    output logic                                  choice_up,
    output logic                                  choice_down,
    output logic                                  band_step_pending
);

    localparam logic [2:0] RESET = 3'd0;
    localparam logic [2:0] SEARCH = 3'd1;
    localparam logic [2:0] FREQUENCY = 3'd2;
    localparam logic [2:0] ACQUISITION = 3'd3;
    localparam logic [2:0] TRACKING = 3'd4;
    localparam logic [2:0] LOCKED = 3'd5;
    localparam logic [2:0] FAILED = 3'd6;
    localparam logic [2:0] MEASURE = 3'd7;

    localparam int WORD = FINE_INTEGER + FINE_FRACTION;
    localparam int TIMEOUT_CYCLES = 1024;
    localparam logic [WORD-1:0] SEARCH_FINE = WORD'(16) << FINE_FRACTION;
    localparam logic [WORD-1:0] STEP_UP_ABOVE = WORD'(28) << FINE_FRACTION;
    localparam logic [WORD-1:0] STEP_DOWN_BELOW = WORD'(4) << FINE_FRACTION;
    // Before lock a band is kept only with the word within 5 to 27 units, 16 plus or minus 11, which is
    // wider than the largest pair step (20.6 units) and clears the locked thresholds by a unit
    localparam logic [WORD-1:0] KEEP_ABOVE = WORD'(27) << FINE_FRACTION;
    localparam logic [WORD-1:0] KEEP_BELOW = WORD'(5) << FINE_FRACTION;
    // The frequency gear keeps a band with its word within 7 to 25 units, so few lock points lie past the
    // pair measure's reach, and never steps back the way it last stepped
    localparam logic [WORD-1:0] CHOICE_ABOVE = WORD'(25) << FINE_FRACTION;
    localparam logic [WORD-1:0] CHOICE_BELOW = WORD'(7) << FINE_FRACTION;

    logic [2:0] state_next;
    logic [2:0] start_state;
    logic [7:0] cycles;
    logic [9:0] timer;
    logic       acquiring, acquiring_next;
    logic       timeout, relock, again;
    logic       frequency_end, outward, stay;
    logic       above_keep, below_keep, above_locked, below_locked;
    logic       above_choice, below_choice, chosen_up, chosen_down;
    logic       searched, rail_start;
    logic       pending_up, pending_down, stepping, unknown_step;

    function automatic logic [1:0] gear_of(input logic [2:0] which, input logic [1:0] otherwise);
        case (which)
            FREQUENCY: return 2'd0;
            ACQUISITION: return 2'd1;
            TRACKING, LOCKED: return 2'd2;
            default: return otherwise;
        endcase
    endfunction

    function automatic logic acquiring_in(input logic [2:0] which);
        return which == FREQUENCY || which == MEASURE || which == ACQUISITION || which == TRACKING;
    endfunction

    // Decode the state
    assign running = (state != RESET);
    assign searching = (state == SEARCH);
    assign frequency = (state == FREQUENCY);
    assign measuring = (state == MEASURE);
    assign tracking = (state == TRACKING);
    assign locked = (state == LOCKED);
    assign failed = (state == FAILED);
    assign acquiring = acquiring_in(state);
    assign rail_enable = (state == FREQUENCY || state == ACQUISITION || state == TRACKING);

    // Leave reset into the preset gear, or into the search
    always_comb begin
        case (start_gear)
            2'd0: start_state = FREQUENCY;
            2'd1: start_state = ACQUISITION;
            default: start_state = TRACKING;
        endcase
    end

    assign start_search = (state == RESET) && !preset_mode;
    assign load_band = (state == RESET) && preset_mode;
    assign filter_hold = searching || failed;
    assign filter_freeze = measuring;

    // Load the preset or the search word from reset, and the measured lock point in the acquisition gear
    // as the measure ends. Start the frequency gear from the outer rail of an end band that the search left
    // with the ring at 16 units on the outer side of the target: a reference beyond the range then holds the
    // word on the rail, where the rail count raises band_fail, while one inside the band's span pulls it
    // back. From 16 units a reference far beyond can drift the count too fast to read.
    assign rail_start = frequency && searched && beyond_end;
    assign filter_load = (state == RESET) || (measuring && measure_done && lock_known) || rail_start;
    always_comb begin
        if (rail_start) begin
            filter_load_word = highest_band ? '1 : '0;
            filter_load_gear = 2'd0;
        end else if (measuring) begin
            filter_load_word = lock_word;
            filter_load_gear = 2'd1;
        end else begin
            filter_load_word = preset_mode ? {fine_preset, 1'b0} : SEARCH_FINE;
            filter_load_gear = preset_mode ? gear_of(start_state, 2'd2) : 2'd0;
        end
    end

    // Step the band before the word reaches a rail, past 28 or 4 units while locked. In tracking, where lock
    // is not yet declared, step past the band's own window of 27 and 5 units, so that lock is declared only
    // with the word clear of the locked thresholds.
    assign above_keep = fine_word > KEEP_ABOVE;
    assign below_keep = fine_word < KEEP_BELOW;
    assign above_locked = fine_word > STEP_UP_ABOVE;
    assign below_locked = fine_word < STEP_DOWN_BELOW;
    assign pending_up = (locked ? above_locked : above_keep) && !highest_band;
    assign pending_down = (locked ? below_locked : below_keep) && !lowest_band;
    assign band_step_pending = pending_up || pending_down;

    // Take a step only to a measured pair, and relock for any other
    assign stepping = tracking || locked;
    assign step_up_request = stepping && pending_up && step_up_known;
    assign step_down_request = stepping && pending_down && step_down_known;
    assign unknown_step = stepping && ((pending_up && !step_up_known) || (pending_down && !step_down_known));

    // At the end of the frequency gear keep the band only with the word within 7 to 25 units, or after a
    // step the other way. An end band with the word on its outer rail stays in the frequency gear, where
    // the rail count ends in band_fail.
    assign frequency_end = frequency && cycles == 8'(FREQUENCY_CYCLES - 1);
    assign outward = (fine_word == '1 && highest_band) || (fine_word == '0 && lowest_band);
    assign above_choice = fine_word > CHOICE_ABOVE;
    assign below_choice = fine_word < CHOICE_BELOW;
    // With every step before a lock spent, a word inside 5 to 27 units skips the choice, which would fail
    assign choice_up = frequency_end && above_choice && !highest_band && !chosen_down
        && !(steps_spent && !above_keep);
    assign choice_down = frequency_end && below_choice && !lowest_band && !chosen_up
        && !(steps_spent && !below_keep);
    assign start_measure = frequency_end && !choice_up && !choice_down && !outward;
    assign stay = frequency_end && outward;

    // Go back to the frequency gear when no lock comes 1,024 cycles after the search or the last lock
    assign timeout = acquiring && !measuring && timer == 10'(TIMEOUT_CYCLES - 1);

    always_comb begin
        state_next = state;
        case (state)
            RESET: state_next = preset_mode ? start_state : SEARCH;
            SEARCH: if (search_done) state_next = FREQUENCY;
            FREQUENCY: if (start_measure) state_next = MEASURE;
            MEASURE: if (measure_done) state_next = ACQUISITION;
            ACQUISITION: if (cycles == 8'(ACQUISITION_CYCLES - 1)) state_next = TRACKING;
            TRACKING: if (declare) state_next = LOCKED;
            LOCKED: if (drop) state_next = FREQUENCY;
            default: state_next = state;
        endcase

        // A step to a pair not measured relocks, and so does a timeout before lock
        if (unknown_step)
            state_next = FREQUENCY;
        if (timeout && state_next != LOCKED)
            state_next = FREQUENCY;
        if (acquiring && (rail_fail || ratio_fail))
            state_next = FAILED;
        if (restart)
            state_next = RESET;
    end

    // A relock forgets the ratio check and restarts the timer. Any band step or a timeout in the frequency
    // gear starts its count again.
    assign relock = state_next == FREQUENCY
        && (state == MEASURE || state == ACQUISITION || state == TRACKING || state == LOCKED);
    assign again = (frequency && !start_measure && (choice_up || choice_down || stay || band_moved))
        || (timeout && frequency && state_next == FREQUENCY);
    assign acquiring_next = acquiring_in(state_next);
    assign gear_request = gear_of(state_next, gear_of(state, 2'd0));

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state <= RESET;
            cycles <= '0;
            timer <= '0;
            chosen_up <= 1'b0;
            chosen_down <= 1'b0;
            searched <= 1'b0;
        end else begin
            state <= state_next;
            if (state_next != state || again)
                cycles <= '0;
            else if (cycles != '1)
                cycles <= cycles + 8'd1;
            // Hold the timer while measuring, so a timeout never leaves the band on a measured neighbour
            if (relock || timeout || !(acquiring && acquiring_next))
                timer <= '0;
            else if (!measuring)
                timer <= timer + 10'd1;
            // Note the first edge in the frequency gear after the search, and remember its choice steps until
            // it ends
            searched <= state_next == FREQUENCY && state == SEARCH;
            if (state_next != FREQUENCY) begin
                chosen_up <= 1'b0;
                chosen_down <= 1'b0;
            end else if (choice_up || choice_down) begin
                chosen_up <= choice_up;
                chosen_down <= choice_down;
            end
        end
    end

endmodule
