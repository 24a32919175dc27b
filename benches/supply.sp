supply: short conversions at 1.62, 1.80 and 1.98 V, and at 1.80 V 10 C either side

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
set wr_singlescale
set wr_vecnames
save en phase type vddd xdut.vcm xdut.m xdut.e

* CASES
* Cases 0 to 2 step the supply at the run's temperature. Cases 3 and 4 sit at 1.80 V,
* 10 C above and below, for dX/dT. alterparam moves the supplies and the EN level.
let base_temp = $temp
let supplies = 0 * vector(5) + 1.8
let supplies[0] = 1.62
let supplies[2] = 1.98
let offsets = 0 * vector(5)
let offsets[3] = 10
let offsets[4] = -10

let case = 0
while case < 5
  let supply = supplies[case]
  let run_temp = base_temp + offsets[case]
  alterparam vdd = $&supply
  reset
  option temp = $&run_temp
* KLU runs these transients about a quarter faster with the same pair times.
  option klu

* RUN TO PAIR 3
  let falls = 0
  let stop_time = 10u
  delete all
  stop when time > $&stop_time
  tran 0.5n 120u 0 1n
  dowhile falls < 3
    let high = v(phase) gt (0.5 * v(vddd))
    let count = length(high)
    let step = high[1,count-1] - high[0,count-2]
    let falls = mean(step lt -0.5) * (count - 1)
    if falls < 3
      if stop_time > 110u
        echo "supply: PHASE fell only $&falls times in 110 us in case $&case"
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
  set name = supply_case{$&case}.dat
  wrdata $name vddd en phase type vcm vm ve
  let case = case + 1
end
.endc
.end
