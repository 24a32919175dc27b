// Conversion controller of the rumble-flip temperature sensor.
module rumble_flip_ctrl #(
    parameter int ALPHA = 3200          // 256 * alpha, 1 to 65535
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
    // cancelled, which narrows the divider (26 bits for ALPHA = 3200 against 33).
    function automatic int twos(input int value);
        int count;
        count = 0;
        while (count < 10 && value % 2 == 0) begin
            value = value / 2;
            count++;
        end
        return count;
    endfunction

    localparam int COUNT_BITS = 20;
    localparam int TICK_BITS = 15;
    localparam int QUIET_BITS = 13;     // timeout after 2**13 clocks with no edge
    localparam int ALPHA_SHIFT = twos(ALPHA);
    localparam int ALPHA_ODD = ALPHA >> ALPHA_SHIFT;
    localparam int BE_SHIFT = 10 - ALPHA_SHIFT;
    localparam int SCALED_BITS = COUNT_BITS + $clog2(ALPHA_ODD + 1);
    localparam int DIVISOR_BITS = (SCALED_BITS > COUNT_BITS + BE_SHIFT ? SCALED_BITS : COUNT_BITS + BE_SHIFT) + 1;
    localparam int PRODUCT_BITS = COUNT_BITS + 16;
    localparam int WIDE = 40;           // widest sum, DIVISOR_BITS + 2 at most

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

    typedef enum logic [2:0] {IDLE, RUN, SCALE, DIVIDE, PRODUCT, FINISH} state_t;

    state_t state;
    logic [1:0] phase_sync, type_sync;
    logic phase_last, start_last;
    logic [6:0] pairs;                  // n_pairs, 0 read as 64
    logic [6:0] count_be, count_ptat;
    logic [7:0] passed;                 // pairs ended after pair 1
    logic [COUNT_BITS-1:0] sum_be, sum_ptat;
    logic [TICK_BITS-1:0] ticks, pair_ticks;
    logic [QUIET_BITS-1:0] quiet;
    logic risen, counting, tag_be, ended, pair_be;
    logic [4:0] step;
    logic dividing_x;
    logic [PRODUCT_BITS-1:0] product;
    logic [DIVISOR_BITS-1:0] divisor, remainder;
    logic [17:0] quotient;              // saturation, 16 bits and the rounding bit

    // EDGES
    wire phase_rise = phase_sync[1] & ~phase_last;
    wire phase_fall = ~phase_sync[1] & phase_last;
    wire phase_edge = phase_rise | phase_fall;
    wire start_rise = start & ~start_last;

    // PAIR END
    wire room_be = count_be != pairs;
    wire room_ptat = count_ptat != pairs;
    wire adds = pair_be ? room_be : room_ptat;
    wire [WIDE:0] total_word = add(WIDE'(pair_be ? sum_be : sum_ptat), WIDE'(pair_ticks), 1'b0);
    wire [COUNT_BITS:0] total = total_word[COUNT_BITS:0];
    wire overflow = adds & total[COUNT_BITS];
    wire filled_be = pair_be && room_be ? count_be + 7'd1 == pairs : !room_be;
    wire filled_ptat = !pair_be && room_ptat ? count_ptat + 7'd1 == pairs : !room_ptat;
    wire complete = filled_be & filled_ptat;
    wire over_budget = {1'b0, passed} + 9'd1 == {1'b0, pairs, 1'b0} + 9'd4;

    // SHIFT AND ADD
    // The product register holds the partial sum above the multiplier bits not yet used.
    wire [COUNT_BITS-1:0] multiplicand = state == SCALE ? sum_ptat : COUNT_BITS'(trim_a);
    wire [WIDE:0] partial_word = add(WIDE'(product[PRODUCT_BITS-1:16]),
                                     product[0] ? WIDE'(multiplicand) : '0, 1'b0);
    wire [COUNT_BITS:0] partial = partial_word[COUNT_BITS:0];

    // RESTORING DIVIDER
    // The remainder is loaded with half the dividend's upper part, so the first step
    // compares the upper part with the divisor and sets the saturation bit.
    wire [DIVISOR_BITS:0] shifted = {remainder, quotient[17]};
    wire [WIDE:0] difference = add(WIDE'(shifted), ~WIDE'(divisor), 1'b1);
    wire fits = difference[WIDE];

    // One more quotient bit compares twice the remainder with the divisor, which
    // rounds exactly as adding half the divisor to the dividend.
    wire [WIDE:0] rounded_word = add(WIDE'(quotient[16:1]), '0, quotient[0]);
    wire [16:0] rounded = rounded_word[16:0];
    wire [15:0] result = quotient[17] || rounded[16] ? 16'hffff : rounded[15:0];

    wire [SCALED_BITS-1:0] scaled = product[SCALED_BITS-1:0];
    wire [WIDE:0] denominator = add(WIDE'(sum_be) << BE_SHIFT, WIDE'(scaled), 1'b0);

    // READING
    // Only the upper limit can be passed, because the product term is never negative.
    wire [WIDE:0] offset_word = add(WIDE'(product[31:16]), WIDE'({{2{trim_b[15]}}, trim_b}), 1'b0);
    wire [17:0] offset_sum = offset_word[17:0];
    wire [15:0] saturated = !offset_sum[17] && offset_sum[16:15] != 2'b00 ? 16'h7fff : offset_sum[15:0];

    // SYNCHRONISERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase_sync <= '0;
            type_sync <= '0;
            phase_last <= 1'b0;
            start_last <= 1'b1;         // a start held high through reset is no edge
        end else begin
            phase_sync <= {phase_sync[0], phase};
            type_sync <= {type_sync[0], type_be};
            phase_last <= phase_sync[1];
            start_last <= start;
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
            count_be <= '0;
            count_ptat <= '0;
            passed <= '0;
            sum_be <= '0;
            sum_ptat <= '0;
            ticks <= '0;
            quiet <= '0;
            risen <= 1'b0;
            counting <= 1'b0;
            tag_be <= 1'b0;
            ended <= 1'b0;
            pair_be <= 1'b0;
            pair_ticks <= '0;
            step <= '0;
            dividing_x <= 1'b0;
            product <= '0;
            divisor <= '0;
            remainder <= '0;
            quotient <= '0;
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
                        count_be <= '0;
                        count_ptat <= '0;
                        passed <= '0;
                        sum_be <= '0;
                        sum_ptat <= '0;
                        ticks <= '0;
                        quiet <= '0;
                        risen <= 1'b0;
                        counting <= 1'b0;
                        ended <= 1'b0;
                    end

                    RUN: begin
                        ticks <= ticks + 1'b1;
                        quiet <= quiet + 1'b1;
                        ended <= 1'b0;
                        if (phase_edge) quiet <= '0;

                        if (phase_rise) begin
                            risen <= 1'b1;
                            tag_be <= type_sync[1];
                        end

                        // Pair 1 ends at the first fall after a rise and is not counted.
                        // Waiting for a rise first ignores a PHASE level left in the
                        // synchroniser from a run that was just aborted.
                        if (phase_fall && risen && !counting) begin
                            counting <= 1'b1;
                            ticks <= 1;
                        end

                        if (phase_fall && counting) begin
                            ticks <= 1;
                            ended <= 1'b1;
                            pair_ticks <= ticks;
                            pair_be <= tag_be;
                        end

                        // A pair is added on the clock after its end, which keeps the
                        // accumulator's adder off the path from the edge detector.
                        if (ended) begin
                            passed <= passed + 1'b1;
                            if (adds && !overflow) begin
                                if (pair_be) begin
                                    sum_be <= total[COUNT_BITS-1:0];
                                    count_be <= count_be + 1'b1;
                                end else begin
                                    sum_ptat <= total[COUNT_BITS-1:0];
                                    count_ptat <= count_ptat + 1'b1;
                                end
                            end
                            if (overflow || (over_budget && !complete)) begin
                                state <= IDLE;
                                en <= 1'b0;
                                busy <= 1'b0;
                                done <= 1'b1;
                                error <= 1'b1;
                            end else if (complete) begin
                                state <= SCALE;
                                en <= 1'b0;
                                step <= '0;
                                product <= PRODUCT_BITS'(ALPHA_ODD);
                            end
                        end else if (!phase_edge && quiet == '1) begin
                            state <= IDLE;
                            en <= 1'b0;
                            busy <= 1'b0;
                            done <= 1'b1;
                            error <= 1'b1;
                        end
                    end

                    // ALPHA_ODD * N_ptat for mu
                    SCALE: begin
                        product <= {partial, product[15:1]};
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
                        if (step == 5'd0) begin
                            if (dividing_x) begin
                                divisor <= DIVISOR_BITS'(sum_ptat);
                                remainder <= DIVISOR_BITS'(sum_be[COUNT_BITS-1:4]);
                                quotient <= {sum_be[3:0], 14'b0};
                            end else begin
                                divisor <= denominator[DIVISOR_BITS-1:0];
                                remainder <= DIVISOR_BITS'(scaled[SCALED_BITS-1:1]);
                                quotient <= {scaled[0], 17'b0};
                            end
                        end else if (step != 5'd19) begin
                            quotient <= {quotient[16:0], fits};
                            remainder <= fits ? difference[DIVISOR_BITS-1:0] : shifted[DIVISOR_BITS-1:0];
                        end else if (!dividing_x) begin
                            mu <= result;
                            dividing_x <= 1'b1;
                            step <= '0;
                        end else begin
                            x <= result;
                            state <= PRODUCT;
                            step <= '0;
                            product <= {COUNT_BITS'(32768), mu};
                        end
                    end

                    // trim_a * mu with half an LSB of the reading preloaded for rounding
                    PRODUCT: begin
                        product <= {partial, product[15:1]};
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
