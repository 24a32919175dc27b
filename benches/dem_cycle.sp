dem_cycle: the phase logic's rotation and chop state over a whole cycle

* SUPPLY AND INPUTS
Vsupply supply 0 {vdd}
Rsupply supply vddd 1
* EN at 100 ns, release at 200 ns, then CMP turns every 200 ns, so pair p opens at
* 200 + 400*(p - 1) ns. Phases of 70 ns were tried and failed: the blanking RC (about
* 40 ns) had not recovered from the last edge and a CMP edge was lost. EN falls 150 ns
* into pair 34.
Ven en_drive 0 pwl(0 0 100n 0 100.2n {vdd} 13550n {vdd} 13550.2n 0)
Ren en_drive en 1k
Vrdy rdy_drive 0 pwl(0 0 200n 0 200.2n {vdd})
Rrdy rdy_drive rdy 1k
Vcmp cmp_drive 0 pulse(0 {vdd} 400n 0.2n 0.2n 199.8n 400n)
Rcmp cmp_drive cmp 1k

* DEVICE UNDER TEST
Xdut vddd 0 en rdy cmp phase type rpn rqn rdn aln adn mln mdn eln edn
+ qm qe qen pv pvn nv nvn nq nqn rst qed sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 ch phase_logic

* LOADS
Cphase phase 0 20f
Ctype type 0 20f
Crpn rpn 0 3f
Crqn rqn 0 3f
Crdn rdn 0 3f
Caln aln 0 3f
Cadn adn 0 3f
Cmln mln 0 3f
Cmdn mdn 0 3f
Celn eln 0 3f
Cedn edn 0 3f
Cqm qm 0 10f
Cqe qe 0 30f
Cqen qen 0 30f
Cpv pv 0 30f
Cpvn pvn 0 30f
Cnv nv 0 3f
Cnvn nvn 0 3f
Cnq nq 0 3f
Cnqn nqn 0 3f
Crst rst 0 5f
Cqed qed 0 3f
* Each select drives one switch gate in each of the eight core units (lvt pfet 1/0.35),
* and CH the op-amp's input and output choppers: about 30 fF and 25 fF with wiring.
Csn0 sn0 0 30f
Csn1 sn1 0 30f
Csn2 sn2 0 30f
Csn3 sn3 0 30f
Csn4 sn4 0 30f
Csn5 sn5 0 30f
Csn6 sn6 0 30f
Csn7 sn7 0 30f
Cch ch 0 25f

* KLU halves the run time. An xmu below 0.5 damps the trapezoidal ringing that would
* otherwise swamp the nanoamp power-down current.
.option klu xmu=0.4

.control
set num_threads=1
save v(vddd) v(en) v(rdy) v(cmp) v(phase) v(type) v(rpn) v(rqn) v(rdn) v(aln) v(adn)
+ v(mln) v(mdn) v(eln) v(edn) v(qm) v(qe) v(qen) v(pv) v(pvn) v(nv) v(nvn) v(nq) v(nqn)
+ v(rst) v(qed) v(xdut.open) v(xdut.sel) v(xdut.state) i(vsupply)
+ v(sn0) v(sn1) v(sn2) v(sn3) v(sn4) v(sn5) v(sn6) v(sn7) v(ch)
* The cycle keeps reltol 1e-4: at 1e-3 and 3e-3 the blanking's settled flop missed an
* edge in a trial run at tt (pair 9), which it did not at 1e-4. Its maximum step of
* 5 ns against 1 ns saves points between flips only; the flips set the run time.
tran 0.5n 13.7u 0 5n

* ROTATION AND CHOP STATE
* The check of benches/phase_sequence.sp (dem_run 1 there), over a whole cycle of 16
* couples: 34 pairs of 400 ns, the rollover from state 15 to 0 at pair 33, EN low in
* pair 34.
* The state (CH, and the one low select SNu) may change only at a PHASE falling edge
* that opens a Vbe pair, and there only inside the window in which I_R is on its dump
* and both plates float: from the last of RDN low, RQN high, P off VCM (PV low, PVN
* high) and Q off the comparator input (NQ low, NQN high), to the first of QM high
* (Q onto M), RPN low (I_R onto P) and RDN high. No current reaches P or Q in it. In
* that window I_A is already on VCM, and I_M and I_E are on M and E (no flip of this
* sequence has all four currents on their dumps at once), so the window asks for
* floating plates rather than for four dumps.
set dem_total = 0
set dem_steps = 0
set dem_early = 1
set dem_late = 1
set dem_window = 1
set dem_wrong = 0
set dem_visits = 0
foreach dem_run 2
  meas tran supply find v(vddd) at=30n > /dev/null
  let vh = 0.5*supply
  let rail = 0.1
  let dem_faults = 0
  let steps = 0
  let early = $dem_early
  let late = $dem_late
  let window = $dem_window
  let npts = length(time)
  let ta_v = time[0,npts-2]
  let tb_v = time[1,npts-1]
  foreach s sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 ch
    let w = v($s)
    let va = w[0,npts-2]
    let vb = w[1,npts-1]
    let x_$s = (va gt vh) ne (vb gt vh)
    let tx_$s = ta_v + x_$s*(vh - va)*(tb_v - ta_v)/(vb - va + 10*(1 - x_$s))
  end
  let in_step = 0*ta_v
  if $dem_run eq 1
    let nfall = 5
    let steps_due = 2
  else
    let nfall = 33
    let steps_due = 16
  end
  * A PHASE edge that the logic lost counts here, and the loop takes only the falls
  * that exist, so that no measure fails.
  let ph = v(phase) gt vh
  let falls_seen = floor(mean(ph[0,npts-2] * (1 - ph[1,npts-1]))*(npts - 1) + 0.5)
  let dem_faults = dem_faults + abs(falls_seen - nfall)
  let nfall = (nfall + falls_seen - abs(nfall - falls_seen))/2
  let n = 1
  while n le nfall
    let t0 = -1
    meas tran t0 when v(phase)=vh fall=$&n > /dev/null
    let dem_faults = dem_faults + not (t0 gt 0)
    let ts = t0 + 25n
    meas tran level find v(type) at=ts > /dev/null
    if level gt vh
      let steps = steps + 1
      let ta = t0 - 2n
      let tb = t0 + 30n
      let w_ok = 1
      foreach s rdn pv nq rpn
        let f_$s = -1
        meas tran f_$s when v($s)=vh fall=1 from=ta to=tb > /dev/null
        let w_ok = w_ok * (f_$s gt 0)
      end
      foreach s rqn pvn nqn qm rdn
        let r_$s = -1
        meas tran r_$s when v($s)=vh rise=1 from=ta to=tb > /dev/null
        let w_ok = w_ok * (r_$s gt 0)
      end
      let dem_faults = dem_faults + not w_ok
      compose opens values $&f_rdn $&r_rqn $&f_pv $&r_pvn $&f_nq $&r_nqn
      compose closes values $&r_qm $&f_rpn $&r_rdn
      let ws = vecmax(opens)
      let we = vecmin(closes)
      let flip = (tb_v gt ta) * (ta_v lt tb)
      let in_step = in_step + flip
      let first = 1
      let last = 0
      foreach s sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 ch
        let e = x_$s * flip
        let cand = vecmin(tx_$s + (1 - e))
        let first = (first + cand - abs(first - cand))/2
        let cand = vecmax(tx_$s - (1 - e))
        let last = (last + cand + abs(last - cand))/2
      end
      * CH turns over only at the steps that leave unit 0: step m takes state m - 1
      * to m, so CH has one edge at steps 1 and 9 of a cycle and none at the others.
      let ch_edges = floor(mean(x_ch * flip)*length(flip) + 0.5)
      let ch_due = (steps - 8*floor(steps/8)) eq 1
      let dem_faults = dem_faults + (ch_edges ne ch_due) + (first lt ws) + (last gt we)
      let gap = first - ws
      let early = (early + gap - abs(early - gap))/2
      let gap = we - last
      let late = (late + gap - abs(late - gap))/2
      let gap = we - ws
      let window = (window + gap - abs(window - gap))/2
    end
    let n = n + 1
  end
  let dem_faults = dem_faults + (steps ne steps_due)
  * no state edge anywhere else while EN is high, and exactly one select low at every
  * time point outside the steps (the reset that EN low makes is checked below)
  let live = v(en) gt vh
  let outside = (in_step eq 0) * live[0,npts-2] * live[1,npts-1]
  foreach s sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 ch
    let dem_faults = dem_faults + floor(mean(x_$s * outside)*length(outside) + 0.5)
  end
  let lows = 0*time
  foreach s sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7
    let lows = lows + (v($s) lt vh)
  end
  let lows_b = lows[1,npts-1]
  let dem_faults = dem_faults + vecmax(outside * (tb_v gt 5n) * (lows_b ne 1))

  * The state of every pair, read in its U and D phases: pair p of a run holds
  * floor((p - 1)/2) mod 16. smp_pair is p at a U sample and -p at a D sample.
  if $dem_run eq 1
    let nsmp = 11
    let smp_t = vector(11)
    let smp_pair = vector(11)
    let smp_exp = vector(11)
    let k = 0
    while k lt 6
      let smp_t[k] = mid_u[k]
      let smp_pair[k] = k + 1
      let smp_exp[k] = floor(k/2)
      if k lt 5
        let smp_t[k + 6] = mid_d[k]
        let smp_pair[k + 6] = -(k + 1)
        let smp_exp[k + 6] = floor(k/2)
      end
      let k = k + 1
    end
    compose resets values 150n 400n 10900n
  else
    let nsmp = 67
    let smp_t = vector(67)
    let smp_pair = vector(67)
    let smp_exp = vector(67)
    let p = 1
    let k = 0
    while p le 34
      let t_open = 200n + 400n*(p - 1)
      let smp_t[k] = t_open + 100n
      let smp_pair[k] = p
      let smp_exp[k] = floor((p - 1)/2) - 16*floor((p - 1)/32)
      let k = k + 1
      if p lt 34
        let smp_t[k] = t_open + 300n
        let smp_pair[k] = -p
        let smp_exp[k] = smp_exp[k - 1]
        let k = k + 1
      end
      let p = p + 1
    end
    compose resets values 50n 150n 13680n
  end
  * visits of each (unit, chop) state by the counted PTAT pairs (2 to 32) and Vbe
  * pairs (3 to 33) of the cycle
  let visits_ptat = vector(16)*0
  let visits_vbe = vector(16)*0
  let state_wrong = 0
  let k = 0
  while k lt nsmp
    let ts = smp_t[k]
    meas tran level find v(ch) at=ts > /dev/null
    let chop = level gt vh
    let nlow = 0
    let unit = 0
    foreach j 0 1 2 3 4 5 6 7
      meas tran level find v(sn$j) at=ts > /dev/null
      let nlow = nlow + (level lt vh)
      let unit = unit + $j*(level lt vh)
    end
    * state j from the unit (j mod 8) and the chop (1 in states 1 to 8)
    let seen = unit + 8*(chop eq (unit eq 0))
    let state_wrong = state_wrong + (nlow ne 1) + (seen ne smp_exp[k])
    let pair = smp_pair[k]
    if (pair ge 2) and (pair le 33) and ($dem_run eq 2) and (seen le 15)
      meas tran level find v(type) at=ts > /dev/null
      if level gt vh
        let visits_vbe[seen] = visits_vbe[seen] + (pair ge 3)
      else
        let visits_ptat[seen] = visits_ptat[seen] + (pair le 32)
      end
    end
    let k = k + 1
  end
  let visit_faults = 0
  if $dem_run eq 2
    let visit_faults = floor(mean(abs(visits_ptat - 1))*16 + mean(abs(visits_vbe - 1))*16 + 0.5)
  end
  let dem_faults = dem_faults + state_wrong + visit_faults

  * EN low, or no RDY yet, holds state 0 (SN0 low, CH low): before each run, while it
  * waits for RDY, and after EN falls (in state 2 in the first run).
  let k = 0
  while k lt 3
    let ts = resets[k]
    meas tran level find v(sn0) at=ts > /dev/null
    let dem_faults = dem_faults + (level gt rail)
    meas tran level find v(ch) at=ts > /dev/null
    let dem_faults = dem_faults + (level gt rail)
    foreach s sn1 sn2 sn3 sn4 sn5 sn6 sn7
      meas tran level find v($s) at=ts > /dev/null
      let dem_faults = dem_faults + (level lt (supply - rail))
    end
    let k = k + 1
  end
  let total = $dem_total + dem_faults
  let all_steps = $dem_steps + steps
  let all_wrong = $dem_wrong + state_wrong
  let all_visits = $dem_visits + visit_faults
  set dem_total = "$&total"
  set dem_steps = "$&all_steps"
  set dem_wrong = "$&all_wrong"
  set dem_visits = "$&all_visits"
  set dem_early = "$&early"
  set dem_late = "$&late"
  set dem_window = "$&window"
end
let early_ns = $dem_early*1e9
let late_ns = $dem_late*1e9
let window_ns = $dem_window*1e9
echo "dem_faults = $dem_total"
echo "dem_steps = $dem_steps"
echo "dem_state_wrong = $dem_wrong"
echo "dem_visit_faults = $dem_visits"
echo "dem_early_ns = $&early_ns"
echo "dem_late_ns = $&late_ns"
echo "dem_window_ns = $&window_ns"
.endc
.end
