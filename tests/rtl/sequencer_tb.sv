`timescale 1ps / 1ps

// Sequencer testbench through the bus
module sequencer_tb;

    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic        cfg_we = 1'b0;
    logic [3:0]  cfg_addr = 4'h9;
    logic [15:0] cfg_wdata = 16'h0000;
    logic [15:0] cfg_rdata;
    logic [31:0] tdc_q = 32'h00ff_ffff;
    logic        steady = 1'b0;
    logic        lock, band_fail, presc_en;
    logic [5:0]  band;
    logic [31:0] fine;
    int          edges = 0;
    int          failures = 0;

    jujube_strobe dut (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .cfg_we    (cfg_we),
        .cfg_addr  (cfg_addr),
        .cfg_wdata (cfg_wdata),
        .cfg_rdata (cfg_rdata),
        .lock      (lock),
        .band_fail (band_fail),
        .tdc_q     (tdc_q),
        .band      (band),
        .fine      (fine),
        .presc_en  (presc_en),
        .count_clk (1'b0)
    );

    always #1250 ref_clk = ~ref_clk;

    always @(posedge ref_clk)
        edges <= edges + 1;

    // Alternate codes of +8 and -8, which neither lock nor rail, or hold a code of -10, which drives the
    // word to its top rail
    always @(posedge ref_clk)
        #100 tdc_q = steady ? 32'h0000_003f : (edges % 2 == 1) ? 32'h00ff_ffff : 32'h0000_00ff;

    // Write one register and return the index of the edge that takes the write
    task automatic write(input logic [3:0] where, input logic [15:0] data, output int write_edge);
        @(negedge ref_clk);
        cfg_addr = where;
        cfg_wdata = data;
        cfg_we = 1'b1;
        write_edge = edges;
        @(negedge ref_clk);
        cfg_we = 1'b0;
        cfg_addr = 4'h9;
        #1;
    endtask

    task automatic expect_equal(input string what, input int value, input int expected);
        if (value != expected) begin
            $display("FAIL %s: %0d, expected %0d", what, value, expected);
            failures++;
        end else begin
            $display("ok %s: %0d", what, value);
        end
    endtask

    // Return the edge at which the state first reads a value
    task automatic wait_state(input logic [2:0] which, input int limit, output int edge_seen);
        edge_seen = -1;
        for (int cycle = 0; cycle < limit && edge_seen < 0; cycle++) begin
            @(negedge ref_clk);
            if (dut.state == which)
                edge_seen = edges - 1;
        end
    endtask

    initial begin
        int restart_edge;
        int seen;
        int high_cycles;
        logic [5:0] held_band;
        logic [31:0] held_fine;

        rst_n = 1'b0;
        #100 rst_n = 1'b1;

        // Search from reset with the fine bank held at 16 units and dither off
        repeat (4) @(negedge ref_clk);
        expect_equal("state after reset", dut.state, 1);
        expect_equal("search fine units", $countones(fine), 16);
        expect_equal("search fine thermometer", fine == 32'h0000_ffff, 1);

        // Enter preset mode through the bus, in the acquisition gear
        write(4'h1, 16'h0019, seen);
        write(4'h2, 16'h6400, seen);
        write(4'h0, 16'h000b, restart_edge);
        @(negedge ref_clk);
        expect_equal("state after the preset write", dut.state, 3);
        expect_equal("preset band", band, 25);
        expect_equal("preset fine word", dut.fine_word, 17'h0c800);
        expect_equal("presc_en in preset mode", presc_en, 0);
        wait_state(3'd4, 100, seen);
        expect_equal("edges in acquisition", seen - restart_edge - 1, 64);

        // Go back to the frequency gear with no lock 1,024 cycles after the start
        wait_state(3'd2, 1200, seen);
        expect_equal("edges before the timeout", seen - restart_edge - 1, 1024);
        expect_equal("state after the timeout", dut.state, 2);
        expect_equal("band_fail after the timeout", band_fail, 0);
        expect_equal("status after the timeout", cfg_rdata, 16'h1920);

        // Press the word against its top rail in band 63, which fails after 64 cycles
        write(4'h1, 16'h003f, seen);
        write(4'h2, 16'hf000, seen);
        write(4'h6, 16'h0203, seen);
        steady = 1'b1;
        write(4'h0, 16'h000d, restart_edge);
        wait_state(3'd6, 200, seen);
        expect_equal("band_fail after the rail at band 63", band_fail, 1);
        expect_equal("word at the top rail", dut.fine_word, 17'h1ffff);
        expect_equal("status", cfg_rdata, 16'h3f62);
        held_band = band;
        held_fine = fine;
        high_cycles = 0;
        repeat (50) begin
            @(negedge ref_clk);
            if (band != held_band || fine != held_fine) begin
                $display("FAIL band or fine moved while failed");
                failures++;
            end
            high_cycles += presc_en;
        end
        expect_equal("presc_en while failed", high_cycles, 0);

        // Refuse a start gear of 3 without a restart
        write(4'h0, 16'h0007, seen);
        @(negedge ref_clk);
        expect_equal("state after a refused control write", dut.state, 6);
        expect_equal("refused flag", cfg_rdata[2], 1);

        // Leave preset mode, restart the search and time its first window
        steady = 1'b0;
        write(4'h0, 16'h000c, restart_edge);
        @(negedge ref_clk);
        expect_equal("band after the restart", band, 32);
        expect_equal("band_fail after the restart", band_fail, 0);
        high_cycles = 0;
        seen = -1;
        repeat (36) begin
            @(negedge ref_clk);
            if (presc_en && seen < 0)
                seen = edges - 1;
            high_cycles += presc_en;
        end
        expect_equal("edges from the restart to presc_en", seen - restart_edge, 4);
        expect_equal("presc_en cycles in the first window", high_cycles, 32);
        expect_equal("band after the first window, which counted 0", band, 16);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
