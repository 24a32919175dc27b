.subckt rumble_flip VDDA VDDD VSS EN PHASE TYPE

* BIAS
XCORE VDDA VSS EN PG VA VB IR IA IM IE F ICMP IRDY IOA M IG ptat_core
XOPAMP VDDA VSS EN IOA VB VA PG ptat_opamp
XLEG VDDA VSS EN VCM E F vbe_leg

* READOUT
XREADOUT VDDA VSS VCM M E IR IA IM IE DIP DIN TAIL
+ RPN RQN RDN ALN ADN MLN MDN ELN EDN QM QE QEN PV PVN NV NVN NQ NQN RST QC readout_core
XCANCEL VSS IG QED QC floor_cancel
XCOMPARATOR VDDA VSS EN ICMP DIP DIN TAIL CMPOUT comparator
XSCHMITT VDDA VSS EN CMPOUT CMP schmitt
XREADY VDDA VSS EN IRDY VCM F RDY ready_detect

* LOGIC
XLOGIC VDDD VSS EN RDY CMP PHASE TYPE RPN RQN RDN ALN ADN MLN MDN ELN EDN
+ QM QE QEN PV PVN NV NVN NQ NQN RST QED phase_logic
.ends rumble_flip
