whole circuit at 27 C, pairs 1 to 4, for the model's agreement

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
* Power-down for 1 us first, so VCM starts discharged. EN at 0.2 us moved the whole
* circuit's X at ff_1v98_125c and 27 C by 3.3e-4 (doc/design_notes.rst, "CI time on
* two cores").
VEN en_source 0 PWL(0 0 1u 0 1.0002u {vdd})
REN en_source en 1k

XDUT vdda vddd 0 en phase type rumble_flip

* PIN LOADS
XLOADP phase 0 0 vddd vddd phase_seen sky130_fd_sc_hd__inv_1
XLOADT type 0 0 vddd vddd type_seen sky130_fd_sc_hd__inv_1
CPHASE phase 0 10f
CTYPE type 0 10f

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save en phase type vddd

* RUN TO PAIR 4
* Pairs 2 and 4 (PTAT) and 3 (Vbe) are timed, so the run ends at the fourth PHASE fall.
* The run stops at each PHASE edge, a rise and then the fall that ends the pair, and
* ends 20 ns after fall 4.
let half = 0.5 * vdd
let falls = 0
let rising = 1
stop when v(phase) > $&half
tran 0.5n 120u 0 1n
dowhile falls < 4
  let now = time[length(time) - 1]
  if now > 110u
    echo "whole: PHASE fell only $&falls times in 110 us"
    quit 1
  end
  delete all
  if rising = 1
    stop when v(phase) < $&half
    let rising = 0
  else
    let falls = falls + 1
    let rising = 1
    if falls < 4
      stop when v(phase) > $&half
    else
      let tail = now + 20n
      stop when time > $&tail
    end
  end
  resume
end

let vddd = v(vddd)
wrdata whole.dat vddd en phase type
.endc
.end
