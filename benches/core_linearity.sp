core_linearity: held voltage against period, two ARM phases each

.param per=1n phase=0
.param tarm={1n+phase*per}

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

* limiter bias stand-in
XMLIM iblim iblim 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* array and comparator on top, every bit low
XDAC top 0 0 0 0 0 0 0 0 0 0 vref vdda 0 cap_dac
XCOMP top inn 0 comp pd vdda 0 comparator

.control
set num_threads=1
save v(vdda) v(top) v(edge2)
shell rm -f held.txt

* two ARM phases a period. At ss_cold the held voltage at phase 0 lay 0.1 to 0.24 mV below the
* other three at every period, and 0 and 0.25 gave 0.313 mV against 0.359 mV for all four. The
* phase of ARM against the carrier is swept in 5 ps steps over a 2.0 GHz period by arm_sweep,
* outside CI.
foreach p 0.5e-9 1.0e-9 1.5e-9 2.0e-9 2.5e-9 3.0e-9 3.5e-9 4.0e-9
  foreach f 0 0.25
    alterparam per = $p
    alterparam phase = $f
    reset
    * the run pauses when EDGE2 rises and ends 1 ns later, after the hold is read, instead of
    * running on to tstop: about a third fewer steps, the same held voltages (macro notes).
    * 0.6 V lies inside EDGE2's swing at every corner.
    let tstop = 1e-9 + $f * $p + 6 * $p + 1.5e-9
    stop when v(edge2) > 0.6
    tran 10p $&tstop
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
    meas tran t_edge2 when v(edge2)=$&half rise=1
    let t_held = t_edge2 + 0.5e-9
    meas tran held find v(top) at=$&t_held
    let per_ns = $p * 1e9
    echo "$&per_ns $&held" >> held.txt
    echo "period_ns = $&per_ns phase = $f held_v = $&held"
    destroy all
  end
end
.endc
.end
