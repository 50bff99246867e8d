core_timing: pulse width and second-enable margins at 2.0 GHz, SQ from the limiter

.param tarm=18n
.csparam t_arm={tarm}
.csparam t_tight={tarm-1n}

* the run starts from this analysis with `run`, so that an option given while it is paused takes
* effect on resume: reltol 1e-3 while the limiter settles on the carrier, until 1 ns before ARM
* rises, and 1e-4, the tolerance of every bench in signoff/weatherband.toml, from there on, where
* the pulses and enables are timed (macro notes).
.tran 2p {tarm+4n} 0 20p

VDDA vdda 0 {vdd}
VREF vref 0 {vref}
I1 ibias 0 {ibias}
VPD pdsrc 0 0
XBPD pd pdsrc vdda 0 sg13g2_buf_2

* carrier through a 50 ohm source, limiter biased from the mirror as in the macro
* 0.2 V at the source is 100 mV peak at RFIN, the low end of the amplitude row
Vsrc src 0 sin(0 0.2 2G)
Rsrc src rfin 50
Xlim rfin sq iblim pd vdda 0 limiter
* wire estimate
Csq sq 0 5f

* the limiter starts from its settled bias, but at ss_cold SQ is captured from the
* low side of the hysteresis and reaches a 40 % duty only after about 14 ns, so the
* core is held in reset until 18 ns
VARM armsrc 0 pwl(0 0 {tarm} 0 {tarm+40p} {vdd})
XBARM arm armsrc vdda 0 sg13g2_buf_2
VRST rstsrc 0 pwl(0 {vdd} {tarm-0.4n} {vdd} {tarm-0.36n} 0)
XBRST rst rstsrc vdda 0 sg13g2_buf_2

XMIRROR ibias iramp iblim pd vdda 0 ramp_mirror
XCORE sq arm rst iramp top inn edge1 edge2 pd vdda 0 edge_core
XBE1 edge1_out edge1 vdda 0 sg13g2_buf_2
XBE2 edge2_out edge2 vdda 0 sg13g2_buf_2
XDAC top 0 0 0 0 0 0 0 0 0 0 vref vdda 0 cap_dac
XCOMP top inn 0 comp pd vdda 0 comparator

.control
set num_threads=1
save v(vdda) v(sq) v(xcore.out1) v(xcore.pulse) v(xcore.en2) v(xcore.g2)
option reltol=1e-3
stop when time > $&t_tight
run
delete all
option reltol=1e-4
resume
let half = 0.5 * v(vdda)[0]
let low = 0.1 * v(vdda)[0]
let high = 0.9 * v(vdda)[0]

* a failed measure keeps the value it had, so every time starts invalid
let t_fire = 0
let t_sq_rise = 0
let t_sq_fall = 0
let t_p1_fall = 0
let t_p1_rise = 0
let t_p2_rise = 0
let t_en2 = 0
let t_g2 = 0
let g2_edge = 0
let p1_peak = 0
let p2_peak = 0

* first detector fires, then the pulse of the same edge ends
meas tran t_fire when v(xcore.out1)=$&half rise=1 td=$&t_arm
let t_sq_from = t_fire - 0.5e-9
meas tran t_sq_rise when v(sq)=$&half rise=1 td=$&t_sq_from
meas tran t_sq_fall when v(sq)=$&half fall=1 td=$&t_sq_rise
meas tran t_p1_fall when v(xcore.pulse)=$&half fall=1 td=$&t_fire
let t_p1_from = t_p1_fall - 0.25e-9
meas tran t_p1_rise when v(xcore.pulse)=$&half rise=1 td=$&t_p1_from
meas tran t_p2_rise when v(xcore.pulse)=$&half rise=1 td=$&t_p1_fall
meas tran t_en2 when v(xcore.en2)=$&half rise=1 td=$&t_arm
meas tran t_g2 when v(xcore.g2)=$&half rise=1 td=$&t_arm
meas tran g2_edge trig v(xcore.g2) val=$&low rise=1 td=$&t_arm targ v(xcore.g2) val=$&high rise=1 td=$&t_arm
meas tran p1_peak max v(xcore.pulse) from=$&t_p1_rise to=$&t_p1_fall
let t_p2_to = t_p2_rise + 0.1e-9
meas tran p2_peak max v(xcore.pulse) from=$&t_p2_rise to=$&t_p2_to

* no fire, a missing or partial pulse, or events out of order give no figure
let ok = 1
if t_fire < t_arm
  echo "first detector did not fire"
  let ok = 0
end
if t_sq_rise < t_arm | t_sq_fall <= t_sq_rise
  echo "no SQ cycle at the first edge"
  let ok = 0
end
if t_sq_fall - t_sq_rise < 200e-12
  echo "SQ below 40 % duty at the first edge"
  let ok = 0
end
if t_p1_rise <= t_sq_rise | t_p1_fall <= t_p1_rise | t_p2_rise <= t_p1_fall
  echo "narrowed pulses missing or out of order"
  let ok = 0
end
if p1_peak < high | p2_peak < high
  echo "narrowed pulse without full swing"
  let ok = 0
end
if t_en2 <= t_fire | t_g2 <= t_p2_rise | g2_edge <= 0
  echo "second detector did not fire on the next pulse"
  let ok = 0
end
if ok eq 0
  quit 1
end

let sq_high_ps = (t_sq_fall - t_sq_rise) * 1e12
let pulse_ps = (t_p1_fall - t_p1_rise) * 1e12
let enable_early_margin_ps = (t_en2 - t_p1_fall) * 1e12
let enable_late_margin_ps = (t_p2_rise - t_en2) * 1e12
let g2_edge_ps = g2_edge * 1e12
let m2_after_p2_ps = (t_g2 - t_p2_rise) * 1e12
echo "sq_high_ps = $&sq_high_ps"
echo "pulse_ps = $&pulse_ps"
echo "enable_early_margin_ps = $&enable_early_margin_ps"
echo "enable_late_margin_ps = $&enable_late_margin_ps"
echo "g2_edge_ps = $&g2_edge_ps"
echo "m2_after_p2_ps = $&m2_after_p2_ps"
.endc
.end
