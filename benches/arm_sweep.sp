arm_sweep: ARM stepped across one 2.0 GHz period in 5 ps steps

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

.control
set num_threads=1
save v(vdda) v(top) v(edge2)
let steps = 100
let arm_ps = 0
let t_arm = 0
let tstop = 0
let t_held = 0
let half = 0
let held = vector(steps)
let k = 0
while k < steps
  let t_arm = 1e-9 + k * 5e-12
  alterparam tarm = $&t_arm
  reset
  let tstop = t_arm + 4.6e-9
  tran 10p $&tstop
  let half = 0.5 * v(vdda)[0]
  meas tran t_edge2 when v(edge2)=$&half rise=1
  let t_held = t_edge2 + 0.5e-9
  meas tran v_held find v(top) at=$&t_held
  let held[k] = v_held
  let arm_ps = k * 5
  echo "arm_ps = $&arm_ps held_v = $&v_held"
  destroy all
  let k = k + 1
end

* median from rank counts, then the largest deviation from it
let median = 0
let i = 0
while i < steps
  let below = mean(held lt held[i]) * steps
  let upto = mean(held le held[i]) * steps
  if below <= steps / 2 - 1
    if upto >= steps / 2
      let median = median + 0.5 * held[i]
      let i = steps
    end
  end
  let i = i + 1
end
let i = 0
while i < steps
  let below = mean(held lt held[i]) * steps
  let upto = mean(held le held[i]) * steps
  if below <= steps / 2
    if upto >= steps / 2 + 1
      let median = median + 0.5 * held[i]
      let i = steps
    end
  end
  let i = i + 1
end
let deviation = vecmax(abs(held - median))
let arm_sweep_error_lsb = deviation / 0.586e-3
echo "arm_sweep_median_v = $&median"
echo "arm_sweep_error_lsb = $&arm_sweep_error_lsb"
.endc
.end
