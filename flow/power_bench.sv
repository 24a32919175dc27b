`timescale 1ns / 1ps

// Activity of the controller for its power: the routed netlist (or the RTL, for the
// comparison of results) with the sensor's model at tt, 27 C and a 100 MHz clock.
// +window=idle dumps 2000 clocks with no conversion; +window=conversion dumps one
// conversion at n_pairs 16 from the clock before start rises to the clock after
// done. +vcd=FILE names the dump, which holds the controller alone.
module power_bench;

    localparam real PERIOD = 10.0;      // ns, 100 MHz
    localparam int IDLE_CLOCKS = 2000;

    logic clk = 1'b0;
    always #(PERIOD / 2.0) clk = ~clk;

    logic rst_n = 1'b0, start = 1'b0, abort = 1'b0;
    logic [5:0] n_pairs = 6'd16;
    logic [15:0] trim_a = 16'd42432, trim_b = 16'hb640;     // 663.0 C and -295.0 C
    logic phase, type_be;
    logic en, busy, done, valid, error;
    logic [15:0] x, mu, reading;

    rumble_flip_ctrl dut (
        .clk, .rst_n, .start, .abort, .n_pairs, .trim_a, .trim_b, .phase, .type_be,
        .en, .busy, .done, .valid, .error, .x, .mu, .reading
    );

    rumble_flip_model #(.PARAMETERS("tests/cases/model_tt.txt")) sensor (.en, .phase, .type_be);

    string window, vcd;
    real opened;
    int clocks;

    initial begin
        if (!$value$plusargs("window=%s", window) || !$value$plusargs("vcd=%s", vcd)) begin
            $display("power_bench: +window and +vcd are needed");
            $finish;
        end
        sensor.temperature = 27.0;
        #23.1 rst_n = 1'b1;
        repeat (20) @(negedge clk);

        $dumpfile(vcd);
        $dumpvars(0, dut);
        opened = $realtime;
        if (window == "idle") begin
            repeat (IDLE_CLOCKS) @(negedge clk);
        end else begin
            @(negedge clk) start = 1'b1;
            clocks = 0;
            while (!busy && clocks < 10) begin
                @(negedge clk);
                clocks++;
            end
            start = 1'b0;
            clocks = 0;
            while (!done && clocks < 100000) begin
                @(negedge clk);
                clocks++;
            end
            @(negedge clk);
        end
        $display("window = %s", window);
        $display("window_ns = %.3f", $realtime - opened);
        $display("busy = %0d, done = %0d, valid = %0d, error = %0d", busy, done, valid, error);
        $display("x = %0d, mu = %0d, reading = %0d", x, mu, $signed(reading));
        $finish;
    end

endmodule
