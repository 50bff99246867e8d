# edge_core

The edge core gates the 60 uA ramp current onto TOP for exactly one carrier period. SQ is buffered twice for the detectors and twice more, separately, for the clocks of the ARM path. ARM passes two rising-edge flops clocked by SQ and then a retimer of two latches, so the enable of the first detector can only rise while SQ is low. The first detector (input device on SQ, enable device, feedback device that holds the fired state) then fires on the next rising edge and pulls the gate of M1 low through a NAND with ARM, so ARM low always opens M1. The second detector sees SQ through two inverters, a delay line of two inverters and a self-timed NAND pulse narrower. Two sharpening inverters follow the delay line. When SQ rises, a 4 um PMOS charges a 1.5 um by 1.5 um cap_cmim through an 8 um rppd (about 4 kohm), and an inverter on that node drives the second NAND input, so the pulse ends a fixed RC delay after it begins, whatever the slope of SQ. A 1 um NMOS clears the node while SQ is low. The enable of the second detector is EDGE1 delayed by eight inverters of the same cell as the delay line, and the detector raises the gate of M2 through a four-stage taper at the next rising edge.

M1 and M2 are 10 um PMOS switches in series from IRAMP to TOP, with their wells at VDDA. While they are not both on, IRAMP flows through one of two 4 um PMOS dump switches into a 1.5 kohm rppd to VSSA (about 0.1 V). The dump level keeps IRAMP within about 0.05 V of its value during the ramp, so the mirror stays saturated. The node between M1 and M2 is pulled to VSSA during reset, so every ramp starts from the same state. RST or PD clears the flops, the retimer and both detectors and closes the reset switch, a 4 um by 0.45 um sg13_hv_nmos from TOP to VSSA.

| port | direction | function |
|---|---|---|
| SQ | input | limiter output, 0.25 to 2.0 GHz |
| ARM | input | high arms the first detector, low opens M1 |
| RST | input | high resets TOP, detectors and ARM path |
| IRAMP | input | 60 uA from ramp_mirror |
| TOP | inout | top plate of cap_dac |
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

In core_timing the limiter drives SQ from a 2.0 GHz sine of 100 mV peak behind 50 ohm, biased from IBLIM of the mirror. The run starts from the operating point, where the limiter bias is already settled. At ss_cold SQ is then captured from the low side of the hysteresis and its high time grows from about 50 ps at the first edge (5 ns) to 200 ps at 14 ns, so RST falls at 17.6 ns and ARM rises at 18 ns. The deck gives no figure when SQ is below 40 % duty at the first edge, when the first detector does not fire, when a narrowed pulse is missing or does not reach 90 % of VDDA, or when the second detector does not fire.

Design failures met on the way:

The first transmission-gate latches of the ARM path lost data at ss_cold and 2.0 GHz. The slave latch was opened for only about 200 ps and its minimum-size gates could not flip the output in that time, so the feedback restored the old value and the first edge arrived cycles late. The latches were widened and given their own clock buffers, and the retimer now runs on the undelayed clock pair.

A pulse narrower of three minimum inverters gave 64 ps at ff_hot and 158 ps at ss_cold, which is a spread of 2.5 against the allowed 60 to 150 ps. An rppd delay made it worse, because a slow RC edge into an inverter at 1.08 V is itself strongly corner-dependent. Wider inverters (1.2 um and 3 um) with a 2 um and 3 um NAND gave the smallest spread found, 70 to 134 ps.

That narrower then gave no pulse at all at ss, 1.08 V and 85 C when SQ came through a kit NAND and inverter (42 % duty), so the second detector never fired and droop had no 0.5 ns hold at the ss_cold corner. The NAND and the first narrower inverter were driven straight from the second delay-line inverter, which reached only 0.7 V within the high time, below the switching point of the series pull-down of the NAND. Part of the width came from the slope of that edge, which also made the spread over the corners look smaller than that of the inverters alone. Two sharpening inverters now follow the delay line, and an RC one-shot ends the pulse. Behind the sharpening inverters, the three-inverter chain gave 60 to 146 ps over the corners at -40 and 85 C (scratch runs without mismatch), too close to both limits, while the RC brings it to 73 to 129 ps. Feeding the RC node straight into the NAND made the width depend on the switching point of the NAND, so at ss it fell to 15 to 73 ps or rose to 180 ps with small changes of the NAND sizes, and an inverter now sits between them. The first sharpening inverter has a strong pull-down because at 40 % duty its output must stay low long enough for the RC to end the pulse before SQ falls.

With the gates of M1 and M2 at VSSA the switches conduct only once the node between them is one PMOS threshold above VSSA. IRAMP therefore sits near 0.7 V at ss_cold whatever TOP is, and the pair drop is about 0.3 V at the top of the ramp instead of 0.15 V. This is acceptable only because the mirror keeps 0.36 V of headroom there. Wells tied to IRAMP lowered IRAMP by 0.04 V but doubled the bend of the transfer at ff_hot (2.5 mV), so the wells went back to VDDA.

The ff_hot transfer bent by 1.1 to 2.5 mV at 4 ns. The mirror current fell during the ramp because the cascode bias node of the mirror coupled to IRAMP. A gate capacitor on that node in ramp_mirror brought error_mv to 0.73 mV.

Held values were first sampled a fixed time after ARM. At ss_cold some ARM phases put the second edge only 170 ps before the sample and the figure jumped by 2.7 mV. The benches now sample TOP 0.5 ns after EDGE2 rises.

Still open:

The reset switch leaks far more than its 0.1 nA budget. At ff_hot and 85 C one bit-9 trial with TOP at about -0.27 V adds 2620 aC to TOP (5 mV, about 9 LSB), and 578 aC at tt. A 1 um by 0.45 um sg13_hv_nmos with its gate at VSSA and its source at -0.3 V conducts 68 nA (15 nA at 3 um length), so a thick-oxide device alone cannot meet the budget in this kit. A gate below VSSA, a bootstrapped reset switch, or a positive reset level would be needed.

The M2 gate edge is 21 to 46 ps against 20 ps. A larger final driver made it slower because the taper before it could not keep up.

A first fix of the reset leak was simulated and is not part of the design. The reset path became TOP to a thick-oxide switch in series with a thin-oxide switch to VSSA, and after RST fell the thick-oxide gate was tied to TOP through a small transmission gate while the middle node went to VDDA, so the thick-oxide switch sat at zero gate-source voltage above and below VSSA. One bit 9 trial then moved 17.5 aC at ff_hot and 7.8 aC at tt (droop bench with the trial charge integrated from the current into TOP), and core_linearity and the tt transfer still met their rows. The rest of the leak is the source junction of the switch, forward-biased at -0.3 V, at about 45 pA per um of width. The timing bench then stopped with a time step too small shortly before the end of every run, at every corner, so the change was held back until that is understood. Because the remaining leak is a junction that any switch on TOP carries, the fix is dropped. The search is to keep TOP at or above VSSA instead, with bit 9 decided against INN at VREF/2, so no junction on TOP is forward-biased.
