weatherband powerdown, analog supply current with PD high and the bench current off
.include $ROOT/circuits/weatherband_analog.sp
.include $ROOT/circuits/weatherband.sp
.include $ROOT/benches/macro_bench.inc

* PD high from the start, bench current off, no carrier
.param ibias_on=0
Vrst_n rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
Vpd pd 0 {vdd}
Bcarrier carrier 0 V = 0

.control
set num_threads=1
save i(vdda) i(vddd)
* the operating point of the extracted edge core does not converge at ss_cold with PD high, so
* the run starts from zero and settles over the first microsecond
tran 1n 2000n 0 1n uic

* average over the last microsecond, after the nodes have settled
meas tran idda avg i(vdda) from=1000n to=2000n
meas tran iddd avg i(vddd) from=1000n to=2000n
let idd_ua = -idda * 1e6
let logic_boundary_ua = -iddd * 1e6
echo "idd_ua = $&idd_ua"
echo "logic_boundary_ua = $&logic_boundary_ua"
.endc
.end
