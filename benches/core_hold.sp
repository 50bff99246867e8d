core_hold: held voltage of one 1 ns period on the edge core alone

.param per=1n tarm=1n

VDDA vdda 0 {vdd}
VPD pdsrc 0 0
XBPD pd pdsrc vdda 0 sg13g2_buf_2

* carrier with real edges
VSQ sqsrc 0 pulse(0 {vdd} 0.2n 25p 25p {per/2-25p} {per})
XSQ1 sqb sqsrc vdda 0 sg13g2_inv_1
XSQ2 sq sqb vdda 0 sg13g2_inv_1

* controller signals through kit buffers
VARM armsrc 0 pwl(0 0 {tarm} 0 {tarm+40p} {vdd})
XBARM arm armsrc vdda 0 sg13g2_buf_2
VRST rstsrc 0 pwl(0 {vdd} 0.6n {vdd} 0.64n 0)
XBRST rst rstsrc vdda 0 sg13g2_buf_2

* ramp current from a poly resistor, about 60 ua into the dump level
XRI vdda iramp 0 rppd w=0.5u l=16u b=0
XCORE sq arm rst iramp top inn edge1 edge2 pd vdda 0 edge_core
* reference side loaded like TOP
XCN inn 0 cap_cmim w=20u l=20u
XCT top 0 cap_cmim w=20u l=20u
XBE1 edge1_out edge1 vdda 0 sg13g2_buf_2
XBE2 edge2_out edge2 vdda 0 sg13g2_buf_2

* klu, because the default solver returned nan in the operating point at ss_cold after armeff was added
.option klu

.tran 5p 8n

.control
set num_threads=1
save v(vdda) v(top) v(edge2)
run
let half = 0.5 * v(vdda)[0]
meas tran t_edge2 when v(edge2)=$&half rise=1
let t_held = t_edge2 + 0.5e-9
meas tran held find v(top) at=$&t_held
let held_mv = held * 1000
echo "held_mv = $&held_mv"
.endc
.end
