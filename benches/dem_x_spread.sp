dem_x_spread: X over a whole rotation and chop cycle under mismatch

* The bias core, the chopped op-amp and the Vbe leg step through the 16 states of the
* macro's cycle inside one transient, so one mismatch draw holds across the states.
* Couple c = 0..15 holds unit u = c mod 8 (SNu low) and CH = 1 for 1 <= c <= 8, so
* each (unit, chop) state occurs once, as the phase logic visits them. The currents are steered as in
* the sensor: I_A into VCM, I_M into the matched leg M, I_E into the Vbe leg E, and
* I_R into a plate held at 0.6 V, mid-range of the ramp.
*
* Each state is held for TST. Its Vbe swing VCM - M, PTAT swing VCM - E and I_R are
* averaged over the last TAV of the state. As the controller does, T_be is taken as
* (VCM - M)/I_R and T_ptat as (VCM - E)/I_R; for each chop state s the eight states'
* times are summed, X_s = 4 sum(T_be)/sum(T_ptat), and X = 2/(1/X_0 + 1/X_1).
* x_frozen is X of state 0 alone, the sensor without rotation and chopping. The
* cycle is run at -40, 0, 27, 100 and 125 C in the same run. Printed: x, x_frozen,
* chop_split_pct (X_0 against X_1, twice the offset over dVbe) and x_state_spread_pct
* (max - min of the 16 states' X, chop included), all at 27 C; X at each temperature
* (x_m40c, x_0c, x_27c, x_100c, x_125c) and x_frozen at the other four.
*
* TON and TST are set from a first run at tt_1v80_27c, seed 1, with 4 us a state
* (9.3 s of CPU): T_be and T_ptat averaged over 0.4 us ending 1.5 us after a step
* were within 40 ppm of their final values, and ending 2 us after it within 2 ppm.
* The chop step moves the unit current by twice the offset (7 % in that sample) and
* the loop crosses over near 0.9 MHz. State 0 was within 0.01 ppm 4.8 us after EN.

* SUPPLY AND ENABLE
.csparam vdd = {vdd}
VSUPA vdda_source 0 {vdd}
RSUPA vdda_source vdda 1
CDECA vdda 0 100p
VEN en_source 0 PWL(0 0 0.2u 0 0.2002u {vdd})
REN en_source en 1k

* STATE TIMING
* TON: start-up from EN (2.3 us at most in 30 samples of bias_start at tt). State 0
* is held for TON + TST, each later state for TST. TAV: averaging window at the end
* of each state.
.param ton = 4u
.param tst = 2u
.param tav = 0.4u
.csparam ton = {ton}
.csparam tst = {tst}
.csparam tav = {tav}

* STATE
* VCOUPLE holds c = 0 through start-up and the first TST after TON, then steps it by
* one every TST up to 15, so couple c ends at TON + (c + 1) TST. The behavioural
* drivers decode c into CH (1 for 1 <= c <= 8) and the active-low one-hot unit select
* SNu for u = c mod 8, each with a 0.5 ns edge, as a logic gate's output would have.
VCOUPLE couple 0 PWL(0 0 {ton + tst} 0 {ton + tst + 1n} 1 {ton + 2*tst} 1
+ {ton + 2*tst + 1n} 2 {ton + 3*tst} 2 {ton + 3*tst + 1n} 3 {ton + 4*tst} 3
+ {ton + 4*tst + 1n} 4 {ton + 5*tst} 4 {ton + 5*tst + 1n} 5 {ton + 6*tst} 5
+ {ton + 6*tst + 1n} 6 {ton + 7*tst} 6 {ton + 7*tst + 1n} 7 {ton + 8*tst} 7
+ {ton + 8*tst + 1n} 8 {ton + 9*tst} 8 {ton + 9*tst + 1n} 9 {ton + 10*tst} 9
+ {ton + 10*tst + 1n} 10 {ton + 11*tst} 10 {ton + 11*tst + 1n} 11 {ton + 12*tst} 11
+ {ton + 12*tst + 1n} 12 {ton + 13*tst} 12 {ton + 13*tst + 1n} 13 {ton + 14*tst} 13
+ {ton + 14*tst + 1n} 14 {ton + 15*tst} 14 {ton + 15*tst + 1n} 15)
BUNIT unit 0 V = floor(v(couple) + 0.25) - 8*floor(floor(v(couple) + 0.25)/8)
BCH chd 0 V = (v(couple) > 0.5 && v(couple) < 8.5) ? {vdd} : 0
BSN0 sn0d 0 V = abs(v(unit) - 0) < 0.5 ? 0 : {vdd}
BSN1 sn1d 0 V = abs(v(unit) - 1) < 0.5 ? 0 : {vdd}
BSN2 sn2d 0 V = abs(v(unit) - 2) < 0.5 ? 0 : {vdd}
BSN3 sn3d 0 V = abs(v(unit) - 3) < 0.5 ? 0 : {vdd}
BSN4 sn4d 0 V = abs(v(unit) - 4) < 0.5 ? 0 : {vdd}
BSN5 sn5d 0 V = abs(v(unit) - 5) < 0.5 ? 0 : {vdd}
BSN6 sn6d 0 V = abs(v(unit) - 6) < 0.5 ? 0 : {vdd}
BSN7 sn7d 0 V = abs(v(unit) - 7) < 0.5 ? 0 : {vdd}
RSN0 sn0d sn0 10k
RSN1 sn1d sn1 10k
RSN2 sn2d sn2 10k
RSN3 sn3d sn3 10k
RSN4 sn4d sn4 10k
RSN5 sn5d sn5 10k
RSN6 sn6d sn6 10k
RSN7 sn7d sn7 10k
RCH chd ch 10k
CSN0 sn0 0 50f
CSN1 sn1 0 50f
CSN2 sn2 0 50f
CSN3 sn3 0 50f
CSN4 sn4 0 50f
CSN5 sn5 0 50f
CSN6 sn6 0 50f
CSN7 sn7 0 50f
CCH ch 0 50f

* BIAS
XCORE vdda 0 en pg va vb ir ia im ie f icmp irdy ioa m ig sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 ptat_core
XQIG 0 0 ig sky130_fd_pr__pnp_05v5_W0p68L0p68
XOPAMP vdda 0 en ioa vb va pg ch ptat_opamp
XLEG vdda 0 en vcm e f vbe_leg
XDIODEC icmp icmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDIODER irdy irdy 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* LEGS AND RAMP SOURCE
VSENSEA ia vcm 0
VSENSEM im m 0
VSENSEE ie e 0
VIR ir plate 0
VPLATE plate 0 dc 0.6

.control
set num_threads=1
* No KLU: with it the transient stopped at the EN edge (timestep too small).
save v(vcm) v(m) v(e) i(vir)

* TEMPERATURES
* One start-up and one cycle per temperature, in the same run so that the mismatch
* draw holds across them: -40, 0, 27, 100 and 125 C, the trim points among them.
* Each temperature's X is printed under its own name (x_m40c, x_0c, x_27c, x_100c,
* x_125c), and x is X at 27 C, which dem_x_spread judges. scripts/trim.tcl, the
* bench's post, turns the five into readings after the controller's trims.
let temps = vector(5)
let temps[0] = -40
let temps[1] = 0
let temps[2] = 27
let temps[3] = 100
let temps[4] = 125
let xt = vector(5)
let xft = vector(5)
let chop_t = vector(5)
let spread_t = vector(5)
let it = 0
dowhile it < 5
  let tc = temps[it]
  option temp = $&tc
  let tstop = ton + 16 * tst
  tran 2n $&tstop 0 20n

  let vbe_sw = v(vcm) - v(m)
  let vpt_sw = v(vcm) - v(e)
  let ir_ua = i(vir) * 1e6
  let be = vector(16)
  let pt = vector(16)
  let xs = vector(16)
  let k = 0
  dowhile k < 16
    let t2 = ton + (k + 1) * tst
    let t1 = t2 - tav
    * A failed measure keeps the value set here and stops the run.
    let vbe_swing_v = -1
    let ptat_swing_v = -1
    let i_r_ua = -1
    meas tran vbe_swing_v avg vbe_sw from=$&t1 to=$&t2
    meas tran ptat_swing_v avg vpt_sw from=$&t1 to=$&t2
    meas tran i_r_ua avg ir_ua from=$&t1 to=$&t2
    if vbe_swing_v <= 0 or ptat_swing_v <= 0 or i_r_ua <= 0
      echo "dem_x_spread: state $&k was not measured at $&tc C"
      quit 1
    end
    let be[k] = vbe_swing_v / i_r_ua
    let pt[k] = ptat_swing_v / i_r_ua
    let xs[k] = 4 * vbe_swing_v / ptat_swing_v
    let k = k + 1
  end

  * COMBINING
  let be0 = 0
  let be1 = 0
  let pt0 = 0
  let pt1 = 0
  let k = 0
  dowhile k < 16
    let chop = (k ge 1) * (k le 8)
    if chop = 0
      let be0 = be0 + be[k]
      let pt0 = pt0 + pt[k]
    else
      let be1 = be1 + be[k]
      let pt1 = pt1 + pt[k]
    end
    let k = k + 1
  end
  let x0 = 4 * be0 / pt0
  let x1 = 4 * be1 / pt1
  let xt[it] = 2 / (1 / x0 + 1 / x1)
  let xft[it] = xs[0]
  let chop_t[it] = 100 * (x0 / x1 - 1)
  let spread_t[it] = 100 * (vecmax(xs) - vecmin(xs)) / mean(xs)
  let it = it + 1
end

* FIGURES
* x, x_frozen, chop_split_pct (X_0 against X_1, twice the offset over dVbe) and
* x_state_spread_pct (max - min of the 16 states' X, chop included) at 27 C.
let x = xt[2]
let x_frozen = xft[2]
let chop_split_pct = chop_t[2]
let x_state_spread_pct = spread_t[2]
let x_m40c = xt[0]
let x_0c = xt[1]
let x_27c = xt[2]
let x_100c = xt[3]
let x_125c = xt[4]
let x_frozen_m40c = xft[0]
let x_frozen_0c = xft[1]
let x_frozen_100c = xft[3]
let x_frozen_125c = xft[4]
print x x_frozen chop_split_pct x_state_spread_pct
print x_m40c x_0c x_27c x_100c x_125c
print x_frozen_m40c x_frozen_0c x_frozen_100c x_frozen_125c
.endc
.end
