.subckt comparator INP INN CLKC OUT PD VDDA VSSA

* clock gate, 2 um nand for the tail and five reset gates
* idle is high while CLKC is low, while PD is high, and once the decision of the cycle is done.
* ending the evaluation early keeps the input gates near zero bias, because with the tail at VDDA
* their gate tunnelling current discharges TOP by about 2 nA at ff_hot.
XMpdp pdb PD VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpdn pdb PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMclkbp1 clkb1 PD VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMclkbp2 clkb CLKC clkb1 VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMclkbn1 clkb CLKC VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMclkbn2 clkb PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMidlep1 idle CLKC VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
XMidlep2 idle pdb VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
XMidlep3 idle ready VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
XMidlen1 idle CLKC idlemid1 VSSA sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
XMidlen2 idlemid1 pdb idlemid2 VSSA sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
XMidlen3 idlemid2 ready VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u

* done latch, minimum logic, cleared while CLKC is low and frozen by PD
XMundp1 undec1 seta VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMundp2 undecided setb undec1 VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMundn1 undecided seta VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMundn2 undecided setb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdecp decided undecided VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdecn decided undecided VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdonep1 done1 clkb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdonep2 done ready done1 VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdonen1 done clkb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdonen2 done ready VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMreadyp1 ready1 decided VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMreadyp2 ready done ready1 VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMreadyn1 ready decided VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMreadyn2 ready done VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tail and input pair, pair bulk at the tail for headroom near VSSA
XMtail tail idle VDDA VDDA sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 0.2 to 0.3 ma, sets the integration time
XMinp p1 INP tail tail sg13_lv_pmos w=32u l=0.13u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.72u $ wide for gm, noise and offset
XMinn p2 INN tail tail sg13_lv_pmos w=32u l=0.13u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.72u $ matches XMinp

* integration capacitors, 300 ff each for noise
XCint1 p1 VSSA cap_cmim w=14u l=14u
XCint2 p2 VSSA cap_cmim w=14u l=14u

* regenerative latch, small for fast regeneration
XMlatp1 outa outb p1 VDDA sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMlatp2 outb outa p2 VDDA sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMlatn1 outa outb VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
XMlatn2 outb outa VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u

* resets to VSSA while idle
XMresettail tail idle VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same idle state every cycle, so INP keeps no charge from the last decision
XMreset1 p1 idle VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMreset2 p2 idle VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMreset3 outa idle VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMreset4 outb idle VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* two equal inverters per side, so the latch state does not load outa or outb
XMinva1p setab outa VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMinva1n setab outa VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMinva2p seta setab VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMinva2n seta setab VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMinvb1p setbb outb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMinvb1n setbb outb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMinvb2p setb setbb VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMinvb2n setb setbb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* nor sr latch, minimum logic, PD clears it
XMqp1 q1 seta VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMqp2 q2 PD q1 VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMqp3 q qb q2 VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMqn1 q seta VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMqn2 q PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMqn3 q qb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMqbp1 qb1 setb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMqbp2 qb q qb1 VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMqbn1 qb setb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMqbn2 qb q VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output, drives a sg13g2_buf_2
XMoutp OUT qb VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
XMoutn OUT qb VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comparator
