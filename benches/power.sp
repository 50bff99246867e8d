weatherband power, whole circuit on transistors with a 2.0 GHz carrier at 2 MS/s
.include $ROOT/circuits/weatherband_analog.sp
.include $ROOT/circuits/weatherband.sp
.include $ROOT/benches/macro_bench.inc
.include $ROOT/benches/carrier.inc

* released at 20 ns, the frame from 350 to 850 ns is averaged with the carrier on throughout
.param ibias_on={ibias}
Vrst_n rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
Vpd pd 0 0
Bcarrier carrier 0 V = 0.2 * sin(2 * pi * time / 0.5n) * gate(time, 287.5n, 900n)

.control
set num_threads=1
save i(vdda) i(vddd) v(vdda) i(vref) i(ibias)

* trtol 7 in place of the XSPICE default of 1 takes 2.7 times fewer steps on the running carrier.
* It raised analog_mw by 0.4 %, far inside the row, and no held voltage is read here. A step limit
* of 200 ps instead of 50 ps moved analog_mw by 0.01 % in 16 % fewer steps (doc/notes/macro.md).
set xtrtol=7
tran 1n 850n 0 200p

meas tran idda avg i(vdda) from=350n to=850n
meas tran iddd avg i(vddd) from=350n to=850n
meas tran supply find v(vdda) at=100n
let analog_mw = -idda * supply * 1e3
let boundary_mw = -iddd * supply * 1e3
echo "analog_mw = $&analog_mw"
echo "boundary_mw = $&boundary_mw"
.endc
.end
