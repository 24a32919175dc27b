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
    int falls, ambiguous, en_rises, done_cycles;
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

    always @(posedge phase_in) if (en) begin
        last_edge_time = $realtime;
        if ($realtime == last_clock_time || $realtime == last_falling_time) ambiguous++;
        if (falls <= MAX_PAIRS) pair_be[falls + 1] = type_in;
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

    task automatic clear_monitor();
        falls = 0;
        ambiguous = 0;
        en_rises = 0;
        done_cycles = 0;
        en_fall_clock = -1;
        done_clock = -1;
    endtask

    // FAILURES
    int failures = 0;
    string label;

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

    function automatic int pairs_of(input logic [5:0] field);
        return field == 6'd0 ? 64 : int'(field);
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
    // The sums that the controller must form from the recorded pairs, in half periods:
    // each pair counts the rising and the falling clock edges between its two PHASE
    // falls. The synchroniser delays are the same at both ends of a pair and cancel.
    task automatic recorded_sums(input int n, output longint sum_be, output longint sum_ptat);
        int count_be, count_ptat;
        longint count;
        sum_be = 0;
        sum_ptat = 0;
        count_be = 0;
        count_ptat = 0;
        for (int k = 2; k <= falls && k <= MAX_PAIRS; k++) begin
            count = fall_clock[k] - fall_clock[k - 1] + fall_falling[k] - fall_falling[k - 1];
            if (pair_be[k]) begin
                if (count_be < n) sum_be += count;
                if (count_be < n) count_be++;
            end else begin
                if (count_ptat < n) sum_ptat += count;
                if (count_ptat < n) count_ptat++;
            end
        end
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
        longint sum_be, sum_ptat, alpha, x_expected, mu_expected, denominator, reading_expected;
        alpha = dut.ALPHA;
        recorded_sums(n, sum_be, sum_ptat);
        if (sum_ptat == 0 || sum_be == 0) begin
            fail("no pair of a type recorded");
            return;
        end
        x_expected = (8192 * sum_be + sum_ptat / 2) / sum_ptat;
        if (x_expected > 65535) x_expected = 65535;
        denominator = 1024 * sum_be + alpha * sum_ptat;
        mu_expected = (alpha * sum_ptat * 65536 + denominator / 2) / denominator;
        if (mu_expected > 65535) mu_expected = 65535;
        reading_expected = reading_of(trim_a, mu, $signed(trim_b));
        if ($signed(reading) != reading_expected)
            fail($sformatf("reading %0d is not A*mu + B from mu %0d (%0d)", $signed(reading), mu,
                           reading_expected));
        if ($test$plusargs("verbose"))
            $display("%s: x %0d (%0d), mu %0d (%0d), reading %0d, N_be %0d, N_ptat %0d, ambiguous %0d",
                     label, x, x_expected, mu, mu_expected, $signed(reading), sum_be, sum_ptat, ambiguous);
        if (ambiguous > 0) return;
        if (x != x_expected)
            fail($sformatf("x %0d, expected %0d from N_be %0d, N_ptat %0d", x, x_expected, sum_be, sum_ptat));
        if (mu != mu_expected)
            fail($sformatf("mu %0d, expected %0d from N_be %0d, N_ptat %0d", mu, mu_expected, sum_be, sum_ptat));
    endtask

    // Bounds in real arithmetic from the model's pair durations. A pair's count from
    // both timers is the number of clock edges of either direction between its two
    // PHASE falls, so it lies within half a period of its duration. At a coherent
    // clock these errors do not average, so X lies within
    // 4(T_be -+ T_clk/2)/(T_ptat +- T_clk/2). Each format adds half an LSB of rounding.
    task automatic check_bounds();
        real t_be, t_ptat, x_exact, x_low, x_high, alpha, mu_exact, mu_low, mu_high;
        real a, b, reading_low, reading_high;
        t_be = pair_ns(1'b1);
        t_ptat = pair_ns(1'b0);
        alpha = dut.ALPHA / 256.0;
        x_exact = 4.0 * t_be / t_ptat;
        x_low = 4.0 * (t_be - period / 2.0) / (t_ptat + period / 2.0);
        x_high = 4.0 * (t_be + period / 2.0) / (t_ptat - period / 2.0);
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

    // CONVERSIONS
    task automatic normal_end(input int n, input bit from_model);
        bit seen;
        wait_done(from_model ? conversion_ns(n) : 2.0e6, seen);
        if (!seen) return;
        // The later timer's last pair end is registered, added and judged before EN falls.
        if (falls != 2 * n + 1) fail($sformatf("EN high for %0d PHASE falls, expected %0d", falls, 2 * n + 1));
        else if (en_fall_clock - seen_clock(falls) < 3 - ambiguous || en_fall_clock - seen_clock(falls) > 3 + ambiguous)
            fail($sformatf("EN fell %0d clocks after the last pair was seen, expected 3",
                           en_fall_clock - seen_clock(falls)));
        if (done_clock - en_fall_clock > 80)
            fail($sformatf("done %0d clocks after EN fell", done_clock - en_fall_clock));
        if (from_model) check_bounds();
        check_exact(n);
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
        normal_end(4, 1'b1);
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
        bench_pairs(3, 200, 20);
        normal_end(1, 1'b0);
        if (x !== 16'hffff) fail($sformatf("x %h not saturated", x));

        // Bench pairs at the longest that the timeout allows: 64 Vbe pairs of 16384
        // clocks pass 2**20 - 1 on the last one
        set_conditions(TT, 27.0, FAST, 0.0);
        label = "accumulator overflow";
        n_pairs = 6'd0;
        launch();
        bench_pairs(129, 8192, 100);
        wait_done(1000.0, seen);
        if (seen) begin
            if (falls != 129) fail($sformatf("EN high for %0d PHASE falls, expected 129", falls));
            check_end(1'b0, 1'b1);
        end
        phase_from_bench = 1'b0;
        type_from_bench = 1'b0;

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
