noise: comparator input noise and reference noise, for the resolution estimate

* SUPPLY AND ENABLE
VDD vdd_src 0 {vdd}
RDD vdd_src vdda 1
VEN en_src 0 {vdd}
REN en_src en 1k

* STATE
* Rotation state 0 (SN0 low, SN1 to SN7 high) and chop low, as in power-down.
VSNH snh 0 {vdd}

* PTAT BIAS
XCORE vdda 0 en pg va vb ir ia m e f icmp irdy ioa m ig 0 snh snh snh snh snh snh snh ptat_core
XQIG 0 0 ig sky130_fd_pr__pnp_05v5_W0p68L0p68
XOPAMP vdda 0 en ioa vb va pg 0 ptat_opamp
XLEG vdda 0 en vcm e f vbe_leg
XMDUMP 0 0 ir vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
VSENSE ia vcm 0
XMRDY irdy irdy 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* COMPARATOR
* The input pair as placed in the readout core. INP sits on VCM through VIN, the
* noise input. INN follows the comparator output through 1 Gohm, which holds the
* comparator at its balance point at DC, and 1 F grounds INN at every frequency of
* the analysis, so the gain seen from VIN is open loop.
XPAIRP dip inp tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPAIRN din inn tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCMP vdda 0 en icmp dip din tail cmpo comparator
XSCH vdda 0 en cmpo cmp schmitt
VIN inp vcm dc 0 ac 1

* Input for the reference noise runs, which take only the output noise.
VDUMMY dummy 0 dc 0 ac 1
RDUMMY dummy 0 1k
RFB cmpo inn 1e9
CFB inn 0 1

* RUNNING STATE
* TG is the temperature that the guesses are made for; the control section sets it
* to the run's temperature and resets, as in opamp_ac.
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

.control
set num_threads=1

* OPERATING POINT
alterparam tg = $temp
reset
op
let iunit = i(VSENSE)
let tkelvin = 273.15 + $temp
let iexpect = 0.5e-6*tkelvin/300
if abs(iunit - iexpect) > 0.3*iexpect
  echo "noise: the bias is not at its running point"
  quit 1
end
if v(cmpo) < 0.2 | v(cmpo) > $&v(vdd_src) - 0.2
  echo "noise: the comparator is not at its balance point"
  quit 1
end

* COMPARATOR NOISE
* Input-referred, from 100 kHz to 30 MHz. Noise slower than a pair is an offset,
* which the flip cancels, and 30 MHz is about 1/(2 pi t_d) for a 5 ns decision.
noise v(cmpo) VIN dec 20 1e5 30e6
let sigma_comparator_uv = noise2.inoise_total*1e6
print sigma_comparator_uv

* REFERENCE NOISE
* From 1 kHz, about a tenth of the inverse conversion time, to 100 MHz.
noise v(vcm,e) VDUMMY dec 20 1e3 1e8
let ptat_swing_noise_uv = noise4.onoise_total*1e6
print ptat_swing_noise_uv
noise v(vcm,m) VDUMMY dec 20 1e3 1e8
let vbe_swing_noise_uv = noise6.onoise_total*1e6
print vbe_swing_noise_uv
.endc
.end
