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

    // WIDTHS
    // mu's quotient is formed with the factors of two that ALPHA shares with 1024
    // cancelled, which narrows the divider (27 bits for ALPHA = 2944 against 34).
    function automatic int twos(input int value);
        int count;
        count = 0;
        while (count < 10 && value % 2 == 0) begin
            value = value / 2;
            count++;
        end
        return count;
    endfunction

    localparam int COUNT_BITS = 20;     // each timer's sums, with an overflow bit above
    localparam int SUM_BITS = COUNT_BITS + 1;
    localparam int TICK_BITS = 15;
    localparam int QUIET_BITS = 13;     // timeout after 2**13 clocks with no edge
    localparam int ALPHA_SHIFT = twos(ALPHA);
    localparam int ALPHA_ODD = ALPHA >> ALPHA_SHIFT;
    localparam int BE_SHIFT = 10 - ALPHA_SHIFT;
    localparam int SCALED_BITS = SUM_BITS + $clog2(ALPHA_ODD + 1);
    localparam int DIVISOR_BITS = (SCALED_BITS > SUM_BITS + BE_SHIFT ? SCALED_BITS : SUM_BITS + BE_SHIFT) + 1;
    localparam int PRODUCT_BITS = SUM_BITS + 16;
    localparam int WIDE = 40;           // widest sum, DIVISOR_BITS + 1 at most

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

    typedef enum logic [2:0] {IDLE, RUN, MERGE, SCALE, DIVIDE, PRODUCT, FINISH} state_t;

    state_t state;
    logic [1:0] phase_sync, type_sync;
    logic [1:0] phase_half;             // falling-edge synchroniser
    logic phase_retimed, start_last;
    logic [6:0] pairs;                  // n_pairs, 0 read as 64
    logic [15:0] gain, offset;          // trim_a and trim_b, held from the start
    logic [4:0] step;
    logic dividing_x;
    logic [SUM_BITS-1:0] n_be, n_ptat;  // half periods
    logic [PRODUCT_BITS-1:0] product;
    logic [SUM_BITS-1:0] addend;        // multiplicand gated by the next multiplier bit
    logic [DIVISOR_BITS-1:0] divisor;
    logic [DIVISOR_BITS:0] remainder;   // signed
    logic [17:0] quotient;              // saturation, 16 bits and the rounding bit

    // Timer 0 sees PHASE on rising clock edges and timer 1 on falling edges, retimed.
    logic [1:0] phase_last, risen, counting, tag_be, ended, pair_be, full, spent;
    logic [1:0][6:0] count_be, count_ptat;
    logic [1:0][7:0] passed;            // pairs ended after pair 1
    logic [1:0][COUNT_BITS:0] sum_be, sum_ptat;
    logic [1:0][TICK_BITS-1:0] ticks, pair_ticks;
    logic [1:0][QUIET_BITS-1:0] quiet;

    // EDGES
    wire start_rise = start & ~start_last;
    wire [1:0] line = {phase_retimed, phase_sync[1]};
    wire running = state == RUN;

    // PAIR END
    logic [1:0] rise, fall, edges, adds, complete, over_budget, timeout;
    logic [1:0][COUNT_BITS:0] total;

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

        // The carry is kept as the accumulator's top bit and judged on the next clock.
        wire [WIDE:0] total_word = add(WIDE'(pair_be[s] ? sum_be[s][COUNT_BITS-1:0] : sum_ptat[s][COUNT_BITS-1:0]),
                                       WIDE'(pair_ticks[s]), 1'b0);
        assign total[s] = total_word[COUNT_BITS:0];
    end

    wire overflow = sum_be[0][COUNT_BITS] | sum_be[1][COUNT_BITS] | sum_ptat[0][COUNT_BITS] | sum_ptat[1][COUNT_BITS];
    wire failed = overflow | (|spent);

    // MERGE
    wire [WIDE:0] merged_be = add(WIDE'(sum_be[0][COUNT_BITS-1:0]), WIDE'(sum_be[1][COUNT_BITS-1:0]), 1'b0);
    wire [WIDE:0] merged_ptat = add(WIDE'(sum_ptat[0][COUNT_BITS-1:0]), WIDE'(sum_ptat[1][COUNT_BITS-1:0]), 1'b0);

    // SHIFT AND ADD
    // The product register holds the partial sum above the multiplier bits not yet
    // used. The addend is formed a clock ahead from the next multiplier bit, which
    // keeps the multiplexer off the adder's path.
    wire [SUM_BITS-1:0] multiplicand = state == SCALE ? n_ptat : SUM_BITS'(gain);
    wire [WIDE:0] partial_word = add(WIDE'(product[PRODUCT_BITS-1:16]), WIDE'(addend), 1'b0);
    wire [SUM_BITS:0] partial = partial_word[SUM_BITS:0];

    // NON-RESTORING DIVIDER
    // The remainder is loaded with half the dividend's upper part, so the first step
    // compares the upper part with the divisor and sets the saturation bit. A negative
    // remainder is kept and the next step adds the divisor back, which gives the
    // quotient bits of restoring division with no multiplexer behind the adder.
    wire negative = remainder[DIVISOR_BITS];
    wire [DIVISOR_BITS:0] shifted = {remainder[DIVISOR_BITS-1:0], quotient[17]};
    wire [DIVISOR_BITS:0] operand = {1'b0, divisor} ^ {(DIVISOR_BITS + 1){~negative}};
    wire [WIDE:0] difference_word = add(WIDE'(shifted), WIDE'(operand), ~negative);
    wire [DIVISOR_BITS:0] difference = difference_word[DIVISOR_BITS:0];
    wire fits = ~difference[DIVISOR_BITS];

    // One more quotient bit compares twice the remainder with the divisor, which
    // rounds exactly as adding half the divisor to the dividend.
    wire [WIDE:0] rounded_word = add(WIDE'(quotient[16:1]), '0, quotient[0]);
    wire [16:0] rounded = rounded_word[16:0];
    wire [15:0] result = quotient[17] || rounded[16] ? 16'hffff : rounded[15:0];

    wire [SCALED_BITS-1:0] scaled = product[SCALED_BITS-1:0];
    wire [WIDE:0] denominator = add(WIDE'(n_be) << BE_SHIFT, WIDE'(scaled), 1'b0);

    // READING
    // Only the upper limit can be passed, because the product term is never negative.
    wire [WIDE:0] offset_word = add(WIDE'(product[31:16]), WIDE'({{2{offset[15]}}, offset}), 1'b0);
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
                end

                // A pair is added on the clock after its end and judged on the clock
                // after that, which keeps the adder off the paths to the state.
                if (ended[s]) begin
                    passed[s] <= passed[s] + 1'b1;
                    full[s] <= complete[s];
                    spent[s] <= over_budget[s] && !complete[s];
                    if (adds[s] && pair_be[s]) begin
                        sum_be[s] <= total[s];
                        count_be[s] <= count_be[s] + 1'b1;
                    end
                    if (adds[s] && !pair_be[s]) begin
                        sum_ptat[s] <= total[s];
                        count_ptat[s] <= count_ptat[s] + 1'b1;
                    end
                end
            end
        end
    end

    // ARITHMETIC
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n_be <= '0;
            n_ptat <= '0;
            product <= '0;
            addend <= '0;
            divisor <= '0;
            remainder <= '0;
            quotient <= '0;
        end else begin
            case (state)
                MERGE: begin
                    n_be <= merged_be[SUM_BITS-1:0];
                    n_ptat <= merged_ptat[SUM_BITS-1:0];
                    product <= PRODUCT_BITS'(ALPHA_ODD);
                    addend <= ALPHA_ODD % 2 == 1 ? merged_ptat[SUM_BITS-1:0] : '0;
                end

                SCALE, PRODUCT: begin
                    product <= {partial, product[15:1]};
                    addend <= product[1] ? multiplicand : '0;
                end

                DIVIDE: begin
                    if (step == 5'd0 && dividing_x) begin
                        divisor <= DIVISOR_BITS'(n_ptat);
                        remainder <= (DIVISOR_BITS + 1)'(n_be[SUM_BITS-1:4]);
                        quotient <= {n_be[3:0], 14'b0};
                    end else if (step == 5'd0) begin
                        divisor <= denominator[DIVISOR_BITS-1:0];
                        remainder <= (DIVISOR_BITS + 1)'(scaled[SCALED_BITS-1:1]);
                        quotient <= {scaled[0], 17'b0};
                    end else begin
                        remainder <= difference;
                        quotient <= {quotient[16:0], fits};
                    end

                    // trim_a * mu with half an LSB of the reading preloaded for rounding
                    if (step == 5'd19 && dividing_x) begin
                        product <= {SUM_BITS'(32768), mu};
                        addend <= mu[0] ? SUM_BITS'(gain) : '0;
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
                        pairs <= n_pairs == 6'd0 ? 7'd64 : {1'b0, n_pairs};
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

                    MERGE: begin
                        state <= SCALE;
                        step <= '0;
                    end

                    // ALPHA_ODD * N_ptat for mu
                    SCALE: begin
                        step <= step + 1'b1;
                        if (step == 5'd15) begin
                            state <= DIVIDE;
                            step <= '0;
                            dividing_x <= 1'b0;
                        end
                    end

                    // Steps: load, saturation bit, 17 quotient bits, store.
                    DIVIDE: begin
                        step <= step + 1'b1;
                        if (step == 5'd19 && !dividing_x) begin
                            mu <= result;
                            dividing_x <= 1'b1;
                            step <= '0;
                        end else if (step == 5'd19) begin
                            x <= result;
                            state <= PRODUCT;
                            step <= '0;
                        end
                    end

                    PRODUCT: begin
                        step <= step + 1'b1;
                        if (step == 5'd15) state <= FINISH;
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
