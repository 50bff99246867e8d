* limiter without a carrier, seeded input noise, no edge allowed on SQ

* supplies and bias, power-down released early
Vdd VDDA 0 {vdd}
Vss VSSA 0 0
Vpd PD 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
Ibl VDDA IBLIM 10u

* source noise from 130 ns, once the bias has settled at every corner
* 0.56 mv rms at the source puts about 65 mv rms on the third stage output,
* twice its .noise figure of 28 to 37 mv. 100 ps samples cover the band where
* the limiter has gain.
Vsrc src 0 dc 0 trrandom(2 100p 130n 0.56m 0)
Rsrc src RFIN 50
Xlim RFIN SQ IBLIM PD VDDA VSSA limiter

* edge core input as the load on SQ
XEC SQ VSSA VDDA iramp top inn edge1 edge2 PD VDDA VSSA edge_core
Iramp VDDA iramp 60u
Ctop top VSSA 0.5p
* wire estimate
Csq SQ VSSA 5f

.control
set num_threads=1
save v(SQ) v(VDDA) v(RFIN) v(xlim.o3)
* 25 ps steps resolve the 100 ps noise samples. Against 10 ps the five tt samples gave the
* same edge counts and third-stage noise at half the CPU.
tran 10p 230n 0 25p
let half = mean(v(vdda))/2
meas tran rfin_rms rms v(RFIN) from=130n to=230n
meas tran o3_mean avg v(xlim.o3) from=130n to=230n
let dev = v(xlim.o3) - o3_mean
meas tran o3_rms rms dev from=130n to=230n
meas tran sq_max max v(SQ) from=130n to=230n
let noise_rms_mv = rfin_rms*1e3
let o3_rms_mv = o3_rms*1e3
echo "noise_rms_mv = $&noise_rms_mv"
echo "o3_rms_mv = $&o3_rms_mv"

* a quiet window means the noise source did not run
if rfin_rms < 1e-5
  echo "no noise reached RFIN"
  quit 1
end

* rising crossings of mid-rail in the window. SQ can rest on either side after
* release, and an excursion from either side shows as a rising crossing.
let above = v(SQ) gt half
let n = length(above)
let up = above[1,n-1] - above[0,n-2]
let late = time[1,n-1] gt 130n
let rises = (up gt 0.5)*late
let sq_edges = mean(rises)*length(rises)
echo "sq_edges = $&sq_edges"
.endc
.end
