.subckt weatherband VDDA VSSA VDDD VSSD RFIN IBIAS VREF CLK RST_N PD
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID

Xanalog RFIN IBIAS VREF PDA RST ARM CLKC B9 B8 B7 B6 B5 B4 B3 B2 B1 B0
+ COMP EDGE1 EDGE2 VDDA VSSA VDDD VSSD weatherband_analog

* controller as RTL, co-simulated in Icarus
Ainputs [%vd(CLK VSSD) %vd(RST_N VSSD) %vd(PD VSSD) %vd(COMP VSSD) %vd(EDGE1 VSSD) %vd(EDGE2 VSSD)]
+ [clk_d rst_n_d pd_d comp_d edge1_d edge2_d] weatherband_sense
Acontroller [clk_d rst_n_d pd_d comp_d edge1_d edge2_d]
+ [pda_d rst_d arm_d clkc_d b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d]
+ weatherband_controller

* bridge edges match a kit buffer output, so the analog side sees real slopes
Aoutputs [pda_d rst_d arm_d clkc_d b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d]
+ [PDA RST ARM CLKC B9 B8 B7 B6 B5 B4 B3 B2 B1 B0] weatherband_drive
Aresult [code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d]
+ [CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID] weatherband_drive

.model weatherband_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model weatherband_drive dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
.model weatherband_controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/controller.vvp"]

.ends weatherband
