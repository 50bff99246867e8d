# Limiter design notes

The limiter is a 50 ohm rppd termination followed by three AC-coupled inverter stages and an output gate with hysteresis. Each stage has its PMOS gate coupled apart and biased through a 26 kohm rppd from its own PMOS diode, which carries 20 uA scaled from IBLIM, so the stage current is set by the mirror ratio and not by the thresholds. The NMOS gate is self-biased by a 10.4 kohm rppd from the output. The stages taper (stage currents about 510, 360 and 180 uA at tt) because each drives a smaller next stage. The feedback rppd of every stage ends on its own subcircuit port, so a loop-gain probe can be placed in series with it.

The feedback rppd also shapes the gain. With 52 kohm every stage had its full gain up to its own pole, so the limiter had 57 dB at 250 MHz and 41 dB at 2 GHz, and noise without a carrier was amplified 16 dB more than the fastest carrier. At 10.4 kohm the gain from RFIN to the third stage is 41 dB at 250 MHz, peaks at 45 dB near 700 MHz and is 39 dB at 2 GHz (tt), which still limits a 50 mV carrier hard at every frequency of the band.

The output gate sees the third stage through a 125 fF coupling capacitor. Its input rests a quarter of the way from a replica trip point towards SQ (rppd of 52 and 156 kohm), which gives 0.12 to 0.17 V of hysteresis. A first inverter with a light load, two buffer inverters and a NOR with PD drive SQ.

## Results

Transient figures have the edge core (ARM low, RST high) and 5 fF on SQ, a 50 ohm source, and start from the operating point with the carrier on. Amplitudes are peak values at RFIN. Duty and delay are taken over 15 to 30 ns, the delay from the falling zero crossing at RFIN to the next rising mid-rail crossing of SQ. Supply current is the limiter alone. Unless a row says otherwise, every figure is from commit eb5c9c6. The gain, .noise, duty, delay and supply figures come from scratch decks of the same circuit that are not part of the project, the others from `signoff sim` of the bench named in the row.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain at 2 GHz, RFIN to third stage (.ac) | 39.3 dB | 37.3 dB | 40.3 dB |
| highest gain, RFIN to third stage (.ac) | 44.8 dB at 710 MHz | 44.0 dB at 560 MHz | 44.6 dB at 800 MHz |
| SQ duty, 2 GHz, 50 / 100 / 600 mV peak | 49.5 / 50.3 / 50.2 % | 44.6 / 45.5 / 45.9 %, still settling towards 50 % | 50.4 / 50.7 / 50.0 % |
| delay, 2 GHz, 50 / 100 / 600 mV peak | 270 / 253 / 219 ps | 387 / 368 / 326 ps | 211 / 197 / 168 ps |
| full swing, every cycle, 50 to 600 mV | yes | yes | yes |
| supply current, 2 GHz, 100 mV peak | 1.15 mA (1.38 mW) | 0.85 mA | 1.48 mA |
| SQ duty, 250 MHz, 100 / 600 mV peak, one edge each way per cycle | 49.4 / 50.3 % | 51.5 / 51.4 % | not run |
| worst stage phase margin (stability) | 75.7 deg | 76.8 deg | 76.2 deg |
| self-bias settling after release (startup) | 121.2 ns | 148.5 ns | 98.0 ns |
| SQ rising edges without a carrier, 5 mismatch samples (no_carrier) | 0 in every sample | 0 in every sample | 0 in every sample |
| third-stage noise in no_carrier, 5 mismatch samples | 24.4 to 28.1 mV rms | 22.2 to 25.3 mV rms | 23.8 to 27.4 mV rms |
| third-stage noise, .noise | 12.5 mV rms | 10.1 mV rms | 13.5 mV rms |
| code change, 2.0 GHz, amplitude bench, source 0.1 to 0.6 V behind 50 ohm (about 50 to 300 mV at RFIN) | 0 LSB (codes 123, 123, 123) | 0 LSB (codes 134, 134, 134) | 1 LSB (codes 124, 123, 124) |
| power-down current of the macro, PD high, IBLIM off (powerdown) | 0.018 uA | not run | 0.90 uA |

The no_carrier bench injects 0.28 mV rms at RFIN from 130 ns and counts rising SQ crossings over 100 ns. The same noise at RFIN gives twice the .noise figure on the third stage output, so the bench keeps its margin of two over the limiter's own noise. In a scratch copy of the deck, twice the bench's noise level gave no edge in mismatch sample 4 at tt, with the output gate's input coming no closer than 33 mV to the replica trip point. Without mismatch at tt, four times the level gave no edge and eight times gave 62, so the count does see edges.

The limiter feeds the edge core in core_timing (2.0 GHz, 50 mV at RFIN through the 50 ohm source), whose rows were run without mismatch at -40 and 85 C.

| core_timing | tt -40 C | tt 85 C | ss_cold -40 C | ss_cold 85 C | ff_hot -40 C | ff_hot 85 C |
|---|---|---|---|---|---|---|
| SQ high time at the first edge | 246.9 ps | 249.7 ps | 218.4 ps | 243.1 ps | 249.1 ps | 252.3 ps |
| pulse_ps | 96.7 | 88.8 | 125.5 | 109.9 | 77.2 | 73.9 |
| enable_early_margin_ps | 93.1 | 134.2 | 154.3 | 207.1 | 64.6 | 96.8 |
| enable_late_margin_ps | 310.9 | 277.8 | 219.6 | 182.2 | 358.8 | 330.0 |

With the 52 kohm feedback (commit 11a262b) the ss_cold runs gave an SQ high time of 229.2 and 247.1 ps, and pulse and margins within 1 ps of those above. With the 5 mismatch samples of the rows at ss_cold, the SQ high time at -40 C spread from 206.0 to 231.2 ps (220.4 to 241.5 ps with 52 kohm), and every row was met (pulse_ps 103.4 to 131.4, enable_early_margin_ps from 146.9, enable_late_margin_ps from 178.3 at -40 and 85 C). The bench gives no figure below 200 ps.

With the kit's mismatch sections at tt (seeds 1 to 5), the 2 GHz, 100 mV duty spreads from 49.9 to 50.8 % and the delay from 248 to 257 ps (50.6 to 51.6 % and 270 to 281 ps with 52 kohm).

| crossing, 2 GHz, 100 mV peak, 52 kohm feedback (fe4f5c9) | duty | full swing |
|---|---|---|
| ff, bcs passives, 1.08 V, 85 C | 52.3 % | yes |
| ss, bcs passives, 1.2 V, 27 C | 51.3 % | yes |
| ff, wcs passives, 1.2 V, 27 C | 51.2 % | yes |

## Carrier arrival

After power-down release SQ may settle on either side of the hysteresis. From the high side, a 100 mV carrier that starts after 200 ns of silence gave clean full-swing edges from the second cycle at tt and ss_cold and from the first at ff_hot (52 kohm feedback). The duty then starts at 55 to 58 % and relaxes towards 51 % with the time constant of the hysteresis network.

From the low side the third stage output falls from its resting level (0.72 V at ss_cold) to the mean of its limited swing (0.55 V) as soon as the carrier starts, and the coupling capacitor carries that step onto the input of the output gate, below the rest offset. SQ follows only once the step has decayed through the hysteresis network. With a carrier from the operating point, the first mid-rail crossing of SQ comes after 0.5 ns at tt and ff_hot and after 6.7 ns at ss_cold at 100 mV (7.2 ns at 50 mV). The 52 kohm design took 4.3 ns at ss_cold, because its third stage restored its own bias more slowly and spread the step out. At ss_cold and 100 mV the duty reaches 44 % between 18 and 21 ns and 50 to 52 % from 30 ns on.

## Design failures met

Plain stage currents from the PMOS mirror fell about 30 % at ss_cold against tt, because the short-channel stage PMOS sits at a lower drain-source voltage than its diode. The gain there was 36 dB. The coupling capacitors were enlarged to keep about 90 % of the swing on the gates, and the stages were tapered.

The first output gate used 0.3 um long devices for matching with its replica. At ss_cold it could not follow 2 GHz and the duty cycle rose to 76 %. Minimum-length devices fixed it.

The .noise result on the third stage output was 28 to 37 mV rms over the corners, so a hysteresis of 0.1 V would be crossed by noise peaks. It was first set to a third of the way from the trip point to SQ. At ss_cold SQ then never left the low rail at 2 GHz, at any amplitude. The rest offset was too large for the slow third-stage edges there, the first gate was loaded by the whole NOR, and the series power-down switch of the replica put the replica trip point below that of the gate. The first gate was doubled and now drives only a small inverter, two buffer inverters drive the NOR, the replica was scaled with the gate and given a wide switch, and the rest offset was cut to a quarter.

With the quarter offset and 52 kohm feedback, no_carrier with 5 mismatch samples gave one rising SQ edge at tt in sample 4 (commit 79aaec8, again on 11a262b), and none in the other samples or at ss_cold and ff_hot. The third stage carried 66 to 78 mV rms of noise at tt, and in sample 4 the input of the output gate rested 0.143 V from the replica trip point with 58 mV rms on it, so a peak of 2.5 sigma reached the trip point for about 0.1 ns. The noise sat between 100 MHz and 1 GHz, where the gain was up to 16 dB above that at 2 GHz. A larger rest offset was not tried again, because it trades directly against the capture from the low side at ss_cold. The feedback rppd of all three stages was cut from 52 to 10.4 kohm instead (attempt 1, commit eb5c9c6), which flattens the gain and cut the third-stage noise in the bench to 24 to 28 mV rms. All five samples then gave no edge at every corner. In .ac, 20.8 kohm gave 21.3 mV rms of .noise at tt and 40.9 dB at 2 GHz, and 5.2 kohm gave 6.3 mV and 34.9 dB, against 12.5 mV and 39.3 dB at 10.4 kohm, which was kept as the smallest that costs little gain at 2 GHz. The phase margin fell from 86 to 76 deg and the settling after release rose from 110 to 121 ns at tt (132 to 148 ns at ss_cold). The limiter alone draws about 5 % more at 2 GHz (1.15 against 1.09 mA at tt).

The self-bias settling at ss_cold was 287 ns, set by the PMOS gate bias rppd and coupling capacitor. Halving that rppd alone brought it to 186 ns but cut the phase margin from 78 to 58 deg, because all stages shared one PMOS diode, and the signal on each PMOS gate reached the other stages through it. With a PMOS diode per stage the stages no longer couple, the margin rose to 86 deg, and the settling at ss_cold fell to 132 ns.

The first no_carrier bench took 7 CPU minutes at tt, with 5 ps steps under 20 ps noise samples over 400 ns and an edge count in an interpreted loop. It now releases power-down at 2 ns, draws the noise in 100 ps samples over a 100 ns window once the bias has settled, and counts edges with vector operations.

In the ngspice control language, a vector made in one analysis plot is not visible in the next, so the loop-gain bench reads the voltage-injection results as {$plot}.vector. The startup bench first used a "when" measure on each band edge, and the measure on the edge that is never crossed failed and voided the run. It now measures the last crossing of the deviation from the final value.

## Open points

While the bias settles after power-down release, SQ toggles a few times without a carrier (last edge 55 ns after release at tt, 82 ns at ss_cold, measured with the 52 kohm feedback). The edge core must be held in reset over that time.

The capture from the low side of the hysteresis at ss_cold takes about 7 ns to the first edge and about 30 ns to a settled duty cycle. core_timing releases the edge core at 18 ns, and at ss_cold and -40 C its lowest SQ high time over 5 mismatch samples is now 6 ps above the 200 ps at which it gives no figure, against 20 ps with the 52 kohm feedback.

At ss_cold the bias settles 148 ns after release, while the no_carrier bench starts its noise 128 ns after release.

The power-down current of the limiter alone at ff_hot was 0.59 uA against a budget of 0.6 uA (52 kohm feedback), and the feedback rppd carries no current in power-down.

no_carrier with 5 mismatch samples took 7.2, 7.5 and 7.0 CPU minutes at tt, ss_cold and ff_hot (user and system time of `signoff sim -j 2`), against 6.2 at tt with the 52 kohm feedback.
