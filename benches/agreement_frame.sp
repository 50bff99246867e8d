agreement_frame: one 1.0 GHz frame of the whole circuit on transistors, for the model's agreement
.include $ROOT/circuits/weatherband_analog.sp
.include $ROOT/circuits/weatherband.sp
.include $ROOT/benches/macro_bench.inc
.include $ROOT/benches/carrier.inc

* released at 20 ns, the frame starts at 350 ns and its code is out from 675 ns
.param ibias_on={ibias}
Vrst_n rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
Vpd pd 0 0
Bcarrier carrier 0 V = 0.2 * burst(time, 350n, 1n, 0.25)

.control
set num_threads=1
save v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
set frames = ( 350 )
let tstop = 685n
.endc
.include $ROOT/benches/frames.inc
.include $ROOT/benches/codes.inc
.end
