dac_settle: a rejected bit 9 back at VREF while bit 8 is tried, and a rejected bit 8 through its delay cells

.option method=gear reltol=1e-4
.include $ROOT/circuits/weatherband_analog.sp

* supplies and reference
Vdda vdda 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 10

* top-plate reset, open from 20 ns
Vrst rst 0 pwl(0 {vdd} 20n {vdd} 20.1n -0.6)
XMreset top rst top_return 0 sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
Vreturn top_return 0 0

* bit 9 idles set and is rejected at 55 ns on the edge that sets bit 8, bit 8 is rejected at 80 ns,
* both through the product's boundary buffers and bit 8's delay cells
Vb9 b9_in 0 pwl(0 {vdd} 55n {vdd} 55.05n 0)
Vb8 b8_in 0 pwl(0 0 55n 0 55.05n {vdd} 80n {vdd} 80.05n 0)
Xboundary 0 0 0 0 b9_in b8_in 0 0 0 0 0 0 0 0 comp_out edge1_out edge2_out
+ pd rst_a arm_a clkc step_a b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 comp 0 0 vdda 0 weatherband_boundary

Xdac top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vref vdda 0 cap_dac

* comparator on TOP, idle between decisions
Xcomp top inn clkc comp pd vdda 0 comparator
Cinn inn 0 0.5p

.control
set num_threads=1
save v(top) v(xdac.plate9) v(xdac.plate8) v(vref_source) i(vref) i(vreturn)
tran 20p 95n

meas tran plate9 find v(xdac.plate9) at=67.5n
meas tran source find v(vref_source) at=67.5n
meas tran plate8 find v(xdac.plate8) at=92.5n
let settle_error_mv = 1000 * abs(source - plate9)
let bit8_error_mv = 1000 * abs(source - plate8)
if bit8_error_mv > settle_error_mv
  let settle_error_mv = bit8_error_mv
end
* a plate that never settles reads as 39 ns
let plate9_near = v(xdac.plate9) - source + 60u + (time gt 94n)
meas tran settle_time when plate9_near = 0 rise = 1 from=55n
let settle_ns = 1e9 * (settle_time - 55n)

echo "settle_error_mv = $&settle_error_mv"
echo "settle_ns = $&settle_ns"
echo "bit8_error_mv = $&bit8_error_mv"
.endc

.end
