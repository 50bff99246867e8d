comparator: offset, decision time and kickback of the StrongARM comparator

.option method=gear reltol=1e-4

Vdda vdda 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 10

* clock through the controller's buffer, rising at 10 ns and every 25 ns after
Vclk clk_in 0 pulse(0 {vdd} 9.95n 50p 50p 12.45n 25n)
Xbufclk clkc clk_in vdda 0 sg13g2_buf_2

* power-down through a buffer, asserted at the end of the kickback run
Vpd pd_in 0 pwl(0 0 300n 0 300.05n {vdd})
Xbufpd pd pd_in vdda 0 sg13g2_buf_2

* offset and decision runs: input pair from sources through 1 kohm into 0.5 pF
* vpre holds the first decision 10 mV to one side, so the second one must flip OUT.
Vcm cm 0 0
Vdiff inp_d cm 0
Vpre inp_s inp_d pulse(-10m 0 22n 50p 50p 1u 2u)
Rinp inp_s inp 1k
Cinp inp 0 0.5p
Rinn cm inn 1k
Cinn inn 0 0.5p
Xcomp inp inn clkc out pd vdda 0 comparator
Xload out_buf out vdda 0 sg13g2_buf_2

* kickback run: comparator on the DAC top plate, INN on its dummy load
Vrst rst 0 pwl(0 {vdd} 5n {vdd} 5.1n -0.6)
XMreset top rst 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMresetdummy inn_k rst 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCdummy0 inn_k 0 cap_cmim w=3.17u l=3.17u
XCdummy1 inn_k 0 cap_cmim w=3.17u l=3.17u
XCdummy2 inn_k 0 cap_cmim w=3.17u l=3.17u
XCdummy3 inn_k 0 cap_cmim w=3.17u l=3.17u
XCdummy4 inn_k 0 cap_cmim w=3.17u l=3.17u
XCdummy5 inn_k 0 cap_cmim w=3.17u l=3.17u
XCdummy6 inn_k 0 cap_cmim w=3.17u l=3.17u
XCdummy7 inn_k 0 cap_cmim w=3.17u l=3.17u
XCdummy8 inn_k 0 cap_cmim w=3.17u l=3.17u
XCdummy9 inn_k 0 cap_cmim w=3.17u l=3.17u
XCdummy10 inn_k 0 cap_cmim w=3.17u l=3.17u
XCdummy11 inn_k 0 cap_cmim w=3.17u l=3.17u
XCdummy12 inn_k 0 cap_cmim w=3.17u l=3.17u
XCdummy13 inn_k 0 cap_cmim w=3.17u l=3.17u
XCdummy14 inn_k 0 cap_cmim w=3.17u l=3.17u
XCdummy15 inn_k 0 cap_cmim w=3.17u l=3.17u
XCdummy16 inn_k 0 cap_cmim w=3.17u l=3.17u
XCdummy17 inn_k 0 cap_cmim w=3.17u l=3.17u
XCdummy18 inn_k 0 cap_cmim w=3.17u l=3.17u
XCdummy19 inn_k 0 cap_cmim w=3.17u l=3.17u
XCdummy20 inn_k 0 cap_cmim w=3.17u l=3.17u
XCdummy21 inn_k 0 cap_cmim w=3.17u l=3.17u
XCdummy22 inn_k 0 cap_cmim w=3.17u l=3.17u
XCdummy23 inn_k 0 cap_cmim w=3.17u l=3.17u
XCdummy24 inn_k 0 cap_cmim w=3.17u l=3.17u
XCdummy25 inn_k 0 cap_cmim w=3.17u l=3.17u
XCdummy26 inn_k 0 cap_cmim w=3.17u l=3.17u
XCdummy27 inn_k 0 cap_cmim w=3.17u l=3.17u
XCdummy28 inn_k 0 cap_cmim w=3.17u l=3.17u
XCdummy29 inn_k 0 cap_cmim w=3.17u l=3.17u
XCdummy30 inn_k 0 cap_cmim w=3.17u l=3.17u
XCdummy31 inn_k 0 cap_cmim w=3.17u l=3.17u
Xdac top 0 0 0 0 0 0 0 0 0 0 vref vdda 0 cap_dac
Vddk vddk 0 {vdd}
Xcompk top inn_k clkc out_k pd vddk 0 comparator
Xloadk out_k_buf out_k vdda 0 sg13g2_buf_2

.control
set num_threads=1
save v(out) v(clkc) v(top) v(out_k) v(vdda) i(vddk)
tran 20p 2n
meas tran supply find v(vdda) at=1n
let halfv = supply / 2
set half = $&halfv

* loop state is kept in variables, because every tran starts a new plot.
foreach cmv -0.3 0 0.6
  alter vcm dc = $cmv
  alter @vpre[pulse] = [ -10m 0 22n 50p 50p 1u 2u ]

* bisect the trip point to 8 uV
  set lo = -0.032
  set hi = 0.032
  foreach step 1 2 3 4 5 6 7 8 9 10 11 12 13
    let midv = ($lo + $hi) / 2
    set mid = $&midv
    alter vdiff dc = $mid
    tran 20p 48n
    meas tran vout find v(out) at=47n
    if vout > $half
      set hi = $mid
    else
      set lo = $mid
    end
  end
  let trip = ($lo + $hi) / 2
  let offset_mv = 1000 * trip
  set offset = $&offset_mv
  set tripv = $&trip

* decision time for 0.06 mV beyond the trip point, both ways
* a decision still missing 12 ns after the clock edge is read as that time, so the run goes on.
  let vtest = $tripv + 60u
  set test = $&vtest
  alter vdiff dc = $test
  tran 20p 48n
  let outrise = v(out) * (time gt 35.5n) + 2 * $half * (time gt 47n)
  meas tran trise when outrise = $half rise = 1
  meas tran tclk when v(clkc) = $half rise = 2
  let upv = 1e9 * (trise - tclk)
  set up = $&upv
  let vtest = $tripv - 60u
  set test = $&vtest
  alter vdiff dc = $test
  alter @vpre[pulse] = [ 10m 0 22n 50p 50p 1u 2u ]
  tran 20p 48n
  let outfall = v(out) * (time lt 47n) + 2 * $half * (time lt 35.5n)
  meas tran tfall when outfall = $half fall = 1
  meas tran tclk when v(clkc) = $half rise = 2
  let downv = 1e9 * (tfall - tclk)
  let decision_ns = max($up, downv)
  echo "cm_v = $cmv"
  echo "offset_mv = $offset"
  echo "decision_ns = $&decision_ns"
end

* kickback with TOP held near 0 V, idle samples after the first and the eleventh decision
alter vcm dc = 0
alter vdiff dc = 0
tran 20p 382n
meas tran top_start find v(top) at=9n
meas tran top_first find v(top) at=34n
meas tran top_last find v(top) at=284n
let kickback_uv = 1e6 * abs(top_last - top_first) / 10
let first_step_uv = 1e6 * (top_first - top_start)

* power-down current of the comparator alone, one clock period 55 ns after PD, clock still running
meas tran ipd avg i(vddk) from=355n to=380n
meas tran out_pd find v(out_k) at=380n
let idd_pd_na = -1e9 * ipd
echo "kickback_uv = $&kickback_uv"
echo "first_step_uv = $&first_step_uv"
echo "idd_pd_na = $&idd_pd_na"
echo "out_pd_v = $&out_pd"
.endc

.end
