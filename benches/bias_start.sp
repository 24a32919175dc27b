bias_start: PTAT bias start-up from power-down

* SUPPLY AND ENABLE
VDD vdd_src 0 {vdd}
RDD vdd_src vdda 1
VEN en_src 0 pwl(0 0 2u 0 2.0002u {vdd})
REN en_src en 1k

* STATE
* Rotation state 0 (SN0 low, SN1 to SN7 high) and chop low, as in power-down.
VSNH snh 0 {vdd}

* PTAT BIAS
* The op-amp takes VB on INP and VA on INN: a rise in the unit current lifts VB
* above VA by I*R, the op-amp raises PG and the mirror current falls.
XCORE vdda 0 en pg va vb ir ia m e f icmp irdy ioa m ig 0 snh snh snh snh snh snh snh ptat_core
XQIG 0 0 ig sky130_fd_pr__pnp_05v5_W0p68L0p68
XOPAMP vdda 0 en ioa vb va pg 0 ptat_opamp
XLEG vdda 0 en vcm e f vbe_leg

* LOADS AS IN THE HOLD STATE
XMDUMP 0 0 ir vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
VSENSE ia vcm 0
XMCMP icmp icmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMRDY irdy irdy 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

.save v(vdd_src) v(en) i(VSENSE) v(vcm) v(e) v(m)
* Gear integration, because trapezoidal ringing on the VCM node shows up as a
* few percent of alternating error in the sensed current.
.option method=gear
.tran 2n 16u 0 5n

.control
set num_threads=1
run

* FINAL VALUES
* Both figures must be flat over the last 2 us, otherwise the run is too short
* to define a final value and the bench prints nothing.
let ipt = i(VSENSE)
let vc = v(vcm)
meas tran ifin avg i(VSENSE) from=15.8u to=16u
meas tran ilate avg i(VSENSE) from=13.8u to=14u
meas tran vfin avg v(vcm) from=15.8u to=16u
meas tran vlate avg v(vcm) from=13.8u to=14u
meas tran efin avg v(e) from=15.8u to=16u
meas tran mfin avg v(m) from=15.8u to=16u
let vhalf = v(vdd_src)[0]/2
meas tran ten when v(en)=$&vhalf rise=1
if abs(ilate - ifin) > 1e-3*abs(ifin) or abs(vlate - vfin) > 0.2m
  echo "bias_start: not settled by the end of the run"
  quit 1
end
if ifin < 0.1u
  echo "bias_start: the bias did not start"
  quit 1
end

* SETTLING
* Scan back from the end to the last sample outside each band.
let npts = length(time)
let k = npts - 1
while k > 0
  if abs(ipt[k] - ifin) > 0.01*ifin
    break
  end
  let k = k - 1
end
let ti = time[k+1]
let k = npts - 1
while k > 0
  if abs(vc[k] - vfin) > 1m
    break
  end
  let k = k - 1
end
let tv = time[k+1]
let tlast = ti
if tv > ti
  let tlast = tv
end
let t_settle_us = (tlast - ten)*1e6
let i_unit_ua = ifin*1e6
let vcm_v = vfin
let e_v = efin
let m_v = mfin
let t_current_us = (ti - ten)*1e6
let t_vcm_us = (tv - ten)*1e6
print t_settle_us t_current_us t_vcm_us i_unit_ua vcm_v e_v m_v
.endc
.end
