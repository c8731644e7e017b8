`timescale 1ps / 1fs

// Band search testbench
module band_search_tb;

    parameter int PROFILE = 0;

    localparam int PERIOD = 2500;

    logic        clock = 1'b0;
    logic        reset_n;
    logic        count_clk = 1'b0;
    logic        start_search = 1'b0;
    logic [5:0]  band;
    logic        presc_en;
    logic        search_done;
    logic        check_done;
    logic [8:0]  window_count;
    logic        band_up, band_down, rail_fail;
    int          failures = 0;
    int          edges = 0;
    int          done_edge = -1;
    int          windows = 0;
    int          high_cycles = 0;
    int          start_edge = 0;
    int          expected;
    int          expected_edges;
    realtime     ring_period;
    realtime     closed;

    band_search dut (
        .clock             (clock),
        .reset_n           (reset_n),
        .count_clk         (count_clk),
        .restart           (1'b0),
        .halt              (1'b0),
        .start_search      (start_search),
        .start_check       (1'b0),
        .load              (1'b0),
        .load_band         (6'd0),
        .step_up_request   (1'b0),
        .step_down_request (1'b0),
        .measure_up        (1'b0),
        .measure_down      (1'b0),
        .rail_enable       (1'b0),
        .choice_up         (1'b0),
        .choice_down       (1'b0),
        .clear_steps       (1'b0),
        .fine_word         (17'h10000),
        .band              (band),
        .highest_band      (),
        .lowest_band       (),
        .presc_en          (presc_en),
        .search_done       (search_done),
        .check_done        (check_done),
        .window_count      (window_count),
        .band_up           (band_up),
        .band_down         (band_down),
        .rail_fail         (rail_fail)
    );

    always #(PERIOD / 2) clock = ~clock;

    // Ring frequency of each band in MHz, falling as the band rises. A choice window of 64 cycles counts
    // 50 MHz a count, so the neighbour is nearer with counts of 66 and 63, and 65 and 63 tie.
    function automatic real frequency(input int which);
        case (PROFILE)
            0: return 4000.0 - 20.0 * which;
            1: return 3310.0 - 140.0 * (which - 21);
            2: return 3260.0 - 80.0 * (which - 10);
            3: return 5000.0 - 10.0 * which;
            default: return 3000.0 - 10.0 * which;
        endcase
    endfunction

    // Run the prescaler from the first ring edge after presc_en rises, its first output on the 8th
    always @(posedge presc_en) begin
        realtime opened;
        int      ring_edges;
        opened = $realtime;
        ring_period = 1.0e6 / frequency(band);
        ring_edges = 0;
        while (presc_en) begin
            #((ring_edges == 0) ? 1.0 : ring_period);
            if (!presc_en)
                break;
            ring_edges++;
            if (ring_edges % 8 == 0)
                count_clk = 1'b1;
            else if (ring_edges % 8 == 4)
                count_clk = 1'b0;
        end
        count_clk = 1'b0;
        windows++;
        $display("window %0d at band %0d: %0d cycles high, count %0d", windows, band,
                 int'((closed - opened) / PERIOD), window_count);
    end

    always @(negedge presc_en)
        closed = $realtime;

    // Count edges, high cycles and the search's end
    always @(posedge clock) begin
        edges <= edges + 1;
        if (presc_en)
            high_cycles <= high_cycles + 1;
        if (search_done)
            done_edge <= edges;
    end

    // Catch a clear or a read while the prescaler runs
    always @(posedge dut.count_clear)
        if (presc_en) begin
            $display("FAIL count cleared while presc_en is high");
            failures++;
        end

    initial begin
        case (PROFILE)
            0: expected = 40;
            1: expected = 22;
            2: expected = 10;
            3: expected = 63;
            default: expected = 0;
        endcase
        expected_edges = (expected == 63) ? 6 * 36 : 6 * 36 + 2 * 68;

        reset_n = 1'b0;
        #100 reset_n = 1'b1;
        @(negedge clock);
        start_search = 1'b1;
        start_edge = edges;
        @(negedge clock);
        start_search = 1'b0;
        wait (done_edge >= 0);
        @(negedge clock);

        if (band != 6'(expected)) begin
            $display("FAIL profile %0d chose band %0d, expected %0d", PROFILE, band, expected);
            failures++;
        end else begin
            $display("ok profile %0d chose band %0d", PROFILE, band);
        end
        if (done_edge - start_edge != expected_edges) begin
            $display("FAIL search took %0d edges, expected %0d", done_edge - start_edge, expected_edges);
            failures++;
        end
        if (high_cycles != ((expected == 63) ? 6 * 32 : 6 * 32 + 2 * 64)) begin
            $display("FAIL presc_en was high for %0d cycles", high_cycles);
            failures++;
        end
        repeat (4) @(negedge clock);
        if (presc_en || band != 6'(expected)) begin
            $display("FAIL after the search: presc_en %0b band %0d", presc_en, band);
            failures++;
        end
        $display("search took %0d edges, %0d windows", done_edge - start_edge, windows);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
