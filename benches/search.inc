* the search's circuit: mirror, edge core, the array, INN's copy and the comparator, with the
* controller's signals through kit buffers. Benches set the times below with alterparam.
.param knob=0 kick=0 knobc=20f per=2.4n np=5 clk=1 clk_td=47n
.param sq_start=4.2n rst_fall=1.5n arm_rise=4n b9_fall=1

* the runs that decide (the gain run, the trip search and decision's tests) start from this
* analysis with `run`, at reltol 1e-4 until 17.5 ns and at 1e-5 after it, since an option given while
* a run started by `run` is paused takes effect on resume. Their capture, 72 % of the time points of a
* run at 1e-5, is then the same in every one of them: the knob moves TOP only from 18 ns, and the
* search and the tests compare decisions on that one held state. At ss, 1.08 V, -40 C with passives
* bcs the first edge comes on the fourth rise of the burst and the second on the fifth, and at 1e-3
* the capture missed that second edge, so TOP ramped on (macro notes). The holds of
* benches/holds.inc run with `tran` at their own tolerance, since they read the held voltage itself.
.tran 200p 60n

VDDA vdda 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 10
I1 ibias 0 {ibias}
VPD pdsrc 0 0
XBPD pd pdsrc vdda 0 sg13g2_buf_2

* carrier with real edges. A burst of np periods that ends with the core holding after its
* second edge with M2 off, as in the search. With no edges M2 stays on and TOP leaks through M1's
* channel: at ff_hot it fell by more than 3.6 mV in 27 ns.
VSQ sqsrc 0 pulse(0 {vdd} {sq_start} 25p 25p {per/2-25p} {per} {np})
XSQ1 sqb sqsrc vdda 0 sg13g2_inv_1
XSQ2 sq sqb vdda 0 sg13g2_inv_1
VARM armsrc 0 pwl(0 0 {arm_rise} 0 {arm_rise+40p} {vdd})
XBARM arm armsrc vdda 0 sg13g2_buf_2

* reset until rst_fall, then INN's half array steps to VREF through the two delay cells of the
* controller's boundary, as in the macro. The reset switches open 1.3 ns after RST falls at
* ss_cold, so RST falls 2.5 ns before ARM and TOP's level after reset is read once both have
* settled. Bit 9 of the array stays set, its plate at VSSA, until b9_fall, as while bit 9 is
* decided.
VRST rstsrc 0 pwl(0 {vdd} {rst_fall} {vdd} {rst_fall+50p} 0)
XBRST rst rstsrc vdda 0 sg13g2_buf_2
XDSTEP1 step_d rst vdda 0 sg13g2_dlygate4sd3_1
XDSTEP2 step step_d vdda 0 sg13g2_dlygate4sd3_1
VB9 b9src 0 pwl(0 {vdd} {b9_fall} {vdd} {b9_fall+50p} 0)
XBB9 b9 b9src vdda 0 sg13g2_buf_2

* comparator clock through the controller's buffer, rising at clk_td and 27 ns later
VCLKC clkcsrc 0 pulse(0 {vdd*clk} {clk_td} 50p 50p 12.45n 27n)
XBCLKC clkc clkcsrc vdda 0 sg13g2_buf_2

XMIRROR ibias iramp iblim pd vdda 0 ramp_mirror
XCORE sq arm rst iramp top inn edge1 edge2 pd vdda 0 edge_core
XMLIM iblim iblim 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDAC top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vref vdda 0 cap_dac
XINNDAC inn step 0 0 0 0 0 0 0 0 0 vref vdda 0 cap_dac
XCOMP top inn clkc comp pd vdda 0 comparator
XBCOMP comp_out comp vdda 0 sg13g2_buf_2
* wire estimates as in weatherband_analog. Without the two on the mirror's outputs the 4 ns hold
* lay 0.4 to 0.5 mV above the whole circuit's.
Ctop top 0 8f
Cinn inn 0 8f
Ciramp iramp 0 5f
Ciblim iblim 0 5f

* TOP is set against INN by knob through knobc, after the hold at 18 ns, with no driver to settle.
* A test's first decision the other way comes from kick, taken back at 33.5 ns, so that the second
* decision meets the charge of the trip search. A step of TOP's bit 9 plate after the first decision
* instead moved INN through the comparator by 65 uV at ss_cold, more than the test.
VKNOB knobsrc 0 pwl(0 0 18n 0 18.05n {knob-kick} 33.5n {knob-kick} 33.55n {knob})
Cknob top knobsrc {knobc}
Cknobn inn 0 {knobc} $ the same load on INN
