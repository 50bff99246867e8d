weatherband wakeup, whole circuit on transistors, power-down release with a 1.0 GHz carrier
.include $ROOT/circuits/weatherband_analog.sp
.include $ROOT/circuits/weatherband.sp
.include $ROOT/benches/macro_bench.inc
.include $ROOT/benches/carrier.inc

* reset released at 20 ns with PD high, PD released at 200 ns
* the first frame then starts 350 ns later, at 550 ns, the next at 1050 ns
.param ibias_on={ibias}
Vrst_n rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
Vpd pd 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)

* the carrier is on before PD falls and stops as ARM falls in the first frame, then one burst
Bcarrier carrier 0 V = 0.2 * (sin(2 * pi * time / 1n) * gate(time, 150n, 627n) + burst(time, 1050n, 1n, 0))

.control
set num_threads=1
save v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
set frames = ( 550 1050 )
let tstop = 1385n
.endc
.include $ROOT/benches/frames.inc
.include $ROOT/benches/codes.inc
.end
