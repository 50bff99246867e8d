mirror_output: ramp current as IRAMP moves from 0 to 0.6 V, IBLIM into an NMOS diode

VDDA vdda 0 {vdd}
VPD pd 0 0
I1 ibias 0 {ibias}
VOUT iramp 0 0
XDIODE iblim iblim 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIRROR ibias iramp iblim pd vdda 0 ramp_mirror

.control
set num_threads=1
dc VOUT 0 0.65 0.05
let iramp = i(vout)
meas dc i_low find iramp at=0
meas dc i_high find iramp at=0.6
let iramp_ua = i_low * 1e6
let change_pct = 100 * (i_high - i_low) / i_low
echo "iramp_ua = $&iramp_ua"
echo "change_pct = $&change_pct"
.endc
.end
