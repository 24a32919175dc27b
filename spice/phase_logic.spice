.subckt phase_logic VDDD VSS EN RDY CMP PHASE TYPE RPN RQN RDN ALN ADN MLN MDN ELN EDN
+ QM QE QEN PV PVN NV NVN NQ NQN RST QED SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 CH

* READY HOLD
* The latch is transparent while RDY is high with EN as its data, so it sets once both
* are high and keeps that state whatever RDY does later. EN low clears it at once.
Xready EN RDY EN VSS VSS VDDD VDDD run sky130_fd_sc_hd__dlrtp_1 $ light internal load

* PHASE LATCH
* The latch can only move the way that ends the phase in progress. Once the blanking has
* settled on U, CMP rising sets it through GATE, and once it has settled on D, CMP falling
* clears it through RESET_B. A comparator that turns back right after its decision, or
* during the flip, therefore meets a latch that has nothing to undo.
Xset CMP settled VSS VSS VDDD VDDD set sky130_fd_sc_hd__and2_1 $ light internal load
Xclear CMP settled run VSS VSS VDDD VDDD clearn sky130_fd_sc_hd__o21a_1 $ light internal load
Xlatch VDDD set clearn VSS VSS VDDD VDDD state sky130_fd_sc_hd__dlrtp_1 $ light internal load
Xphase state VSS VSS VDDD VDDD PHASE sky130_fd_sc_hd__buf_2 $ 20 fF pin load

* MODE DECODE
Xup0 state run VSS VSS VDDD VDDD up0 sky130_fd_sc_hd__nor2b_1 $ light internal load
Xdown0 state run VSS VSS VDDD VDDD down0 sky130_fd_sc_hd__and2_1 $ light internal load

* FLIP TAPS
* Two delay cells per step: up1/down1, up3/down3, up5/down5 and up7/down7 start steps 1
* to 4, one cell after the latch output. The delay cell is clkdlybuf4s50 because the ss
* model of dlygate4sd3 at -40 C is faster than typical and leaks about 18 nA per cell.
Xup1 up0 VSS VSS VDDD VDDD up1 sky130_fd_sc_hd__clkdlybuf4s50_1 $ 0.25 to 0.55 ns per cell
Xup2 up1 VSS VSS VDDD VDDD up2 sky130_fd_sc_hd__clkdlybuf4s50_1 $ same
Xup3 up2 VSS VSS VDDD VDDD up3 sky130_fd_sc_hd__clkdlybuf4s50_1 $ same
Xup4 up3 VSS VSS VDDD VDDD up4 sky130_fd_sc_hd__clkdlybuf4s50_1 $ same
Xup5 up4 VSS VSS VDDD VDDD up5 sky130_fd_sc_hd__clkdlybuf4s50_1 $ same
Xup6 up5 VSS VSS VDDD VDDD up6 sky130_fd_sc_hd__clkdlybuf4s50_1 $ same
Xup7 up6 VSS VSS VDDD VDDD up7 sky130_fd_sc_hd__clkdlybuf4s50_1 $ same
Xdown1 down0 VSS VSS VDDD VDDD down1 sky130_fd_sc_hd__clkdlybuf4s50_1 $ same
Xdown2 down1 VSS VSS VDDD VDDD down2 sky130_fd_sc_hd__clkdlybuf4s50_1 $ same
Xdown3 down2 VSS VSS VDDD VDDD down3 sky130_fd_sc_hd__clkdlybuf4s50_1 $ same
Xdown4 down3 VSS VSS VDDD VDDD down4 sky130_fd_sc_hd__clkdlybuf4s50_1 $ same
Xdown5 down4 VSS VSS VDDD VDDD down5 sky130_fd_sc_hd__clkdlybuf4s50_1 $ same
Xdown6 down5 VSS VSS VDDD VDDD down6 sky130_fd_sc_hd__clkdlybuf4s50_1 $ same
Xdown7 down6 VSS VSS VDDD VDDD down7 sky130_fd_sc_hd__clkdlybuf4s50_1 $ same

* BLANKING
* Every edge of up0 (release, U to D, D to U) starts an RC of about 40 ns, which makes
* delayed, a slow copy of up0. An RC holds the blanking with one slow edge, where a
* gated ring and counter toggled some eighty times per flip. The blanking ends when
* settled takes the new value of delayed, and that waits until CMP agrees with state,
* because the flip drives the comparator to the wrong side for a few ns and a slow
* recovery would otherwise end the new phase at once. Within the blanking, state and
* settled are either both high or both low, so agree is set or not clearn. settled is
* clocked only while it differs from delayed, so CMP agreeing in mid-phase clocks nothing.
Xopen up0 settled VSS VSS VDDD VDDD open sky130_fd_sc_hd__xnor2_1 $ observed by the bench only
Xbdrive up0 VSS VSS VDDD VDDD bdrive sky130_fd_sc_hd__inv_1 $ drives the RC
XRB1 bdrive rb1 VSS sky130_fd_pr__res_high_po w=0.69 l=104 $ 50 kohm, four make 200 kohm
XRB2 rb1 rb2 VSS sky130_fd_pr__res_high_po w=0.69 l=104 $ same
XRB3 rb2 rb3 VSS sky130_fd_pr__res_high_po w=0.69 l=104 $ same
XRB4 rb3 rbc VSS sky130_fd_pr__res_high_po w=0.69 l=104 $ same
XCB rbc VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 28 ns to half of VDDD at typical
Xbsense rbc VSS VSS VDDD VDDD bsense sky130_fd_sc_hd__inv_1 $ slow input, sharpened below
Xbsharp bsense VSS VSS VDDD VDDD bsharp sky130_fd_sc_hd__inv_1 $ light internal load
Xdelayed bsharp VSS VSS VDDD VDDD delayed sky130_fd_sc_hd__inv_1 $ light internal load
Xagree set clearn VSS VSS VDDD VDDD agree sky130_fd_sc_hd__or2b_1 $ light internal load
Xpending delayed settled VSS VSS VDDD VDDD pending sky130_fd_sc_hd__xor2_1 $ light internal load
Xsettleck pending agree VSS VSS VDDD VDDD settle_clock sky130_fd_sc_hd__and2_1 $ light internal load
Xsettled settle_clock up0 run VSS VSS VDDD VDDD settled sky130_fd_sc_hd__dfrtp_1 $ up0 has been stable for the RC delay

* RAMP STEERING
* A plate switch opens only once the dump switch is on, and the dump switch opens only
* once a plate switch is on, so I_R is never left floating. The steering starts from
* up1 and down1. The latch no longer needs that cell, but the order margins and the
* pair figures were measured with it.
Xpidle up1 up7 VSS VSS VDDD VDDD pidle sky130_fd_sc_hd__nand2_1 $ light internal load
Xqidle down1 down7 VSS VSS VDDD VDDD qidle sky130_fd_sc_hd__nand2_1 $ light internal load
Xrdn pidle qidle RPN RQN VSS VSS VDDD VDDD RDN sky130_fd_sc_hd__a22oi_1 $ 3 fF gate
Xrpn up1 up7 RDN up3 VSS VSS VDDD VDDD RPN sky130_fd_sc_hd__a22oi_1 $ 3 fF gate
Xrqn down1 down7 RDN down3 VSS VSS VDDD VDDD RQN sky130_fd_sc_hd__a22oi_1 $ 3 fF gate

* LEG STEERING
* Each leg source follows the ramp switch that feeds its leg. The cross-coupled pairs
* turn the dump on before the leg off and the leg on before the dump off. Each pair
* reads the other through a buffer, because one gate of overlap shrank to nothing at
* ff, 1.98 V, 125 C.
Xaln RQN adn_late VSS VSS VDDD VDDD ALN sky130_fd_sc_hd__nor2_1 $ 3 fF gate
Xadn aln_late RQN VSS VSS VDDD VDDD ADN sky130_fd_sc_hd__nor2b_1 $ 3 fF gate
Xalnb ALN VSS VSS VDDD VDDD aln_late sky130_fd_sc_hd__buf_1 $ overlap delay
Xadnb ADN VSS VSS VDDD VDDD adn_late sky130_fd_sc_hd__buf_1 $ overlap delay
Xmtake RPN sel VSS VSS VDDD VDDD mtake sky130_fd_sc_hd__nor2b_1 $ light internal load
Xmln mdn_late mtake VSS VSS VDDD VDDD MLN sky130_fd_sc_hd__nor2b_1 $ 3 fF gate
Xmdn mtake mln_late VSS VSS VDDD VDDD MDN sky130_fd_sc_hd__nor2_1 $ 3 fF gate
Xmlnb MLN VSS VSS VDDD VDDD mln_late sky130_fd_sc_hd__buf_1 $ overlap delay
Xmdnb MDN VSS VSS VDDD VDDD mdn_late sky130_fd_sc_hd__buf_1 $ overlap delay
Xetake RPN sel VSS VSS VDDD VDDD etake sky130_fd_sc_hd__nor2_1 $ light internal load
Xeln edn_late etake VSS VSS VDDD VDDD ELN sky130_fd_sc_hd__nor2b_1 $ 3 fF gate
Xedn etake eln_late VSS VSS VDDD VDDD EDN sky130_fd_sc_hd__nor2_1 $ 3 fF gate
Xelnb ELN VSS VSS VDDD VDDD eln_late sky130_fd_sc_hd__buf_1 $ overlap delay
Xednb EDN VSS VSS VDDD VDDD edn_late sky130_fd_sc_hd__buf_1 $ overlap delay

* PLATE AND INPUT SWITCHES
Xqm up3 up5 sel VSS VSS VDDD VDDD QM sky130_fd_sc_hd__and3_1 $ 10 fF gate
* QEN follows QE one delay cell later in both directions. The NMOS of the floor gate
* to E carries most of its channel charge, so its dummies, driven by QEN, must turn on
* only after the main NMOS is off.
Xqe up3 up5 seln VSS VSS VDDD VDDD QE sky130_fd_sc_hd__and3_2 $ 60 fF gate
Xqen up4 up6 seln VSS VSS VDDD VDDD QEN sky130_fd_sc_hd__nand3_2 $ 60 fF gate
Xpvn down3 down5 VSS VSS VDDD VDDD PVN sky130_fd_sc_hd__nand2_2 $ 30 fF gate
Xpv PVN VSS VSS VDDD VDDD PV sky130_fd_sc_hd__inv_2 $ 30 fF gate
Xnqn down3 down5 VSS VSS VDDD VDDD NQN sky130_fd_sc_hd__nand2_1 $ 3 fF gate
Xnq NQN VSS VSS VDDD VDDD NQ sky130_fd_sc_hd__inv_1 $ 3 fF gate
Xnv down3 down5 VSS VSS VDDD VDDD NV sky130_fd_sc_hd__nor2_1 $ 3 fF gate
Xnvn NV VSS VSS VDDD VDDD NVN sky130_fd_sc_hd__inv_1 $ 3 fF gate
* QED is QE four cells later. It must fall only after P is on VCM, because the
* charge that the cancel capacitor moves onto a floating P and Q splits in half.
Xqed1 QE VSS VSS VDDD VDDD qed1 sky130_fd_sc_hd__clkdlybuf4s50_1 $ same as the flip taps
Xqed2 qed1 VSS VSS VDDD VDDD qed2 sky130_fd_sc_hd__clkdlybuf4s50_1 $ same
Xqed3 qed2 VSS VSS VDDD VDDD qed3 sky130_fd_sc_hd__clkdlybuf4s50_1 $ same
Xqed4 qed3 VSS VSS VDDD VDDD QED sky130_fd_sc_hd__clkdlybuf4s50_1 $ 2 fF gate
* RST rises only after the floor switches have opened, to avoid pulling E or M to VSS.
Xrst up0 down0 up5 down5 VSS VSS VDDD VDDD RST sky130_fd_sc_hd__nor4_1 $ 5 fF gate

* FLOOR SELECT AND TYPE
* SEL and the first-pair flag are clocked at step 3 (down5) of every U-to-D edge, after
* the floor switch has opened. TYPE takes SEL at the PHASE falling edge that opens a pair.
* The first-pair flag is clocked two cells after SEL, so that its change cannot reach
* SEL's input through Xnext inside SEL's hold window.
Xfirst down7 run run VSS VSS VDDD VDDD first_done sky130_fd_sc_hd__dfrtp_1 $ light internal load
Xnext first_done seln VSS VSS VDDD VDDD selnext sky130_fd_sc_hd__and2_1 $ light internal load
Xsel down5 selnext run VSS VSS VDDD VDDD sel seln sky130_fd_sc_hd__dfrbp_1 $ light internal load
Xtype state sel run VSS VSS VDDD VDDD TYPE sky130_fd_sc_hd__dfrtn_1 $ 20 fF pin load

* ROTATION AND CHOP STATE
* A couple counter j = 0..15, cleared by run, so every conversion starts in state 0
* (SN0 low, CH low). It steps once per couple, at the PHASE falling edge that opens a
* Vbe pair, so pairs 1 and 2 (PTAT) keep state 0, pair 3 opens state 1, pair 4 shares
* it, and each type sees each of the 16 states once in 16 couples. The unit u = j mod
* 8 steps at every step; CH turns over only at the steps that leave unit 0, so states
* 1 to 8 are chopped and states 9 to 15 and 0 are not: CH = 1 for 1 <= j <= 8. Each
* chop turn-over moves the unit current by twice the op-amp's offset, and the loop's
* transient takes its charge from the Vbe pair that follows. Turning CH over at every
* step put that charge into every Vbe pair, of opposite sign in the two chop states,
* which the combined 1/X leaves as 2 (Vos/dVbe)^2 tau/T_be (0.068 % at ff with 5 mV);
* two turn-overs in 16 couples leave an eighth of it. A turn-over still comes at the
* first step, so the six pairs of benches/phase_sequence.sp see a CH edge at every
* corner.
* TYPE is high only in Vbe pairs and changes only at a PHASE falling edge, about 1.2
* ns before up3 rises (tt), so the clock rises once, at up3 of the edge that opens a
* Vbe pair, and falls at the next U-to-D edge.
* The edges land while I_R is on its dump and both plates float: P off VCM (PV, PVN),
* Q off the comparator input (NQ, NQN), before Q closes on M (QM, from up5) and before
* I_R returns to P. I_A is already on VCM, and I_M and I_E are on M and E, but none of
* VCM, M or E is joined to P or Q in the window. No flip of this sequence has all four
* currents on their dumps at once.
Xdemck up3 TYPE VSS VSS VDDD VDDD dem_clock sky130_fd_sc_hd__and2_1 $ light internal load
* Four-flop Johnson counter: eight states, one bit changes per step, so each select
* is one NAND2 of two adjacent bits and no select glitches when the unit steps.
Xj0 dem_clock j3n run VSS VSS VDDD VDDD j0 j0n sky130_fd_sc_hd__dfrbp_1 $ twisted feedback
Xj1 dem_clock j0 run VSS VSS VDDD VDDD j1 j1n sky130_fd_sc_hd__dfrbp_1 $ shift
Xj2 dem_clock j1 run VSS VSS VDDD VDDD j2 j2n sky130_fd_sc_hd__dfrbp_1 $ shift
Xj3 dem_clock j2 run VSS VSS VDDD VDDD j3 j3n sky130_fd_sc_hd__dfrbp_1 $ shift
* The chop flop toggles when the clock meets unit 0 (j0 and j3 low). A gated copy of
* the same clock, rather than a ripple from the counter, keeps its edge one latch and
* one flop delay after dem_clock, inside the window. The gate reads the counter
* before the step: the latch holds it while dem_clock is high.
Xunit0 j0 j3 VSS VSS VDDD VDDD at_unit0 sky130_fd_sc_hd__nor2_1 $ light internal load
Xchopck dem_clock at_unit0 VSS VSS VDDD VDDD chop_clock sky130_fd_sc_hd__dlclkp_1 $ latches at_unit0 while dem_clock is low
Xchop chop_clock chn run VSS VSS VDDD VDDD CH chn sky130_fd_sc_hd__dfrbp_1 $ about 25 fF of chopper gates
* Active-low one-hot selects, j0..j3 = 0000 1000 1100 1110 1111 0111 0011 0001 for u = 0..7.
Xsn0 j0n j3n VSS VSS VDDD VDDD SN0 sky130_fd_sc_hd__nand2_1 $ 8 unit switch gates, about 30 fF
Xsn1 j0 j1n VSS VSS VDDD VDDD SN1 sky130_fd_sc_hd__nand2_1 $ same
Xsn2 j1 j2n VSS VSS VDDD VDDD SN2 sky130_fd_sc_hd__nand2_1 $ same
Xsn3 j2 j3n VSS VSS VDDD VDDD SN3 sky130_fd_sc_hd__nand2_1 $ same
Xsn4 j0 j3 VSS VSS VDDD VDDD SN4 sky130_fd_sc_hd__nand2_1 $ same
Xsn5 j0n j1 VSS VSS VDDD VDDD SN5 sky130_fd_sc_hd__nand2_1 $ same
Xsn6 j1n j2 VSS VSS VDDD VDDD SN6 sky130_fd_sc_hd__nand2_1 $ same
Xsn7 j2n j3 VSS VSS VDDD VDDD SN7 sky130_fd_sc_hd__nand2_1 $ same

* WIRE LOADS
Cwrun run VSS 2f
Cwstate state VSS 2f
Cwup0 up0 VSS 3f
Cwup3 up3 VSS 3f
Cwup5 up5 VSS 3f
Cwup7 up7 VSS 2f
Cwdown0 down0 VSS 3f
Cwdown3 down3 VSS 3f
Cwdown5 down5 VSS 3f
Cwdown7 down7 VSS 2f
Cwopen open VSS 2f
Cwset set VSS 1f
Cwclearn clearn VSS 1f
Cwagree agree VSS 1f
Cwpending pending VSS 1f
Cwsettled settled VSS 1f
Cwpidle pidle VSS 1f
Cwqidle qidle VSS 1f
Cwmtake mtake VSS 1f
Cwetake etake VSS 1f
Cwsel sel VSS 2f
Cwseln seln VSS 1f
Cwdemck dem_clock VSS 1f
Cwchopck chop_clock VSS 1f
Cwunit0 at_unit0 VSS 1f
.ends
