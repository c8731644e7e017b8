`timescale 1ps / 1ps

// TDC decode testbench
module tdc_decode_tb;

    logic              clock = 1'b0;
    logic              reset_n = 1'b0;
    logic [31:0]       q = '0;
    logic [5:0]        count;
    logic signed [6:0] code;
    logic              held;
    int                failures = 0;

    tdc_decode dut (
        .clock   (clock),
        .reset_n (reset_n),
        .enable  (1'b1),
        .q       (q),
        .offset  (6'd16),
        .count   (count),
        .code    (code),
        .held    (held)
    );

    always #1250 clock = ~clock;

    function automatic logic [31:0] thermometer(input int ones);
        return (ones >= 32) ? 32'hffff_ffff : ((32'd1 << ones) - 1);
    endfunction

    // Reset after the last pattern has been clocked
    task automatic restart();
        @(posedge clock);
        #10 reset_n = 1'b0;
        #10 reset_n = 1'b1;
    endtask

    // Apply one pattern, check the code, then clock the state
    task automatic apply(input string name, input logic [31:0] pattern, input int expected);
        @(negedge clock);
        q = pattern;
        #1;
        if (code != expected) begin
            $display("FAIL %s: count %0d gives code %0d, expected %0d", name, count, code, expected);
            failures++;
        end else begin
            $display("ok %s: count %0d code %0d held %0b", name, count, code, held);
        end
    endtask

    initial begin
        // Check a wrap from the negative side
        restart();
        apply("negative", thermometer(5), -11);
        apply("negative", thermometer(2), -14);
        apply("negative", thermometer(32), -16);
        apply("negative", thermometer(32), -16);
        apply("negative", thermometer(20), -16);
        apply("negative release", thermometer(14), -2);

        // Check a wrap from the positive side
        restart();
        apply("positive", thermometer(28), 12);
        apply("positive", thermometer(32), 16);
        apply("positive", thermometer(32), 16);
        apply("positive", thermometer(3), 16);
        apply("positive release", thermometer(16), 0);
        apply("positive after release", thermometer(10), -6);

        // Check a saturation with no history
        restart();
        apply("empty chain", thermometer(0), -16);
        apply("empty chain", thermometer(25), -16);
        restart();
        apply("full chain", thermometer(32), 16);

        // Check bubbles
        restart();
        apply("bubble", thermometer(12) & ~32'h0000_0200 | 32'h0000_1000, -4);
        apply("bubble near end", 32'hbfff_ffff, 15);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
