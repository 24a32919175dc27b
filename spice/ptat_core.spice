.subckt ptat_core VDDA VSS EN PG VA VB IR IA IM IE IF ICMP IRDY IOA M IG
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7

* ENABLE
XMENP ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter

* CORE UNITS
* Eight identical rotating units. In state u (SNu low) unit u feeds VB (the Q2 role),
* unit u-1 the IA output and unit u-2 the IM output (mod 8), and the other five feed
* VA. Two fixed units (A and M below) also feed VA, so Q1 keeps seven units. Over the
* eight states the Q2, A and M roles visit every unit once, so the ratio of Q1 to Q2
* and the difference I_A - I_M average out.
* The core cascodes take CB as well, so that every mirror device sees the same drain
* voltage. X compares I_A with the core current, and grounded gates here would set
* the two apart by the mirror's channel-length modulation.
XMP0 X0 PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit mirror, long L for matching
XMP1 X1 PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit mirror, long L for matching
XMP2 X2 PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit mirror, long L for matching
XMP3 X3 PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit mirror, long L for matching
XMP4 X4 PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit mirror, long L for matching
XMP5 X5 PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit mirror, long L for matching
XMP6 X6 PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit mirror, long L for matching
XMP7 X7 PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit mirror, long L for matching
XMC0 D0 CB X0 VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ unit cascode, W/L 4 for a low Vsg, short for the X pole
XMC1 D1 CB X1 VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ unit cascode, W/L 4 for a low Vsg, short for the X pole
XMC2 D2 CB X2 VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ unit cascode, W/L 4 for a low Vsg, short for the X pole
XMC3 D3 CB X3 VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ unit cascode, W/L 4 for a low Vsg, short for the X pole
XMC4 D4 CB X4 VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ unit cascode, W/L 4 for a low Vsg, short for the X pole
XMC5 D5 CB X5 VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ unit cascode, W/L 4 for a low Vsg, short for the X pole
XMC6 D6 CB X6 VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ unit cascode, W/L 4 for a low Vsg, short for the X pole
XMC7 D7 CB X7 VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ unit cascode, W/L 4 for a low Vsg, short for the X pole

* ROTATION SWITCHES
* Each unit drain D(u) is a one-of-eight pfet selector driven straight by the one-
* hot select: SN(u) to VB, SN(u+1) to IA, SN(u+2) to IM, and SN(u+3) to SN(u+7) each
* to VA. At each step a unit moves VA to VB, VB to IA, IA to IM and IM to VA, so the
* unit that joins VB comes from VA, a few mV away. Each move recharges the unit's
* drain D to its new node, and the charge comes from that node. In the order u+1 to
* IA (IA to VB at each step) D fell from VCM to VB, 0.23 V at ff, 125 C, and the
* charge on the high-impedance VB side kicked the loop: I_R dipped 2 % for about
* 200 ns at the start of every Vbe pair, and X of a stepping cycle read 0.088 % above
* the static states' X. In this order the unit that joins the loop group comes from IM
* into VA, Q1's emitter, where the charge sees about 1/gm of Q1 rather than R: the
* dip is 0.13 % and the error 0.005 % (dem_step_settle, ff_1v98_125c). Exactly one switch of each unit conducts in every state, every SN line
* loads each unit with one gate, and there is no decoding logic (four switches and a
* NAND3 for the VA one would take ten devices a unit against these eight).
* pfets because every node they join sits at least one lvt Vsg above VSS: VA and VB
* 0.54 to 0.85 V, IA 0.7 to 1.05 V, and IM at one Vsg of the readout's pfet leg
* switch (or at M, 0.2 V, where a bench ties it there, and then D sits one switch
* Vsg up, 0.36 V at ff, 125 C to 0.69 V at ss, -40 C). lvt for overdrive at ss, -40
* C with VA at 0.85 V, where a standard pfet has under 0.15 V. W/L 1/0.35 carries
* 0.74 uA at ff, 125 C with tens of mV, which keeps D well under the 1.05 V to which
* the cascodes stay saturated. Their resistance does not matter in series with a
* cascode. An off switch has its gate at VDDA and both terminals below 1.1 V, so its
* Vgs is reversed by 0.5 V or more. At ff, 125 C, 1.62 V with IA forced to 1.05 V
* the largest off-switch current was 1.6e-6 of a unit (2.3e-8 with IA at 0.9 V), and
* the A unit's cascode kept 0.11 V across it and moved its current by 0.02 % from
* 0.9 to 1.05 V.
* The two fixed units are not rotated: their mismatch still enters the Q1 to Q2
* ratio, by an estimated 0.12 % of X at one sigma.
XS00 D0 SN0 VB VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q2 role
XS01 D0 SN1 IA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ A role
XS02 D0 SN2 IM VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ M role
XS03 D0 SN3 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS04 D0 SN4 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS05 D0 SN5 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS06 D0 SN6 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS07 D0 SN7 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS10 D1 SN1 VB VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q2 role
XS11 D1 SN2 IA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ A role
XS12 D1 SN3 IM VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ M role
XS13 D1 SN4 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS14 D1 SN5 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS15 D1 SN6 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS16 D1 SN7 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS17 D1 SN0 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS20 D2 SN2 VB VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q2 role
XS21 D2 SN3 IA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ A role
XS22 D2 SN4 IM VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ M role
XS23 D2 SN5 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS24 D2 SN6 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS25 D2 SN7 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS26 D2 SN0 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS27 D2 SN1 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS30 D3 SN3 VB VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q2 role
XS31 D3 SN4 IA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ A role
XS32 D3 SN5 IM VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ M role
XS33 D3 SN6 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS34 D3 SN7 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS35 D3 SN0 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS36 D3 SN1 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS37 D3 SN2 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS40 D4 SN4 VB VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q2 role
XS41 D4 SN5 IA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ A role
XS42 D4 SN6 IM VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ M role
XS43 D4 SN7 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS44 D4 SN0 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS45 D4 SN1 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS46 D4 SN2 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS47 D4 SN3 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS50 D5 SN5 VB VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q2 role
XS51 D5 SN6 IA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ A role
XS52 D5 SN7 IM VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ M role
XS53 D5 SN0 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS54 D5 SN1 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS55 D5 SN2 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS56 D5 SN3 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS57 D5 SN4 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS60 D6 SN6 VB VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q2 role
XS61 D6 SN7 IA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ A role
XS62 D6 SN0 IM VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ M role
XS63 D6 SN1 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS64 D6 SN2 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS65 D6 SN3 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS66 D6 SN4 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS67 D6 SN5 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS70 D7 SN7 VB VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q2 role
XS71 D7 SN0 IA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ A role
XS72 D7 SN1 IM VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ M role
XS73 D7 SN2 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS74 D7 SN3 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS75 D7 SN4 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS76 D7 SN5 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share
XS77 D7 SN6 VA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ Q1 share

* BIPOLAR PAIR AND R
XQ1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40 $ same device as Q2, the 7:1 ratio is in the currents
XQ2 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one unit of current
* R is two parallel strings of eight 25 kohm segments, 100 kohm from 16 segments,
* so that its mismatch matches that of Rs (16 segments in series in the Vbe leg):
* the PTAT swing is 4 dVbe times Rs/4R, and rotation cannot average that ratio. Four
* segments in series spread the ratio by 0.22 % sigma/mean in 30 samples.
XRP1 VB RP1 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ first string, 200 kohm
XRP2 RP1 RP2 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ first string, 200 kohm
XRP3 RP2 RP3 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ first string, 200 kohm
XRP4 RP3 RP4 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ first string, 200 kohm
XRP5 RP4 RP5 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ first string, 200 kohm
XRP6 RP5 RP6 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ first string, 200 kohm
XRP7 RP6 RP7 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ first string, 200 kohm
XRP8 RP7 E2 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ first string, 200 kohm
XRQ1 VB RQ1 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ second string, 200 kohm
XRQ2 RQ1 RQ2 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ second string, 200 kohm
XRQ3 RQ2 RQ3 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ second string, 200 kohm
XRQ4 RQ3 RQ4 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ second string, 200 kohm
XRQ5 RQ4 RQ5 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ second string, 200 kohm
XRQ6 RQ5 RQ6 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ second string, 200 kohm
XRQ7 RQ6 RQ7 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ second string, 200 kohm
XRQ8 RQ7 E2 VSS sky130_fd_pr__res_high_po w=0.69 l=52 $ second string, 200 kohm

* OUTPUT UNITS
XMPR XR PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit mirror
XMCR IR CB XR VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ unit cascode
* The IA and IM outputs come from the rotating units above. The two units that fed
* them before rotation now feed VA and complete Q1's seven units.
XMPA XA PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ fixed unit into VA
XMCA VA CB XA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ fixed unit cascode
XMPM XM PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ fixed unit into VA
XMCM VA CB XM VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ fixed unit cascode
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
* T is reset only while EN is low with VDDA up, so EN must rise after VDDA is in
* range. EN held high through power-up leaves SU low and the core at zero current.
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
XMU0 X0 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage
XMU1 X1 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage
XMU2 X2 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage
XMU3 X3 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage
XMU4 X4 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage
XMU5 X5 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage
XMU6 X6 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage
XMU7 X7 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, L against leakage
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
