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
project). Every row is met. signoff/pending holds dynamic element matching of the 7:1
ratio, which the specification leaves to later work, and ci_time, the project's aim
of a CI within 30 minutes and 120 CPU-minutes, which is not held (see "Bench run
times").

Every figure below comes from one run: `bash .ci/run` in a fresh clone of commit 5e9e3cf
with an empty HOME on 2026-12-24 (2372 s on 8 cores, exit 0), whose `signoff run
signoff/rumble_flip.toml` and `signoff run signoff/readout_core.toml` both ended in
SIGNOFF PASS. Against a fresh-clone run of b276c9c before these changes, whose figures
are those that the table gave from 21af41d, only these figures moved, each by less than
0.3 % of its margin to its limit: function_typical 1.16322 % (was 1.1629 %), function
0.632137 % at ss and 1.85401 % at ff (0.632283, 1.85398), model_agreement 0.0052 % tt,
0.0037 % ss, 0.0040 % ff (0.0059, 0.0025, 0.0039), supply_sensitivity 0.340473 C tt,
0.0691684 C ss, 0.590612 C ff (0.339485, 0.0693966, 0.590553), supply_current 24.8174 uA
(24.8181), powerdown_current 0.00682209 uA (0.00682214) and ratio_spread 0.0591598 %
(0.0591237 %). No circuit changed: the runs now stop at their last PHASE edge, the
supply cases run apart, and the current bench drops EN after pair 3. Each row was judged
in the configuration signoff/rumble_flip.toml at the three corners of
signoff/rumble_flip.limits.toml unless the row names fewer. The column "Judged on" says
whether the bench held the readout core from its extracted layout, or only schematic
blocks. Every other block (bias, comparator, Schmitt trigger, ready detector, cancel
rail, phase logic) is always a schematic with estimated wire loads.

| Row | Limit | Figure | Bench, worst corner | Judged on | Status |
|---|---|---|---|---|---|
| first_pair | <= 10 us | 6.92 us | convert, ss_1v62_m40c | extracted core | met |
| supply_current | <= 40 uA | 24.8 uA | current, tt_1v80_27c | extracted core | met |
| powerdown_current | <= 1 uA | 0.0068 uA | current, ff_1v98_125c | extracted core | met |
| ratio_spread | sigma/mean <= 0.1 % | 0.059 % | spread, tt_1v80_27c, 30 samples | extracted core | met |
| supply_sensitivity | <= 1.0 C | 0.59 C | supply, ff_1v98_125c at 27 C (0.34 C tt, 0.07 C ss) | extracted core | met |
| opamp_phase_margin | >= 55 deg | 60.5 deg | opamp_ac, ff_1v98_125c at 27 C | schematic | met |
| inaccuracy | <= 2.0 C | 0.64 C | model, ff_1v98_125c (0.56 C tt, 0.38 C ss) | model with the controller, block runs with the extracted core | met |
| inaccuracy_stretch | <= 1.5 C | 0.64 C | model, ff_1v98_125c | model with the controller | met (stretch, printed only) |
| model_agreement | <= 0.5 % | 0.0052 % | model, tt_1v80_27c (0.0037 % ss, 0.0040 % ff) | model against the whole circuit with the extracted core | met |
| function_typical | <= 2.0 % | 1.16 % | convert, tt_1v80_27c | extracted core | met |
| function | <= 3.0 % | 1.85 % | convert, ff_1v98_125c | extracted core | met |
| bias_startup | <= 5 us | 2.61 us | bias_start, ss_1v62_m40c | schematic | met |
| logic_bench, logic_reset | 0 | 0, 0 | logic | RTL with the model, Icarus | met |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, >= 0, >= 0 | 0, +0.194 ns, +0.126 ns | flow, ss_n40C_1v60 and ff_n40C_1v95 at 105 MHz with a 5 % derate | routed controller, sky130hd | met |
| floor_switch_drop (project) | <= 0.1 % | 0.066 % | switch_drop, ss_1v62_m40c | extracted core | met |
| floor_switch_drop_m (project) | <= 0.1 % | 0.050 % | switch_drop, ff_1v98_125c | extracted core | met |
| floor_switch_drop_m_low_supply (project) | <= 0.1 % | 0.067 % | switch_drop, ff_1v98_125c at 1.62 V | extracted core | met |
| first_pair_counted (project) | pair <= 2 | 2 | convert, every corner | extracted core | met |
| flip_order (project) | 0 | 0 | phase_sequence, every corner | schematic | met |
| pair_labels (project) | 0 | 0 | phase_sequence, every corner | schematic | met |
| comparator_delay_typical (project) | <= 10 ns | 5.28 ns | comparator_delay, tt_1v80_27c | schematic | met |
| comparator_delay (project) | <= 15 ns | 8.23 ns | comparator_delay, ss_1v62_m40c at -40 C | schematic | met (every corner at -40, 27, 125 C) |
| comparator_recovery (project) | 1 | 1 | comparator_delay, every corner and temperature | schematic | met |
| ramp_source_flatness (project) | <= 0.05 % | 0.0050 % | source_flat, ss_1v62_m40c | schematic | met |
| ramp_source_flatness_low_supply (project) | <= 0.05 % | 0.020 % | source_flat, ff_1v98_125c at 1.62 V | schematic | met |
| opamp_phase_margin_low_supply (project) | >= 55 deg | 59.3 deg | opamp_ac, ff_1v98_125c at 1.62 V, -40 C | schematic | met |
| bias_startup_mismatch (project) | <= 5 us | 2.69 us | bias_start, ss_1v62_m40c, 30 samples | schematic | met |

signoff's own status column reads "met on the schematic" for every row, because most
blocks of each bench are schematics. The comparator input pair sits in the readout
core, so comparator_delay carries a schematic copy of the pair in the bench and judges
the comparator on its schematic.

Other figures of the same run at tt_1v80_27c: X = 13.56, T_be = 7.50 us, T_ptat =
2.21 us, Vbe swing 701 mV, PTAT swing 204 mV. The whole circuit's X at 27 C is 13.561
(tt), 13.637 (ss) and 13.418 (ff), and the model's 13.560, 13.638 and 13.418. All four
planted faults were caught: the steering fault (plate_to_plate_steering) by
flip_order, Rs of three units (rs_three_units, only the model sees it) by inaccuracy,
the controller counting pair 1 (ctrl_counts_pair_one) by logic_bench, and the layout
fault by lvs. The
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

Measured with `make ci-times`: `bash .ci/run` in a fresh clone of commit 5e9e3cf with an
empty HOME and CI=true on 8 cores on 2026-12-24, under /usr/bin/time, exit 0, both
configurations SIGNOFF PASS and all four planted faults caught. The CPU time of each
bench is what scripts/bench_times.tcl read from /proc once a second (up to a second of
each process is missed), and its wall time is from the first to the last second in
which a process of the bench was running, counted from the start of the run. The last
column gives the bench's CPU time in units of one spread sample of the same run (169 s),
which the host's speed does not move.

| Bench | Runs | CPU time | Wall time | In spread samples |
|---|---|---|---|---|
| spread | 30 samples at tt | 5078 s | 10 to 872 s | 30 |
| supply | 3 corners, 5 short conversions each as separate runs | 2580 s | 731 to 1777 s | 15.2 |
| model | 3 corners: 5 readout runs and the whole circuit to pair 4, then the error bench in Verilator | 2369 s | 820 to 1682 s | 14.0 |
| fault rs_three_units | the model bench at 3 corners | 1934 s | 1780 to 2371 s | 11.4 |
| convert | 3 corners, to pair 7 | 1065 s | 10 to 565 s | 6.3 |
| flow | once, OpenROAD on 2 threads | 756 s | 874 to 1402 s | 4.5 |
| phase_sequence | 3 corners | 279 s | 928 to 1233 s | 1.6 |
| fault plate_to_plate_steering | phase_sequence at 3 corners | 268 s | 1779 to 1940 s | 1.6 |
| current | tt, ff, to pair 3 and 3 us of power-down | 199 s | 10 to 118 s | 1.2 |
| comparator_delay | 3 corners at 3 temperatures, and tt alone | 143 s | 1234 to 1398 s | 0.8 |
| bias_start | 3 corners and 30 samples at ss | 88 s | 865 to 1461 s | 0.5 |
| fault ctrl_counts_pair_one | logic | 52 s | 1780 to 1831 s | 0.3 |
| logic | once, Icarus | 45 s | 873 to 918 s | 0.3 |
| opamp_ac, switch_drop, source_flat | 3 corners and the 1.62 V rows | 26 s | a few seconds each | 0.2 |
| layout, tests, fault cap_halves_same_turn | | 5 s | 2 to 9 s | 0 |
| all benches | | 14,888 s | | 88 |

The whole run took 2372 s of wall time and 15,141 s of CPU (252 minutes; 253 from the
kernel's counters), of which the rows of signoff/rumble_flip.toml took 1770 s and the
planted faults 593 s. Neither aim, 30 minutes and 120 CPU-minutes, was met in this run.

The host's speed moved by more than the changes did. The same work took very different
CPU times in the three fresh-clone runs of these changes on the same day:

| Run | Commit | Wall time | CPU time | One spread sample |
|---|---|---|---|---|
| before the changes | b276c9c | 2339 s | 14,531 s (242 min) | about 125 s (wall, under load) |
| 1 | bfb68b0 | 1729 s | 8,453 s (141 min) | 87 s |
| 2 | b0c90aa | 2136 s | 10,206 s (170 min) | 105 s |
| 3 | 5e9e3cf | 2372 s | 15,141 s (252 min) | 169 s |

Spread sample 1 run alone on an idle machine, the same deck with the same 16,417 time
points and 47,958 Newton iterations both times, took 116 s of CPU at 07:44 and 164 s
at 10:08. In units of each run's own mean spread sample the three runs cost 97, 97 and
90 samples of CPU (run 1 raised EN 0.2 us after power-down, which was put back; run 3
also filled idle cores during the faults). So at the host
speed of run 1 the whole CI takes about 141 CPU-minutes, 70 minutes on 2 cores, and at
that of run 3 about 252, which on 2 cores would pass the 120-minute limit. The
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
