weatherband transfer, whole circuit on transistors at 0.5, 1, 2 and 4 ns
.include $ROOT/circuits/weatherband_analog.sp
.include $ROOT/circuits/weatherband.sp
.include $ROOT/benches/macro_bench.inc
.include $ROOT/benches/carrier.inc

* released at 20 ns, frames start at 350, 850, 1350 and 1850 ns
.param ibias_on={ibias} amp=0.2
Vrst_n rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
Vpd pd 0 0

* carrier phase against the frame steps by a quarter period, the 4 ns carrier runs through its search
Bcarrier carrier 0 V = {amp} * (burst(time, 350n, 0.5n, 0) + burst(time, 850n, 1n, 0.25)
+ + burst(time, 1350n, 2n, 0.5) + search_burst(time, 1850n, 4n, 0.75))

.control
set num_threads=1
save v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xmacro.xanalog.top) v(xmacro.xanalog.xcore.rsw) v(xmacro.xanalog.xinn_array.plate9) v(vdda)
set frames = ( 350 850 1350 1850 )
let tstop = 2185n
.endc
.include $ROOT/benches/frames.inc

.control
* lowest TOP over the searches
meas tran top_min min v(xmacro.xanalog.top) from=425n to=2185n
let min_top_mv = top_min * 1000
echo "min_top_mv = $&min_top_mv"

* INN's step against the opening of the reset switches, first frame
let half = 0.5 * v(vdda)[0]
meas tran t_open when v(xmacro.xanalog.xcore.rsw)=$&half fall=1 td=360n
meas tran t_step when v(xmacro.xanalog.xinn_array.plate9)=0.06 rise=1 td=360n
let step_after_reset_ps = (t_step - t_open) * 1e12
echo "step_after_reset_ps = $&step_after_reset_ps"
.endc
.include $ROOT/benches/codes.inc
.end
