readout run: the sensor's blocks with ideal decisions, for the model

* The comparator and the Schmitt trigger run on P and INN as in the circuit, but CMP
* comes from the bench. The transient stops where P crosses INN and steps CMP 20 ns
* later, or once the comparator has decided if that is later, so its delay is
* measured on the ramp it sees in the circuit and the flip cannot disturb it.

* SUPPLIES
.csparam vdd = {vdd}
VSUPA vdda_source 0 {vdd}
RSUPA vdda_source vdda 1
VSUPD vddd_source 0 {vdd}
RSUPD vddd_source vddd 1
CDECA vdda 0 100p
CDECD vddd 0 100p

* ENABLE
VEN en_source 0 PWL(0 0 0.2u 0 0.2002u {vdd})
REN en_source en 1k

* STATE
* Rotation state 0 (SN0 low, SN1 to SN7 high) and chop low, as in power-down.
VSNH snh 0 {vdd}

* BIAS
XCORE vdda 0 en pg va vb ir_source ia im ie f icmp irdy ioa m ig 0 snh snh snh snh snh snh snh ptat_core
XOPAMP vdda 0 en ioa vb va pg 0 ptat_opamp
XLEG vdda 0 en vcm e f vbe_leg
VIR ir_source ir 0

* READOUT
XREADOUT vdda 0 vcm m e ir ia im ie dip din tail
+ rpn rqn rdn aln adn mln mdn eln edn qm qe qen pv pvn nv nvn nq nqn rst qc readout_core
XCANCEL 0 ig qed qc floor_cancel
XCOMPARATOR vdda 0 en icmp dip din tail cmpout comparator
XSCHMITT vdda 0 en cmpout cmp_open schmitt
XREADY vdda 0 en irdy vcm f rdy ready_detect
CCMPOPEN cmp_open 0 10f $ about the phase logic's CMP pins

* LOGIC
XLOGIC vddd 0 en rdy cmp phase type rpn rqn rdn aln adn mln mdn eln edn
+ qm qe qen pv pvn nv nvn nq nqn rst qed lsn0 lsn1 lsn2 lsn3 lsn4 lsn5 lsn6 lsn7 lch phase_logic
* The logic's rotation and chop outputs drive nothing here: the bias holds state 0, so
* the block parameters are those of one state (the states are alike at a corner).

* DECISIONS
VDECIDE cmp_drive 0 dc 0
RDECIDE cmp_drive cmp 1k

* CAPACITOR
* The MIM pair of the core on its own, swept by 1 V in 1 us, for C.
VCAP cap_top 0 PWL(0 0 0.2u 0 1.2u 1)
XCAPA cap_top 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCAPB cap_top 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25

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
save en vddd rst phase type cmp cmp_open vcm m e i(vir) i(vcap) xreadout.p xreadout.q xreadout.inn

* DECISIONS
* Six trips: pairs 1 and 2 (PTAT) and pair 3 (Vbe). The next crossing is armed only
* 200 ns after each step of CMP, because the flip moves P and INN. The run ends 20 ns
* after the sixth step, which is the last edge that the parameters use.
let decisions = 0
let high = 0
let edge_times = vector(6)
stop when time > 1u
tran 0.5n 60u 0 2n
dowhile decisions < 6
  delete all
  if high = 0
    stop when v(xreadout.p) > v(xreadout.inn)
  else
    stop when v(xreadout.inn) > v(xreadout.p)
  end
  resume
  let count = length(time)
  if time[count-1] > 59u
    echo "readout: no trip within the run"
    quit 1
  end
  let step_at = time[count-1] + 20n
  delete all
  stop when time > $&step_at
  resume

  * With a large offset the comparator decides after that, and CMP waits for it.
  let count = length(time)
  let level = v(cmp_open)[count-1]
  let half = 0.5 * vdd
  delete all
  if high = 0
    if level < half
      stop when v(cmp_open) > $&half
      resume
    end
  else
    if level > half
      stop when v(cmp_open) < $&half
      resume
    end
  end
  let count = length(time)
  if time[count-1] > 59u
    echo "readout: the comparator did not decide within the run"
    quit 1
  end
  let edge_times[decisions] = time[count-1]
  let decisions = decisions + 1
  let high = 1 - high
  if high = 1
    alter vdecide dc = $&vdd
  else
    alter vdecide dc = 0
  end
  let hold_until = time[count-1] + 200n
  if decisions = 6
    let hold_until = time[count-1] + 20n
  end
  delete all
  stop when time > $&hold_until
  resume
end

let p = v(xreadout.p)
let q = v(xreadout.q)
let inn = v(xreadout.inn)
let ir = i(vir)
let icap = i(vcap)
wrdata readout.dat vddd en rst phase type cmp cmp_open vcm m e p q inn ir icap
echo "edge_times $&edge_times"
.endc
.end
