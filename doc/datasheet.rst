rumble-flip datasheet
=====================

rumble-flip is a die-temperature sensor for power-management chips on SKY130. It runs
from 1.62 to 1.98 V over -40 to 125 C, is woken for one conversion at a time and
draws under 10 nA between conversions. A relaxation oscillator ramps one split MIM
capacitor with one PTAT current, through Vbe and through 4·dVbe in alternate pairs of
phases, and flips the capacitor about a common-mode level after every phase, so the
comparator's offset cancels over each pair and no reset is needed. The pair times
give X = 4·T_be/T_ptat = Vbe/dVbe, which is free of R, C and the current. A
synchronous controller times the pairs, forms mu = alpha/(X + alpha), which is linear
in temperature, and outputs A·mu + B with A and B from a two-point trim.

The IP has two parts:

- rumble_flip, the analog macro: hand-written SPICE on the kit's devices, with the
  readout core (comparator input pair, flip switches, split capacitor) drawn in Magic
  and simulated from its extraction.
- rumble_flip_ctrl, the controller: synthesisable SystemVerilog, taken through the
  stock OpenROAD flow on sky130hd.

Every figure below says whether it comes from the real-number model, from the
schematic blocks or from the extracted readout core, and names its bench. Unless a
section names another run, every figure comes from one run: ``bash .ci/run`` in a
fresh clone of commit ccda97c with an empty HOME on 2026-12-24 (3230 s on 8 cores, exit
0, SIGNOFF PASS on signoff/rumble_flip.toml and signoff/readout_core.toml), with
dynamic element matching running. The plots, the conversion-time table, the
resolution estimate and the longer sweeps come from the fresh-clone run of 21af41d
(1798 s, SIGNOFF PASS on both configurations), before dynamic element matching, and
were not run again; the plots were drawn from its run folder by ``make plots``.

Block diagram
-------------

::

            VDDA                                              VDDD
             |                                                 |
   +---------+-----------------------------------------+  +---+-----------+
   | ptat_core + ptat_opamp     readout_core           |  |  phase_logic  |
   |  Q1:Q2 7:1, I_u = dVbe/R   P, Q, 2 x 1.25 pF       |  |  flip order,  |
   |  I_R, legs A M E ------->  steering, floor         |<-+  blanking,    +--> PHASE
   |  M = I_M*4R                switches, input pair    |  |  ready hold,  +--> TYPE
   |  vbe_leg: VCM = E + 4dVbe     |                    |  |  floor select,|
   |  ready_detect, floor_cancel   comparator, schmitt -+->|  rotation and |
   |  8 core units rotate through Q2, A and M roles <---+--+  chop state   |
   |  op-amp chopped at input and first-stage output <--+--+  SN0..7, CH   |
   +------------------------------------------------+--+  +---------------+
                                                    |           ^
                                         EN --------+-----------+
                                          ^
   +--------------------------------------+--------------------------------+
   | rumble_flip_ctrl (clk)  synchronisers on both clock edges, two pair   |
   |  timers, N_be and N_ptat in half periods, divider, trim product       |
   +--> x, mu, reading, busy, done, valid, error                           |
   +-----------------------------------------------------------------------+

Pins
----

.. list-table:: rumble_flip, analog macro
   :header-rows: 1
   :widths: 12 8 60

   * - Pin
     - Dir
     - Function
   * - VDDA
     - supply
     - analog blocks, 1.62 to 1.98 V
   * - VDDD
     - supply
     - phase logic, same range
   * - VSS
     - ground
     -
   * - EN
     - in
     - 1 runs the sensor, 0 is power-down with every node at a rail
   * - PHASE
     - out
     - 0 in U phases, 1 in D phases; each falling edge ends a pair
   * - TYPE
     - out
     - 1 while the pair in progress ramps through Vbe; changes on the PHASE falling edge
       that opens a pair

.. list-table:: rumble_flip_ctrl, controller
   :header-rows: 1
   :widths: 16 6 10 58

   * - Pin
     - Dir
     - Format
     - Function
   * - clk, rst_n
     - in
     -
     - 100 MHz +-5 %; asynchronous reset, active low, released on clk
   * - start, abort
     - in
     -
     - start a conversion on a rising edge; abort drops EN on the next clock
   * - n_pairs[5:0]
     - in
     - integer
     - pairs of each type, rounded up to a whole cycle of 16: 1 to 16 read as 16, 17
       to 32 as 32, 33 to 48 as 48, 49 to 63 and 0 as 64
   * - trim_a[15:0], trim_b[15:0]
     - in
     - U10.6, S9.6
     - A and B in C, held from the start request
   * - phase, type_be
     - in
     -
     - PHASE and TYPE of the macro
   * - en
     - out
     -
     - EN of the macro
   * - busy, done, valid, error
     - out
     -
     - conversion running; one-clock end pulse; result valid; timeout, pair budget or
       overflow
   * - x[15:0], mu[15:0], reading[15:0]
     - out
     - U5.11, U0.16, S9.6
     - X, mu and A·mu + B in C

doc/conversion.rst gives the controller's sequence, error rules and arithmetic.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - VDDA, VDDD
     - 1.62 to 1.98 V
   * - Junction temperature
     - -40 to 125 C
   * - Controller clock
     - 95 to 105 MHz (100 MHz +-5 %)
   * - n_pairs
     - 16 for the figures below; 16, 32, 48 or 64 after rounding

Conversion
----------

A start request raises EN. The macro holds its plates until VCM is above E by two
dVbe, then runs pair 1 (PTAT) from VSS, pair 2 (PTAT) and then Vbe and PTAT pairs in
turn. The controller discards pair 1, times n_pairs pairs of each type on both clock
edges, drops EN and computes X, mu and the reading in 144 clocks. done then pulses
with valid set.

Dynamic element matching. Inside the macro a state of 16 steps once per couple, at
the PHASE fall that opens a Vbe pair, while I_R is on its dump and both plates float:
pairs 1 and 2 are in state 0, and Vbe pair 2j+1 and PTAT pair 2j+2 share state j
(mod 16). In state j core unit u = j mod 8 takes Q2's role and the two units before
it feed the I_A and I_M outputs, so the unit that joins Q2's role comes from Q1's; the
PTAT op-amp is chopped (at its input and at its first stage's output) in states 1 to
8, so the chop turns over only at the two steps a cycle that leave unit 0. EN low
returns state 0. The
controller counts the state from its own pair count, keeps the sums of each chop
state apart and forms X = 2/(1/X_0 + 1/X_1), which cancels the op-amp's offset
exactly, and it rounds n_pairs up to whole cycles so that each pair type sees each
state equally.

.. list-table:: Conversion time, start request to done, n_pairs = 16, 95 MHz (model with the controller)
   :header-rows: 1

   * - Corner
     - -40 C
     - 25 C
     - 125 C
   * - tt, 1.80 V
     - 213 us
     - 161 us
     - 113 us
   * - ss, 1.62 V
     - 267 us
     - 201 us
     - 142 us
   * - ff, 1.98 V
     - 165 us
     - 124 us
     - 88 us

The table comes from the fresh-clone run of 21af41d, before dynamic element matching
and before the controller's arithmetic grew
from 74 to 144 clocks; each conversion is now 0.74 us longer at 95 MHz (215.2 us at
-40 C and 114.6 us at 125 C at tt in the error bench on the stored table
tests/cases/model_tt.txt). Rounded n_pairs of 32, 48 and 64 take about 423, 632 and
840 us at tt, -40 C and 223, 331 and 439 us at 125 C (estimated from the model's pair
times, not run).

A conversion lasts t_r + T_1 + n_pairs·(T_be + T_ptat) plus about 147 clocks, where
t_r is the ready time after EN (0.84 us at tt, 27 C, and 1.23 us at ss) and pair 1
lasts a little longer than a PTAT pair. At tt,
1.80 V and 25 C the macro draws 24.8 uA for 161 us, so 7.2 nJ from VDDA. The
controller's flow report gives 6.8 mW at the slow corner with its default switching
activity, which would make the controller, not the macro, the larger share of a
conversion's energy. That figure was not taken with a conversion's own activity.

Trim procedure
--------------

The trim takes two conversions per part, at two known temperatures near 0 and 100 C.

1. Convert at T1 (near 0 C) and read mu1 = mu/2^16. trim_a and trim_b do not enter mu.
2. Convert at T2 (near 100 C) and read mu2.
3. A = (T2 - T1)/(mu2 - mu1) and B = T1 - A·mu1, about 680 C and -285 C.
4. Write trim_a = round(64·A) and trim_b = round(64·B) (two's complement) before every
   later start. reading/64 is then the temperature in C.

alpha (11.5) is fixed in the controller. It was set from the model's pair times at
the three corners so that mu is linear in temperature to within 0.18 C.

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 26 22 16 10 12 14

   * - Parameter
     - Conditions
     - Value
     - Limit
     - Source
     - Bench
   * - Inaccuracy after trim at 0 and 100 C
     - -40 to 125 C in 5 C steps, every clock case, n_pairs = 16
     - 0.75 C tt, 0.50 C ss, 0.77 C ff
     - 2.0 C (stretch 1.5 C)
     - model with the controller
     - model
   * - Model X against the transistors
     - 27 C
     - 0.0011 % tt, 0.0037 % ss, 0.035 % ff
     - 0.5 %
     - model; whole circuit, extracted core
     - model
   * - X at 27 C
     - whole circuit
     - 13.561 tt, 13.637 ss, 13.423 ff
     -
     - extracted core
     - model
   * - T_be and T_ptat pairs at 27 C
     - tt, 1.80 V
     - 7.50 us, 2.21 us
     -
     - extracted core
     - convert
   * - Period ratio against the reference ratio
     - before trim
     - 1.17 % tt, 1.86 % worst (ff)
     - 2.0 % tt, 3.0 %
     - extracted core
     - convert
   * - Enable to first valid pair
     - from power-down, every corner
     - 7.00 us (ss)
     - 10 us
     - extracted core
     - convert
   * - Supply current, enabled
     - tt, 1.80 V, 27 C
     - 24.8 uA
     - 40 uA
     - extracted core
     - current
   * - Power-down current
     - ff, 1.98 V, 125 C
     - 7.7 nA
     - 1 uA
     - extracted core
     - current
   * - T_be/T_ptat spread, sigma/mean
     - 27 C, 30 mismatch samples, before trim
     - 0.057 % (0.17 % at 3 sigma)
     - 0.1 %
     - extracted core
     - spread
   * - X spread from the bias core and legs, sigma/mean
     - 27 C, 30 mismatch samples, before trim, tt
     - 0.295 % with rotation and chopping over a whole cycle; 3.16 % with the state
       held at 0
     - 0.3 % (aim 0.15 %)
     - schematic
     - dem_x_spread
   * - X of a stepping cycle against its static states
     - 5 mV planted at the op-amp's input pair, every corner
     - 0.0061 % (ff), 0.0042 % tt, 0.0041 % ss
     - 0.05 %
     - schematic
     - dem_step_settle
   * - Supply sensitivity
     - 1.62 to 1.98 V, 27 C
     - 0.54 C (ff), 0.36 C tt, 0.064 C ss
     - 1.0 C
     - extracted core
     - supply
   * - PTAT op-amp phase margin
     - every corner at -40, 27, 125 C, both chop states
     - 63.1 deg least (61.5 deg at ff, 1.62 V)
     - 55 deg
     - schematic
     - opamp_ac
   * - Bias start-up from EN
     - every corner
     - 3.14 us (ss), 3.36 us in 30 mismatch samples
     - 5 us
     - schematic
     - bias_start
   * - Comparator and Schmitt delay
     - ramp of slope I_R/C
     - 5.28 ns tt, 8.23 ns worst (ss, -40 C)
     - 10 ns tt, 15 ns
     - schematic
     - comparator_delay
   * - Controller
     - sky130hd, 105 MHz, 5 % derate
     - setup +0.391 ns (ss_n40C_1v60), hold +0.095 ns, no route violation; 5487
       cells after synthesis, 54834 um2 of cells on a 119381 um2 die
     - slack 0, no violation
     - stock OpenROAD flow
     - flow
   * - Controller benches
     - Icarus
     - 0 failures, 0 unknown outputs after reset
     - 0
     - RTL with the model
     - logic

Values named tt, ss and ff are at the corners tt_1v80_27c, ss_1v62_m40c (R and C high)
and ff_1v98_125c (R and C low) of process and supply. The model bench runs each corner
at -40, 0, 27, 100 and 125 C whatever the corner's own temperature.

Resolution
----------

This is an estimate from .noise, because ngspice has no periodic noise analysis and
its devices make no noise in a transient. ``make noise`` (benches/noise.sp) was run at
tt_1v80_27c on commit 21af41d:

.. list-table::
   :header-rows: 1

   * - Noise
     - Band
     - rms
   * - Comparator, referred to its input, at its balance point
     - 100 kHz to 30 MHz
     - 639 uV
   * - VCM - E (PTAT swing)
     - 1 kHz to 100 MHz
     - 523 uV
   * - VCM - M (Vbe swing)
     - 1 kHz to 100 MHz
     - 912 uV

The comparator's band starts at 100 kHz because noise slower than a pair is an
offset, which the flip cancels, and ends near 1/(2 pi t_d). The swings' band starts
about a decade below the inverse conversion time.

Each pair holds two comparator decisions and two samples of its swing, taken as
independent. A PTAT pair then moves by 0.29 % and a Vbe pair by 0.11 % (one sigma),
and with 16 pairs of each type X moves by 0.077 %, or 0.12 C rms, since X changes by
about 0.63 % per C. The estimate leaves out the ramp current's own noise and the
correlation between the decisions.

Longer sweeps
-------------

``make sweep`` ran the model with the controller at 1 C steps and eight clock phases
(4648 trimmed readings a corner) on the parameter tables of earlier model bench runs,
with the controller and the model as they are in 21af41d. Those tables
are byte for byte the ones of the fresh-clone run of 21af41d (compared with cmp).

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst error after trim
     - Where
     - Failed conversions
   * - tt, 1.80 V
     - 0.609 C
     - clock coherent at the 0 C trim point, -1 C
     - 0
   * - ss, 1.62 V
     - 0.484 C
     - clock coherent at the 0 C trim point, 34 C
     - 0
   * - ff, 1.98 V
     - 0.797 C
     - clock coherent at -39 C
     - 0

The finer steps meet coherent points that the 5 C grid of CI passes by, and raise the
worst error by 0.05 to 0.16 C. Every corner stays within the 2.0 C limit and the
1.5 C stretch.

``make sweep-mismatch`` on commit aed150c, whose model bench gives the figures of the
fresh-clone run of 21af41d at the nominal point, ran it at tt_1v80_27c with three fixed-seed
mismatch samples, in which mismatch acts on every device of the block runs and of the
whole circuit, and each sample is trimmed on its own. The 5 C grid and every clock
case were kept.

.. list-table::
   :header-rows: 1

   * - Sample
     - X at 27 C, transistors
     - Model against transistors
     - Inaccuracy after trim
   * - 1
     - 13.131
     - 0.049 %
     - 0.61 C
   * - 2
     - 12.657
     - 0.0063 %
     - 0.77 C
   * - 3
     - 13.391
     - 0.0035 %
     - 0.86 C

Every sample is within both limits. X spreads by 0.37 (2.7 %) before trim, which the
trim takes out. The worst error after trim is larger in every sample than at the
nominal point, which fits alpha being set for the nominal curve, but no run separated
the cause. Three samples say nothing about the tails of the spread.

Layout
------

The readout core is drawn by layout/readout_core.tcl with the kit's generated devices:
a common-centroid input pair, the two capacitor halves with reversed plates, the
floor, steering and plate switches, and the balance and cancel capacitors.

.. image:: readout_core_layout.png

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
   * - Cell
     - 58.2 x 63.8 um, 3712 um2
   * - DRC (KLayout deck and Magic), LVS
     - clean, 28 devices and 32 ports
   * - Extracted P to Q beside the 2.5 pF capacitor
     - 115.5 fF
   * - Extracted to VSS
     - P 23.3 fF, Q 21.2 fF, INN 6.2 fF

The other blocks are schematics with estimated wire loads, and the controller's
layout stays in the flow's build folder.

Plots
-----

``make plots SWEEP_RUN=<run>/build/signoff/rumble_flip/spec`` draws the first three
from a signoff run's model and convert folders (scripts/plots.tcl, with gnuplot).

.. image:: x_temperature.png

X against temperature at the three corners, from the model's pair times.

.. image:: error_temperature.png

Worst error after the two-point trim over every clock case of the model bench, at
each temperature, for each corner (model with the controller).

.. image:: startup.png

Start-up from EN at tt_1v80_27c, from the convert bench (transistors, extracted core).

Limitations
-----------

- Dynamic element matching of the 7:1 ratio is not built.
- The controller's power was not characterised; the energy above is the analog
  macro's alone.
- Every block other than the readout core is simulated from its schematic.
- The resolution is an estimate from .noise.
