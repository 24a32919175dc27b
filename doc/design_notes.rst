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
  and Q loads to VSS within 10 % of each other.

| Net | Extracted to VSS | Schematic estimate before the layout |
|---|---|---|
| P | 21.7 fF | 20 fF (CBOTP, CWP) |
| Q | 20.9 fF | 20 fF (CBOTQ, CWQ) |
| INN | 6.2 fF | 2 fF |
| IR | 1.7 fF | 3 fF |
