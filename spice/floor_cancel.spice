.subckt floor_cancel VSS VR QED QC

* RAIL
* A pnp at one unit current sets the step of QC, so the charge that the step puts
* on Q follows no supply.
XQR VSS VSS VR sky130_fd_pr__pnp_05v5_W0p68L0p68 $ one unit, VR near 0.72 V at 27 C
XCR VR VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, the QC step dips VR by about 0.1 V and 1/gm recovers it in tens of ns

* DRIVER
* The pmos well sits on VR, so its threshold carries no body effect from VDDA.
XDP QC QED VR VR sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ lvt, on with only VR of drive at 125 C
XDN QC QED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, QED swings to VDDD

* WIRE LOADS
CWVR VR VSS 3f
CWQC QC VSS 2f
.ends floor_cancel
