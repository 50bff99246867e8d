* held voltages on the search's circuit for each period in $periods, at reltol $hold_reltol, with
* the comparator clock low, knobc taken out and bit 9's plate at VSSA. Each is kept in rises as TOP's
* rise from its level after reset, read at 3.95 ns, once the reset switches have opened and INN has
* stepped. The hold and INN are read 2.5 ns after the gate closes: while the ramp runs, its current
* pushes the bottom plates off their rails, and at ss_cold TOP fell by another 0.9 mV over 2 ns as
* they returned, and then stayed within 10 uV (model notes). The run of the first period then
* returns bit 9's plate to VREF at 11 ns, as a rejected bit 9 does, and its step on TOP after
* 12.5 ns is w9. INN's level above TOP's start, inn_step, is read in the run of the last period.
.control
alterparam knob = 0
alterparam kick = 0
alterparam knobc = 1e-21
alterparam clk = 0
* the carrier stops after six periods, past the second edge, so the steps after the hold are not
* cut at its edges
alterparam np = 6
let period_count = 0
foreach p $periods
  let period_count = period_count + 1
end
let rises = vector(period_count)
let top_start = 0
let w9 = 0
let inn_step = 0
let index = 0
foreach p $periods
  alterparam per = $p
  let tstop = 11e-9 + 6 * $p
  let b9_at = 11e-9
  if index = 0
    alterparam b9_fall = $&b9_at
    let tstop = b9_at + 12.6e-9
  else
    alterparam b9_fall = 1
  end
  reset
  option reltol=$hold_reltol
  * the run pauses when the gate closes and ends 3 ns later, after the hold is read, instead of
  * running on to tstop. 0.6 V lies inside the swing of g2 at every corner. The run that returns
  * bit 9 goes on to its tstop.
  stop when v(xcore.g2) > 0.6
  tran 20p $&tstop 0 100p
  * a run that ended is not resumed, since a resume after the last point would start it again
  let t_now = time[length(time) - 1]
  let t_end = t_now + 3e-9
  if index = 0
    let t_end = tstop
  end
  delete all
  if t_now < tstop - 1p
    if t_end < tstop - 1p
      stop when time > $&t_end
    end
    resume
    delete all
  end
  let half = 0.5 * v(vdda)[0]
  meas tran start find v(top) at=3.95n
  meas tran t_edge2 when v(xcore.g2)=$&half rise=1
  let t_held = t_edge2 + 2.5e-9
  meas tran held find v(top) at=$&t_held
  meas tran inn_held find v(inn) at=$&t_held
  let rises[index] = held - start
  if index = 0
    let top_start = start
    let t_before = b9_at - 0.1e-9
    let t_after = b9_at + 12.5e-9
    meas tran top_before find v(top) at=$&t_before
    meas tran top_after find v(top) at=$&t_after
    let w9 = top_after - top_before
  end
  let inn_step = inn_held - start
  let index = index + 1
  destroy all
end
.endc
