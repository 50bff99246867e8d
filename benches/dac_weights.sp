dac_weights: bit weights as charge into a held TOP, and the reference current with every bit low

.option method=gear reltol=1e-4
* the weights are charges of 0.3 fC per LSB, far below the default charge and current tolerances.
.option reltol=1e-5 chgtol=1e-17 abstol=1e-14

* supplies and reference
Vdda vdda 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 10

* top-plate reset, open from 20 to 90 ns for the settling trial
* the gate is taken below VSSA while open, so the switch does not leak with TOP at -0.3 V.
* from 90 ns it holds TOP at VSSA, and the charge each bit sends through it gives the weights.
Vrst rst 0 pwl(0 {vdd} 20n {vdd} 20.1n -0.6 90n -0.6 90.1n {vdd})
XMreset top rst top_return 0 sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
Vreturn top_return 0 0

* bit 9 rejected while bit 8 is set, then every bit once with TOP held
Vb9 b9_in 0 pwl(0 0 30n 0 30.05n {vdd} 55n {vdd} 55.05n 0 100n 0 100.05n {vdd} 125n {vdd} 125.05n 0)
Vb8 b8_in 0 pwl(0 0 55n 0 55.05n {vdd} 80n {vdd} 80.05n 0 150n 0 150.05n {vdd} 175n {vdd} 175.05n 0)
Vb7 b7_in 0 pwl(0 0 200n 0 200.05n {vdd} 225n {vdd} 225.05n 0)
Vb6 b6_in 0 pwl(0 0 250n 0 250.05n {vdd} 275n {vdd} 275.05n 0)
Vb5 b5_in 0 pwl(0 0 300n 0 300.05n {vdd} 325n {vdd} 325.05n 0)
Vb4 b4_in 0 pwl(0 0 350n 0 350.05n {vdd} 375n {vdd} 375.05n 0)
Vb3 b3_in 0 pwl(0 0 400n 0 400.05n {vdd} 425n {vdd} 425.05n 0)
Vb2 b2_in 0 pwl(0 0 450n 0 450.05n {vdd} 475n {vdd} 475.05n 0)
Vb1 b1_in 0 pwl(0 0 500n 0 500.05n {vdd} 525n {vdd} 525.05n 0)
Vb0 b0_in 0 pwl(0 0 550n 0 550.05n {vdd} 575n {vdd} 575.05n 0)

* bit buffers as in the controller
Xbuf9 b9 b9_in vdda 0 sg13g2_buf_2
Xbuf8 b8 b8_in vdda 0 sg13g2_buf_2
Xbuf7 b7 b7_in vdda 0 sg13g2_buf_2
Xbuf6 b6 b6_in vdda 0 sg13g2_buf_2
Xbuf5 b5 b5_in vdda 0 sg13g2_buf_2
Xbuf4 b4 b4_in vdda 0 sg13g2_buf_2
Xbuf3 b3 b3_in vdda 0 sg13g2_buf_2
Xbuf2 b2 b2_in vdda 0 sg13g2_buf_2
Xbuf1 b1 b1_in vdda 0 sg13g2_buf_2
Xbuf0 b0 b0_in vdda 0 sg13g2_buf_2

Xdac top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vref vdda 0 cap_dac

* comparator on TOP, idle between decisions
Vclkc clkc 0 0
Vpd pd 0 0
Xcomp top inn clkc comp_out pd vdda 0 comparator
Cinn inn 0 0.5p

.control
set num_threads=1
save v(top) v(xdac.plate9) v(vref_source) i(vref) i(vreturn)
tran 20p 600n

meas tran plate9 find v(xdac.plate9) at=67.5n
meas tran source find v(vref_source) at=67.5n
let settle_error_mv = 1000 * abs(source - plate9)
* a plate that never settles reads as 525 ns
let plate9_near = v(xdac.plate9) - source + 60u + (time gt 580n)
meas tran settle_time when plate9_near = 0 rise = 1 from=55n
let settle_ns = 1e9 * (settle_time - 55n)

* charge per bit into the held top plate, parasitics of TOP take none
let itop = i(vreturn)
meas tran q9 integ itop from=100n to=124n
meas tran q8 integ itop from=150n to=174n
meas tran q7 integ itop from=200n to=224n
meas tran q6 integ itop from=250n to=274n
meas tran q5 integ itop from=300n to=324n
meas tran q4 integ itop from=350n to=374n
meas tran q3 integ itop from=400n to=424n
meas tran q2 integ itop from=450n to=474n
meas tran q1 integ itop from=500n to=524n
meas tran q0 integ itop from=550n to=574n
let total = q9 + q8 + q7 + q6 + q5 + q4 + q3 + q2 + q1 + q0

* weights against the measured full scale, so only the ratios count
let lsb = total / 1023
let weight9_lsb = q9 / lsb
let weight8_lsb = q8 / lsb
let weight7_lsb = q7 / lsb
let weight6_lsb = q6 / lsb
let weight5_lsb = q5 / lsb
let weight4_lsb = q4 / lsb
let weight3_lsb = q3 / lsb
let weight2_lsb = q2 / lsb
let weight1_lsb = q1 / lsb
let weight0_lsb = q0 / lsb
let lsb_fc = 1e15 * abs(lsb)

* reference current with every bit low
meas tran iref avg i(vref) from=580n to=599n
let vref_idle_na = -1e9 * iref

echo "settle_error_mv = $&settle_error_mv"
echo "settle_ns = $&settle_ns"
echo "weight9_lsb = $&weight9_lsb"
echo "weight8_lsb = $&weight8_lsb"
echo "weight7_lsb = $&weight7_lsb"
echo "weight6_lsb = $&weight6_lsb"
echo "weight5_lsb = $&weight5_lsb"
echo "weight4_lsb = $&weight4_lsb"
echo "weight3_lsb = $&weight3_lsb"
echo "weight2_lsb = $&weight2_lsb"
echo "weight1_lsb = $&weight1_lsb"
echo "weight0_lsb = $&weight0_lsb"
echo "lsb_fc = $&lsb_fc"
echo "vref_idle_na = $&vref_idle_na"
.endc

.end
