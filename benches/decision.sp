decision: comparator decision near INN's level on the real array, bit 9's decision point and the codes it gives

.option method=gear reltol=1e-5
.param delta=0 top_step=4n inn_step=4n per=0.5n carrier=0

VDDA vdda 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 10
* TOP's array takes its plates from a reference delta above INN's, which sets TOP against INN
Vreftop vreftop_source vref_source {delta}
Rreftop vreftop_source vreftop 10
I1 ibias 0 {ibias}
VPD pdsrc 0 0
XBPD pd pdsrc vdda 0 sg13g2_buf_2

* carrier with real edges for the two ramps, off for the decisions
VSQ sqsrc 0 pulse(0 {vdd*carrier} 4.2n 25p 25p {per/2-25p} {per})
XSQ1 sqb sqsrc vdda 0 sg13g2_inv_1
XSQ2 sq sqb vdda 0 sg13g2_inv_1
VARM armsrc 0 pwl(0 0 4n 0 4.04n {vdd*carrier})
XBARM arm armsrc vdda 0 sg13g2_buf_2

* reset until 3 ns, then bit 9's plate of each array steps to its reference
VRST rstsrc 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
XBRST rst rstsrc vdda 0 sg13g2_buf_2
VB9 b9src 0 pwl(0 {vdd} {top_step} {vdd} {top_step+50p} 0)
XBB9 b9 b9src vdda 0 sg13g2_buf_2
VSTEP stepsrc 0 pwl(0 {vdd} {inn_step} {vdd} {inn_step+50p} 0)
XBSTEP step stepsrc vdda 0 sg13g2_buf_2

* comparator clock through the controller's buffer, rising at 17 and 44 ns
* it stays low in the two ramps, as in the macro. At ss the first rise fell inside the 4 ns ramp,
* and its kickback added 33 mV to the hold.
VCLKC clkcsrc 0 pulse(0 {vdd*(1-carrier)} 17n 50p 50p 12.45n 27n)
XBCLKC clkc clkcsrc vdda 0 sg13g2_buf_2

XMIRROR ibias iramp iblim pd vdda 0 ramp_mirror
XCORE sq arm rst iramp top inn edge1 edge2 pd vdda 0 edge_core
XMLIM iblim iblim 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDAC top b9 0 0 0 0 0 0 0 0 0 vreftop vdda 0 cap_dac
XINNDAC inn step 0 0 0 0 0 0 0 0 0 vref vdda 0 cap_dac
XCOMP top inn clkc comp pd vdda 0 comparator
XBCOMP comp_out comp vdda 0 sg13g2_buf_2
* wire estimates as in weatherband_analog
Ctop top 0 8f
Cinn inn 0 8f

.control
set num_threads=1
save v(top) v(inn) v(comp) v(clkc) v(vdda)
let lo = -0.056
let hi = 0.056
let slope = 0
let first_top = 0
let first_delta = 0
let offset_mv = 0
let decision_point_mv = 0
let inn_mv = 0
let up_ns = 0
let down_ns = 0
let found = 0

* bisect the trip point on the plate reference, about 25 mV either way at TOP, to 12 uV
* a trip point outside that range leaves one decision unflipped, which fails the bench.
* the first two steps give the gain from the reference to TOP.
foreach step 1 2 3 4 5 6 7 8 9 10 11 12
  let mid = (lo + hi) / 2
  alterparam delta = $&mid
  reset
  tran 200p 27n
  let half = 0.5 * v(vdda)[0]
  meas tran out find v(comp) at=27n
  meas tran top_at find v(top) at=16.9n
  meas tran inn_at find v(inn) at=16.9n
  if $step = 1
    let first_top = top_at
    let first_delta = mid
  end
  if $step = 2
    let slope = (top_at - first_top) / (mid - first_delta)
  end
  if out > half
    let hi = mid
  else
    let lo = mid
  end
  let offset_mv = 1000 * (top_at - inn_at)
  let decision_point_mv = 1000 * top_at
  let inn_mv = 1000 * inn_at
  destroy all
end
let trip = (lo + hi) / 2

* decisions 0.06 mV past the trip, each after a first decision the other way
* TOP's plate steps only after the first decision for a rising OUT, and INN's for a falling one.
foreach way 1 -1
  let test = trip + $way * 60e-6 / slope
  alterparam delta = $&test
  if $way > 0
    alterparam top_step = 31n
    alterparam inn_step = 4n
  else
    alterparam top_step = 4n
    alterparam inn_step = 31n
  end
  reset
  tran 50p 57n
  let half = 0.5 * v(vdda)[0]
  meas tran first find v(comp) at=29n
  meas tran tclk when v(clkc)=$&half rise=2
  let moved = 0
  if $way > 0
    meas tran tout when v(comp)=$&half rise=1 td=31n
  else
    meas tran tout when v(comp)=$&half fall=1 td=31n
  end
  meas tran last find v(comp) at=56.5n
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

* held voltages of the shortest and longest period, bit 9's plate left at VSSA
* the codes follow from the decision point and the LSB of INN's level over 512.
alterparam delta = $&trip
alterparam top_step = 100n
alterparam inn_step = 4n
alterparam carrier = 1
let held_short = 0
let held_long = 0
foreach p 0.5e-9 4e-9
  alterparam per = $p
  reset
  let tstop = 6e-9 + 6 * $p
  tran 20p $&tstop
  let half = 0.5 * v(vdda)[0]
  meas tran t_edge2 when v(xcore.g2)=$&half rise=1
  let t_held = t_edge2 + 0.5e-9
  meas tran held find v(top) at=$&t_held
  if $p < 1e-9
    let held_short = held
  else
    let held_long = held
  end
  destroy all
end
let code_short = 512 * (1 + (held_short - decision_point_mv / 1000) / (inn_mv / 1000))
let code_long = 512 * (1 + (held_long - decision_point_mv / 1000) / (inn_mv / 1000))

echo "offset_mv = $&offset_mv"
echo "code_short = $&code_short"
echo "code_long = $&code_long"
echo "decision_point_mv = $&decision_point_mv"
echo "inn_mv = $&inn_mv"
echo "plate_gain = $&slope"
if found = 2
  let decision_ns = max(up_ns, down_ns)
  echo "decision_ns = $&decision_ns"
else
  echo "no decision for 0.06 mV in one or both directions"
end
.endc
.end
