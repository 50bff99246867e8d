weatherband amplitude, whole circuit on transistors at 2.0 GHz from 100 to 600 mV peak
.include $ROOT/circuits/weatherband_analog.sp
.include $ROOT/circuits/weatherband.sp
.include $ROOT/benches/macro_bench.inc
.include $ROOT/benches/carrier.inc

* released at 20 ns, frames start at 350, 850 and 1350 ns
.param ibias_on={ibias}
Vrst_n rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
Vpd pd 0 0

* the bursts end as ARM falls. A carrier running through the hold and the search is judged in
* transfer's 4 ns frame, and the limiter swings rail to rail at every amplitude of the row.
* the source sees the 50 ohm termination of the limiter, so it is twice the peak at RFIN
Bcarrier carrier 0 V = 0.2 * burst(time, 350n, 0.5n, 0) + 0.6 * burst(time, 850n, 0.5n, 0)
+ + 1.2 * burst(time, 1350n, 0.5n, 0)

.control
set num_threads=1
save v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
set frames = ( 350 850 1350 )
let tstop = 1685n
.endc
.include $ROOT/benches/frames.inc
.include $ROOT/benches/codes.inc
.end
