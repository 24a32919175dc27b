whole circuit at 27 C, pairs 1 to 4, for the model's agreement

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
option klu
set wr_singlescale
set wr_vecnames
save en phase type vddd

* RUN TO PAIR 4
* Pairs 2 and 4 (PTAT) and 3 (Vbe) are timed, so the run ends at the fourth PHASE fall.
let falls = 0
let stop_time = 10u
stop when time > $&stop_time
tran 0.5n 120u 0 1n
dowhile falls < 4
  let high = v(phase) gt (0.5 * v(vddd))
  let count = length(high)
  let step = high[1,count-1] - high[0,count-2]
  let falls = mean(step lt -0.5) * (count - 1)
  if falls < 4
    if stop_time > 110u
      echo "whole: PHASE fell only $&falls times in 110 us"
      quit 1
    end
    let stop_time = stop_time + 1u
    delete all
    stop when time > $&stop_time
    resume
  end
end

let vddd = v(vddd)
wrdata whole.dat vddd en phase type
.endc
.end
