// Real-number model of the rumble-flip sensor as seen at its pins EN, PHASE and TYPE.
`timescale 1ns / 1fs

module rumble_flip_model #(
    parameter PARAMETERS = "parameters.txt"
) (
    input  logic en,
    output logic phase,
    output logic type_be
);

    // PARAMETER TABLE
    // One row per block-run temperature, columns in this order.
    localparam int POINTS = 5;
    localparam int TEMP = 0, VCM_BE = 1, M = 2, VCM_PTAT = 3, E = 4, I_R = 5, C = 6,
                   C_P = 7, C_Q = 8, D_U_BE = 9, D_D_BE = 10, D_U_PTAT = 11,
                   D_D_PTAT = 12, T_D = 13, T_R = 14, COLUMNS = 15;

    real grid [POINTS][COLUMNS];
    real temperature = 27.0;    // die temperature in C, set by the bench
    real start_delay = 0.0;     // ns added to the ready time, sets the clock phase

    initial begin : load
        integer file, row, column, count;
        real value;
        file = $fopen(PARAMETERS, "r");
        if (file == 0) $fatal(1, "rumble_flip_model: cannot open %s", PARAMETERS);
        for (row = 0; row < POINTS; row++)
            for (column = 0; column < COLUMNS; column++) begin
                count = $fscanf(file, "%f", value);
                if (count != 1) $fatal(1, "rumble_flip_model: %s ends early", PARAMETERS);
                grid[row][column] = value;
            end
        $fclose(file);
    end

    // INTERPOLATION
    // Lagrange polynomial through all five table points, which is smooth across the
    // range. A quadratic through the nearest three points stepped the trimmed reading
    // by 0.13 C where it changed points.
    function automatic real at(input int column);
        real sum, weight;
        sum = 0.0;
        for (int row = 0; row < POINTS; row++) begin
            weight = 1.0;
            for (int other = 0; other < POINTS; other++)
                if (other != row)
                    weight = weight * (temperature - grid[other][TEMP]) / (grid[row][TEMP] - grid[other][TEMP]);
            sum = sum + weight * grid[row][column];
        end
        return sum;
    endfunction

    // CHOPPING AND ROTATION
    // The macro's state j: unit = j mod 8, and chop = 1 in states 1 to 8 (the chop turns
    // over only at the steps that leave unit 0). EN low resets it to 0, and it steps once
    // per couple, at the PHASE fall that opens a Vbe pair, so Vbe pair
    // 2j+1 and PTAT pair 2j+2 share state j (mod 16), and pairs 1 and 2 are in state 0.
    // The block parameters are the same in every state, so with chop_offset at 0 every
    // state gives the same times. chop_offset (Vos/dVbe, set by the bench) plants an
    // op-amp offset of sign +1 in chop 0 and -1 in chop 1: I_R = I_u and the PTAT
    // swing 4R·I_A both scale by (1 + s·chop_offset), so X_s = Vbe/(dVbe + s·Vos) to
    // first order, and the additive terms and t_d do not scale.
    logic [3:0] state = 4'd0;
    function automatic bit chop_of(input logic [3:0] j);
        return j >= 4'd1 && j <= 4'd8;
    endfunction
    wire chop = chop_of(state);
    wire [2:0] unit = state[2:0];
    real chop_offset = 0.0;

    function automatic real chop_gain(input bit chop_state);
        return chop_state ? 1.0 - chop_offset : 1.0 + chop_offset;
    endfunction

    // PHASE TIMES
    // Seconds. V is VCM less the floor at the U trips. The D-to-U flip moves P with Q
    // by C/(C + C_P), so a U phase takes C alone, while a D phase ramps Q with its
    // load. Each decision lands t_d late, and the next phase undoes the ramp's
    // overshoot, scaled by the same charge sharing. g is the chop state's gain, 1.0
    // for the offset-free times.
    function automatic real swing_at(input bit be, input real g);
        return be ? at(VCM_BE) - at(M) : (at(VCM_PTAT) - at(E)) * g;
    endfunction

    function automatic real swing(input bit be);
        return swing_at(be, 1.0);
    endfunction

    function automatic real kappa_p();
        return at(C) / (at(C) + at(C_P));
    endfunction

    function automatic real kappa_q();
        return at(C) / (at(C) + at(C_Q));
    endfunction

    function automatic real up_time_at(input bit be, input real g);
        return at(C) * (swing_at(be, g) + at(be ? D_U_BE : D_U_PTAT)) / (at(I_R) * g)
             + at(T_D) * (1.0 + kappa_q());
    endfunction

    function automatic real down_time_at(input bit be, input real g);
        return (at(C) + at(C_Q)) * (swing_at(be, g) + at(be ? D_D_BE : D_D_PTAT)) / (at(I_R) * g)
             + at(T_D) * (1.0 + kappa_p());
    endfunction

    function automatic real up_time(input bit be);
        return up_time_at(be, 1.0);
    endfunction

    function automatic real down_time(input bit be);
        return down_time_at(be, 1.0);
    endfunction

    // Pair 1 starts from VSS with Q on E, so P starts at kappa_P times E.
    function automatic real first_up_time();
        return ((at(C) + at(C_P)) * (at(VCM_PTAT) - kappa_p() * at(E)) + at(C) * at(D_U_PTAT)) / at(I_R)
             + at(T_D);
    endfunction

    function automatic real pair_time(input bit be);
        return up_time(be) + down_time(be);
    endfunction

    // A pair's time in a chop state, with the planted offset.
    function automatic real chop_pair_time(input bit be, input bit chop_state);
        return up_time_at(be, chop_gain(chop_state)) + down_time_at(be, chop_gain(chop_state));
    endfunction

    function automatic real x_exact();
        return 4.0 * pair_time(1'b1) / pair_time(1'b0);
    endfunction

    // OSCILLATOR
    // Each enable starts a run. EN falling ends it at once and forces both pins low,
    // as the phase logic does in power-down.
    integer run = 0;

    initial begin
        phase = 1'b0;
        type_be = 1'b0;
    end

    // A new rising edge can come while the old run still waits out a phase, so every
    // wait ends at once when EN falls, and the old run returns to wait for the next
    // rising edge.
    task automatic hold(input real delay_ns, input integer this_run, output bit ended);
        fork
            #(delay_ns);
            @(negedge en);
        join_any
        disable fork;
        ended = !en || run != this_run;
    endtask

    always @(negedge en) begin
        run = run + 1;
        phase = 1'b0;
        type_be = 1'b0;
        state = 4'd0;
    end

    always @(posedge en) begin : oscillator
        integer this_run, pair;
        bit be, ended;
        this_run = run;
        phase = 1'b0;
        type_be = 1'b0;
        state = 4'd0;
        hold(at(T_R) * 1e9 + start_delay, this_run, ended);
        pair = 1;
        be = 1'b0;
        while (!ended) begin
            // Pair 1 is discarded and its U phase carries no offset.
            hold((pair == 1 ? first_up_time() : up_time_at(be, chop_gain(chop_of(state)))) * 1e9, this_run, ended);
            if (ended) break;
            phase = 1'b1;
            hold(down_time_at(be, chop_gain(chop_of(state))) * 1e9, this_run, ended);
            if (ended) break;
            pair = pair + 1;
            be = pair >= 3 && pair % 2 == 1;
            if (be) state = state + 4'd1;
            phase = 1'b0;
            type_be = be;
        end
    end

endmodule
