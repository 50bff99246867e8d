droop: held voltage over 400 ns after the second edge, and one trial with TOP at -0.3 V

.param per=0.5n tarm=1n armon=1 trial=0
.param tstop_carrier={tarm+7*per}

VDDA vdda 0 {vdd}
VREF vref 0 {vref}
I1 ibias 0 {ibias}
VPD pdsrc 0 0
XBPD pd pdsrc vdda 0 sg13g2_buf_2

* carrier burst, gated off a few periods after the second edge
VSQ sqsrc 0 pulse(0 {vdd} 0.2n 25p 25p {per/2-25p} {per})
VGATE gatesrc 0 pwl(0 {vdd} {tstop_carrier} {vdd} {tstop_carrier+40p} 0)
XSQ1 sqb sqsrc gatesrc vdda 0 sg13g2_nand2_1
XSQ2 sq sqb vdda 0 sg13g2_inv_1

* controller signals through kit buffers, ARM falls 30 ns after it rose
VARM armsrc 0 pwl(0 0 {tarm} 0 {tarm+40p} {vdd*armon} {tarm+30n} {vdd*armon} {tarm+30.04n} 0)
XBARM arm armsrc vdda 0 sg13g2_buf_2
VRST rstsrc 0 pwl(0 {vdd} 0.6n {vdd} 0.64n 0)
XBRST rst rstsrc vdda 0 sg13g2_buf_2

* bit 9 trial, plate 9 pulled to VSSA for 25 ns
VB9 b9src 0 pwl(0 0 20n 0 20.04n {vdd*trial} 45n {vdd*trial} 45.04n 0)
XBB9 b9 b9src vdda 0 sg13g2_buf_2

XMIRROR ibias iramp iblim pd vdda 0 ramp_mirror
XCORE sq arm rst iramp top edge1 edge2 pd vdda 0 edge_core
XBE1 edge1_out edge1 vdda 0 sg13g2_buf_2
XBE2 edge2_out edge2 vdda 0 sg13g2_buf_2
XMLIM iblim iblim 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDAC top b9 0 0 0 0 0 0 0 0 0 vref vdda 0 cap_dac
XCOMP top inn 0 comp pd vdda 0 comparator
XINN inn 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.control
set num_threads=1
save v(vdda) v(top) v(xcore.g2)
let droop_mv = 0
let loss_0 = 0
let loss_1 = 0

* holds after a 0.5 ns and a 4 ns period
foreach p 0.5e-9 4e-9
  alterparam per = $p
  alterparam armon = 1
  alterparam trial = 0
  reset
  let tstop = 1e-9 + 7 * $p + 402e-9
  tran 20p $&tstop
  let half = 0.5 * v(vdda)[0]
  meas tran t_edge2 when v(xcore.g2)=$&half rise=1
  let t_from = t_edge2 + 1e-9
  let t_to = t_edge2 + 400e-9
  meas tran v_start find v(top) at=$&t_from
  meas tran v_max max v(top) from=$&t_from to=$&t_to
  meas tran v_min min v(top) from=$&t_from to=$&t_to
  let change = 1e3 * max(abs(v_max - v_start), abs(v_min - v_start))
  let per_ns = $p * 1e9
  echo "period_ns = $&per_ns held_v = $&v_start droop_mv_this = $&change"
  if change > droop_mv
    let droop_mv = change
  end
  destroy all
end
echo "droop_mv = $&droop_mv"

* TOP reset to VSSA, then one bit 9 trial takes it to about -0.3 V
* the same interval without the trial is subtracted, so only the trial's loss remains
alterparam armon = 0
foreach k 0 1
  alterparam trial = $k
  reset
  tran 20p 100n
  meas tran v_before find v(top) at=18n
  meas tran v_trial find v(top) at=40n
  meas tran v_after find v(top) at=95n
  let loss_$k = 0.5e-12 * (v_before - v_after) * 1e18
  echo "trial = $k top_during_v = $&v_trial"
  destroy all
end
let neg_trial_charge_ac = loss_1 - loss_0
echo "neg_trial_charge_ac = $&neg_trial_charge_ac"
.endc
.end
