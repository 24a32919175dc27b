Design review
=============

The plan's review came before design work. It worked concrete cases by hand
calculation and ran no simulation. A second reading of
the plan and the specification added the cases R1 to R3. Rows C1 to C11 came from
the corner, mismatch and crossing runs. The conversion note (controller formats,
clock, n_pairs and the model's terms) had a review of its own before the controller
was written, which worked its cases by hand and in short scripts with a made-up
sensor and ran no simulator (M1 to M6). Rows T1 and T2 came from running the project
as CI does and as a new user would, in a fresh clone with an empty HOME. The plan for
dynamic element matching and chopping had a review of its own, by reading and hand
calculation (D1 to D6; D1 came from a mismatch run of the bias blocks). Rows D2, D3,
D4 and D5 are that review's findings 11, 12, 13 and 16, and rows 14 and 15 keep its
numbers. Rows N1 to N5
came from reading the inaccuracy's rows and documents against the runs behind them,
and from a mismatch run of the bias blocks at five temperatures. Each row gives the failing
case, its severity, the fix that the design carries (or why there is none) and the
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ss, -40 C, 1.62 V, enable after a long power-down. E rises at once and VCM
       charges slowly, so the first U ramp starts above VCM and the loop chatters at
       its own delay. The first real pair ends near 14 to 17 us.
     - serious
     - The oscillator is held (P and Q at VSS, I_R on its dump) until ready_detect
       sees VCM above F = E + 2 dVbe, where F is E plus I_E through two units of R.
       The ready latch then stays set until EN falls. VCM and F are pulled to VSS in
       power-down, so every start is the discharged case.
     - convert at every corner, from power-down with VCM discharged (first_pair);
       bias_start
   * - 2
     - ss, -40 C, 1.62 V, PTAT U phase. A standard-threshold gate at E (0.86 V) is
       nearly off, and I_R times its resistance is 4.5 % of the PTAT swing.
     - serious
     - The floor switch to E is a 48 um nfet_01v8_lvt beside an 8 um pfet_01v8,
       sized for I_R times Ron under 0.085 % of 4 dVbe. The switch to M is an NMOS
       with 1.4 V of drive.
     - switch_drop at every corner (project row floor_switch_drop); function at
       ss_1v62_m40c
   * - 3
     - Make-before-break steering of I_R joins P and Q across the capacitor at every
       U-to-D edge and loses 0.5 to 1.4 mV per D phase.
     - serious
     - I_R moves plate, dump, plate, and is never on P and Q at once. Make-before-break
       is used only between a current and its dump.
     - phase_sequence (order_faults at every corner); convert; spread
   * - 4
     - TYPE changing on the U-to-D edge makes a controller that tags a pair at its
       closing edge swap T_be and T_ptat (X near 1.1 instead of 14).
     - serious
     - TYPE is a flip-flop clocked on the PHASE falling edge that opens a pair. The
       measurement labels each pair from TYPE at the PHASE rising edge inside it.
     - phase_sequence (type_faults); convert through the TYPE pin; tests
       figures-3; logic (logic_bench), which caught a closing-edge tag among
       mutants run by hand on the controller before it timed both clock edges
   * - 5
     - Whole-pair averages of VCM, M and E carry the leg sources' mismatch, because
       the legs step at every flip (spread 0.5 to 0.8 % against the 0.1 % row).
     - serious
     - VCM and M are taken over the last tenth of Vbe U phases, VCM and E over the
       last tenth of PTAT U phases.
     - convert and spread (scripts/conversion.tcl); tests figures-1
   * - 6
     - The additive error from loop delay and injection (2 s t_d) moves X by about
       0.7 % at 5 ns, more than the 0.5 % agreement row allows if the model leaves
       it out.
     - serious
     - The model will carry the delay from comparator_delay and the injection per
       corner.
     - model_agreement, pending until the model exists; comparator_delay prints t_d
       now
   * - 7
     - At the D-to-U flip the comparator is only s t_d past its threshold while
       charge sharing moves P - Q about 11 mV the wrong way, so it can re-trip and
       lock into short D phases.
     - serious
     - PHASE passes through a latch that can only move the way that ends the phase
       in progress, and is armed for the next edge only after a blanking interval
       (an RC of about 40 ns, longer than the flip sequence) and once CMP agrees with
       it. The comparator input switches move inside the blanking.
     - phase_sequence (a CMP glitch inside the blanking is ignored); convert at
       every corner; spread, whose samples carry both signs of offset
   * - 8
     - A 0.5 pF VCM capacitor gives a settling time constant twice the tenth of a
       PTAT phase that the plan allows.
     - minor
     - C_dv is about 0.2 pF.
     - convert (function rows, first_pair)
   * - 9
     - In power-down a PTAT-biased comparator leaves the Schmitt trigger's input at a
       leakage-set level and draws tens of uA at ff, 125 C.
     - minor
     - Every node is held at a rail in power-down, the comparator output at VSS.
     - current (powerdown_current)
   * - 10
     - A whole run holds about 1,400 us of transient and fits 30 minutes only at
       10 CPU seconds per simulated microsecond or less.
     - minor
     - Every bench's run time is measured and kept in the README.
     - README, bench run times
   * - R1
     - ss, 1.62 V: at -40 C only, source I_A loses saturation and X is 1.6 % high.
       A model with one parameter set per corner either misses it or applies it at
       every temperature, where the trim removes it.
     - serious
     - The model must take its parameters from block runs at -40, 0, 27, 100 and
       125 C at each corner's process and supply and interpolate them in error_c.
       On the transistors the case does not arise: I_R stays within 0.011 % from
       0.15 to 1.05 V at every corner, and I_R and I_A agree within 0.007 %.
     - source_flat at every corner (project row ramp_source_flatness);
       model_temperature_points on the pending list until the model exists
   * - R2
     - A 50 MHz clock at typical makes one PTAT plus one Vbe pair exactly 423
       clocks, so every pair of a type is rounded the same way and X is wrong by up
       to 1.3 % for any n_pairs.
     - serious
     - The controller must state a minimum clock frequency and n_pairs, and error_c
       must come from the controller's counts over all clock phases.
     - controller_clock_phase on the pending list until the controller exists
   * - R3
     - ff, 125 C: pair 2 still carries the bias's settling tail and comes out 0.7 %
       long. The bench skips it and passes on pair 4, while a controller that
       discards only pair 1 counts pairs 2 and 3.
     - serious
     - A pair counts as valid only when it and every later pair lie within 0.1 % of
       their settled durations. The convert bench prints the index of that pair.
     - convert (project row first_pair_counted: valid_from_pair at most 2 at every
       corner); tests figures-5 to figures-8
   * - C1
     - supply at every corner: the Q-side nmos dummy of the floor switch to E takes
       back charge in proportion to VDD minus Q, while the charge that it cancels
       does not move with the supply. X moved 0.9 % from 1.62 to 1.98 V (1.52 to
       1.57 C).
     - serious
     - The Q-side nmos dummy is gone. A MIM from Q to QC (38 fF) puts the fixed charge
       back in every PTAT D phase, after P is on VCM. QC steps to a pnp rail set by
       one unit current (floor_cancel), so the step follows no supply.
     - supply at every corner (supply_sensitivity); phase_sequence (QED falls after P
       is on VCM and rises after Q is on E)
   * - C2
     - spread, 30 samples: the comparator's delay moved with its own bias current,
       because every tail mirrored one 1 um by 1 um device (t_d sigma 0.69 ns).
     - serious
     - Bias unit and tails at L = 4 um, shorter loads, stronger later stages. t_d
       sigma 0.29 ns.
     - spread (ratio_spread); comparator_delay with 30 samples while designing
   * - C3
     - The comparator delay (7.4 ns at typical, 11.4 ns at ss) adds about 4 t_d to
       every pair and changes with temperature.
     - serious
     - Same change as C2. t_d is printed at -40, 27 and 125 C at every corner.
     - comparator_delay (comparator_delay, comparator_recovery at three
       temperatures)
   * - C4
     - M has no decoupling and settles through 4R after every PTAT-to-Vbe flip.
     - minor
     - None. M settles within 10 uV 0.8 us into a 6.4 us Vbe U phase at ss. A 0.5 pF
       capacitor made the ratio error slightly worse.
     - convert at ss_1v62_m40c (function)
   * - C5
     - The bias core has more than one DC solution, and mismatch could leave a
       sample in the wrong one.
     - serious
     - None needed. All 30 samples start within 2.67 us at ss_1v62_m40c.
     - bias_start with 30 samples (project row bias_startup_mismatch)
   * - C6
     - Crossing corners (make crossings, before C1 to C3): floor switch drop 0.113 %
       at ss, 1.62 V, -40 C with R and C low, and M switch drop 0.101 % at ff, 1.62 V,
       125 C, against 0.1 %.
     - serious
     - XQEN 48 um with its dummy at 24 um, XQM 3 um, XCQC scaled to 38 fF. switch_drop
       gave 0.083 % and 0.067 % at those corners.
     - switch_drop at every corner (floor_switch_drop, floor_switch_drop_m) and at ff
       with 1.62 V (floor_switch_drop_m_low_supply); make crossings for the R and C
       crossing, which the three corners cannot reach
   * - C7
     - A steering order that moves I_R from plate to plate joins P and Q across the
       capacitor (finding 3).
     - serious
     - Planted as a fault: the Q steering switch reads the first flip tap twice.
     - [[fault]] plate_to_plate_steering, caught by flip_order at every corner
   * - C8
     - Crossing corners: I_R fell 0.38 % from 0.15 to 1.05 V at ff, 1.62 V, 125 C,
       because the grounded-gate cascodes left their sources one Vsg above VSS.
     - serious
     - The cascode gates take CB, one unit through a replica cascode into 2.5 R, which
       rises as the cascode threshold falls. The cascodes are 8 x 2 um. 0.020 % at that
       corner.
     - source_flat at every corner (ramp_source_flatness) and at ff with 1.62 V
       (ramp_source_flatness_low_supply); opamp_ac at ff with 1.62 V
       (opamp_phase_margin_low_supply), where the larger cascodes cost 2 degrees
   * - C9
     - Crossing corners: at ff, 1.98 V, 125 C with R and C high, TYPE rose 1.2 ns
       before a U-to-D edge and pair 4 was labelled Vbe, so first_pair read 20.2 us.
     - serious
     - Not a circuit fault. A waveform of the old design showed a node of the TYPE flop
       flip inside one 0.24 ns time step with its clock, data and reset at their rails.
       Every run now uses gear integration with a 1 ns step limit. The PHASE latch can
       only move the way that ends the phase in progress, and the blanking ends only
       once CMP agrees with it.
     - phase_sequence (latch_runts and type_stray, in flip_order and pair_labels) at
       every corner, with CMP held on the wrong side for 95 ns and turning back after
       1 ns; convert at every corner (first_pair_counted); make crossings
   * - C10
     - spread, 30 samples: 0.12 % after C2. Mismatch in one block at a time gave 0.074 %
       (comparator), 0.058 % (readout core) and 0.047 % (bias). A 10 mV input offset
       moved the ratio by 0.075 %, because Q carries XCQC and INN in D phases while P
       carries neither in U phases, so the offset term Vos(C_P - C_Q) stays in a pair.
     - serious
     - XCPB, 98 fF from P to VSS, balances the plates. The same 30 samples with 100 fF
       on P gave 0.062 %.
     - spread (ratio_spread)
   * - C11
     - phase_sequence at ss, -40 C: the first-pair flag and SEL were clocked by the same
       tap, so the flag could reach SEL's input inside its hold window. SEL took 30 ns
       to settle and chose the Vbe floor for pair 2 (in a run with large trapezoidal
       steps, so the race and the integration were not separated).
     - serious
     - The flag is clocked two cells later (down7).
     - phase_sequence at every corner (pair_labels)
   * - M1
     - Conversion plan, fast corner, clock coherent with the oscillator cycle at the
       0 C trim point (99.91 MHz, eight phases). One count per pair moves X by
       1/170 + 1/340 = 0.88 %, or 1.4 C, and a coherent trim point carries its error to
       -40 C by a factor of 1.4: 1.66 C worst on a 0.01 C grid, against the 2.0 C limit.
     - serious
     - PHASE and TYPE are synchronised and timed on both clock edges, so N_be and
       N_ptat count half periods and at most one of the two timers rounds the wrong way
       by a whole count. The coherent bound is stated in the conversion note.
     - model (inaccuracy at every corner, with a clock coherent at 0 C among the cases)
   * - M2
     - error_c on a 5 C grid met the coherent points only by chance: 0.62 C on the grid
       against 1.34 C on a 0.01 C grid at the fast corner and 100 MHz.
     - serious
     - For every temperature of the sweep the bench adds a clock that is coherent there,
       at four phases, after a trim with that clock.
     - model (inaccuracy, error bench cases coherent and coherent_trim)
   * - M3
     - Abort in a D phase, then an immediate restart. The late synchronised fall of the
       old PHASE ended pair 1, so the real pair 1 (about 4.3 us at ss) was counted as a
       PTAT pair and the reading was about 6.5 C high with valid set.
     - serious
     - Pair 1 ends only at the first synchronised fall after a synchronised rise in the
       new conversion.
     - logic (abort mid-pair and restart, logic_bench)
   * - M4
     - The model's oscillator process waited out its delays and missed an EN rising
       edge that came while it still slept after an abort, so PHASE stayed low and the
       restart timed out.
     - serious
     - EN falling disables the running oscillator process at once.
     - logic (restart after abort, logic_bench)
   * - M5
     - The conversion note gave abort's effect on EN two ways (next clock, and at once).
     - minor
     - Abort drops EN on the next clock edge, rst_n at once.
     - logic (abort case)
   * - M6
     - C from the bare MIM pair left out the 115.5 fF that the extraction puts between
       P and Q, so kappa_P read 0.947 instead of 0.991 and the U phases' additive terms
       carried a 4.6 % share of the swing.
     - minor
     - C is the MIM pair from the readout run plus every extracted capacitance between
       P and Q in the corner's netlist.
     - model (model_agreement at every corner)
   * - T1
     - CI on a machine of two cores. A fresh-clone CI of b276c9c took 2339 s on eight
       cores and 242 CPU-minutes (/usr/bin/time), so on two cores it would run past its
       120-minute limit and fail. The model bench's error bench took about 340 s of CPU at each of
       its six corner runs in Icarus, its six ngspice runs and four vvp processes at each
       of three corners oversubscribed the cores, the supply bench ran its five
       conversions one after another, and runs went on up to 2 us past their last
       edge.
     - serious
     - The error bench runs in Verilator (12.7 s of CPU at tt against about 340 s, the
       same lines). Command benches run up to a third of the cores, rounded up, at a
       time, on cores that nothing else is using.
       The supply bench runs its five conversions as separate runs of the spread deck.
       Every
       conversion stops at its last PHASE edge, and the current bench drops EN after
       pair 3. No row, corner or sample count changed. A shorter power-down before EN
       moved supply_sensitivity at ff by 15 % of its margin and was put back. The
       three fresh-clone runs after the changes took 141, 170 and 252 CPU-minutes for
       the same work as the host slowed; the aims are not held and ci_time is pending.
     - the fresh-clone runs named in the README's run-time section (make ci-times)
   * - T2
     - make sim in a fresh clone failed at once, because the configuration simulates the
       extracted readout core and nothing had drawn it: every row read "not measured".
     - minor
     - make sim draws the layout first.
     - make sim in a fresh clone, time in the README's command table
   * - D1
     - X before trim carries the bias core's mismatch: 30 fixed-seed samples of ptat_core,
       ptat_opamp and vbe_leg at tt gave X a spread of 3.9 % sigma/mean, mostly the
       op-amp's offset (2.32 mV sigma) through I_u·R, and 2.2 % more from the I_A and
       I_M units and the resistor ratios. After a two-point trim the worst sample was
       0.84 C off from the bias core alone, after a one-point trim 5.4 C.
     - serious
     - The eight core units rotate through the Q2, I_A and I_M roles, the op-amp is
       chopped at its input and at its first stage's output, and R is two strings of
       eight segments. The spread is 0.295 % with the cycle combined (3.16 % with the
       state held, fresh-clone CI run of ccda97c), against the 0.3 % row; the 0.15 %
       aim is not reached.
     - dem_x_spread (30 samples at tt)
   * - D2
     - Rotation and chop stepped at every pair boundary from state 0: PTAT pairs see only
       odd states and one chop state, Vbe pairs the others, so the offset in the PTAT
       swing is not cancelled, while a state-visit check and a static 16-state average
       both pass.
     - serious
     - The state steps once per couple at the PHASE fall that opens a Vbe pair, the unit
       steps at every step and the chop at the steps that leave unit 0 (states 1 to 8
       chopped), the controller rounds n_pairs up to whole cycles, and dem_x_spread
       weights the states as the macro visits them.
     - dem_step_window (every corner), dem_states_visited (tt), logic (each type sees each
       state n/16 times, the controller's chop view against the model's)
   * - D3
     - A chop step moves I_u by twice the offset over dVbe, and the loop needs about
       1.2 us to settle to 0.01 % while a PTAT U phase lasts 0.78 us at ff, 125 C: a row
       for settling before the next trip is either trivially met or unmeetable, and
       measures the wrong thing.
     - serious
     - The step comes at the Vbe-opening edge, so the short PTAT pair follows a settled
       loop. The row compares the combined X of a stepping cycle with 5 mV planted at the
       op-amp's input pair against the combined X of the static states. First read
       0.068 % at ff against 0.05 %; the cause was the unit step, whose drain charge
       landed on VB and dipped I_R by 2 % at the start of every Vbe pair. The roles now
       rotate so that the unit joining VB comes from VA, and the chop turns over twice
       a cycle: 0.0042 % tt, 0.0041 % ss, 0.0061 % ff.
     - dem_step_settle (every corner)
   * - D4
     - The mismatch rows at 30 samples, 3 corners and 5 temperatures are 450 runs, each
       with a start-up transient, in a CI that already takes 30 to 40 minutes.
     - serious
     - One run a sample steps through the 16 states inside the deck (about 5.5 s of CPU a
       sample), built to sweep temperature inside the same run later. The phase logic's
       whole cycle (240 to 420 s of CPU a corner) runs at tt only, and the steps' timing at every
       corner in phase_sequence's six pairs.
     - the CI time in the README's run-time section
   * - D5
     - With the chop state held for a couple, X_s = Vbe/(dVbe + s·Vos), and a controller
       that divides summed times keeps (Vos/dVbe)^2: about 1.3 % at -40 C for a 4.4 mV
       offset, which a one-point trim cannot remove.
     - serious
     - The controller keeps the chop states' sums apart and forms X = 2/(1/X_0 + 1/X_1)
       (X = 8·B0·B1/(P0·B1 + P1·B0)).
     - logic (4.4 mV planted in the model at five temperatures and three corners: within
       2 LSB of the offset-free X, where the summed ratio is 65 to 527 LSB off),
       dem_step_settle
   * - D6
     - The plan steps the state while every current is on its dump node, but no flip of
       the sequence has I_R, I_A, I_M and I_E dumped at once (at tt, I_M stays on M until
       3.42 ns and I_E on E throughout, while I_A leaves its dump at 0.72 ns).
     - minor
     - The state steps while I_R is on its dump and both plates float (1.37 to 2.46 ns
       at tt), so no rotation charge reaches P or Q; it lands on VCM, M and E, which are
       decoupled and not joined to a plate then.
     - dem_step_window (the steps' margins inside the window at every corner)
   * - D7
     - Under mismatch the chop step moves I_R between pair 2 (state 0) and pair 3 (state
       1), so the period ratio of a short conversion carries the bias core's offset
       (about 9 % sigma) and ratio_spread would no longer measure the readout.
     - serious
     - The spread bench integrates I_R over each pair (a zero-volt sense in the macro's
       wiring) and compares the pairs' ramp charges with their swings.
     - ratio_spread (30 samples)
   * - N1
     - The inaccuracy is judged only at the nominal point of each corner, while every
       part is a mismatched one: the bias core's mismatch moves X by 3.16 % (sigma/mean,
       state held) before dynamic element matching, and nothing judged what is left of
       it after a part's own trim.
     - serious
     - trim_two_point_mismatch and trim_one_point_mismatch trim each mismatch sample on
       its own from dem_x_spread's run at -40, 0, 27, 100 and 125 C (one run a sample,
       the draw held across temperatures and states), with the controller's mu,
       ALPHA and pin rounding (scripts/trim.tcl). Worst two-point error 0.47 C in 90
       samples.
     - trim_two_point_mismatch (30 samples, tt), trim_two_point_mismatch_extremes (20
       each at ss and ff); make trim-corners (30 at each corner)
   * - N2
     - A one-point trim at 27 C, the one insertion a PMIC's test flow affords, gave up
       to 5.4 C in a bias-only deck at tt with 30 samples before rotation and chopping
       (B trimmed, A at the samples' mean), over the 2.0 C limit.
     - serious
     - Dynamic element matching brings the X spread to 0.30 % or less; trim_a is fixed
       at the typical part's two-point value (42908) and trim_b is set at 27 C with an
       offset of -11/64 C (datasheet, "Trim procedure"). A gain trim about 0 K was
       compared on the same samples and was worse at every corner. Worst 1.09 C in 90
       samples.
     - trim_one_point_mismatch (30 samples, tt), trim_one_point_mismatch_extremes (20
       each at ss and ff); make trim-corners
   * - N3
     - model_agreement compares the model with the whole circuit at 27 C, a point of
       the model's table, so the model gives the run's own values back there and an
       interpolation fault between the points goes unseen (a planted Rs fault left the
       row at 0.014 %).
     - serious
     - The model bench takes its agreement temperature from SIGNOFF_AGREEMENT_C, and
       make offgrid runs the whole circuit and the model at 63.5 C at every corner:
       0.0007 % tt, 0.0014 % ss, 0.018 % ff. The locked row stays at 27 C.
     - make offgrid (not in CI, for its cost); the Rs fault stays caught by inaccuracy
   * - N4
     - alpha (2944/256 = 11.5) had no script, and the documents gave two sets of
       figures for its residual (0.12 to 0.17 C with a best alpha of 11.52, and 0.14 to
       0.18 C).
     - minor
     - scripts/alpha.tcl fits alpha from a model bench run's block-run tables with the
       model's interpolation, checks its X against the model's own curve (within 6e-8),
       and splits the nominal residual into curvature, decision terms, pin rounding and
       count quantisation. It returns 2944; one set of figures stands in
       doc/conversion.rst and the datasheet.
     - make alpha on a model bench run
   * - N5
     - The README and datasheet quoted 0.64 C from the model bench's 5 C grid as the
       inaccuracy, while make sweep at 1 C steps had given 0.797 C at ff and make
       sweep-mismatch 0.86 C in a mismatch sample: the headline was below the worst
       known figure.
     - minor
     - The headline is the worst figure of any run, naming the run (0.86 C, make
       sweep-mismatch on aed150c), with the nominal and mismatch figures beside it.
     - datasheet and README, against the runs they name
   * - N6
     - In supply-ramp runs outside the benches, EN held high while VDDA ramped or
       dipped left the bias off.
     - serious
     - Datasheet: EN must rise with VDDA in range.
     - no bench; datasheet EN row and "Conversion"

Findings of the plans' review that are not built yet, and so have no covering run:

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Status
     - Test or run that will cover it
   * - 14
     - The controller's registers run on the free 100 MHz clock, in idle too; a 5 uW
       idle limit would conflict with synchronising start.
     - serious
     - Not built: the controller is ungated. Listed in signoff/pending
       (controller_power).
     - controller_energy, controller_idle_power and a check that a register held
       gated reads no clock power
   * - 15
     - A drawn leaf inside a listed parent hides its layout, so benches would simulate
       schematics while the documents claim drawn blocks.
     - serious
     - Not built: no block of the bias core is drawn. Listed in signoff/pending
       (drawn_bias_core).
     - each drawn leaf's analog configuration, and the README's table of which
       blocks each row held drawn
