# Limiter design notes

The limiter is a 50 ohm rppd termination followed by three AC-coupled inverter stages and an output gate with hysteresis. Each stage has its PMOS gate coupled apart and biased through a 26 kohm rppd from its own PMOS diode, which carries 20 uA scaled from IBLIM, so the stage current is set by the mirror ratio and not by the thresholds. The NMOS gate is self-biased by a 52 kohm rppd from the output. The stages taper (stage currents about 510, 360 and 180 uA at tt) because each drives a smaller next stage. The feedback rppd of every stage ends on its own subcircuit port, so a loop-gain probe can be placed in series with it.

The output gate sees the third stage through a 125 fF coupling capacitor. Its input rests a quarter of the way from a replica trip point towards SQ (rppd of 52 and 156 kohm), which gives 0.12 to 0.17 V of hysteresis. A first inverter with a light load, two buffer inverters and a NOR with PD drive SQ.

## Results

Transient figures have the edge core (ARM low, RST high) and 5 fF on SQ, a 50 ohm source, and start from the operating point with the carrier on. Duty and delay are taken over 15 to 30 ns, the delay from the falling zero crossing at RFIN to the next rising mid-rail crossing of SQ. Supply current is the limiter alone.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain at 2 GHz, RFIN to third stage (.ac) | 41.6 dB | 39.2 dB | 42.9 dB |
| SQ duty, 2 GHz, 50 / 100 / 600 mV peak | 50.2 / 51.1 / 50.8 % | 46.7 / 48.1 / 48.4 %, still settling towards 50 % | 51.2 / 51.1 / 50.5 % |
| delay, 2 GHz, 50 / 100 / 600 mV peak | 301 / 276 / 229 ps | 411 / 383 / 328 ps | 243 / 222 / 178 ps |
| full swing, every cycle, 50 to 600 mV | yes | yes | yes |
| supply current, 2 GHz, 100 mV peak | 1.10 mA (1.32 mW) | 0.83 mA | 1.41 mA |
| SQ duty, 250 MHz, 100 / 600 mV peak, one edge each way per cycle | 51.4 / 50.8 % | 54.0 / 52.6 % | not run |
| worst stage phase margin (stability) | 86.4 deg | 87.3 deg | 86.6 deg |
| self-bias settling after release (startup) | 109.6 ns | 131.6 ns | 89.1 ns |
| SQ rising edges without a carrier (no_carrier) | 0 | 0 | 0 |
| third-stage noise, .noise | 34.5 mV rms | 27.9 mV rms | 37.1 mV rms |
| power-down current, PD high, IBLIM off | | | 0.59 uA |

The no_carrier bench injects 0.28 mV rms at RFIN from 130 ns, about twice the .noise figure on the third stage output (61 to 69 mV rms there), and counts rising SQ crossings over 100 ns. Four times that noise gives 15 edges at tt, so the count does see edges.

With the kit's mismatch sections at tt (seeds 1 to 5), the 2 GHz, 100 mV duty spreads from 50.6 to 51.6 % and the delay from 270 to 281 ps. The no_carrier deck gives no edge for four seeds and one edge for seed 4, whose third-stage noise is 77 mV rms.

| crossing, 2 GHz, 100 mV peak | duty | full swing |
|---|---|---|
| ff, bcs passives, 1.08 V, 85 C | 52.3 % | yes |
| ss, bcs passives, 1.2 V, 27 C | 51.3 % | yes |
| ff, wcs passives, 1.2 V, 27 C | 51.2 % | yes |

## Carrier arrival

After power-down release SQ may settle on either side of the hysteresis. From the high side, a 100 mV carrier that starts after 200 ns of silence gives clean full-swing edges from the second cycle at tt and ss_cold and from the first at ff_hot. The duty then starts at 55 to 58 % and relaxes towards 51 % with the time constant of the hysteresis network. From the low side the first clean cycle is the second at tt and ff_hot, but the 16th at ss_cold (50 mV: 18th), and the duty there rises from a few percent to 50 % over about 25 ns. The third stage output has slow edges at ss_cold, so its coupled swing crosses the trip point only briefly until the rest offset has been pulled in.

## Design failures met

Plain stage currents from the PMOS mirror fell about 30 % at ss_cold against tt, because the short-channel stage PMOS sits at a lower drain-source voltage than its diode. The gain there was 36 dB. The coupling capacitors were enlarged to keep about 90 % of the swing on the gates, and the stages were tapered.

The first output gate used 0.3 um long devices for matching with its replica. At ss_cold it could not follow 2 GHz and the duty cycle rose to 76 %. Minimum-length devices fixed it.

The .noise result on the third stage output is 28 to 37 mV rms over the corners, so a hysteresis of 0.1 V would be crossed by noise peaks. It was first set to a third of the way from the trip point to SQ. At ss_cold SQ then never left the low rail at 2 GHz, at any amplitude. The rest offset was too large for the slow third-stage edges there, the first gate was loaded by the whole NOR, and the series power-down switch of the replica put the replica trip point below that of the gate. The first gate was doubled and now drives only a small inverter, two buffer inverters drive the NOR, the replica was scaled with the gate and given a wide switch, and the rest offset was cut to a quarter.

The self-bias settling at ss_cold was 287 ns, set by the PMOS gate bias rppd and coupling capacitor. Halving that rppd alone brought it to 186 ns but cut the phase margin from 78 to 58 deg, because all stages shared one PMOS diode, and the signal on each PMOS gate reached the other stages through it. With a PMOS diode per stage the stages no longer couple, the margin rose to 86 deg, and the settling at ss_cold fell to 132 ns.

The first no_carrier bench took 7 CPU minutes at tt, with 5 ps steps under 20 ps noise samples over 400 ns and an edge count in an interpreted loop. It now releases power-down at 2 ns, draws the noise in 100 ps samples over a 100 ns window once the bias has settled, and counts edges with vector operations.

In the ngspice control language, a vector made in one analysis plot is not visible in the next, so the loop-gain bench reads the voltage-injection results as {$plot}.vector. The startup bench first used a "when" measure on each band edge, and the measure on the edge that is never crossed failed and voided the run. It now measures the last crossing of the deviation from the final value.

## Open points

While the bias settles after power-down release, SQ toggles a few times without a carrier (last edge 55 ns after release at tt, 82 ns at ss_cold). The edge core must be held in reset over that time.

The capture from the low side of the hysteresis at ss_cold takes about 8 ns to clean edges and 25 ns to a settled duty cycle.

The power-down current at ff_hot is 0.59 uA against a budget of 0.6 uA.

With mismatch, one seed in five gives an SQ edge at twice the .noise level without a carrier.

The no_carrier bench takes about 62 CPU seconds at tt.
