.subckt schmitt VDDA VSS EN IN OUT
* EN is left unconnected. In power-down the comparator holds IN at VSS, which
* already puts OUT at VSS and every internal node at a rail.

* INPUT INVERTER
xinp xb IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ twice the nmos, threshold near mid-supply
xinn xb IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum

* OUTPUT INVERTER
xoutp OUT xb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ drives one latch input, low leakage
xoutn OUT xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum

* KEEPER
* Long devices set a small hysteresis, about 0.13 V at typical.
xkeepp xb OUT VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ weak against xinn
xkeepn xb OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ weak against xinp

* WIRING
cw1 xb VSS 1f
cw2 OUT VSS 1f
.ends
