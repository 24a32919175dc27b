.subckt ready_detect VDDA VSS EN IB INP INN OUT

* ENABLE
xenp enb EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, low leakage
xenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum

* BIAS
xbias IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit for every current below
xbiasoff IB enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum

* INPUT STAGE
* An nmos pair covers the trip levels that occur, from about 0.6 V hot to
* 0.95 V cold. first is high when INP is above INN.
xtail tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ one unit, 0.5 uA at typical
xinp mir INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ area for about 3 mV of offset
xinn first INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xinp
xhead hd enb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ under 1 mV drop at 0.5 uA
xmird mir mir hd VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ large area for matching, long for gain
xmiro first mir hd VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xmird

* DEFAULT AND HYSTERESIS
* About 50 nA always pulls first down, so OUT stays low while the pair is starved
* (both inputs below about 0.4 V after enable). While OUT is low another 25 nA adds
* a few mV of hysteresis.
xdefault first IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ about 1/10 of a unit
xhys hys IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ about 1/20 of a unit
xhyssw first second hys VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum switch

* SECOND STAGE
xgain second first VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ threshold near the mirror voltage
xsink second IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ about 0.1 uA

* OUTPUT
xoutp OUT second VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ low leakage
xoutn OUT second VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum

* POWER-DOWN CLAMPS
* xhead opens and the input stage goes to the rails, so no current flows
* whatever the inputs do while VCM discharges. mir starts at VDDA and first at
* VSS, so the mirror cannot charge first while it comes up after enable.
xdown1 hd enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
xup2 mir EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, low leakage
xdown3 first enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
xdown4 tail enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
xdown5 hys enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum

* WIRING
cw1 first VSS 1f
cw2 second VSS 1f
cw3 mir VSS 1f
cw4 OUT VSS 1f
.ends
