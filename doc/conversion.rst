Conversion, controller and model
================================

The controller rumble_flip_ctrl runs one conversion per start request. It raises EN,
waits for the sensor to release its oscillator, discards pair 1, times n_pairs pairs of
each type against its clock, lowers EN and computes X, mu and the trimmed reading. The
real-number model rumble_flip_model stands for the analog part at its ports EN, PHASE
and TYPE, and is what the controller's bench and the inaccuracy figure run against.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 6 12 50

   * - Port
     - Dir
     - Format
     - Meaning
   * - clk
     - in
     -
     - 95 to 105 MHz
   * - rst_n
     - in
     -
     - asynchronous reset, active low
   * - start
     - in
     -
     - a rising edge starts a conversion when the controller is idle
   * - abort
     - in
     -
     - ends a conversion: EN falls on the next clock edge, done pulses, no result
   * - n_pairs[5:0]
     - in
     - integer
     - pairs timed of each type, 1 to 63, and 0 reads as 64; sampled at start
   * - trim_a[15:0]
     - in
     - U10.6
     - A in C, unsigned; sampled at start
   * - trim_b[15:0]
     - in
     - S9.6
     - B in C, two's complement; sampled at start
   * - phase, type_be
     - in
     -
     - PHASE and TYPE from the sensor, asynchronous to clk
   * - en
     - out
     -
     - EN of the sensor
   * - busy
     - out
     -
     - high from the start request until done
   * - done
     - out
     -
     - one clock at the end of every conversion, aborted or not
   * - valid
     - out
     -
     - x, mu and reading hold the last conversion's result; cleared at start
   * - error
     - out
     -
     - the last conversion ended on a timeout, a pair budget or an overflow; cleared at start
   * - x[15:0]
     - out
     - U5.11
     - X = 4·N_be/N_ptat
   * - mu[15:0]
     - out
     - U0.16
     - mu = alpha/(X + alpha)
   * - reading[15:0]
     - out
     - S9.6
     - A·mu + B in C, saturated to the format

Every output is a register, reset by rst_n.

Sequence
--------

PHASE passes a two-flop synchroniser on each edge of the clock. A rising-edge flop
retimes the falling-edge synchroniser, so every later register runs on the rising
edge, and the half-period path into that flop is the only one in the design. TYPE is
synchronised on the rising edges and read by both timers. Each pair is timed twice, by
one timer on each synchronised PHASE, and the two timers see the same pair ends half a
period apart. The two counts of a pair add, so N_be and N_ptat are in half periods of
the clock. The steps below hold for each timer.

1. On start it samples n_pairs, clears valid and error, and raises EN. The sensor holds
   its plates until its ready signal is set, then runs pair 1 (PTAT) from VSS.
2. Pair 1 ends at the first synchronised PHASE falling edge that follows a
   synchronised rising edge after the start, and is discarded. PHASE can still be
   high in the synchronisers from an aborted conversion, and its late fall must not
   end pair 1. Every later falling edge ends a pair, and the clock edges counted since
   the previous falling edge are that pair's count.
3. A pair's type is TYPE as synchronised at the PHASE rising edge inside the pair.
   TYPE has then been stable for a whole U phase, because the sensor changes it only
   on the falling edge that opens a pair.
4. Counts add into N_be or N_ptat. A pair of a type that already has n_pairs counts is
   not added. Pair 2 is PTAT, so n_pairs of each type need 2·n_pairs pairs after
   pair 1.
5. A pair is added on the clock after the timer sees its end, and the sums and counts
   are judged on the clock after that. EN falls when both timers have n_pairs of each
   type, three clocks after the later timer sees the last pair end. The later timer
   is at most one clock behind the first. The two timers' sums are then added in one
   clock, the division and the product take about 75 clocks, then valid (or error) is
   set and done pulses.

A conversion ends with error set and EN low when

- no synchronised PHASE edge arrives at either timer for 8192 clocks (78 us at
  105 MHz; the longest legitimate wait is EN to the end of the first U phase, under
  10 us, and the longest phase is a Vbe U phase under 8 us at every corner),
- either timer passes 2·n_pairs + 4 pairs without filling both types (TYPE stuck), or
- an accumulator of either timer would pass 2^20 - 1 counts.

A start request while busy is ignored. Abort drops EN on the next clock edge and
rst_n drops it at once. The synchronisers and edge detectors are cleared by rst_n
only, and the timers are cleared whenever no conversion runs.

Number formats and arithmetic
-----------------------------

Each timer has two 20-bit accumulators. At 105 MHz, 64 pairs and the longest Vbe
pair (T_be under 16 us at ss, -40 C) one reaches 107500, so the format has a margin of
nine. N_be and N_ptat are the sums of the two timers' accumulators, 21 bits each.

- X = round(4·2^11·N_be / N_ptat), saturated at 2^16 - 1 (X < 32).
- mu = round(ALPHA·N_ptat·2^16 / (1024·N_be + ALPHA·N_ptat)), with ALPHA = 256·alpha
  as a synthesis parameter (mu < 1).
- reading = sat(round(trim_a·mu / 2^16) + trim_b).

Both quotients come from one non-restoring divider, one bit per clock, which gives the
quotient bits of restoring division. Rounding adds half of the divisor to the shifted
dividend. The product is a shift-and-add over the 16 bits of mu. For ALPHA = 2944 the
divisor has 27 bits.

Quantisation of the arithmetic, as temperature: X's LSB is 0.004 % of X at X = 13
(0.01 C), mu's LSB times A (about 600 C) is 0.009 C and the reading's LSB is
0.016 C. Together they stay under 0.03 C, against the 2.0 C inaccuracy limit.

Clock and n_pairs
-----------------

A pair's count is quantised to the clock. Where the oscillator's cycle
T_be + T_ptat is not a whole number of clock periods, the clock's phase walks across
the pair edges and the error of the sum falls as 1/n_pairs. Where it is a whole
number of periods, every pair of a type starts at the same clock phase and the error
does not average: a count of N_be,1 + e and N_ptat,1 - e per pair, with e under one
count either way. X then moves by up to e·(1/N_be,1 + 1/N_ptat,1), and X changes by about 0.63 % per C
at every temperature.

- Timing on both clock edges halves that error, because the two timers see the pair
  edges half a period apart and at most one of them can round the wrong way by a
  whole count.
- The clock runs at 95 to 105 MHz. At 95 MHz the shortest PTAT pair (about 1.7 us,
  fast corner, 125 C) counts 323 half periods and its Vbe pair 618, so one half period
  moves X by 0.47 % and the reading by up to 0.75 C at a coherent point. A coherent
  trim point at 0 C carries its error to -40 C by a factor of 1.4.
- Away from the coherent points the error falls with n_pairs. T_be + T_ptat moves by
  about 40 ns per C, so at 100 MHz a coherent point lies every 0.25 C.
- n_pairs = 16 by default. A conversion then lasts about 161 us at 25 C and tt (start
  to done, 95 MHz), and the macro draws 24.8 uA, so about 7.2 nJ from VDDA.

Model
-----

The model runs the flip oscillator as a sequence of phases. A phase of type k
(Vbe or PTAT) and direction U or D lasts

- T_U = C·(V_k + d_U,k)/I_R + t_d·(1 + kappa_Q)
- T_D = (C + C_Q)·(V_k + d_D,k)/I_R + t_d·(1 + kappa_P)

with V_be = VCM - M and V_ptat = VCM - E, taken at the U trips. In U, Q is held and P
rises, but the D-to-U flip moves P with Q by C/(C + C_P), so the U time has C alone.
In D, P is held and Q carries its own load C_Q. d_U and d_D hold what the readout
run shows beyond that: charge injection, the time I_R spends on its dump, and the
voltage dependence of the plate loads, which the slopes take only over the middle
of a ramp. At tt, 27 C d_U is about 2 mV of either type, and d_D is -12 mV on a Vbe
ramp and -3 mV on a PTAT ramp, where the junctions on Q see the widest swing. t_d is the
comparator and Schmitt delay, and each decision also carries the ramp past the trip
by t_d times the ramp's slope, which the next phase must undo: kappa_P = C/(C + C_P)
and kappa_Q = C/(C + C_Q).

Pair 1 starts from VSS with Q on E, so its U phase runs from P = kappa_P·E. Before the
oscillator runs, PHASE and TYPE stay low for the ready time t_r after EN rises. TYPE
changes on the PHASE falling edge that opens a pair: PTAT for pairs 1 and 2, then Vbe
and PTAT in turn.

Every parameter comes from block runs at the corner's process and supply, at -40, 0,
27, 100 and 125 C, and the model interpolates each one in temperature with the
polynomial through all five points.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Parameter
     - Run
     - Taken as
   * - VCM, M, E, I_R, t_r
     - readout run: bias, legs, readout core, floor cancel and phase logic, from
       power-down, with ideal decisions
     - VCM, M and E over the last tenth of U phases of each type; I_R into the
       readout core; t_r from EN to the first ramp
   * - C
     - the same run, a pair of 25 um by 25 um MIM capacitors on their own, and the
       extracted core's netlist
     - current over slope, plus every extracted capacitance between P and Q
   * - C_P, C_Q
     - readout run
     - I_R over the ramp slope in U (C + C_P) and in D (C + C_Q)
   * - d_U, d_D of each type
     - readout run
     - from the phase times between the step of CMP and the next trip, less the
       overshoot that the lag since the trip left
   * - t_d
     - readout run
     - from each trip of pairs 2 and 3 to the Schmitt output, the mean of the rising
       and the falling decisions, which leaves the comparator's offset out

In the readout run the comparator and the Schmitt trigger run on P and INN as in the
circuit, but do not close the loop. The bench stops the transient where P crosses
INN and steps CMP 20 ns later, or at the comparator's decision if that is later, so
the phase times carry no comparator delay beyond that known lag, and the flip cannot
disturb the decision being measured.

Inaccuracy and agreement
------------------------

For each corner the model bench runs the model with the controller at -40 to 125 C
in steps of 5 C, for a set of clock cases:

- 95 MHz at eight phases of the clock against EN (0 to 7/8 of a period),
- the same at 105 MHz,
- a clock just above 95 MHz whose period divides T_be + T_ptat at 0 C exactly, at
  eight phases, so that one trim point is coherent,
- for every temperature of the sweep, a clock just above 95 MHz that is coherent
  there, at four phases, converted at that temperature after the trim.

For each case, the controller's mu at 0 and 100 C sets A and B (rounded to their
formats), the temperatures are converted again with them, and the error is the
reading less the temperature. error_c is the largest over all cases. A 5 C grid alone
would meet the coherent points only by chance, which is why each temperature gets
its own coherent clock.

The error bench is built with Verilator. On the tt_1v80_27c table of one model run,
its 1,272 conversions took 12.7 s of CPU in Verilator, where a quarter of them took
86 s in Icarus, and the two simulators printed the same lines. The controller's logic
bench and reset test stay in Icarus, which shows unknown values. The model's waits end
at once when EN falls (a fork of the delay and EN's falling edge, then disable fork),
which both simulators take; Verilator does not take a disable of the named oscillator
block from outside it.

x_error_pct is 100·abs(X_model/X_transistor - 1) at 27 C, or at the temperature that
SIGNOFF_AGREEMENT_C sets (``make offgrid``: 63.5 C). X_model comes from the model's
own pair times. X_transistor is 4·T_3/((T_2 + T_4)/2) from the whole circuit,
schematic blocks with the extracted core, started from power-down, with pair times
between PHASE falling edges.

alpha
-----

alpha makes mu linear in temperature. With X = Vbe/dVbe, mu = alpha·dVbe/(Vbe +
alpha·dVbe), so the denominator is a bandgap voltage. alpha is a synthesis parameter,
set from the model's exact pair times at the three corners for the least error after
trim. ``make alpha`` (scripts/alpha.tcl) fits it from the block-run tables of a model
bench run: the polynomial through the five rows, as the model takes it, X from the
pair times with the decision terms, and the code in 1/256 steps from 9 to 16 whose
worst error after the two-point trim over the three corners is least. On the model
bench's folder of the fresh-clone CI run of da9221a (datasheet, "Error after trim at
the nominal point") it returns 2944 (alpha = 11.5), the controller's ALPHA, with at
most 0.18 C from the pair times with the pins' rounding (0.08 C at tt, 0.18 C at ss,
0.17 C at ff). That is the one set of figures for the residual of alpha; the earlier
figures of these notes (0.12 to 0.17 C with alpha 11.52, and 0.14 to 0.18 C) came
from other runs' tables without a committed script and are withdrawn. 2944 leaves
seven factors of two to cancel against 1024, which keeps the divider at 27 bits.
