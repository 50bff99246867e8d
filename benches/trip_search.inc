* trip search of bit 9's decision on the search's circuit (benches/search.inc). It leaves the
* knob's gain, the trip knob and offset_mv, TOP less INN where the comparator's decision flips.
* Its runs start from the .tran of benches/search.inc with `run`.
.control
set num_threads=1
save v(top) v(inn) v(comp) v(clkc) v(vdda) v(xcore.g2) v(xcomp.outa) v(xcomp.outb)
let lo = 0
let hi = 0
let gain = 0
let offset_mv = 0
let centre = 0
let width = 0
let t_read = 0

* the first run, at knob = 1 V, gives the gain from knob to TOP by TOP's step at 18 ns and the knob
* that sets TOP on INN at 47 ns. The trip point lies in a window 16 mV either way at TOP, which holds
* the comparator's offset over the samples, and the search ends when decisions at 47 ns bracket it
* within $trip_bracket at TOP (decision: 7.8 uV, as twelve halvings of that window would). A trip
* point outside the window leaves one of decision's tests unflipped, which fails that bench.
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
let width = $trip_bracket / gain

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
.endc
