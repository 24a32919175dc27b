current: supply current over whole pairs, then power-down current after EN falls

.include spice/rumble_flip.spice

* SUPPLIES
VSUPA vdda_source 0 {vdd}
RSUPA vdda_source vdda 1
VSUPD vddd_source 0 {vdd}
RSUPD vddd_source vddd 1
CDECA vdda 0 100p
CDECD vddd 0 100p

* ENABLE
* EN falls at 22 us, after pair 3 at the slowest corner (about 20 us at ss, -40 C).
VEN en_source 0 PWL(0 0 1u 0 1.0002u {vdd} 22u {vdd} 22.0002u 0)
REN en_source en 1k

XDUT vdda vddd 0 en phase type rumble_flip

* PIN LOADS
XLOADP phase 0 0 vddd vddd phase_seen sky130_fd_sc_hd__inv_1
XLOADT type 0 0 vddd vddd type_seen sky130_fd_sc_hd__inv_1
CPHASE phase 0 10f
CTYPE type 0 10f

.control
set num_threads=1
* KLU runs these transients about a quarter faster with the same pair times.
option klu
set wr_singlescale
set wr_vecnames
save en phase type vddd i(vsupa) i(vsupd)
tran 0.5n 25u 0 1n

let ivdda = -i(vsupa)
let ivddd = -i(vsupd)
let vddd = v(vddd)
wrdata current.dat vddd en phase type ivdda ivddd
.endc
.end
