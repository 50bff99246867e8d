.subckt weatherband_analog RFIN IBIAS VREF PDA RST ARM CLKC B9 B8 B7 B6 B5 B4 B3 B2 B1 B0
+ COMP EDGE1 EDGE2 VDDA VSSA VDDD VSSD

* analog blocks
Xlimiter RFIN SQ IBLIM PD_A VDDA VSSA limiter
Xmirror IBIAS IRAMP IBLIM PD_A VDDA VSSA ramp_mirror
Xcore SQ ARM_A RST_A IRAMP TOP INN EDGE1_A EDGE2_A PD_A VDDA VSSA edge_core
Xdac TOP B9_A B8_A B7_A B6_A B5_A B4_A B3_A B2_A B1_A B0_A VREF VDDA VSSA cap_dac
Xcomparator TOP INN CLKC_A COMP_A PD_A VDDA VSSA comparator

* comparator reference input, a copy of the array with its drivers
* INN floats with TOP through the search, so kickback moves both inputs alike. Bit 9's plate of
* the copy steps from VSSA to VREF once TOP's reset switch is open, which sets INN to VREF/2 by
* the same capacitor ratio as bit 9 of the array.
Xinn_array INN STEP_A VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VREF VDDA VSSA cap_dac

* controller boundary
Xboundary PDA RST ARM CLKC B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 COMP EDGE1 EDGE2
+ PD_A RST_A ARM_A CLKC_A STEP_A B9_A B8_A B7_A B6_A B5_A B4_A B3_A B2_A B1_A B0_A
+ COMP_A EDGE1_A EDGE2_A VDDD VSSD weatherband_boundary

* wire estimate
Csq SQ VSSA 5f
* wire estimate
Ctop TOP VSSA 8f
* wire estimate, copy of TOP's
Cinn INN VSSA 8f
* wire estimate
Ciramp IRAMP VSSA 5f
* wire estimate
Ciblim IBLIM VSSA 5f

.ends weatherband_analog

* buffers and delay cells between the controller and the analog blocks, which benches of the
* search instantiate as well
.subckt weatherband_boundary PDA RST ARM CLKC B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 COMP EDGE1 EDGE2
+ PD_A RST_A ARM_A CLKC_A STEP_A B9_A B8_A B7_A B6_A B5_A B4_A B3_A B2_A B1_A B0_A
+ COMP_A EDGE1_A EDGE2_A VDDD VSSD

* two delay cells, so INN steps well after rsw has opened XMRN, whose gate path from RST_A is
* a NOR and an inverter with about 30 um of gate on rn
Xdly_step STEP_D RST_A VDDD VSSD sg13g2_dlygate4sd3_1
Xbuf_step STEP_A STEP_D VDDD VSSD sg13g2_dlygate4sd3_1

* controller to analog, kit buffers on the logic supply
Xbuf_pd PD_A PDA VDDD VSSD sg13g2_buf_2
Xbuf_rst RST_A RST VDDD VSSD sg13g2_buf_2
Xbuf_arm ARM_A ARM VDDD VSSD sg13g2_buf_2
Xbuf_clkc CLKC_A CLKC VDDD VSSD sg13g2_buf_2
Xbuf_b9 B9_A B9 VDDD VSSD sg13g2_buf_2
* bit 8's pull-down waits for a rejected bit 9 to return on the same edge, so the dip of TOP
* below VSSA stays short and moves less charge than droop_negative_trial allows
Xbuf_b8 B8_D B8 VDDD VSSD sg13g2_dlygate4sd3_1
Xdly_b8 B8_A B8_D VDDD VSSD sg13g2_dlygate4sd3_1
Xbuf_b7 B7_A B7 VDDD VSSD sg13g2_buf_2
Xbuf_b6 B6_A B6 VDDD VSSD sg13g2_buf_2
Xbuf_b5 B5_A B5 VDDD VSSD sg13g2_buf_2
Xbuf_b4 B4_A B4 VDDD VSSD sg13g2_buf_2
Xbuf_b3 B3_A B3 VDDD VSSD sg13g2_buf_2
Xbuf_b2 B2_A B2 VDDD VSSD sg13g2_buf_2
Xbuf_b1 B1_A B1 VDDD VSSD sg13g2_buf_2
Xbuf_b0 B0_A B0 VDDD VSSD sg13g2_buf_2

* analog to controller
Xbuf_comp COMP COMP_A VDDD VSSD sg13g2_buf_2
Xbuf_edge1 EDGE1 EDGE1_A VDDD VSSD sg13g2_buf_2
Xbuf_edge2 EDGE2 EDGE2_A VDDD VSSD sg13g2_buf_2

.ends weatherband_boundary
