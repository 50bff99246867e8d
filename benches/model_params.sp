model_params: held voltages at eight periods, bit 9's weight on TOP, INN's level and the bit weights as charge, for the real-number model

* the holds are read as in decision's code runs, at reltol 1e-4, which moved them by less than
* 0.1 mV (model notes). With KLU every run finds its operating point at once: the default solver
* needed source stepping in each run, a third of the CPU, and with the planted fault of the switch
* pair it found none. The shunt of 1e15 ohm on every node leaks 0.4 fA from TOP at 0.4 V.
.option method=trap reltol=1e-5 rshunt=1e15 klu
.include $ROOT/benches/search.inc

* TOP held at VSSA for the charge run through a 10 ohm probe, 1e15 ohm in the other runs
.param rhold=1e15
Rhold top top_hold {rhold}
Vhold top_hold 0 0

* bits 8 to 0 from 1 kohm sources with 50 ps edges, each set at its own time in the charge run.
* Kit buffers here cost a tenth of the devices of every hold, where the bits stay low.
.param set8=1 set7=1 set6=1 set5=1 set4=1 set3=1 set2=1 set1=1 set0=1
Vb8 b8src 0 pwl(0 0 {set8} 0 {set8+50p} {vdd})
Rb8 b8src b8 1k
Vb7 b7src 0 pwl(0 0 {set7} 0 {set7+50p} {vdd})
Rb7 b7src b7 1k
Vb6 b6src 0 pwl(0 0 {set6} 0 {set6+50p} {vdd})
Rb6 b6src b6 1k
Vb5 b5src 0 pwl(0 0 {set5} 0 {set5+50p} {vdd})
Rb5 b5src b5 1k
Vb4 b4src 0 pwl(0 0 {set4} 0 {set4+50p} {vdd})
Rb4 b4src b4 1k
Vb3 b3src 0 pwl(0 0 {set3} 0 {set3+50p} {vdd})
Rb3 b3src b3 1k
Vb2 b2src 0 pwl(0 0 {set2} 0 {set2+50p} {vdd})
Rb2 b2src b2 1k
Vb1 b1src 0 pwl(0 0 {set1} 0 {set1+50p} {vdd})
Rb1 b1src b1 1k
Vb0 b0src 0 pwl(0 0 {set0} 0 {set0+50p} {vdd})
Rb0 b0src b0 1k

.control
set num_threads=1
save v(top) v(inn) v(vdda) v(xcore.g2) i(vhold)
set periods = ( 0.5e-9 1e-9 1.5e-9 2e-9 2.5e-9 3e-9 3.5e-9 4e-9 )
set hold_reltol = 1e-4
.endc
.include $ROOT/benches/holds.inc

.control
let index = 0
foreach p $periods
  let period_ns = $p * 1e9
  let rise = rises[index]
  echo "period_ns_$&index = $&period_ns"
  echo "rise_v_$&index = $&rise"
  let index = index + 1
end
echo "top_start_v = $&top_start"
echo "w9_v = $&w9"
echo "inn_step_v = $&inn_step"

* charge of each bit into TOP, held at VSSA through the probe. The product's reset switch would
* hold it too slowly: at ss_cold its time constant on TOP is several ns, and the charge of one bit
* ran into the next window. The carrier and the comparator clock stay off, and the window from 10
* to 14 ns gives the probe's leakage. A rejected bit 9 returns to VREF in the first window, 12 ns
* for the pull-up's slow settling at ss_cold, then bits 8 to 0 are set one at a time, 6 ns apart
* (4 ns left 2 % of bit 4's charge to bit 3 at ss_cold).
alterparam rhold = 10
alterparam sq_start = 1
alterparam clk = 0
alterparam knobc = 1e-21
alterparam rst_fall = 1
alterparam arm_rise = 1
alterparam b9_fall = 14n
alterparam set8 = 26n
alterparam set7 = 32n
alterparam set6 = 38n
alterparam set5 = 44n
alterparam set4 = 50n
alterparam set3 = 56n
alterparam set2 = 62n
alterparam set1 = 68n
alterparam set0 = 74n
reset
option reltol=1e-4 chgtol=1e-17 abstol=1e-14
tran 20p 80n 0 200p
let probe_current = i(vhold)
meas tran leak avg probe_current from=10n to=14n
let t_from = 14e-9
let t_to = 26e-9
let index = 9
while index >= 0
  meas tran q integ probe_current from=$&t_from to=$&t_to
  let charge = 1e15 * abs(q - (t_to - t_from) * leak)
  echo "charge_$&index = $&charge"
  let t_from = t_to
  let t_to = t_from + 6e-9
  let index = index - 1
end
let leak_pa = 1e12 * leak
echo "probe_leak_pa = $&leak_pa"
.endc
.end
