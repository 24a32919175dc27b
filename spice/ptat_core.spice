.subckt ptat_core VDDA VSS EN PG VA VB IR IA IM IE IF ICMP IRDY IOA M IG

* ENABLE
XMENP ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter

* CORE UNITS
* Eight identical units, seven to Q1 and one to Q2. VA and VB stay below 0.85 V, but
* the core cascodes take CB as well, so that every mirror device sees the same drain
* voltage. X compares I_A with the core current, and grounded gates here would set
* the two apart by the mirror's channel-length modulation.
XMP1 X1 PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit mirror, long L for matching
XMP2 X2 PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit mirror, long L for matching
XMP3 X3 PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit mirror, long L for matching
XMP4 X4 PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit mirror, long L for matching
XMP5 X5 PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit mirror, long L for matching
XMP6 X6 PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit mirror, long L for matching
XMP7 X7 PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit mirror, long L for matching
XMP8 X8 PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit mirror, long L for matching
XMC1 VA CB X1 VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ unit cascode, W/L 4 for a low Vsg, short for the X pole
XMC2 VA CB X2 VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ unit cascode, W/L 4 for a low Vsg, short for the X pole
XMC3 VA CB X3 VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ unit cascode, W/L 4 for a low Vsg, short for the X pole
XMC4 VA CB X4 VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ unit cascode, W/L 4 for a low Vsg, short for the X pole
XMC5 VA CB X5 VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ unit cascode, W/L 4 for a low Vsg, short for the X pole
XMC6 VA CB X6 VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ unit cascode, W/L 4 for a low Vsg, short for the X pole
XMC7 VA CB X7 VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ unit cascode, W/L 4 for a low Vsg, short for the X pole
XMC8 VB CB X8 VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ unit cascode, W/L 4 for a low Vsg, short for the X pole

* BIPOLAR PAIR AND R
XQ1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40 $ same device as Q2, the 7:1 ratio is in the currents
XQ2 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one unit of current
XR1 VB R1 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit R is four 25 kohm segments
XR2 R1 R2 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit R is four 25 kohm segments
XR3 R2 R3 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit R is four 25 kohm segments
XR4 R3 E2 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit R is four 25 kohm segments

* OUTPUT UNITS
XMPR XR PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit mirror
XMCR IR CB XR VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ unit cascode
XMPA XA PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit mirror
XMCA IA CB XA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ unit cascode
XMPM XM PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit mirror
XMCM IM CB XM VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ unit cascode
XMPE XE PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit mirror
XMCE IE CB XE VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ unit cascode
XMPC XC PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit mirror
XMCC ICMP CB XC VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ unit cascode
XMPY XY PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit mirror
XMCY IRDY CB XY VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ unit cascode
XMPF XF PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit mirror
XMCF IF CB XF VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ unit cascode
XMPO XO PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit mirror
XMCO IOA CB XO VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ unit cascode
XMPX XG PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit mirror
XMCX IG CB XG VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ unit cascode

* MATCHED LEG
XRM1 M RM1 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment
XRM2 RM1 RM2 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment
XRM3 RM2 RM3 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment
XRM4 RM3 RM4 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment
XRM5 RM4 RM5 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment
XRM6 RM5 RM6 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment
XRM7 RM6 RM7 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment
XRM8 RM7 RM8 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment
XRM9 RM8 RM9 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment
XRM10 RM9 RM10 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment
XRM11 RM10 RM11 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment
XRM12 RM11 RM12 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment
XRM13 RM12 RM13 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment
XRM14 RM13 RM14 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment
XRM15 RM14 RM15 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment
XRM16 RM15 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ unit segment

* CASCODE BIAS
* CB is one unit into 2.5 R, so it follows 2.5 dVbe (0.10 V at -40 C, 0.17 V at
* 125 C) and rises as the cascode threshold falls. With 1.62 V this leaves both the
* mirror and the cascode saturated up to an output of 1.05 V at every corner. XMCB
* is a diode-connected copy of a unit cascode, so CB cannot cut the cascodes off
* while the mirror conducts.
* The string returns to ENB, not VSS, so in power-down it pulls CB to VDDA and
* carries no current.
XMPB XB PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit mirror
XMCB CB CB XB VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ unit cascode, diode-connected
XRB1 CB RB1 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ 2.5 R in ten segments
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ same
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ same
XRB4 RB3 RB4 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ same
XRB5 RB4 RB5 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ same
XRB6 RB5 RB6 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ same
XRB7 RB6 RB7 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ same
XRB8 RB7 RB8 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ same
XRB9 RB8 RB9 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ same
XRB10 RB9 ENB VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ same
* At enable CB would fall from VDDA only with the time constant of the string and
* the cascode gates (estimated 0.4 us). SU holds it at VSS instead, so the cascodes
* conduct as soon as the mirror does.
XMCBS CB SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ start-up hold

* START-UP
* SU is high from EN until the timer unit has charged T to the NOR threshold,
* about 1 us after the mirror starts to conduct, so a core that never starts
* keeps SU high. While SU is high two units are diode-connected onto PG and a
* unit or so is fed into VA and into the op-amp bias.
*
* MS and the bias boost (GM high) only cross the dead zone above the mirror
* threshold and stop when Z trips, and Z then latches. MS is kept weak because
* Cc drags the op-amp first stage down with PG, and a faster pull-down turns
* the op-amp output stage on against it.
XMST T PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ timer unit, charges T with one unit current
XMCT VDDA T VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=10 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 0.8 pF timer capacitor, inverted while T is low
XMTR T ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ timer reset
XMSP1 SN T VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum NOR
XMSP2 SU ENB SN VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum NOR
XMSN1 SU T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum NOR
XMSN2 SU ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum NOR
XMSIP SUB SU VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter
XMSIN SUB SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter
XMSA VA SUB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak, holds the op-amp output stage off at first
XMSO IOA SUB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ about one unit
XMSD1 DD PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit, diode-connected during start-up
XMSD2 DD PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit, diode-connected during start-up
XMSW DD SU PG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ diode switch, a few kohm
XMZD Z PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ shorter L than a unit, trips about 0.1 V above the final PG
XMZK1 Z GM ZK1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper stack, about 0.7 uA
XMZK2 ZK1 VDDA ZK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper stack
XMZK3 ZK2 VDDA ZK3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper stack
XMZK4 ZK3 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper stack
XMZR Z ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ detector reset
XMGP1 GN Z VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum NOR
XMGP2 GM SUB GN VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum NOR
XMGN1 GM Z VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum NOR
XMGN2 GM SUB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum NOR
XMS PG GM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ about 10 uA, a few V/us on PG
XMSB VDDA GM IOA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ follower, several uA into the op-amp bias

* POWER-DOWN
XMPG PG EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage
XMDD DD EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage
XMVA VA ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage on VA
XMVB VB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage on VB
XMU1 X1 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage
XMU2 X2 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage
XMU3 X3 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage
XMU4 X4 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage
XMU5 X5 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage
XMU6 X6 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage
XMU7 X7 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage
XMU8 X8 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage
XMUR XR EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage
XMUA XA EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage
XMUM XM EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage
XMUE XE EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage
XMUC XC EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage
XMUY XY EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage
XMUF XF EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage
XMUO XO EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage
XMUX XG EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage
XMUB XB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage

* WIRE LOADS
CWPG PG VSS 10f
CWVA VA VSS 5f
CWVB VB VSS 5f
CWE2 E2 VSS 2f
CWT T VSS 2f
CWSU SU VSS 2f
CWSUB SUB VSS 2f
CWDD DD VSS 2f
CWZ Z VSS 2f
CWGM GM VSS 2f
CWENB ENB VSS 3f
CWCB CB VSS 10f
CWXB XB VSS 2f
.ends ptat_core
