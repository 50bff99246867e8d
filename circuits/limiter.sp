.subckt limiter RFIN SQ IBLIM PD VDDA VSSA

* the feedback rppd of every stage ends on its own port, so that a loop-gain
* probe can be placed in series with it
XB IBLIM pb1 pb2 pb3 PD VDDA VSSA limiter_bias
XS1 RFIN o1 gn1 gn1 pb1 PD VDDA VSSA limiter_stage1
XS2 o1 o2 gn2 gn2 pb2 PD VDDA VSSA limiter_stage2
XS3 o2 o3 gn3 gn3 pb3 PD VDDA VSSA limiter_stage3
XO o3 SQ PD VDDA VSSA limiter_output
.ends limiter

.subckt limiter_bias IBLIM PB1 PB2 PB3 PD VDDA VSSA
XMI IBLIM IBLIM VSSA VSSA sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ low vgs keeps the mirror cascode saturated

* one pmos diode per stage, so no stage couples into another through its bias
XMM1 PB1 IBLIM VSSA VSSA sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ 20 ua into each diode
XMM2 PB2 IBLIM VSSA VSSA sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMM3 PB3 IBLIM VSSA VSSA sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMP1 PB1 PB1 VDDA VDDA sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ stage currents 25.5, 18 and 9 times this
XMP2 PB2 PB2 VDDA VDDA sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP3 PB3 PB3 VDDA VDDA sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* power-down, pmos gates to vdda
XMPI IBLIM PD VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPN pdb PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPP pdb PD VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB1 PB1 pdb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB2 PB2 pdb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB3 PB3 pdb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends limiter_bias

* stages taper 1.7, 1.2, 0.6 because each drives a smaller next stage
* coupling caps keep about 90 % of the swing on the gates
* rppd of 10.4 kohm from output to nmos gate, 26 kohm from the stage's own
* pmos diode to its pmos gate, which sets the start-up time
* the low feedback rppd cuts the gain below 1 ghz to about that at 2 ghz, so noise
* without a carrier is not amplified more than the carrier is
* xms holds the output at vssa in power-down
.subckt limiter_stage1 IN OUT RFB GN PBIAS PD VDDA VSSA
XRT IN VSSA VSSA rppd w=12u l=2.2u b=0 $ 50 ohm termination
XCN GN IN cap_cmim w=15.65u l=15.65u
XCP gp IN cap_cmim w=20.86u l=20.86u
XMN OUT GN VSSA VSSA sg13_lv_nmos w=13.6u l=0.13u ng=4 as=3.468p ad=2.312p ps=22.44u pd=14.96u
XMP OUT gp VDDA VDDA sg13_lv_pmos w=20.4u l=0.13u ng=4 as=5.202p ad=3.468p ps=32.64u pd=21.76u
XRF OUT RFB VSSA rppd w=0.5u l=20u b=0
XRB PBIAS gp VSSA rppd w=0.5u l=50u b=0
XMS OUT PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* wire estimate
Cout OUT VSSA 5f
.ends limiter_stage1

.subckt limiter_stage2 IN OUT RFB GN PBIAS PD VDDA VSSA
XCN GN IN cap_cmim w=13.15u l=13.15u
XCP gp IN cap_cmim w=17.53u l=17.53u
XMN OUT GN VSSA VSSA sg13_lv_nmos w=9.6u l=0.13u ng=4 as=2.448p ad=1.632p ps=16.44u pd=10.96u
XMP OUT gp VDDA VDDA sg13_lv_pmos w=14.4u l=0.13u ng=4 as=3.672p ad=2.448p ps=23.64u pd=15.76u
XRF OUT RFB VSSA rppd w=0.5u l=20u b=0
XRB PBIAS gp VSSA rppd w=0.5u l=50u b=0
XMS OUT PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* wire estimate
Cout OUT VSSA 5f
.ends limiter_stage2

.subckt limiter_stage3 IN OUT RFB GN PBIAS PD VDDA VSSA
XCN GN IN cap_cmim w=9.3u l=9.3u
XCP gp IN cap_cmim w=12.39u l=12.39u
XMN OUT GN VSSA VSSA sg13_lv_nmos w=4.8u l=0.13u ng=4 as=1.224p ad=0.816p ps=9.24u pd=6.16u
XMP OUT gp VDDA VDDA sg13_lv_pmos w=7.2u l=0.13u ng=4 as=1.836p ad=1.224p ps=12.84u pd=8.56u
XRF OUT RFB VSSA rppd w=0.5u l=20u b=0
XRB PBIAS gp VSSA rppd w=0.5u l=50u b=0
XMS OUT PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* wire estimate
Cout OUT VSSA 5f
.ends limiter_stage3

* x rests a quarter of the way from the replica trip point to SQ, 0.12 to 0.17 v,
* so noise without a carrier gives no edge. xcx filters the rxh feedback at the
* carrier rate.
.subckt limiter_output O3 SQ PD VDDA VSSA
XCX x O3 cap_cmim w=9u l=9u $ 125 ff against a 10 ff gate
XMRN vtrip vtrip VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 0.3 of the first gate, sets its trip point
XMRP vtrip vtrip rsup VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMRS rsup PD VDDA VDDA sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ replica off in power-down, wide so it hardly moves the trip point
XRXB vtrip x VSSA rppd w=0.5u l=100u b=0
XRXH SQ x VSSA rppd w=0.5u l=300u b=0 $ three times rxb

* first gate, with a light load so it follows 2 ghz at ss_cold
XMAN y x VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMAP y x VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* buffer to the nor
XMCN y1 y VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCP y1 y VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDN y2 y1 VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDP y2 y1 VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* nor with pd drives SQ
XMBN1 SQ y2 VSSA VSSA sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMBN2 SQ PD VSSA VSSA sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMBP1 sqp PD VDDA VDDA sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ series pair, four times the nmos
XMBP2 SQ y2 sqp VDDA sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends limiter_output
