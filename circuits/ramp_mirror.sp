.subckt ramp_mirror IBIAS IRAMP IBLIM PD VDDA VSSA

* input branch
* the cascode gate sits one rppd drop below the mirror gate, so no amplifier is needed
XMI  xin  gate VDDA VDDA sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit, low overdrive for headroom
XMCI gate IBIAS xin VDDA sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit cascode
XRB  gate IBIAS VDDA rppd w=0.5u l=40u b=0 $ 0.2 v at 10 ua

* the cascode bias node sits behind the rppd, so it is stiffened against drain coupling
XMCB VDDA IBIAS VDDA VDDA sg13_lv_pmos w=10u l=6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ about 1 pf of gate

* ramp branch, six units
XMR1 xramp gate VDDA VDDA sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit
XMR2 xramp gate VDDA VDDA sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit
XMR3 xramp gate VDDA VDDA sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit
XMR4 xramp gate VDDA VDDA sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit
XMR5 xramp gate VDDA VDDA sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit
XMR6 xramp gate VDDA VDDA sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit
XMCR1 IRAMP IBIAS xramp VDDA sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit cascode
XMCR2 IRAMP IBIAS xramp VDDA sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit cascode
XMCR3 IRAMP IBIAS xramp VDDA sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit cascode
XMCR4 IRAMP IBIAS xramp VDDA sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit cascode
XMCR5 IRAMP IBIAS xramp VDDA sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit cascode
XMCR6 IRAMP IBIAS xramp VDDA sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit cascode

* limiter branch, one unit
XML  xlim gate VDDA VDDA sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit
XMCL IBLIM IBIAS xlim VDDA sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit cascode

* row-end dummies, every terminal on VDDA
XMDM1 VDDA VDDA VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ half unit
XMDM2 VDDA VDDA VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ half unit
XMDC1 VDDA VDDA VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ half cascode
XMDC2 VDDA VDDA VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ half cascode

* power-down
XMPN pdn PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic
XMPP pdn PD VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic
XMOG gate pdn VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pulls both gates to vdda
XMOC IBIAS pdn VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pulls both gates to vdda

.ends ramp_mirror
