trial_dip: charge that TOP loses while a rejected bit 9 returns and bit 8 is tried on one edge

* abstol of 1e-12 A, because 1e-15 stopped the tt run with a time step too small on VDDD's current
* at the bit 8 edge
.option method=gear reltol=1e-6 chgtol=1e-18 abstol=1e-12 vntol=1e-8

* every run starts from this analysis with `run`, so that an option given while it is paused takes
* effect on resume. The start from zero settles at reltol 1e-3, chgtol 1e-14 and vntol 1e-6 until
* 38 ns, 2 ns before bit 9 returns, and the edges run at the tolerances above. The settling is the
* same in all three runs, whose differences give the charge. At 85 C and tt it read 0.052 aC either
* way, in 134 instead of 498 CPU seconds (macro notes).
.tran 20p 60n 0 100p uic
.param bit8_delay=0
.include $ROOT/circuits/weatherband_analog.sp

* supplies, reference and bench current
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 10
I1 ibias 0 {ibias}

* no carrier, so the hold stays empty at VSSA
Rsource rfin 0 50

* controller outputs with the 60 ps edges of the macro's bridges, into the product's own buffers,
* delay cells and INN step. The frame resets until 10 ns, then bit 9 returns at 40 ns on the edge
* that sets bit 8, or bit 8 comes bit8_delay later.
Vpd pda 0 0
Varm arm 0 0
Vclkc clkc 0 0
Vrst rst 0 pwl(0 {vdd} 10n {vdd} 10.06n 0)
Vb9 b9 0 pwl(0 {vdd} 40n {vdd} 40.06n 0)
Vb8 b8 0 pwl(0 0 {40n+bit8_delay} 0 {40.06n+bit8_delay} {vdd})

Xanalog rfin ibias vref pda rst arm clkc b9 b8 0 0 0 0 0 0 0 0
+ comp edge1 edge2 vdda 0 vddd 0 weatherband_analog

.control
set num_threads=1
save v(xanalog.top) v(vdda)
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
  * the top level has no operating point at these tolerances at tt and ss_cold (gmin and source
  * stepping fail), so the run starts from zero with RST high, which defines every latch. Steps
  * may grow to 100 ps between the edges: at tt that took 18 % fewer steps than the 20 ps of tstep
  * and gave the same charge (macro notes).
  option reltol=1e-3 chgtol=1e-14 vntol=1e-6
  stop when time > 38n
  run
  delete all
  option reltol=1e-6 chgtol=1e-18 vntol=1e-8
  resume
  meas tran top_low min v(xanalog.top) from=39n to=60n
  meas tran top_end find v(xanalog.top) at=59n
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
