# Limiter design notes

The limiter is a 50 ohm rppd termination followed by three AC-coupled inverter stages and an output gate with hysteresis. Each stage has its PMOS gate coupled apart and biased from a PMOS diode that carries 20 uA scaled from IBLIM, so the stage current is set by the mirror ratio and not by the thresholds. The NMOS gate is self-biased by a 52 kohm rppd from the output. The stages taper (stage currents about 510, 360 and 180 uA at tt) because each drives a smaller next stage. The feedback rppd of every stage ends on its own subcircuit port, so a loop-gain probe can be placed in series with it.

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| gain at 2 GHz, RFIN to third stage | 40.8 dB | 38.7 dB | 42.3 dB | scratch .ac |
| SQ duty cycle, 2 GHz, 50 to 600 mV peak | 51.4 to 52.4 % | 53.0 to 53.7 % | 50.6 to 51.3 % | scratch transient |
| worst stage phase margin | 78.0 deg | 79.8 deg | 77.7 deg | stability |
| self-bias settling after release | 239 ns | 287 ns | 194 ns | startup |
| SQ rising edges without a carrier | 0 | not run | not run | no_carrier |

## Design failures met

Plain stage currents from the PMOS mirror fell about 30 % at ss_cold against tt, because the short-channel stage PMOS sits at a lower drain-source voltage than its diode. The gain there was 36 dB. The coupling capacitors were enlarged to keep about 90 % of the swing on the gates, and the stages were tapered, which brought ss_cold to 38.7 dB within the tt power budget.

The first output gate used 0.3 um long devices for matching with its replica. At ss_cold it could not follow 2 GHz, SQ did not reach the low rail, and through the hysteresis feedback the duty cycle rose to 76 %. Minimum-length devices in the first gate fixed it (53 % at ss_cold).

The .noise result on the third stage output is 28 to 36 mV rms over the corners, about three times the first estimate, so a hysteresis of 0.1 V each way would be crossed by noise peaks. The hysteresis was set to about 0.2 V each way (rxh twice rxb). A 100 mV peak carrier still gives full swing at the first gate, and rxh is filtered by the coupling capacitor at the carrier rate, so it does not bend the duty cycle.

The operating point of the output gate is the metastable middle of its hysteresis, so every bench that depends on SQ starts from power-down and releases it.

In the ngspice control language, a vector made in one analysis plot is not visible in the next, so the loop-gain bench reads the voltage-injection results as {$plot}.vector. The startup bench first used a "when" measure on each band edge, and the measure on the edge that is never crossed failed and voided the run; it now measures the last crossing of the deviation from the final value.

## Open points

The no_carrier bench takes about 7 CPU minutes at tt, mostly the 5 ps steps under 20 ps noise samples with the edge core as load, and has not been run at ss_cold and ff_hot. It is not yet a bench of the sign-off configuration.

The startup figure at ss_cold is 287 ns against 300 ns. The slowest nodes are the PMOS gate biases, set by the 52 kohm rppd and the PMOS coupling capacitor.

Mismatch between the first output gate and its replica was not simulated.
