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
