trial_dip: charge that TOP loses while a rejected bit 9 returns and bit 8 is tried on one edge

.option method=gear reltol=1e-6 chgtol=1e-18 abstol=1e-15 vntol=1e-8
.param bit8_delay=0

VDDA vdda 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 10
I1 ibias 0 {ibias}
VPD pdsrc 0 0
XBPD pd pdsrc vdda 0 sg13g2_buf_2

* no carrier, so the hold stays empty at VSSA
VSQ sqsrc 0 {vdd}
XSQ sq sqsrc vdda 0 sg13g2_inv_1
VARM armsrc 0 0
XBARM arm armsrc vdda 0 sg13g2_buf_2

* frame reset, then bit 9 returns at 40 ns while bit 8 is set through its delay cells as in
* weatherband_analog, or bit8_delay later
VRST rstsrc 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
XBRST rst rstsrc vdda 0 sg13g2_buf_2
VB9 b9src 0 pwl(0 {vdd} 40n {vdd} 40.05n 0)
VB8 b8src 0 pwl(0 0 {40n+bit8_delay} 0 {40.05n+bit8_delay} {vdd})
XBB9 b9 b9src vdda 0 sg13g2_buf_2
XBB8 b8d b8src vdda 0 sg13g2_dlygate4sd3_1
XDB8 b8 b8d vdda 0 sg13g2_dlygate4sd3_1

* the array, its copy on INN and the comparator as in weatherband_analog
XMIRROR ibias iramp iblim pd vdda 0 ramp_mirror
XCORE sq arm rst iramp top inn edge1 edge2 pd vdda 0 edge_core
XMLIM iblim iblim 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDAC top b9 b8 0 0 0 0 0 0 0 0 vref vdda 0 cap_dac
XINNDAC inn step 0 0 0 0 0 0 0 0 0 vref vdda 0 cap_dac
XSTEP stepd rst vdda 0 sg13g2_dlygate4sd3_1
XSTEPB step stepd vdda 0 sg13g2_dlygate4sd3_1
XCOMP top inn 0 comp pd vdda 0 comparator
* wire estimates as in weatherband_analog
Ctop top 0 8f
Cinn inn 0 8f

.control
set num_threads=1
save v(top) v(vdda)
let top_dip = 0
let top_late = 0
let top_later = 0
let dip_low = 0

* TOP is read once both plates have settled. Two runs where bit 8 waits a little longer, so TOP
* never dips, are extrapolated back to the real edge, which cancels the extra hold leakage while
* TOP waits near VREF/2. The array is about 0.52 pF.
foreach delay 0 0.5e-9 1e-9
  alterparam bit8_delay = $delay
  reset
  tran 20p 60n
  meas tran top_low min v(top) from=39n to=60n
  meas tran top_end find v(top) at=59n
  if $delay = 0
    let top_dip = top_end
    let dip_low = top_low
  end
  if $delay = 0.5e-9
    let top_late = top_end
  end
  if $delay = 1e-9
    let top_later = top_end
  end
  destroy all
end
let top_ref = 2 * top_late - top_later
let neg_trial_charge_ac = 0.52e-12 * (top_ref - top_dip) * 1e18
let top_low_mv = 1000 * dip_low
let top_settled_mv = 1000 * top_dip
echo "top_low_mv = $&top_low_mv"
echo "top_settled_mv = $&top_settled_mv"
echo "neg_trial_charge_ac = $&neg_trial_charge_ac"
.endc
.end
