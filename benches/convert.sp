convert: whole circuit from power-down through enable to settled pairs

.include spice/rumble_flip.spice

* SUPPLIES
VSUPA vdda_source 0 {vdd}
RSUPA vdda_source vdda 1
VSUPD vddd_source 0 {vdd}
RSUPD vddd_source vddd 1
CDECA vdda 0 100p
CDECD vddd 0 100p

* ENABLE
* Power-down for 1 us first, so VCM starts discharged.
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
save en phase type vddd xdut.vcm xdut.m xdut.e

* RUN TO PAIR 7
* The run goes on in 2 us steps until PHASE has fallen seven times, which ends pair 7.
* Every corner then holds two settled pairs of each type after pair 2.
let falls = 0
let stop_time = 10u
stop when time > $&stop_time
tran 0.5n 120u 0 1n
dowhile falls < 7
  let high = v(phase) gt (0.5 * v(vddd))
  let count = length(high)
  let step = high[1,count-1] - high[0,count-2]
  let falls = mean(step lt -0.5) * (count - 1)
  if falls < 7
    if stop_time > 110u
      echo "convert: PHASE fell only $&falls times in 110 us"
      quit 1
    end
    let stop_time = stop_time + 2u
    delete all
    stop when time > $&stop_time
    resume
  end
end

let vcm = v(xdut.vcm)
let vm = v(xdut.m)
let ve = v(xdut.e)
let vddd = v(vddd)
wrdata convert.dat vddd en phase type vcm vm ve
.endc
.end
