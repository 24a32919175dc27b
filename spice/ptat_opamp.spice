.subckt ptat_opamp VDDA VSS EN IB INP INN OUT CH

* ENABLE
XMENP ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter
XMCHP CHB CH VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter, chop complement
XMCHN CHB CH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter, chop complement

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
*
* CHOPPING
* CH low: G1 = INN, G2 = INP, the load's diode side is D1 (the mirror gate N1 on
* D1) and D2 drives the output stage (O1 on D2). CH high swaps both: G1 = INP, G2 =
* INN, N1 on D2 and O1 on D1. In both states the input on the output-side device is
* INP, so the loop keeps its polarity, while the pair and the load mirror swap roles
* and their offsets change sign. The second stage is single-ended and not chopped;
* its offset enters divided by the first stage's gain. Input switches: transmission
* gates, because VA and VB span 0.54 to 0.85 V, where neither device alone has much
* overdrive at every corner. They carry only the gate charge of the pair. Minimum
* size: at 2 um wide their capacitance on VB, a 150 kohm node, cost 2 deg of phase
* margin at ff, while their resistance at minimum size costs it only at ss, -40 C,
* where the margin is 69 deg.
XCI1N G1 CHB INN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ INN to G1, CH low
XCI1P G1 CH INN VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ INN to G1, CH low
XCI2N G2 CHB INP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ INP to G2, CH low
XCI2P G2 CH INP VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ INP to G2, CH low
XCI3N G1 CH INP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ INP to G1, CH high
XCI3P G1 CHB INP VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ INP to G1, CH high
XCI4N G2 CH INN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ INN to G2, CH high
XCI4P G2 CHB INN VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ INN to G2, CH high
XM1 D1 G1 TS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ weak inversion, keeps 0.17 V on the tail at 125 C
XM2 D2 G2 TS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ weak inversion, keeps 0.17 V on the tail at 125 C
XM3 D1 N1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ same density as M6
XM4 D2 N1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ same density as M6
* Output switches: D1, D2, N1 and O1 sit one lvt Vsg below VDDA, so a pfet with its
* gate at VSS has their voltage as drive: O1 is 0.96 V at ss, -40 C, 1.62 V. They
* carry no DC current, only the charge of the mirror gate and of M6 with Cc. lvt,
* because a standard pfet there has about 0.2 V of overdrive, and that slowed the
* output stage so much after the start-up overshoot that start-up at ss, -40 C took
* 4.1 us (6.3 us in one of 30 samples) against 2.6 us without the chopper.
* Minimum size: wider switches cost phase margin at ff through their capacitance.
XCO1 N1 CH D1 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ diode on D1, CH low
XCO2 O1 CH D2 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ output on D2, CH low
XCO3 N1 CHB D2 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ diode on D2, CH high
XCO4 O1 CHB D1 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ output on D1, CH high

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
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2 $ 0.9 pF, crossover near 0.9 MHz; 0.8 pF left 57 deg at ff, 1.62 V, -40 C with the chopper
CBP OUT VSS 18f $ bottom plate (c1) on OUT, where PG swamps it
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
CWD1 D1 VSS 3f
CWD2 D2 VSS 3f
CWG1 G1 VSS 2f
CWG2 G2 VSS 2f
CWCH CHB VSS 2f
CWTS TS VSS 3f
CWOUT OUT VSS 5f
CWIB IB VSS 3f
CWENB ENB VSS 2f
.ends ptat_opamp
