dem_step_settle: stepping transient of the rotation and chop state with a planted offset

* The bias core, the chopped op-amp and the Vbe leg run the macro's state sequence with
* a 5 mV offset planted at the op-amp's input pair. An ideal ramp stands in for the readout: I_R
* charges CRMP (5.5 pF, about 2 C + C_Q, so a pair lasts about as long as in the
* sensor) from zero until it reaches the pair's swing, VCM - M for a Vbe pair and
* VCM - E for a PTAT pair, and a 20 ns reset then starts the next pair. The state steps
* at the start of that reset before each Vbe pair, as the phase logic steps it inside
* the flip. Pair 1 and pair 2 are PTAT pairs in state 0, then Vbe pair 2j+1 and PTAT
* pair 2j+2 share state j; the controller counts PTAT pairs 2 to 32 and Vbe pairs 3 to
* 33, which see each of the 16 states once. State j has unit j mod 8, and the chop
* is 1 in states 1 to 8: as in the phase logic, it turns over only at the steps that
* leave unit 0.
*
* The same circuit then holds each state for 4 us and times one Vbe and one PTAT pair
* in it: the static states. Both sets are combined as the controller combines them,
* X_s = 4 sum(T_be)/sum(T_ptat) for chop state s and X = 2/(1/X_0 + 1/X_1), and
* x_step_error_pct is the stepping X against the static X. What the row judges is the
* charge of each step's transient and whether it cancels over the cycle, not whether
* the loop has settled by the next trip.

* SUPPLY AND ENABLE
.csparam vdd = {vdd}
VSUPA vdda_source 0 {vdd}
RSUPA vdda_source vdda 1
CDECA vdda 0 100p
VEN en_source 0 PWL(0 0 0.2u 0 0.2002u {vdd})
REN en_source en 1k

* STATE
* VUNIT holds the unit index u and VCHOP the chop level. The behavioural drivers decode
* u into the active-low one-hot select, and each line has a 0.5 ns edge, as a logic
* gate's output would.
VUNIT unit 0 dc 0
VCHOP chd 0 dc 0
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
* The planted offset's current (see the control section), into the op-amp's net D1 by
* its schematic name.
IPLANT 0 xopamp.d1 dc 0

* LEGS
* I_A feeds VCM, I_M the matched leg and I_E the Vbe leg, as in a U phase.
VSENSEA ia vcm 0
VSENSEM im m 0
VSENSEE ie e 0

* IDEAL RAMP
* I_R runs into a plate held at 0.6 V, mid-range of the ramp, through the sense source.
VIR ir plate 0
VPLATE plate 0 dc 0.6
BRAMP 0 rmp I = i(vir)
CRMP rmp 0 5.5p
SRST rmp 0 rst 0 swreset
.model swreset sw vt=0.5 vh=0.1 ron=1 roff=1e12
VRST rst 0 dc 1
BREFB refb 0 V = v(vcm) - v(m)
BREFP refp 0 V = v(vcm) - v(e)

.control
set num_threads=1
option klu
save rmp refb refp vb va

* PLANTED OFFSET
* A current into D1, the drain of the first input device, stands for a mismatch of
* the input pair or its load: it sits behind the input chopper and ahead of the output
* chopper, so the chop state turns its input-referred offset over. (A source in series
* with INP, ahead of the chopper, would only move the input and change no chop state.)
* Two 10 us runs in state 0 with 20 nA, one in each chop state, give the offset per
* ampere from half the difference of VB - VA; IPLANT is then scaled to 5 mV.
alter iplant dc = 20n
tran 1n 10u 0 5n
let n = length(time) - 1
let vab0 = v(vb)[n] - v(va)[n]
* Kept as a variable, because the next run opens a new plot.
set vab0 = $&vab0
alter vchop dc = $&vdd
tran 1n 10u 0 5n
let n = length(time) - 1
let vab1 = v(vb)[n] - v(va)[n]
let per_amp = abs(vab1 - $vab0) / 2 / 20n
if per_amp < 1e3
  echo "dem_step_settle: the planted current moves no offset"
  quit 1
end
let planted = 5m / per_amp
alter iplant dc = $&planted
alter vchop dc = 0
destroy all

* START-UP
* The ramp is held in reset while the core starts and settles.
stop when time > 12u
tran 1n 900u 0 5n

* Pair durations of the stepping run (index = pair number) and of the static states
* (index = state).
let step_t = vector(34)
let static_be = vector(16)
let static_pt = vector(16)

* STEPPING RUN
let pair = 1
let couple = 0
dowhile pair <= 33
  * The reset starts; before a Vbe pair the state steps at its start.
  let odd = pair - 2 * floor(pair / 2)
  if pair >= 3
    if odd = 1
      let couple = couple + 1
      let state = couple - 16 * floor(couple / 16)
      let chop = (state ge 1) * (state le 8)
      let u = state - 8 * floor(state / 8)
      alter vunit dc = $&u
      let chop_level = chop * vdd
      alter vchop dc = $&chop_level
    end
  end
  let now = time[length(time) - 1]
  let until = now + 20n
  alter vrst dc = 1
  delete all
  stop when time > $&until
  resume
  let start = time[length(time) - 1]
  alter vrst dc = 0
  delete all
  if pair >= 3
    if odd = 1
      stop when v(rmp) > v(refb)
    else
      stop when v(rmp) > v(refp)
    end
  else
    stop when v(rmp) > v(refp)
  end
  resume
  let n = length(time)
  if time[n - 1] > 880u
    echo "dem_step_settle: pair $&pair did not trip"
    quit 1
  end
  * Linear interpolation of the crossing between the last two points.
  if pair >= 3
    if odd = 1
      let d1 = v(rmp)[n - 2] - v(refb)[n - 2]
      let d2 = v(rmp)[n - 1] - v(refb)[n - 1]
    else
      let d1 = v(rmp)[n - 2] - v(refp)[n - 2]
      let d2 = v(rmp)[n - 1] - v(refp)[n - 1]
    end
  else
    let d1 = v(rmp)[n - 2] - v(refp)[n - 2]
    let d2 = v(rmp)[n - 1] - v(refp)[n - 1]
  end
  let trip = time[n - 2] + (time[n - 1] - time[n - 2]) * (0 - d1) / (d2 - d1)
  let step_t[pair] = trip - start
  let pair = pair + 1
end

* STATIC STATES
let state = 0
dowhile state < 16
  let chop = (state ge 1) * (state le 8)
  let u = state - 8 * floor(state / 8)
  alter vunit dc = $&u
  let chop_level = chop * vdd
  alter vchop dc = $&chop_level
  alter vrst dc = 1
  let now = time[length(time) - 1]
  let until = now + 4u
  delete all
  stop when time > $&until
  resume
  let kind = 0
  dowhile kind < 2
    if kind = 1
      let now = time[length(time) - 1]
      let until = now + 20n
      alter vrst dc = 1
      delete all
      stop when time > $&until
      resume
    end
    let start = time[length(time) - 1]
    alter vrst dc = 0
    delete all
    if kind = 0
      stop when v(rmp) > v(refb)
    else
      stop when v(rmp) > v(refp)
    end
    resume
    let n = length(time)
    if time[n - 1] > 880u
      echo "dem_step_settle: static state $&state did not trip"
      quit 1
    end
    if kind = 0
      let d1 = v(rmp)[n - 2] - v(refb)[n - 2]
      let d2 = v(rmp)[n - 1] - v(refb)[n - 1]
    else
      let d1 = v(rmp)[n - 2] - v(refp)[n - 2]
      let d2 = v(rmp)[n - 1] - v(refp)[n - 1]
    end
    let trip = time[n - 2] + (time[n - 1] - time[n - 2]) * (0 - d1) / (d2 - d1)
    if kind = 0
      let static_be[state] = trip - start
    else
      let static_pt[state] = trip - start
    end
    let kind = kind + 1
  end
  if state = 7
    let n = length(time) - 1
    let vab_7 = v(vb)[n] - v(va)[n]
  end
  let state = state + 1
end

* COMBINING
* Stepping run: PTAT pair 2 is in state 0 and PTAT pair 2j+2 in state j; Vbe pair
* 2j+1 is in state j mod 16. State j has unit j mod 8 and chop 1 in states 1 to 8.
let be0 = 0
let be1 = 0
let pt0 = 0
let pt1 = 0
let pair = 2
dowhile pair <= 33
  let odd = pair - 2 * floor(pair / 2)
  if odd = 1
    let state = (pair - 1) / 2
  else
    let state = (pair - 2) / 2
  end
  let state = state - 16 * floor(state / 16)
  let chop = (state ge 1) * (state le 8)
  if odd = 1
    if chop = 0
      let be0 = be0 + step_t[pair]
    else
      let be1 = be1 + step_t[pair]
    end
  else
    if chop = 0
      let pt0 = pt0 + step_t[pair]
    else
      let pt1 = pt1 + step_t[pair]
    end
  end
  let pair = pair + 1
end
let x0_step = 4 * be0 / pt0
let x1_step = 4 * be1 / pt1
let x_step = 2 / (1 / x0_step + 1 / x1_step)

let sbe0 = 0
let sbe1 = 0
let spt0 = 0
let spt1 = 0
let state = 0
dowhile state < 16
  let chop = (state ge 1) * (state le 8)
  if chop = 0
    let sbe0 = sbe0 + static_be[state]
    let spt0 = spt0 + static_pt[state]
  else
    let sbe1 = sbe1 + static_be[state]
    let spt1 = spt1 + static_pt[state]
  end
  let state = state + 1
end
let x0_static = 4 * sbe0 / spt0
let x1_static = 4 * sbe1 / spt1
let x_static = 2 / (1 / x0_static + 1 / x1_static)

* The planted offset, from VB - VA at the ends of the static states 7 (unit 7, chop
* 1) and 15 (unit 7, chop 0).
let n = length(time) - 1
let vos_mv = 1000 * abs(v(vb)[n] - v(va)[n] - vab_7) / 2
if abs(vos_mv - 5) > 0.25
  echo "dem_step_settle: the planted offset is $&vos_mv mV, not 5 mV"
  quit 1
end

let x_step_error_pct = 100 * abs(x_step / x_static - 1)
let chop_split_pct = 100 * abs(x0_static / x1_static - 1)
let t_be_us = sbe0 / 8 * 1e6
let t_ptat_us = spt0 / 8 * 1e6
print x_step x_static x_step_error_pct chop_split_pct vos_mv t_be_us t_ptat_us
.endc
.end
