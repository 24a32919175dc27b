// Conversion controller of the rumble-flip temperature sensor.
module rumble_flip_ctrl #(
    parameter int ALPHA = 2944          // 256 * alpha, 1 to 65535
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,          // asynchronous: a rising edge, held until busy rises
    input  logic        abort,          // asynchronous: a level, held until busy falls
    input  logic [5:0]  n_pairs,
    input  logic [15:0] trim_a,         // U10.6
    input  logic [15:0] trim_b,         // S9.6
    input  logic        phase,
    input  logic        type_be,
    output logic        en,
    output logic        busy,
    output logic        done,
    output logic        valid,
    output logic        error,
    output logic [15:0] x,              // U5.11
    output logic [15:0] mu,             // U0.16
    output logic [15:0] reading         // S9.6
);

    // CHOP STATES
    // The macro steps its rotation and chop state once per couple, at the PHASE fall
    // that opens a Vbe pair, and EN low resets it: pair k >= 2 is in state
    // floor((k - 1)/2) mod 16, with unit state mod 8 and chop 1 in states 1 to 8 (the
    // chop turns over at the steps that leave unit 0). Each timer takes the state from
    // its own count of pairs since EN and keeps the chop states' sums apart. n_pairs
    // is rounded up to a whole cycle of 16 states, so each type sees each state
    // equally: PTAT pairs 2 to 2n see states 0 to n - 1, Vbe pairs 3 to 2n + 1 states
    // 1 to n.
    //
    // With B_s and P_s the Vbe and PTAT sums of chop state s, X_s = 4 B_s/P_s =
    // Vbe/(dVbe + s Vos), and the mean of 1/X_s cancels Vos exactly:
    //   X  = 8 B0 B1/S,  S = P0 B1 + P1 B0,
    //   mu = alpha/(X + alpha) = ALPHA S/(2048 B0 B1 + ALPHA S).
    // One shift-and-add multiplier forms S (one pass stepping P0 and P1 together),
    // B0 B1 and ALPHA_ODD S, and one non-restoring divider mu and x.

    // CLOCKS
    // Between conversions only the start synchroniser and the core clock's gate see
    // clk. In a conversion the core clock runs the PHASE synchronisers and the low
    // four bits of the time base, the only registers that need every edge, and gates
    // under it run the rest when it has work:
    //   tb_clk, every 16th clock and when idle: the time base's high bits, the abort
    //     synchroniser, the timers' arming and the timeout;
    //   pair_clk, on a synchronised PHASE edge, on the clock after a pair ends and
    //     when idle: the two timers;
    //   sum_clk, on the clock after a pair ends and when idle: their sums and counts;
    //   ctrl_clk, outside the timing and on the events that end it: the sequence and
    //     the multiplier, and under it word_clk, div_clk and hold_clk, on the states
    //     that write the operand words, the divider and the outputs.
    // Each gate is the kit's latch-based cell, whose latch holds the enable while the
    // clock is high, so an enable formed on the rising edge takes effect on the next.

    // WIDTHS
    // mu's quotient is formed with the factors of two that ALPHA shares with 2048
    // cancelled, which narrows the divider (47 bits for ALPHA = 2944 against 54).
    function automatic int twos(input int value);
        int count;
        count = 0;
        while (count < 10 && value % 2 == 0) begin
            value = value / 2;
            count++;
        end
        return count;
    endfunction

    // A timer's sum for one type and chop state holds 32 pairs (n_pairs 64) of up to
    // 2**14 clocks, the longest that the timeout lets pass, below its overflow bit.
    // Real pairs are at most about 1000 clocks (10 us at 95 MHz), so the sums run at
    // about 1/16 of their range. B and P add both timers' sums in half periods.
    localparam int COUNT_BITS = 19;     // each timer's sums, with an overflow bit above
    localparam int SUM_BITS = COUNT_BITS + 1;           // B0, B1, P0, P1: 20
    localparam int M1_BITS = 2 * SUM_BITS;              // B0 B1: 40
    localparam int S_BITS = 2 * SUM_BITS + 1;           // S: 41
    localparam int LOW_BITS = 4;        // time base bits on the core clock
    localparam int TIME_BITS = 15;      // time base: a pair lasts under 2**14 clocks
    localparam int TOP_BITS = TIME_BITS - LOW_BITS;
    localparam int ALPHA_SHIFT = twos(ALPHA);
    localparam int ALPHA_ODD = ALPHA >> ALPHA_SHIFT;
    localparam int ALPHA_BITS = $clog2(ALPHA_ODD + 1);  // ALPHA_ODD's width: 5
    localparam int BE_SHIFT = 11 - ALPHA_SHIFT;
    localparam int SCALED_BITS = S_BITS + ALPHA_BITS;   // ALPHA_ODD S: 46
    localparam int DIVISOR_BITS = (SCALED_BITS > M1_BITS + BE_SHIFT ? SCALED_BITS : M1_BITS + BE_SHIFT) + 1;
    // The multiplier field holds S, the widest multiplier. The partial sum above it
    // holds twice the widest multiplicand, B0 + B1, so the multiplier's adder stays
    // 22 bits wide. A first cut with S as a multiplicand (a 43-bit adder) and the chop
    // state's multiplexer ahead of the timers' adders ended the flow at -2.16 ns.
    localparam int FIELD = S_BITS;                      // multiplier field: 41
    localparam int ADDEND_BITS = SUM_BITS + 1;          // B0 + B1: 21
    localparam int HIGH_BITS = ADDEND_BITS + 1;         // partial sum above the field: 22
    localparam int PRODUCT_BITS = HIGH_BITS + FIELD;    // 63
    localparam int WIDE = DIVISOR_BITS + 1;             // widest sum: 48

    // PREFIX ADDER
    // Every wide sum goes through the Kogge-Stone adder rumble_flip_prefix_add below,
    // because the flow maps a plain + to a chain of full adder cells, about 1 ns a bit
    // at the slow corner.

    if (ALPHA < 1 || ALPHA > 65535) begin : alpha_range
        $error("rumble_flip_ctrl: ALPHA must lie from 1 to 65535");
    end

    typedef enum logic [3:0] {IDLE, RUN, CHECK, MERGE, PAIR_SUM, MULTIPLY, SCALE, LOW_SUM, DIVIDE, PRODUCT,
                              FINISH} state_t;

    // Free clock
    logic [1:0] start_sync;
    // Core clock
    logic [1:0] phase_sync;
    logic [1:0] phase_half;             // falling-edge synchroniser
    logic phase_late;                   // its second stage on the rising edge
    logic [LOW_BITS-1:0] time_low;
    // tb_clk
    logic [TOP_BITS-1:0] time_high;
    logic [1:0] abort_sync;
    logic armed;                        // 16 clocks after start: PHASE edges are taken
    // ctrl_clk
    state_t state;
    logic start_last;
    logic [6:0] pairs;                  // n_pairs rounded up to 16, 32, 48 or 64 (0 read as 64)
    logic [15:0] gain, offset;          // trim_a and trim_b, held from the start
    logic [5:0] step;
    logic pass;                         // multiplier pass: 0 S, 1 B0 B1
    logic dividing_x;
    logic [M1_BITS-1:0] be_word;        // differences from CHECK, {B1, B0} from MERGE, then B0 B1
    logic [S_BITS-1:0] ptat_word;       // differences from CHECK, {P1, P0} from MERGE, then S
    logic [ADDEND_BITS-1:0] be_sum;     // B0 + B1, then mu until the outputs take it
    logic [PRODUCT_BITS-1:0] product;
    logic [ADDEND_BITS-1:0] addend;     // multiplicand gated by the next multiplier bits
    logic [DIVISOR_BITS-1:0] divisor;
    logic low_carry;
    logic disagreed;                    // the two timers' sums disagree
    logic [DIVISOR_BITS:0] remainder;   // signed
    logic [17:0] quotient;              // saturation, 16 bits and the rounding bit

    // pair_clk: timer 0 sees PHASE on rising clock edges and timer 1 on falling edges,
    // retimed.
    logic [1:0] level, risen, counting, tag_be, ended, pair_be, full, spent;
    logic [1:0] chop;                   // chop state of the pair that ends
    logic [1:0][COUNT_BITS:0] pair_sum;  // its sum so far, selected at the pair's end
    logic [1:0][6:0] count_be, count_ptat;
    logic [1:0][7:0] passed;            // pairs ended after pair 1
    logic [3:0][COUNT_BITS:0] sum_be, sum_ptat;    // [2 timer + chop]
    logic [1:0][TIME_BITS-1:0] opened, closed;     // time base at a pair's two ends
    logic [1:0][TOP_BITS-1:0] last_edge;           // time_high at the last PHASE edge

    // OUTPUTS WITH NO RESULT
    // While valid is low, after reset, start, abort or error, x, mu and reading hold the
    // hottest values of their formats, so a thermal monitor that reads them acts safely.
    localparam logic [15:0] X_NONE = 16'h0000;
    localparam logic [15:0] MU_NONE = 16'hffff;
    localparam logic [15:0] READING_NONE = 16'h7fff;

    // CLOCK GATES
    wire idle = state == IDLE;
    wire running = state == RUN;
    // A rising-edge flop retimes the falling-edge synchroniser, and the half-period
    // path into it, with no logic, is the only one shorter than a whole period. Read
    // straight into the timers, the falling-edge stage ended the flow at -0.392 ns at
    // the slow corner: the clock tree's balancing had put its clock 1.1 ns behind the
    // timers'.
    wire [1:0] line = {phase_late, phase_sync[1]};
    wire [1:0] changed = line ^ level;
    wire tick = &time_low;
    wire start_rise = start_sync[1] & ~start_last;
    wire abort_now = abort_sync[1] & ~idle;
    logic [1:0] timeout, late;
    wire failed;

    // A change of start wakes the core for one clock, which takes an edge or records
    // the level; done keeps it for the clock that ends the pulse.
    wire core_enable = !idle || done || (start_sync[1] ^ start_last);
    wire tb_enable = tick || idle;
    wire pair_enable = idle || (running && (|changed || |ended));
    wire sum_enable = idle || |ended;
    wire ctrl_enable = !running || abort_now || failed || &full || |timeout;
    wire word_enable = state == CHECK || state == MERGE || state == PAIR_SUM
                    || (state == MULTIPLY && (step == 6'd0 || !pass)) || (state == SCALE && step == 6'd0)
                    || (state == DIVIDE && step == 6'd19 && !dividing_x);
    wire div_enable = (state == DIVIDE && step != 6'd19) || state == LOW_SUM;
    wire hold_enable = idle || running || state == PAIR_SUM || state == FINISH;
    wire core_clk, tb_clk, pair_clk, sum_clk, ctrl_clk, word_clk, div_clk, hold_clk;

    // The clock tree is built under the gates only (flow/config.mk): clk and the core
    // clock drive their few sinks unbuffered, so every register behind a gate has its
    // clock later than the core clock's registers, by a gate and a small tree, and
    // there are no balancing delay buffers, which toggled on every clock (about
    // 0.45 mW in the first layout). The operand words', divider's and outputs' gates
    // run only when the control clock does and sit under it, so that their clock pins
    // do not toggle on every core clock. The sums' gate stays on the core clock: under
    // the pair clock's gate their clock came 0.65 ns after the operand words', on the
    // path that merges the sums.
    // The core clock's gate drives its thirteen sinks itself: at the slow corner the
    // cell of size 1 gave a 2.3 ns edge and 1.9 ns of delay.
    sky130_fd_sc_hd__dlclkp_4 core_gate (.CLK(clk), .GATE(core_enable), .GCLK(core_clk));
    sky130_fd_sc_hd__dlclkp_1 tb_gate (.CLK(core_clk), .GATE(tb_enable), .GCLK(tb_clk));
    sky130_fd_sc_hd__dlclkp_1 pair_gate (.CLK(core_clk), .GATE(pair_enable), .GCLK(pair_clk));
    sky130_fd_sc_hd__dlclkp_1 sum_gate (.CLK(core_clk), .GATE(pair_enable && sum_enable), .GCLK(sum_clk));
    sky130_fd_sc_hd__dlclkp_1 ctrl_gate (.CLK(core_clk), .GATE(ctrl_enable), .GCLK(ctrl_clk));
    sky130_fd_sc_hd__dlclkp_1 word_gate (.CLK(ctrl_clk), .GATE(word_enable), .GCLK(word_clk));
    sky130_fd_sc_hd__dlclkp_1 div_gate (.CLK(ctrl_clk), .GATE(div_enable), .GCLK(div_clk));
    sky130_fd_sc_hd__dlclkp_1 hold_gate (.CLK(ctrl_clk), .GATE(hold_enable), .GCLK(hold_clk));

    // PAIR END
    // Pair k = passed + 2 is in state floor((passed + 1)/2) mod 16, chopped in states
    // 1 to 8. At the pair's end the timer registers that chop state and
    // the sum that the pair goes to, so the add on the next clock has no multiplexer
    // ahead of it. The previous pair's add is two clocks or more behind.
    logic [1:0] rise, fall, edges, adds, complete, over_budget, chop_now;
    logic [1:0][COUNT_BITS:0] total, selected;
    wire [TIME_BITS-1:0] now = {time_high, time_low};

    for (genvar s = 0; s < 2; s++) begin : timer
        // Edges in the first 16 clocks of a run are not taken: the synchronisers stop
        // with the core clock, and can hold a PHASE level or edge from before the start.
        assign rise[s] = armed & line[s] & ~level[s];
        assign fall[s] = armed & ~line[s] & level[s];
        assign edges[s] = rise[s] | fall[s];
        // 513 ticks of 16 clocks with no edge, 8193 to 8208 clocks after it, so that
        // phases of 8192 clocks still pass. The flag is registered on the tick that
        // reaches 513, from the count before it, which keeps the subtract off the
        // gates' enables; an edge on that clock restarts the count instead.
        wire [TOP_BITS-1:0] quiet = time_high - last_edge[s];
        assign late[s] = quiet >= TOP_BITS'(512) && !edges[s];

        wire room_be = count_be[s] != pairs;
        wire room_ptat = count_ptat[s] != pairs;
        wire filled_be = pair_be[s] && room_be ? count_be[s] + 7'd1 == pairs : !room_be;
        wire filled_ptat = !pair_be[s] && room_ptat ? count_ptat[s] + 7'd1 == pairs : !room_ptat;
        assign adds[s] = pair_be[s] ? room_be : room_ptat;
        assign complete[s] = filled_be & filled_ptat;
        assign over_budget[s] = {1'b0, passed[s]} + 9'd1 == {1'b0, pairs, 1'b0} + 9'd4;
        // States 1 to 8 are pairs with passed mod 32 from 1 to 16.
        assign chop_now[s] = passed[s][4:0] != 5'd0 && passed[s][4:0] <= 5'd16;
        assign selected[s] = tag_be[s] ? sum_be[2 * s + chop_now[s]] : sum_ptat[2 * s + chop_now[s]];

        // The pair's count is the time base between its ends, taken from registers
        // so that nothing downstream toggles with the time base. The carry is kept as
        // the accumulator's top bit and judged on the next clock.
        // With T the time base's period, 2**15, the count is closed - opened + T when
        // the time base wrapped inside the pair (closed < opened), and the sum is
        // formed in one carry-propagate add from four words: the sum, closed, the
        // complement of opened (+1 as the carry in, which adds T - opened) and -T
        // unless it wrapped. Two adders one after the other, the count's and the
        // sum's, ended the flow at -0.674 ns at the slow corner.
        wire wrapped = closed[s] < opened[s];
        wire [COUNT_BITS+1:0] word_a = {2'b00, pair_sum[s][COUNT_BITS-1:0]};
        wire [COUNT_BITS+1:0] word_b = {{(COUNT_BITS+2-TIME_BITS){1'b0}}, closed[s]};
        wire [COUNT_BITS+1:0] word_c = {{(COUNT_BITS+2-TIME_BITS){1'b0}}, ~opened[s]};
        wire [COUNT_BITS+1:0] word_d = {{(COUNT_BITS+2-TIME_BITS){!wrapped}}, {TIME_BITS{1'b0}}};
        wire [COUNT_BITS+1:0] sum_1 = word_a ^ word_b ^ word_c;
        wire [COUNT_BITS+1:0] majority_1 = (word_a & word_b) | (word_a & word_c) | (word_b & word_c);
        wire [COUNT_BITS+1:0] carry_1 = {majority_1[COUNT_BITS:0], 1'b0};
        wire [COUNT_BITS+1:0] sum_2 = sum_1 ^ carry_1 ^ word_d;
        wire [COUNT_BITS+1:0] majority_2 = (sum_1 & carry_1) | (sum_1 & word_d) | (carry_1 & word_d);
        wire [COUNT_BITS+1:0] carry_2 = {majority_2[COUNT_BITS:0], 1'b0};
        wire [COUNT_BITS+2:0] total_word;
        rumble_flip_prefix_add #(.W(COUNT_BITS + 2)) total_add (
            .a(sum_2), .b(carry_2), .carry_in(1'b1), .sum(total_word));
        assign total[s] = total_word[COUNT_BITS:0];
    end

    logic [3:0] carried;
    for (genvar k = 0; k < 4; k++) begin : carry
        assign carried[k] = sum_be[k][COUNT_BITS] | sum_ptat[k][COUNT_BITS];
    end
    wire overflow = |carried;
    assign failed = overflow | (|spent);

    // CHECK AND MERGE
    // CHECK forms, for each type and chop state, timer 0's sum less timer 1's, and
    // MERGE their sum. A pair's two counts differ by one at most, so each type's two
    // differences, added, lie within the n_pairs counted pairs; anything else means
    // that the timers took different pairs, and the conversion ends in error. The
    // differences have subtractors of their own: sharing the sums' adders put the
    // state's decode ahead of an operand inversion on every bit, and the path from the
    // state register through the adder missed by 1.67 ns at the slow corner after the
    // clock tree.
    wire checking = state == CHECK;
    logic [1:0][SUM_BITS-1:0] merged_be, merged_ptat;
    for (genvar c = 0; c < 2; c++) begin : merge
        wire [SUM_BITS-1:0] own_be = SUM_BITS'(sum_be[c][COUNT_BITS-1:0]);
        wire [SUM_BITS-1:0] own_ptat = SUM_BITS'(sum_ptat[c][COUNT_BITS-1:0]);
        wire [SUM_BITS-1:0] other_be = SUM_BITS'(sum_be[2 + c][COUNT_BITS-1:0]);
        wire [SUM_BITS-1:0] other_ptat = SUM_BITS'(sum_ptat[2 + c][COUNT_BITS-1:0]);
        wire [SUM_BITS:0] be_total, ptat_total, be_apart, ptat_apart;
        rumble_flip_prefix_add #(.W(SUM_BITS)) be_total_add (
            .a(own_be), .b(other_be), .carry_in(1'b0), .sum(be_total));
        rumble_flip_prefix_add #(.W(SUM_BITS)) ptat_total_add (
            .a(own_ptat), .b(other_ptat), .carry_in(1'b0), .sum(ptat_total));
        rumble_flip_prefix_add #(.W(SUM_BITS)) be_apart_add (
            .a(own_be), .b(~other_be), .carry_in(1'b1), .sum(be_apart));
        rumble_flip_prefix_add #(.W(SUM_BITS)) ptat_apart_add (
            .a(own_ptat), .b(~other_ptat), .carry_in(1'b1), .sum(ptat_apart));
        assign merged_be[c] = checking ? be_apart[SUM_BITS-1:0] : be_total[SUM_BITS-1:0];
        assign merged_ptat[c] = checking ? ptat_apart[SUM_BITS-1:0] : ptat_total[SUM_BITS-1:0];
    end

    // Two differences of a type, each SUM_BITS two's complement, against pairs.
    function automatic logic disagree(input logic [SUM_BITS-1:0] d0, input logic [SUM_BITS-1:0] d1,
                                      input logic [6:0] limit);
        logic signed [9:0] both;
        if (d0[SUM_BITS-1:7] != '0 && d0[SUM_BITS-1:7] != '1) return 1'b1;
        if (d1[SUM_BITS-1:7] != '0 && d1[SUM_BITS-1:7] != '1) return 1'b1;
        both = 10'(signed'(d0[7:0])) + 10'(signed'(d1[7:0]));
        return both > signed'({3'b0, limit}) || both < -signed'({3'b0, limit});
    endfunction

    wire timers_disagree = disagree(be_word[SUM_BITS-1:0], be_word[M1_BITS-1:SUM_BITS], pairs)
                         | disagree(ptat_word[SUM_BITS-1:0], ptat_word[M1_BITS-1:SUM_BITS], pairs);

    wire [SUM_BITS-1:0] b0 = be_word[SUM_BITS-1:0];
    wire [SUM_BITS-1:0] b1 = be_word[M1_BITS-1:SUM_BITS];
    wire [SUM_BITS-1:0] p0 = ptat_word[SUM_BITS-1:0];
    wire [SUM_BITS-1:0] p1 = ptat_word[M1_BITS-1:SUM_BITS];

    // SHIFT AND ADD
    // The product register holds the partial sum above the multiplier bits not yet
    // used, and a pass of k steps leaves (preload + multiplicand * multiplier) *
    // 2**(FIELD - k) in it. The addend is formed a clock ahead from the next multiplier
    // bits, which keeps the multiplexer off the adder's path. Passes:
    //   S = P0 B1 + P1 B0, 20 steps: P0 in the field and P1 in ptat_word step
    //     together, and the addend is 0, B1, B0 or B0 + B1;
    //   B0 B1, 20 steps;
    //   ALPHA_ODD S, 41 steps, S in the field;
    //   trim_a mu with half an LSB of the reading preloaded, 16 steps.
    function automatic logic [ADDEND_BITS-1:0] pick(input logic p0_bit, input logic p1_bit,
                                                    input logic [ADDEND_BITS-1:0] single,
                                                    input logic both);
        if (both)
            case ({p1_bit, p0_bit})
                2'b01: return ADDEND_BITS'(b1);
                2'b10: return ADDEND_BITS'(b0);
                2'b11: return be_sum;
                default: return '0;
            endcase
        return p0_bit ? single : '0;
    endfunction

    logic [ADDEND_BITS-1:0] multiplicand;
    always_comb begin
        case (state)
            MULTIPLY: multiplicand = ADDEND_BITS'(b1);
            SCALE: multiplicand = ADDEND_BITS'(ALPHA_ODD);
            default: multiplicand = ADDEND_BITS'(gain);
        endcase
    end
    wire forming_s = state == MULTIPLY && !pass;
    wire [HIGH_BITS:0] partial_word;
    rumble_flip_prefix_add #(.W(HIGH_BITS)) partial_add (
        .a(product[PRODUCT_BITS-1:FIELD]), .b(HIGH_BITS'(addend)), .carry_in(1'b0), .sum(partial_word));
    wire [HIGH_BITS:0] partial = partial_word[HIGH_BITS:0];
    wire [SUM_BITS:0] be_sum_word;
    rumble_flip_prefix_add #(.W(SUM_BITS)) be_sum_add (.a(b0), .b(b1), .carry_in(1'b0), .sum(be_sum_word));

    // NON-RESTORING DIVIDER
    // The remainder is loaded with half the dividend's upper part, so the first step
    // compares the upper part with the divisor and sets the saturation bit. A negative
    // remainder is kept and the next step adds the divisor back, which gives the
    // quotient bits of restoring division. The step forms both the difference and the
    // sum and the sign picks one behind the adders: with the sign ahead of them, as an
    // operand inversion and carry in, it fanned out to every bit of the adder through
    // buffers and ended the flow at -0.569 ns of setup slack at the slow corner.
    wire negative = remainder[DIVISOR_BITS];
    wire [DIVISOR_BITS:0] shifted = {remainder[DIVISOR_BITS-1:0], quotient[17]};
    wire [DIVISOR_BITS+1:0] less_word, more_word;
    rumble_flip_prefix_add #(.W(DIVISOR_BITS + 1)) less_add (
        .a(shifted), .b(~{1'b0, divisor}), .carry_in(1'b1), .sum(less_word));
    rumble_flip_prefix_add #(.W(DIVISOR_BITS + 1)) more_add (
        .a(shifted), .b({1'b0, divisor}), .carry_in(1'b0), .sum(more_word));
    wire [DIVISOR_BITS:0] difference = negative ? more_word[DIVISOR_BITS:0] : less_word[DIVISOR_BITS:0];
    wire fits = ~difference[DIVISOR_BITS];

    // One more quotient bit compares twice the remainder with the divisor, which
    // rounds exactly as adding half the divisor to the dividend.
    wire [16:0] rounded_word;
    rumble_flip_prefix_add #(.W(16)) round_add (
        .a(quotient[16:1]), .b(16'd0), .carry_in(quotient[0]), .sum(rounded_word));
    wire [16:0] rounded = rounded_word[16:0];
    wire [15:0] result = quotient[17] || rounded[16] ? 16'hffff : rounded[15:0];

    wire [SCALED_BITS-1:0] scaled = product[SCALED_BITS-1:0];
    // mu's divisor B0 B1 2**BE_SHIFT + ALPHA_ODD S is added in two halves on two
    // clocks, the low half in LOW_SUM and the high half with its carry on the
    // divider's load: the whole 47-bit sum in one clock missed by 0.75 ns at the slow
    // corner after the clock tree.
    localparam int HALF = 24;
    wire [WIDE-1:0] be_scaled = WIDE'(be_word) << BE_SHIFT;
    wire [HALF:0] low_word;
    wire [DIVISOR_BITS-HALF:0] high_word;
    rumble_flip_prefix_add #(.W(HALF)) low_add (
        .a(be_scaled[HALF-1:0]), .b(scaled[HALF-1:0]), .carry_in(1'b0), .sum(low_word));
    rumble_flip_prefix_add #(.W(DIVISOR_BITS - HALF)) high_add (
        .a(be_scaled[DIVISOR_BITS-1:HALF]), .b((DIVISOR_BITS - HALF)'(scaled[SCALED_BITS-1:HALF])),
        .carry_in(low_carry), .sum(high_word));

    // READING
    // Only the upper limit can be passed, because the product term is never negative.
    // After 16 steps the product is (2**15 + trim_a mu) * 2**(FIELD - 16).
    wire [18:0] offset_word;
    rumble_flip_prefix_add #(.W(18)) offset_add (
        .a(18'(product[FIELD +: 16])), .b({{2{offset[15]}}, offset}), .carry_in(1'b0), .sum(offset_word));
    wire [17:0] offset_sum = offset_word[17:0];
    wire [15:0] saturated = !offset_sum[17] && offset_sum[16:15] != 2'b00 ? 16'h7fff : offset_sum[15:0];

    // START SYNCHRONISER
    // Reset to high, so that a start held high through reset is no edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) start_sync <= '1;
        else start_sync <= {start_sync[0], start};
    end

    // PHASE SYNCHRONISERS AND TIME BASE
    always_ff @(negedge core_clk or negedge rst_n) begin
        if (!rst_n) phase_half <= '0;
        else phase_half <= {phase_half[0], phase};
    end

    always_ff @(posedge core_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase_sync <= '0;
            phase_late <= 1'b0;
            time_low <= '0;
        end else begin
            phase_sync <= {phase_sync[0], phase};
            phase_late <= phase_half[1];
            time_low <= idle ? '0 : time_low + 1'b1;
        end
    end

    // The time base's high bits step as the low bits pass from 15 to 0. The abort
    // synchroniser samples every 16 clocks, which is why abort is a level held until
    // busy falls.
    always_ff @(posedge tb_clk or negedge rst_n) begin
        if (!rst_n) begin
            time_high <= '0;
            abort_sync <= '0;
            armed <= 1'b0;
            timeout <= '0;
        end else if (idle) begin
            time_high <= '0;
            abort_sync <= '0;
            armed <= 1'b0;
            timeout <= '0;
        end else begin
            time_high <= time_high + 1'b1;
            abort_sync <= {abort_sync[0], abort};
            armed <= 1'b1;
            timeout <= late;
        end
    end

    // PAIR TIMERS
    // Both timers are cleared on every clock that the controller is idle, which
    // includes the clock that takes start, and hold outside the run.
    always_ff @(posedge pair_clk or negedge rst_n) begin
        if (!rst_n) begin
            level <= '0;
            opened <= '0;
            closed <= '0;
            last_edge <= '0;
            risen <= '0;
            counting <= '0;
            tag_be <= '0;
            ended <= '0;
            pair_be <= '0;
            chop <= '0;
            pair_sum <= '0;
        end else if (idle) begin
            level <= '0;
            last_edge <= '0;
            risen <= '0;
            counting <= '0;
            ended <= '0;
        end else if (running) begin
            for (int s = 0; s < 2; s++) begin
                level[s] <= line[s];
                ended[s] <= 1'b0;
                if (edges[s]) last_edge[s] <= time_high;

                // TYPE is read straight from its pin at the synchronised rise: the
                // sensor changes it only at the fall that opens the pair, a U phase
                // earlier, so it is stable when sampled.
                if (rise[s]) begin
                    risen[s] <= 1'b1;
                    tag_be[s] <= type_be;
                end

                // Pair 1 ends at the first fall after a rise and is not counted.
                if (fall[s] && risen[s] && !counting[s]) begin
                    counting[s] <= 1'b1;
                    closed[s] <= now;
                end

                if (fall[s] && counting[s]) begin
                    opened[s] <= closed[s];
                    closed[s] <= now;
                    ended[s] <= 1'b1;
                    pair_be[s] <= tag_be[s];
                    chop[s] <= chop_now[s];
                    pair_sum[s] <= selected[s];
                end
            end
        end
    end

    // A pair is added on the clock after its end and judged on the clock after that,
    // which keeps the adder off the paths to the state.
    always_ff @(posedge sum_clk or negedge rst_n) begin
        if (!rst_n) begin
            count_be <= '0;
            count_ptat <= '0;
            passed <= '0;
            sum_be <= '0;
            sum_ptat <= '0;
            full <= '0;
            spent <= '0;
        end else if (idle) begin
            count_be <= '0;
            count_ptat <= '0;
            passed <= '0;
            sum_be <= '0;
            sum_ptat <= '0;
            full <= '0;
            spent <= '0;
        end else if (running) begin
            for (int s = 0; s < 2; s++) begin
                if (ended[s]) begin
                    passed[s] <= passed[s] + 1'b1;
                    full[s] <= complete[s];
                    spent[s] <= over_budget[s] && !complete[s];
                    if (adds[s] && pair_be[s]) begin
                        sum_be[2 * s + int'(chop[s])] <= total[s];
                        count_be[s] <= count_be[s] + 1'b1;
                    end
                    if (adds[s] && !pair_be[s]) begin
                        sum_ptat[2 * s + int'(chop[s])] <= total[s];
                        count_ptat[s] <= count_ptat[s] + 1'b1;
                    end
                end
            end
        end
    end

    // ARITHMETIC
    // Every pass loads its operands on its step 0. A pass's result is read on the
    // next pass's step 0.
    always_ff @(posedge word_clk or negedge rst_n) begin
        if (!rst_n) begin
            be_word <= '0;
            ptat_word <= '0;
            be_sum <= '0;
            disagreed <= 1'b0;
        end else begin
            // The differences' verdict is registered here, off the sequence's paths.
            if (state == MERGE) disagreed <= timers_disagree;
            case (state)
                CHECK, MERGE: begin
                    be_word <= {merged_be[1], merged_be[0]};
                    ptat_word <= S_BITS'({merged_ptat[1], merged_ptat[0]});
                end
                PAIR_SUM: be_sum <= be_sum_word[ADDEND_BITS-1:0];
                MULTIPLY: if (step == 6'd0 && pass) begin
                    ptat_word <= product[FIELD-20 +: S_BITS];       // S kept
                end else if (step != 6'd0 && forming_s) begin
                    ptat_word[M1_BITS-1:SUM_BITS] <= p1 >> 1;
                end
                SCALE: be_word <= product[FIELD-20 +: M1_BITS];     // B0 B1 kept
                // mu, until the product and the outputs take it
                DIVIDE: be_sum <= ADDEND_BITS'(result);
                default: ;
            endcase
        end
    end

    always_ff @(posedge ctrl_clk or negedge rst_n) begin
        if (!rst_n) begin
            product <= '0;
            addend <= '0;
        end else if (state == MULTIPLY || state == SCALE || state == PRODUCT) begin
            if (step == 6'd0) begin
                case (state)
                    MULTIPLY: if (!pass) begin      // S
                        product <= PRODUCT_BITS'(p0);
                        addend <= pick(p0[0], p1[0], '0, 1'b1);
                    end else begin                  // B0 B1
                        product <= PRODUCT_BITS'(b0);
                        addend <= pick(b0[0], 1'b0, ADDEND_BITS'(b1), 1'b0);
                    end
                    SCALE: begin                    // ALPHA_ODD S
                        product <= PRODUCT_BITS'(ptat_word);
                        addend <= pick(ptat_word[0], 1'b0, ADDEND_BITS'(ALPHA_ODD), 1'b0);
                    end
                    default: begin                  // trim_a mu + 2**15
                        product <= {HIGH_BITS'(32768), FIELD'(be_sum[15:0])};
                        addend <= pick(be_sum[0], 1'b0, ADDEND_BITS'(gain), 1'b0);
                    end
                endcase
            end else begin
                product <= {partial, product[FIELD-1:1]};
                addend <= pick(product[1], ptat_word[SUM_BITS+1], multiplicand, forming_s);
            end
        end
    end

    // mu: ALPHA_ODD S 2**17 / (B0 B1 2**BE_SHIFT + ALPHA_ODD S);
    // x: B0 B1 2**15 / S. Both 18 bits: saturation, 16 bits, rounding. Step 19 holds
    // the quotient: mu goes to be_sum, and x stays here until the outputs take it.
    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            divisor <= '0;
            remainder <= '0;
            quotient <= '0;
            low_carry <= 1'b0;
        end else if (state == LOW_SUM) begin
            divisor[HALF-1:0] <= low_word[HALF-1:0];
            low_carry <= low_word[HALF];
        end else if (step == 6'd0 && dividing_x) begin
            divisor <= DIVISOR_BITS'(ptat_word);
            remainder <= (DIVISOR_BITS + 1)'(be_word[M1_BITS-1:3]);
            quotient <= {be_word[2:0], 15'b0};
        end else if (step == 6'd0) begin
            divisor[DIVISOR_BITS-1:HALF] <= high_word[DIVISOR_BITS-HALF-1:0];
            remainder <= (DIVISOR_BITS + 1)'(scaled[SCALED_BITS-1:1]);
            quotient <= {scaled[0], 17'b0};
        end else begin
            remainder <= difference;
            quotient <= {quotient[16:0], fits};
        end
    end

    // SEQUENCE
    always_ff @(posedge ctrl_clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            start_last <= 1'b1;
            en <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
            step <= '0;
            pass <= '0;
            dividing_x <= 1'b0;
        end else begin
            done <= 1'b0;
            start_last <= start_sync[1];

            if (abort_now) begin
                state <= IDLE;
                en <= 1'b0;
                busy <= 1'b0;
                done <= 1'b1;
            end else begin
                case (state)
                    IDLE: if (start_rise) begin
                        state <= RUN;
                        en <= 1'b1;
                        busy <= 1'b1;
                    end

                    // Both timers must have their pairs, and the second ends its last
                    // pair at most a clock after the first.
                    RUN: if (failed || (!(&full) && |timeout)) begin
                        state <= IDLE;
                        en <= 1'b0;
                        busy <= 1'b0;
                        done <= 1'b1;
                    end else if (&full) begin
                        state <= CHECK;
                        en <= 1'b0;
                    end

                    CHECK: state <= MERGE;

                    MERGE: state <= PAIR_SUM;

                    // The check's verdict, registered in MERGE, ends the conversion here.
                    PAIR_SUM: if (disagreed) begin
                        state <= IDLE;
                        busy <= 1'b0;
                        done <= 1'b1;
                    end else begin
                        state <= MULTIPLY;
                        pass <= 1'b0;
                        step <= '0;
                    end

                    // Two passes of a load and 20 steps
                    MULTIPLY: begin
                        step <= step + 1'b1;
                        if (step == 6'd20) begin
                            step <= '0;
                            pass <= 1'b1;
                            if (pass) state <= SCALE;
                        end
                    end

                    // A load and 41 steps
                    SCALE: begin
                        step <= step + 1'b1;
                        if (step == 6'(FIELD)) begin
                            state <= LOW_SUM;
                            step <= '0;
                            dividing_x <= 1'b0;
                        end
                    end

                    LOW_SUM: state <= DIVIDE;

                    // Steps: load, saturation bit, 17 quotient bits, hold.
                    DIVIDE: begin
                        step <= step + 1'b1;
                        if (step == 6'd19 && !dividing_x) begin
                            dividing_x <= 1'b1;
                            step <= '0;
                        end else if (step == 6'd19) begin
                            state <= PRODUCT;
                            step <= '0;
                        end
                    end

                    // A load and 16 steps
                    PRODUCT: begin
                        step <= step + 1'b1;
                        if (step == 6'd16) state <= FINISH;
                    end

                    FINISH: begin
                        state <= IDLE;
                        busy <= 1'b0;
                        done <= 1'b1;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

    // OUTPUTS AND HELD INPUTS
    // x, mu and reading change together, with valid, at the end of a conversion, and
    // return to the values with no result at start.
    always_ff @(posedge hold_clk or negedge rst_n) begin
        if (!rst_n) begin
            valid <= 1'b0;
            error <= 1'b0;
            x <= X_NONE;
            mu <= MU_NONE;
            reading <= READING_NONE;
            pairs <= '0;
            gain <= '0;
            offset <= '0;
        end else if (!abort_now) begin
            case (state)
                IDLE: if (start_rise) begin
                    valid <= 1'b0;
                    error <= 1'b0;
                    x <= X_NONE;
                    mu <= MU_NONE;
                    reading <= READING_NONE;
                    pairs <= n_pairs == 6'd0 ? 7'd64 : {n_pairs[5:4] + 3'(|n_pairs[3:0]), 4'b0};
                    gain <= trim_a;
                    offset <= trim_b;
                end
                RUN: if (failed || (!(&full) && |timeout)) error <= 1'b1;
                PAIR_SUM: if (disagreed) error <= 1'b1;
                FINISH: begin
                    x <= result;
                    mu <= be_sum[15:0];
                    reading <= saturated;
                    valid <= 1'b1;
                end
                default: ;
            endcase
        end
    end

endmodule


// Kogge-Stone adder: a + b + carry_in, with the carry out above the sum. Every level
// of generates and propagates is kept, so that synthesis maps the prefix tree level by
// level: as one function, ABC restructured it into carry chains, about one cell a bit
// (a 20-bit sum in 8.8 ns at the slow corner).
module rumble_flip_prefix_add #(
    parameter int W = 8
) (
    input  logic [W-1:0] a,
    input  logic [W-1:0] b,
    input  logic         carry_in,
    output logic [W:0]   sum
);
    localparam int LEVELS = $clog2(W);

    for (genvar k = 0; k <= LEVELS; k++) begin : level
        (* keep *) wire [W-1:0] g;
        (* keep *) wire [W-1:0] p;
        if (k == 0) begin : first
            assign g = (a & b) | {{(W - 1){1'b0}}, (a[0] ^ b[0]) & carry_in};
            assign p = a ^ b;
        end else begin : next
            assign g = level[k - 1].g | (level[k - 1].p & (level[k - 1].g << (1 << (k - 1))));
            assign p = level[k - 1].p & (level[k - 1].p << (1 << (k - 1)));
        end
    end

    assign sum = {level[LEVELS].g[W-1], a ^ b ^ {level[LEVELS].g[W-2:0], carry_in}};
endmodule
