phase logic flip sequence, pair types, power-down and the rotation state's steps

* SUPPLY AND INPUTS
Vsupply supply 0 {vdd}
Rsupply supply vddd 1
Ven en_drive 0 pwl(0 0 200n 0 200.2n {vdd} 10600n {vdd} 10600.2n 0)
Ren en_drive en 1k
* RDY drops again in mid-run to show that the ready latch holds.
Vrdy rdy_drive 0 pwl(0 0 500n 0 500.2n {vdd} 6000n {vdd} 6000.2n 0)
Rrdy rdy_drive rdy 1k
* Phases of 1.0 us (U) and 0.9 us (D). The short pulses 6 ns after the edges at 3400 ns
* and 6200 ns fall inside the blanking and must not reach PHASE. After the edges at
* 7200 ns and 8100 ns CMP stays on the wrong side for 95 ns, beyond the blanking at every
* corner, as a comparator that recovers slowly from the flip would. After the edges at
* 9100 ns and 10000 ns CMP turns back 1 ns after its decision.
Vcmp cmp_drive 0 pwl(0 0 1500n 0 1500.2n {vdd} 2400n {vdd} 2400.2n 0
+ 3400n 0 3400.2n {vdd} 3406n {vdd} 3406.2n 0 3409n 0 3409.2n {vdd}
+ 4300n {vdd} 4300.2n 0 5300n 0 5300.2n {vdd}
+ 6200n {vdd} 6200.2n 0 6207n 0 6207.2n {vdd} 6210n {vdd} 6210.2n 0
+ 7200n 0 7200.2n {vdd} 7205n {vdd} 7205.2n 0 7300n 0 7300.2n {vdd}
+ 8100n {vdd} 8100.2n 0 8105n 0 8105.2n {vdd} 8200n {vdd} 8200.2n 0
+ 9100n 0 9100.2n {vdd} 9101n {vdd} 9101.2n 0 9104n 0 9104.2n {vdd}
+ 10000n {vdd} 10000.2n 0 10001n 0 10001.2n {vdd} 10004n {vdd} 10004.2n 0)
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
tran 0.5n 11.6u 0 1n

* SETUP
meas tran supply find v(vddd) at=100n > /dev/null
let vh = 0.5*supply
let rail = 0.1
* pair types 1 to 6, 1 for a Vbe pair
compose types values 0 0 1 0 1 0
compose mid_u values 1000n 2900n 4800n 6700n 8600n 10300n
compose mid_d values 1950n 3850n 5750n 7650n 9550n
let order_faults = 0
let type_faults = 0
let state_faults = 0
let margin = 1
let blank_min = 1
let blank_max = 0
let flip_max = 0
let latch_max = 0

* RELEASE
let t0 = -1
meas tran t0 when v(rdy)=vh rise=1 > /dev/null
let ta = t0 - 1n
let tb = t0 + 300n
let found = t0 gt 0
foreach s rdn eln qe
  let r_$s = -1
  meas tran r_$s when v($s)=vh rise=1 from=ta to=tb > /dev/null
  let found = found * (r_$s gt 0)
end
foreach s rst rpn edn qen
  let f_$s = -1
  meas tran f_$s when v($s)=vh fall=1 from=ta to=tb > /dev/null
  let found = found * (f_$s gt 0)
end
let r_open = -1
meas tran r_open when v(xdut.open)=vh rise=1 from=ta to=tb > /dev/null
let found = found * (r_open gt 0)
let order_faults = order_faults + not found
foreach s rqn qm mln mdn aln adn pv pvn nq nqn nv nvn phase type
  meas tran high max v($s) from=ta to=tb > /dev/null
  meas tran low min v($s) from=ta to=tb > /dev/null
  let order_faults = order_faults + ((high - low) gt vh)
end
let floor_on = (r_qe + f_qen - abs(r_qe - f_qen))/2
* RST off, floor to E, I_R to P, dump off, I_E dumped, blanking ends
compose early values $&f_rst $&floor_on $&f_rpn $&r_rdn $&f_rpn $&f_edn
compose late values $&floor_on $&f_rpn $&r_rdn $&r_open $&f_edn $&r_eln
let gaps = late - early
let order_faults = order_faults + floor(length(gaps)*mean(gaps le 0) + 0.5)
let margin = (margin + vecmin(gaps) - abs(margin - vecmin(gaps)))/2

* U TO D EDGES
let k = 0
while k lt 5
  let n = k + 1
  let kind = types[k]
  let following = types[k + 1]
  let t0 = -1
  meas tran t0 when v(phase)=vh rise=$&n > /dev/null
  let ta = t0 - 2n
  let tb = t0 + 300n
  if kind eq 1
    set rises = ( rpn rdn aln pv nq nvn mdn )
    set falls = ( rdn rqn adn pvn nqn nv qm mln )
    set statics = ( qe qen eln edn rst type qed )
  else
    set rises = ( rpn rdn aln pv nq nvn qen edn )
    set falls = ( rdn rqn adn pvn nqn nv qe eln qed )
    set statics = ( qm mln mdn rst type )
  end
  let found = t0 gt 0
  foreach s $rises
    let r_$s = -1
    meas tran r_$s when v($s)=vh rise=1 from=ta to=tb > /dev/null
    let found = found * (r_$s gt 0)
  end
  foreach s $falls
    let f_$s = -1
    meas tran f_$s when v($s)=vh fall=1 from=ta to=tb > /dev/null
    let found = found * (f_$s gt 0)
  end
  let r_open = -1
  let f_open = -1
  meas tran f_open when v(xdut.open)=vh fall=1 from=ta to=tb > /dev/null
  meas tran r_open when v(xdut.open)=vh rise=1 from=ta to=tb > /dev/null
  let found = found * (f_open gt 0) * (r_open gt 0)
  let order_faults = order_faults + not found + ((f_open - t0) gt 2n)
  foreach s $statics
    meas tran high max v($s) from=ta to=tb > /dev/null
    meas tran low min v($s) from=ta to=tb > /dev/null
    let order_faults = order_faults + ((high - low) gt vh)
  end
  if kind eq 1
    let floor_off = f_qm
    let leg_back = f_mln
    let leg_free = r_mdn
  else
    let floor_off = (f_qe + r_qen + abs(f_qe - r_qen))/2
    let leg_back = f_eln
    let leg_free = r_edn
  end
  let input_off = (f_nv + r_nvn + abs(f_nv - r_nvn))/2
  let plate_on = (r_pv + f_pvn - abs(r_pv - f_pvn))/2
  let input_on = (r_nq + f_nqn - abs(r_nq - f_nqn))/2
  * the cancel step waits for P on VCM
  if kind eq 0
    let gap = f_qed - plate_on
    let order_faults = order_faults + (gap le 0)
    let margin = (margin + gap - abs(margin - gap))/2
  end
  let old_off = (floor_off + input_off + abs(floor_off - input_off))/2
  let first_on = (plate_on + input_on - abs(plate_on - input_on))/2
  let last_on = (plate_on + input_on + abs(plate_on - input_on))/2

  * dump on, P off, old switches open, new switches close, Q on, dump off, blanking ends
  compose early values $&f_rdn $&r_rpn $&r_rpn $&old_off $&last_on $&f_rqn $&r_rdn
  compose late values $&r_rpn $&floor_off $&input_off $&first_on $&f_rqn $&r_rdn $&r_open
  let gaps = late - early
  let order_faults = order_faults + floor(length(gaps)*mean(gaps le 0) + 0.5)
  let margin = (margin + vecmin(gaps) - abs(margin - vecmin(gaps)))/2
  * old floor leg back before its switch opens, I_A dumped once I_R is on Q
  compose early values $&f_rdn $&leg_back $&leg_back $&f_rqn $&f_adn $&f_adn
  compose late values $&leg_back $&floor_off $&leg_free $&f_adn $&r_aln $&r_open
  let gaps = late - early
  let order_faults = order_faults + floor(length(gaps)*mean(gaps le 0) + 0.5)
  let margin = (margin + vecmin(gaps) - abs(margin - vecmin(gaps)))/2

  * floor select moves only here, after the floor switch has opened
  if following ne kind
    let t_sel = -1
    if following eq 1
      meas tran t_sel when v(xdut.sel)=vh rise=1 from=ta to=tb > /dev/null
    else
      meas tran t_sel when v(xdut.sel)=vh fall=1 from=ta to=tb > /dev/null
    end
    compose early values $&floor_off $&t_sel
    compose late values $&t_sel $&r_open
    let gaps = late - early
    let order_faults = order_faults + not (t_sel gt 0) + floor(length(gaps)*mean(gaps le 0) + 0.5)
    let margin = (margin + vecmin(gaps) - abs(margin - vecmin(gaps)))/2
  else
    meas tran high max v(xdut.sel) from=ta to=tb > /dev/null
    meas tran low min v(xdut.sel) from=ta to=tb > /dev/null
    let order_faults = order_faults + ((high - low) gt vh)
  end

  let ts = t0 - 20n
  let t_cmp = -1
  meas tran t_cmp when v(cmp)=vh rise=1 from=ts to=t0 > /dev/null
  let order_faults = order_faults + not (t_cmp gt 0)
  if found
    let blank = r_open - t0
    let flip = f_rqn - t0
    let blank_min = (blank_min + blank - abs(blank_min - blank))/2
    let blank_max = (blank_max + blank + abs(blank_max - blank))/2
    let flip_max = (flip_max + flip + abs(flip_max - flip))/2
  end
  let latch = t0 - t_cmp
  let latch_max = (latch_max + latch + abs(latch_max - latch))/2
  let k = k + 1
end

* D TO U EDGES
let k = 0
while k lt 5
  let n = k + 1
  let kind = types[k + 1]
  let previous = types[k]
  let t0 = -1
  meas tran t0 when v(phase)=vh fall=$&n > /dev/null
  let ta = t0 - 2n
  let tb = t0 + 300n
  if kind eq 1
    set rises = ( rqn rdn pvn nqn nv adn qm mln )
    set falls = ( rdn rpn pv nq nvn aln mdn )
    set statics = ( qe qen eln edn rst qed )
  else
    set rises = ( rqn rdn pvn nqn nv adn qe eln qed )
    set falls = ( rdn rpn pv nq nvn aln qen edn )
    set statics = ( qm mln mdn rst )
  end
  let found = t0 gt 0
  foreach s $rises
    let r_$s = -1
    meas tran r_$s when v($s)=vh rise=1 from=ta to=tb > /dev/null
    let found = found * (r_$s gt 0)
  end
  foreach s $falls
    let f_$s = -1
    meas tran f_$s when v($s)=vh fall=1 from=ta to=tb > /dev/null
    let found = found * (f_$s gt 0)
  end
  let r_open = -1
  let f_open = -1
  meas tran f_open when v(xdut.open)=vh fall=1 from=ta to=tb > /dev/null
  meas tran r_open when v(xdut.open)=vh rise=1 from=ta to=tb > /dev/null
  let found = found * (f_open gt 0) * (r_open gt 0)
  let order_faults = order_faults + not found + ((f_open - t0) gt 2n)
  foreach s $statics
    meas tran high max v($s) from=ta to=tb > /dev/null
    meas tran low min v($s) from=ta to=tb > /dev/null
    let order_faults = order_faults + ((high - low) gt vh)
  end
  meas tran high max v(xdut.sel) from=ta to=tb > /dev/null
  meas tran low min v(xdut.sel) from=ta to=tb > /dev/null
  let order_faults = order_faults + ((high - low) gt vh)
  if kind eq 1
    let floor_on = r_qm
    let leg_dump = f_mdn
    let leg_off = r_mln
  else
    let floor_on = (r_qe + f_qen - abs(r_qe - f_qen))/2
    let leg_dump = f_edn
    let leg_off = r_eln
  end
  let plate_off = (f_pv + r_pvn + abs(f_pv - r_pvn))/2
  * the cancel step returns only once Q is on E
  if kind eq 0
    let gap = r_qed - floor_on
    let order_faults = order_faults + (gap le 0)
    let margin = (margin + gap - abs(margin - gap))/2
  end
  let input_off = (f_nq + r_nqn + abs(f_nq - r_nqn))/2
  let input_on = (r_nv + f_nvn - abs(r_nv - f_nvn))/2
  let old_off = (plate_off + input_off + abs(plate_off - input_off))/2
  let first_on = (floor_on + input_on - abs(floor_on - input_on))/2
  let last_on = (floor_on + input_on + abs(floor_on - input_on))/2

  * dump on, Q off, old switches open, new switches close, P on, dump off, blanking ends
  compose early values $&f_rdn $&r_rqn $&r_rqn $&old_off $&last_on $&f_rpn $&r_rdn
  compose late values $&r_rqn $&plate_off $&input_off $&first_on $&f_rpn $&r_rdn $&r_open
  let gaps = late - early
  let order_faults = order_faults + floor(length(gaps)*mean(gaps le 0) + 0.5)
  let margin = (margin + vecmin(gaps) - abs(margin - vecmin(gaps)))/2
  * I_A back before P leaves VCM, the new floor leg dumped once I_R is on P
  compose early values $&f_rdn $&f_aln $&f_aln $&f_rpn $&leg_dump $&leg_dump
  compose late values $&f_aln $&plate_off $&r_adn $&leg_dump $&leg_off $&r_open
  let gaps = late - early
  let order_faults = order_faults + floor(length(gaps)*mean(gaps le 0) + 0.5)
  let margin = (margin + vecmin(gaps) - abs(margin - vecmin(gaps)))/2

  * TYPE moves only here, at the edge that opens the pair
  if kind ne previous
    let t_type = -1
    if kind eq 1
      meas tran t_type when v(type)=vh rise=1 from=ta to=tb > /dev/null
    else
      meas tran t_type when v(type)=vh fall=1 from=ta to=tb > /dev/null
    end
    let type_faults = type_faults + not ((t_type gt ta) and ((t_type - t0) lt 5n))
  else
    meas tran high max v(type) from=ta to=tb > /dev/null
    meas tran low min v(type) from=ta to=tb > /dev/null
    let type_faults = type_faults + ((high - low) gt vh)
  end

  let ts = t0 - 20n
  let t_cmp = -1
  meas tran t_cmp when v(cmp)=vh fall=1 from=ts to=t0 > /dev/null
  let order_faults = order_faults + not (t_cmp gt 0)
  if found
    let blank = r_open - t0
    let flip = f_rpn - t0
    let blank_min = (blank_min + blank - abs(blank_min - blank))/2
    let blank_max = (blank_max + blank + abs(blank_max - blank))/2
    let flip_max = (flip_max + flip + abs(flip_max - flip))/2
  end
  let latch = t0 - t_cmp
  let latch_max = (latch_max + latch + abs(latch_max - latch))/2
  let k = k + 1
end

* PHASE HOLDS BETWEEN EDGES
* This also catches a CMP pulse that got through the blanking.
compose low_from values 503n 2403n 4303n 6203n 8103n 10003n
compose low_to values 1499n 3399n 5299n 7199n 9099n 10599n
compose high_from values 1503n 3403n 5303n 7203n 9103n
compose high_to values 2399n 4299n 6199n 8099n 9999n
let k = 0
while k lt 6
  let ta = low_from[k]
  let tb = low_to[k]
  meas tran high max v(phase) from=ta to=tb > /dev/null
  let order_faults = order_faults + (high gt vh)
  if k lt 5
    let ta = high_from[k]
    let tb = high_to[k]
    meas tran low min v(phase) from=ta to=tb > /dev/null
    let order_faults = order_faults + (low lt vh)
  end
  let k = k + 1
end

* LATCH OUTPUT AND TYPE EDGES
* A runt of the latch output that stays clear of half the supply still moves the flip
* taps and clocks TYPE, so state must keep within a fifth of the supply of its rail
* between edges. TYPE may only move in the 5 ns after a PHASE falling edge. Edge counts
* from a mean are rounded, because the product left 1e-15 at some corners.
let runt = 0.2*supply
let state_high = v(xdut.state) gt vh
let count = length(state_high)
let step = state_high[1,count-1] - state_high[0,count-2]
let state_edges = floor(mean(abs(step)) * (count - 1) + 0.5)
let latch_runts = abs(state_edges - 10)
let k = 0
while k lt 6
  let ta = low_from[k]
  let tb = low_to[k]
  meas tran high max v(xdut.state) from=ta to=tb > /dev/null
  let latch_runts = latch_runts + (high gt runt)
  if k lt 5
    let ta = high_from[k]
    let tb = high_to[k]
    meas tran low min v(xdut.state) from=ta to=tb > /dev/null
    let latch_runts = latch_runts + (low lt (supply - runt))
  end
  let k = k + 1
end
let order_faults = order_faults + latch_runts

let type_high = v(type) gt vh
let count = length(type_high)
let step = type_high[1,count-1] - type_high[0,count-2]
let type_edges = floor(mean(abs(step)) * (count - 1) + 0.5)
let type_stray = abs(type_edges - 4)
compose hold_from values 503n 2410n 4310n 6210n 8110n 10010n
compose hold_to values 2399n 4299n 6199n 8099n 9999n 10599n
let k = 0
while k lt 6
  let ta = hold_from[k]
  let tb = hold_to[k]
  meas tran high max v(type) from=ta to=tb > /dev/null
  meas tran low min v(type) from=ta to=tb > /dev/null
  let type_stray = type_stray + ((high - low) gt runt)
  let k = k + 1
end
let type_faults = type_faults + type_stray

* STEERING OVERLAPS
let live = v(en) gt vh
let order_faults = order_faults + vecmax(live and (v(rpn) lt vh) and (v(rqn) lt vh))
let order_faults = order_faults + vecmax(live and (v(rpn) gt vh) and (v(rqn) gt vh) and (v(rdn) gt vh))
let order_faults = order_faults + vecmax(live and (v(aln) gt vh) and (v(adn) gt vh))
let order_faults = order_faults + vecmax(live and (v(mln) gt vh) and (v(mdn) gt vh))
let order_faults = order_faults + vecmax(live and (v(eln) gt vh) and (v(edn) gt vh))

* PAIR STATES
let k = 0
while k lt 6
  let kind = types[k]
  let wrong = 0
  let ts = mid_u[k]
  if kind eq 1
    set highs = ( qm qen mln edn type )
    set lows = ( qe mdn eln qed )
  else
    set highs = ( qe eln mdn qed )
    set lows = ( qm qen mln edn type )
  end
  foreach s $highs
    meas tran level find v($s) at=ts > /dev/null
    let wrong = wrong + (level lt (supply - rail))
  end
  foreach s $lows
    meas tran level find v($s) at=ts > /dev/null
    let wrong = wrong + (level gt rail)
  end
  foreach s rqn rdn pvn nqn nv adn
    meas tran level find v($s) at=ts > /dev/null
    let state_faults = state_faults + (level lt (supply - rail))
  end
  foreach s rpn pv nq nvn rst aln phase
    meas tran level find v($s) at=ts > /dev/null
    let state_faults = state_faults + (level gt rail)
  end
  if k lt 5
    let ts = mid_d[k]
    meas tran level find v(type) at=ts > /dev/null
    let wrong = wrong + ((level gt vh) ne kind)
    foreach s rpn rdn pv nq nvn qen aln mdn edn phase
      meas tran level find v($s) at=ts > /dev/null
      let state_faults = state_faults + (level lt (supply - rail))
    end
    foreach s rqn pvn nqn nv qm qe rst adn mln eln qed
      meas tran level find v($s) at=ts > /dev/null
      let state_faults = state_faults + (level gt rail)
    end
  end
  let type_faults = type_faults + (wrong gt 0)
  let k = k + 1
end

* HOLD AND POWER-DOWN STATES
* EN is low at 150 ns and 10.9 us, and the oscillator waits for RDY at 400 ns.
compose holds values 150n 400n 10900n
let k = 0
while k lt 3
  let ts = holds[k]
  foreach s rpn rqn adn mdn edn qen pvn nqn nv rst
    meas tran level find v($s) at=ts > /dev/null
    let state_faults = state_faults + (level lt (supply - rail))
  end
  foreach s rdn aln mln eln qm qe pv nq nvn phase type qed
    meas tran level find v($s) at=ts > /dev/null
    let state_faults = state_faults + (level gt rail)
  end
  let k = k + 1
end

* FIGURES
meas tran idd avg i(vsupply) from=11.4u to=11.6u > /dev/null
let idd_off_na = -idd*1e9
let blank_ns = blank_min*1e9
let blank_max_ns = blank_max*1e9
let flip_ns = flip_max*1e9
let latch_ns = latch_max*1e9
let order_margin_ns = margin*1e9
echo "order_faults = $&order_faults"
echo "type_faults = $&type_faults"
echo "state_faults = $&state_faults"
echo "latch_runts = $&latch_runts"
echo "type_stray = $&type_stray"
echo "order_margin_ns = $&order_margin_ns"
if blank_max gt 0
  echo "blank_ns = $&blank_ns"
  echo "blank_max_ns = $&blank_max_ns"
  echo "flip_ns = $&flip_ns"
end
echo "latch_ns = $&latch_ns"
echo "idd_off_na = $&idd_off_na"

* ROTATION AND CHOP STATE
* Checked over the six pairs above (two steps, EN low in state 2 at 10.6 us). The
* same check walks a whole cycle of 16 couples in benches/dem_cycle.sp (dem_run 2
* there), which costs 240 to 420 s of CPU a corner against 75 to 140 s for this deck.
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
foreach dem_run 1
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
