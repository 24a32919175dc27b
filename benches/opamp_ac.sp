opamp_ac: PTAT loop gain by double injection at the op-amp output

* SUPPLY AND ENABLE
VDD vdd_src 0 {vdd}
RDD vdd_src vdda 1
VEN en_src 0 {vdd}
REN en_src en 1k

* STATE
* Rotation state 0 (SN0 low, SN1 to SN7 high) as in power-down; VCH sets the
* chop state, low first and then high.
VSNH snh 0 {vdd}
VCH ch 0 dc 0

* PTAT BIAS
* VPROBE and IPROBE break the loop between the op-amp output and PG for AC only
* (Middlebrook's voltage and current injection), so the bias keeps its own
* operating point and each side stays loaded by the other.
XCORE vdda 0 en pg va vb ir ia m e f icmp irdy ioa m ig 0 snh snh snh snh snh snh snh ptat_core
XQIG 0 0 ig sky130_fd_pr__pnp_05v5_W0p68L0p68
XOPAMP vdda 0 en ioa vb va out ch ptat_opamp
XLEG vdda 0 en vcm e f vbe_leg
VPROBE pg out dc 0 ac 1
IPROBE 0 pg dc 0 ac 0

* LOADS AS IN THE HOLD STATE
XMDUMP 0 0 ir vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
VSENSE ia vcm 0
XMCMP icmp icmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMRDY irdy irdy 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* RUNNING STATE
* The zero-current state and stuck start-up states are DC solutions too, so the
* operating point is steered to the running one and then checked. Without the
* unit drains set near CB plus one cascode Vsg, it fell into the zero-current state
* at 125 C.
* TG is the temperature that the guesses are made for; the control section sets it
* to the run's temperature, because a guess made at 27 C fell into the zero-current
* state at ss, 125 C once the rotation switches and the chopper were in.
.param tg = 27
.param vbeg = {0.70 - 1.65m*(tg - 27)}
.nodeset v(xcore.t)={vdd} v(xcore.su)=0 v(xcore.sub)={vdd} v(xcore.z)={vdd} v(xcore.gm)=0
+ v(xcore.dd)={vdd} v(va)={vbeg} v(vb)={vbeg} v(pg)={vdd-1.25} v(ioa)=0.6 v(xopamp.n1)={vdd-0.6}
+ v(xopamp.o1)={vdd-0.6} v(xopamp.d1)={vdd-0.6} v(xopamp.d2)={vdd-0.6} v(xopamp.ts)=0.25
+ v(xopamp.g1)={vbeg} v(xopamp.g2)={vbeg} v(vcm)={vbeg + 0.2} v(e)={vbeg}
+ v(xcore.cb)=0.15 v(xcore.xb)=1.25 v(xcore.x0)=1.25 v(xcore.x1)=1.25 v(xcore.x2)=1.25 v(xcore.x3)=1.25
+ v(xcore.x4)=1.25 v(xcore.x5)=1.25 v(xcore.x6)=1.25 v(xcore.x7)=1.25 v(xcore.xr)=1.25
+ v(xcore.xa)=1.25 v(xcore.xm)=1.25 v(xcore.xe)=1.25 v(xcore.xc)=1.25 v(xcore.xy)=1.25
+ v(xcore.xf)=1.25 v(xcore.xo)=1.25 v(xcore.xg)=1.25
+ v(xcore.d0)={vbeg + 0.05} v(xcore.d1)={vbeg + 0.2} v(xcore.d2)={vbeg + 0.05} v(xcore.d3)={vbeg + 0.05}
+ v(xcore.d4)={vbeg + 0.05} v(xcore.d5)={vbeg + 0.05} v(xcore.d6)={vbeg + 0.05} v(xcore.d7)={vbeg + 0.05}

.csparam vdd = {vdd}

.control
set num_threads=1
* Each chop state gets its own operating point and loop gain. Every figure is printed
* once for each state under the same name, CH low first, so the rows judge both.
let chop = 0
dowhile chop < 2

  * OPERATING POINT
  * reset starts each state's operating point from the nodesets; continuing from
  * the other state's solution fell into the zero-current state at ff, 27 C.
  let chop_level = chop * vdd
  set chl = $&chop_level
  alterparam tg = $temp
  reset
  alter VCH dc = $chl
  alter @VPROBE[acmag] = 1
  alter @IPROBE[acmag] = 0
  op
  let iunit = i(VSENSE)
  let tkelvin = 273.15 + $temp
  let iexpect = 0.5e-6*tkelvin/300
  if abs(iunit - iexpect) > 0.3*iexpect
    echo "opamp_ac: the bias is not at its running point"
    quit 1
  end
  let i_unit_ua = iunit*1e6
  set iu = $&i_unit_ua

  * VOLTAGE INJECTION
  ac dec 40 10 1g
  let tv = -v(out)/v(pg)
  set pv = $curplot

  * CURRENT INJECTION
  alter @VPROBE[acmag] = 0
  alter @IPROBE[acmag] = 1
  ac dec 40 10 1g
  let ti = i(VPROBE)/(1 - i(VPROBE))
  let tloop = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)

  * FIGURES
  let gain = db(tloop)
  let phase = 180/pi*cph(tloop)
  let dc_gain_db = gain[0]
  let nf = length(gain)
  let k = 0
  let ncross = 0
  let pm_deg = 360
  let ugf_hz = 0
  while k < nf - 1
    if gain[k] >= 0 and gain[k+1] < 0
      let a = gain[k]/(gain[k] - gain[k+1])
      let fx = frequency[k] + a*(frequency[k+1] - frequency[k])
      let px = phase[k] + a*(phase[k+1] - phase[k])
      if 180 + px < pm_deg
        let pm_deg = 180 + px
        let ugf_hz = real(fx)
      end
      let ncross = ncross + 1
    end
    let k = k + 1
  end
  if ncross = 0
    echo "opamp_ac: the loop gain never crosses unity"
    quit 1
  end
  let pm_deg = real(pm_deg)
  let dc_gain_db = real(dc_gain_db)
  let i_unit_ua = $iu
  print chop i_unit_ua pm_deg ugf_hz dc_gain_db ncross
  let chop = chop + 1
end
.endc
.end
