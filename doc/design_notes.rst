Design notes
============

Short notes on what failed on the way and how it was fixed. Each names the run that
showed it.

Ready detector released the oscillator at enable
------------------------------------------------

The first whole-circuit conversion at tt_1v80_27c released pair 1 only 0.3 us after
EN, with VCM at 0.14 V below F at 0.29 V, so pairs 1 and 2 were glitches. In
power-down the detector clamped its mirror diode to VSS. At enable the diode and the
mirror output both started fully on and charged the first-stage output high before
the input pair, starved at that common mode, could pull it down.

- The mirror diode is now clamped to VDDA in power-down, so the mirror starts off.
- A constant tenth of a unit pulls the first-stage output down, so OUT stays low
  while both inputs sit below the pair's range. The trip offset became 22 to 28 mV
  (comparator_delay), against a margin of about 2 dVbe (80 to 110 mV).

E dipped by 0.25 V at every PTAT U-to-D flip
--------------------------------------------

A debug run at tt_1v80_27c showed E falling from 0.69 to 0.44 V for about 2 ns when
the floor switch to E opened, with both plates following it. The 28 um lvt NMOS of
that switch dumps about 10 fC into E, whose own capacitance is small. The plates
then carried the dip into the capacitor voltage through their parasitics, adding
about 1.7 mV to every PTAT D phase. I_E also returned into E through the two
resistor units of the ready threshold F, which delayed it by their RC.

- F now takes a unit source of its own that is never switched, and I_E steers
  straight into E. Q3 carries three units.
- E has a 0.5 pF MIM capacitor, which settles with 1/gm of Q3 in about 9 ns.
- The floor switch has half-size dummies on both of its sides, and QEN now follows
  QE by one delay cell, so the NMOS dummies turn on after the main NMOS is off.
- The plate switch from P to VCM carries no drop that enters the swing, so it was
  cut to minimum devices, which leave P less charge when it opens.

Floor switch drop at ss, -40 C
------------------------------

switch_drop at ss_1v62_m40c gave 0.39 % of 4 dVbe with a 6 um lvt transmission gate,
because E sits at 0.80 V with a 1.62 V supply. A 28 um nfet_01v8_lvt with an 8 um
pfet_01v8 gave 0.089 %, under the 0.1 % that the design review asks for.

Chatter at reltol 1e-3
----------------------

A short conversion at tt_1v80_27c with reltol 1e-3 gave PTAT pairs of 1.3 ns. The
comparator's slow crossing is not resolved at that tolerance. Every bench keeps the
configuration's reltol of 1e-4.

Bench column named e
--------------------

The first convert run failed in wrdata with "Option 'singlescale' not possible",
because a vector named e is ngspice's constant. The node voltages are written as
vcm, vm and ve.

Bias core operating points
--------------------------

The PTAT core has several DC solutions (zero current, a half-started state and the
running one). An operating point with EN tied high landed in the zero-current state
at ff_1v98_125c. switch_drop therefore starts the bias with a transient from EN, and
opamp_ac uses nodesets and checks the unit current before its AC run.

Op-amp bias loop
----------------

The op-amp takes its bias from the same mirror that it drives, so a plain output sink
formed a positive loop that held the PTAT loop's phase margin near 30 degrees. The
sink is degenerated with a resistor, which gave 63 degrees or more at every corner and
temperature (opamp_ac).

Supply sensitivity of the PTAT D phase
--------------------------------------

supply at every corner gave a shift of 1.33 to 1.39 C against the 1.0 C row. The
swings do not move with the supply. T_ptat falls by 0.9 % from 1.62 to 1.98 V while
T_be falls by 0.15 %, so the PTAT U-to-D flip carries an additive error that grows
with the supply. Three attempts were recorded, each the supply bench's cases at 1.62
and 1.98 V at tt_1v80_27c:

- floor switch NMOS 28 um with 14 um dummies on both sides: 1.33 C, ratio error
  0.87 % (the whole supply run, every corner 1.33 to 1.39 C);
- the Q-side NMOS dummy cut to 8.5 um: 0.82 C, ratio error 2.2 %;
- no Q-side NMOS dummy: 0.14 C, ratio error 3.2 %.

The Q-side dummy takes back charge in proportion to VDD minus Q, so it cancels the
flip's error at one supply only, while the error that it cancels barely moves with the
supply. The switch was then widened to 34 um with 17 um dummies for the floor drop at
ss, -40 C (0.107 % at 28 um), and the whole run in a clean clone gave 1.52 to 1.57 C.
The design keeps the half-size dummy, which holds function_typical with margin, and
the row stays pending. A gate drive for the floor switch and its dummy that swings
by a fixed level above E, not by VDD, is the next step.

Flip charge on Q without a supply term
--------------------------------------

A debug deck of one conversion at tt_1v80_27c, run at 1.62 and 1.98 V, fitted P - Q
over each phase and read its step at every flip. Only the PTAT U-to-D flip moved with
the supply: -0.66 mV at 1.62 V and -3.55 mV at 1.98 V. With the Q-side nmos dummy taken
out, the step was +7.05 and +7.42 mV. Q and P both float when the floor switch opens,
so almost all of its channel charge goes to E. What stays on Q does not depend on VDD,
which fits overlap charge from the part of the gate swing below turn-off (inferred,
not separated in a run).
The dummy took back charge in proportion to VDD minus Q and turned a fixed error into a
supply-dependent one.

- Q has no dummies now. floor_cancel steps QC from VSS to a pnp rail (VR, about 0.72 V
  at 27 C, one unit of current from ptat_core) in every PTAT D phase, and the 27 fF MIM
  XCQC puts back the fixed charge. QED is QE four delay cells later, so the step lands
  after P is on VCM, where all of it reaches P - Q whatever the logic's speed. QC
  returns to VSS in the next PTAT U phase once Q is on E. phase_sequence checks both
  orders.
- The debug deck then gave X = 13.408 at 1.62 V and 13.422 at 1.98 V (13.418 and
  13.539 before). The supply bench at the three corners, on the schematic core with
  the comparator of the note on its delay under mismatch, gave 0.26, 0.43 and 0.14 C at tt_1v80_27c,
  ss_1v62_m40c and ff_1v98_125c, and convert gave ratio errors of 0.74, 0.54 and
  0.92 %.

Cancel rail left unfed
----------------------

The first debug run with floor_cancel at tt_1v80_27c showed VR at 0.04 to 0.07 V and
QC swinging below VSS when Q moved, so the PTAT D phase was no shorter than without
the capacitor. The block's port was named IG while its pnp and capacitor sat on an
inner node VR, so the unit current from ptat_core reached nothing. The port is now VR
itself, and the rerun gave VR = 0.724 V. The same first cut also named the new mirror
unit XMPG, which ngspice refused because the power-down switch of PG already has that
name. It is XMPX.

Wrong pair type after a decision edge
-------------------------------------

The first whole signoff run gave two pairs whose floor and TYPE disagreed: at
ss_1v62_m40c pair 4 ran a Vbe-length U phase with TYPE low, and at tt_1v80_27c spread
sample 11 TYPE rose 1.8 ns before a U-to-D edge. TYPE and SEL only move on edges of
the PHASE latch, so the latch output must have pulsed. The flip sequence started from
the latch output itself, and moving I_R to the dump pulls the ramp plate down by a
fraction of a mV (seen in a debug run at tt_1v80_27c) while the comparator is only
s·t_d past its threshold and the latch is still transparent. Debug reruns of the same
deck at ss_1v62_m40c with 5 and 20 ns step limits did not repeat the failure, so the
mechanism was not caught in a waveform.

- The flip sequence now starts one delay cell after the latch output (up1, down1), and
  every later step moved one cell with it, so the latch is closed before any switch
  moves. The extra loop delay is 0.25 to 1.1 ns.
- phase_sequence then showed the leg make-before-break pairs with no overlap left at
  ff_1v98_125c. Each pair now reads the other through a buffer, which gives at least
  0.09 ns of margin at every corner.

TYPE flop flipped inside one time step
--------------------------------------

The crossing run of convert at ff_1v98_125c_rchigh gave t_valid_us 20.16 and
valid_from_pair 5, with TYPE rising 1.2 ns before the U-to-D edge of pair 4 (14.33 us).
A rerun of that design (e65ace5) gave the same 20.159 us and pair 5. On the present
design convert at that corner gave 6.87 us and pair 2. Debug copies of convert on the
old design did not fail either with a 1 ns step limit, or with the 5 ns limit in one
run without the stop and resume steps.

A debug copy of convert on the old design that keeps the 2 us stop and resume steps, and
so the same time points, saved the nodes of Xtype. Between two time points 0.24 ns apart
the master node of the flop (a_543_47) fell from 1.98 to 0.42 V and TYPE followed, while
CLK_N (state), D (sel) and RESET_B stayed at their rails and the master's input gate was
off. No device drives that node there, so the circuit did not move it. The step before was
1.25 ns long, with the comparator output starting its fast edge, and the Newton
solution of the next point landed in the other stable state of the master latch. The
truncation check did not reject it, because the charge moved on a node of about 1 fF is
near 1.5 fC (estimated from the node's devices), below ngspice's default CHGTOL of
10 fC.

- The same debug copy with ``.option chgtol=1e-16`` kept every TYPE edge in place, but
  took 15.3 minutes against 4.1 and 78,000 time points against 22,000. With
  ``chgtol=1e-15`` it also kept them, in 10.4 minutes and 47,000 points. A clean run
  proves little for a numerical flip, and neither cost fits the CI time as it stands.
- The earlier cases of "Wrong pair type after a decision edge" look alike (TYPE rising
  just before a U-to-D edge, a floor that disagrees with TYPE) but were not rerun.
- convert, spread and supply still run with the default CHGTOL, so a stored bit of the
  phase logic can still flip in those benches. phase_sequence now counts TYPE edges
  outside their window and would show such a flip there.

PHASE latch armed by the blanking
---------------------------------

The failure above was not in the circuit, but the debug copies of convert (1 ns step
limit) showed how little held the PHASE latch against the comparator. Most flips drive
the comparator to the wrong side for 0.6 to 1.5 ns, starting 2.5 to 5 ns after the latch
closed, and the latch reopened after eight ring periods whatever CMP was doing then.
comparator_recovery allows 20 ns, while the blanking is 19.6 ns at ff_1v98_125c.

.. list-table::
   :header-rows: 1

   * - Corner
     - state to latch closed
     - Latch closed to CMP wrong
     - CMP right to latch open
     - Blanking
   * - ff_1v98_125c_rchigh
     - 0.17 to 0.26 ns
     - 2.63 ns
     - 15.3 ns
     - 19.6 ns
   * - ff_1v98_125c
     - 0.17 to 0.26 ns
     - 2.47 ns
     - 15.4 ns
     - 19.6 ns
   * - tt_1v80_27c
     - 0.20 to 0.35 ns
     - 3.25 ns
     - 19.3 ns
     - 25.0 ns
   * - ss_1v62_m40c
     - 0.30 to 0.62 ns
     - 4.61 ns
     - 30.0 ns
     - 41.7 ns

The latch now sets from CMP only while settled says U and clears only while settled says
D, so a comparator that turns back after its decision has nothing to undo. settled takes
up0 at the end of the ring count only once CMP agrees with state, so the blanking lasts
until the comparator has recovered. phase_sequence got two new cases to show it: CMP
stays on the wrong side for 95 ns after two edges, and turns back 1 ns after two others.
Runts of the latch output go into order_faults and stray TYPE edges into type_faults.

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - After
   * - phase_sequence, new cases, ss_1v62_m40c
     - order_faults 20, type_faults 5 (6 runts, 4 stray TYPE edges)
     - 0, 0
   * - phase_sequence, ff_1v98_125c, latch_ns
     - 0.349 ns
     - 0.412 ns
   * - phase_sequence, ff_1v98_125c, idd_off_na (VDDD)
     - 74.7 nA
     - 78.4 nA
   * - convert, tt_1v80_27c, ratio_error_pct
     - 0.973 %
     - 0.985 %
   * - convert, ff_1v98_125c_rchigh, t_valid_us and valid_from_pair
     - 6.865 us, 2
     - 6.866 us, 2

The old design's run of the new cases also lost a measure (t_cmp), because its PHASE
took extra edges, so signoff reports that run as not measured. phase_sequence after the
change gave order_faults 0 and type_faults 0 at tt_1v80_27c, ss_1v62_m40c and
ff_1v98_125c, with order_margin_ns 0.13, 0.094 and 0.09. The flip still starts one
delay cell after the latch output, because the order margins were set with that cell.

Comparator delay under mismatch
-------------------------------

comparator_delay with 30 mismatch samples at tt_1v80_27c gave a t_delay_ns sigma
of 0.69 ns on a mean of 8.0 ns. Stage offsets of 20 mV, placed by hand at the
inputs of stages 2, 3 and 4, moved the mean of the two edges by less than 0.03 ns,
because an offset shifts both edges by the same time in opposite directions. The
delay instead followed the comparator's own current (correlation -0.85). Every
tail mirrored a single 1 um by 1 um unit, so one draw of its threshold moved all
the stage currents together.

- The bias unit and every tail finger are now 1 um by 4 um, which gave 0.51 ns.
- The pfet_01v8_lvt loads and output mirrors went from L = 0.5 to 0.35 um, and
  stages 3 and 4 from three and four units to four and six. Stage 4 and the
  output stage were the slowest per unit of current.

The sigma of the mean delay is the figure that matters. The difference of the two
edges is twice the input pair's offset over the ramp slope (about 80 ns of sigma),
so the bench does not print it.

With these changes the delay sigma became 0.29 ns on a mean of 5.5 ns (30 samples),
but spread at tt_1v80_27c moved only from 0.108 % to 0.104 % (30 samples), so most
of what is left of ratio_spread comes from elsewhere than the comparator delay.

Output inverter at ss, -40 C
----------------------------

After the changes above, the stages up to stage 4 had crossed 2.7 ns after the
input at ss_1v62_m40c, -40 C, and the comparator output took another 3.7 ns on the
rising edge and 8 ns on the falling one. The output inverter's pfet_01v8 at L =
0.25 um has so high a threshold there that its trip sits far from the middle of the
y swing. A wider pfet at the same L did not help, and L = 0.15 um cut the delay at
that corner from 10.1 to 8.2 ns.

The short pfet then leaked 147 nA in power-down at ff_1v98_125c, with its gate at
VDDA and OUT at VSS. It now sits under a header driven by enb, like the output
mirrors, and the comparator and ready detector together draw 2.3 nA there.

Control vectors after a second transient
----------------------------------------

comparator_delay runs one transient to settle the bias and measure VCM and I_R/C,
and a second one for the test. The first version computed its times with let
after the first transient, and every measure of the second one failed with "no
such variable", because those vectors stayed in the first transient's plot. The
times are now kept in the const plot.

Settling of M after the PTAT-to-Vbe flip
----------------------------------------

M has no decoupling capacitor. At the flip that opens a Vbe pair, Q is tied to M
while it still sits near VCM, and the charge on the plate bottom capacitances pulls M
up. The waveforms of convert (v(xdut.m)) show how far M has come back by the trip.

.. list-table::
   :header-rows: 1

   * - Corner
     - M before
     - M peak
     - M 200 ns after
     - Within 10 uV of its plateau
     - Vbe U phase
   * - ss_1v62_m40c
     - 0.1582 V
     - 0.732 V
     - 0.192 V
     - 0.8 us
     - 6.39 us
   * - tt_1v80_27c
     - 0.2039 V
     - 0.836 V
     - 0.222 V
     - 0.7 us
     - 3.46 us

The bump decays with a time constant near 70 ns, so it is gone by the middle of the
phase. Two smaller effects remain, and neither is a settling error:

- M in a Vbe U phase sits 1.5 mV (ss_1v62_m40c) below its value in PTAT phases,
  because the leg then carries I_R less the share that charges the bottom
  capacitance of P. The reference ratio takes M from the same phases, so the
  figures follow it.
- M dips by up to 0.4 mV in the last tenth of the phase while the comparator input
  pair turns on and its gate capacitance takes ramp current. The mean over the last
  tenth differs from M at the trip by 93 uV at ss_1v62_m40c and 33 uV at
  tt_1v80_27c, which is 0.011 % and 0.005 % of the Vbe swing.

A copy of the circuit with a 0.5 pF MIM capacitor from M to VSS (as on E) was run
through convert at both corners. The bump fell to 0.30 V, but M then settled with
4R times the capacitor (about 0.4 us) and came within 0.1 mV only 3 us into the
phase at ss_1v62_m40c.

.. list-table::
   :header-rows: 1

   * - Corner
     - M
     - ratio_error_pct
     - t_valid_us
   * - ss_1v62_m40c
     - no capacitor
     - 2.048
     - 6.348
   * - ss_1v62_m40c
     - 0.5 pF
     - 2.054
     - 6.348
   * - tt_1v80_27c
     - no capacitor
     - 0.787
     - 4.951
   * - tt_1v80_27c
     - 0.5 pF
     - 0.803
     - 4.951

The capacitor buys nothing and costs settling margin, so M stays without one.

Start-up under mismatch
-----------------------

The PTAT core has a zero-current state and a half-started state besides the running
one, so start-up is also checked under mismatch. bias_start gave t_settle_us of
2.10 us at tt_1v80_27c, 2.57 us at ss_1v62_m40c and 1.97 us at ff_1v98_125c, so the
row bias_startup_mismatch runs 30 samples at ss_1v62_m40c.

Every sample started, with t_settle_us from 2.16 to 2.67 us (sample 15 the worst)
against the 5 us of bias_startup. The unit current spread widely, from 0.282 to
0.404 uA (sigma 0.025 uA, 7 %). In the lowest sample (sample 2) the loop runs
normally, with VA 7.6 mV above VB. The loop holds the op-amp inputs apart by its
offset, which adds straight to dVbe across R, so the spread is op-amp offset and not a
second DC solution. The ratio X does not depend on the current, but the same offset
enters VCM - E and so X itself before trim.

Start-up with EN high through power-up
--------------------------------------

Supply-ramp runs outside the project's benches held EN high while VDDA came up from
0 V, or dipped to 0 V for 1 us, and the bias core stayed in its zero-current state.
The timer node T is reset only by XMTR, whose gate ENB needs VDDA, and XMCT carries T
up with the supply, so SU never asserts. With EN raised after VDDA every such case
started.

- Fix: none in the circuit. The datasheet requires EN to rise with VDDA already in
  range (the EN pin and the section "Conversion"). The controller recovers on its own,
  because its timeout drops EN with error set and the next start works.
- Not run here: no bench ramps a supply with EN high, and a reset of T from a VDDA
  power-on detector is not built.

Crossing corners
----------------

The corners of signoff/rumble_flip.limits.toml move process, supply, temperature and
the passives together. signoff/crossings/crossings.toml adds four corners that cross
them, and ``make crossings`` runs each block's shortest bench once at each of them,
two runs at a time, with --samples 0. CI does not run it. The configuration includes
the locked limits and signoff/rumble_flip.toml, so the benches and the project's rows
are the same as in CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - R and C
   * - ss_1v62_m40c_rctyp
     - ss
     - 1.62 V
     - -40 C
     - typical
   * - ff_1v62_125c
     - ff
     - 1.62 V
     - 125 C
     - low
   * - ss_1v62_m40c_rclow
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_1v98_125c_rchigh
     - ff
     - 1.98 V
     - 125 C
     - high

The two corners of passives against transistors sit at their own process extreme of
supply and temperature, because slow devices with low R and C carry the largest unit
current and the shortest phases where headroom and comparator delay are worst, and
fast devices with high R and C carry the smallest unit current where leakage is
largest. The fast, hot corner at low supply keeps the fast corner's low R and C, so
only the supply crosses.

Figures of the first run of ``make crossings``, before the cancel capacitor and the comparator change (a miss is marked with its limit).
opamp_ac ran at -40, 27 and 125 C at each corner, and its worst margin is given.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v62_m40c_rctyp
     - ff_1v62_125c
     - ss_1v62_m40c_rclow
     - ff_1v98_125c_rchigh
   * - convert.t_valid_us
     - 5.09
     - 4.18
     - 3.94
     - 20.16, missed (10)
   * - convert.valid_from_pair
     - 2
     - 2
     - 2
     - 5, missed (2)
   * - convert.ratio_error_pct
     - 2.42
     - 0.39
     - 2.96
     - 0.36
   * - convert.x
     - 19.99
     - 7.49
     - 19.87
     - 7.57
   * - phase_sequence.order_faults, type_faults
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - phase_sequence.order_margin_ns
     - 0.21
     - 0.13
     - 0.21
     - 0.09
   * - bias_start.t_settle_us
     - 2.14
     - 1.83
     - 1.74
     - 2.57
   * - bias_start.i_unit_ua
     - 0.413
     - 0.738
     - 0.485
     - 0.551
   * - opamp_ac.pm_deg
     - 68.8
     - 62.0
     - 64.0
     - 72.5
   * - switch_drop.e_drop_pct
     - 0.098
     - 0.014
     - 0.113, missed (0.1)
     - 0.007
   * - switch_drop.m_drop_pct
     - 0.030
     - 0.101, missed (0.1)
     - 0.030
     - 0.067
   * - comparator_delay.t_delay_ns
     - 11.4
     - 10.0
     - 11.4
     - 6.4
   * - comparator_delay.step_ok
     - 1
     - 1
     - 1
     - 1
   * - source_flat.ir_flat_pct
     - 0.013
     - 0.379, missed (0.05)
     - 0.022
     - 0.010

signoff also printed function_typical and comparator_delay_typical as missed at the
slow crossings. Those rows are held at tt_1v80_27c only, and --corner puts each row at
the corner given, so these are not misses.

The misses of that run and what closed them:

- ff_1v98_125c_rchigh, first_pair. TYPE rose 1.2 ns before the U-to-D edge of pair 4
  (14.33 us), so pair 4, a PTAT pair by its floor and its length (2.85 us), carries
  the Vbe label and the first valid pair moves to pair 5. The TYPE flop flipped inside
  one time step of the simulation (see "TYPE flop flipped inside one time step"), and
  convert on the present design gave 6.87 us and pair 2 at this corner.
- ss_1v62_m40c_rclow, floor_switch_drop (0.113 %), and ff_1v62_125c,
  floor_switch_drop_m (0.101 %). Both are floor switches of readout_core, and both
  were closed by wider switches ("Floor switch drops at the crossing corners").
- ff_1v62_125c, ramp_source_flatness. I_R falls by 0.38 % between 0.15 and 1.05 V.
  The cascodes of ptat_core have their gates at VSS, and their sources sit at only
  1.21 V for fast devices at 125 C with a 1.62 V supply, so I_R starts to fall above
  about 0.9 V (a debug copy of source_flat with a slow output ramp). Narrower
  cascodes (0.5 x 4 um and 0.42 x 6 um) raised the cascode source to 1.33 and 1.43 V
  but took the L = 8 um mirror, in strong inversion at this corner, out of
  saturation, and I_R at 1.05 V fell by 1.8 % and 5.5 % from its value at 0.6 V. At
  125 C the ramp tops out at VCM + Vos, about 0.79 V, where I_R is within 0.012 % of
  its value at 0.6 V, so the conversion is not affected (ratio_error_pct 0.39 %).
  Flatness to 1.05 V at this corner would need a cascode gate bias above VSS, which
  the next note adds.

The largest ratio error is 2.96 % at ss_1v62_m40c_rclow, inside the 3.0 % of
function, where the phases are shortest (T_ptat 1.55 us) and the loop delay counts most.

The second run of ``make crossings`` (12.5 minutes, two runs at a time) was made on the
design of the README's results, with the wider floor switches, the cascode gate bias,
the RC blanking with the armed latch, gear integration and XCPB. Every row was met at
every crossing corner except function_typical at ss_1v62_m40c_rclow, which is held at
tt_1v80_27c only. The run first printed a flip_order and a pair_labels count of 1e-15
at two corners, a rounding residue of the edge counts in phase_sequence, which now
rounds them. The rerun of phase_sequence at those two corners gave 0 and 0.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v62_m40c_rctyp
     - ff_1v62_125c
     - ss_1v62_m40c_rclow
     - ff_1v98_125c_rchigh
   * - convert.t_valid_us
     - 5.56
     - 4.56
     - 4.38
     - 7.11
   * - convert.valid_from_pair
     - 2
     - 2
     - 2
     - 2
   * - convert.ratio_error_pct
     - 1.49
     - 1.55
     - 2.56
     - 1.04
   * - phase_sequence.order_faults, type_faults
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - phase_sequence.order_margin_ns
     - 0.128
     - 0.13
     - 0.131
     - 0.09
   * - bias_start.t_settle_us
     - 2.17
     - 1.87
     - 1.82
     - 2.61
   * - opamp_ac.pm_deg, worst
     - 66.1
     - 59.3
     - 61.6
     - 68.4
   * - switch_drop.e_drop_pct
     - 0.072
     - 0.010
     - 0.083
     - 0.005
   * - switch_drop.m_drop_pct
     - 0.020
     - 0.067
     - 0.020
     - 0.046
   * - comparator_delay.t_delay_ns, worst
     - 7.40
     - 5.35
     - 6.54
     - 5.94
   * - source_flat.ir_flat_pct
     - 0.0062
     - 0.020
     - 0.0083
     - 0.0013

At ff_1v98_125c_rchigh comparator_delay gave a rising delay of -13.4 ns and a falling
one of 22.8 ns at 125 C, so the comparator there trips about 2.6 mV before the input
crosses (slope 0.19 mV/ns). The offset cancels over a pair, and the mean of the two
edges (4.7 ns) is the row's figure.

Cascode gate bias
-----------------

Every unit cascode of ptat_core now takes its gate from CB instead of ENB. CB is one
unit of current through a diode-connected copy of the unit cascode (XMCB) into 2.5 R
(ten res_high_po segments), so it follows 2.5 dVbe: 0.10 V at -40 C, 0.13 V at 27 C and
0.17 V at 125 C. It rises as the cascode threshold falls, which keeps the cascode
sources between 1.17 and 1.33 V at 1.62 V. The cascodes went from 1 x 4 um to 8 x 2 um
(two fingers) for a lower Vsg. The mirror units are unchanged (2 x 8 um), so the matching,
the load on PG and the start-up detector keep their sizes.

- The string returns to ENB, so in power-down CB and XB sit at VDDA and draw nothing.
  A debug copy of the bias blocks at ff_1v98_125c gave 3.81 nA in power-down (3.86 nA
  before).
- SU holds CB at VSS during start-up, so the cascodes conduct as soon as the mirror
  does, as with grounded gates.
- The core's eight units take CB too. With only the output units on CB, I_A exceeded
  the core current by 0.06 % at ss_1v62_m40c, 0.03 % at tt_1v80_27c and 0.27 % at
  ff_1v62_125c (debug copies of source_flat), because the mirror devices then had
  different drain voltages, and X compares I_A with the core current.

Operating point with the output at 1.05 V and a 1.62 V supply, from a debug copy of
source_flat with a slow output ramp (vdsat as BSIM4 reports it):

.. list-table::
   :header-rows: 1

   * - Process, temperature
     - CB
     - Cascode source
     - Mirror Vsd (vdsat)
     - Cascode Vsd (vdsat)
   * - ss, -40 C
     - 0.100 V
     - 1.315 V
     - 0.305 V (0.166 V)
     - 0.265 V (0.058 V)
   * - ff, -40 C
     - 0.100 V
     - 1.305 V
     - 0.315 V (0.182 V)
     - 0.255 V (0.062 V)
   * - ss, 125 C
     - 0.172 V
     - 1.171 V
     - 0.449 V (0.277 V)
     - 0.121 V (0.098 V)
   * - ff, 125 C
     - 0.172 V
     - 1.168 V
     - 0.452 V (0.303 V)
     - 0.118 V (0.105 V)

The hot corners have the least room. The same bench held at 1.10 V instead of 1.05 V
gave 0.059 % at ff_1v62_125c, so the knee lies just above the ramp range. Twelve
string segments gave 0.044 % at 1.10 V and 0.018 % at 1.05 V. They were not taken,
because they cost the mirror another 34 mV at 125 C for little gain.

What failed on the way:

- A plain unit into the string, without XMCB, had a second stable state. With 8 x 4 um
  cascodes and 4 R of string, a debug copy of source_flat at ss_1v62_m40c ended with CB
  at 1.11 V, every cascode source at VDDA and no core current, because the op-amp pulls PG down while the cascodes are
  off and the larger unit current holds CB high. Through XMCB, CB stays one cascode Vsg
  below the unit drains, so the cascodes conduct whenever the mirror does.
- Cascodes of 12 x 3 um gave 0.015 % at ff_1v62_125c, but opamp_ac lost 4.5 degrees
  (57.9 degrees at ff_1v98_125c, -40 C). The drain of each core unit lies inside the
  PTAT loop, and the gate capacitance of a long cascode over its 1/gm puts a pole there.
  Core cascodes of 4 x 1 um restored the margin but left I_A 0.15 % below the core
  current at ff_1v62_125c, because the threshold depends on L. The design uses 8 x 2 um
  everywhere.
- opamp_ac then found the zero-current state at 125 C (tt and ff_1v98_125c). Nodesets
  on CB (0.15 V) and on every unit drain (1.25 V) steer it to the running point.
- bias_start showed a wider unit-current spread (sigma 0.026 against 0.020 uA at
  ss_1v62_m40c, 30 samples). The old core with the same fourteen added devices left
  unconnected gave the same spread as the new one at tt_1v80_27c (0.441 to 0.560 uA),
  so the change comes from the order of the mismatch draws. A 5 mV gate shift on the
  Q2 unit's mirror or cascode moved I_A by the same amount in the old core and in the
  cut with 12 x 3 um cascodes.

The cascode drains add capacitance to IR. A debug deck at tt_1v80_27c gave 2.47 fF from
the I_R unit against 0.56 fF before. convert moved slightly: at tt_1v80_27c T_be grew
by 0.024 % and T_ptat by 0.033 %, which fits a fixed charge from IR at each switching
(inferred, not separated in a run). Flatness and this capacitance trade against each
other while the mirror stays at 2 x 8 um. A wider mirror (4 x 8 um with 4 x 2 um
cascodes gave 0.015 % at ff_1v62_125c in a debug deck) would need the op-amp loop and
the start-up detector checked again.

Figures before (the previous commit, rerun in a clean worktree) and after. The crossing
corners come from signoff/crossings/crossings.toml.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Corner
     - Before
     - After
   * - source_flat.ir_flat_pct
     - tt_1v80_27c
     - 0.0043 %
     - 0.0015 %
   * - source_flat.ir_flat_pct
     - ss_1v62_m40c
     - 0.0091 %
     - 0.0050 %
   * - source_flat.ir_flat_pct
     - ff_1v98_125c
     - 0.0114 %
     - 0.0014 %
   * - source_flat.ir_flat_pct
     - ff_1v62_125c
     - 0.379 %
     - 0.0200 %
   * - source_flat.ir_flat_pct
     - ss_1v62_m40c_rctyp
     - 0.0128 %
     - 0.0062 %
   * - source_flat.ir_flat_pct
     - ss_1v62_m40c_rclow
     - 0.0217 %
     - 0.0083 %
   * - source_flat.ir_flat_pct
     - ff_1v98_125c_rchigh
     - 0.0098 %
     - 0.0013 %
   * - bias_start.t_settle_us
     - tt_1v80_27c
     - 2.10 us
     - 2.11 us
   * - bias_start.t_settle_us
     - ss_1v62_m40c
     - 2.59 us
     - 2.61 us
   * - bias_start.t_settle_us, 30 samples, worst
     - ss_1v62_m40c
     - 2.66 us
     - 2.69 us
   * - bias_start.t_settle_us
     - ff_1v98_125c
     - 1.98 us
     - 1.98 us
   * - bias_start.t_settle_us
     - ff_1v62_125c
     - 1.85 us
     - 1.87 us
   * - opamp_ac.pm_deg, worst of -40, 27, 125 C
     - tt_1v80_27c
     - 67.9 deg
     - 66.0 deg
   * - opamp_ac.pm_deg, worst of -40, 27, 125 C
     - ss_1v62_m40c
     - 72.3 deg
     - 70.5 deg
   * - opamp_ac.pm_deg, worst of -40, 27, 125 C
     - ff_1v98_125c
     - 62.3 deg
     - 60.5 deg
   * - opamp_ac.pm_deg, worst of -40, 27, 125 C
     - ff_1v62_125c
     - 61.0 deg
     - 59.3 deg
   * - switch_drop.e_drop_pct, m_drop_pct
     - tt_1v80_27c
     - 0.0110, 0.0400 %
     - 0.0110, 0.0400 %
   * - switch_drop.e_drop_pct, m_drop_pct
     - ss_1v62_m40c
     - 0.0918, 0.0324 %
     - 0.0918, 0.0325 %
   * - switch_drop.e_drop_pct, m_drop_pct
     - ff_1v98_125c
     - 0.0090, 0.0756 %
     - 0.0090, 0.0756 %
   * - convert.ratio_error_pct
     - tt_1v80_27c
     - 0.973 %
     - 0.996 %
   * - convert.t_valid_us
     - tt_1v80_27c
     - 5.198 us
     - 5.216 us
   * - convert.ratio_error_pct
     - ss_1v62_m40c
     - 1.044 %
     - 1.056 %
   * - convert.t_valid_us
     - ss_1v62_m40c
     - 6.581 us
     - 6.595 us
   * - current.idd_on_ua
     - tt_1v80_27c
     - 24.9 uA
     - 25.4 uA

The supply current before is the figure of the clean-clone run in README.md, and current
was not rerun on the previous commit. The whole signoff run, supply, spread,
phase_sequence and comparator_delay were not run with this change.

Floor switch drops at the crossing corners
------------------------------------------

The run of ``make crossings`` gave e_drop_pct 0.113 % at ss_1v62_m40c_rclow and
m_drop_pct 0.101 % at ff_1v62_125c, against 0.1 % for both floor switches. The
rerun of switch_drop on the extracted core as it was drawn gave 0.117 % and 0.102 %.
Low R raises the unit current that the switches carry. At -40 C E stays near 0.8 V,
and at 125 C with 1.62 V the 2 um XQM has its least drive.

We swept the switches on the schematic core with switch_drop at ss_1v62_m40c_rclow:

.. list-table::
   :header-rows: 1

   * - XQEN (nfet_01v8_lvt)
     - XQEP
     - e_drop_pct
   * - 34 um
     - 8 um pfet_01v8, as drawn
     - 0.113
   * - 34 um
     - 16 um pfet_01v8
     - 0.113
   * - 34 um
     - 8 um pfet_01v8_lvt, L = 0.35 um
     - 0.108
   * - 34 um
     - 16 um pfet_01v8_lvt, L = 0.35 um
     - 0.104
   * - 48 um
     - 8 um pfet_01v8
     - 0.080

The PMOS carries none of I_R at that corner. With XQEP taken out of the schematic core
at the new sizes, the drops at all five corners moved by less than 0.00002 %. The lvt PMOS needs L = 0.35 um, so its
gate area grows faster than its conductance. The drop falls as 1/W of the NMOS, so the
NMOS was widened and the PMOS kept.

- XQEN is 48 um in six fingers of 8 um, and its dummy XQENDE 24 um in three. XQEP and
  XQEPDE are unchanged.
- XQM is 3 um. It has no dummy, and its charge enters only the Vbe D phase.
- XCQC went from 3.5 to 4.2 um square (27 to 38 fF), in proportion to the width of
  XQEN, because the charge that it cancels comes from that switch.
- The gate width on QE went from 38 to 52 um and on QEN from 25 to 32 um. The QM load
  grew by 1 um.

switch_drop on the extracted core, before and after:

.. list-table::
   :header-rows: 1

   * - Corner
     - e_drop_pct before
     - e_drop_pct after
     - m_drop_pct before
     - m_drop_pct after
   * - tt_1v80_27c
     - 0.011
     - 0.008
     - 0.040
     - 0.026
   * - ss_1v62_m40c
     - 0.092
     - 0.065
     - 0.032
     - 0.021
   * - ff_1v98_125c
     - 0.009
     - 0.006
     - 0.076
     - 0.050
   * - ss_1v62_m40c_rclow
     - 0.117
     - 0.083
     - 0.031
     - 0.020
   * - ff_1v62_125c
     - 0.014
     - 0.010
     - 0.102
     - 0.067

The crossing corners were run with signoff/crossings/crossings.toml and the others
with signoff/rumble_flip.toml. The whole-circuit benches, before and after, on the
extracted core:

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figure
     - Before
     - After
   * - convert, tt_1v80_27c
     - ratio_error_pct
     - 0.973
     - 0.841
   * - convert, tt_1v80_27c
     - t_valid_us
     - 5.198
     - 5.225
   * - convert, ss_1v62_m40c
     - ratio_error_pct
     - 1.044
     - 0.634
   * - convert, ss_1v62_m40c
     - t_valid_us
     - 6.581
     - 6.616
   * - supply, tt_1v80_27c
     - shift_c
     - 0.225 C
     - 0.167 C
   * - supply, ss_1v62_m40c
     - shift_c
     - not rerun
     - 0.500 C
   * - supply, ff_1v98_125c
     - shift_c
     - not rerun
     - 0.185 C

T_be grew by 0.5 % at both corners and T_ptat by 0.4 % at tt_1v80_27c and 0.1 % at
ss_1v62_m40c, which moved t_valid_us by 0.03 us. X rose by 0.13 % and 0.41 %, which
is the fall in ratio_error_pct. The wider switch and the larger XCQC both load Q and
both move the flip charge, and no run separated the two.

The core is now 58.2 x 56.4 um (3283 um2), against 55.7 x 56.9 um before. The extra
fingers sit in the same group beside their dummies. ``signoff run
signoff/readout_core.toml`` passed with DRC clean, LVS matched, plate_balance 6.5 %
(7.9 % before) and the planted layout fault caught. Extracted to VSS, P is 21.7 fF,
Q 20.4 fF, INN 6.2 fF, IR 1.7 fF and QC 1.3 fF (21.7, 20.0, 5.9, 1.7 and 1.1 fF
before).

Readout core layout
-------------------

The core is drawn by layout/readout_core.tcl from the kit's generated devices. The
input pair is a row of six 1 um fingers (dummy, P, N, N, P, dummy) in its own
substrate ring. The switches stand in one row, the NMOS in a second substrate ring and
the PMOS in one n-well with its ring, and their drains and sources rise on metal2 to one
metal3 track per net. The capacitor halves sit above, XCAPA mirrored and XCAPB turned
half a turn from it, so that the two top-plate routes on metal4 map onto each other.

- The first extraction gave Q 23 fF of coupling to E, because every finger of the
  floor switch ran its Q and E stubs side by side up to the top track. The Q and E
  tracks were moved next to the row and the fingers alternate, which brought it to
  15.5 fF.
- Magic counts the metal4 over each MIM as plain metal3 to metal4 overlap, so the
  extraction adds 116 fF from P to Q to the 2.5 pF of the capacitor. That share is in
  both phases and does not enter T_be/T_ptat.
- plate_load (signoff/readout_core.toml) reads the extracted netlist and holds the P
  and Q loads to VSS within 10 % of each other. With the Q-side dummies gone and the
  cancel capacitor XCQC beside the Q route, the balance was 7.9 %, 6.5 % after the
  floor switches were widened, and 9.5 % with XCPB.

Extracted loads with XCPB drawn, from ``signoff run signoff/readout_core.toml``:

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted to VSS
     - Schematic estimate before the layout
   * - P
     - 23.3 fF
     - 20 fF (CBOTP, CWP)
   * - Q
     - 21.2 fF
     - 20 fF (CBOTQ, CWQ)
   * - INN
     - 6.2 fF
     - 2 fF
   * - IR
     - 1.7 fF
     - 3 fF

Blanking timer and simulation time
----------------------------------

A supply case at tt_1v80_27c (one conversion to pair 3) took 163 s, and its data held
about 1,050 time points in each 26 ns blanking interval against about 200 per
microsecond of ramp. The blanking was a gated ring of four delay cells and a four-bit
ripple counter, which toggled some eighty times at every flip, so three quarters of
the simulation went into the blanking.

- The blanking is now an RC of 200 kohm (res_high_po) and 0.2 pF (MIM) behind an
  inverter, sensed by three inverters. It delays a copy of up0 (settled), and the
  latch stays closed while the two differ. phase_sequence gave 27.7 to 37.4 ns at
  tt_1v80_27c, 36.7 to 55.9 ns at ss_1v62_m40c and 22.6 to 28.7 ns at ff_1v98_125c,
  against a flip sequence of 3.2, 5.5 and 2.5 ns.
- With the RC, phase_sequence at ss_1v62_m40c showed the latch output falling while
  the latch was closed, in a 455 ps time step that crossed the slow edge. A rerun of
  the same deck with 50 ps steps, and another with gear integration, did not show it,
  so it was trapezoidal ringing and not the circuit. Every run now uses gear.
- Gear with the benches' 5 ns step limit gave X = 13.490 for the supply case, against
  13.448 with the trapezoidal rule at 5 and 20 ns. With a 1 ns limit gear gave 13.449,
  so the whole-circuit benches (convert, current, spread, supply) limit the step to
  1 ns. The supply case then ran in 68 s, and convert at tt_1v80_27c gave a ratio error
  of 0.966 % (0.97 % before) in 170 s.
- The same ss run showed SEL taking 30 ns to settle after the first U-to-D edge and
  landing on the Vbe floor. The first-pair flag was clocked by the same tap as SEL
  (down5), so its change could reach SEL's input through Xnext inside SEL's hold
  window. That run used the trapezoidal rule with phase_sequence's default step limit
  (232 ns), so whether the race or the integration made the 30 ns was not separated.
  The flag is now clocked by down7, which removes the race either way, and the rerun
  gave the right floor.
- Merged with the armed PHASE latch (note "PHASE latch armed by the blanking"),
  settled became a flip-flop that takes up0 once delayed has caught up with it and CMP
  agrees with state. It is clocked only while settled differs from delayed, because
  delayed stays equal to up0 for the whole phase, and a clock from agreement alone
  would have ended the blanking at the very edge that CMP makes in mid-phase.
- phase_sequence at ss_1v62_m40c then showed settled falling inside one 1.5 ns step,
  with its clock low, as the RC crossed the threshold of the sensing inverter, even
  with gear. The bench had no step limit. With a 1 ns limit, as in the whole-circuit
  benches, it passed at the three corners and at ff_1v98_125c_rchigh and
  ss_1v62_m40c_rclow, in 55 to 96 s.

Ratio spread and the comparator offset
--------------------------------------

ratio_spread stayed above 0.1 % after the comparator's delay spread was cut (0.104 %
on the schematic core, 0.124 % on the extracted core in CI). Three runs found its
cause, all of spread samples at tt_1v80_27c:

- Settling of the early pairs. Twelve samples run to pair 7 gave the same ratio from
  pairs 2 and 3 as from pairs 6 and 7 within 0.01 %, so the short run is not the cause.
- Mismatch by block. Copies of the sample decks in which the kit devices of every
  block but one took a model with mismatch switched off, twelve samples each, gave
  sigma over mean of 0.074 % with mismatch in the comparator and Schmitt trigger only,
  0.058 % in the readout core only (input pair, switches, capacitor) and 0.047 % in the
  bias blocks only. Together they make up the 0.12 %.
- Offset. A 10 mV source in series with the input pair's gates on INN, without
  mismatch, moved the ratio by +0.075 %. The offset drops out of a pair only if P in U
  phases and Q in D phases carry the same capacitance to ground. A pair lasts
  [2C(Vcm - L) + C_Q(Vcm_D - L) + C_P(Vcm - Vcm_D) + Vos(C_P - C_Q)]/I_R, and Q
  carries the cancel capacitor XCQC and, in D phases, INN, while P carries neither.
  With 45 fF from P to VSS the same offset moved the ratio by +0.040 %, and with 100 fF
  by +0.006 %.

The offset of the input pair and of the comparator's first-stage loads reaches the
ratio through that imbalance, so the comparator and core shares were mostly one term.
The 30 spread samples at tt_1v80_27c (gear, after the wider floor switches) gave
0.120 %, and the same 30 samples with an ideal 100 fF from P to VSS gave 0.062 %. The
ratio itself moved from 0.9911 to 0.9883, because the extra load on P adds to the
additive terms of each U phase. The readout core now carries a 100 fF MIM from P to
VSS (XCPB).

Plate balance capacitor
-----------------------

A pair lasts [2C(Vcm - L) + C_Q(...) + C_P(...) + Vos(C_P - C_Q)]/I_R, so the
comparator offset drops out only if P and Q carry the same capacitance to AC ground in
the phase where each ramps. Q carries XCQC (38 fF to QC, which is driven) and, in D
phases, the comparator's negative input INN. P carried neither. Debug runs of the
spread deck at tt_1v80_27c without mismatch, with a 10 mV source in series with the
input-pair gates on INN, gave these ratio changes:

.. list-table::
   :header-rows: 1

   * - Added from P to VSS
     - Ratio change
   * - none
     - +0.075 %
   * - 45 fF
     - +0.040 %
   * - 100 fF
     - +0.006 %

Mismatch runs by block gave spread shares of 0.074 % (comparator) and 0.058 %
(readout core), most of it this offset term.

- XCPB, a 6.8 um square cap_mim_m3_1 (98 fF typical), now ties P to VSS with its top
  plate on P and its bottom plate on VSS.
- It sits under XCAPB, where the P riser crosses its top plate contact in metal4. Its
  bottom plate strip drops in metal4 to the VSS track. The capacitor row moved up by
  7.4 um to make room, and the core grew from 58.2 x 56.4 um (3283 um2) to 58.2 x
  63.8 um (3712 um2).

Magic counts metal4 over a MIM as metal3 to metal4 overlap, and on XCPB that overlap
lands between P and VSS, where plate_balance counts it as wiring. With the generator's
full top plate contact and a short metal4 stub from the riser, the extraction gave P
27.6 fF against Q 20.9 fF (27.6 %). With the contact cut to a 0.32 um strip (ccov +5)
on the line of the riser, a 0.3 um riser, and one more micron between the bottom
plates of XCPB and XCAPB, ``signoff run signoff/readout_core.toml`` passed with DRC
clean, LVS matched (28 devices), plate_balance 9.5 % (6.5 % before) and the planted
layout fault caught by lvs. The margin on that row is now small.

Extracted to VSS, P is 23.3 fF, Q 21.2 fF, INN 6.2 fF, IR 1.7 fF and QC 1.3 fF
(21.7, 20.4, 6.2, 1.7 and 1.3 fF before). Q gained 0.8 fF from its longer riser.

The whole-circuit benches on the extracted core, before and after:

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figure
     - Before
     - After
   * - convert, tt_1v80_27c
     - ratio_error_pct
     - 0.824
     - 1.121
   * - convert, tt_1v80_27c
     - t_valid_us
     - 5.223
     - 5.402
   * - convert, ss_1v62_m40c
     - ratio_error_pct
     - 0.647
     - 0.592
   * - convert, ss_1v62_m40c
     - t_valid_us
     - 6.615
     - 6.896
   * - switch_drop, tt_1v80_27c
     - e_drop_pct
     - 0.0078
     - 0.0078
   * - switch_drop, tt_1v80_27c
     - m_drop_pct
     - 0.0263
     - 0.0265
   * - supply, tt_1v80_27c
     - shift_c
     - 0.164 C
     - 0.363 C

At tt_1v80_27c X rose from 13.468 to 13.566 (+0.73 %), while the Vbe swing that the
reference ratio takes rose from 694.4 to 701.4 mV (+1.0 %), so the ratio error grew by
0.30 %. At ss_1v62_m40c X rose by 0.76 % and the Vbe swing by 0.69 %, and the error fell
by 0.06 %. The larger swing fits "Settling of M after the PTAT-to-Vbe flip": the leg in
a Vbe U phase carries I_R less the share that charges P, and that share grew with XCPB
(inferred, not separated in a run). t_valid_us grew by 0.18 us at tt_1v80_27c and 0.28
us at ss_1v62_m40c with the longer pairs. The offset runs above were not repeated on the
new core, and spread, current and the ff corner were not rerun.

The supply shift at tt_1v80_27c more than doubled. X was 13.454, 13.467 and 13.460 at
1.62, 1.80 and 1.98 V before, and 13.572, 13.566 and 13.543 after, so it now falls with
the supply by 0.21 %. No run separated the cause. supply at ss_1v62_m40c, which gave the
worst shift before (0.500 C), was not rerun and is the next run to make.

Model comparator delay before the trip at ff, 125 C
----------------------------------------------------

The first model run at ff_1v98_125c stopped in its readout run at 125 C: the Schmitt
output rose 2.1 to 2.4 ns before P crossed INN in the U phases and fell 10.9 ns after
the crossing in the D phases. The comparator's own offset moves the two kinds of
decision by opposite times, and at that corner it outweighs the delay of the rising
decisions. The measurement now takes the output edge from 30 ns before each trip, and
t_d is the mean of the two kinds, which leaves the offset out (4.3 ns there). tests
readout-8 holds a case with rising decisions before the trip.

Model readout run under mismatch
--------------------------------

The first ``make sweep-mismatch`` at tt_1v80_27c stopped in the readout runs of two of
its three samples. In sample 1 at -40 C the comparator's offset moved its rising
decisions 130 to 137 ns before the trips and its falling ones about 150 ns after, so
the bench stepped CMP 20 ns after a trip while the comparator had not decided yet.
The bench now waits for the comparator's decision where that comes later than the
20 ns (the lag enters the phase times through the carry term), and the delay is taken
from up to 500 ns before each trip. The logged edge times have six digits, 10 ps at
6 us, which once put a decision that CMP had waited for just after its edge, so the
check allows 1 ns. The second run of all three samples passed (datasheet, "Longer
sweeps"), and tests readout-8 and readout-9 hold early and late decisions.

Model interpolation stepped the reading by 0.13 C
-------------------------------------------------

With the block-run parameters of tt_1v80_27c and a quadratic through the three nearest
of the five temperatures, the trimmed model reading jumped by 0.13 C at 63.5 C, where
the quadratic changed points (from -0.064 to +0.065 C). The D-phase terms follow the
voltage dependence of the plate load on Q, which bends more than a quadratic over
73 C. The model now takes the polynomial through all five points. The worst trimmed
error of the exact pair times at that corner fell to 0.029 C (alpha 11.67).

Quantisation at a coherent trim point
-------------------------------------

The first model runs, with the controller timing on the rising edge only and alpha at
12.5, gave error_c of 1.45 C at tt_1v80_27c, 1.44 C at ss_1v62_m40c and 2.56 C at
ff_1v98_125c, each at -40 C in the case where the clock was coherent with the
oscillator at the 0 C trim point. The exact pair times alone gave 0.56 C at tt and
0.85 C at ff with alpha 12.5, so the rest was the count quantisation that design
review M1 predicted. The controller now times every pair on both clock edges, and
alpha is 11.5 (ALPHA = 2944). Its residual from the exact pair times is stated once,
in doc/conversion.rst ("alpha"), from ``make alpha``.

A deliberate fault and the model
--------------------------------

Before choosing the circuit fault for the model, a wider and lvt discharge device on
VCM (w = 4.2 um, l = 0.15 um) was tried at ff_1v98_125c. Its leakage moved VCM by
0.4 mV at 125 C and error_c by 0.02 C, so it was not kept as a fault. Rs of three
units instead of four (tests/faults/rs_three_units.patch) gave error_c of 3.33 C at
tt_1v80_27c, with the model still within 0.014 % of the transistors, so only the model
catches it.

Controller through the stock flow
---------------------------------

``make flow`` runs flow/flow.tcl, which takes rtl/rumble_flip_ctrl.sv through
OpenROAD-flow-scripts on sky130hd into build/flow and then reads 6_final.odb with the
flow's RCX parasitics in one OpenROAD session per corner. The flow repairs at
ss_n40C_1v60 and ff_n40C_1v95 with a hold margin of 0.05 ns, and the SDC carries the 5 %
derate. At 1.60 V the cells are slower at -40 C than at 100 C, so ss_n40C_1v60 is the
slow corner. route_violations adds the antenna violations that check_antennas finds on
the final database to the detailed router's count.

Figures of the RTL at ded5503, which adds through a Kogge-Stone adder of its own, with
2 threads:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_n40C_1v60
     - ff_n40C_1v95
   * - setup slack
     - -1.099 ns
     - 1.807 ns
   * - hold slack
     - 0.034 ns
     - 0.089 ns
   * - route violations
     - 0
     - 0

The worst setup path at ss_n40C_1v60 runs from pair_be to sum_ptat[5], through the
select of the sum, the low bits of the prefix adder and the overflow and complete terms
that steer the accumulator's load. The divisor, the other accumulator, the reading, the
product and the remainder all miss by 0.8 to 1.0 ns as well. The flow took 412 to 532
s, of which global routing (pin access and repair) and detailed routing take about
three quarters.

- rst_n had no input delay, and the figure session stopped at check_setup. It is now
  timed as an input released on clk, with recovery and removal checks, because the RTL
  has no reset synchroniser of its own.
- The first run on the RTL at 32dd9be gave -9.405 ns at the slow corner, on step[1] to
  remainder[31]. That path decodes step == 1 for the minuend select, ripples through the
  35-bit subtract in kit full-adder cells and selects the remainder on fits. Without the
  kit's adder map (ADDER_MAP_FILE empty) the worst slack became -6.464 ns, on trim_b[1]
  to reading[4]. The 18-bit offset sum there is a chain of 15 maj3_2 cells at 0.82 ns
  each. The remainder registers are at -6.20 ns and the pair accumulators at -5.45 ns.
- SWAP_ARITH_OPERATORS with OPENROAD_HIERARCHICAL = 1 lets OpenROAD swap in prefix
  adders, and its own final report gave -3.30 ns. Its hierarchical database left 466
  loaded nets without parasitics in the figure session, so the flow stays flat.
- The layout of the -6.464 ns run has -4.81 ns at ss_100C_1v60 and +0.88 ns at
  tt_025C_1v80.

The prefix adder, narrower divider and later pair add of ded5503 took the worst slack
from -6.464 to -1.099 ns at 8 ns. The clock was then set to 100 MHz +-5 %, so the flow
is constrained at 105 MHz (9.52 ns), and the same RTL gave +0.079 ns.

- The controller with timers on both clock edges, its sums judged a clock after they
  are added and a non-restoring divider (ee704ee) gave -0.066 ns at 9.52 ns, on
  trim_b[1] to reading[4]. trim_b entered the offset sum straight from its pin, behind
  the 2.38 ns input delay that the SDC gives every host input.
- The controller now holds trim_a and trim_b in registers from the start request, as it
  holds n_pairs. The flow then gave +0.194 ns setup and +0.126 ns hold at the slow
  corner with no violation, in 416 s.

CI time with the model bench
----------------------------

The fresh-clone CI of aa53fd0 passed (SIGNOFF PASS on both configurations) but took
2127 s, against the 30-minute aim: the rows took 1329 s and the planted faults 790 s,
most of it the model fault, which reruns the model bench at three corners. The model
bench ran two ngspice runs at a time and then its error bench as one Icarus process of
about 200 s. It now starts its six simulations together and shares the error bench's
cases over four vvp processes. At tt_1v80_27c on an otherwise idle machine the bench
went from about 7 minutes to 3.2 minutes, with the same figures (error_c 0.5625 C,
x_error_pct 0.0059 %) and the same 952 trimmed readings. The fresh-clone CI of 21af41d
then took 1798 s, with the faults at 430 s and every figure as before, but the run of
4ee4b7e took 2087 s (faults 485 s) with the same figures, so the time varies by five
minutes between runs and the aim is not held with margin.

CI time on two cores
--------------------

The fresh-clone CI of b276c9c passed in 2339 s on eight cores with 14,531 s of CPU
(242 minutes, /usr/bin/time around .ci/run), so on a machine of two cores it would
pass its 120-minute limit. What each part cost, and what was done:

- The model bench's error bench took about 340 s of CPU at each of its six corner runs
  (three for the rows, three for the model fault) in Icarus. It is now built with
  Verilator and runs in 12.7 s at tt_1v80_27c with the same lines, after a build of
  about 25 s. Two changes were needed for Verilator. The model's oscillator was
  stopped by a disable of its named block from the EN-falling process, which Verilator
  does not take, so every wait is now a fork of the delay and EN's falling edge. And
  the bench's start pulse, two non-blocking assignments in a task called from an
  initial block, never reached the controller in Verilator, so start now changes 1 ps
  after the clock edge, which the controller takes on the next edge as before.
- The model bench started six ngspice runs and then four vvp processes at each of three
  corners together, beside signoff's own eight jobs. It now runs at most a third of
  the cores (nproc, rounded up) at a time, one on a machine of two cores and three on
  eight, and starts a run beyond its first only while fewer processes are running than
  there are cores. The first two fresh-clone runs of these changes ran one at a time
  in fact: signoff sets OMP_NUM_THREADS=1 for its jobs, and nproc reads that as one
  core. The model fault then ran its three corners alone on three of the eight cores
  for 770 s and 980 s at the end of those runs. nproc now runs without that variable.
- The supply bench ran its five short conversions one after another in one deck (about
  15 minutes a corner under load, the longest single run). They are now five runs of
  the spread deck, with a .temp and a .param vdd each, two at a time on eight cores.
- Every conversion went on in steps of 2 us until its count of PHASE falls, so each
  run simulated up to 2 us past its last edge. The runs now stop at each PHASE edge
  and end 20 ns after the last fall. The current bench drops EN 20 ns after pair 3 and
  ends 3 us later, where it ran to 25 us with EN falling at 22 us.
- The first fresh-clone run of these changes (bfb68b0) also let EN rise at 0.2 us
  instead of 1 us. It took 1729 s and 8,453 s of CPU, and every row kept its figure
  within a tenth of its margin but one: supply_sensitivity at ff_1v98_125c read
  0.530 C against 0.591 C, a move of 15 % of its margin, from X at 1.98 V moving by
  3.3e-4. The model's whole-circuit run at ff_1v98_125c and 27 C (also 1.98 V) showed
  the same: X 13.41810 with 1 us of power-down, whether the run stopped at its PHASE
  edges or in steps of 1 us (1e-6 apart), but 13.42257 with 0.2 us and PHASE-edge
  stops and 13.42050 with 0.2 us and 1 us steps. The cause was not separated: with EN
  at 0.2 us the result also depends on where the run stops, which with 1 us it does
  not. EN rises at 1 us again in every conversion.

Larger time steps were tried on spread sample 1 at tt_1v80_27c and not kept. The 1 ns
limit with gear took 121 s of CPU. Gear at 2 ns clocked the TYPE flop at the PHASE rise
of pair 2 instead of the fall that ends it, so every pair read as a Vbe pair. The
trapezoidal rule with xmu 0.4 at 5 ns read no Vbe pair at all. Gear at 5 ns
with trtol 1 kept the labels and moved the ratio by 1e-4, for only a fifth less time.
Device bypass (option bypass=1) took a fifth less time and moved the ratio by 4e-5,
against a sigma of 5.9e-4 over the samples. The step limit stays at 1 ns.

Three fresh-clone runs of these changes measured the result (make ci-times): 1729 s and
141 CPU-minutes on bfb68b0, 2136 s and 170 on b0c90aa, and 2372 s and 252 on 5e9e3cf,
all with SIGNOFF PASS and every planted fault caught. The work of the three is nearly
the same, but the host was not: spread sample 1 alone on an idle machine, with the same
16,417 time points and 47,958 Newton iterations, took 116 s of CPU at 07:44 and 164 s
at 10:08, and a spread sample in the three runs took 87, 105 and 169 s. Counted in
each run's own spread samples the whole CI is 90 to 97 samples, against the 30 that
ratio_spread needs alone. Neither the 30-minute nor the 120-CPU-minute aim is held at
the slower host speed, and ci_time stays pending. What is left is work that rows judge:
30 spread samples, 15 supply runs, 30 readout runs and 6 whole-circuit runs of the
model bench and its fault, 3 conversions to pair 7, and the controller's flow.

Dynamic element matching
------------------------

A deck of ptat_core, ptat_opamp and vbe_leg with the ramp and leg currents steered as
in a U phase, 30 fixed-seed samples at tt_1v80_27c, gave X a spread of 3.9 % sigma/mean
(mean 13.38). The op-amp's offset (2.32 mV sigma) set most of it through I_u·R, and the
I_A and I_M units and the resistor ratios 2.2 % more. With rotation and chopping,
benches/dem_x_spread.sp (the same blocks stepped through the 16 states in one run a
sample) gives 0.295 % combined as the controller combines it, against 3.02 % with the
state held at 0 (``signoff sim signoff/rumble_flip.toml dem_x_spread -j 2``, 30
samples, about 5.5 s of CPU a sample). After the roles' order changed (dem_step_settle
below) the fresh-clone CI run of ccda97c gave 0.295 % (0.2947 %) and 3.16 % with the
state held at 0, whose roles now fall on other units.

- Rotation. Each of the eight core units reaches VB, IA, IM or VA through a one-of-eight
  pfet_01v8_lvt selector driven straight by the active-low one-hot SN lines: 64
  switches and no decoding, against 80 devices for four switches and a NAND3 a unit.
  The former A and M output units feed VA as fixed units. The largest off-switch
  current at ff, 125 C, 1.62 V with IA forced to 1.05 V was 1.6e-6 of a unit.
- R became two parallel strings of eight segments (still 100 kohm, four times the
  area), so its mismatch is like that of Rs; dem_x_spread went from 0.315 % to 0.295 %.
  What is left is estimated (not simulated apart) as the pnp's IS between Q1 and Q2
  (about 0.16 %), the ratio Rs/4R (0.14 %) and the two fixed units (0.12 %); the aim
  of 0.15 % is not reached.
- Chopper. With standard pfets as output switches, O1 sat at 0.96 V at ss, -40 C and
  start-up there slowed to 4.1 us, one of 30 samples to 6.3 us: the switches are lvt.
  The input transmission gates at 2 um cost 2 degrees of phase margin at ff, and the
  switches took the margin at ff, 1.62 V, -40 C to 56.8 degrees; Cc went from 0.8 to
  0.9 pF (worst 61.5 degrees, both chop states within 0.001 degree). Start-up at ss
  rose from 2.61 to 3.14 us, under mismatch to 3.36 us (limit 5 us).
- opamp_ac and noise computed their starting guesses at 27 C; at ss, 125 C and at ff,
  27 C they fell into the zero-current state with the new devices. The guesses now
  follow the run's temperature, with a reset before each operating point.
- dem_x_spread runs without KLU: with it the transient stopped at the EN edge with
  "timestep too small".
- Phase logic. No flip of the present sequence has all four currents on their dumps at
  once: at the PHASE fall that opens a Vbe pair (tt) I_R is dumped from 0.46 to
  3.39 ns, I_A leaves its dump at 0.72 ns, I_M stays on its leg until 3.42 ns and I_E
  stays on its leg throughout. The state therefore steps in the window in which I_R is
  on its dump and both plates float (1.37 to 2.46 ns at tt), where no current reaches
  P or Q; the unit switches' charge lands on VCM, M and E, which are not joined to a
  plate then. Putting all four currents on their dumps would take a dump pulse at
  Vbe-opening edges in the leg steering and a change of the flip order's rules, and
  was not made. The unit counter, a four-flop Johnson counter, takes the step clock
  directly. CH turns over only at the steps that leave unit 0 (see dem_step_settle
  below); its flop is clocked by a gated copy of the step clock (dlclkp) enabled by a
  NOR2 of j0 and j3, because a ripple from the counter would push its edge out of the
  window. The state is 16 kit cells (222 transistors): the clock AND, the gate and its
  NOR2, a flop for CH, the Johnson counter and eight NAND2 selects. The margins inside
  the window (first edge after it opens, last edge before it closes) are 0.66 and
  0.37 ns at tt, 1.23 and 0.62 ns at ss and 0.47 and 0.26 ns at ff (``signoff sim
  signoff/rumble_flip.toml phase_sequence`` at each corner).
- A whole cycle of the phase logic (34 pairs of 400 ns) cost about 520 s of CPU a
  corner with the first state logic and 240 to 270 s with the present one, run alone
  (417 s in CI beside other runs), against about 75 to 140 s for phase_sequence's six
  pairs, because each flip costs
  5 to 8 s at reltol 1e-4. Two planted faults rerun a row's bench at every corner, so
  the cycle runs in its own bench (dem_cycle, at tt), and phase_sequence judges the
  steps' timing at every corner. At ss_1v62_m40c the cycle run lost a PHASE edge near
  pair 32; in trial runs at tt with reltol 1e-3 and 3e-3 it lost one at pair 9, where
  the blanking's settled flop took a clean clock edge with its data stable for 32 ns
  and did not capture. Each loss followed a step at which CH fell and the unit
  counter moved. Whether it was numerical or coupling in the circuit was not
  separated. With the state logic of dem_step_settle below (the counter on the step
  clock, CH through its own gated clock) the cycle kept every edge at all three
  corners (``signoff sim signoff/rumble_flip.toml dem_cycle`` at tt, ss and ff, 240 to
  270 s each); the row still runs at tt only.
- dem_step_settle. A 5 mV source in series with INP, ahead of the input chopper, split
  the two chop states' X by 6e-5 %: it only moves the input and is no offset. A delvto
  of 5 mV on the first input device moved its threshold by 5 mV at tt, 27 C but by
  22 mV at ff, 125 C, and a delvto scaled down from that read 21 mV, so the kit's
  models do not take delvto linearly. The offset is now a current into D1, the first
  input device's drain (behind the input chopper, ahead of the output chopper), scaled
  in each run from two short runs so that half the chop states' difference of VB - VA
  is 5 mV (5.08, 5.13 and 5.02 mV read back at tt, ss and ff). The stepping X against
  the static X read 0.037 % at tt, 0.031 % at ss and 0.068 % at ff, against 0.05 %
  (``signoff sim`` of the bench at each corner), with CH turning over at every step.
  The step from chop state s to the other moves I_R by about 2a with a = Vos/dVbe,
  and the loop's transient takes a charge from the Vbe pair that follows; in the
  combined 1/X the two chop states' errors cancel to first order and leave about
  2a²·tau/T_be. Second attempt: CH turns over only at 2 of the 16 steps, those that
  leave unit 0, so that residual falls by eight. It read 0.089 % at ff: the chop was
  not the cause. The pair times of that run showed every Vbe pair of the stepping
  cycle 3 ns (0.085 %) longer than in the static states, in both chop states, and the
  two pairs after a chop turn-over 13 and 16 ns off with opposite signs, which cancel.
  After each step I_R dipped by 2 % for about 200 ns: the unit that joined VB came
  from IA, and its drain fell from VCM to VB (0.23 V at ff, 125 C), on the loop's
  high-impedance side. Third attempt: the roles rotate the other way (the IA and IM
  units are u-1 and u-2), so the unit that joins VB comes from VA, and the one that
  joins the loop group comes from IM into VA, Q1's emitter, where the charge sees
  about 1/gm of Q1 rather than R. The dip is 0.13 %, and the row reads 0.0042 % at tt,
  0.0041 % at ss and 0.0061 % at ff. With the new switch order, CH turning over at
  every step read 0.015 % at ff; the two turn-overs a cycle are kept.
- The convert bench's log holds one "doAnalyses: Too many iterations without
  convergence" at each corner, at the stop on the first PHASE rise; the run
  goes on and its figures were the same in the fresh-clone runs of 32403cc and
  ccda97c. Its cause was not looked into.
- CI budget. dem_x_spread and dem_step_settle took 219 s of CI wall time together in
  the fresh-clone run of ccda97c, against 180 s: dem_step_settle's three runs took 36 s
  of CPU each on an idle machine and 55 s there, and waited for cores that the model
  and supply benches held. It is recorded with ci_time in signoff/pending.
- Controller. The first cut with the chop states' sums apart ended the flow at
  -2.16 ns of setup slack: an XOR of the pair count fed a 4:1 multiplexer in front of
  the timers' adders, and a 43-bit adder formed S as a multiplicand. The chop state and
  the selected sum are now registered at each pair's end, and one 20-step pass forms
  S = P0·B1 + P1·B0 with S as a multiplier later. About 1 ns was still missing: ABC's
  area recovery chained maj3 cells (0.8 to 1.0 ns each at the slow corner) into ripple
  carries. Timed on synthesis netlists without wires, the new controller went from
  -1.08 to +1.21 ns with maj3 excluded (1.4 % more cell area), the one before from
  +0.03 to +1.83 ns. flow/config.mk now excludes maj3; the flow ends at +0.454 ns
  setup and +0.110 ns hold with 54,602 um2 of cells (35,689 before), and the
  arithmetic after EN falls takes 144 clocks (74 before).
- Controller, again. With the chop in states 1 to 8 the chop decode became a compare
  of (passed + 1)/2, and the flow of the fresh-clone CI run of 32403cc ended at
  -0.569 ns of setup slack at the slow corner. The decode is not on the failing path:
  ABC mapped the divider's 48-bit step differently, and the path began at the
  remainder's sign, which fanned out through three buffers as the operand inversion
  and carry in of the adder. The step now forms the difference and the sum side by
  side and the sign picks one behind them, and the chop decode reads passed mod 32
  (1 to 16). Timed on synthesis netlists at the slow corner with reg-to-reg paths
  only and buffering but no wires, the controller went from -0.06 to +1.03 ns (the one
  before the chop change: +1.21 ns); the same netlist with or3 and or4 cells excluded
  gave +0.90 ns and was not taken, and the plain + and - operators in place of the
  prefix adder gave -0.81 ns. ``make flow`` ends at +0.391 ns setup and +0.095 ns hold
  with 54,834 um2 of cells (734 s). The stock flow reads no clock period from
  flow/constraint.sdc, whose period is a Tcl variable, so ABC maps with the typical
  library and no delay target; targets of 9520, 4000 and 3000 ps set directly left
  the netlist unchanged.
- ratio_spread. Under mismatch the chop step between pair 2 (state 0) and pair 3
  (state 1) moves I_R by twice the offset over dVbe (about 9 % sigma), so the period
  ratio of the spread bench's short conversion would measure the op-amp's offset, not
  the readout. The macro's wiring has a zero-volt sense in I_R, and the spread bench
  divides each pair's ramp charge (I_R integrated over the pair) by its swing; with a
  constant I_R this is the period ratio (tests/conversion.test, figures-10).

Inaccuracy under mismatch and the one-point trim
------------------------------------------------

- Judged at the nominal point only. The inaccuracy row runs the model on the nominal
  block runs of each corner, so a part's own mismatch never reached a trimmed figure.
  dem_x_spread now sweeps -40, 0, 27, 100 and 125 C inside the run of each sample
  (``option temp`` in a loop, the draw held), and scripts/trim.tcl trims each sample
  with the controller's mu, ALPHA and pin rounding. ``make trim-corners`` gave at most
  0.47 C after the two-point trim in 90 samples, every sample worst at -40 C.
- One-point trim. Before dynamic element matching, a bias-only deck at tt with 30
  samples gave up to 5.4 C after a trim of B alone at 27 C with A at the samples'
  mean: X spread by 3 %, and a slope error of that size reaches several C at 125 C.
  With rotation and chopping the same trim, A fixed at the typical part's two-point
  value and B set at 27 C with an offset of -11/64 C, gives at most 1.09 C in 90
  samples, over its 1.0 C aim in 3 of them. A gain trim about 0 K, the usual choice
  where Vbe's spread is PTAT, gave 1.33, 1.25 and 1.05 C at tt, ss and ff on the same
  samples against 1.09, 1.05 and 0.91 C for the offset: after rotation the remaining
  spread is not of that shape. Pivots of the gain from -1000 to -50 C were tried the
  same way in a scratch script and none was better than the offset at every corner.
- The X spread at ff. The same run gave 0.302 % sigma/mean at ff_1v98_125c, just over
  the 0.3 % of the dem_x_spread row, which judges tt only (0.295 %). It is not cut.
- alpha's residual. The documents gave two sets of figures for the residual of alpha,
  from different runs' tables and no committed script. scripts/alpha.tcl now fits
  alpha from a run's tables with the model's own interpolation and returns the
  controller's 2944; doc/conversion.rst holds its figures.
- Count quantisation. The script splits the nominal error after trim: 0.08 to 0.18 C
  from the exact pair times, and up to 0.67 C more from the count when the clock is
  coherent with the oscillator at the converted temperature (datasheet, "Error after
  trim at the nominal point"). Its cut, a finer time base or a dither of the edges,
  is a new block and is not built.
