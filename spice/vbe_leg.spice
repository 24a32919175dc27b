.subckt vbe_leg VDDA VSS EN VCM E F

* ENABLE
XMENP ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter

* VBE DEVICE
XQ3 VSS VSS E sky130_fd_pr__pnp_05v5_W3p40L3p40 $ same device as Q1 and Q2, three units

* RS, FOUR UNITS
XRS1 VCM RS1 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment, 25 kohm
XRS2 RS1 RS2 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment, 25 kohm
XRS3 RS2 RS3 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment, 25 kohm
XRS4 RS3 RS4 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment, 25 kohm
XRS5 RS4 RS5 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment, 25 kohm
XRS6 RS5 RS6 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment, 25 kohm
XRS7 RS6 RS7 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment, 25 kohm
XRS8 RS7 RS8 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment, 25 kohm
XRS9 RS8 RS9 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment, 25 kohm
XRS10 RS9 RS10 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment, 25 kohm
XRS11 RS10 RS11 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment, 25 kohm
XRS12 RS11 RS12 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment, 25 kohm
XRS13 RS12 RS13 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment, 25 kohm
XRS14 RS13 RS14 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment, 25 kohm
XRS15 RS14 RS15 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment, 25 kohm
XRS16 RS15 E VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment, 25 kohm

* READY THRESHOLD, TWO UNITS
* F is fed by a unit of its own that is never switched, so the threshold puts no
* RC delay into the E leg when I_E steps at a flip. Q3 then carries three units.
XRF1 F RF1 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment, 25 kohm
XRF2 RF1 RF2 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment, 25 kohm
XRF3 RF2 RF3 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment, 25 kohm
XRF4 RF3 RF4 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment, 25 kohm
XRF5 RF4 RF5 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment, 25 kohm
XRF6 RF5 RF6 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment, 25 kohm
XRF7 RF6 RF7 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment, 25 kohm
XRF8 RF7 E VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment, 25 kohm

* DECOUPLING
* The bottom plates (c1) are on VSS, so their substrate capacitance is shorted.
XCDV VCM VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, (Rs + 1/gm3)*C near 85 ns
* The floor switch to E dumps about 10 fC into E when it opens, which without a
* capacitor dips E by 0.25 V and drags both plates with it.
XCE E VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, with 1/gm3 near 17 kohm it settles in 9 ns

* POWER-DOWN
XMDV VCM ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ discharges VCM in about 0.1 us, L against leakage
XMDF F ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L against leakage

* WIRE LOADS
CWVCM VCM VSS 5f
CWE E VSS 3f
CWF F VSS 3f
CWENB ENB VSS 2f
.ends vbe_leg
