`timescale 1ns / 1ps
// 100 clocks of 10 ns. +vcd=FILE names the dump; +partial dumps the free flop alone,
// which leaves the rest of the netlist with no activity from the VCD.
module gated_flop_tb;
    reg clk = 1'b0, rst_n = 1'b0, d = 1'b0;
    wire q_free, q_held;
    reg [1023:0] vcd;
    gated_flop dut (.clk(clk), .rst_n(rst_n), .d(d), .q_free(q_free), .q_held(q_held));
    always #5 clk = ~clk;
    initial begin
        if (!$value$plusargs("vcd=%s", vcd)) $finish;
        $dumpfile(vcd);
        if ($test$plusargs("partial")) $dumpvars(0, gated_flop_tb.dut.free);
        else $dumpvars(0, gated_flop_tb.dut);
        #12 rst_n = 1'b1;
        repeat (100) begin
            @(negedge clk);
            d = ~d;
        end
        $finish;
    end
endmodule
