# ramp_mirror

The ramp mirror is a low-voltage-cascode PMOS mirror that copies the 10 uA bench current sunk at IBIAS six times into IRAMP (60 uA) and once into IBLIM (10 uA). Every current-setting device is one unit (8 um by 1 um) and every cascode one unit (8 um by 0.5 um), each a separate instance, so a mismatch run draws them apart and the layout can place them common-centroid. The cascode gate is the IBIAS pin itself. It sits one rppd drop (40 um by 0.5 um, about 0.2 V at 10 uA) below the diode-connected mirror gate, so the cascode bias needs no amplifier and no second bias current. The IBLIM branch has its own mirror and cascode devices and shares only the two gate lines with the ramp branch.

| port | direction | function |
|---|---|---|
| IBIAS | input | 10 uA sunk by the bench, cascode gate |
| IRAMP | output | 60 uA to the edge core |
| IBLIM | output | 10 uA to the limiter bias diode |
| PD | input | high pulls both gate lines to VDDA |
| VDDA, VSSA | supply | |

A PMOS gate capacitor of about 1 pF (10 um by 6 um) holds the IBIAS node. That node has the rppd in series with the diode, so it is a high-impedance node, and without the capacitor the drain of the ramp cascodes couples into it as IRAMP moves during a ramp.

The figures below come from a DC sweep of IRAMP with IBLIM into a stand-in NMOS diode, and from a transient of the mirror with the edge core and cap_dac around a power-down release.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| IRAMP at 0.3 V | 60.1 uA | 60.0 uA | 60.2 uA |
| change from 0.3 V to 0.6 V at IRAMP | -0.12 % | -0.14 % | -0.13 % |
| change from 0.3 V to 0.75 V at IRAMP | -0.23 % | -0.38 % | |
| start-up after PD release, within 1 %, ideal bench current source | | 156 ns (IRAMP), 105 ns (IBLIM) | |
| supply current with PD high, bench current off | | | 10 nA |

At ss_cold IRAMP stays within 0.4 % up to 0.75 V, which is the 0.33 V output budget at 1.08 V. The start-up time is set by the gate capacitor on IBIAS, which the 10 uA bench current pulls down from VDDA after PD falls. With PD high and the bench current on, that current flows through the pull-up on IBIAS.

Design failures met on the way:

The first run of the whole ramp at ff_hot bent the held voltage by 2.5 mV at 4 ns, although the DC output resistance was above 2 Mohm. The mirror current fell by 1.3 % during the ramp because the IBIAS node moved by 3 mV with IRAMP through the cascode overlap capacitance, and the rppd made that node high-impedance. The gate capacitor on IBIAS brought the error of the full core_linearity sweep at ff_hot to 0.73 mV.

Shorter cascodes (4 um wide) lowered the IRAMP capacitance but cost output resistance (0.37 % over 0.3 to 0.6 V) and helped the bend by only 0.1 mV, so they were not kept.

At ff, 1.08 V, 85 C with bcs passives the held voltage bent by 1.3 mV at 4 ns, and the mirror was first suspected of leaving saturation. It did not: in a scratch copy of core_linearity at 4 ns its xramp node moved by 1 mV and its gate by 0.5 mV over the ramp, and the current lost from TOP went into the rising IRAMP and mid nodes once M2 of the edge core left saturation (edge_core notes). The mirror output adds 51 fF to IRAMP (41 fF of it the devices, from an AC run of the extracted and the schematic mirror at 0.6 V), and 28 fF of that is the overlap of the cascodes, so it cannot be cut much by sharing drains.

After M2 was narrowed, IRAMP sits at about 0.81 V at the top of a 4 ns ramp at ss, 1.08 V, -40 C with bcs passives, which is on the knee of the mirror. DC sweeps of the schematic mirror at that crossing (IRAMP from 0 to 1 V, IBLIM into an NMOS diode) looked for more headroom, with these changes of the current from its value at 0 V:

| unit, cascode, rppd | at 0.6 V | at 0.80 V | at 0.85 V |
|---|---|---|---|
| 8u/1u, 8u/0.5u, 40 um (as drawn) | -0.29 % | -0.82 % | -1.83 % |
| 8u/1u, 4u/0.5u, 40 um | -0.67 % | -1.81 % | -3.50 % |
| 8u/1u, 8u/0.5u, 30 um | -0.52 % | -1.16 % | -2.03 % |
| 8u/0.7u, 8u/0.5u, 34 um | -0.47 % | -1.04 % | -1.73 % |
| 8u/0.5u, 8u/0.5u, 28 um | -0.82 % | -1.63 % | -2.23 % |

A smaller rppd drop leaves the mirror devices with too little drain voltage, shorter units lose output resistance, and narrower cascodes need more drain voltage, so none of them gains headroom without breaking the 0.5 % of mirror_output or adding capacitance to IRAMP, and the mirror is unchanged. Its headroom at ss_cold_bcs stays open (edge_core notes).

## Layout

The layout is drawn by layout/ramp_mirror.py with the kit's PCells and is written to build/layout/ramp_mirror.gds by `make layout`. `make plots` renders it to doc/ramp_mirror.png.

![ramp_mirror layout](ramp_mirror.png)

Every unit is drawn as two half devices (4 um wide, ng=1) in parallel, so the input unit and the limiter unit can share the centroid of the six ramp units. The mirror row and the cascode row hold 16 half devices each in the column order B B B A C B B B B B B C A B B B, where A is the input (XMI, XMCI), B the ramp branch (XMR1 to XMR6, XMCR1 to XMCR6) and C the limiter branch (XML, XMCL). All three branches have their centroid in the middle of the row. Each cascode sits directly above its mirror device, and the mirror drain runs straight up into the cascode source on Metal1. The column pitch is 2 um.

Each row ends in a dummy half device on both sides (XMDM1, XMDM2, XMDC1, XMDC2), with gate, source and drain on VDDA. They are in the schematic as well, and LVS drops them as shorted devices.

| item | placement |
|---|---|
| mirror row | y = 0 to 4 um, gates joined by a poly bar and the Metal2 gate line |
| cascode row | y = 7.2 to 11.2 um, gates joined by a poly bar and the Metal2 IBIAS line |
| xin, xramp, xlim | Metal2 tracks between the rows |
| gate, IRAMP, IBLIM | Metal2 tracks above the cascode row |
| XRB (rppd) | along the top inside the well, so its body terminal is VDDA as in the schematic |
| XMCB | right of the rows |
| power-down switches | right of XMCB, the NMOS outside the well with its own substrate tie |
| VDDA | Metal1 bus on a well tie along the whole bottom edge |

The gate net reaches the rppd and the top gate track through a Metal3 strap at the right end of the rows. IBIAS reaches the other end of the rppd through a Metal3 strap at the left end. All PMOS devices and the rppd share one NWell. Every port is labelled on metal in the top cell, IBIAS, IRAMP and IBLIM at the left edge.

The cell is 56.6 um by 18.4 um (1042 um2), and Magic extracts 99 fF of wiring capacitance. DRC (zero errors) and LVS (match) pass. The body of the rppd is extracted as a node of its own with 4.4 fF to VDDA, which signoff ties to ground through 1e15 ohm. It does not touch the resistor's terminals.

The block configuration signoff/ramp_mirror.toml judges the extracted netlist with benches/mirror_output.sp. The bench sweeps IRAMP from 0 to 0.6 V with IBLIM into an NMOS diode and prints the current change.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| IRAMP at 0 V, extracted | 60.13 uA | 60.09 uA | 60.20 uA |
| change from 0 to 0.6 V, extracted (limit 0.5 %) | -0.181 % | -0.211 % | -0.201 % |
| change from 0 to 0.6 V, schematic | -0.187 % | -0.217 % | -0.207 % |

The extracted figures come from `signoff run signoff/ramp_mirror.toml` in a fresh clone of commit 150146b after `make layout`, and the schematic figures from `signoff sim signoff/ramp_mirror.toml mirror_output --schematic` at bde92bb, whose circuit and bench are the same. That run took 9.3 s of wall time and 21.7 s of CPU (19.7 s user, 2.1 s system) on 8 cores.

The mirror itself was not changed for the narrower M2 of the edge core. `signoff run signoff/ramp_mirror.toml -j 1` at cdb7ffc passes with the same figures as above (38 s of wall time, 35.8 s user and 2.4 s system), and mirror_output at the crossings of review/ramp_mirror_review.toml (`signoff sim review/ramp_mirror_review.toml mirror_output --corner CORNER`, extracted, cdb7ffc) gives:

| corner | IRAMP at 0 V | change from 0 to 0.6 V |
|---|---|---|
| ss_hot_low | 60.10 uA | -0.222 % |
| ff_hot_low | 60.16 uA | -0.322 % |
| ff_cold | 60.19 uA | -0.180 % |
| ss_cold_bcs | 60.12 uA | -0.276 % |
| ff_hot_wcs | 60.11 uA | -0.125 % |

The configuration also runs scripts/layout_rules.py on the GDS (LU.b, the wide-metal spacing rules and the port labels against the extracted netlist), which finds no violation. The planted fault tests/faults/ramp_mirror_no_substrate_tie.patch leaves out the substrate tie of the power-down NMOS, and layout_rules catches it (lu_b = 1).

Failures met on the layout and its checks:

The first DC sweep of mirror_output stopped at 0.6 V, and `meas ... at=0.6` found no point because the last step did not land on exactly 0.6 V. The sweep now runs to 0.65 V.

A command bench in an analog configuration must name its cell and read $SIGNOFF_NETLIST, so signoff refused the first layout_rules bench. layout_rules.py now takes the extracted netlist and counts the subcircuit's ports that have no label in the GDS, which is a real check of the layout and satisfies that rule. Its row also ran at every corner until it was given `corners = ["tt"]` with a reason.

The first PNG was square with the cell in a band across the middle, because the image size was taken from the viewport. layout_png.py now sizes the image from the top cell's box.
