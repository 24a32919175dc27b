# rumble-flip

rumble-flip is a duty-cycled die-temperature sensor IP for a power-management chip, on
SKY130 from 1.62 to 1.98 V and -40 to 125 C. A relaxation oscillator ramps one split
MIM capacitor with one PTAT current through Vbe and through 4·dVbe in alternate pairs
of phases. The capacitor is flipped about a common-mode level VCM after every phase,
so the comparator's offset cancels over each pair and no reset is needed. The pair
times give X = 4·T_be/T_ptat = Vbe/dVbe, free of R, C and the current, and a
controller turns X into a trimmed reading. Dynamic element matching keeps the bias
core's mismatch out of X: the eight core units rotate through the roles of Q2 and of
the I_A and I_M outputs, and the PTAT op-amp is chopped, in a cycle of 16 states that
the phase logic steps once per Vbe and PTAT couple; the controller combines the two
chop states so that the op-amp's offset cancels.

The whole circuit is hand-written SPICE on the kit's devices: nfet_01v8, pfet_01v8,
nfet_01v8_lvt, pfet_01v8_lvt, pnp_05v5, res_high_po, cap_mim_m3_1, and
sky130_fd_sc_hd cells for the phase logic. The controller rumble_flip_ctrl
(rtl/, SystemVerilog) times the pairs on both edges of a 100 MHz clock and goes
through the stock OpenROAD flow on sky130hd. A real-number model
(model/rumble_flip_model.sv) takes its parameters from block runs at each corner and
runs with the controller for the inaccuracy after trim. doc/datasheet.rst is the
datasheet, doc/conversion.rst the controller's and the model's design note.

```
 VDDA                                                                  VDDD
  |   ptat_core + ptat_opamp          readout_core                      |
  |   Q1:Q2 at 7:1 over R     IR  +-------------------+    +-------------------+
  +-->  I_u = dVbe/R  ------------>| steering, plates  |    |    phase_logic    |
  |     IA IM IE ----------------->| P, Q, split 2.5 pF|<---| flip sequence,    |---> PHASE
  |     M = I_M*4R --------------->| floor switches    |    | blanking latch,   |---> TYPE
  |     IF ICMP IRDY               | lvt input pair    |    | ready hold, SEL   |
  |      |    |    \               +---------+---------+    +----^---------^----+
  |      v    |     \                        | DIP DIN TAIL      | CMP     | RDY
  |   vbe_leg |      \                comparator --> schmitt ----+         |
  |   Q3, Rs = 4R, F  \                                                    |
  |   VCM = E + 4dVbe  +--------------> ready_detect (VCM > F) -------------+
  |     IG --> floor_cancel: QC steps to a pnp rail in PTAT D phases (from QED)
  |   SN0..SN7 (unit in Q2's role), CH (op-amp chop) <--- phase_logic, once per couple
 EN --> every block (0 is power-down, every node at a rail)
```

## Results

Rows of signoff/rumble_flip.limits.toml and of the project's own configuration (marked
project). Every row is met. signoff/pending holds ci_time, the project's aim of a CI
within 30 minutes and 120 CPU-minutes, which is not held (see "Bench run times"), and
two findings of the plans' review that are not built: the controller's clock gating and
power rows (finding 14) and the drawn bias core (finding 15).

Every figure below comes from one run: `bash .ci/run` in a fresh clone of commit c6fe279
with an empty HOME on 2026-12-25 (`make ci-times`, 3939 s on 8 cores, exit 0), whose
`signoff run signoff/rumble_flip.toml` (37 rows) and `signoff run
signoff/readout_core.toml` both ended in SIGNOFF PASS. Every figure came out as in the
fresh-clone run of 532375e, and the rows that the run of ccda97c also judged as in that
run. The bias core now rotates its units and chops its op-amp, so figures
moved against the fresh-clone run of 5e9e3cf before dynamic element matching (old
figure in brackets): first_pair 7.00 us (6.92), supply_current 24.83 uA (24.82),
powerdown_current 0.0077 uA (0.0068), ratio_spread 0.057 % (0.059 %),
supply_sensitivity 0.54 C ff, 0.36 C tt, 0.064 C ss (0.59, 0.34, 0.069), phase margin
63.1 deg (60.5, Cc from 0.8 to 0.9 pF), inaccuracy 0.75 C tt, 0.50 C ss, 0.77 C ff
(0.56, 0.38, 0.64), model_agreement 0.0011 % tt, 0.0037 % ss, 0.035 % ff (0.0052,
0.0037, 0.0040), function_typical 1.171 % (1.163 %), function 1.860 % ff (1.854 %),
bias_startup 3.14 us (2.61 us) and bias_startup_mismatch 3.36 us (2.69 us), both from
the chopper's switches in the op-amp. Each row was judged in the configuration
signoff/rumble_flip.toml at the three corners of signoff/rumble_flip.limits.toml
unless the row names fewer. The column "Judged on" says whether the bench held the
readout core from its extracted layout, or only schematic blocks. Every other block
(bias, comparator, Schmitt trigger, ready detector, cancel rail, phase logic) is
always a schematic with estimated wire loads.

| Row | Limit | Figure | Bench, worst corner | Judged on | Status |
|---|---|---|---|---|---|
| first_pair | <= 10 us | 7.00 us | convert, ss_1v62_m40c | extracted core | met |
| supply_current | <= 40 uA | 24.8 uA | current, tt_1v80_27c | extracted core | met |
| powerdown_current | <= 1 uA | 0.0077 uA | current, ff_1v98_125c | extracted core | met |
| ratio_spread | sigma/mean <= 0.1 % | 0.057 % | spread, tt_1v80_27c, 30 samples | extracted core | met |
| supply_sensitivity | <= 1.0 C | 0.54 C | supply, ff_1v98_125c at 27 C (0.36 C tt, 0.064 C ss) | extracted core | met |
| opamp_phase_margin | >= 55 deg | 63.1 deg | opamp_ac, ff_1v98_125c at 27 C, both chop states | schematic | met |
| inaccuracy | <= 2.0 C | 0.77 C | model, ff_1v98_125c (0.75 C tt, 0.50 C ss) | model with the controller, block runs with the extracted core | met |
| inaccuracy_stretch | <= 1.5 C | 0.77 C | model, ff_1v98_125c | model with the controller | met (stretch, printed only) |
| model_agreement | <= 0.5 % | 0.035 % | model, ff_1v98_125c (0.0011 % tt, 0.0037 % ss) | model against the whole circuit with the extracted core | met |
| function_typical | <= 2.0 % | 1.17 % | convert, tt_1v80_27c | extracted core | met |
| function | <= 3.0 % | 1.86 % | convert, ff_1v98_125c | extracted core | met |
| bias_startup | <= 5 us | 3.14 us | bias_start, ss_1v62_m40c | schematic | met |
| logic_bench, logic_reset | 0 | 0, 0 | logic | RTL with the model, Icarus | met |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, >= 0, >= 0 | 0, +0.391 ns, +0.095 ns | flow, ss_n40C_1v60 and ff_n40C_1v95 at 105 MHz with a 5 % derate | routed controller, sky130hd | met |
| floor_switch_drop (project) | <= 0.1 % | 0.065 % | switch_drop, ss_1v62_m40c | extracted core | met |
| floor_switch_drop_m (project) | <= 0.1 % | 0.050 % | switch_drop, ff_1v98_125c | extracted core | met |
| floor_switch_drop_m_low_supply (project) | <= 0.1 % | 0.067 % | switch_drop, ff_1v98_125c at 1.62 V | extracted core | met |
| first_pair_counted (project) | pair <= 2 | 2 | convert, every corner | extracted core | met |
| flip_order (project) | 0 | 0 | phase_sequence, every corner | schematic | met |
| pair_labels (project) | 0 | 0 | phase_sequence, every corner | schematic | met |
| comparator_delay_typical (project) | <= 10 ns | 5.28 ns | comparator_delay, tt_1v80_27c | schematic | met |
| comparator_delay (project) | <= 15 ns | 8.23 ns | comparator_delay, ss_1v62_m40c at -40 C | schematic | met (every corner at -40, 27, 125 C) |
| comparator_recovery (project) | 1 | 1 | comparator_delay, every corner and temperature | schematic | met |
| ramp_source_flatness (project) | <= 0.05 % | 0.0051 % | source_flat, ss_1v62_m40c | schematic | met |
| ramp_source_flatness_low_supply (project) | <= 0.05 % | 0.020 % | source_flat, ff_1v98_125c at 1.62 V | schematic | met |
| opamp_phase_margin_low_supply (project) | >= 55 deg | 61.5 deg | opamp_ac, ff_1v98_125c at 1.62 V, -40 C | schematic | met |
| bias_startup_mismatch (project) | <= 5 us | 3.36 us | bias_start, ss_1v62_m40c, 30 samples | schematic | met |
| dem_x_spread (project) | sigma/mean <= 0.3 % | 0.295 % (3.16 % with the state held at 0) | dem_x_spread, tt_1v80_27c at 27 C, 30 samples | schematic | met (aim 0.15 % not reached) |
| dem_step_settle (project) | <= 0.05 % | 0.0061 % | dem_step_settle, ff_1v98_125c (0.0042 % tt, 0.0041 % ss) | schematic | met |
| dem_step_window (project) | 0 | 0 | phase_sequence, every corner | schematic | met |
| dem_states_visited (project) | 0 | 0 | dem_cycle, tt_1v80_27c | schematic | met |
| trim_two_point_mismatch (project) | <= 2.0 C | 0.469 C | dem_x_spread, tt_1v80_27c, 30 samples (sample 8) | schematic bias core and legs, static X | met (aim 0.5 C: no sample over it) |
| trim_two_point_mismatch_extremes (project) | <= 2.0 C | 0.453 C | dem_x_spread, ss_1v62_m40c (0.422 C ff), 20 samples each | schematic bias core and legs, static X | met (no sample over 0.5 C) |
| trim_one_point_mismatch (project) | <= 2.0 C | 1.094 C | dem_x_spread, tt_1v80_27c, 30 samples (sample 23) | schematic bias core and legs, static X | met (aim 1.0 C: 1 sample of 30 over it) |
| trim_one_point_mismatch_extremes (project) | <= 2.0 C | 1.047 C | dem_x_spread, ss_1v62_m40c (0.781 C ff), 20 samples each | schematic bias core and legs, static X | met (1 ss sample of 20 over 1.0 C) |

signoff's own status column reads "met on the schematic" for every row, because most
blocks of each bench are schematics. The comparator input pair sits in the readout
core, so comparator_delay carries a schematic copy of the pair in the bench and judges
the comparator on its schematic.

Other figures of the fresh-clone run of ccda97c at tt_1v80_27c (not compared again in
the runs of 532375e and c6fe279): X = 13.56, T_be = 7.50 us, T_ptat =
2.21 us, Vbe swing 701 mV, PTAT swing 204 mV. The whole circuit's X at 27 C is 13.561
(tt), 13.637 (ss) and 13.423 (ff), and the model's 13.561, 13.638 and 13.418. In the run
of c6fe279 all five planted faults were caught: the steering fault (plate_to_plate_steering) by
flip_order, Rs of three units (rs_three_units, only the model sees it) by inaccuracy,
the controller counting pair 1 (ctrl_counts_pair_one) by logic_bench, the rotation's
clock tied off (rotation_frozen) by dem_step_window, and the layout fault by lvs. The
rows at 1.62 V on the ff corner hold the crossing of fast devices, 125 C and low supply
(signoff/crossings/crossings.toml has it as ff_1v62_125c).

### Readout core layout

The readout core is drawn (layout/readout_core.tcl, picture in
doc/readout_core_layout.png), signed off alone by `signoff run
signoff/readout_core.toml`, and simulated from its extraction in every bench of
signoff/rumble_flip.toml that holds it. The other blocks are schematics with estimated
wire loads. Figures from `signoff run signoff/readout_core.toml` after the plate
balance capacitor XCPB (98 fF from P to VSS) was added.

| Item | Figure |
|---|---|
| Cell | 58.2 x 63.8 um, 3712 um2 |
| DRC, KLayout deck and Magic | no violation |
| LVS | 28 devices and 32 ports match |
| plate_balance (P and Q to VSS, project row, limit 10 %) | 9.5 % |
| Extracted to VSS | P 23.3 fF, Q 21.2 fF, INN 6.2 fF, IR 1.7 fF, QC 1.3 fF |
| Extracted P to Q, beside the 2.5 pF capacitor | 115.5 fF |
| Planted fault cap_halves_same_turn | caught by lvs |

## Commands

| Command | What it does |
|---|---|
| `make sim` | one conversion at tt_1v80_27c, printing X, T_be, T_ptat, the swings and the first valid pair (`CORNER=ss_1v62_m40c make sim` for another corner) |
| `make layout` | draws the readout core in batch Magic into build/layout/readout_core.gds |
| `make picture` | redraws doc/readout_core_layout.png from that GDS |
| `make check` | the project's own tests (`make test`), the layout, then `signoff run` on every configuration in signoff/, then the pending list |
| `make crossings` | each block's shortest bench once at each crossing corner of signoff/crossings/crossings.toml, two runs at a time, with a table in build/crossings/summary.md (not run by CI) |
| `make logic` | the controller's self-checking bench around the model and its Icarus reset test, printing failures and unknown_outputs |
| `make flow` | the controller through the stock OpenROAD flow on sky130hd (flow/flow.tcl), printing route violations and the worst setup and hold slack at the slow and fast corners |
| `make noise` | the .noise estimate behind the datasheet's resolution (signoff/noise/noise.toml, not run by CI) |
| `make sweep SWEEP_RUN=...` | the model with the controller at 1 C steps and eight clock phases at each corner, from the parameter tables of a signoff run folder, in Verilator (not run by CI) |
| `make sweep-mismatch` | the model bench with readout mismatch, three samples at tt_1v80_27c (not run by CI) |
| `make trim-corners` | dem_x_spread with both trims at the three corners, 30 samples each, and a table of each corner's worst, mean and samples over the limit and the aim, with the two one-point methods compared (scripts/trim_corners.tcl, not run by CI) |
| `make offgrid` | the model bench with the whole circuit and the model's X at 63.5 C, off the table's grid, at the three corners, and their difference against 0.5 % (scripts/offgrid.tcl, not run by CI) |
| `make alpha SWEEP_RUN=...` | alpha fitted from the block-run tables of a signoff run folder, and the shares of the error after trim at the nominal point (scripts/alpha.tcl, not run by CI) |
| `make plots SWEEP_RUN=...` | the datasheet's plots from a signoff run folder, with gnuplot (not run by CI) |
| `make ci-times` | `.ci/run` in a fresh clone of HEAD under build/ci-times with an empty HOME, timed by /usr/bin/time, with the CPU and wall time of each bench from scripts/bench_times.tcl (not run by CI) |

`make check` is what CI runs through `.ci/run`, which installs the Debian packages it
uses (make, tcl, tcllib, g++), checks that the image's tools are there, and needs nothing
in HOME. `make plots` needs gnuplot-nox from Debian, which CI does not install because
it draws nothing.

## Tools

- signoff, the project's sign-off. It runs the benches at every corner of the
  configuration and holds each figure to its row. Its last line decides: only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
  on the pending list.
- ngspice 45 with the sky130A PDK under PDK_ROOT.
- tclsh 8.6 with tcllib, for the measurement scripts and their tests.
- Magic 8.3 with the sky130A tech files, for the readout core layout, and KLayout's
  Python module under `$PYTHON_EXE` for its picture.
- Icarus Verilog 13 for the controller's benches and its reset test (with the model),
  and Verilator 5 with g++ for the model bench's error bench.
- Yosys with read_slang built in, and OpenROAD with OpenROAD-flow-scripts under
  FLOW_HOME (platform sky130hd), for the controller's flow.

## Bench run times

Measured with `make ci-times`: `bash .ci/run` in a fresh clone of commit c6fe279 with an
empty HOME and CI=true on 8 cores on 2026-12-25, under /usr/bin/time, exit 0, both
configurations SIGNOFF PASS and all five planted faults caught. Nothing else ran on the
machine but a few short git and editor commands. The CPU time of each bench is what
scripts/bench_times.tcl read from /proc once a second (up to a second of each process
is missed), and its wall time is from the first to the last second in which a process
of the bench was running, counted from the start of the run. The last column gives the
bench's CPU time in units of one spread sample of the same run (320 s), which the
host's speed moves less than the seconds.

| Bench | Runs | CPU time | Wall time | In spread samples |
|---|---|---|---|---|
| spread | 30 samples at tt | 9614 s | 14 to 1749 s | 30 |
| supply | 3 corners, 5 short conversions each as separate runs | 3465 s | 1467 to 2930 s | 10.8 |
| fault rs_three_units | the model bench at 3 corners | 3222 s | 2997 to 3939 s | 10.1 |
| model | 3 corners: 5 readout runs and the whole circuit to pair 4, then the error bench in Verilator | 3057 s | 1650 to 2920 s | 9.5 |
| convert | 3 corners, to pair 7 | 2405 s | 14 to 1141 s | 7.5 |
| dem_x_spread | 30 samples at tt and 20 at each of ss and ff, each swept over five temperatures | 1399 s | 2657 to 2984 s | 4.4 |
| flow | once, OpenROAD on 2 threads | 1327 s | 1741 to 2619 s | 4.1 |
| current | tt, ff, to pair 3 and 3 us of power-down | 707 s | 14 to 424 s | 2.2 |
| phase_sequence | 3 corners | 395 s | 1762 to 2193 s | 1.2 |
| fault plate_to_plate_steering | phase_sequence at 3 corners | 395 s | 2997 to 3244 s | 1.2 |
| fault rotation_frozen | phase_sequence at 3 corners | 392 s | 2997 to 3244 s | 1.2 |
| dem_cycle | the phase logic over a whole cycle, tt | 357 s | 2638 to 2995 s | 1.1 |
| dem_step_settle | 3 corners | 226 s | 2561 to 2709 s | 0.7 |
| comparator_delay | 3 corners at 3 temperatures, and tt alone | 171 s | 2194 to 2392 s | 0.5 |
| bias_start | 3 corners and 30 samples at ss | 133 s | 1666 to 2560 s | 0.4 |
| opamp_ac, switch_drop, source_flat | 3 corners and the 1.62 V rows | 56 s | a few seconds each | 0.2 |
| logic | once, Icarus | 59 s | 1682 to 1740 s | 0.2 |
| fault ctrl_counts_pair_one | logic | 55 s | 2997 to 3050 s | 0.2 |
| layout, tests, fault cap_halves_same_turn | | 8 s | 3 to 13 s | 0 |
| all benches | | 27,442 s | | 85.6 |

The whole run took 3939 s of wall time and 27,777 s of CPU (463 minutes, from
/usr/bin/time), of which the rows of signoff/rumble_flip.toml took 2983 s and the
planted faults 944 s. Neither aim, 30 minutes and 120 CPU-minutes, was met, nor the
150 CPU-minutes that the benches of dynamic element matching may bring it to, and on a
machine of two cores the run would take about 230 minutes, past the 120-minute limit.
In units of the run's own spread sample the whole CI cost 87 samples. dem_step_settle
and dem_x_spread took 423 s of wall time together, from the first process of
dem_step_settle to the last of dem_x_spread, against a budget of 180 s. The model and
supply commands run with doubled time-outs (patience = 2 in signoff/rumble_flip.toml),
because in run 7 below they passed 30 minutes at tt and ss. ci_time stays in
signoff/pending with these figures.

The host's speed moved by more than the changes did. The same work took very different
CPU times in the fresh-clone runs on 2026-12-24: runs 1 to 3 of the changes that cut
what CI simulates, before dynamic element matching, and runs 4 and 5 with it (run 4
ended SIGNOFF FAIL on the controller's setup slack, see doc/design_notes.rst). Run 6,
on 2026-12-25, adds the trim rows under mismatch. Runs 7 and 8, later that day, differ
from run 6 in documents, a comment and the time-outs only. Run 7 ended SIGNOFF FAIL
on the time-outs named above, which also left the fault rs_three_units with nothing to
catch. Run 8 had the time-outs doubled and passed:

| Run | Commit | Wall time | CPU time | One spread sample |
|---|---|---|---|---|
| before the changes | b276c9c | 2339 s | 14,531 s (242 min) | about 125 s (wall, under load) |
| 1 | bfb68b0 | 1729 s | 8,453 s (141 min) | 87 s |
| 2 | b0c90aa | 2136 s | 10,206 s (170 min) | 105 s |
| 3 | 5e9e3cf | 2372 s | 15,141 s (252 min) | 169 s |
| 4 | 32403cc | 3398 s | 21,334 s (356 min) | 198 s |
| 5 | ccda97c | 3230 s | 20,779 s (346 min) | 219 s |
| 6 | 532375e | 3475 s | 20,766 s (346 min) | 192 s (beside a flow run) |
| 7 | 6764538 | 5605 s | 36,681 s (611 min) | 366 s (wall, under load) |
| 8 | c6fe279 | 3939 s | 27,777 s (463 min) | 320 s |

Spread sample 1 run alone on an idle machine, the same deck with the same 16,417 time
points and 47,958 Newton iterations both times, took 116 s of CPU at 07:44 and 164 s
at 10:08. In units of each run's own mean spread sample the three runs cost 97, 97 and
90 samples of CPU (run 1 raised EN 0.2 us after power-down, which was put back; run 3
also filled idle cores during the faults), and run 5 cost 93. So at the host speed of
run 1 the whole CI of run 5 would take about 135 CPU-minutes, 68 minutes on 2 cores,
and at that of run 5 it took 346, which on 2 cores would pass the 120-minute limit. The
largest shares are the 30 spread samples, the supply bench's 15 runs and the model
bench with its fault (30 readout runs and 6 whole-circuit runs); each run is a
transient held to a 1 ns step, which the phase logic needs (doc/design_notes.rst, "CI
time on two cores"). ci_time stays in signoff/pending with these figures.

The short commands, once each in a fresh clone of 5e9e3cf with an empty HOME at the
host speed of run 3: make layout 1.4 s, make picture 1.8 s (redraws the committed
picture unchanged) and make test 0.2 s one after another, then make logic 40 s, make
sim 276 s (the layout, then convert at tt_1v80_27c) and make flow 462 s beside each
other.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the top-level wiring rumble_flip.spice |
| benches/ | ngspice decks, one a bench |
| scripts/ | crossing and pair measurements, plate loads of the extracted core, the model and supply benches with their shared run queue, the logic benches' driver, the plots and the CI time per bench (Tcl) |
| model/ | the real-number model of the macro and its error bench with the controller (SystemVerilog) |
| rtl/ | the controller (SystemVerilog) |
| flow/ | the controller's flow configuration, constraints and figure script |
| layout/ | the Magic script of the readout core and its picture script |
| tests/ | tests of the measurement scripts, the logic benches in tests/logic/, planted faults in tests/faults/; test inputs in tests/cases/ |
| signoff/ | the locked limits, the configurations, the pending list, and crossings/ with the crossing corners |
| doc/ | datasheet, conversion note, design review table, design notes, plots and the readout core picture |
