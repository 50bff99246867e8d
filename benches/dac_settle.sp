dac_settle: a rejected bit 9 back at VREF while bit 8 is tried

.option method=gear reltol=1e-4

* supplies and reference
Vdda vdda 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 10

* top-plate reset, open from 20 ns
Vrst rst 0 pwl(0 {vdd} 20n {vdd} 20.1n -0.6)
XMreset top rst top_return 0 sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
Vreturn top_return 0 0

* bit 9 idles set and is rejected at 55 ns on the edge that sets bit 8
Vb9 b9_in 0 pwl(0 {vdd} 55n {vdd} 55.05n 0)
Vb8 b8_in 0 pwl(0 0 55n 0 55.05n {vdd} 80n {vdd} 80.05n 0)
Xbuf9 b9 b9_in vdda 0 sg13g2_buf_2
* bit 8 through the two delay cells of weatherband_analog
Xdly8 b8_delayed b8_in vdda 0 sg13g2_dlygate4sd3_1
Xbuf8 b8 b8_delayed vdda 0 sg13g2_dlygate4sd3_1

Xdac top b9 b8 0 0 0 0 0 0 0 0 vref vdda 0 cap_dac

* comparator on TOP, idle between decisions
Vclkc clkc 0 0
Vpd pd 0 0
Xcomp top inn clkc comp_out pd vdda 0 comparator
Cinn inn 0 0.5p

.control
set num_threads=1
save v(top) v(xdac.plate9) v(vref_source) i(vref) i(vreturn)
tran 20p 90n

meas tran plate9 find v(xdac.plate9) at=67.5n
meas tran source find v(vref_source) at=67.5n
let settle_error_mv = 1000 * abs(source - plate9)
* a plate that never settles reads as 34 ns
let plate9_near = v(xdac.plate9) - source + 60u + (time gt 89n)
meas tran settle_time when plate9_near = 0 rise = 1 from=55n
let settle_ns = 1e9 * (settle_time - 55n)

echo "settle_error_mv = $&settle_error_mv"
echo "settle_ns = $&settle_ns"
.endc

.end
