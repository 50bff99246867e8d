* limiter self-bias settling after power-down release

* supplies, bias and a quiet 50 ohm source
Vdd VDDA 0 {vdd}
Vss VSSA 0 0
Vpd PD 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
Ibl VDDA IBLIM 10u
Vsrc src 0 0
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
save v(xlim.gn1) v(xlim.gn2) v(xlim.gn3) v(xlim.xs1.gp) v(xlim.xs2.gp) v(xlim.xs3.gp) v(xlim.xo.x)
tran 20p 420n
let release = 20.05n
let settle = 0
foreach node xlim.gn1 xlim.gn2 xlim.gn3 xlim.xs1.gp xlim.xs2.gp xlim.xs3.gp xlim.xo.x
  meas tran final avg v($node) from=400n to=420n
  let dev = abs(v($node) - final)
  let band = 5m
  meas tran tout when dev=band cross=last
  let t = tout - release
  if t > settle
    let settle = t
  end

  * still moving in the averaging window means it never settled
  if tout > 400n
    let settle = 1e-3
  end
end
let settle_ns = settle*1e9
echo "settle_ns = $&settle_ns"
.endc
.end
