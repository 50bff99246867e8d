weatherband convert_2ghz, whole circuit on transistors, one 2.0 GHz frame, or of the period per
.include $ROOT/circuits/weatherband_analog.sp
.include $ROOT/circuits/weatherband.sp
.include $ROOT/benches/macro_bench.inc
.include $ROOT/benches/carrier.inc

* released at 20 ns, the frame starts at 350 ns
.param ibias_on={ibias} amp=0.2 per=0.5n
Vrst_n rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
Vpd pd 0 0
Bcarrier carrier 0 V = {amp} * burst(time, 350n, {per}, 0)

.control
set num_threads=1
save v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xmacro.xanalog.top) v(xmacro.xanalog.edge1_a) v(xmacro.xanalog.edge2_a)
set frames = ( 350 )
let tstop = 685n
.endc
.include $ROOT/benches/frames.inc

.control
* held voltage before the search and both detectors
meas tran top_held find v(xmacro.xanalog.top) at=424n
let top_held_mv = top_held * 1000
echo "top_held_mv = $&top_held_mv"
meas tran edge1_max max v(xmacro.xanalog.edge1_a) from=350n to=424n
meas tran edge2_max max v(xmacro.xanalog.edge2_a) from=350n to=424n
echo "edge1_max_v = $&edge1_max"
echo "edge2_max_v = $&edge2_max"
.endc
.include $ROOT/benches/codes.inc
.end
