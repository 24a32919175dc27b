current: supply current over whole pairs, then power-down current after EN falls

.include spice/rumble_flip.spice

* SUPPLIES
.csparam vdd = {vdd}
VSUPA vdda_source 0 {vdd}
RSUPA vdda_source vdda 1
VSUPD vddd_source 0 {vdd}
RSUPD vddd_source vddd 1
CDECA vdda 0 100p
CDECD vddd 0 100p

* ENABLE
* EN rises at 1 us. VOFF is stepped by the control section to take EN back to 0 V
* once pair 3 has ended.
VEN en_source 0 PWL(0 0 1u 0 1.0002u {vdd})
VOFF en_source en_switched dc 0
REN en_switched en 1k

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
* RUN TO PAIR 3, THEN POWER-DOWN
* The run stops at each PHASE edge, a rise and then the fall that ends the pair. After
* fall 3 the enabled current is taken over pairs 2 (PTAT) and 3 (Vbe). EN then falls,
* 20 ns after that fall, and the run goes on 3 us into power-down.
let half = 0.5 * vdd
let falls = 0
let rising = 1
stop when v(phase) > $&half
tran 0.5n 120u 0 1n
dowhile falls < 3
  let now = time[length(time) - 1]
  if now > 110u
    echo "current: PHASE fell only $&falls times in 110 us"
    quit 1
  end
  delete all
  if rising = 1
    stop when v(phase) < $&half
    let rising = 0
  else
    let falls = falls + 1
    let rising = 1
    if falls < 3
      stop when v(phase) > $&half
    else
      let tail = now + 20n
      stop when time > $&tail
    end
  end
  resume
end
alter voff dc = $&vdd
let tail = time[length(time) - 1] + 3u
delete all
stop when time > $&tail
resume

let ivdda = -i(vsupa)
let ivddd = -i(vsupd)
let vddd = v(vddd)
wrdata current.dat vddd en phase type ivdda ivddd
.endc
.end
