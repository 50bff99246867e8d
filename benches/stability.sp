* limiter stage loop gain, tian probe in series with each feedback rppd

* supplies and bias as in operation
Vdd VDDA 0 {vdd}
Vss VSSA 0 0
Vpd PD 0 0
Ibl VDDA IBLIM 10u
Vsrc src 0 0
Rsrc src RFIN 50

* limiter body with probes, same instances as the limiter cell
XB IBLIM pb1 pb2 pb3 PD VDDA VSSA limiter_bias
XS1 RFIN o1 fb1 gn1 pb1 PD VDDA VSSA limiter_stage1
XS2 o1 o2 fb2 gn2 pb2 PD VDDA VSSA limiter_stage2
XS3 o2 o3 fb3 gn3 pb3 PD VDDA VSSA limiter_stage3
XO o3 SQ PD VDDA VSSA limiter_output
Vp1 fb1 gn1 dc 0 ac 0
Vp2 fb2 gn2 dc 0 ac 0
Vp3 fb3 gn3 dc 0 ac 0
Ip1 0 gn1 dc 0 ac 0
Ip2 0 gn2 dc 0 ac 0
Ip3 0 gn3 dc 0 ac 0

* the cell itself, biased alike, to confirm that the probed body matches it
Iblr VDDA IBLIMR 10u
Rsrcr srcr RFINR 50
Vsrcr srcr 0 0
Xlim RFINR SQR IBLIMR PD VDDA VSSA limiter
XECR SQR VSSA VDDA irampr topr innr edge1r edge2r PD VDDA VSSA edge_core
Irampr VDDA irampr 60u
Ctopr topr VSSA 0.5p
* wire estimate
Csqr SQR VSSA 5f

* edge core input as the load on SQ
XEC SQ VSSA VDDA iramp top inn edge1 edge2 PD VDDA VSSA edge_core
Iramp VDDA iramp 60u
Ctop top VSSA 0.5p
* wire estimate
Csq SQ VSSA 5f

.control
set num_threads=1
op
let bias_error = abs(v(o3) - v(xlim.o3)) + abs(v(o2) - v(xlim.o2)) + abs(v(o1) - v(xlim.o1))
echo "stage outputs $&v(o1) $&v(o2) $&v(o3) V, bias error against the cell $&bias_error V"
if bias_error > 1m
  echo "probed body does not match the limiter cell"
  quit 1
end
foreach s 1 2 3
  alter vp$s acmag=1
  ac dec 20 1meg 50g
  set p1 = $curplot
  alter vp$s acmag=0
  alter ip$s acmag=1
  ac dec 20 1meg 50g
  alter ip$s acmag=0
  let vg1 = {$p1}.v(gn$s)
  let ip1 = {$p1}.i(vp$s)
  let vg2 = v(gn$s)
  let ip2 = i(vp$s)
  let t = -1/(1-1/(2*(ip1*vg2-vg1*ip2)-vg1-ip2))
  let tmag = mag(t)
  let tph = 180/pi*cph(t)
  let f = frequency

  * first unity crossing from above
  let n = length(tmag)
  let i = 0
  let found = 0
  let ph = 0
  let fu = 0
  while i < n - 1
    if found = 0
      if tmag[i] >= 1
        if tmag[i+1] < 1
          let found = 1
          let ph = tph[i] + (tph[i+1] - tph[i])*(tmag[i] - 1)/(tmag[i] - tmag[i+1])
          let fu = f[i]
        end
      end
    end
    let i = i + 1
  end

  * the loop gain is positive at low frequency, so the margin is 180 less the phase lag
  let m = 180 - abs(ph)
  if found = 0
    let m = -999
  end
  set m$s = "$&m"
  echo "stage $s unity gain near $&fu Hz, phase $&ph deg, margin $&m deg"
end
let margins = vector(3)
let margins[0] = $m1
let margins[1] = $m2
let margins[2] = $m3
let phase_margin_deg = vecmin(margins)
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
