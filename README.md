# rumble-flip

rumble-flip is a duty-cycled die-temperature sensor IP for a power-management chip, on
SKY130 from 1.62 to 1.98 V and -40 to 125 C. A relaxation oscillator ramps one split
MIM capacitor with one PTAT current through Vbe and through 4·dVbe in alternate pairs
of phases. The capacitor is flipped about a common-mode level VCM after every phase,
so the comparator's offset cancels over each pair and no reset is needed. The pair
times give X = 4·T_be/T_ptat = Vbe/dVbe, free of R, C and the current, and a
controller turns X into a trimmed reading.

The whole circuit is hand-written SPICE on the kit's devices: nfet_01v8, pfet_01v8,
nfet_01v8_lvt, pfet_01v8_lvt, pnp_05v5, res_high_po, cap_mim_m3_1, and
sky130_fd_sc_hd cells for the phase logic.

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
 EN --> every block (0 is power-down, every node at a rail)
```

## Results

Rows of signoff/rumble_flip.limits.toml and of the project's own configuration. Every
figure is from `signoff sim signoff/rumble_flip.toml BENCH` on 2026-12-23, on the
schematic (no block is drawn yet, so rows written for the extracted core are judged
on the schematic with its estimated parasitics). Rows not met stand in signoff/pending.

RESULTS_TABLE

## Commands

| Command | What it does |
|---|---|
| `make sim` | one conversion at tt_1v80_27c, printing X, T_be, T_ptat, the swings and the first valid pair (`CORNER=ss_1v62_m40c make sim` for another corner) |
| `make check` | the project's own tests (`make test`), then `signoff run` on every configuration in signoff/, then the pending list |

`make check` is what CI runs through `.ci/run`, which installs the Debian packages it
uses (make, tcl, tcllib) and needs nothing in HOME.

## Tools

- signoff, the project's sign-off. It runs the benches at every corner of the
  configuration and holds each figure to its row. Its last line decides: only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
  on the pending list.
- ngspice 45 with the sky130A PDK under PDK_ROOT.
- tclsh 8.6 with tcllib, for the measurement scripts and their tests.

## Bench run times

CPU time of one ngspice run, single thread, on this machine.

RUN_TIMES

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the top-level wiring rumble_flip.spice |
| benches/ | ngspice decks, one a bench |
| scripts/ | crossing and pair measurements (Tcl) |
| tests/ | tests of the measurement scripts; test inputs in tests/cases/ |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review table and design notes |
