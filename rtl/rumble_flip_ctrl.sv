// Conversion controller of the rumble-flip temperature sensor.
module rumble_flip_ctrl #(
    parameter int ALPHA = 2944          // 256 * alpha, 1 to 65535
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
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
    localparam int TICK_BITS = 15;
    localparam int QUIET_BITS = 13;     // timeout after 2**13 clocks with no edge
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
    // Every wide sum goes through this Kogge-Stone adder, because the flow maps a plain
    // + to a chain of full adder cells, about 1 ns a bit at the slow corner. Returns
    // the carry out above the sum.
    typedef logic [WIDE-1:0] word_t;

    function automatic logic [WIDE:0] add(input word_t a, input word_t b, input logic carry_in);
        word_t generates, propagates;
        generates = a & b;
        propagates = a ^ b;
        generates[0] = generates[0] | (propagates[0] & carry_in);
        for (int span = 1; span < WIDE; span = span * 2) begin
            generates = generates | (propagates & (generates << span));
            propagates = propagates & (propagates << span);
        end
        return {generates[WIDE-1], a ^ b ^ {generates[WIDE-2:0], carry_in}};
    endfunction

    if (ALPHA < 1 || ALPHA > 65535) begin : alpha_range
        $error("rumble_flip_ctrl: ALPHA must lie from 1 to 65535");
    end

    typedef enum logic [3:0] {IDLE, RUN, MERGE, PAIR_SUM, MULTIPLY, SCALE, DIVIDE, PRODUCT, FINISH} state_t;

    state_t state;
    logic [1:0] phase_sync, type_sync;
    logic [1:0] phase_half;             // falling-edge synchroniser
    logic phase_retimed, start_last;
    logic [6:0] pairs;                  // n_pairs rounded up to 16, 32, 48 or 64 (0 read as 64)
    logic [15:0] gain, offset;          // trim_a and trim_b, held from the start
    logic [5:0] step;
    logic pass;                         // multiplier pass: 0 S, 1 B0 B1
    logic dividing_x;
    logic [M1_BITS-1:0] be_word;        // {B1, B0} from MERGE, then B0 B1
    logic [S_BITS-1:0] ptat_word;       // {P1, P0} from MERGE, then S
    logic [ADDEND_BITS-1:0] be_sum;     // B0 + B1
    logic [PRODUCT_BITS-1:0] product;
    logic [ADDEND_BITS-1:0] addend;     // multiplicand gated by the next multiplier bits
    logic [DIVISOR_BITS-1:0] divisor;
    logic [DIVISOR_BITS:0] remainder;   // signed
    logic [17:0] quotient;              // saturation, 16 bits and the rounding bit

    // Timer 0 sees PHASE on rising clock edges and timer 1 on falling edges, retimed.
    logic [1:0] phase_last, risen, counting, tag_be, ended, pair_be, full, spent;
    logic [1:0] chop;                   // chop state of the pair that ends
    logic [1:0][COUNT_BITS:0] pair_sum;  // its sum so far, selected at the pair's end
    logic [1:0][6:0] count_be, count_ptat;
    logic [1:0][7:0] passed;            // pairs ended after pair 1
    logic [3:0][COUNT_BITS:0] sum_be, sum_ptat;    // [2 timer + chop]
    logic [1:0][TICK_BITS-1:0] ticks, pair_ticks;
    logic [1:0][QUIET_BITS-1:0] quiet;

    // EDGES
    wire start_rise = start & ~start_last;
    wire [1:0] line = {phase_retimed, phase_sync[1]};
    wire running = state == RUN;

    // PAIR END
    // Pair k = passed + 2 is in state floor((passed + 1)/2) mod 16, chopped in states
    // 1 to 8. At the pair's end the timer registers that chop state and
    // the sum that the pair goes to, so the add on the next clock has no multiplexer
    // ahead of it. The previous pair's add is two clocks or more behind.
    logic [1:0] rise, fall, edges, adds, complete, over_budget, timeout, chop_now;
    logic [1:0][COUNT_BITS:0] total, selected;

    for (genvar s = 0; s < 2; s++) begin : timer
        assign rise[s] = line[s] & ~phase_last[s];
        assign fall[s] = ~line[s] & phase_last[s];
        assign edges[s] = rise[s] | fall[s];
        assign timeout[s] = !edges[s] && quiet[s] == '1;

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

        // The carry is kept as the accumulator's top bit and judged on the next clock.
        wire [WIDE:0] total_word = add(WIDE'(pair_sum[s][COUNT_BITS-1:0]), WIDE'(pair_ticks[s]), 1'b0);
        assign total[s] = total_word[COUNT_BITS:0];
    end

    logic [3:0] carried;
    for (genvar k = 0; k < 4; k++) begin : carry
        assign carried[k] = sum_be[k][COUNT_BITS] | sum_ptat[k][COUNT_BITS];
    end
    wire overflow = |carried;
    wire failed = overflow | (|spent);

    // MERGE
    // Both timers' sums of each type and chop state, in half periods.
    logic [1:0][SUM_BITS-1:0] merged_be, merged_ptat;
    for (genvar c = 0; c < 2; c++) begin : merge
        wire [WIDE:0] be_word_sum = add(WIDE'(sum_be[c][COUNT_BITS-1:0]), WIDE'(sum_be[2 + c][COUNT_BITS-1:0]), 1'b0);
        wire [WIDE:0] ptat_word_sum = add(WIDE'(sum_ptat[c][COUNT_BITS-1:0]), WIDE'(sum_ptat[2 + c][COUNT_BITS-1:0]), 1'b0);
        assign merged_be[c] = be_word_sum[SUM_BITS-1:0];
        assign merged_ptat[c] = ptat_word_sum[SUM_BITS-1:0];
    end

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
    wire [WIDE:0] partial_word = add(WIDE'(product[PRODUCT_BITS-1:FIELD]), WIDE'(addend), 1'b0);
    wire [HIGH_BITS:0] partial = partial_word[HIGH_BITS:0];
    wire [WIDE:0] be_sum_word = add(WIDE'(b0), WIDE'(b1), 1'b0);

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
    wire [WIDE:0] less_word = add(WIDE'(shifted), WIDE'(~{1'b0, divisor}), 1'b1);
    wire [WIDE:0] more_word = add(WIDE'(shifted), WIDE'({1'b0, divisor}), 1'b0);
    wire [DIVISOR_BITS:0] difference = negative ? more_word[DIVISOR_BITS:0] : less_word[DIVISOR_BITS:0];
    wire fits = ~difference[DIVISOR_BITS];

    // One more quotient bit compares twice the remainder with the divisor, which
    // rounds exactly as adding half the divisor to the dividend.
    wire [WIDE:0] rounded_word = add(WIDE'(quotient[16:1]), '0, quotient[0]);
    wire [16:0] rounded = rounded_word[16:0];
    wire [15:0] result = quotient[17] || rounded[16] ? 16'hffff : rounded[15:0];

    wire [SCALED_BITS-1:0] scaled = product[SCALED_BITS-1:0];
    wire [WIDE:0] denominator = add(WIDE'(be_word) << BE_SHIFT, WIDE'(scaled), 1'b0);

    // READING
    // Only the upper limit can be passed, because the product term is never negative.
    // After 16 steps the product is (2**15 + trim_a mu) * 2**(FIELD - 16).
    wire [WIDE:0] offset_word = add(WIDE'(product[FIELD +: 16]), WIDE'({{2{offset[15]}}, offset}), 1'b0);
    wire [17:0] offset_sum = offset_word[17:0];
    wire [15:0] saturated = !offset_sum[17] && offset_sum[16:15] != 2'b00 ? 16'h7fff : offset_sum[15:0];

    // SYNCHRONISERS
    // The falling-edge synchroniser is retimed on the rising edge. The half period from
    // phase_half[1] to phase_retimed is the only path shorter than a whole period.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) phase_half <= '0;
        else phase_half <= {phase_half[0], phase};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase_sync <= '0;
            type_sync <= '0;
            phase_retimed <= 1'b0;
            phase_last <= '0;
            start_last <= 1'b1;         // a start held high through reset is no edge
        end else begin
            phase_sync <= {phase_sync[0], phase};
            type_sync <= {type_sync[0], type_be};
            phase_retimed <= phase_half[1];
            phase_last <= line;
            start_last <= start;
        end
    end

    // PAIR TIMERS
    // Both timers are cleared outside the run, which also clears them for every start.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count_be <= '0;
            count_ptat <= '0;
            passed <= '0;
            sum_be <= '0;
            sum_ptat <= '0;
            ticks <= '0;
            quiet <= '0;
            risen <= '0;
            counting <= '0;
            tag_be <= '0;
            ended <= '0;
            pair_be <= '0;
            pair_ticks <= '0;
            chop <= '0;
            pair_sum <= '0;
            full <= '0;
            spent <= '0;
        end else if (!running) begin
            count_be <= '0;
            count_ptat <= '0;
            passed <= '0;
            sum_be <= '0;
            sum_ptat <= '0;
            ticks <= '0;
            quiet <= '0;
            risen <= '0;
            counting <= '0;
            ended <= '0;
            full <= '0;
            spent <= '0;
        end else begin
            for (int s = 0; s < 2; s++) begin
                ticks[s] <= ticks[s] + 1'b1;
                quiet[s] <= edges[s] ? '0 : quiet[s] + 1'b1;
                ended[s] <= 1'b0;

                if (rise[s]) begin
                    risen[s] <= 1'b1;
                    tag_be[s] <= type_sync[1];
                end

                // Pair 1 ends at the first fall after a rise and is not counted.
                // Waiting for a rise first ignores a PHASE level left in the
                // synchroniser from a run that was just aborted.
                if (fall[s] && risen[s] && !counting[s]) begin
                    counting[s] <= 1'b1;
                    ticks[s] <= 1;
                end

                if (fall[s] && counting[s]) begin
                    ticks[s] <= 1;
                    ended[s] <= 1'b1;
                    pair_ticks[s] <= ticks[s];
                    pair_be[s] <= tag_be[s];
                    chop[s] <= chop_now[s];
                    pair_sum[s] <= selected[s];
                end

                // A pair is added on the clock after its end and judged on the clock
                // after that, which keeps the adder off the paths to the state.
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
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            be_word <= '0;
            ptat_word <= '0;
            be_sum <= '0;
            product <= '0;
            addend <= '0;
            divisor <= '0;
            remainder <= '0;
            quotient <= '0;
        end else begin
            case (state)
                MERGE: begin
                    be_word <= {merged_be[1], merged_be[0]};
                    ptat_word <= S_BITS'({merged_ptat[1], merged_ptat[0]});
                end

                PAIR_SUM: be_sum <= be_sum_word[ADDEND_BITS-1:0];

                MULTIPLY, SCALE, PRODUCT: begin
                    if (step == 6'd0) begin
                        case (state)
                            MULTIPLY: if (!pass) begin      // S
                                product <= PRODUCT_BITS'(p0);
                                addend <= pick(p0[0], p1[0], '0, 1'b1);
                            end else begin                  // B0 B1, with S kept
                                ptat_word <= product[FIELD-20 +: S_BITS];
                                product <= PRODUCT_BITS'(b0);
                                addend <= pick(b0[0], 1'b0, ADDEND_BITS'(b1), 1'b0);
                            end
                            SCALE: begin                    // ALPHA_ODD S, with B0 B1 kept
                                be_word <= product[FIELD-20 +: M1_BITS];
                                product <= PRODUCT_BITS'(ptat_word);
                                addend <= pick(ptat_word[0], 1'b0, ADDEND_BITS'(ALPHA_ODD), 1'b0);
                            end
                            default: begin                  // trim_a mu + 2**15
                                product <= {HIGH_BITS'(32768), FIELD'(mu)};
                                addend <= pick(mu[0], 1'b0, ADDEND_BITS'(gain), 1'b0);
                            end
                        endcase
                    end else begin
                        product <= {partial, product[FIELD-1:1]};
                        addend <= pick(product[1], ptat_word[SUM_BITS+1], multiplicand, forming_s);
                        if (forming_s) ptat_word[M1_BITS-1:SUM_BITS] <= p1 >> 1;
                    end
                end

                // mu: ALPHA_ODD S 2**17 / (B0 B1 2**BE_SHIFT + ALPHA_ODD S);
                // x: B0 B1 2**15 / S. Both 18 bits: saturation, 16 bits, rounding.
                DIVIDE: begin
                    if (step == 6'd0 && dividing_x) begin
                        divisor <= DIVISOR_BITS'(ptat_word);
                        remainder <= (DIVISOR_BITS + 1)'(be_word[M1_BITS-1:3]);
                        quotient <= {be_word[2:0], 15'b0};
                    end else if (step == 6'd0) begin
                        divisor <= denominator[DIVISOR_BITS-1:0];
                        remainder <= (DIVISOR_BITS + 1)'(scaled[SCALED_BITS-1:1]);
                        quotient <= {scaled[0], 17'b0};
                    end else begin
                        remainder <= difference;
                        quotient <= {quotient[16:0], fits};
                    end
                end

                default: ;
            endcase
        end
    end

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            en <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
            valid <= 1'b0;
            error <= 1'b0;
            x <= '0;
            mu <= '0;
            reading <= '0;
            pairs <= '0;
            gain <= '0;
            offset <= '0;
            step <= '0;
            pass <= '0;
            dividing_x <= 1'b0;
        end else begin
            done <= 1'b0;

            if (state != IDLE && abort) begin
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
                        valid <= 1'b0;
                        error <= 1'b0;
                        pairs <= n_pairs == 6'd0 ? 7'd64 : {n_pairs[5:4] + 3'(|n_pairs[3:0]), 4'b0};
                        gain <= trim_a;
                        offset <= trim_b;
                    end

                    // Both timers must have their pairs, and the second ends its last
                    // pair at most a clock after the first.
                    RUN: if (failed || (!(&full) && |timeout)) begin
                        state <= IDLE;
                        en <= 1'b0;
                        busy <= 1'b0;
                        done <= 1'b1;
                        error <= 1'b1;
                    end else if (&full) begin
                        state <= MERGE;
                        en <= 1'b0;
                    end

                    MERGE: state <= PAIR_SUM;

                    PAIR_SUM: begin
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
                            state <= DIVIDE;
                            step <= '0;
                            dividing_x <= 1'b0;
                        end
                    end

                    // Steps: load, saturation bit, 17 quotient bits, store.
                    DIVIDE: begin
                        step <= step + 1'b1;
                        if (step == 6'd19 && !dividing_x) begin
                            mu <= result;
                            dividing_x <= 1'b1;
                            step <= '0;
                        end else if (step == 6'd19) begin
                            x <= result;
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
                        reading <= saturated;
                        valid <= 1'b1;
                        busy <= 1'b0;
                        done <= 1'b1;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
