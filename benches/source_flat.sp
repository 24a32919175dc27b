source_flat: ramp and leg source currents over the ramp range

* I_R is forced from 0.15 V to 1.05 V, the span that the ramp plates and their
* steering switches cover, while I_A feeds VCM as in a U phase.

* SUPPLY AND ENABLE
VSUPA vdda_source 0 {vdd}
RSUPA vdda_source vdda 1
VEN en_source 0 PWL(0 0 0.5u 0 0.5002u {vdd})
REN en_source en 1k

* STATE
* Rotation state 0 (SN0 low, SN1 to SN7 high) and chop low, as in power-down.
VSNH snh 0 {vdd}

* BIAS
XCORE vdda 0 en pg va vb ir ia im ie f icmp irdy ioa m ig 0 snh snh snh snh snh snh snh ptat_core
XQIG 0 0 ig sky130_fd_pr__pnp_05v5_W0p68L0p68
XOPAMP vdda 0 en ioa vb va pg 0 ptat_opamp
XLEG vdda 0 en vcm e f vbe_leg
XDIODEC icmp icmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDIODER irdy irdy 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* OUTPUT LOADS
VSENSEA ia vcm 0
VSENSEE ie e 0
VSENSEM im m 0
VFORCE ir 0 DC 0.15

.control
set num_threads=1
tran 2n 6u 0 20n
meas tran ir_low avg i(vforce) from=5u to=6u
meas tran ia_unit avg i(vsensea) from=5u to=6u
* Keep the first run's values as variables, because the next run opens a new plot.
set low = $&ir_low
set unit = $&ia_unit
alter vforce dc = 1.05
tran 2n 6u 0 20n
meas tran ir_high avg i(vforce) from=5u to=6u
let ir_flat_pct = 100 * abs(ir_high - $low) / $low
let ir_ia_pct = 100 * ($low - $unit) / $unit
print ir_flat_pct ir_ia_pct
.endc
.end
