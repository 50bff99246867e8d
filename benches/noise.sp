noise: code noise estimated from .noise at frozen operating points, since ngspice has no periodic noise analysis

* TOP at mid-ramp of a 4 ns period, p1 and p2 of the frozen comparator about halfway to the latch
.param vtop_ramp=0.24 vint=0.2

* supplies and bias
VDDA vdda 0 {vdd}
VREF vref 0 dc {vref} ac 0
I1 ibias 0 dc {ibias} ac 1
VPD pdsrc 0 0
XBPD pd pdsrc vdda 0 sg13g2_buf_2

* controller signals through kit buffers, reset released, ARM high
VARM armsrc 0 {vdd}
XBARM arm armsrc vdda 0 sg13g2_buf_2
VRST rstsrc 0 0
XBRST rst rstsrc vdda 0 sg13g2_buf_2
* decision clock, one rising edge at 2 ns for the integration time
VCLK clksrc 0 pulse(0 {vdd} 2n 50p 50p 10n 25n)
XBCLK clkc clksrc vdda 0 sg13g2_buf_2

* limiter with no carrier, from a 50 ohm source
VRF rfsrc 0 0
RRF rfsrc rfin 50
XLIM rfin sq iblim pd vdda 0 limiter

* ramp path, array and comparator
XMIRROR ibias iramp iblim pd vdda 0 ramp_mirror
XCORE sq arm rst iramp top_core inn edge1 edge2 pd vdda 0 edge_core
XBE1 edge1_out edge1 vdda 0 sg13g2_buf_2
XBE2 edge2_out edge2 vdda 0 sg13g2_buf_2
XDAC top 0 0 0 0 0 0 0 0 0 0 vref vdda 0 cap_dac
XCOMP top inn clkc comp pd vdda 0 comparator
XBCOMP comp_out comp vdda 0 sg13g2_buf_2

* comparator reference input on the core's copy of TOP's load, as in weatherband_analog, bit 9's
* plate of the copy at VREF
XINNDAC inn 0 0 0 0 0 0 0 0 0 0 vref vdda 0 cap_dac

* wire estimates as in weatherband_analog
Ctop top 0 8f
Cinn inn 0 8f
Csq sq 0 5f
Ciramp iramp 0 5f
Ciblim iblim 0 5f

* TOP and INN held for the linearised operating points
* the ramp current is read at the core's own TOP pin, so the noise that the DAC
* drivers send into the held node is not counted as ramp noise.
VTOP top 0 dc {vtop_ramp} ac 0
VINN inn 0 dc 0 ac 0
VSENSE top_core top 0
HRAMP ramp_i 0 VSENSE 1

* ramp state with the first detector fired and the second not yet, so M1 and M2 conduct
* a nodeset does not survive gmin stepping here, so both detector nodes are held
* at the levels that they latch to, and their currents are checked to stay near zero.
VX1 xcore.xdt1.x 0 0
VX2 xcore.xdt2.x 0 {vdd}

* second comparator frozen in its integration phase, clock high, p1 and p2 held at vint,
* outa and outb at VSSA and ready high. the difference of the currents into p1 and p2
* is the integrated signal, so .noise refers the pair to INP through its gm.
* inner nets are reached by their flattened names.
VCLKN clknsrc 0 {vdd}
XBCLKN clkn clknsrc vdda 0 sg13g2_buf_2
VINPN inpn 0 dc 0 ac 1
VINNN innn 0 0
XCOMPN inpn innn clkn compn pd vdda 0 comparator
XBCOMPN compn_out compn vdda 0 sg13g2_buf_2
VP1 xcompn.p1 0 {vint}
VP2 xcompn.p2 0 {vint}
VOA xcompn.outa 0 0
VOB xcompn.outb 0 0
HP1 cmp_a 0 VP1 1
HP2 cmp_i cmp_a VP2 -1
VRDY xcompn.ready 0 {vdd}

* known answer for the weighting, short-circuit noise of one rppd (4kT/R)
VCHK chk 0 dc 10m ac 1
XRCHK chk 0 0 rppd w=0.5u l=40u b=0
HCHK chk_i 0 VCHK 1

* corner temperature for kT
BTEMP temp_c 0 V=temper

.control
set num_threads=1
option noinit
let ppd = 50
set tramp = 4e-9

* weight of an integration over tint, and its mean over a period above 2/tint, where the
* log-spaced points cannot follow the sinc ripple
define weight(f, tint) (sin(pi * f * tint) / (pi * f)) * (sin(pi * f * tint) / (pi * f)) * (f lt (2 / tint)) + 0.5 / ((pi * f) * (pi * f)) * (1 - (f lt (2 / tint)))
* trapezoidal integral of g df over points spaced evenly in log f, with g already times f
define logsum(g) (mean(g) * length(g) - 0.5 * (g[0] + g[length(g) - 1])) * ln(10) / ppd

* ramp state
op
let iramp_ua = 1e6 * i(vsense)
let idle_v = v(xcompn.idle)
let hold_ua = 1e6 * (abs(i(vx1)) + abs(i(vx2)) + abs(i(vrdy)))
let ip1_ua = 1e6 * i(vp1)
let ip2_ua = 1e6 * i(vp2)
let kt = 1.380649e-23 * (v(temp_c) + 273.15)
let r_chk = 10m / abs(i(vchk))
set vdd_v = "$&v(vdda)"
set vref_v = "$&v(vref)"
set kt = "$&kt"
set r_chk = "$&r_chk"
echo "ramp state: $&iramp_ua uA into TOP, latch holds $&hold_ua uA"
echo "frozen comparator: idle at $&idle_v V, $&ip1_ua and $&ip2_ua uA into p1 and p2"
if hold_ua > 0.1
  echo "a held latch node disagrees with its cell"
  quit 1
end
if iramp_ua < 40
  echo "the switch pair is not conducting in the ramp state"
  quit 1
end
if idle_v > 0.1
  echo "the frozen comparator is not in its integration phase"
  quit 1
end
if ip1_ua < 10
  echo "no tail current into p1 of the frozen comparator"
  quit 1
end

* ramp current noise, weighted by an integration over tramp
* flicker noise is counted from 1 kHz, the inverse of a record of about 2000 codes,
* because the noise of a record is taken about its own mean.
destroy all
noise v(ramp_i) I1 dec $&ppd 1k 100g
strcmp flag "$curplot" const
if $flag = 0
  echo "noise analysis of the ramp current failed"
  quit 1
end
setplot previous
let s = onoise_spectrum * onoise_spectrum
let q_var = logsum(s * weight(frequency, $tramp) * frequency)
set q_ramp_var = "$&q_var"
let s_1k = s[0]
let s_1meg = s[3 * ppd]
let s_100meg = s[5 * ppd]
echo "ramp current density $&s_1k at 1 kHz, $&s_1meg at 1 MHz, $&s_100meg A^2/Hz at 100 MHz"

* known answer of the same weighting: 4kT/R of the check rppd over tramp gives 2kT tramp/R
destroy all
noise v(chk_i) VCHK dec $&ppd 1k 100g
strcmp flag "$curplot" const
if $flag = 0
  echo "noise analysis of the check resistor failed"
  quit 1
end
setplot previous
let s = onoise_spectrum * onoise_spectrum
let q_var = logsum(s * weight(frequency, $tramp) * frequency)
let check_ratio = q_var / (2 * $kt * $tramp / $r_chk)
echo "check_ratio = $&check_ratio"
if abs(check_ratio - 1) > 0.05
  echo "the weighted integral misses the known answer of the check resistor"
  quit 1
end

* reset state, TOP and INN at VSSA
alter vrst dc = $vdd_v
alter vx1 dc = $vdd_v
alter vtop dc = 0
destroy all
op
let iramp_ua = 1e6 * i(vsense)
let hold_ua = 1e6 * (abs(i(vx1)) + abs(i(vx2)) + abs(i(vrdy)))
let rst_v = v(rst)
echo "reset state: RST at $&rst_v V, $&iramp_ua uA into TOP, latch holds $&hold_ua uA"
if rst_v < 0.9 * $vdd_v
  echo "RST is not asserted in the reset state"
  quit 1
end
if hold_ua > 0.1
  echo "a held latch node disagrees with its cell in reset"
  quit 1
end
if abs(iramp_ua) > 1
  echo "the ramp current still reaches TOP in reset"
  quit 1
end

* capacitance of TOP and of INN, and the charge per volt of VREF that all bits low send to TOP.
* The bench current's AC drive is taken off first, because with the drawn core it reaches TOP
* through the wire of IRAMP and read as a negative capacitance.
alter i1 acmag = 0
set c_top = 0
set c_inn = 0
set c_dac = 0
alter vtop acmag = 1
destroy all
ac lin 1 1meg 1meg
strcmp flag "$curplot" const
if $flag = 0
  echo "ac analysis of TOP failed"
  quit 1
end
let c_top = -imag(i(vtop)) / (2 * pi * 1meg)
set c_top = "$&c_top"
alter vtop acmag = 0
alter vinn acmag = 1
destroy all
ac lin 1 1meg 1meg
strcmp flag "$curplot" const
if $flag = 0
  echo "ac analysis of INN failed"
  quit 1
end
let c_inn = -imag(i(vinn)) / (2 * pi * 1meg)
set c_inn = "$&c_inn"
alter vinn acmag = 0
alter vref acmag = 1
destroy all
ac lin 1 1meg 1meg
strcmp flag "$curplot" const
if $flag = 0
  echo "ac analysis of VREF failed"
  quit 1
end
let c_dac = imag(i(vtop)) / (2 * pi * 1meg)
set c_dac = "$&c_dac"
alter vref acmag = 0
echo "capacitance of TOP $c_top F and of INN $c_inn F, DAC charge $c_dac C/V"
if $c_top < 0.3e-12
  echo "no capacitance found on TOP"
  quit 1
end
if $c_inn < 0.3e-12
  echo "no capacitance found on INN"
  quit 1
end
if $c_dac < 0.3e-12
  echo "no DAC charge reached TOP"
  quit 1
end

* INN's level in the search, bit 9's weight of 512 LSB on the capacitance of INN. Both
* comparators decide there, with TOP on INN.
let inn_level = $vref_v * $c_dac * 512 / 1023 / $c_inn
set inn_level = "$&inn_level"
let inn_mv = 1000 * inn_level
set inn_mv = "$&inn_mv"
if inn_level < 0.1 | inn_level > 0.45
  echo "INN's level lies outside the search's range"
  quit 1
end
alter vtop dc = $inn_level
alter vinn dc = $inn_level
alter vinpn dc = $inn_level
alter vinnn dc = $inn_level

* integration time of the comparator with both inputs at INN's level, from the tail
* node passing 0.3 V to p1 passing 0.45 V, where the latch takes over
destroy all
tran 10p 8n
strcmp flag "$curplot" const
if $flag = 0
  echo "transient of the comparator failed"
  quit 1
end
let t_tail = -1
let t_p1 = -1
meas tran t_tail when v(xcomp.tail)=0.3 rise=1
meas tran t_p1 when v(xcomp.p1)=0.45 rise=1
if t_tail < 2n
  echo "tail node of the comparator not found rising after the clock edge"
  quit 1
end
if t_p1 < t_tail
  echo "p1 of the comparator not found rising after the tail"
  quit 1
end
let t_comp = t_p1 - t_tail
set t_comp = "$&t_comp"

* comparator noise at INP, averaged over the integration time
destroy all
noise v(cmp_i) VINPN dec $&ppd 1k 100g
strcmp flag "$curplot" const
if $flag = 0
  echo "noise analysis of the comparator failed"
  quit 1
end
setplot previous
let s = inoise_spectrum * inoise_spectrum
let v_var = logsum(s * weight(frequency, $t_comp) * frequency) / ($t_comp * $t_comp)
set v_comp_var = "$&v_var"

* parts in LSB of the code
* one LSB is VREF times 1/1023 of the charge per volt that all bits send to TOP,
* and a voltage on TOP or INN counts as that voltage times c_top on TOP
let q_lsb = $vref_v * $c_dac / 1023
let lsb_top_mv = 1e3 * q_lsb / $c_top
let ramp_noise_lsb = sqrt($q_ramp_var) / q_lsb
let comparator_noise_uv = 1e6 * sqrt($v_comp_var)
let comparator_noise_lsb = sqrt($v_comp_var) * $c_top / q_lsb
let ktc_top_lsb = sqrt($kt * $c_top) / q_lsb
let ktc_inn_lsb = sqrt($kt / $c_inn) * $c_top / q_lsb
let code_noise_lsb = sqrt(ramp_noise_lsb^2 + comparator_noise_lsb^2 + ktc_top_lsb^2 + ktc_inn_lsb^2)
let c_top_pf = 1e12 * $c_top
let c_inn_pf = 1e12 * $c_inn
let c_dac_pf = 1e12 * $c_dac
let comparator_time_ns = 1e9 * $t_comp
echo "estimate from .noise at frozen operating points, not a periodic noise analysis"
echo "inn_mv = $inn_mv"
echo "c_top_pf = $&c_top_pf"
echo "c_inn_pf = $&c_inn_pf"
echo "c_dac_pf = $&c_dac_pf"
echo "lsb_top_mv = $&lsb_top_mv"
echo "comparator_time_ns = $&comparator_time_ns"
echo "comparator_noise_uv = $&comparator_noise_uv"
echo "ramp_noise_lsb = $&ramp_noise_lsb"
echo "comparator_noise_lsb = $&comparator_noise_lsb"
echo "ktc_top_lsb = $&ktc_top_lsb"
echo "ktc_inn_lsb = $&ktc_inn_lsb"
echo "code_noise_lsb = $&code_noise_lsb"
.endc
.end
