weatherband amplitude_low, whole circuit on transistors at 2.0 GHz from 50 to 600 mV peak
.include $ROOT/circuits/weatherband_analog.sp
.include $ROOT/circuits/weatherband.sp
.include $ROOT/benches/macro_bench.inc

* released at 20 ns, frames start at 350 and 850 ns
.param ibias_on={ibias}
Vrst_n rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
Vpd pd 0 0

* the carrier stays on through the hold and the search
Bcarrier carrier 0 V = 0.05 * burst(time, 350n, 0.5n, 0) + 0.6 * burst(time, 850n, 0.5n, 0)

* the carrier sets thousands of steps per frame, and trapezoidal integration at the default
* tolerance took 2.5 times less CPU than gear at 1e-4 for a held voltage 0.13 mV apart
.option reltol=1e-3 method=trap

.control
set num_threads=1
save v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 1n 1185n 0 50p

linearize v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
