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
     - asynchronous; a rising edge starts a conversion when the controller is idle.
       Hold it high until busy rises (three clocks after the first rising edge that
       sees it high)
   * - abort
     - in
     -
     - asynchronous level; ends a conversion with done and no result. Hold it high
       until busy falls (up to 50 clocks: its synchroniser samples every 16 clocks)
   * - n_pairs[5:0]
     - in
     - integer
     - pairs timed of each type, 1 to 63, and 0 reads as 64; sampled at start, so
       hold it from before start until busy rises
   * - trim_a[15:0]
     - in
     - U10.6
     - A in C, unsigned; sampled at start and held for the conversion
   * - trim_b[15:0]
     - in
     - S9.6
     - B in C, two's complement; sampled at start and held for the conversion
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
     - the last conversion ended on a timeout, a pair budget, an overflow or the two
       timers' disagreement; cleared at start
   * - x[15:0]
     - out
     - U5.11
     - X = 4·N_be/N_ptat; 0000h while valid is low
   * - mu[15:0]
     - out
     - U0.16
     - mu = alpha/(X + alpha); FFFFh while valid is low
   * - reading[15:0]
     - out
     - S9.6
     - A·mu + B in C, saturated to the format; 7FFFh (+511.98 C) while valid is low

Every output is a register, reset by rst_n. x, mu and reading change together: to
the result on the clock that sets valid, and to the values with no result on the
clock that takes start. Reset, an abort and an error leave them with no result. The
values with no result are the hottest of each format (X falls and mu rises with
temperature), so a thermal monitor that reads the reading without valid acts as if
the die were hot.

Sequence
--------

start and abort pass two-flop synchronisers. PHASE passes a two-flop synchroniser on
each edge of the clock, and a rising-edge flop retimes the falling-edge
synchroniser; the half-period path into that flop, with no logic, is the only one
shorter than a whole period. Each pair is timed twice, by one timer on each synchronised
PHASE, and the two timers see the same pair ends half a period apart. The two counts
of a pair add, so N_be and N_ptat are in half periods of the clock. A 15-bit time
base counts the clock through the run, and each timer takes it at its pair ends; a
pair's count is the difference. The steps below hold for each timer.

1. On start it samples n_pairs and the trims, clears valid and error, sets the
   outputs to the values with no result, and raises EN. The sensor holds its plates
   until its ready signal is set, then runs pair 1 (PTAT) from VSS.
2. For the first 16 clocks of a run the timers take no PHASE edge. Between
   conversions the core clock stops, and the PHASE synchronisers keep what they held
   when it stopped: after an abort, PHASE high from the aborted run. A start taken on
   the clock after the abort would otherwise see that level fall as the end of
   pair 1 and count the real pair 1 as a PTAT pair (3.8 % low in X at tt, 27 C). The
   sensor's first PHASE edge comes microseconds after EN.
3. Pair 1 ends at the first synchronised PHASE falling edge that follows a
   synchronised rising edge after those 16 clocks, and is discarded. Every later
   falling edge ends a pair.
4. A pair's type is TYPE at the synchronised PHASE rising edge inside the pair, read
   from its pin into the timer's type flop. TYPE has then been stable for a whole U
   phase, because the sensor changes it only on the falling edge that opens a pair.
5. Counts add into N_be or N_ptat. A pair of a type that already has n_pairs counts is
   not added. Pair 2 is PTAT, so n_pairs of each type need 2·n_pairs pairs after
   pair 1.
6. A pair is added on the clock after the timer sees its end, and the sums and counts
   are judged on the clock after that. EN falls when both timers have n_pairs of each
   type, three clocks after the later timer sees the last pair end. The later timer
   is at most one clock behind the first.
7. The two timers' sums are checked against each other: a pair's two counts differ
   by one at most, so for each type the difference of the timers' sums lies within
   n_pairs counts (rounded up to a whole cycle). A PHASE edge that one synchroniser
   sees and the other misses, or any other cause of the timers taking different
   pairs, moves it by a whole pair and ends the conversion in error. The sums are
   then added, the multiplier, divider and product take 142 clocks, then valid (or
   error) is set and done pulses, 145 clocks after EN falls.

A conversion ends with error set and EN low when

- no synchronised PHASE edge arrives at either timer for 513 steps of the time
  base's upper bits, 8193 to 8208 clocks (78 us at 105 MHz; the longest legitimate
  wait is EN to the end of the first U phase, under 10 us, and the longest phase is
  a Vbe U phase under 8 us at every corner),
- either timer passes 2·n_pairs + 4 pairs without filling both types (TYPE stuck), or
- an accumulator of either timer would pass 2^20 - 1 counts, or
- the two timers' sums of a type differ by more than n_pairs counts.

A start request while busy is ignored. Abort drops EN within 50 clocks and rst_n
drops it at once. The synchronisers are cleared by rst_n only, and the timers on
every clock that the controller is idle.

Number formats and arithmetic
-----------------------------

Each timer keeps a sum for each type and chop state, 19 bits with an overflow bit
above. A sum holds 32 pairs at most (n_pairs 64): at 105 MHz and the longest Vbe pair
(T_be under 16 us at ss, -40 C) it reaches about 53800 against 2^19, a margin of
nine. B_s and P_s, the Vbe and PTAT sums of chop state s, add the two timers' sums
and are in half periods of the clock, 20 bits each. The mean of 1/X over the two chop
states cancels the op-amp's offset (the controller's header comment, "CHOP STATES"):

- X = round(2^11·8·B0·B1 / S) with S = P0·B1 + P1·B0, saturated at 2^16 - 1 (X < 32).
- mu = round(2^16·ALPHA·S / (2048·B0·B1 + ALPHA·S)), with ALPHA = 256·alpha as a
  synthesis parameter (mu < 1).
- reading = sat(round(trim_a·mu / 2^16) + trim_b).

One shift-and-add multiplier forms S (20 steps, P0 and P1 stepped together), B0·B1
(20 steps), ALPHA_ODD·S (41 steps, ALPHA_ODD = ALPHA/2^7 = 23 for ALPHA = 2944) and
trim_a·mu (16 steps). One non-restoring divider, one bit per clock, forms mu and X
with the quotient bits of restoring division, and one more quotient bit rounds. For
ALPHA = 2944 the divisor has 47 bits; the factors of two that ALPHA shares with 2048
cancel, against 54 bits without.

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

Clocks and power
----------------

Only the pair timers need the 100 MHz clock: a timing error of 1 ns in every PTAT
pair (2.21 us at tt, 27 C) moves X by 0.045 %, about 0.07 C. Everything else runs on
gated clocks from the kit's latch-based gate sky130_fd_sc_hd__dlclkp_1, instantiated
in the RTL:

.. list-table::
   :header-rows: 1

   * - Clock
     - Runs
     - Registers
   * - clk
     - always
     - start synchroniser, the core clock's gate
   * - core_clk
     - from start to done
     - PHASE synchronisers on both edges, the retiming flop, the time base's four
       low bits
   * - tb_clk (under core_clk)
     - every 16th clock, and idle
     - the time base's upper bits, the abort synchroniser, the arming and the timeout
   * - pair_clk (under core_clk)
     - on a synchronised PHASE edge and the clock after a pair ends
     - the two timers: pair ends, types, the selected sum
   * - sum_clk (under core_clk)
     - on the clock after a pair ends
     - the sums of each type and chop state, counts, pair budget
   * - ctrl_clk (under core_clk)
     - outside the timing, and on the events that end it
     - the sequence, the multiplier
   * - word_clk, div_clk, hold_clk (under ctrl_clk)
     - on the states that write them
     - operand words, divider, outputs and held inputs

tb_clk, pair_clk and sum_clk also run on the clock that takes start, when the
controller is still idle, which clears the time base, the timers and the sums; between
conversions the core clock is stopped. A timer does not need every clock: it takes the
time base at its two pair ends and subtracts, so the 15-bit time base is the only
counter on the fast clock, and of it only the four low bits see every edge.

Measured by the flow's power run (flow/power.tcl: the routed netlist simulated in
Icarus around the sensor's model at tt, 27 C, 100 MHz and n_pairs 16, its activity read
by OpenSTA with the routed parasitics at the tt Liberty, 1.80 V, 25 C), in the flow
run before the commit: 183.1 uW over the 161.9 us from the clock before start to the clock
after done, so 29.65 nJ a conversion; 10.96 uW idle with the clock running; 36.8 nW of
leakage with it stopped. The clock's share idle is the start synchroniser's two flops
and the core clock's gate. In a conversion the nine registers on the core clock, its
gate and the gates under it take most of it, and the routed wires about a quarter
(131.7 uW read without the parasitics). Before the gates the synthesis netlist drew
3.16 mW in a conversion. tests/power.test shows, on a flop behind a gate held off,
that the measurement reads no clock power there, and that a dump which leaves pins
without activity stops the run instead of giving them OpenSTA's default.

The arithmetic is serial already: one shift-and-add multiplier and one non-restoring
divider for the whole conversion. The area is held by the registers, about 770
flip-flops (about 19,300 um2 of cell area; the whole controller is 75,445 um2 after the
flow, most of the rest the kept prefix adders and the clock gates' trees): the sums of each type,
chop state and timer (160 bits), the timers' pair ends and selected sums (100 bits),
the operand and product words (144 bits) and the divider (113 bits). A narrower
sum loses the margin against 64 pairs, and the product's and divider's widths are set
by B0·B1 and ALPHA_ODD·S. Below 15,000 um2 the flip-flops alone would not fit, so the
aim is not reached.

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
