.subckt comparator VDDA VSS EN IB DIP DIN TAIL OUT

* ENABLE
xenp enb EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, long enough to block leakage
xenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum

* BIAS
xbias IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit of every tail, L = 4 for mirror matching
xbiasoff IB enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum

* STAGE 1 TAIL AND LOADS
* The input pair sits in the readout core. DIN is the positive side.
xtail1 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ four units, 2 uA at typical
xload1p DIN DIN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 nf=3 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ three fingers against one cross finger, gain near 3, shortest L for least load
xload1n DIP DIP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 nf=3 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xload1p
xcross1p DIN DIP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ one finger, far from latching
xcross1n DIP DIN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xcross1p

* STAGE 2
xtail2 t2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ four units, 2 uA
xin2p s2p DIP t2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, least load on stage 1
xin2n s2n DIN t2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xin2p
xload2p s2p s2p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=2 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ two fingers against one, gain near 4, shortest L sets the stage pole
xload2n s2n s2n VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=2 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xload2p
xcross2p s2p s2n VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ half the diode, no latch under mismatch
xcross2n s2n s2p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xcross2p

* STAGE 3
xtail3 t3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ four units, 2 uA, a quarter faster than three for 0.5 uA
xin3p s3p s2n t3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
xin3n s3n s2p t3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
xload3p s3p s3p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=2 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as stage 2
xload3n s3n s3n VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=2 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as stage 2
xcross3p s3p s3n VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as stage 2
xcross3n s3n s3p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as stage 2

* STAGE 4
* Plain diode loads that never fully turn off, so the output mirrors stay
* near conduction and the stage recovers quickly from a saturated decision.
xtail4 t4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 nf=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ six units, 3 uA, the output stage is the slowest per uA
xin4p s4p s3n t4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
xin4n s4n s3p t4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
xload4p s4p s4p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=2 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ reference of the output mirrors
xload4n s4n s4n VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=2 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ reference of the output mirrors
xkeep4p s4p IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ about 70 nA floor in each diode, L four times the unit
xkeep4n s4n IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xkeep4p

* OUTPUT
* y is low when DIP is below DIN. xpull is wider than the mirror ratio of 2
* calls for, which holds the systematic offset of the push-pull stage near 1 mV.
xheadp hp enb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ blocks the lvt leakage in power-down
xpull y s4p hp VDDA sky130_fd_pr__pfet_01v8_lvt w=1.92 l=0.35 nf=4 as=0.557 ad=0.557 ps=4.42 pd=4.42 $ ratio 2.3 to xload4p, balances xsink
xheadm hm enb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xheadp
xmirp ng s4n hm VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=2 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ ratio 1 to xload4n
xmirn ng ng VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small gate node, fast
xsink y ng VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ ratio 2 to xmirn
xheadi hi enb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ stacks on xinvp in power-down, twice its width
xinvp OUT y hi VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ L = 0.15 keeps the trip near mid-swing at ss, -40 C
xinvn OUT y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum

* POWER-DOWN CLAMPS
* Every load node and tail goes to VDDA, so no lvt device sees a drain voltage.
xup1 TAIL EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, low leakage
xup2 DIP EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
xup3 DIN EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
xup4 t2 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
xup5 s2p EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
xup6 s2n EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
xup7 t3 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
xup8 s3p EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
xup9 s3n EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
xup10 t4 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
xup11 s4p EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
xup12 s4n EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
xup13 y EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, sets OUT low
xdown1 ng enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
xdown2 hm enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum

* WIRING
cw1 DIP VSS 2f
cw2 DIN VSS 2f
cw3 TAIL VSS 2f
cw4 s2p VSS 1f
cw5 s2n VSS 1f
cw6 s3p VSS 1f
cw7 s3n VSS 1f
cw8 s4p VSS 1f
cw9 s4n VSS 1f
cw10 y VSS 1f
cw11 ng VSS 1f
cw12 OUT VSS 1f
cw13 hi VSS 1f
.ends
