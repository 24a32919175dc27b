comparator delay bench

* The bias blocks run in the bench, so the unit current, the trip level VCM and
* the ramp slope I_R/C follow the run's corner and temperature. A first transient
* settles the bias and ramps I_R into a 2.5 pF MIM pair, and the input waveforms
* of the second transient are then built from the VCM and slope that it measured.
* The second transient starts the bias again from EN and tests after tstart.
.param edge = 200p
.param tstart = 4u
.csparam tstart = {tstart}
.csparam vdd = {vdd}

* SUPPLIES
vcmp supply_comparator 0 {vdd}
rcmp supply_comparator vdd_comparator 1
vrdy supply_ready 0 {vdd}
rrdy supply_ready vdd_ready 1
vload supply_load 0 {vdd}
rload supply_load vdd_load 1
vbias supply_bias 0 {vdd}
rbias supply_bias vdd_bias 1
vhalf half 0 {vdd/2}

* ENABLE
ven en0 0 pwl(0 0 20n 0 {20n + edge} {vdd})
ren en0 en 1k

* STATE
* Rotation state 0 (SN0 low, SN1 to SN7 high) and chop low, as in power-down.
VSNH snh 0 {vdd}

* BIAS BLOCKS
xcore vdd_bias 0 en pg va vb ir ia im ie f icmp irdy ioa m ig 0 snh snh snh snh snh snh snh ptat_core
xqig 0 0 ig sky130_fd_pr__pnp_05v5_W0p68L0p68
xopamp vdd_bias 0 en ioa vb va pg 0 ptat_opamp
xleg vdd_bias 0 en vcm e f vbe_leg
vsensea ia vcm 0
vsensem im m 0
vsensee ie e 0
vsensec icmp ibc 0
vsenser irdy ibr 0

* RAMP REFERENCE
* I_R charges two 1.25 pF halves as in the readout core. The reset is released
* at 4.5 us in the first transient only.
vramp ir ramp 0
xrampa ramp 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrampb ramp 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
vreset reset0 0 pwl(0 {vdd} 4.5u {vdd} {4.5u + edge} 0)
rreset reset0 reset 1k
xreset ramp reset 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* COMPARATOR INPUTS
* Rise test: INP ramps through INN at the measured slope. Fall test: INP holds
* VCM and INN ramps through it. Each ramp starts 0.15 V below VCM after a wait at
* a 0.15 V floor. The step test swings the difference from -0.3 V to +0.3 V and
* back. The waveforms below are placeholders for the first transient.
vinp inp0 0 pwl(0 0.15 1 0.15)
vinn inn0 0 pwl(0 0.9 1 0.9)
rinp inp0 inp 100
rinn inn0 inn 100

* READY DETECTOR INPUTS
* Both start at VSS. INN settles at 0.9 V, and INP creeps through it for the
* rest of the run.
vreadyp ready_inp0 0 pwl(0 0 1 0)
vreadyn ready_inn0 0 pwl(0 0 1 0)
rreadyp ready_inp0 ready_inp 1k
rreadyn ready_inn0 ready_inn 1k

* INPUT PAIR
* Placed in the readout core. W = 2 um, L = 0.5 um in two fingers, about 4 fF
* of gate capacitance each.
xpairp dip inp tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpairn din inn tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* BLOCKS
xcmp vdd_comparator 0 en ibc dip din tail cmpo comparator
xsch vdd_comparator 0 en cmpo cmp schmitt
xlatch cmp 0 0 vdd_load vdd_load cmpb sky130_fd_sc_hd__inv_1
xready vdd_ready 0 en ibr ready_inp ready_inn ready ready_detect
xreadyload ready 0 0 vdd_load vdd_load readyb sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(inp) v(inn) v(cmp) v(ready_inp) v(ready_inn) v(ready) v(half) v(vcm) v(ramp)
+ i(vcmp) i(vrdy) i(vsensec) i(vsenser) i(vramp)

* BIAS AND SLOPE
tran 2n 8u 0 20n
let ramp_low = -1
let ramp_high = -1
let vcm_level = -1
let unit_ramp = -1
meas tran ramp_low when v(ramp)=0.05 rise=1 td=4.5u
meas tran ramp_high when v(ramp)=0.25 rise=1 td=4.5u
meas tran vcm_level avg v(vcm) from=4u to=4.5u
meas tran unit_ramp avg i(vramp) from=4u to=4.5u
if ramp_low < 4.5u | ramp_high < ramp_low | vcm_level < 0.5 | unit_ramp < 0.1u
  echo "comparator_delay: the bias or the ramp did not settle"
  quit 1
end
let i_unit_ua = unit_ramp*1e6
let slope_mv_ns = 0.2e-6/(ramp_high - ramp_low)
let vcm_v = vcm_level
print i_unit_ua slope_mv_ns vcm_v

* TIMING
* Kept in the const plot, so the measures of the second transient can read them.
setplot const
let lvl = tran1.vcm_level
let slope = 0.2/(tran1.ramp_high - tran1.ramp_low)
let edge = 200p
let tramp = 0.2/slope
let t0 = tstart + 300n
let t1 = t0 + tramp
let t2 = t1 + 200n
let t3 = t2 + tramp
let t4 = t3 + 150n
let t5 = t4 + 100n
let t6 = t5 + 100n
let tend = t6 + 900n
let tmax = 1n

* WAVEFORMS
let vlow = 0.15
let lstart = lvl - 0.15
let lover = lvl + 0.05
let lstep = lvl - 0.3
let ta = t0 + edge
let tb = t1 + 20n
let tc = tb + edge
let td = t3 + 20n
let te = td + edge
let tf = t4 + edge
let tg = t5 + edge
let th = t6 + 100n
let tj = t2 + edge
let ten = 20n + edge
let toff = t6 + edge
let tr1 = tstart + 30n
let tr2 = tstart + 130n
let tr3 = tstart + 330n
let supply = vdd

* WINDOWS
let w1 = t3 + 60n
let w2 = t4 + 20n
let w3 = t5 + 20n
let w4 = t0 - 100n
let w5 = t1 + 100n
let w6 = t1 + 180n
let w9 = t6 + 400n
let w10 = t6 + 880n

alter @vinp[pwl] = [ 0 $&vlow $&t0 $&vlow $&ta $&lstart $&t1 $&lover $&tb $&lover $&tc $&lvl $&td $&lvl $&te $&lstep $&t4 $&lstep $&tf $&lvl $&t5 $&lvl $&tg $&lstep $&t6 $&lstep $&th 0 ]
alter @vinn[pwl] = [ 0 $&lvl $&tb $&lvl $&tc $&vlow $&t2 $&vlow $&tj $&lstart $&t3 $&lover $&td $&lover $&te $&lvl $&t4 $&lvl $&tf $&lstep $&t5 $&lstep $&tg $&lvl $&t6 $&lvl $&th 0 ]
alter @ven[pwl] = [ 0 0 20n 0 $&ten $&supply $&t6 $&supply $&toff 0 ]
alter @vreset[pwl] = [ 0 $&supply $&tend $&supply ]
alter @vreadyp[pwl] = [ 0 0 $&tr1 0 $&tr3 0.86 $&t6 0.95 $&th 0 ]
alter @vreadyn[pwl] = [ 0 0 $&tr1 0 $&tr2 0.9 $&t6 0.9 $&th 0 ]
tran 0.1n $&tend 0 $&tmax

* DELAYS
let cross_rise = -1
let edge_rise = -1
let cross_fall = -1
let edge_fall = -1
meas tran cross_rise when v(inp)=v(inn) cross=1 td=$&t0
meas tran edge_rise when v(cmp)=v(half) rise=1 td=$&t0
meas tran cross_fall when v(inn)=v(inp) cross=1 td=$&t2
meas tran edge_fall when v(cmp)=v(half) fall=1 td=$&t2
if cross_rise > 0 & edge_rise > t0 & edge_rise < t1
  let t_rise_ns = (edge_rise - cross_rise)*1e9
  print t_rise_ns
end
if cross_fall > 0 & edge_fall > t2 & edge_fall < t3
  let t_fall_ns = (edge_fall - cross_fall)*1e9
  print t_fall_ns
end
if cross_rise > 0 & edge_rise > t0 & edge_rise < t1 & cross_fall > 0 & edge_fall > t2 & edge_fall < t3
  let t_delay_ns = (edge_rise - cross_rise + edge_fall - cross_fall)*0.5e9
  print t_delay_ns
end

* STEP RECOVERY
let before = -1
let high = -1
let after = -1
meas tran before max v(cmp) from=$&w1 to=$&t4
meas tran high min v(cmp) from=$&w2 to=$&t5
meas tran after max v(cmp) from=$&w3 to=$&t6
if before > 0 & high > 0 & after > 0
  let step_ok = 0
  if before < 0.1*vdd & high > 0.9*vdd & after < 0.1*vdd
    let step_ok = 1
  end
  print step_ok
end

* IDLE CURRENT
* Comparator and Schmitt trigger with their unit current, in the decided low
* and high states. The larger is reported.
let idle_low = 1
let idle_high = 1
let bias_comparator = -1
meas tran idle_low avg i(vcmp) from=$&w4 to=$&t0
meas tran idle_high avg i(vcmp) from=$&w5 to=$&w6
meas tran bias_comparator avg i(vsensec) from=$&w4 to=$&t0
if idle_low < 0 & idle_high < 0 & bias_comparator > 0
  let idle_max = idle_low
  if idle_high < idle_low
    let idle_max = idle_high
  end
  let idd_ua = (bias_comparator - idle_max)*1e6
  print idd_ua
end

* READY DETECTOR
* The trip must fall in the slow ramp, with OUT low before it and high after it.
let ready_trip = -1
let ready_level = -1
let ready_early = -1
let ready_late = -1
let ready_idle = 1
let bias_ready = -1
meas tran ready_trip when v(ready)=v(half) rise=1 td=$&tr1
meas tran ready_level find v(ready_inp) at=$&ready_trip
let w7 = ready_trip - 50n
let w8 = ready_trip + 50n
meas tran ready_early max v(ready) from=$&tr1 to=$&w7
meas tran ready_late min v(ready) from=$&w8 to=$&t6
meas tran ready_idle avg i(vrdy) from={tstart + 200n} to={tstart + 300n}
meas tran bias_ready avg i(vsenser) from={tstart + 200n} to={tstart + 300n}
if ready_trip > tstart + 400n & ready_level > 0 & ready_early > 0 & ready_late > 0
  if ready_early < 0.1*vdd & ready_late > 0.9*vdd
    let ready_offset_mv = (ready_level - 0.9)*1e3
    print ready_offset_mv
  end
end
if ready_idle < 0 & bias_ready > 0
  let idd_ready_ua = (bias_ready - ready_idle)*1e6
  print idd_ready_ua
end

* POWER-DOWN CURRENT
* Comparator, Schmitt trigger and ready detector, long after EN falls.
let off_comparator = 1
let off_ready = 1
meas tran off_comparator avg i(vcmp) from=$&w9 to=$&w10
meas tran off_ready avg i(vrdy) from=$&w9 to=$&w10
if off_comparator < 1 & off_ready < 1
  let idd_off_na = -(off_comparator + off_ready)*1e9
  print idd_off_na
end
.endc

.end
