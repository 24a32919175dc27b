// Readings of the controller on the real-number model after a two-point trim.
`timescale 1ns / 1fs

module error_bench;

    parameter PARAMETERS = "parameters.txt";

    // SETTINGS
    localparam real MINIMUM_CLOCK_MHZ = 95.0;
    localparam real MAXIMUM_CLOCK_MHZ = 105.0;
    localparam real TRIM_COLD = 0.0;
    localparam real TRIM_HOT = 100.0;
    localparam real FIRST = -40.0;
    localparam real LAST = 125.0;
    localparam real STEP = 5.0;

    integer phases = 8;                 // clock phases per case, +phases=N
    integer coherent_phases = 4;        // for the coherent clock of each temperature
    integer pairs = 16;                 // n_pairs, +pairs=N (rounded up to 16, 32, 48 or 64)
    real chop_offset = 0.0;             // Vos/dVbe planted in the model, +chop_offset=R
    real step_c = STEP;                 // +step=C for the longer sweep
    real agreement_c = 27.0;            // temperature of x_model, +agreement=C

    // DEVICE AND CONTROLLER
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic abort = 1'b0;
    logic [5:0] n_pairs;
    logic [15:0] trim_a = 16'd0;
    logic [15:0] trim_b = 16'd0;
    logic en, busy, done, valid, error;
    logic [15:0] x, mu, reading;
    logic phase, type_be;

    rumble_flip_model #(.PARAMETERS(PARAMETERS)) sensor (.en, .phase, .type_be);

    rumble_flip_ctrl controller (
        .clk, .rst_n, .start, .abort, .n_pairs, .trim_a, .trim_b, .phase, .type_be,
        .en, .busy, .done, .valid, .error, .x, .mu, .reading
    );

    // CLOCK
    real half_period = 5.0;
    always #(half_period) clk = ~clk;

    // ONE CONVERSION
    real mu_value, reading_value;
    real conversion_us;                 // start request to done
    integer failures = 0;

    task automatic convert(input real temperature);
        real started;
        sensor.temperature = temperature;
        // start changes 1 ps after a rising edge, so the controller takes it on the
        // next one, as from a register on the same clock.
        @(posedge clk);
        started = $realtime;
        #0.001 start = 1'b1;
        @(posedge clk);
        #0.001 start = 1'b0;
        do @(posedge clk); while (!done);
        if (!valid || error) begin
            $display("conversion failed at %0.1f C (valid %b, error %b)", temperature, valid, error);
            failures++;
        end
        mu_value = mu / 65536.0;
        reading_value = $signed(reading) / 64.0;
        conversion_us = ($realtime - started) * 1e-3;
    endtask

    // TWO-POINT TRIM
    // A and B from mu at the two trim temperatures, rounded to their pin formats.
    task automatic trim();
        real mu_cold, a, b;
        convert(TRIM_COLD);
        mu_cold = mu_value;
        convert(TRIM_HOT);
        a = (TRIM_HOT - TRIM_COLD) / (mu_value - mu_cold);
        b = TRIM_COLD - a * mu_cold;
        if (a <= 0.0 || a >= 1024.0 || b <= -512.0 || b >= 512.0) begin
            $display("trim out of range: A %f, B %f", a, b);
            failures++;
        end
        trim_a = 16'($rtoi(a * 64.0 + 0.5));
        trim_b = 16'(b >= 0.0 ? $rtoi(b * 64.0 + 0.5) : -$rtoi(-b * 64.0 + 0.5));
    endtask

    // CASES
    task automatic set_clock(input real period, input real phase_share);
        half_period = 0.5 * period;
        sensor.start_delay = phase_share * period;
    endtask

    // Period just under 1/f_min that divides the oscillator cycle at the temperature.
    function automatic real coherent_period(input real temperature);
        real cycle;
        integer periods;
        sensor.temperature = temperature;
        cycle = (sensor.pair_time(1'b1) + sensor.pair_time(1'b0)) * 1e9;
        periods = $rtoi(cycle * MINIMUM_CLOCK_MHZ / 1000.0) + 1;
        return cycle / periods;
    endfunction

    task automatic sweep(input string name, input real period, input real phase_share);
        real temperature;
        set_clock(period, phase_share);
        trim();
        for (temperature = FIRST; temperature <= LAST + 1e-9; temperature += step_c) begin
            convert(temperature);
            $display("point %s %0.3f %0.2f %0.6f %0.4f", name, phase_share, temperature, mu_value,
                     reading_value - temperature);
            if (phase_share == 0.0)
                $display("duration %s %0.2f %0.3f", name, temperature, conversion_us);
        end
    endtask

    initial begin : run
        real temperature, period;
        integer k;
        void'($value$plusargs("phases=%d", phases));
        void'($value$plusargs("pairs=%d", pairs));
        void'($value$plusargs("step=%f", step_c));
        void'($value$plusargs("chop_offset=%f", chop_offset));
        void'($value$plusargs("agreement=%f", agreement_c));
        n_pairs = pairs[5:0];
        sensor.chop_offset = chop_offset;

        #20 rst_n = 1'b1;
        sensor.temperature = agreement_c;
        $display("x_model = %0.6f", sensor.x_exact());
        for (temperature = FIRST; temperature <= LAST + 1e-9; temperature += STEP) begin
            sensor.temperature = temperature;
            $display("curve %0.2f %0.6f %0.6e %0.6e", temperature, sensor.x_exact(),
                     sensor.pair_time(1'b1), sensor.pair_time(1'b0));
        end

        for (k = 0; k < phases; k++) begin
            sweep("f_min", 1000.0 / MINIMUM_CLOCK_MHZ, real'(k) / phases);
            sweep("f_max", 1000.0 / MAXIMUM_CLOCK_MHZ, real'(k) / phases);
            sweep("coherent_trim", coherent_period(TRIM_COLD), real'(k) / phases);
        end

        // Each temperature with a clock coherent there, after a trim with that clock.
        for (temperature = FIRST; temperature <= LAST + 1e-9; temperature += step_c) begin
            period = coherent_period(temperature);
            for (k = 0; k < coherent_phases; k++) begin
                set_clock(period, real'(k) / coherent_phases);
                trim();
                convert(temperature);
                $display("point coherent %0.3f %0.2f %0.6f %0.4f", real'(k) / coherent_phases,
                         temperature, mu_value, reading_value - temperature);
            end
        end

        $display("conversion_failures = %0d", failures);
        $finish;
    end

endmodule
