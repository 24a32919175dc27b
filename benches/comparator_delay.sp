comparator delay bench

* CORNER SETTINGS
* The trip level, ramp slope and unit current follow the supply corner: ss at
* 1.62 V and -40 C, ff at 1.98 V and 125 C, typical otherwise.
.param lvl = {vdd < 1.7 ? 1.02 : vdd > 1.9 ? 0.75 : 0.88}
.param slope = {vdd < 1.7 ? 0.125e6 : vdd > 1.9 ? 0.3e6 : 0.2e6}
.param ibias = {vdd < 1.7 ? 0.343u : vdd > 1.9 ? 0.66u : 0.5u}
.param vlow = 0.15

* TIMING
.param tramp = {0.2/slope}
.param t0 = 300n
.param t1 = {t0 + tramp}
.param t2 = {t1 + 200n}
.param t3 = {t2 + tramp}
.param t4 = {t3 + 150n}
.param t5 = {t4 + 100n}
.param t6 = {t5 + 100n}
.param tend = {t6 + 900n}
.param edge = 200p
.csparam t0 = {t0}
.csparam t1 = {t1}
.csparam t2 = {t2}
.csparam t3 = {t3}
.csparam t4 = {t4}
.csparam t5 = {t5}
.csparam t6 = {t6}
.csparam vdd = {vdd}
.csparam ibias = {ibias}

* SUPPLIES
vcmp supply_comparator 0 {vdd}
rcmp supply_comparator vdd_comparator 1
vrdy supply_ready 0 {vdd}
rrdy supply_ready vdd_ready 1
vload supply_load 0 {vdd}
rload supply_load vdd_load 1
vbias supply_bias 0 {vdd}
vhalf half 0 {vdd/2}

* ENABLE
ven en0 0 pwl(0 0 20n 0 {20n + edge} {vdd} {t6} {vdd} {t6 + edge} 0)
ren en0 en 1k

* BIAS CURRENTS
* Each stands for a cascoded pmos source of the bias core, which stops in
* power-down.
iibc supply_bias ibc pwl(0 0 10n 0 11n {ibias} {t6} {ibias} {t6 + 1n} 0)
ribc supply_bias ibc 100meg
iibr supply_bias ibr pwl(0 0 10n 0 11n {ibias} {t6} {ibias} {t6 + 1n} 0)
ribr supply_bias ibr 100meg

* COMPARATOR INPUTS
* Rise test: INP ramps through INN at the corner's slope. Fall test: INP holds
* the level and INN ramps through it. Each ramp starts 0.15 V below the level
* after a wait at the 0.15 V floor. The step test swings the difference from
* -0.3 V to +0.3 V and back.
vinp inp0 0 pwl(0 {vlow} {t0} {vlow} {t0 + edge} {lvl - 0.15} {t1} {lvl + 0.05}
+ {t1 + 20n} {lvl + 0.05} {t1 + 20n + edge} {lvl} {t3 + 20n} {lvl} {t3 + 20n + edge} {lvl - 0.3}
+ {t4} {lvl - 0.3} {t4 + edge} {lvl} {t5} {lvl} {t5 + edge} {lvl - 0.3} {t6} {lvl - 0.3} {t6 + 100n} 0)
vinn inn0 0 pwl(0 {lvl} {t1 + 20n} {lvl} {t1 + 20n + edge} {vlow} {t2} {vlow} {t2 + edge} {lvl - 0.15}
+ {t3} {lvl + 0.05} {t3 + 20n} {lvl + 0.05} {t3 + 20n + edge} {lvl} {t4} {lvl} {t4 + edge} {lvl - 0.3}
+ {t5} {lvl - 0.3} {t5 + edge} {lvl} {t6} {lvl} {t6 + 100n} 0)
rinp inp0 inp 100
rinn inn0 inn 100

* READY DETECTOR INPUTS
* Both start at VSS. INN settles at 0.9 V, and INP creeps through it for the
* rest of the run.
vreadyp ready_inp0 0 pwl(0 0 30n 0 330n 0.86 {t6} 0.95 {t6 + 100n} 0)
vreadyn ready_inn0 0 pwl(0 0 30n 0 130n 0.9 {t6} 0.9 {t6 + 100n} 0)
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

.tran 0.1n {tend} 0 1n

.control
set num_threads=1
save v(inp) v(inn) v(cmp) v(ready_inp) v(ready_inn) v(ready) v(half) i(vcmp) i(vrdy)
run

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
meas tran before max v(cmp) from={t3 + 60n} to=$&t4
meas tran high min v(cmp) from={t4 + 20n} to=$&t5
meas tran after max v(cmp) from={t5 + 20n} to=$&t6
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
meas tran idle_low avg i(vcmp) from={t0 - 100n} to=$&t0
meas tran idle_high avg i(vcmp) from={t1 + 100n} to={t1 + 180n}
if idle_low < 0 & idle_high < 0
  let idle_max = idle_low
  if idle_high < idle_low
    let idle_max = idle_high
  end
  let idd_ua = (ibias - idle_max)*1e6
  print idd_ua
end

* READY DETECTOR
* The trip must fall in the slow ramp, with OUT low before it and high after it.
let ready_trip = -1
let ready_level = -1
let ready_early = -1
let ready_late = -1
let ready_idle = 1
meas tran ready_trip when v(ready)=v(half) rise=1 td=30n
meas tran ready_level find v(ready_inp) at=$&ready_trip
meas tran ready_early max v(ready) from=30n to={ready_trip - 50n}
meas tran ready_late min v(ready) from={ready_trip + 50n} to=$&t6
meas tran ready_idle avg i(vrdy) from=200n to=300n
if ready_trip > 400n & ready_level > 0 & ready_early > 0 & ready_late > 0
  if ready_early < 0.1*vdd & ready_late > 0.9*vdd
    let ready_offset_mv = (ready_level - 0.9)*1e3
    print ready_offset_mv
  end
end
if ready_idle < 0
  let idd_ready_ua = (ibias - ready_idle)*1e6
  print idd_ready_ua
end

* POWER-DOWN CURRENT
* Comparator, Schmitt trigger and ready detector, long after EN falls.
let off_comparator = 1
let off_ready = 1
meas tran off_comparator avg i(vcmp) from={t6 + 400n} to={t6 + 880n}
meas tran off_ready avg i(vrdy) from={t6 + 400n} to={t6 + 880n}
if off_comparator < 1 & off_ready < 1
  let idd_off_na = -(off_comparator + off_ready)*1e9
  print idd_off_na
end
.endc

.end
