// A flop on the free clock with its data toggling, and a flop behind the kit's
// clock gate held off with its data held low: the measurement's own test case.
module gated_flop (input clk, input rst_n, input d, output q_free, output q_held);
    wire low, gclk;
    sky130_fd_sc_hd__conb_1 tie (.HI(), .LO(low));
    sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(low), .GCLK(gclk));
    sky130_fd_sc_hd__dfrtp_1 free (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q_free));
    sky130_fd_sc_hd__dfrtp_1 held (.CLK(gclk), .D(low), .RESET_B(rst_n), .Q(q_held));
endmodule
