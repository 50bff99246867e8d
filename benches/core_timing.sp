core_timing: pulse width and second-enable margins at 2.0 GHz

.param per=0.5n tarm=1n

VDDA vdda 0 {vdd}
VREF vref 0 {vref}
I1 ibias 0 {ibias}
VPD pdsrc 0 0
XBPD pd pdsrc vdda 0 sg13g2_buf_2

* carrier with real edges
VSQ sqsrc 0 pulse(0 {vdd} 0.2n 25p 25p {per/2-25p} {per})
XSQ1 sqb sqsrc vdda 0 sg13g2_inv_1
XSQ2 sq sqb vdda 0 sg13g2_inv_1

* controller signals through kit buffers
VARM armsrc 0 pwl(0 0 {tarm} 0 {tarm+40p} {vdd})
XBARM arm armsrc vdda 0 sg13g2_buf_2
VRST rstsrc 0 pwl(0 {vdd} 0.6n {vdd} 0.64n 0)
XBRST rst rstsrc vdda 0 sg13g2_buf_2

XMIRROR ibias iramp iblim pd vdda 0 ramp_mirror
XCORE sq arm rst iramp top inn edge1 edge2 pd vdda 0 edge_core
XBE1 edge1_out edge1 vdda 0 sg13g2_buf_2
XBE2 edge2_out edge2 vdda 0 sg13g2_buf_2
XMLIM iblim iblim 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDAC top 0 0 0 0 0 0 0 0 0 0 vref vdda 0 cap_dac
XCOMP top inn 0 comp pd vdda 0 comparator

.tran 2p 5n

.control
set num_threads=1
save v(vdda) v(xcore.out1) v(xcore.pulse) v(xcore.en2) v(xcore.g2) v(top)
run
let half = 0.5 * v(vdda)[0]
let low = 0.1 * v(vdda)[0]
let high = 0.9 * v(vdda)[0]

* first detector fires, then the pulse of the same edge ends
meas tran t_fire when v(xcore.out1)=$&half rise=1
meas tran t_p1_fall when v(xcore.pulse)=$&half fall=1 td=$&t_fire
let t_p1_from = t_p1_fall - 0.25e-9
meas tran t_p1_rise when v(xcore.pulse)=$&half rise=1 td=$&t_p1_from
meas tran t_p2_rise when v(xcore.pulse)=$&half rise=1 td=$&t_p1_fall
meas tran t_en2 when v(xcore.en2)=$&half rise=1
meas tran t_g2 when v(xcore.g2)=$&half rise=1
meas tran g2_edge trig v(xcore.g2) val=$&low rise=1 targ v(xcore.g2) val=$&high rise=1

let pulse_ps = (t_p1_fall - t_p1_rise) * 1e12
let enable_early_margin_ps = (t_en2 - t_p1_fall) * 1e12
let enable_late_margin_ps = (t_p2_rise - t_en2) * 1e12
let g2_edge_ps = g2_edge * 1e12
let m2_after_p2_ps = (t_g2 - t_p2_rise) * 1e12
echo "pulse_ps = $&pulse_ps"
echo "enable_early_margin_ps = $&enable_early_margin_ps"
echo "enable_late_margin_ps = $&enable_late_margin_ps"
echo "g2_edge_ps = $&g2_edge_ps"
echo "m2_after_p2_ps = $&m2_after_p2_ps"
.endc
.end
