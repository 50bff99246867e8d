droop: held voltage over 400 ns after the second edge

.param per=0.5n tarm=1n
.param tstop_carrier={tarm+7*per}
* pulses until just past the gate's fall. Every corner of a pulse source is a breakpoint, so a source
* running on behind the closed gate held the 0.5 ns run to 15 ps steps through the whole hold.
.param np={floor((tstop_carrier-0.2n)/per)+2}

VDDA vdda 0 {vdd}
VREF vref 0 {vref}
I1 ibias 0 {ibias}
VPD pdsrc 0 0
XBPD pd pdsrc vdda 0 sg13g2_buf_2

* carrier burst, gated off a few periods after the second edge
VSQ sqsrc 0 pulse(0 {vdd} 0.2n 25p 25p {per/2-25p} {per} {np})
VGATE gatesrc 0 pwl(0 {vdd} {tstop_carrier} {vdd} {tstop_carrier+40p} 0)
XSQ1 sqb sqsrc gatesrc vdda 0 sg13g2_nand2_1
XSQ2 sq sqb vdda 0 sg13g2_inv_1

* controller signals through kit buffers, ARM falls 30 ns after it rose
VARM armsrc 0 pwl(0 0 {tarm} 0 {tarm+40p} {vdd} {tarm+30n} {vdd} {tarm+30.04n} 0)
XBARM arm armsrc vdda 0 sg13g2_buf_2
VRST rstsrc 0 pwl(0 {vdd} 0.6n {vdd} 0.64n 0)
XBRST rst rstsrc vdda 0 sg13g2_buf_2

* bit 9 idles set through the ramp and the hold, its plate at VSSA
VB9 b9src 0 {vdd}
XBB9 b9 b9src vdda 0 sg13g2_buf_2

XMIRROR ibias iramp iblim pd vdda 0 ramp_mirror
XCORE sq arm rst iramp top inn edge1 edge2 pd vdda 0 edge_core
XBE1 edge1_out edge1 vdda 0 sg13g2_buf_2
XBE2 edge2_out edge2 vdda 0 sg13g2_buf_2
XMLIM iblim iblim 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDAC top b9 0 0 0 0 0 0 0 0 0 vref vdda 0 cap_dac
XCOMP top inn 0 comp pd vdda 0 comparator

.control
set num_threads=1
save v(vdda) v(top) v(xcore.g2)
let droop_mv = 0

* holds after a 0.5 ns and a 4 ns period
foreach p 0.5e-9 4e-9
  alterparam per = $p
  reset
  let tstop = 1e-9 + 7 * $p + 402e-9
  * the hold is quiet, so steps may grow to 200 ps there. Against a 20 ps limit droop_mv at
  * ff_hot moved by 0.03 uV and the run took half the CPU.
  tran 20p $&tstop 0 200p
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

.endc
.end
