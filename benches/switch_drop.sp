switch_drop: floor switch drop I_R*Ron against the ramp swings

* The bias blocks feed the readout core with its switches held in a U phase. I_R is
* steered straight into Q, so the floor switch carries exactly the ramp current that
* it carries while a U ramp runs. P is held at VCM to give it a DC path. The bias has
* more than one DC solution, so it is started by a transient from EN, and the drops
* are read at its end.

* SUPPLIES
VSUPA vdda_source 0 {vdd}
RSUPA vdda_source vdda 1
VHIGH high 0 {vdd}
VLOW low 0 0

* ENABLE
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

* CONTROLS
* One source for each level a control takes in a PTAT U phase with I_R moved to Q.
VRPN rpn 0 {vdd}
VRQN rqn 0 0
VRDN rdn 0 {vdd}
VALN aln 0 0
VADN adn 0 {vdd}
VMLN mln 0 0
VMDN mdn 0 {vdd}
VELN eln 0 {vdd}
VEDN edn 0 0
VQM qm 0 0
VQE qe 0 {vdd}
VQEN qen 0 0
VPV pv 0 {vdd}
VQC qc 0 0
VPVN pvn 0 0
VNV nv 0 {vdd}
VNVN nvn 0 0
VNQ nq 0 0
VNQN nqn 0 {vdd}
VRST rst 0 0

XREADOUT vdda 0 vcm m e ir ia im ie 0 0 0
+ rpn rqn rdn aln adn mln mdn eln edn qm qe qen pv pvn nv nvn nq nqn rst qc readout_core

.control
set num_threads=1

* FLOOR E
tran 2n 8u 0 20n
let e_gap = v(xreadout.q) - v(e)
let e_ramp = v(vcm) - v(e)
meas tran e_drop avg e_gap from=7u to=8u
meas tran e_swing avg e_ramp from=7u to=8u
let e_drop_pct = 100 * e_drop / e_swing
let e_drop_uv = 1e6 * e_drop
print e_drop_pct e_drop_uv

* FLOOR M
let supply = v(high)[0]
alter vqe dc = 0
alter vqen dc = $&supply
alter vqm dc = $&supply
alter veln dc = 0
alter vedn dc = $&supply
alter vmln dc = $&supply
alter vmdn dc = 0
tran 2n 8u 0 20n
let m_gap = v(xreadout.q) - v(m)
let m_ramp = v(vcm) - v(m)
meas tran m_drop avg m_gap from=7u to=8u
meas tran m_swing avg m_ramp from=7u to=8u
let m_drop_pct = 100 * m_drop / m_swing
let m_drop_uv = 1e6 * m_drop
print m_drop_pct m_drop_uv
.endc
.end
