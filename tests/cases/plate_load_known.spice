* plate loads with a known answer
.subckt other P VSS
C0 P VSS 100f
.ends other
.subckt readout_core VDDA VSS IR
X0 p q sky130_fd_pr__cap_mim_m3_1 l=25 w=25
Cw0 p VSS 10f
Cw1 VSS p 2e-15
Cw2 q VSS
+ 0.015p
Cw3 p q 120f
Cw4 INN VSS 3.5f
Cw5 IR vss 1e-15
Cw6 VSS VSS 7f
C7 inn p 1f
.ends readout_core
