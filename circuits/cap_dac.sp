.subckt cap_dac TOP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 VREF VDDA VSSA

* msb array, 3.17 um unit of 15.6 fF with the edge term
XC9_0 TOP plate9 cap_cmim w=3.17u l=3.17u
XC9_1 TOP plate9 cap_cmim w=3.17u l=3.17u
XC9_2 TOP plate9 cap_cmim w=3.17u l=3.17u
XC9_3 TOP plate9 cap_cmim w=3.17u l=3.17u
XC9_4 TOP plate9 cap_cmim w=3.17u l=3.17u
XC9_5 TOP plate9 cap_cmim w=3.17u l=3.17u
XC9_6 TOP plate9 cap_cmim w=3.17u l=3.17u
XC9_7 TOP plate9 cap_cmim w=3.17u l=3.17u
XC9_8 TOP plate9 cap_cmim w=3.17u l=3.17u
XC9_9 TOP plate9 cap_cmim w=3.17u l=3.17u
XC9_10 TOP plate9 cap_cmim w=3.17u l=3.17u
XC9_11 TOP plate9 cap_cmim w=3.17u l=3.17u
XC9_12 TOP plate9 cap_cmim w=3.17u l=3.17u
XC9_13 TOP plate9 cap_cmim w=3.17u l=3.17u
XC9_14 TOP plate9 cap_cmim w=3.17u l=3.17u
XC9_15 TOP plate9 cap_cmim w=3.17u l=3.17u
XC8_0 TOP plate8 cap_cmim w=3.17u l=3.17u
XC8_1 TOP plate8 cap_cmim w=3.17u l=3.17u
XC8_2 TOP plate8 cap_cmim w=3.17u l=3.17u
XC8_3 TOP plate8 cap_cmim w=3.17u l=3.17u
XC8_4 TOP plate8 cap_cmim w=3.17u l=3.17u
XC8_5 TOP plate8 cap_cmim w=3.17u l=3.17u
XC8_6 TOP plate8 cap_cmim w=3.17u l=3.17u
XC8_7 TOP plate8 cap_cmim w=3.17u l=3.17u
XC7_0 TOP plate7 cap_cmim w=3.17u l=3.17u
XC7_1 TOP plate7 cap_cmim w=3.17u l=3.17u
XC7_2 TOP plate7 cap_cmim w=3.17u l=3.17u
XC7_3 TOP plate7 cap_cmim w=3.17u l=3.17u
XC6_0 TOP plate6 cap_cmim w=3.17u l=3.17u
XC6_1 TOP plate6 cap_cmim w=3.17u l=3.17u
XC5_0 TOP plate5 cap_cmim w=3.17u l=3.17u

* lsb array and its dummy unit
XC4_0 bridge plate4 cap_cmim w=3.17u l=3.17u
XC4_1 bridge plate4 cap_cmim w=3.17u l=3.17u
XC4_2 bridge plate4 cap_cmim w=3.17u l=3.17u
XC4_3 bridge plate4 cap_cmim w=3.17u l=3.17u
XC4_4 bridge plate4 cap_cmim w=3.17u l=3.17u
XC4_5 bridge plate4 cap_cmim w=3.17u l=3.17u
XC4_6 bridge plate4 cap_cmim w=3.17u l=3.17u
XC4_7 bridge plate4 cap_cmim w=3.17u l=3.17u
XC4_8 bridge plate4 cap_cmim w=3.17u l=3.17u
XC4_9 bridge plate4 cap_cmim w=3.17u l=3.17u
XC4_10 bridge plate4 cap_cmim w=3.17u l=3.17u
XC4_11 bridge plate4 cap_cmim w=3.17u l=3.17u
XC4_12 bridge plate4 cap_cmim w=3.17u l=3.17u
XC4_13 bridge plate4 cap_cmim w=3.17u l=3.17u
XC4_14 bridge plate4 cap_cmim w=3.17u l=3.17u
XC4_15 bridge plate4 cap_cmim w=3.17u l=3.17u
XC3_0 bridge plate3 cap_cmim w=3.17u l=3.17u
XC3_1 bridge plate3 cap_cmim w=3.17u l=3.17u
XC3_2 bridge plate3 cap_cmim w=3.17u l=3.17u
XC3_3 bridge plate3 cap_cmim w=3.17u l=3.17u
XC3_4 bridge plate3 cap_cmim w=3.17u l=3.17u
XC3_5 bridge plate3 cap_cmim w=3.17u l=3.17u
XC3_6 bridge plate3 cap_cmim w=3.17u l=3.17u
XC3_7 bridge plate3 cap_cmim w=3.17u l=3.17u
XC2_0 bridge plate2 cap_cmim w=3.17u l=3.17u
XC2_1 bridge plate2 cap_cmim w=3.17u l=3.17u
XC2_2 bridge plate2 cap_cmim w=3.17u l=3.17u
XC2_3 bridge plate2 cap_cmim w=3.17u l=3.17u
XC1_0 bridge plate1 cap_cmim w=3.17u l=3.17u
XC1_1 bridge plate1 cap_cmim w=3.17u l=3.17u
XC0_0 bridge plate0 cap_cmim w=3.17u l=3.17u
XCdummy bridge VSSA cap_cmim w=3.17u l=3.17u

* bridge of (32 units + bridge wire) / 31, so the whole lsb array weighs one msb unit
XCbridge bridge TOP cap_cmim w=3.23u l=3.23u

* wire estimate, top plate and bridge node
Cwiretop TOP VSSA 10f $ wire estimate
Cwirebridge bridge VSSA 3f $ wire estimate

* wire estimate, bottom-plate routes
Cwireplate9 plate9 VSSA 10f $ wire estimate
Cwireplate8 plate8 VSSA 6f $ wire estimate
Cwireplate7 plate7 VSSA 4f $ wire estimate
Cwireplate6 plate6 VSSA 3f $ wire estimate
Cwireplate5 plate5 VSSA 2f $ wire estimate
Cwireplate4 plate4 VSSA 10f $ wire estimate
Cwireplate3 plate3 VSSA 6f $ wire estimate
Cwireplate2 plate2 VSSA 4f $ wire estimate
Cwireplate1 plate1 VSSA 3f $ wire estimate
Cwireplate0 plate0 VSSA 2f $ wire estimate

* bottom-plate drivers, pull-ups in wells at VREF
* pull-up 1.25 um per unit from the ss_cold settling of bit 9, pull-down a quarter of it
XMup9 plate9 B9 VREF VREF sg13_lv_pmos w=20u l=0.13u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
XMdown9 plate9 B9 VSSA VSSA sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMup8 plate8 B8 VREF VREF sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XMdown8 plate8 B8 VSSA VSSA sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMup7 plate7 B7 VREF VREF sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMdown7 plate7 B7 VSSA VSSA sg13_lv_nmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
XMup6 plate6 B6 VREF VREF sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMdown6 plate6 B6 VSSA VSSA sg13_lv_nmos w=0.625u l=0.13u ng=1 as=0.2125p ad=0.2125p ps=1.93u pd=1.93u
XMup5 plate5 B5 VREF VREF sg13_lv_pmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
XMdown5 plate5 B5 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMup4 plate4 B4 VREF VREF sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XMdown4 plate4 B4 VSSA VSSA sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMup3 plate3 B3 VREF VREF sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMdown3 plate3 B3 VSSA VSSA sg13_lv_nmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
XMup2 plate2 B2 VREF VREF sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMdown2 plate2 B2 VSSA VSSA sg13_lv_nmos w=0.625u l=0.13u ng=1 as=0.2125p ad=0.2125p ps=1.93u pd=1.93u
XMup1 plate1 B1 VREF VREF sg13_lv_pmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
XMdown1 plate1 B1 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMup0 plate0 B0 VREF VREF sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdown0 plate0 B0 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends cap_dac
