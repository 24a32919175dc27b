spread: short conversion to pair 3 for the readout's mismatch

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
* KLU runs these transients about a quarter faster with the same pair times.
option klu
set wr_singlescale
set wr_vecnames
save en phase type vddd xdut.vcm xdut.m xdut.e v.xdut.vsenseir#branch

* RUN TO PAIR 3
* Pair 2 is the first counted PTAT pair and pair 3 the first Vbe pair.
* The run stops at each PHASE edge, a rise and then the fall that ends the pair, and
* ends 20 ns after fall 3.
let half = 0.5 * vdd
let falls = 0
let rising = 1
stop when v(phase) > $&half
tran 0.5n 120u 0 1n
dowhile falls < 3
  let now = time[length(time) - 1]
  if now > 110u
    echo "spread: PHASE fell only $&falls times in 110 us"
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

let vcm = v(xdut.vcm)
let vm = v(xdut.m)
let ve = v(xdut.e)
let vddd = v(vddd)
let ir = v.xdut.vsenseir#branch
wrdata spread.dat vddd en phase type vcm vm ve ir
.endc
.end
