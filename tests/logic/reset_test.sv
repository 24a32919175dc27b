`timescale 1ns / 1fs

module reset_test;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0, abort = 1'b0, phase = 1'b0, type_be = 1'b0;
    logic [5:0] n_pairs = 6'd16;
    logic [15:0] trim_a = 16'd42432, trim_b = 16'hb640;
    logic en, busy, done, valid, error;
    logic [15:0] x, mu, reading;

    always #5 clk = ~clk;

    rumble_flip_ctrl dut (
        .clk, .rst_n, .start, .abort, .n_pairs, .trim_a, .trim_b, .phase, .type_be,
        .en, .busy, .done, .valid, .error, .x, .mu, .reading
    );

    wire [52:0] outputs = {en, busy, done, valid, error, x, mu, reading};
    logic [52:0] unknown = '0;

    // Marks every output bit that reads x or z now.
    task automatic sample();
        for (int i = 0; i < 53; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
    endtask

    initial begin
        int count;

        // Clocks run before reset, so the registers start unknown. Reset is then
        // asserted between clock edges and sampled before the next edge.
        repeat (3) @(posedge clk);
        #2.5 rst_n = 1'b0;
        #0.5 sample();
        repeat (3) @(negedge clk) sample();
        rst_n = 1'b1;
        repeat (5) @(negedge clk) sample();

        count = 0;
        for (int i = 0; i < 53; i++) count += unknown[i];
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
