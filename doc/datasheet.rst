rumble-flip datasheet
=====================

rumble-flip is a die-temperature sensor for power-management chips on SKY130. It runs
from 1.62 to 1.98 V over -40 to 125 C and is woken for one conversion at a time.
Between conversions its analog blocks draw under 10 nA from VDDA, and its phase logic
leaks 84 nA from VDDD at the fast corner, 1.98 V and 125 C (section "Electrical
characteristics"). A relaxation oscillator ramps one split MIM capacitor with one PTAT
current, through Vbe and through 4·dVbe in alternate pairs of phases, and flips the
capacitor about a common-mode level after every phase, so the comparator's offset
cancels over each pair and no reset is needed. The pair times give X = 4·T_be/T_ptat =
Vbe/dVbe, which is free of R, C and the current. A synchronous controller times the
pairs, forms mu = alpha/(X + alpha), which is linear in temperature, and outputs A·mu
+ B with A and B from a two-point trim.

Inaccuracy after the two-point trim at 0 and 100 C: 0.86 C, the worst figure of any
run so far, against the 2.0 C limit. It comes from ``make sweep-mismatch`` on commit
aed150c (model with the controller, mismatch sample 3 of 3 at tt_1v80_27c, before
dynamic element matching). At the nominal point the worst is 0.797 C (``make sweep``,
1 C steps, ff), and on 90 mismatch samples of the bias core with dynamic element
matching 0.47 C without the count quantisation (``make trim-corners``). After a
one-point trim at 27 C the worst is 1.09 C on the same 90 samples, also without the
count quantisation.

The IP has two parts:

- rumble_flip, the analog macro: hand-written SPICE on the kit's devices, with the
  readout core (comparator input pair, flip switches, split capacitor) drawn in Magic
  and simulated from its extraction.
- rumble_flip_ctrl, the controller: synthesisable SystemVerilog, taken through the
  stock OpenROAD flow on sky130hd.

Every figure below says whether it comes from the real-number model, from the
schematic blocks or from the extracted readout core, and names its bench. Unless a
section names another run, every figure comes from one run: ``bash .ci/run`` in a
fresh clone of commit 532375e with an empty HOME on 2026-12-25 (3475 s on 8 cores, exit
0, SIGNOFF PASS on signoff/rumble_flip.toml and signoff/readout_core.toml), with
dynamic element matching running; every row that the run of ccda97c also judged gave
the same figure, and the fresh-clone run of c6fe279 (3939 s, SIGNOFF PASS on both)
gave every row's figure again. The plots, the conversion-time table, the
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
     - 1 runs the sensor, 0 is power-down with every node at a rail. The bias starts
       on a rising edge of EN, so EN must rise with VDDA already within 1.62 to
       1.98 V: EN tied high leaves the sensor off (section "Conversion")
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

The bias starts on a rising edge of EN, so EN must rise with VDDA already within 1.62
to 1.98 V. EN held high while VDDA comes up leaves the bias off. If VDDA falls out of
range while EN is high, the bias may stay off until EN falls and rises again. The
controller does this after its timeout (8192 clocks without a PHASE edge), with error
set, so the next start request converts. Every bench raises EN with VDDA and VDDD
already up, and none ramps a supply with EN high.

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
lasts a little longer than a PTAT pair. At tt, 1.80 V and 25 C the macro draws 24.8 uA
from VDDA and VDDD together for 161 us, so 7.2 nJ. The controller's flow report gives
6.8 mW at the slow corner with its default switching activity, which would make the
controller, not the macro, the larger share of a conversion's energy. That figure was
not taken with a conversion's own activity.

Trim procedure
--------------

mu = mu/2^16 from the output is what either trim reads; trim_a and trim_b do not
enter mu. After the trim, write trim_a and trim_b (two's complement) before every
start; reading/64 is then the temperature in C. alpha (11.5, ALPHA = 2944) is fixed in
the controller; ``make alpha`` fits it again from the block-run tables of a model
bench run (section "Error after trim at the nominal point").

Two-point trim, two temperature insertions:

1. Convert at T1 (near 0 C) and read mu1.
2. Convert at T2 (near 100 C) and read mu2.
3. A = (T2 - T1)/(mu2 - mu1) and B = T1 - A·mu1, about 670 C and -281 C.
4. Write trim_a = round(64·A) and trim_b = round(64·B).

One-point trim, one temperature insertion at 27 C, offset only:

1. Convert at T1 = 27 C and read mu1.
2. Write trim_a = 42908 (A = 670.4375 C, fixed) and trim_b = round(64·B) with
   B = T1 - 11/64 - 670.4375·mu1.

The fixed trim_a is the two-point trim_a of the typical part (the nominal run of
dem_x_spread at tt_1v80_27c), and -11/64 C is that part's reading at 27 C after its
two-point trim, less 27 C, so a typical part gets the same pins from either trim.
``tclsh scripts/trim.tcl --design LOG`` prints both constants from that run's log.
The slope is not trimmed, so a part's error grows with its distance from 27 C: on 90
mismatch samples the one-point trim gives at most 1.09 C against 0.47 C for the
two-point trim (section "Inaccuracy under mismatch"). A gain trim about 0 K (trim_a
and trim_b scaled together so that the line pivots at -273.15 C) was compared on the
same 90 samples and gave 1.33 C at tt, 1.25 C at ss and 1.05 C at ff, against 1.09,
1.05 and 0.91 C for the offset, so the offset is the design's one-point method.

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
   * - Inaccuracy after trim at 0 and 100 C, nominal point
     - -40 to 125 C in 5 C steps, every clock case, n_pairs = 16
     - 0.75 C tt, 0.50 C ss, 0.77 C ff
     - 2.0 C (stretch 1.5 C)
     - model with the controller
     - model
   * - Inaccuracy after trim at 0 and 100 C, mismatch
     - -40, 0, 27, 100, 125 C; worst sample of 30 at tt, 20 at ss, 20 at ff; X
       without count quantisation
     - 0.469 C tt, 0.453 C ss, 0.422 C ff
     - 2.0 C (aim 0.5 C)
     - schematic bias core and legs
     - dem_x_spread
   * - Inaccuracy after one-point trim at 27 C, mismatch
     - as above, trim_a fixed at 42908
     - 1.094 C tt, 1.047 C ss, 0.781 C ff
     - 2.0 C (aim 1.0 C)
     - schematic bias core and legs
     - dem_x_spread
   * - Model X against the transistors
     - 27 C (a point of the model's table)
     - 0.0011 % tt, 0.0037 % ss, 0.035 % ff
     - 0.5 %
     - model; whole circuit, extracted core
     - model
   * - Model X against the transistors, off the table's grid
     - 63.5 C, ``make offgrid`` (not in CI)
     - 0.0007 % tt, 0.0014 % ss, 0.018 % ff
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
     - VDDA and VDDD together, tt, 1.80 V, 27 C
     - 24.8 uA
     - 40 uA
     - extracted core
     - current
   * - Power-down current, VDDA
     - VDDA alone (analog blocks), EN low, ff, 1.98 V, 125 C
     - 7.7 nA
     - 1 uA
     - extracted core
     - current
   * - Power-down current, VDDD
     - VDDD alone (phase logic), EN low, RDY and CMP low, ff, 1.98 V, 125 C
     - 83.7 nA
     -
     - schematic
     - phase_sequence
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

The specification's power-down limit is for the analog blocks, which draw from VDDA
alone; the phase logic draws from VDDD and has no limit of its own, so a budget
between conversions takes both rows. The VDDD row is the phase_sequence bench's
idd_off_na, 0.8 to 1.0 us after EN falls, with the logic's inputs RDY and CMP low, from
``signoff sim signoff/rumble_flip.toml phase_sequence --corner ff_1v98_125c`` on
commit b0b2188 on 2026-12-25, whose circuits and benches are those of 532375e. The
same command's run of the current bench gave the VDDA row again (7.69 nA), so the two
supplies draw 91 nA together at that corner with EN low.

Inaccuracy under mismatch
-------------------------

dem_x_spread runs the bias core, the chopped op-amp and the Vbe leg (schematics) once
per mismatch sample, stepping through the 16 rotation and chop states at -40, 0, 27,
100 and 125 C inside the one run, so that the sample's draw holds across them, and
prints X combined as the controller combines it. scripts/trim.tcl then forms mu with
the controller's rounding and ALPHA, trims each sample on its own (the pins rounded to
1/64) and takes the worst magnitude of reading - T over the five temperatures. The readout core,
the comparator and the count quantisation are not in these figures; the model bench's
figures at the nominal point hold them (section "Error after trim at the nominal
point").

``make trim-corners`` (30 fixed-seed samples at each corner, scripts/trim_corners.tcl
for the summary) on the files of commit da9221a:

.. list-table::
   :header-rows: 1

   * - Trim
     - Corner
     - Worst
     - Mean
     - Samples over 2.0 C
     - Samples over the aim
   * - two-point (0 and 100 C)
     - tt
     - 0.469 C
     - 0.391 C
     - 0 of 30
     - 0 of 30 (0.5 C)
   * - two-point
     - ss
     - 0.453 C
     - 0.404 C
     - 0 of 30
     - 0 of 30
   * - two-point
     - ff
     - 0.422 C
     - 0.360 C
     - 0 of 30
     - 0 of 30
   * - one-point (27 C)
     - tt
     - 1.094 C
     - 0.644 C
     - 0 of 30
     - 1 of 30 (1.0 C)
   * - one-point
     - ss
     - 1.047 C
     - 0.626 C
     - 0 of 30
     - 2 of 30
   * - one-point
     - ff
     - 0.906 C
     - 0.522 C
     - 0 of 30
     - 0 of 30

Every two-point error is worst at -40 C, where the nominal curvature is too (0.41 C
at tt for the nominal part on this bench). The one-point trim misses its 1.0 C aim in
3 of the 90 samples: its slope carries the spread of X, which dynamic element
matching brings to 0.295 % (tt), 0.288 % (ss) and 0.302 % (ff) sigma/mean at 27 C in
the same run. The dem_x_spread row (0.3 %) judges only tt; at ff the spread is just
over its limit, which no row judges there.
In CI the trim rows judge 30 samples at tt (dem_x_spread's own runs) and 20 at ss and
ff, the first 20 of the same seeds. In the fresh-clone run of 532375e they gave at most
0.469 C (tt), 0.453 C (ss) and 0.422 C (ff) after the two-point trim, and 1.094, 1.047
and 0.781 C after the one-point trim, over 1.0 C in one sample at tt and one at ss.

Error after trim at the nominal point
-------------------------------------

``make alpha`` (scripts/alpha.tcl) on the model bench's folder of the fresh-clone CI
run of da9221a, whose figures are those of the electrical table, splits the worst
error after the two-point trim (a model bench run of the same commit at the three
corners, before the commit, gave the same lines):

.. list-table::
   :header-rows: 1

   * - Corner
     - X from the swings alone
     - With the decision terms
     - With the pins' rounding
     - Controller, 95 and 105 MHz
     - Clock coherent at 0 C
     - Clock coherent at T (error_c)
   * - tt
     - 0.230 C (125 C)
     - 0.069 C (-40 C)
     - 0.081 C
     - 0.312 C
     - 0.328 C
     - 0.750 C
   * - ss
     - 0.240 C (125 C)
     - 0.177 C (-40 C)
     - 0.178 C
     - 0.250 C
     - 0.422 C
     - 0.500 C
   * - ff
     - 0.176 C (-40 C)
     - 0.177 C (-40 C)
     - 0.169 C
     - 0.375 C
     - 0.391 C
     - 0.766 C

The first three columns take the model's exact pair times at 1 C steps. The last three are the model bench's own cases:
eight clock phases at 95 and 105 MHz, a clock coherent with the oscillator at the
0 C trim point, and at each temperature a clock coherent there. The shares are then:

- curvature of Vbe against alpha·dVbe with the decision terms: 0.08 C at tt, 0.18 C
  at ss and ff. The fitted alpha is the controller's 11.5, so alpha leaves no share
  of its own; the decision terms lower the curvature of the swings alone at tt and ss.
- the pins' rounding: 0.012 C or less either way.
- the count quantisation, up to 0.23 C at tt, 0.07 C at ss and 0.21 C at ff with the
  clock at 95 and 105 MHz, and up to 0.67, 0.32 and 0.60 C with a clock coherent at
  the converted temperature: the largest share.

A clock whose period divides the oscillator's couple repeats each pair's count error
(up to one half period, 5 ns, at each edge) in all 16 pairs of a type, so the counts do
not average. The cut at its cause is a finer time base than the clock's two edges, or
a dither of the pairs' edges against the clock; each is a new block of the macro or of
the controller, not a cheap change, and neither is built. The model is noiseless and
its 16 states are alike. In a part, the comparator's noise (639 uV rms at its input,
section "Resolution", about 3 ns rms at the ramp's slope) and the pair times that
differ between the 16 states of a mismatched part both move the edges by a good
share of a count step; that estimate was not run. The aim of 0.5 C at every corner is
reached at ss only.

Model off its grid
------------------

The model interpolates its block-run tables between -40, 0, 27, 100 and 125 C, and
model_agreement compares it with the whole circuit at 27 C, a point of the table.
``make offgrid`` runs the model bench with the whole circuit and the model's X at
63.5 C, midway between 27 and 100 C (signoff's ``--at agreement_c=63.5``, which the
bench reads as SIGNOFF_AGREEMENT_C), and scripts/offgrid.tcl prints the comparison. On
the files of commit da9221a:

.. list-table::
   :header-rows: 1

   * - Corner
     - X, whole circuit
     - X, model
     - Difference
   * - tt
     - 10.93815
     - 10.93823
     - 0.0007 %
   * - ss
     - 11.00317
     - 11.00332
     - 0.0014 %
   * - ff
     - 10.83384
     - 10.83191
     - 0.018 %

Each is within the 0.5 % of model_agreement. It stays out of CI for its cost
(about 7 minutes of wall and three cores).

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

- The inaccuracy under mismatch comes from the bias core and legs alone (schematics,
  static X); the model bench holds the readout and the count quantisation only at the
  nominal point.
- The count quantisation with a clock coherent with the oscillator is the largest
  share of the error after trim and has no cut.
- The controller's power was not characterised; the energy above is the analog
  macro's alone.
- Every block other than the readout core is simulated from its schematic.
- The resolution is an estimate from .noise.
