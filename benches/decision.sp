decision: comparator decision near INN's level on the real array, bit 9's decision point and the codes it gives

* reltol 1e-4 left one of the two 0.06 mV tests unflipped at ss_cold, at -40 and at 85 C; gear at
* 1e-5 gave offsets within 9 uV of trap at 1.3 times the CPU
.option method=trap reltol=1e-5
.include $ROOT/benches/search.inc

* no trials below bit 9
Vb8 b8 0 0
Vb7 b7 0 0
Vb6 b6 0 0
Vb5 b5 0 0
Vb4 b4 0 0
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
.control
set trip_bracket = 7.8125e-6
.endc
.include $ROOT/benches/trip_search.inc

.control
let up_ns = 0
let down_ns = 0
let found = 0
* decisions 0.06 mV past the trip at 47 ns, each after a first decision at 20 ns about 3.5 mV
* the other way. They step at the search's limit of 200 ps, which their capture must share; at 50 ps
* with a capture of their own at 1e-5 decision_ns read 2 to 25 ps apart (macro notes).
alterparam clk_td = 20n
foreach way 1 -1
  let test = trip + $way * 60e-6 / gain
  let away = $way * 0.1
  alterparam knob = $&test
  alterparam kick = $&away
  reset
  option reltol=1e-4
  stop when time > 17.5n
  run
  delete all
  option reltol=1e-5
  resume
  let half = 0.5 * v(vdda)[0]
  meas tran first find v(comp) at=32n
  meas tran tclk when v(clkc)=$&half rise=2
  let moved = 0
  if $way > 0
    meas tran tout when v(comp)=$&half rise=1 td=34n
  else
    meas tran tout when v(comp)=$&half fall=1 td=34n
  end
  meas tran last find v(comp) at=59.5n
  if ($way > 0 & first < half & last > half) | ($way < 0 & first > half & last < half)
    let moved = 1
  end
  if moved
    if $way > 0
      let up_ns = 1e9 * (tout - tclk)
    else
      let down_ns = 1e9 * (tout - tclk)
    end
    let found = found + 1
  end
  destroy all
end
.endc

* held voltages of the shortest and longest period
.control
set periods = ( 0.5e-9 4e-9 )
set hold_reltol = 1e-5
.endc
.include $ROOT/benches/holds.inc

* codes by the search's arithmetic: bit 9 is kept while TOP's rise exceeds INN's level above
* TOP's start plus the offset, and every later bit weighs w9 over a power of two, so the search
* returns the whole part of 512 (rise - (inn_step - w9) - offset) / w9, printed as level_short
* and level_long
.control
let rise_short = rises[0]
let rise_long = rises[1]
let level_short = 512 * (rise_short - (inn_step - w9) - offset_mv / 1000) / w9
let level_long = 512 * (rise_long - (inn_step - w9) - offset_mv / 1000) / w9
let code_short = floor(level_short)
let code_long = floor(level_long)
let top_start_mv = 1000 * top_start
let w9_mv = 1000 * w9
let inn_step_mv = 1000 * inn_step
let rise_short_mv = 1000 * rise_short
let rise_long_mv = 1000 * rise_long

echo "offset_mv = $&offset_mv"
echo "top_start_mv = $&top_start_mv"
echo "w9_mv = $&w9_mv"
echo "inn_step_mv = $&inn_step_mv"
echo "rise_short_mv = $&rise_short_mv"
echo "rise_long_mv = $&rise_long_mv"
echo "level_short = $&level_short"
echo "level_long = $&level_long"
echo "code_short = $&code_short"
echo "code_long = $&code_long"
echo "knob_gain = $&gain"
if found = 2
  let decision_ns = max(up_ns, down_ns)
  echo "decision_ns = $&decision_ns"
else
  echo "no decision for 0.06 mV in one or both directions"
end
.endc
.end
