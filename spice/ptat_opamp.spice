.subckt ptat_opamp VDDA VSS EN IB INP INN OUT

* ENABLE
XMENP ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter

* BIAS
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ one unit current, long L for output resistance
XMT1 TS IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ tail, one unit each
XMT2 TS IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ tail, one unit each

* INPUT STAGE
* INP takes VB and INN takes VA. A higher unit current lifts VB above VA by
* I*R, OUT and PG rise and the mirror current falls.
* The pair and its loads are lvt. At ff, 125 C the inputs sit at 0.54 V, and a
* standard pair would leave the tail out of saturation. At ss, -40 C a standard
* pfet diode needs 1.2 V, which would push the pair into triode with its gates
* at 0.83 V on a 1.62 V supply.
XM1 N1 INN TS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ weak inversion, keeps 0.17 V on the tail at 125 C
XM2 O1 INP TS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ weak inversion, keeps 0.17 V on the tail at 125 C
XM3 N1 N1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ same density as M6
XM4 O1 N1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ same density as M6

* OUTPUT STAGE
* M7 is a Widlar sink. IB comes from the mirror that OUT drives, so a plain
* mirror sink would close a positive loop (OUT, IOA, IB, M7) whose gain near
* the crossover is about 0.5 and costs most of the phase margin.
XM6A OUT O1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ three of M4 at three half-tail currents, no systematic offset
XM6B OUT O1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ three of M4 at three half-tail currents, no systematic offset
XM6C OUT O1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ three of M4 at three half-tail currents, no systematic offset
XM7 OUT IB S7 VSS sky130_fd_pr__nfet_01v8 w=44 l=4 nf=22 as=12.76 ad=12.76 ps=92.58 pd=92.58 $ 22 times MB, three units through 50 kohm
XR7A S7 R7A VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ gm7*R7 = 1.8 cuts the IB modulation by 2.8
XR7B R7A VSS VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ gm7*R7 = 1.8 cuts the IB modulation by 2.8

* COMPENSATION
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, crossover near 1 MHz
CBP OUT VSS 16f $ bottom plate (c1) on OUT, where PG swamps it
XRZ1 CZ RZ1 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ Rz = 200 kohm, about 5/gm6, puts the zero in the left half-plane
XRZ2 RZ1 RZ2 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ Rz segment
XRZ3 RZ2 RZ3 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ Rz segment
XRZ4 RZ3 RZ4 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ Rz segment
XRZ5 RZ4 RZ5 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ Rz segment
XRZ6 RZ5 RZ6 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ Rz segment
XRZ7 RZ6 RZ7 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ Rz segment
XRZ8 RZ7 O1 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ Rz segment

* POWER-DOWN
XMPN1 N1 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage
XMPO1 O1 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage
XMPIB IB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage
XMPTS TS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage

* WIRE LOADS
CWN1 N1 VSS 3f
CWO1 O1 VSS 3f
CWTS TS VSS 3f
CWOUT OUT VSS 5f
CWIB IB VSS 3f
CWENB ENB VSS 2f
.ends ptat_opamp
