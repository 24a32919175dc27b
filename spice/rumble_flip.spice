.subckt rumble_flip VDDA VDDD VSS EN PHASE TYPE

* BIAS
* SN0 to SN7 select the core unit in Q2's role and CH the op-amp's chop state; the phase
* logic steps them once per couple (dynamic element matching).
XCORE VDDA VSS EN PG VA VB IRS IA IM IE F ICMP IRDY IOA M IG SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 ptat_core
XOPAMP VDDA VSS EN IOA VB VA PG CH ptat_opamp
XLEG VDDA VSS EN VCM E F vbe_leg
* Zero-volt sense of the ramp current, which the spread bench integrates over each pair.
VSENSEIR IRS IR 0

* READOUT
XREADOUT VDDA VSS VCM M E IR IA IM IE DIP DIN TAIL
+ RPN RQN RDN ALN ADN MLN MDN ELN EDN QM QE QEN PV PVN NV NVN NQ NQN RST QC readout_core
XCANCEL VSS IG QED QC floor_cancel
XCOMPARATOR VDDA VSS EN ICMP DIP DIN TAIL CMPOUT comparator
XSCHMITT VDDA VSS EN CMPOUT CMP schmitt
XREADY VDDA VSS EN IRDY VCM F RDY ready_detect

* LOGIC
XLOGIC VDDD VSS EN RDY CMP PHASE TYPE RPN RQN RDN ALN ADN MLN MDN ELN EDN
+ QM QE QEN PV PVN NV NVN NQ NQN RST QED SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 CH phase_logic
.ends rumble_flip
