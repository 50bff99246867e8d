# edge_core

The edge core gates the 60 uA ramp current onto TOP for exactly one carrier period. SQ is buffered twice for the detectors. A separate first stage feeds one strong driver for each clock phase of the ARM path, so ck follows SQ after two inverters and ckb after three. ARM passes two rising-edge flops clocked by SQ and then a retimer of two latches, so the enable of the first detector can only rise while SQ is low. The first detector (input device on SQ, enable device, feedback device that holds the fired state) then fires on the next rising edge and pulls the gate of M1 low through a NAND with armeff, which is high while ARM is high or once the second detector has fired. ARM low therefore opens M1 in a frame without a second edge, and after a second edge M1 stays on until RST or PD clears the detectors. The second detector sees SQ through two inverters, a delay line of two inverters and a self-timed NAND pulse narrower. Two sharpening inverters follow the delay line. When SQ rises, a 4 um PMOS charges a 1.5 um by 1.5 um cap_cmim through an 8 um rppd (about 4 kohm), and an inverter on that node drives the second NAND input, so the pulse ends a fixed RC delay after it begins, whatever the slope of SQ. A 1 um NMOS clears the node while SQ is low. The enable of the second detector is EDGE1 delayed by eight inverters of the same cell as the delay line, and the detector raises the gate of M2 through a four-stage taper at the next rising edge.

M1 (10 um) and M2 (4 um) are PMOS switches in series from IRAMP to TOP, with their wells at VDDA. While they are not both on, IRAMP flows through one of two 3 um PMOS dump switches into a 1.5 kohm rppd to VSSA (about 0.1 V). The dump level keeps IRAMP within about 0.02 V of its value at the start of the ramp, so the mirror stays saturated. After the second edge M1 stays on, so the node between the switches (mid) is held at the dump level of IRAMP through the hold and does not move when ARM falls. The node between M1 and M2 is pulled to VSSA during reset, so every ramp starts from the same state. RST or PD clears the flops, the retimer and both detectors and closes the reset switch, a 4 um by 0.45 um sg13_hv_nmos from TOP to VSSA.

INN is the comparator's reference input, and the core gives it a copy of TOP's load. XMRN is a copy of XMRS on the same gate (rsw), and XM2N is an off PMOS of M2's size with its gate at VDDA, its outer diffusions at VSSA and INN on its middle diffusion, as TOP is on M2's. Every code moves by 512 (C_TOP - C_INN) / C_INN, about 1 LSB per fF, so INN must see the same junctions, the same wire and the same reset edge as TOP.

| port | direction | function |
|---|---|---|
| SQ | input | limiter output, 0.25 to 2.0 GHz |
| ARM | input | high arms the first detector, low opens M1 unless the second edge has come |
| RST | input | high resets TOP, detectors and ARM path |
| IRAMP | input | 60 uA from ramp_mirror |
| TOP | inout | top plate of cap_dac |
| INN | inout | reference input of the comparator, reset and loaded like TOP |
| EDGE1, EDGE2 | output | detector states to the controller |
| PD | input | high acts as RST |
| VDDA, VSSA | supply | |

The held voltage is the ramp current times the period plus a constant offset, set mainly by the slower second-edge path and by the charge needed to lift the node between the switches. The offset is left untrimmed.

| figure | bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| error_mv (8 periods, 4 ARM phases) | core_linearity | 0.21 | 0.19 | 0.73 |
| slope, mV/ns | core_linearity | 109.4 | 100.1 | 119.6 |
| pulse_ps | core_timing | 87.2 to 100.4 | 104.7 to 129.4 | 73.1 to 79.9 |
| enable_early_margin_ps | core_timing | 80.8 to 140.4 | 133.2 to 220.3 | 56.6 to 100.0 |
| enable_late_margin_ps | core_timing | 273.3 to 322.1 | 174.1 to 240.0 | 327.3 to 365.8 |
| M2 gate edge, 10 to 90 %, ps | core_timing | 27.9 to 33.0 | 40.5 to 46.0 | 20.9 to 25.0 |
| SQ high time at the first edge, ps | core_timing | 247 to 258 | 220 to 260 | 250 to 259 |
| droop_mv at 85 C | droop | 0.086 | 0.083 | 0.117 |
| neg_trial_charge_ac at 85 C (negative: TOP gains charge) | droop | -578 | -138 | -2620 |
| arm_sweep_error_lsb | arm_sweep | 0.006 | 0.019 | not run |
| supply current with PD high, bench current off | scratch transient | | | 245 nA |

These figures are from the schematic with the real cap_dac and comparator on TOP. The core_linearity and droop figures are from `signoff sim` runs of commit 29faf73, one corner each, with droop at 85 C on every corner. The core_timing ranges cover -40 and 85 C with 5 mismatch samples each (`signoff sim` with `--samples 5 --at temp=-40,85` of commit 79aaec8). The arm_sweep values are the deck's own reduction in the `make review` run of commit 0397019, and they and the supply current predate the present pulse narrower.

In core_timing the limiter drives SQ from a 2.0 GHz sine of 100 mV peak behind 50 ohm, biased from IBLIM of the mirror. The run starts from the operating point, where the limiter bias is already settled. At ss_cold SQ is then captured from the low side of the hysteresis and its high time grows from about 50 ps at the first edge (5 ns) to 200 ps at 14 ns, so RST falls at 17.6 ns and ARM rises at 18 ns. The deck gives no figure when SQ is below 40 % duty at the first edge, when the first detector does not fire, when a narrowed pulse is missing or does not reach 90 % of VDDA, or when the second detector does not fire. The clock drivers and the latches were resized after these runs (8d4c65b), and the schematic figures after that change are in the table of the extracted core below.

## Layout

The layout is drawn by layout/edge_core.py with the kit's PCells and written to build/layout/edge_core.gds by `make layout`. `make plots` renders it to doc/edge_core.png.

![edge_core layout](edge_core.png)

The core is one row of cells, 177 um by 12.1 um, with an LVS area of 2145 um2. VSSA runs on a Metal1 rail along the bottom and VDDA along the top, 10.9 um apart. Every NMOS hangs from a common line 4.8 um above VSSA and every PMOS stands 0.7 um above that line, in one NWell band for the whole row, so gate contacts and cell pins all sit in the gap between them. An inverter whose finger would exceed 4 um (NMOS) or 5 um (PMOS) is drawn with more fingers at the same total width, for example XDG2 with four. The latch, the flop and the detector are each one KLayout cell that is placed as often as the schematic uses it. Inside them the nets run on Metal2 tracks that Metal3 columns reach from the pins, with the clock pair below the pins where its columns are shortest. In the detector the output net also runs below the pins, on a Metal2 track over the NMOS row, so that its track and columns stay clear of x. At the top level each net runs on a Metal4 track given in the table NETS of the script, with a Metal3 column at each pin. Nets share a track only where they do not overlap, and every net that switches with the carrier has free tracks on both sides. The inverter chains are joined by short Metal1 links (the table JUMPERS).

| part | placement, left to right |
|---|---|
| ARM and reset inputs | XIAR1, XIAR2, XNRS, XIRS |
| ARM path | XSYA, XSYB, XRTM, XRTS |
| SQ buffers | XICK2, XICK1, XICK3, XICK4, XISQ1, XISQ2 |
| first edge | XDT1, XNG1, XIA3, XNA, XIG1, XIE1, XOE1 |
| second enable | XEN1 to XEN8 |
| narrower | XDL1, XDL2, XPS1, XMWP, XCW, XRW, XMWN, XPW1, XPS2, XNP, XIP |
| second edge | XDT2, XIE2, XOE2, XIG2, XJG2, XKG2, XDG2, XIH2, XIE3 |
| switches | XMD1, XM1, XM2, XMD2, then XMRM, XMRS, XMRN, XM2N and XRD |

The two detectors, the delay line and the enable chain are the same cells in the same orientation, so their delays track. XMD1, XM1, XM2 and XMD2 are placed symmetrically about one centre line, although M1 (10 um) and M2 (4 um) now differ in width. Their strips are joined by Metal2 buses over the devices, one height per net (IRAMP, dump, mid, TOP), and their gates are contacted below each device. TOP is the middle strip of XM2 and one Metal2 bus of 4.6 um to the drain of XMRS. XMRS is the thick-oxide device, and its gate contact is placed above its channel inside the PCell's oxide marker. The INN copy is the mirror image of TOP's part about the gap between XMRS and XMRN. XM2N stands where the mirror of XM2 falls, and INN runs on a Metal2 bus of the same 4.6 um from its middle strip to the drain of XMRN, at the height of TOP's bus. Above it a VSSA bus ties the outer strips of XM2N and drops to the rail where the mirror of XMRM's drain would be, in place of the mid bus above TOP, and the dump bus continues over both because XRD now lies beyond XM2N with its dump head at the far end. The gate of XM2N rises to the VDDA rail on Metal1 beside its last strip. XRD and the narrower's XRW lie along the row in the empty NMOS half. The top plate of XCW is strapped on TopMetal1 to a Metal5 island beside its plate and comes down to a Metal4 stub at the height of the VSSA rail, where the RC node of the narrower runs. Ten tap cells (a ptap1 on VSSA and a 1 um ntap1 on VDDA) are spread along the row, and layout_rules reports lu_b = 0.

TOP carries 2.27 fF of extracted wire and INN 2.20 fF, so INN is 0.07 fF (about 0.07 LSB) lighter (9277fa5, from the extracted netlist of the droop run below). Before M2 was narrowed (8d4c65b) the figures were 2.90 and 2.82 fF. The device junctions of the two nodes are drawn alike and extract with the same areas and perimeters.

| to | TOP, fF | INN, fF |
|---|---|---|
| mid and VSSA | 1.52 | 1.54 |
| VDDA and g2 | 0.34 | 0.36 |
| rsw | 0.19 | 0.15 |
| dump | 0.09 | 0.07 |
| each other | 0.08 | 0.08 |
| IRAMP | 0.03 | |
| g2b and others | 0.01 | 0.01 |
| total | 2.27 | 2.20 |

Where TOP couples to mid and g2, INN couples to VSSA and to the gate of XM2N at VDDA. Every net in the table is static when the comparator decides, so only the totals matter.

Most of the coupling to mid is the middle strip of XM2 between its two outer strips, and the same geometry couples INN to VSSA in XM2N. The largest wire loads elsewhere are rn (51 fF, half of it to the static rsw beside it), ckb (29 fF), ck (27 fF), g1 (12 fF) and g1b (11 fF).

`signoff run signoff/edge_core.toml` at 8d4c65b passes DRC, LVS (178 devices, 84 nets), extraction, the held-voltage row and layout_rules. The row is held_mv of core_hold, the voltage on a 20 um by 20 um cap_cmim 0.5 ns after EDGE2 for one 1 ns period, with the ramp current from an rppd of 16 um by 0.5 um and INN on a second cap_cmim of the same size. The run took 10.7 s of wall time and 40.2 s of CPU (38.3 s user, 1.8 s system) on 8 cores.

| figure | bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| held_mv, extracted | core_hold | 105.5 | 64.0 | 164.7 |
| held_mv, schematic | core_hold | 110.8 | 68.9 | 170.7 |

### Extracted core in the whole bench

The extracted core was checked at 8d4c65b in a scratch copy of signoff/weatherband.toml that adds the edge core's `layout` key, with `signoff sim COPY BENCH --corner CORNER`. core_timing ran with `--at temp=-40,85`, first with `--samples 0` and then with `--samples 5`, and droop with `--at temp=85`. The schematic figures come from the same copy with `--schematic`. Every figure below is from one nominal run unless it gives a range.

| figure | bench | corner | temp, C | extracted | schematic |
|---|---|---|---|---|---|
| error_mv | core_linearity | tt | 27 | 0.19 | 0.25 |
| error_mv | core_linearity | ss_cold | -40 | 0.36 | 0.26 |
| error_mv | core_linearity | ff_hot | 85 | 0.79 | 0.72 |
| slope, mV/ns (own fit of held.txt) | core_linearity | tt | 27 | 109.2 | 109.4 |
| slope, mV/ns (own fit of held.txt) | core_linearity | ss_cold | -40 | 100.0 | 100.2 |
| slope, mV/ns (own fit of held.txt) | core_linearity | ff_hot | 85 | 119.4 | 119.6 |
| pulse_ps | core_timing | tt | -40, 85 | 126.0, 119.2 | 96.8, 88.9 |
| enable_early_margin_ps | core_timing | tt | -40, 85 | 113.5, 156.4 | 94.0, 134.9 |
| enable_late_margin_ps | core_timing | tt | -40, 85 | 261.3, 224.6 | 310.2, 277.0 |
| g2_edge_ps | core_timing | tt | -40, 85 | 23.6, 26.8 | 28.2, 32.2 |
| pulse_ps | core_timing | ss_cold | -40, 85 | 167.6, 151.3 | 124.9, 109.5 |
| enable_early_margin_ps | core_timing | ss_cold | -40, 85 | 206.7, 255.3 | 155.5, 208.0 |
| enable_late_margin_ps | core_timing | ss_cold | -40, 85 | 125.0, 92.9 | 219.6, 182.5 |
| g2_edge_ps | core_timing | ss_cold | -40, 85 | 33.8, 37.7 | 40.9, 45.4 |
| pulse_ps | core_timing | ff_hot | -40, 85 | 97.1, 95.0 | 77.2, 73.6 |
| enable_early_margin_ps | core_timing | ff_hot | -40, 85 | 76.2, 110.5 | 64.3, 97.0 |
| enable_late_margin_ps | core_timing | ff_hot | -40, 85 | 327.1, 295.1 | 359.3, 330.2 |
| g2_edge_ps | core_timing | ff_hot | -40, 85 | 17.4, 20.0 | 21.2, 24.6 |
| droop_mv | droop | tt | 85 | 0.75 | 0.08 |
| droop_mv | droop | ss_cold | 85 | 0.58 | 0.07 |
| droop_mv | droop | ff_hot | 85 | 0.94 | 0.11 |

With five mismatch samples at each of -40 and 85 C (ten runs a corner) the extracted core gives these ranges.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pulse_ps | 114.5 to 129.7 | 133.7 to 170.8, six runs above 150 | 92.1 to 100.2 |
| enable_early_margin_ps | 112.9 to 169.3 | 205.8 to 283.2 | 74.7 to 120.1 |
| enable_late_margin_ps | 212.0 to 265.0 | 73.1 to 124.4 | 285.7 to 329.8 |

| bench | corner | CPU, extracted | CPU, schematic |
|---|---|---|---|
| core_linearity | tt | 452 s | 346 s |
| core_linearity | ss_cold | 463 s | 326 s |
| core_linearity | ff_hot | 531 s | 387 s |
| core_timing, 2 runs | tt | 84 s | 61 s |
| core_timing, 2 runs | ss_cold | 57 s | 49 s |
| core_timing, 2 runs | ff_hot | 131 s | 84 s |
| core_timing, 10 runs | tt | 368 s | not run |
| core_timing, 10 runs | ss_cold | 278 s | not run |
| core_timing, 10 runs | ff_hot | 453 s | not run |
| droop | tt | 351 s | 256 s |
| droop | ss_cold | 381 s | 228 s |
| droop | ff_hot | 363 s | 239 s |

CPU is user plus system time from /usr/bin/time for the whole `signoff sim` command, run with `-j 1` except the nominal ss_cold core_timing (`-j 2`).

With the clock pair and latches of 8d4c65b the extracted core meets core_linearity at every corner, and its 0.5 ns holds at ss_cold lie on the line of the longer periods. The enable margins of core_timing hold at every corner and sample, the tightest being 73 ps (late, ss_cold, 85 C) and 75 ps (early, ff_hot, -40 C). The ss_cold droop run now holds after a 0.5 ns period at 85 C as well. core_timing misses only its pulse_width row, at ss_cold, and droop meets its row at every corner but is eight times the schematic's (both under Still open).

### Short periods at the slow crossing

At ss, 1.08 V, -40 C with passives bcs, core_linearity on the extracted core of 9bfbf7a read 2.53 mV. The 0.5 ns holds lay 4.11 mV above the line through the 1 to 4 ns holds, whose residuals stayed within 0.35 mV, so the gate closed about 35 ps late at 2.0 GHz (`signoff sim review/weatherband_review.toml core_linearity --corner ss_cold_bcs -j 1`, 978 s of CPU).

The cause was found in a scratch copy of the bench's own run deck, with the extracted netlist of that run, one ARM phase, and probes on the narrower, the second detector and the M2 gate driver. The times below are measured from the start of the pulse that fires the second detector (50 % of VDDA).

| at ss_cold_bcs, 9bfbf7a | 1.0 GHz | 2.0 GHz |
|---|---|---|
| gate open (g1 falling to g2 rising) less the period, ps | 486.5 | 519.1 |
| narrowed pulse width, ps | 143.7 | 137.1 |
| rc before the pulse, V | -0.11 | -0.05 |
| en2 high before the pulse, ps | 637 | 130 |
| x at 50 %, ps | 70.3 | 70.5 |
| lowest x within the pulse, V | 0.138 | 0.158 |
| out2 at 50 % and 90 %, ps | 178, 334 | 190, 387 |
| g2a at 50 %, ps | 305 | 346 |
| g2 at 50 %, ps | 463 | 508 |

The narrower itself was sound at 2.0 GHz. rc was cleared below VSSA before every pulse, both pulses reached full swing, and en2 was fully high well before the second pulse. What changed was the second detector. x fell in the same 70 ps, but the pulse ended before out2 was high enough to turn on the 0.5 um feedback device, and x then rose back to 0.31 V (1.0 GHz) or 0.35 V (2.0 GHz), so out2 took 160 to 200 ps from 50 % to 90 %. The extraction showed 2.36 fF of wire between x and out2 in the detector cell, whose Metal2 tracks ran side by side, and this coupling across the output inverter pushed x up while out2 rose. The 2.0 GHz pulse is 6 ps shorter because rc starts from a higher level after the shorter low time of SQ, which left x 20 mV higher at the end of the pulse and made the slow settling of out2 about 40 ps longer. The same cell is used for the first detector, where x and out1 coupled 2.37 fF, but its input stays high for half a period, so x is held low until out1 has settled.

Four changes were tried on the extracted netlist in the same scratch deck, as the 2.0 GHz excess of gate time over the 1.0 GHz case. The x to out coupling moved to rn in both detectors gave -8.1 ps, and halved gave +0.7 ps. The feedback pair of the second detector at 1 um gave +34.9 ps, because its gate load slowed out2 further, and a keeper of 1 um length gave +28.1 ps.

The fix is in the detector cell of layout/edge_core.py. Its output net now runs on a Metal2 track below the pins, over the NMOS row, while x stays on the track above them, so only the pads of the output inverter and of the hold and keeper devices remain close. Magic now extracts 0.74 fF between x and out in each detector. A first attempt put the static rn track between x and out above the pins, which left 1.61 fF, because the out columns still ran beside those of x and crossed the x track. No device changed, so the schematic is unchanged. The first detector shares the cell, so its output now settles faster too, and the first edge reaches g1 about 35 ps earlier. In the scratch deck the new extraction gives -2.7 ps of excess, with out2 at 90 % 201 and 213 ps after the pulse starts.

With the new layout (commit 3c25747, `signoff sim` one corner each, `-j 1`), core_linearity gives these figures. The offset of the 0.5 ns holds is their mean against the line fitted through the 1 to 4 ns holds.

| corner | configuration | error_mv before | error_mv after | 0.5 ns offset before, mV | 0.5 ns offset after, mV | CPU after, s |
|---|---|---|---|---|---|---|
| ss_cold_bcs | review | 2.53 | 0.53 | +4.11 | -0.60 | 895 |
| ss_hot_low | review | 0.72 | 0.67 | not run | -1.02 | 847 |
| ss_cold | review | 0.36 | 0.72 | not run | -1.01 | 957 |
| tt | weatherband | 0.19 | 0.21 | not run | -0.27 | 839 |
| ff_hot | weatherband | 0.79 | 0.77 | not run | -0.54 | 880 |

The earlier figures are from the run of 9bfbf7a above (ss_cold_bcs), the design review (ss_hot_low) and the table of the extracted core at 8d4c65b (the rest), and only the first was rerun here.

core_timing on 3c25747 (`signoff sim signoff/weatherband.toml core_timing`, tt with `--samples 5 --at temp=-40,85`, ss_cold and ff_hot with `--samples 0 --at temp=-40,85`) gives these figures. The tt column covers ten mismatch runs and the nominal pair.

| figure | tt | ss_cold, -40 and 85 C | ff_hot, -40 and 85 C |
|---|---|---|---|
| pulse_ps | 114.6 to 129.8 | 167.6, 151.3 | 97.1, 95.0 |
| enable_early_margin_ps | 95.3 to 150.6 | 168.4, 224.5 | 64.9, 97.6 |
| enable_late_margin_ps | 230.9 to 282.2 | 162.7, 123.4 | 338.4, 307.8 |
| g2_edge_ps | 23.0 to 27.3 | 34.1, 36.6 | 17.4, 20.3 |
| CPU, s | 1206 | 136 | 189 |

The early margin at ff_hot and -40 C fell from 76.2 to 64.9 ps, because the first detector is faster and en2 now rises earlier. The late margin at ss_cold and 85 C rose from 92.9 to 123.4 ps for the same reason. The pulse itself did not change, so pulse_width_corners still misses at ss_cold (see Still open).

At the five crossings (`signoff sim review/weatherband_review.toml core_timing --corner ss_hot_low,ff_hot_low,ff_cold,ss_cold_bcs,ff_hot_wcs -j 2` on 3c25747, nominal, 440 s of CPU) both enable margins hold, and the pulse misses only at ss_hot_low, which is the ss_cold corner at 85 C and gives the same 151.3 ps.

| figure | ss_hot_low | ff_hot_low | ff_cold | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| pulse_ps | 151.3 | 106.4 | 97.1 | 142.2 | 113.6 |
| enable_early_margin_ps | 224.5 | 150.6 | 64.9 | 194.2 | 79.1 |
| enable_late_margin_ps | 123.4 | 243.5 | 338.4 | 162.5 | 307.8 |
| g2_edge_ps | 36.6 | 27.2 | 17.4 | 33.8 | 19.9 |

`signoff run signoff/edge_core.toml` on the working tree of 3c25747 passed DRC, LVS, extraction, held_mv and layout_rules in 57 s of wall time and 99 s of CPU (two cores).

Design failures met on the way:

The first transmission-gate latches of the ARM path lost data at ss_cold and 2.0 GHz. The slave latch was opened for only about 200 ps and its minimum-size gates could not flip the output in that time, so the feedback restored the old value and the first edge arrived cycles late. The latches were widened and given their own clock buffers, and the retimer now runs on the undelayed clock pair.

A pulse narrower of three minimum inverters gave 64 ps at ff_hot and 158 ps at ss_cold, which is a spread of 2.5 against the allowed 60 to 150 ps. An rppd delay made it worse, because a slow RC edge into an inverter at 1.08 V is itself strongly corner-dependent. Wider inverters (1.2 um and 3 um) with a 2 um and 3 um NAND gave the smallest spread found, 70 to 134 ps.

That narrower then gave no pulse at all at ss, 1.08 V and 85 C when SQ came through a kit NAND and inverter (42 % duty), so the second detector never fired and droop had no 0.5 ns hold at the ss_cold corner. The NAND and the first narrower inverter were driven straight from the second delay-line inverter, which reached only 0.7 V within the high time, below the switching point of the series pull-down of the NAND. Part of the width came from the slope of that edge, which also made the spread over the corners look smaller than that of the inverters alone. Two sharpening inverters now follow the delay line, and an RC one-shot ends the pulse. Behind the sharpening inverters, the three-inverter chain gave 60 to 146 ps over the corners at -40 and 85 C (scratch runs without mismatch), too close to both limits, while the RC brings it to 73 to 129 ps. Feeding the RC node straight into the NAND made the width depend on the switching point of the NAND, so at ss it fell to 15 to 73 ps or rose to 180 ps with small changes of the NAND sizes, and an inverter now sits between them. The first sharpening inverter has a strong pull-down because at 40 % duty its output must stay low long enough for the RC to end the pulse before SQ falls.

With the gates of M1 and M2 at VSSA the switches conduct only once the node between them is one PMOS threshold above VSSA. IRAMP therefore sits near 0.7 V at ss_cold whatever TOP is, and the pair drop is about 0.3 V at the top of the ramp instead of 0.15 V. This is acceptable only because the mirror keeps 0.36 V of headroom there. Wells tied to IRAMP lowered IRAMP by 0.04 V but doubled the bend of the transfer at ff_hot (2.5 mV), so the wells went back to VDDA.

The ff_hot transfer bent by 1.1 to 2.5 mV at 4 ns. The mirror current fell during the ramp because the cascode bias node of the mirror coupled to IRAMP. A gate capacitor on that node in ramp_mirror brought error_mv to 0.73 mV.

Held values were first sampled a fixed time after ARM. At ss_cold some ARM phases put the second edge only 170 ps before the sample and the figure jumped by 2.7 mV. The benches now sample TOP 0.5 ns after EDGE2 rises.

The reset switch leaked far more than its 0.1 nA budget while the first search took TOP to about -0.3 V in every bit 9 trial. At ff_hot and 85 C one trial added 2620 aC to TOP (5 mV, about 9 LSB), and 578 aC at tt. A 1 um by 0.45 um sg13_hv_nmos with its gate at VSSA and its source at -0.3 V conducts 68 nA (15 nA at 3 um length), so a thick-oxide device alone cannot meet the budget in this kit. A reset path with a gate that followed TOP (a thick-oxide switch in series with a thin one, the thick gate tied to TOP after reset) still moved 17.5 aC at ff_hot through the forward-biased source junction, which any switch on TOP carries, and the timing bench then stopped with a time step too small near the end of every run. The fix is in the search instead. Bit 9 idles set and is decided against INN at VREF/2, so TOP stays at or above VSSA (cap_dac notes), and droop_negative_trial now reads -0.52 to 0.26 aC at 85 C.

The switch pair bent the top of the ramp at ff, 1.08 V, 85 C with bcs passives (ff_hot_low, a crossing of the review configuration). core_linearity read 1.30 mV there against the 1.2 mV row at 9bfbf7a, with the 4 ns hold 1.3 mV below the line and the 2.5 and 3 ns holds 0.7 mV above it. A scratch copy of the bench at 4 ns, with a probe source between the mirror and the core, showed that the mirror stays saturated (its xramp node moved by 1 mV over the ramp and its gate by 0.5 mV) and that M2 does not. With its gate at VSSA, M2 is saturated only while TOP is below its threshold, about 0.4 V at ff and 85 C, where the low supply also gives the least body effect. Above that, mid and IRAMP must rise with TOP to keep 60 uA flowing, and the current that charges them is lost from TOP. Between TOP of 0.1 V and 0.5 V the slope of TOP fell from 119.6 to 114.6 mV/ns, while mid rose at 8 and then 41 mV/ns and IRAMP at 5 and then 29 mV/ns. IRAMP carries about 75 fF (51 fF of it at the output of the extracted mirror, mostly the overlap of the 48 um of cascodes, from an AC run) and mid about 15 fF, so about 2.3 uA missed TOP at the top of the ramp. At ss, 1.08 V, -40 C with bcs passives the threshold is about 0.15 V higher, the slope stayed at 119.4 mV/ns up to TOP of 0.45 V, and mid and IRAMP sat at 0.70 and 0.76 V.

No size moves that knee above the highest hold, because it is set by the threshold of M2 and its gate cannot go below VSSA. A narrower M2 runs at a larger overdrive, so mid leaves its saturated level more gradually and the line absorbs more of the loss. The candidates were compared on the extracted netlist with edited widths, one ARM phase per period (scratch runs, 4 CPU minutes each):

| M1, M2 | error_mv, ff_hot_low | error_mv, ff_hot | IRAMP at ss_cold_bcs, TOP 0.5 V (DC) |
|---|---|---|---|
| 10 um, 10 um (9bfbf7a) | 1.29 | not run | 0.77 V |
| 10 um, 4 um | 0.83 | 0.51 | 0.82 V |
| 20 um, 4 um | 0.64 | 1.04 | 0.80 V |

M1 stays at 10 um. At 20 um its gate edge kicked mid to -0.42 V at turn-on (-0.25 V at 10 um), the charge needed to lift mid again left the 0.5 ns hold at ff_hot 1.0 mV above the line, and the held voltage at 0.5 ns there fell by 27 mV. M2 is now 4 um and its INN copy XM2N with it. The narrower M2 raises IRAMP by about 0.05 V at every corner, so the dump switches went from 4 um to 3 um, which puts the dump level of IRAMP again within 0.02 V of its level at the start of the ramp (0.72, 0.78, 0.62 and 0.65 V at tt, ss_cold_bcs, ff_hot_low and ff_hot in DC runs of the dump path) and takes some junction off IRAMP.

The price is headroom at ss_cold_bcs, where the mirror output now sits at its knee. In a scratch run of the extracted core and mirror at 4 ns (9277fa5) IRAMP rose from 0.79 V to 0.81 V over the ramp and the cascodes kept only 0.09 V between xramp (0.90 V) and IRAMP. The current at the probe fell from 58.8 uA to 58.3 uA between TOP of 0.2 V and 0.5 V, and the slope of TOP from 118.9 to 116.8 mV/ns, where it stayed within 1 % before the change. The headroom budget of the plan (switch pair 0.15 V, mirror output 0.33 V) is therefore not met at ss_cold_bcs, because the pair alone takes about 0.8 V there. The mirror was left as it was, because the DC sweeps below (ramp_mirror notes) found no cascode bias or unit size that gains headroom without losing the mirror_output row or adding output capacitance to IRAMP.

The extracted droop was 0.58 to 0.94 mV against 0.07 to 0.11 mV in the schematic (8d4c65b). It was no leak but one step on TOP when ARM fell, 30 ns after it rose. At ff_hot and 85 C TOP rose by 0.87 mV between 30.5 and 32 ns while mid rose from 0.62 V to 0.90 V, and TOP then stayed at its new level to the end of the run (scratch copy of droop with the 0.5 ns period alone and probes on TOP and mid). M1 was opened by ARM low after the second edge had already opened M2, so mid floated and the gate edge of M1 lifted it. TOP couples to mid through wire, mostly the middle strip of XM2 between its outer strips, and no neighbour of INN moves, so the step appeared between TOP and INN. Since 9277fa5 the gate of M1 is NAND(out1, armeff) with armeff = NAND(armc, e2b), where armc is armi inverted once more (XIA3). M1 now stays on from the second edge until RST or PD clears out1, and mid stays tied to the dump level of IRAMP. ARM low still opens M1 in a frame without a second edge, and the first edge still reaches g1 through the same XNG1 with armeff high before it: in the 4 ns scratch runs at ss_cold_bcs M1 turned on at 12.786 ns before and after the change. RST and PD still open M1, because they clear out1 through rn, which was checked in the netlist and not in a run that resets after a hold. The narrower M2 also brought the wire from TOP to mid from 1.55 fF to 1.00 fF.

XIA3 and XNA were first placed between XDT1 and XNG1, with e2b brought from XIE2 over 60 um of Metal4. XIE2 is a minimum inverter, so EDGE2 rose 0.2 to 0.3 ns later than before at ss_cold_bcs (4.99 ns against 4.72 ns at 0.5 ns and the first ARM phase). core_linearity samples TOP 0.5 ns after EDGE2 and ends its run 1.5 ns after six periods, so at 0.5 ns and the ARM phases 0.5 and 0.75 the sample fell after the end of the run and the bench gave no value (review run of 9277fa5). The held voltages were unchanged, because the gate of M2 is driven from out2 and not from e2b. Since cdb7ffc XIA3 and XNA sit beside XIH2, e2b runs 12 um on track 11, and armi and armeff carry the long wires, which are static during the ramp.

That did not end the trouble at ss_cold_bcs. With armi now running to XIA3 at the far end of the row, the ARM path of cdb7ffc took its first edge one SQ cycle later at 0.5 ns for three of the four ARM phases (EDGE2 at 5.37 ns), and the bench again gave no value. The 0.5 ns hold of the one phase that was sampled was 0.0871 V, about 13 mV above the line through 1 to 4 ns, against about 2.5 mV before these changes (scratch runs at one phase). Since the merge with the detector routing of 3c25747, XIA3 and XNA sit beside XNG1, so armi runs no further than it did to XNG1 before, and armeff links two neighbours. The second-edge term comes from its own minimum inverter XIE3 on g2, placed beside M2's driver, whose output g2n runs the long way on track 13, between the static g1b and en2. Neither e2b nor armi carries more wire than before, and armeff = NAND(armc, g2n) is ARM or g2. The long wire is static during the ramp, because g2n only has to settle before ARM falls.

The first edge core with armeff stopped core_hold at ss_cold with nan in the operating point, in the schematic as well as extracted, while the circuit with only the narrower M2 or only armeff converged. The bench now uses the KLU solver, with which it converges and gives the same held voltage (62.49 mV) as with a tiny shunt conductance on every node.

Figures after the changes, each from one `signoff sim` run of the named commit (all four ARM phases, 85 C for droop):

| figure | corner | before | after | command, commit |
|---|---|---|---|---|
| error_mv | ff_hot_low | 1.30 | 0.90 | `signoff sim review/weatherband_review.toml core_linearity --corner ff_hot_low`, 9bfbf7a and 9277fa5 |
| error_mv | ff_hot | 0.79 (README, b1ae32b) | 0.58 | `signoff sim signoff/weatherband.toml core_linearity --corner ff_hot`, 9277fa5 |
| error_mv | tt | 0.19 (README, b1ae32b) | 0.19 | the same at tt, cdb7ffc |
| error_mv | ss_cold_bcs | 2.53 (review case 28) | no value, see above | review configuration, 9277fa5 and cdb7ffc |
| droop_mv, extracted | ff_hot | 0.946 (README) | 0.228, and 0.294 at cdb7ffc | `signoff sim signoff/weatherband.toml droop --corner ff_hot`, 9277fa5 |
| droop_mv, schematic | ff_hot | 0.11 (8d4c65b) | 0.046 | the same with `--schematic`, 9277fa5 |
| droop_mv, extracted | tt | 0.76 (README) | 0.226 | 9277fa5 |
| droop_mv, schematic | tt | 0.08 (8d4c65b) | 0.017 | 9277fa5 |
| droop_mv, extracted | ss_cold | 0.611 (README) | 0.106 | 9277fa5 |
| droop_mv, schematic | ss_cold | 0.07 (8d4c65b) | 0.024 | 9277fa5 |

The extracted droop lies within 0.21 mV of the schematic figure at every corner at 9277fa5, and within 0.25 mV at ff_hot at cdb7ffc, where the long armi and armeff wires were added. What remains of it (about 0.2 mV at tt and ff_hot, at both periods) was not traced. signoff refuses the schematic droop at tt as a figure that seems to lack its unit's prefix (0.017 mV against 1.2 mV), although it is printed in mV. `signoff run signoff/edge_core.toml -j 1` passes at cdb7ffc (DRC, LVS, extraction, held_mv 148.5, 58.0 and 95.0 mV at ff_hot, ss_cold and tt, layout_rules), with an area of 2185 um2.

With the detector routing and the switch pair merged and XIE3 in place (commit 9abc7bb, figures from the working tree just before it), core_linearity is met at the three corners of CI and the five crossings, and droop at every corner (`signoff sim review/weatherband_review.toml core_linearity --corner tt,ss_cold,ff_hot,ss_hot_low,ff_hot_low,ff_cold,ss_cold_bcs,ff_hot_wcs -j 6`, two ARM phases a period since the CPU cut of the macro notes, and `signoff sim signoff/weatherband.toml droop --corner tt,ss_cold,ff_hot -j 2`). `signoff run signoff/edge_core.toml` passes on the same tree (2199 um2).

| figure | tt | ss_cold | ff_hot | ss_hot_low | ff_hot_low | ff_cold | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|---|
| error_mv | 0.194 | 0.306 | 0.604 | 0.646 | 0.932 | 0.307 | 0.756 | 0.212 |
| droop_mv at 85 C, extracted | 0.156 | 0.109 | 0.232 | | | | | |

Still open:

The M2 gate edge is 21 to 46 ps against 20 ps. A larger final driver made it slower because the taper before it could not keep up.

With the extracted core the narrowed pulse was 158 to 171 ps at ss_cold and -40 C and up to 156 ps at 85 C (five samples each), above the 150 ps row, against 125 ps in the schematic at -40 C. The RC node of the narrower carries 5.1 fF of wire (2.2 fF to VSSA, 1.3 fF to ps1 and 0.8 fF to pw1, both of which swing against it), which adds to the 1.5 um by 1.5 um XCW. Three attempts to bring it inside 150 ps were made and are not kept, so the row stays pending with its figure. First, XRW was shortened from 8 um to 6.4 um for that wire: the pulse fell to 133 to 144 ps at ss_cold and -40 C, but at ss, 1.08 V, 85 C it was 100 to 112 ps, and in one of five samples the second detector missed a 104 ps pulse, because its 1 um input and enable devices could not pull x through the inverter threshold within it. Second, with both devices of the detector cell at 2 um, the extra gate load on the pulse node left the second pulse at 0.86 V, a runt, in that sample. Third, with XIP at 2 um and 4 um to drive that load, the larger input of XIP slowed the NAND output instead, and three of the five samples at 85 C gave runts (0.77 to 1.0 V peak). The rppd sets a shorter pulse when hot while the gates around it get slower, so the one-shot has too little margin at ss and 85 C for a shorter RC. The design keeps XRW at 8 um, 1 um detector devices and XIP at 1 um, where every sample gives both pulses and both margins. The detector routing of 3c25747 left the pulse as it was (167.6 and 151.3 ps at ss_cold, nominal). A shorter RC was not tried again with that detector, because the 0.5 ns hold at ss_cold_bcs depends on the detector settling within the pulse.

At 1.08 V the 0.5 ns holds now lie 0.6 to 1.0 mV below the line (ss_cold, ss_hot_low, ss_cold_bcs), which is within the row but is the largest part of its figure there. In the scratch deck at ss_cold_bcs, two paths are period-dependent by about 5 ps each. ps1 falls 5 ps earlier after the 250 ps low time of SQ at 2.0 GHz, because the delay line of 0.2 um long inverters has not settled, and g1 falls 5 ps later behind the first detector. These were not mended.

Failures met on the layout:

The detector cell first ran x and out on neighbouring Metal2 tracks above the pins, which coupled them by 2.36 fF. At ss_cold_bcs the second detector then settled slowly after the short narrowed pulse, and its timing depended on the carrier period, so core_linearity read 2.53 mV. The output now runs below the pins (see Short periods at the slow crossing).

The first DRC found Metal1 notches of 0.025 um in every NAND and NOR gate, because the output pad sat between the two strips of the output jog. The pad now sits on the PMOS output strip.

The pSD of the four switch PMOS, drawn 0.6 um apart, left gaps of 0.24 um (pSD.b, 0.31 um). One pSD box now covers all four.

The internal node of the series stack with 0.5 um fingers was a Metal1 strip of 0.08 um2 (M1.d, 0.09 um2). The strip is lengthened by 0.2 um towards VSSA.

core_hold at ss_cold first found no EDGE2, because the extracted core took its first edge one period later than the schematic and the second edge came after the end of the 6 ns run. The run is now 8 ns long.

The first layout (20d9cf3) gave every top-level net its own Metal4 track at 0.45 um pitch, in the order of the netlist. Neighbouring tracks coupled 21 fF between ck and ckb, 11 fF between ckb and sqi and 25 fF between rn and rsw, so ck and ckb carried about 50 fF each. At tt and 2.0 GHz the retimer then raised en1 while SQ was high, the first detector fired on en1 and not on an SQ edge, and error_mv rose to 2.65 mV at the 0.5 ns point against 0.18 mV in the schematic. At ss_cold en1 never rose. Carrier-rate nets now have free tracks on both sides, the SQ and clock buffers sit beside the first detector and the retimer, and the clock pair runs next to the pins, which brought ck and ckb to 27 and 29 fF, sqi from 19 to 5 fF and error_mv at tt to 0.16 mV.

At ff_hot the narrower of 129dea5, drawn in the first layout, gave 56.8 ps against the 60 ps row. The self-timed narrower of 29faf73, drawn since e0a7c4a, gives 94.7 ps there. In its first placement XPS2 drove ps2 across the RC one-shot, the ps2 track ran beside ps1, and at ss_cold the pulse shrank to 52 ps and no longer reached full swing. XPS2 now sits beside XNP and drives it through a Metal1 link.

With the wiring of eafd9e6 the ARM path lost carrier cycles at ss_cold and 2.0 GHz. XICK1 drove ckb from SQ and XICK2 drove ck from ckb, both 1.5 um by 3 um. With 29 fF of wire on ckb, 27 fF on ck and 7 fF between the two, ckb fell only to 0.15 V and ck rose only to 0.57 V, so the transmission gates never opened fully and every latch passed its data one or more cycles late. Larger drivers in the same chain (2 um by 4 um and 3 um by 6 um) still left ck at a peak of 0.98 V and a high time of 150 ps, because XICK1 could not follow the slow edges of SQ with XICK2 on its output. Since 8d4c65b the clock pair comes from one shared first stage, XICK1 at 2 um by 4 um, which keeps the load on SQ small, and one 3 um by 6 um driver for each phase, XICK2 for ck and XICK3 with XICK4 for ckb. Both phases then swing fully, with ckb 40 to 60 ps after ck. Each latch still took about 250 ps from its clock to its output, so en1 rose within about 20 ps of sqi and the first detector was left to a race between en1 and its SQ edge. Wider transmission gates (1.5 um and 3 um), a 2 um NAND and a 2 um by 3 um output inverter in the latch brought en1 to 75 ps before sqi rises, at ss process, 1.08 V and -40 C with the extracted core (a scratch copy of core_timing that saves the ARM path nodes).
