decision: comparator decision near INN's level on the real array, bit 9's decision point and the codes it gives

* reltol 1e-4 left one of the two 0.06 mV tests unflipped at ss_cold, at -40 and at 85 C; gear at
* 1e-5 gave offsets within 9 uV of trap at 1.3 times the CPU
.option method=trap reltol=1e-5

* the runs that decide (the gain run, the trip search and the tests) start from this analysis with
* `run`, at reltol 1e-4 until 17.5 ns and at 1e-5 after it, since an option given while a run started
* by `run` is paused takes effect on resume. Their capture, 72 % of the time points of a run at 1e-5,
* is then the same in every one of them: the knob moves TOP only from 18 ns, and the search and the
* tests compare decisions on that one held state. At ss, 1.08 V, -40 C with passives bcs the first
* edge comes on the fourth rise of the burst and the second on the fifth, and at 1e-3 the capture
* missed that second edge, so TOP ramped on (macro notes). The code runs keep 1e-5 throughout with
* `tran`, since they read the held voltage itself.
.tran 200p 60n
.param knob=0 kick=0 knobc=20f per=2.4n np=5 clk=1 clk_td=47n

VDDA vdda 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 10
I1 ibias 0 {ibias}
VPD pdsrc 0 0
XBPD pd pdsrc vdda 0 sg13g2_buf_2

* carrier with real edges. For the decisions a burst of np periods of 2.4 ns, which holds about
* INN's level at every corner (the second edge on the fifth rise at ss_cold), so that the core
* holds after its second edge with M2 off, as in the search. With no edges M2 stays on and TOP
* leaks through M1's channel: at ff_hot it fell by more than 3.6 mV in 27 ns.
VSQ sqsrc 0 pulse(0 {vdd} 4.2n 25p 25p {per/2-25p} {per} {np})
XSQ1 sqb sqsrc vdda 0 sg13g2_inv_1
XSQ2 sq sqb vdda 0 sg13g2_inv_1
VARM armsrc 0 pwl(0 0 4n 0 4.04n {vdd})
XBARM arm armsrc vdda 0 sg13g2_buf_2

* reset until 3 ns, then INN's half array steps to VREF before ARM, as in the macro
* bit 9 of the array stays set, its plate at VSSA, as while bit 9 is decided.
VRST rstsrc 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
XBRST rst rstsrc vdda 0 sg13g2_buf_2
VSTEP stepsrc 0 pwl(0 {vdd} 4n {vdd} 4.05n 0)
XBSTEP step stepsrc vdda 0 sg13g2_buf_2
XBB9 b9 vdda vdda 0 sg13g2_buf_2

* comparator clock through the controller's buffer, rising at clk_td and 27 ns later: once at 47 ns
* in the trip search, at 20 and 47 ns in the tests, so that both read the hold at the same time.
* it stays low in the ramps of the code runs, as in the macro. At ss a rise inside the 4 ns ramp
* added 33 mV to the hold by its kickback.
VCLKC clkcsrc 0 pulse(0 {vdd*clk} {clk_td} 50p 50p 12.45n 27n)
XBCLKC clkc clkcsrc vdda 0 sg13g2_buf_2

XMIRROR ibias iramp iblim pd vdda 0 ramp_mirror
XCORE sq arm rst iramp top inn edge1 edge2 pd vdda 0 edge_core
XMLIM iblim iblim 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDAC top b9 0 0 0 0 0 0 0 0 0 vref vdda 0 cap_dac
XINNDAC inn step 0 0 0 0 0 0 0 0 0 vref vdda 0 cap_dac
XCOMP top inn clkc comp pd vdda 0 comparator
XBCOMP comp_out comp vdda 0 sg13g2_buf_2
* wire estimates as in weatherband_analog
Ctop top 0 8f
Cinn inn 0 8f

* TOP is set against INN by knob through knobc, after the hold at 18 ns, with no driver to settle.
* The tests' first decision the other way comes from kick, taken back at 33.5 ns, so that the second
* decision meets the charge of the trip search. A step of TOP's bit 9 plate after the first decision
* instead moved INN through the comparator by 65 uV at ss_cold, more than the test.
VKNOB knobsrc 0 pwl(0 0 18n 0 18.05n {knob-kick} 33.5n {knob-kick} 33.55n {knob})
Cknob top knobsrc {knobc}
Cknobn inn 0 {knobc} $ the same load on INN

.control
set num_threads=1
save v(top) v(inn) v(comp) v(clkc) v(vdda) v(xcore.g2) v(xcomp.outa) v(xcomp.outb)
let lo = 0
let hi = 0
let gain = 0
let offset_mv = 0
let up_ns = 0
let down_ns = 0
let found = 0
let centre = 0
let width = 0
let t_read = 0

* the first run, at knob = 1 V, gives the gain from knob to TOP by TOP's step at 18 ns and the knob
* that sets TOP on INN at 47 ns. The trip point lies in a window 16 mV either way at TOP, which holds
* the comparator's offset over the samples, and the search ends when decisions at 47 ns bracket it
* within 7.8 uV at TOP, as twelve halvings of that window would. A trip point outside the window
* leaves one test unflipped, which fails the bench.
alterparam knob = 1
reset
option reltol=1e-4
stop when time > 17.5n
run
delete all
option reltol=1e-5
resume
meas tran top_before find v(top) at=17.9n
meas tran top_after find v(top) at=18.5n
meas tran top_at find v(top) at=46.9n
meas tran inn_at find v(inn) at=46.9n
let gain = top_after - top_before
let centre = 1 + (inn_at - top_at) / gain
let lo = centre - 16e-3 / gain
let hi = centre + 16e-3 / gain
let width = 32e-3 / 4096 / gain

* t_read is the time at which the latch outputs of this run, about 30 mV past the trip, are 0.1 V
* apart. Inputs nearer the trip have not decided by then, and close to it the difference is linear
* in the input.
let split = abs(v(xcomp.outb) - v(xcomp.outa))
meas tran t_split when split=0.1 rise=1 td=47n
let t_read = t_split
destroy all

* every run of the search also reads the latch at t_read, and a secant step on the last two
* readings finds where the reading crosses zero. That lies within a few uV at TOP of the trip of
* the decisions (about 3 uV at tt and 85 C), so once it lies at an end of the bracket, the next run
* is placed 0.9 of the final width inside that end, which closes the bracket or moves the end.
* Without two readings, or with a step outside the bracket, the search halves, and after ten runs
* it only halves. In mismatch samples at tt the latch read up to 4.3 mV at the trip, so after a
* reading against its own decision the secant steps stop. The trip then lies near that run, and the
* search gallops from it toward the trip, 0.25 mV at TOP and doubling, until a decision flips, and
* halves the bracket that leaves. Halving the whole window from there instead took 14 runs in two
* samples of the CI run of cceb862.
let mid = centre
let runs = 0
let x_prev = 0
let lean_prev = 0
let x_last = 0
let lean_last = 0
let lean = 0
let guess = 0
let top_minus_inn = 0
let halving = 0
let upnow = 0
let gallop = 0
let gfirst = 0
let gdir = 0
let gstep = 0
while hi - lo > width
  alterparam knob = $&mid
  reset
  option reltol=1e-4
  stop when time > 17.5n
  run
  delete all
  option reltol=1e-5
  resume
  let half = 0.5 * v(vdda)[0]
  meas tran out find v(comp) at=59.5n
  meas tran top_at find v(top) at=46.9n
  meas tran inn_at find v(inn) at=46.9n
  let latch = v(xcomp.outb) - v(xcomp.outa)
  meas tran reading find latch at=$&t_read
  * reading belongs to this run's plot, which destroy all removes below, so it is kept in lean
  let lean = reading
  let top_minus_inn = top_at - inn_at
  if out > half
    let hi = mid
    let upnow = 1
  else
    let lo = mid
    let upnow = 0
  end
  if ((out > half) & (reading < 0)) | ((out < half) & (reading > 0))
    let halving = 1
  end
  destroy all
  let runs = runs + 1
  let x_prev = x_last
  let lean_prev = lean_last
  let x_last = mid
  let lean_last = lean

  * after one reading, a step of 0.5 mV at TOP toward the trip if the latch was near balance
  let mid = (lo + hi) / 2
  if (runs = 1) & (halving = 0) & (abs(lean_last) > 0) & (abs(lean_last) < 0.02)
    let mid = x_last - lean_last / abs(lean_last) * 0.5e-3 / gain
  end
  if (runs > 1) & (runs < 10) & (halving = 0) & (abs(lean_last - lean_prev) > 0)
    let guess = x_last - lean_last * (x_last - x_prev) / (lean_last - lean_prev)
    if (guess > hi - 0.5 * width) & (guess < hi + 2 * width)
      let guess = hi - 0.9 * width
    end
    if (guess < lo + 0.5 * width) & (guess > lo - 2 * width)
      let guess = lo + 0.9 * width
    end
    if (guess > lo) & (guess < hi)
      let mid = guess
    end
  end

  * gallop from the run whose reading went against its decision, until a decision flips
  if (halving = 1) & (gallop = 0)
    let gallop = 1
    let gfirst = upnow
    let gstep = 0.25e-3 / gain
    let gdir = 1 - 2 * upnow
  end
  if gallop = 1
    if upnow = gfirst
      let guess = x_last + gdir * gstep
      let gstep = 2 * gstep
      if (guess > lo) & (guess < hi)
        let mid = guess
      else
        let gallop = 2
      end
    else
      let gallop = 2
    end
  end
  echo "trip search run $&runs knob $&x_last reading $&lean_last bracket $&lo $&hi"
end
let trip = (lo + hi) / 2
let offset_mv = 1000 * (top_minus_inn + gain * (trip - x_last))
echo "trip_runs = $&runs"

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

* held voltages of the shortest and longest period, the clock low, knobc taken out
* the codes follow from the decision point and the LSB of INN's level over 512, INN read in the
* 4 ns run, the decision point as INN plus the offset of the trip search.
alterparam knob = 0
alterparam kick = 0
alterparam knobc = 1e-21
alterparam clk = 0
alterparam np = 1000
let held_short = 0
let held_long = 0
let inn_long = 0
foreach p 0.5e-9 4e-9
  alterparam per = $p
  reset
  option reltol=1e-5
  * the run pauses when the gate closes and ends 1 ns later, after the hold is read, instead of
  * running on to tstop (macro notes). 0.6 V lies inside the swing of g2 at every corner.
  let tstop = 6e-9 + 6 * $p
  stop when v(xcore.g2) > 0.6
  tran 20p $&tstop
  * a paused run goes on 1 ns, or to tstop if that comes first; a run that ended is not resumed,
  * since a resume after the last point would start it again
  let t_now = time[length(time) - 1]
  let t_end = t_now + 1e-9
  delete all
  if t_now < tstop - 1p
    if t_end < tstop
      stop when time > $&t_end
    end
    resume
    delete all
  end
  let half = 0.5 * v(vdda)[0]
  meas tran t_edge2 when v(xcore.g2)=$&half rise=1
  let t_held = t_edge2 + 0.5e-9
  meas tran held find v(top) at=$&t_held
  meas tran inn_held find v(inn) at=$&t_held
  if $p < 1e-9
    let held_short = held
  else
    let held_long = held
    let inn_long = inn_held
  end
  destroy all
end
* INN and the decision point without knobc, whose 20 fF lowered INN by 3.4 %
let inn_mv = 1000 * inn_long
let decision_point_mv = inn_mv + offset_mv
let code_short = 512 * (1 + (held_short - decision_point_mv / 1000) / (inn_mv / 1000))
let code_long = 512 * (1 + (held_long - decision_point_mv / 1000) / (inn_mv / 1000))

echo "offset_mv = $&offset_mv"
echo "code_short = $&code_short"
echo "code_long = $&code_long"
echo "decision_point_mv = $&decision_point_mv"
echo "inn_mv = $&inn_mv"
echo "knob_gain = $&gain"
if found = 2
  let decision_ns = max(up_ns, down_ns)
  echo "decision_ns = $&decision_ns"
else
  echo "no decision for 0.06 mV in one or both directions"
end
.endc
.end
