`timescale 1ns / 1fs

module ctrl_bench;

    localparam int MAX_PAIRS = 160;
    localparam int TT = 0, SS = 1, FF = 2;
    localparam real SLOW = 1000.0 / 95.0, FAST = 1000.0 / 105.0;     // clock periods in ns

    // CLOCK
    real period = 10.0;
    logic clk = 1'b0;
    always #(period / 2.0) clk = ~clk;

    // CONTROLLER
    logic rst_n = 1'b0, start = 1'b0, abort = 1'b0;
    logic [5:0] n_pairs = 6'd16;
    logic [15:0] trim_a = 16'd0, trim_b = 16'd0;
    logic phase_in, type_in;
    logic en, busy, done, valid, error;
    logic [15:0] x, mu, reading;

    rumble_flip_ctrl dut (
        .clk, .rst_n, .start, .abort, .n_pairs, .trim_a, .trim_b,
        .phase(phase_in), .type_be(type_in),
        .en, .busy, .done, .valid, .error, .x, .mu, .reading
    );

    // SENSOR MODELS
    // Only the selected corner sees EN. The bench can take PHASE and TYPE over with
    // its own levels or waveform.
    int corner = TT;
    real start_delay = 0.0;
    real temperature = 27.0;
    logic phase_tt, type_tt, phase_ss, type_ss, phase_ff, type_ff;
    logic bench_phase = 1'b0, bench_type = 1'b0;
    bit phase_from_bench = 1'b0, type_from_bench = 1'b0;

    rumble_flip_model #(.PARAMETERS("tests/cases/model_tt.txt")) model_tt (
        .en(en && corner == TT), .phase(phase_tt), .type_be(type_tt));
    rumble_flip_model #(.PARAMETERS("tests/cases/model_ss.txt")) model_ss (
        .en(en && corner == SS), .phase(phase_ss), .type_be(type_ss));
    rumble_flip_model #(.PARAMETERS("tests/cases/model_ff.txt")) model_ff (
        .en(en && corner == FF), .phase(phase_ff), .type_be(type_ff));

    wire model_phase = corner == TT ? phase_tt : corner == SS ? phase_ss : phase_ff;
    wire model_type = corner == TT ? type_tt : corner == SS ? type_ss : type_ff;
    assign phase_in = phase_from_bench ? bench_phase : model_phase;
    assign type_in = type_from_bench ? bench_type : model_type;

    function automatic real pair_ns(input bit be);
        case (corner)
            TT: return model_tt.pair_time(be) * 1e9;
            SS: return model_ss.pair_time(be) * 1e9;
            default: return model_ff.pair_time(be) * 1e9;
        endcase
    endfunction

    // A pair's time in a chop state, with the planted offset.
    function automatic real chop_pair_ns(input bit be, input bit chop_state);
        case (corner)
            TT: return model_tt.chop_pair_time(be, chop_state) * 1e9;
            SS: return model_ss.chop_pair_time(be, chop_state) * 1e9;
            default: return model_ff.chop_pair_time(be, chop_state) * 1e9;
        endcase
    endfunction

    wire [3:0] model_state = corner == TT ? model_tt.state : corner == SS ? model_ss.state : model_ff.state;

    // Plants Vos/dVbe in every corner's model, with the sign of the chop state.
    task automatic plant_offset(input real relative);
        model_tt.chop_offset = relative;
        model_ss.chop_offset = relative;
        model_ff.chop_offset = relative;
    endtask

    function automatic real down_ns(input bit be);
        case (corner)
            TT: return model_tt.down_time(be) * 1e9;
            SS: return model_ss.down_time(be) * 1e9;
            default: return model_ff.down_time(be) * 1e9;
        endcase
    endfunction

    task automatic set_conditions(input int corner_index, input real celsius, input real clock_ns,
                                  input real delay_ns);
        corner = corner_index;
        temperature = celsius;
        start_delay = delay_ns;
        model_tt.temperature = celsius;
        model_ss.temperature = celsius;
        model_ff.temperature = celsius;
        model_tt.start_delay = delay_ns;
        model_ss.start_delay = delay_ns;
        model_ff.start_delay = delay_ns;
        period = clock_ns;
        @(negedge clk);
        @(negedge clk);
    endtask

    // MONITOR
    // Records the controller's PHASE input while EN is high: the rising and the falling
    // clock edge counts at every fall, and TYPE at every rise. The clock starts with a
    // rising edge, so falling edge n comes after rising edge n. A PHASE edge in the same
    // time step as a clock edge can land on either side of it, and is counted as
    // ambiguous.
    longint clock_count = 0, falling_count = 0;
    real last_clock_time = -1.0, last_falling_time = -1.0, last_edge_time = -2.0;
    longint fall_clock [MAX_PAIRS + 1];
    longint fall_falling [MAX_PAIRS + 1];
    bit pair_be [MAX_PAIRS + 2];
    bit pair_chop [MAX_PAIRS + 2];      // chop state of each pair, the model's when it drives PHASE
    int pair_state [MAX_PAIRS + 2];
    int falls, ambiguous, en_rises, done_cycles;
    int chop_checks, chop_errors, model_state_errors;
    longint en_rise_clock, en_fall_clock, done_clock;

    always @(posedge clk) begin
        clock_count++;
        last_clock_time = $realtime;
        if (en && $realtime == last_edge_time) ambiguous++;
    end

    always @(negedge clk) begin
        falling_count++;
        last_falling_time = $realtime;
        if (en && $realtime == last_edge_time) ambiguous++;
    end

    // The macro's state in pair k >= 2 is floor((k - 1)/2) mod 16. The model's state
    // is taken, and checked against it, when the model drives PHASE; bench pairs take
    // the sequence itself.
    always @(posedge phase_in) if (en) begin
        last_edge_time = $realtime;
        if ($realtime == last_clock_time || $realtime == last_falling_time) ambiguous++;
        if (falls <= MAX_PAIRS) begin
            pair_be[falls + 1] = type_in;
            pair_state[falls + 1] = phase_from_bench ? (falls / 2) % 16 : int'(model_state);
            pair_chop[falls + 1] = pair_state[falls + 1] >= 1 && pair_state[falls + 1] <= 8;
            if (!phase_from_bench && model_state != (falls / 2) % 16) begin
                model_state_errors++;
                fail($sformatf("model in state %0d in pair %0d, expected %0d", model_state, falls + 1,
                               (falls / 2) % 16));
            end
        end
    end

    always @(negedge phase_in) if (en) begin
        last_edge_time = $realtime;
        if ($realtime == last_clock_time || $realtime == last_falling_time) ambiguous++;
        falls++;
        if (falls <= MAX_PAIRS) begin
            fall_clock[falls] = clock_count;
            fall_falling[falls] = falling_count;
        end
    end

    // The rising edge on which the later of the two timers sees PHASE fall k: the
    // rising-edge synchroniser shows it two rising edges after it, and the
    // falling-edge synchroniser two falling edges after it, then on the next rising
    // edge.
    function automatic longint seen_clock(input int k);
        longint rising_seen, falling_seen;
        rising_seen = fall_clock[k] + 2;
        falling_seen = fall_falling[k] + 3;
        return rising_seen > falling_seen ? rising_seen : falling_seen;
    endfunction

    always @(posedge en) begin
        en_rises++;
        en_rise_clock = clock_count;
    end

    always @(negedge en) en_fall_clock = clock_count;

    always @(negedge clk) if (done) begin
        done_cycles++;
        done_clock = clock_count;
    end

    // CHOP VIEW
    // On the clock that adds a pair, each timer's chop state must be the macro's state
    // of that pair, pair k = passed + 2. The visits of each type to each state are
    // counted on timer 0. This runs through every conversion, aborted ones included.
    int visits [2][16];                 // [type][state], timer 0

    always @(posedge clk) if (rst_n) begin
        for (int s = 0; s < 2; s++)
            if (dut.ended[s] && dut.adds[s]) begin
                int k;
                k = int'(dut.passed[s]) + 2;
                chop_checks++;
                if (k > falls || k > MAX_PAIRS) begin
                    chop_errors++;
                    fail($sformatf("timer %0d adds pair %0d after %0d PHASE falls", s, k, falls));
                end else begin
                    if (dut.chop[s] !== pair_chop[k]) begin
                        chop_errors++;
                        fail($sformatf("timer %0d adds pair %0d in chop %b, the macro's state is %0d",
                                       s, k, dut.chop[s], pair_state[k]));
                    end
                    if (dut.pair_be[s] !== pair_be[k]) begin
                        chop_errors++;
                        fail($sformatf("timer %0d adds pair %0d as type %b", s, k, dut.pair_be[s]));
                    end
                    if (s == 0) visits[pair_be[k]][pair_state[k]]++;
                end
            end
    end

    task automatic clear_monitor();
        falls = 0;
        ambiguous = 0;
        en_rises = 0;
        done_cycles = 0;
        en_fall_clock = -1;
        done_clock = -1;
        chop_checks = 0;
        foreach (visits[t, k]) visits[t][k] = 0;
    endtask

    // FAILURES
    int failures = 0;
    string label;

    function automatic real abs(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s: %s", label, message);
    endtask

    // STIMULUS
    task automatic launch();
        @(negedge clk);
        clear_monitor();
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        if (!en || !busy) fail("EN and busy not high on the clock after start");
    endtask

    task automatic wait_done(input real limit_ns, output bit seen);
        int limit;
        limit = int'(limit_ns / period) + 200;
        seen = 1'b0;
        for (int i = 0; i < limit && !seen; i++) begin
            @(negedge clk);
            if (done) seen = 1'b1;
        end
        if (!seen) fail($sformatf("no done within %0d clocks", limit));
    endtask

    function automatic real conversion_ns(input int n);
        real longest;
        longest = pair_ns(1'b1) > pair_ns(1'b0) ? pair_ns(1'b1) : pair_ns(1'b0);
        return (2 * n + 6) * longest + 20000.0;
    endfunction

    // n_pairs rounded up to a whole cycle of 16 states, 0 read as 64.
    function automatic int pairs_of(input logic [5:0] field);
        int n;
        n = field == 6'd0 ? 64 : int'(field);
        return (n + 15) / 16 * 16;
    endfunction

    // The flags after done, one done cycle, and EN seen to rise once.
    task automatic check_end(input bit expect_valid, input bit expect_error);
        if (valid !== expect_valid) fail($sformatf("valid %b, expected %b", valid, expect_valid));
        if (error !== expect_error) fail($sformatf("error %b, expected %b", error, expect_error));
        if (en !== 1'b0) fail("EN high at done");
        if (busy !== 1'b0) fail("busy high at done");
        repeat (3) @(negedge clk);
        if (done_cycles != 1) fail($sformatf("done high for %0d clocks", done_cycles));
        if (en_rises != 1) fail($sformatf("EN rose %0d times", en_rises));
        if (en !== 1'b0 || busy !== 1'b0) fail("EN or busy high after done");
    endtask

    // EXPECTED VALUES
    // The sums that the controller must form from the recorded pairs, in half periods,
    // for each type and chop state: each pair counts the rising and the falling clock
    // edges between its two PHASE falls. The synchroniser delays are the same at both
    // ends of a pair and cancel.
    task automatic recorded_sums(input int n, output longint be0, output longint be1, output longint ptat0,
                                 output longint ptat1);
        int count_be, count_ptat;
        longint count;
        be0 = 0;
        be1 = 0;
        ptat0 = 0;
        ptat1 = 0;
        count_be = 0;
        count_ptat = 0;
        for (int k = 2; k <= falls && k <= MAX_PAIRS; k++) begin
            count = fall_clock[k] - fall_clock[k - 1] + fall_falling[k] - fall_falling[k - 1];
            if (pair_be[k]) begin
                if (count_be < n && pair_chop[k]) be1 += count;
                if (count_be < n && !pair_chop[k]) be0 += count;
                if (count_be < n) count_be++;
            end else begin
                if (count_ptat < n && pair_chop[k]) ptat1 += count;
                if (count_ptat < n && !pair_chop[k]) ptat0 += count;
                if (count_ptat < n) count_ptat++;
            end
        end
    endtask

    // x and mu from the chop states' sums, rounded half up and saturated as the
    // controller does: X = 8 B0 B1/S and mu = ALPHA S/(2048 B0 B1 + ALPHA S) with
    // S = P0 B1 + P1 B0. The quotient q carries one bit below the LSB.
    function automatic longint rounded_of(input logic [127:0] q);
        if (q >= 128'd131072) return 65535;
        if ((q >> 1) + q[0] >= 128'd65536) return 65535;
        return longint'((q >> 1) + q[0]);
    endfunction

    task automatic combined(input longint be0, input longint be1, input longint ptat0, input longint ptat1,
                            output longint x_value, output longint mu_value);
        logic [127:0] m1, s_sum, alpha;
        alpha = dut.ALPHA;
        m1 = 128'(be0) * 128'(be1);
        s_sum = 128'(ptat0) * 128'(be1) + 128'(ptat1) * 128'(be0);
        x_value = rounded_of((m1 << 15) / s_sum);
        mu_value = rounded_of(((alpha * s_sum) << 17) / ((m1 << 11) + alpha * s_sum));
    endtask

    function automatic longint reading_of(input longint a, input longint mu_value, input longint b);
        longint sum;
        sum = ((a * mu_value + 32768) >>> 16) + b;
        if (sum > 32767) sum = 32767;
        if (sum < -32768) sum = -32768;
        return sum;
    endfunction

    // Integer results from the recorded counts, exact unless a PHASE edge was
    // ambiguous.
    task automatic check_exact(input int n);
        longint be0, be1, ptat0, ptat1, x_expected, mu_expected, reading_expected;
        recorded_sums(n, be0, be1, ptat0, ptat1);
        if (ptat0 == 0 || ptat1 == 0 || be0 == 0 || be1 == 0) begin
            fail("no pair of a type and chop state recorded");
            return;
        end
        combined(be0, be1, ptat0, ptat1, x_expected, mu_expected);
        reading_expected = reading_of(trim_a, mu, $signed(trim_b));
        if ($signed(reading) != reading_expected)
            fail($sformatf("reading %0d is not A*mu + B from mu %0d (%0d)", $signed(reading), mu,
                           reading_expected));
        if ($test$plusargs("verbose"))
            $display("%s: x %0d (%0d), mu %0d (%0d), reading %0d, B %0d %0d, P %0d %0d, ambiguous %0d",
                     label, x, x_expected, mu, mu_expected, $signed(reading), be0, be1, ptat0, ptat1, ambiguous);
        if (ambiguous > 0) return;
        if (x != x_expected)
            fail($sformatf("x %0d, expected %0d from B %0d %0d, P %0d %0d", x, x_expected, be0, be1, ptat0, ptat1));
        if (mu != mu_expected)
            fail($sformatf("mu %0d, expected %0d from B %0d %0d, P %0d %0d", mu, mu_expected, be0, be1, ptat0, ptat1));
    endtask

    // Bounds in real arithmetic from the model's pair durations. A pair's count from
    // both timers is the number of clock edges of either direction between its two
    // PHASE falls, so it lies within half a period of its duration. At a coherent
    // clock these errors do not average, so X lies within
    // 4(T_be -+ T_clk/2)/(T_ptat +- T_clk/2). Each format adds half an LSB of rounding.
    //
    // With a planted offset each chop state s has its own pair times and bounds, and
    // X is their harmonic mean, which rises with each: X lies between the harmonic
    // means of the two states' lower and upper bounds.
    function automatic real harmonic(input real a, input real b);
        return 2.0 / (1.0 / a + 1.0 / b);
    endfunction

    task automatic check_bounds();
        real t_be [2], t_ptat [2], x_exact, x_low, x_high, alpha, mu_exact, mu_low, mu_high;
        real a, b, reading_low, reading_high;
        for (int c = 0; c < 2; c++) begin
            t_be[c] = chop_pair_ns(1'b1, c);
            t_ptat[c] = chop_pair_ns(1'b0, c);
        end
        alpha = dut.ALPHA / 256.0;
        x_exact = harmonic(4.0 * t_be[0] / t_ptat[0], 4.0 * t_be[1] / t_ptat[1]);
        x_low = harmonic(4.0 * (t_be[0] - period / 2.0) / (t_ptat[0] + period / 2.0),
                         4.0 * (t_be[1] - period / 2.0) / (t_ptat[1] + period / 2.0));
        x_high = harmonic(4.0 * (t_be[0] + period / 2.0) / (t_ptat[0] - period / 2.0),
                          4.0 * (t_be[1] + period / 2.0) / (t_ptat[1] - period / 2.0));
        if ($test$plusargs("verbose"))
            $display("%s: X %.5f in %.5f to %.5f, exact %.5f", label, x / 2048.0, x_low, x_high, x_exact);
        if (x < 2048.0 * x_low - 0.5 || x > 2048.0 * x_high + 0.5)
            fail($sformatf("x %.5f outside %.5f to %.5f (exact %.5f)", x / 2048.0, x_low, x_high, x_exact));

        mu_exact = alpha / (x_exact + alpha);
        mu_low = alpha / (x_high + alpha);
        mu_high = alpha / (x_low + alpha);
        if (mu < 65536.0 * mu_low - 0.5 || mu > 65536.0 * mu_high + 0.5)
            fail($sformatf("mu %.6f outside %.6f to %.6f (exact %.6f)", mu / 65536.0, mu_low, mu_high, mu_exact));

        a = trim_a;
        b = $signed(trim_b);
        reading_low = a * (mu_low - 0.5 / 65536.0) - 0.5 + b;
        reading_high = a * (mu_high + 0.5 / 65536.0) + 0.5 + b;
        if (reading_low > 32767.0) reading_low = 32767.0;
        if (reading_high > 32767.0) reading_high = 32767.0;
        if ($signed(reading) < reading_low || $signed(reading) > reading_high)
            fail($sformatf("reading %.4f C outside %.4f to %.4f C (exact %.4f C)", $signed(reading) / 64.0,
                           reading_low / 64.0, reading_high / 64.0, (a * mu_exact + b) / 64.0));
    endtask

    // Each counted pair's chop state checked on both timers, and each type in each of
    // the 16 states n/16 times.
    task automatic check_visits(input int n);
        if (chop_checks != 4 * n)
            fail($sformatf("chop state checked on %0d pairs, expected %0d", chop_checks, 4 * n));
        for (int t = 0; t < 2; t++)
            for (int k = 0; k < 16; k++)
                if (visits[t][k] != n / 16)
                    fail($sformatf("%s pairs in state %0d %0d times, expected %0d", t ? "Vbe" : "PTAT", k,
                                   visits[t][k], n / 16));
    endtask

    // CONVERSIONS
    // Clocks from EN falling to done, 144: merge 1, B0 + B1 1, two multiplier passes
    // of 21, the scaling pass 42, two divisions of 20, the trim product 17, finish 1.
    localparam int DONE_CLOCKS = 150;

    task automatic normal_end(input int n, input bit from_model);
        bit seen;
        wait_done(from_model ? conversion_ns(n) : 2.0e6, seen);
        if (!seen) return;
        // The later timer's last pair end is registered, added and judged before EN falls.
        if (falls != 2 * n + 1) fail($sformatf("EN high for %0d PHASE falls, expected %0d", falls, 2 * n + 1));
        else if (en_fall_clock - seen_clock(falls) < 3 - ambiguous || en_fall_clock - seen_clock(falls) > 3 + ambiguous)
            fail($sformatf("EN fell %0d clocks after the last pair was seen, expected 3",
                           en_fall_clock - seen_clock(falls)));
        if ($test$plusargs("verbose"))
            $display("%s: done %0d clocks after EN fell", label, done_clock - en_fall_clock);
        if (done_clock - en_fall_clock > DONE_CLOCKS)
            fail($sformatf("done %0d clocks after EN fell", done_clock - en_fall_clock));
        if (from_model) check_bounds();
        check_exact(n);
        check_visits(n);
        check_end(1'b1, 1'b0);
    endtask

    task automatic convert(input int corner_index, input real celsius, input real clock_ns,
                           input real delay_ns, input logic [5:0] field);
        set_conditions(corner_index, celsius, clock_ns, delay_ns);
        n_pairs = field;
        label = $sformatf("%s %0.0f C, %0.1f MHz, delay %0.2f ns, n_pairs %0d",
                          corner_index == TT ? "tt" : corner_index == SS ? "ss" : "ff",
                          celsius, 1000.0 / clock_ns, delay_ns, field);
        launch();
        normal_end(pairs_of(field), 1'b1);
    endtask

    // Waits for the model's PHASE rise that opens the D phase of the given pair.
    task automatic wait_rise(input int pair);
        while (falls < pair - 1 || model_phase !== 1'b1) @(posedge clk);
    endtask

    // Bench PHASE and TYPE: pairs of the sensor's order with given U and D lengths in
    // clocks, driven a quarter period after the rising clock edge, away from both edges.
    task automatic clocks_after(input int count);
        repeat (count) @(posedge clk);
        #(period / 4.0);
    endtask

    task automatic bench_pairs(input int pairs, input int be_half, input int ptat_half);
        bench_phase = 1'b0;
        bench_type = 1'b0;
        clocks_after(50);
        for (int pair = 1; pair <= pairs && en; pair++) begin
            bit be;
            be = pair >= 3 && pair % 2 == 1;
            clocks_after(be ? be_half : ptat_half);
            bench_phase = 1'b1;
            clocks_after(be ? be_half : ptat_half);
            bench_phase = 1'b0;
            bench_type = pair + 1 >= 3 && (pair + 1) % 2 == 1;
        end
    endtask

    // TEST CASES
    real delays [6] = '{0.0, 1.37, 2.71, 4.06, 5.42, 6.78};
    real temperatures [5] = '{-40.0, 0.0, 27.0, 85.0, 125.0};

    initial begin
        int step;
        bit seen, found;
        real t_end, cycle;

        clear_monitor();
        trim_a = 16'd42432;               // 663.0 C
        trim_b = -16'sd18880;             // -295.0 C
        #23.1 rst_n = 1'b1;

        // Corners, temperatures and the three clocks at n_pairs 16
        step = 0;
        for (int c = TT; c <= FF; c++)
            foreach (temperatures[t]) begin
                convert(c, temperatures[t], 10.0, delays[step % 6], 6'd16);
                convert(c, temperatures[t], FAST, delays[(step + 3) % 6], 6'd16);
                convert(c, temperatures[t], SLOW, delays[(step + 5) % 6], 6'd16);
                step++;
            end

        // n_pairs 1 and 64 (field 0), odd counts
        foreach (delays[d]) convert(TT, 27.0, 10.0, delays[d], 6'd1);
        convert(TT, -40.0, FAST, 3.3, 6'd1);
        convert(SS, 125.0, 10.0, 7.1, 6'd1);
        convert(FF, 125.0, SLOW, 2.2, 6'd1);
        convert(TT, 27.0, 10.0, 4.4, 6'd0);
        convert(SS, -40.0, FAST, 1.9, 6'd0);
        convert(FF, 85.0, SLOW, 6.1, 6'd63);
        convert(TT, 100.0, 10.0, 0.3, 6'd5);
        convert(TT, 27.0, 10.0, 1.1, 6'd17);
        convert(FF, -40.0, SLOW, 2.3, 6'd33);

        // n_pairs rounded up to a whole cycle for every field, read on the clock after
        // start, then aborted
        set_conditions(TT, 27.0, 10.0, 0.0);
        for (int field = 0; field < 64; field++) begin
            label = $sformatf("n_pairs %0d rounded", field);
            n_pairs = field;
            launch();
            if (dut.pairs !== pairs_of(field))
                fail($sformatf("%0d pairs of each type, expected %0d", dut.pairs, pairs_of(field)));
            repeat (field % 7) @(negedge clk);
            abort = 1'b1;
            @(negedge clk);
            abort = 1'b0;
            check_end(1'b0, 1'b0);
        end

        // A planted op-amp offset of 4.4 mV in dVbe = (kT/q) ln 7, with the sign of the
        // chop state. Dividing summed times would keep (Vos/dVbe)**2 (0.8 % of X at 27 C,
        // 140 to 300 LSB over the range, checked to be at least 50); the harmonic mean of
        // the chop states' X cancels it to within 2 LSB (the model's additive terms and
        // t_d do not scale with the offset and leave about 1 LSB at -40 C). The
        // controller's x and mu follow the formula exactly (check_exact) and the
        // combined X within the clock bounds (check_bounds).
        foreach (temperatures[t]) begin
            real relative, x_nominal, x_summed, x_chopped, t_be [2], t_ptat [2];
            relative = 4.4e-3 / (8.617333e-5 * (temperatures[t] + 273.15) * $ln(7.0));
            plant_offset(relative);
            for (int c = TT; c <= FF; c++) begin
                set_conditions(c, temperatures[t], 10.0, 0.0);
                for (int k = 0; k < 2; k++) begin
                    t_be[k] = chop_pair_ns(1'b1, k);
                    t_ptat[k] = chop_pair_ns(1'b0, k);
                end
                x_nominal = 4.0 * pair_ns(1'b1) / pair_ns(1'b0);
                x_summed = 4.0 * (t_be[0] + t_be[1]) / (t_ptat[0] + t_ptat[1]);
                x_chopped = harmonic(4.0 * t_be[0] / t_ptat[0], 4.0 * t_be[1] / t_ptat[1]);
                label = $sformatf("offset %.4f at %0.0f C", relative, temperatures[t]);
                if ($test$plusargs("verbose"))
                    $display("%s: X %.6f offset-free, %.6f combined, %.6f summed", label, x_nominal, x_chopped,
                             x_summed);
                if (abs(x_chopped - x_nominal) * 2048.0 > 2.0)
                    fail($sformatf("combined X %.6f is %.2f LSB from the offset-free %.6f", x_chopped,
                                   (x_chopped - x_nominal) * 2048.0, x_nominal));
                if (abs(x_summed - x_nominal) * 2048.0 < 50.0)
                    fail($sformatf("the planted offset moves a summed X by only %.2f LSB",
                                   (x_summed - x_nominal) * 2048.0));
            end
            convert(TT, temperatures[t], 10.0, delays[t], 6'd16);
            convert(SS, temperatures[t], FAST, delays[t + 1], 6'd32);
            convert(FF, temperatures[t], SLOW, 0.5 * delays[t], 6'd0);
        end
        plant_offset(0.0);

        // Clocks whose period divides T_be + T_ptat, where errors do not average
        set_conditions(TT, 27.0, 10.0, 0.0);
        cycle = pair_ns(1'b1) + pair_ns(1'b0);
        for (int d = 0; d < 4; d++) convert(TT, 27.0, cycle / $rtoi(cycle / 10.0 + 0.5), 2.5 * d + 0.37, 6'd16);
        set_conditions(FF, 125.0, FAST, 0.0);
        cycle = pair_ns(1'b1) + pair_ns(1'b0);
        convert(FF, 125.0, cycle / $rtoi(cycle / FAST), 5.55, 6'd16);
        convert(FF, 125.0, cycle / $rtoi(cycle / FAST), 5.55, 6'd1);
        set_conditions(SS, -40.0, SLOW, 0.0);
        cycle = pair_ns(1'b1) + pair_ns(1'b0);
        convert(SS, -40.0, cycle / ($rtoi(cycle / SLOW) + 1), 3.1, 6'd16);

        // Trims: negative, positive, saturated, zero A with the most negative B
        trim_a = 16'd42432;
        trim_b = -16'sd18880;
        convert(TT, -40.0, 10.0, 1.0, 6'd4);
        if ($signed(reading) >= 0) fail("reading not negative at -40 C");
        convert(TT, 85.0, 10.0, 1.0, 6'd4);
        if ($signed(reading) <= 0) fail("reading not positive at 85 C");
        trim_a = 16'hffff;
        trim_b = 16'h7fff;
        convert(TT, 27.0, 10.0, 1.0, 6'd4);
        if (reading !== 16'h7fff) fail($sformatf("reading %h not saturated", reading));
        trim_a = 16'h0000;
        trim_b = 16'h8000;
        convert(SS, 27.0, 10.0, 1.0, 6'd4);
        if (reading !== 16'h8000) fail($sformatf("reading %h, expected 8000", reading));
        trim_a = 16'd42432;
        trim_b = -16'sd18880;

        // Start while busy, in the run and in the arithmetic, then held high
        set_conditions(TT, 27.0, 10.0, 2.0);
        label = "start while busy";
        n_pairs = 6'd4;
        launch();
        wait_rise(4);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        @(negedge en);
        repeat (20) @(negedge clk);
        start = 1'b1;
        normal_end(pairs_of(4), 1'b1);
        repeat (50) @(negedge clk);
        if (en || busy) fail("a start level held high started a conversion");
        start = 1'b0;

        // Abort in the U phase of pair 5, then a conversion after it
        label = "abort mid-pair";
        n_pairs = 6'd16;
        launch();
        while (falls < 4) @(negedge clk);
        repeat (100) @(negedge clk);
        abort = 1'b1;
        @(negedge clk);
        abort = 1'b0;
        if (en !== 1'b0) fail("EN high on the clock after abort");
        if (done !== 1'b1) fail("no done on the clock after abort");
        check_end(1'b0, 1'b0);
        convert(TT, 27.0, 10.0, 2.0, 6'd16);

        // Abort while idle does nothing
        label = "abort idle";
        clear_monitor();
        @(negedge clk) abort = 1'b1;
        @(negedge clk) abort = 1'b0;
        repeat (5) @(negedge clk);
        if (done_cycles != 0 || en || busy) fail("abort while idle acted");

        // Abort in the arithmetic
        label = "abort after EN";
        launch();
        @(negedge en);
        repeat (30) @(negedge clk);
        abort = 1'b1;
        @(negedge clk);
        abort = 1'b0;
        if (done !== 1'b1) fail("no done on the clock after abort");
        check_end(1'b0, 1'b0);

        // Abort near the end of the D phase of pair 6 and start again on the next
        // clock. The model's phase ends between the two EN edges, while the
        // synchroniser still holds PHASE high.
        set_conditions(SS, 0.0, 10.0, 3.7);
        label = "abort and restart";
        n_pairs = 6'd16;
        launch();
        wait_rise(6);
        t_end = last_edge_time + down_ns(1'b0);
        found = 1'b0;
        while (!found && $realtime < t_end) begin
            @(posedge clk);
            found = $realtime + period < t_end - 0.2 && $realtime + 2.0 * period > t_end + 0.2;
        end
        if (!found) fail("no clock edge pair around the end of the D phase");
        @(negedge clk);
        abort = 1'b1;
        @(negedge clk);
        abort = 1'b0;
        if (en !== 1'b0 || done !== 1'b1 || valid !== 1'b0 || error !== 1'b0)
            fail("EN, done, valid or error wrong on the clock after abort");
        if (phase_in !== 1'b0 || dut.phase_sync[1] !== 1'b1)
            fail("restart does not meet PHASE still high in the synchroniser");
        clear_monitor();
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        if ($realtime < t_end) fail("restart before the model's phase ended");
        label = "restart after abort";
        normal_end(16, 1'b1);

        // Reset in the middle of pair 3, then a conversion after it
        set_conditions(FF, 100.0, FAST, 0.8);
        label = "reset mid-conversion";
        launch();
        wait_rise(3);
        repeat (40) @(negedge clk);
        #1.3 rst_n = 1'b0;
        #0.01;
        if (en !== 1'b0) fail("EN high just after reset");
        if ({busy, done, valid, error} !== 4'b0 || x !== 16'd0 || mu !== 16'd0 || reading !== 16'd0)
            fail("outputs not cleared by reset");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        convert(FF, 100.0, FAST, 0.8, 6'd16);

        // PHASE stuck low and high: timeout after 8192 clocks with no edge
        for (int level = 0; level < 2; level++) begin
            set_conditions(TT, 27.0, FAST, 0.0);
            label = $sformatf("PHASE stuck at %0d", level);
            phase_from_bench = 1'b1;
            bench_phase = level;
            n_pairs = 6'd16;
            launch();
            wait_done(100000.0, seen);
            if (seen) begin
                if (en_fall_clock - en_rise_clock < 8192 || en_fall_clock - en_rise_clock > 8196)
                    fail($sformatf("EN high for %0d clocks", en_fall_clock - en_rise_clock));
                check_end(1'b0, 1'b1);
            end
            phase_from_bench = 1'b0;
            bench_phase = 1'b0;
        end

        // PHASE stops after pair 5
        set_conditions(SS, -40.0, 10.0, 0.0);
        label = "PHASE stops";
        launch();
        while (falls < 5) @(negedge clk);
        phase_from_bench = 1'b1;
        bench_phase = 1'b0;
        wait_done(150000.0, seen);
        if (seen) begin
            if (en_fall_clock - fall_clock[5] < 8192 || en_fall_clock - fall_clock[5] > 8196)
                fail($sformatf("EN fell %0d clocks after the last edge", en_fall_clock - fall_clock[5]));
            check_end(1'b0, 1'b1);
        end
        phase_from_bench = 1'b0;

        // TYPE stuck: the pair budget of 2 n_pairs + 4 after pair 1 runs out
        for (int level = 0; level < 2; level++) begin
            set_conditions(TT, 27.0, 10.0, 0.0);
            label = $sformatf("TYPE stuck at %0d", level);
            type_from_bench = 1'b1;
            bench_type = level;
            n_pairs = level ? 6'd16 : 6'd1;
            launch();
            wait_done(conversion_ns(pairs_of(n_pairs) + 4), seen);
            if (seen) begin
                if (falls != 2 * pairs_of(n_pairs) + 5)
                    fail($sformatf("EN high for %0d PHASE falls, expected %0d", falls, 2 * pairs_of(n_pairs) + 5));
                else if (en_fall_clock - fall_clock[falls] > 5)
                    fail($sformatf("EN fell %0d clocks after the last pair", en_fall_clock - fall_clock[falls]));
                check_end(1'b0, 1'b1);
            end
            type_from_bench = 1'b0;
        end

        // Bench pairs: X of 40 saturates, the rest is exact
        set_conditions(TT, 27.0, 10.0, 0.0);
        label = "X saturated";
        phase_from_bench = 1'b1;
        type_from_bench = 1'b1;
        n_pairs = 6'd1;
        launch();
        bench_pairs(2 * pairs_of(1) + 1, 200, 20);
        normal_end(pairs_of(1), 1'b0);
        if (x !== 16'hffff) fail($sformatf("x %h not saturated", x));

        // Bench pairs at the longest that the timeout allows: each chop state's sum
        // holds 32 Vbe pairs of 16384 clocks and passes 2**19 - 1 on its last one, pair
        // 113 for chop 1 (states 1 to 8, 17 to 24, 33 to 40 and 49 to 56), so the
        // conversion ends at pair 113
        set_conditions(TT, 27.0, FAST, 0.0);
        label = "accumulator overflow";
        n_pairs = 6'd0;
        launch();
        fork
            bench_pairs(129, 8192, 100);
            wait_done(130.0 * 16384.0 * FAST, seen);
        join
        if (seen) begin
            if (falls != 113) fail($sformatf("EN high for %0d PHASE falls, expected 113", falls));
            check_end(1'b0, 1'b1);
        end
        phase_from_bench = 1'b0;
        type_from_bench = 1'b0;

        $display("chop_errors = %0d, model_state_errors = %0d", chop_errors, model_state_errors);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #50_000_000;
        $display("FAIL bench: watchdog at 50 ms of simulated time");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
