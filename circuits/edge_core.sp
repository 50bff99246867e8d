.subckt edge_core SQ ARM RST IRAMP TOP INN EDGE1 EDGE2 PD VDDA VSSA

* input buffers
XISQ1 SQ sqb VDDA VSSA edge_core_inv wn=0.5u wp=1u
XISQ2 sqb sqi VDDA VSSA edge_core_inv wn=1u wp=2u
* clock pair, one strong driver for each phase after a shared first stage. A single chain
* from SQ left ck at half swing with its wiring at ss_cold and 2.0 GHz.
XICK1 SQ cka VDDA VSSA edge_core_inv wn=2u wp=4u $ keeps the load on SQ small
XICK2 cka ck VDDA VSSA edge_core_inv wn=3u wp=6u $ about 45 fF of wire and gates
XICK3 cka ckc VDDA VSSA edge_core_inv wn=2u wp=4u $ ckb within 60 ps of ck at ss_cold
XICK4 ckc ckb VDDA VSSA edge_core_inv wn=3u wp=6u $ about 45 fF of wire and gates
XIAR1 ARM armb VDDA VSSA edge_core_inv wn=0.5u wp=1u
XIAR2 armb armi VDDA VSSA edge_core_inv wn=0.5u wp=1u
XNRS RST PD rn VDDA VSSA edge_core_nor2 wn=0.5u wp=2u
XIRS rn rsw VDDA VSSA edge_core_inv wn=1u wp=2u

* arm synchroniser, two rising-edge flops
XSYA armi ck ckb rn sync1 VDDA VSSA edge_core_dff
XSYB sync1 ck ckb rn sync2 VDDA VSSA edge_core_dff

* retimer, moves the first enable only while sq is low
XRTM sync2 ck ckb rn retm VDDA VSSA edge_core_latch
XRTS retm ckb ck rn en1 VDDA VSSA edge_core_latch

* first detector
XDT1 sqi en1 rn out1 VDDA VSSA edge_core_det
* m1 stays on from the second edge until reset, so mid stays tied to iramp and cannot
* kick TOP through the wire between them when ARM falls during the hold
XIA3 armi armc VDDA VSSA edge_core_inv wn=0.5u wp=1u
XIE3 g2 g2n VDDA VSSA edge_core_inv wn=0.5u wp=1u $ placed by m2's driver, keeps the long wire off e2b and armi
XNA armc g2n armeff VDDA VSSA edge_core_nand2 wn=1u wp=1u
XNG1 out1 armeff g1 VDDA VSSA edge_core_nand2 wn=2u wp=2u
XIG1 g1 g1b VDDA VSSA edge_core_inv wn=1u wp=2u
XIE1 out1 e1b VDDA VSSA edge_core_inv wn=0.5u wp=1u
XOE1 e1b EDGE1 VDDA VSSA edge_core_inv wn=1u wp=2u

* delay line and pulse narrower
XDL1 sqi dl1 VDDA VSSA edge_core_inv wn=0.5u wp=1u l=0.2u
XDL2 dl1 dl2 VDDA VSSA edge_core_inv wn=0.5u wp=1u l=0.2u
* one-shot, its width set by xrw and xcw and not by the edge of sq
XPS1 dl2 ps1 VDDA VSSA edge_core_inv wn=2u wp=2u $ strong pull-down keeps the low time of ps1 at 40 % duty
XPS2 ps1 ps2 VDDA VSSA edge_core_inv wn=1u wp=2u
XMWP rw ps1 VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ on-resistance well below xrw
XRW rw rc VSSA rppd w=0.5u l=8u b=0 $ sets the pulse width with xcw
XCW rc VSSA cap_cmim w=1.5u l=1.5u
XMWN rc ps1 VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears rc while sq is low
XPW1 rc pw1 VDDA VSSA edge_core_inv wn=2u wp=4u $ ends the pulse well before ps2 falls at ss
XNP ps2 pw1 pulseb VDDA VSSA edge_core_nand2 wn=1.5u wp=2u
XIP pulseb pulse VDDA VSSA edge_core_inv wn=1u wp=2u

* second enable, same cells as the delay line
XEN1 out1 en2a VDDA VSSA edge_core_inv wn=0.5u wp=1u l=0.2u
XEN2 en2a en2b VDDA VSSA edge_core_inv wn=0.5u wp=1u l=0.2u
XEN3 en2b en2c VDDA VSSA edge_core_inv wn=0.5u wp=1u l=0.2u
XEN4 en2c en2d VDDA VSSA edge_core_inv wn=0.5u wp=1u l=0.2u
XEN5 en2d en2e VDDA VSSA edge_core_inv wn=0.5u wp=1u l=0.2u
XEN6 en2e en2f VDDA VSSA edge_core_inv wn=0.5u wp=1u l=0.2u
XEN7 en2f en2g VDDA VSSA edge_core_inv wn=0.5u wp=1u l=0.2u
XEN8 en2g en2 VDDA VSSA edge_core_inv wn=0.5u wp=1u l=0.2u

* second detector
XDT2 pulse en2 rn out2 VDDA VSSA edge_core_det
* tapered m2 gate driver
XIG2 out2 g2a VDDA VSSA edge_core_inv wn=0.75u wp=1.5u
XJG2 g2a g2b2 VDDA VSSA edge_core_inv wn=1.5u wp=3.5u
XKG2 g2b2 g2c VDDA VSSA edge_core_inv wn=3.5u wp=8u
XDG2 g2c g2 VDDA VSSA edge_core_inv wn=8u wp=18u
XIH2 g2 g2b VDDA VSSA edge_core_inv wn=1u wp=2u
XIE2 out2 e2b VDDA VSSA edge_core_inv wn=0.5u wp=1u
XOE2 e2b EDGE2 VDDA VSSA edge_core_inv wn=1u wp=2u

* switch pair and dump
XM1 IRAMP g1 mid VDDA sg13_lv_pmos w=10u l=0.13u ng=2 as=1.7p ad=3.4p ps=0.68u pd=21.36u $ low drop at 60 ua, ss_cold
XM2 mid g2 TOP VDDA sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=1.36p ps=0.68u pd=9.36u $ narrow, softens the bend where m2 leaves saturation near the top of the ramp
XMD1 IRAMP g1b dump VDDA sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ dump level matches the ramp level with the narrow m2
XMD2 IRAMP g2b dump VDDA sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ dump level matches the ramp level with the narrow m2
XRD dump VSSA VSSA rppd w=1u l=6u b=0 $ keeps iramp near its ramp level

* reset switches
XMRM mid rsw VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, defines mid before the ramp
* thick oxide for its low leakage at ff and 85 c
XMRS TOP rsw VSSA VSSA sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ settles 0.5 pf within the reset cycle

* copy of the load on TOP for the comparator's reference input
* INN must see the same junctions and the same reset edge as TOP, or every code shifts.
XMRN INN rsw VSSA VSSA sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ copy of XMRS
XM2N VSSA VDDA INN VDDA sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=1.36p ps=0.68u pd=9.36u $ off copy of M2's TOP terminal

.ends edge_core

.subckt edge_core_inv a y vdda vssa wn=0.5u wp=1u l=0.13u
XMN y a vssa vssa sg13_lv_nmos w={wn} l={l} ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP y a vdda vdda sg13_lv_pmos w={wp} l={l} ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends edge_core_inv

.subckt edge_core_nand2 a b y vdda vssa wn=1u wp=1u
XMNA y a s vssa sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMNB s b vssa vssa sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMPA y a vdda vdda sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMPB y b vdda vdda sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends edge_core_nand2

.subckt edge_core_nor2 a b y vdda vssa wn=0.5u wp=2u
XMNA y a vssa vssa sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMNB y b vssa vssa sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMPA s a vdda vdda sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMPB y b s vdda sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends edge_core_nor2

* latch, transparent while ck is high, q low while rn is low
.subckt edge_core_latch d ck ckb rn q vdda vssa
XMTN d ck n vssa sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ passes d within a half period at ss_cold with wiring
XMTP d ckb n vdda sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ passes d within a half period at ss_cold with wiring
XNR n rn qb vdda vssa edge_core_nand2 wn=2u wp=2u $ series pull-down sets the rising delay of q
XIQ qb q vdda vssa edge_core_inv wn=2u wp=3u $ next latch and its wire
XMFN q ckb n vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XMFP q ck n vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
.ends edge_core_latch

* rising-edge flop
.subckt edge_core_dff d ck ckb rn q vdda vssa
XLM d ckb ck rn m vdda vssa edge_core_latch
XLS m ck ckb rn q vdda vssa edge_core_latch
.ends edge_core_dff

* edge detector, out rises on the first rising in while en is high
.subckt edge_core_det in en rn out vdda vssa
XMIN x in s vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ input, fast pull-down
XMEN s en vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ enable
XMFB x out f vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ feedback, holds the fired state
XMFR f rn vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ opens the feedback in reset
XMPR x rn vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge
XMKP x out vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
XIO x out vdda vssa edge_core_inv wn=1u wp=2u
.ends edge_core_det
