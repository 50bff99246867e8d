# noise

The code noise of one conversion is estimated in benches/noise.sp and judged by the stretch row noise (code_noise_lsb below 0.5 LSB rms). ngspice has no periodic noise analysis and its devices are silent in transient, so every part is a .noise run at a frozen operating point, weighted by the time over which the circuit integrates. The deck instantiates ramp_mirror, edge_core, cap_dac, comparator and limiter as signoff supplies them (the edge core and the mirror from their layouts), with INN on the core's copy of TOP's load and its own array as in weatherband_analog, and the wire estimates of weatherband_analog.

## Parts

| figure | part | how it is estimated |
|---|---|---|
| ramp_noise_lsb | ramp current | noise of the current from the edge core's TOP pin into TOP held at 0.24 V, with the first detector fired and the second not, so M1 and M2 conduct the 60 uA. The one-sided density is weighted by (sin(pi f T)/(pi f))^2 for T = 4 ns and integrated, which gives the charge variance on TOP. |
| comparator_noise_lsb | comparator | a second comparator instance is frozen in its integration phase: clock high, p1 and p2 held at 0.2 V, outa and outb at VSSA, ready held high so idle stays low. The difference of the currents into p1 and p2 is the integrated signal, so .noise refers it to INP through the pair's gm. The input-referred density is weighted by sinc^2(f T) with T the integration time of the free comparator at the same corner. |
| ktc_top_lsb | reset of TOP | kT/C with the capacitance of TOP in the reset state |
| ktc_inn_lsb | reset of INN | kT/C with the capacitance of INN |
| code_noise_lsb | total | the four parts summed in power |

The integration time of the comparator (comparator_time_ns) runs from the tail node passing 0.3 V to p1 passing 0.45 V, where the latch takes over, in a transient of the free comparator with both inputs at VSSA. It counts only the first phase as integration and leaves out the latch, which is the basis of the estimate in doc/notes/comparator.md as well.

The parts are referred to the code, not to a nominal LSB on TOP. An AC run with VREF driven and all bits low gives the charge per volt that the whole array sends to TOP (c_dac_pf), which is 1023 LSB. One LSB of charge is therefore VREF times c_dac/1023, the ramp charge is divided by it directly, and a voltage on TOP or INN is multiplied by the capacitance of TOP (c_top_pf) first. lsb_top_mv is the resulting step on TOP, smaller than VREF/1024 = 0.586 mV by the parasitic share of TOP. The code is then independent of the parasitic capacitance of TOP, as the conversion is.

Flicker noise enters through the same weights and is counted from 1 kHz, the inverse of a record of about 2000 codes at 2 MS/s, because the noise of a record is taken about its own mean. Counting from 1 Hz instead raised ramp_noise_lsb from 0.886 to 0.910 and the comparator from 121 to 130 uV at tt (scratch copy of the tt deck). Above 2/T the weight is replaced by its mean over a period, 1/(2 pi^2 f^2), because the log-spaced points (50 a decade up to 100 GHz) cannot follow the sinc ripple there.

## Checks in the deck

| check | failure it catches |
|---|---|
| a 40 um rppd with 10 mV across, its short-circuit current noise weighted for 4 ns against 2kT T/R (check_ratio within 5 %) | a wrong weight, band or scale of the integral, a resistor model without noise |
| current into TOP above 40 uA in the ramp state, below 1 uA in reset | the switch pair in the wrong state |
| RST above 0.9 VDDA in the reset state | TOP and INN not reset while their capacitance is taken |
| current in the held latch nodes below 0.1 uA | a held node that disagrees with its cell |
| idle of the frozen comparator below 0.1 V and tail current into p1 | the frozen comparator not integrating |
| a new plot after every noise, ac and tran run | a failed analysis, which leaves the previous plot current |
| both transient measures overwrite a sentinel of -1 s | a failed .meas, which keeps its old value |
| capacitances and DAC charge above 0.3 pF | an AC run that gave nothing |
| INN's level between 0.1 and 0.45 V | a capacitance or DAC charge taken wrongly, which would move the frozen common mode |

Each check ends the run with quit 1. Faults were tried once each on scratch copies of the tt deck, and every run exited with code 1 and the message of the check concerned.

| fault | check that stopped the run |
|---|---|
| a noise source missing in each of the three noise runs | new plot |
| unreachable levels for the tail and p1 measures | sentinel |
| the check resistor's band cut at 1 MHz | check_ratio |
| first detector held unfired | current into TOP |
| first detector node held at 0.6 V, or held fired in reset | latch holds |
| ready of the frozen comparator held low | idle |
| p1 of the frozen comparator held at VDDA | tail current |
| RST left low in the reset state | RST |
| an invalid ac line for TOP and for VREF | new plot |
| no AC drive on TOP | capacitance |

The checks on the ramp current in reset, the transient's plot and the INN and DAC capacitances were not tried with a fault.

The rppd makes noise in .noise. In a scratch deck a 40 um by 0.5 um rppd at 10 uA (20.45 kohm) gave 18.42 nV/sqrt(Hz) at 1 MHz against 18.41 from 4kT/R, and flicker noise lifts the density only below about 10 kHz. check_ratio is 1.002 at every corner.

## Results

From `signoff sim signoff/weatherband.toml noise --corner CORNER` on the working tree after commit a0ad1fc, with the edge core and the ramp mirror from their extracted layouts and the other blocks from their schematics. Each corner takes about 40 CPU seconds.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ramp_noise_lsb | 0.896 | 0.803 | 0.986 |
| comparator_noise_lsb | 0.216 | 0.158 | 0.271 |
| comparator_noise_uv | 113 | 84 | 140 |
| comparator_time_ns | 1.43 | 2.51 | 0.94 |
| ktc_top_lsb | 0.165 | 0.138 | 0.191 |
| ktc_inn_lsb | 0.165 | 0.138 | 0.191 |
| code_noise_lsb (row: at most 0.5) | 0.951 | 0.841 | 1.057 |
| inn_mv | 268.1 | 270.9 | 264.7 |
| c_top_pf | 0.559 | 0.606 | 0.511 |
| c_inn_pf | 0.558 | 0.605 | 0.510 |
| c_dac_pf | 0.498 | 0.546 | 0.450 |
| lsb_top_mv | 0.523 | 0.529 | 0.516 |

The row is missed at every corner, by about a factor of 2, and the ramp current is the cause. At tt on the schematic (commit 9abc280) the mirror's input device XMI gave 53 % of the ramp variance, because its noise reaches IRAMP with the mirror gain of 6, the rppd XRB in the input branch 9 %, and the six output units 33 % together. Flicker noise gives less than a tenth of the ramp variance. The comparator (0.08 to 0.14 mV) stays inside its 0.18 mV budget, and the two kT/C parts agree with the 0.16 LSB of the plan.

Both comparators are frozen, and the free one is timed, with both inputs at INN's level in the search, which the deck derives as VREF times bit 9's 512 LSB of charge over the capacitance of INN. At that common mode the integration time is longer than with both inputs at VSSA (1.43 against 1.21 ns at tt), and the comparator's part is a little smaller. The schematic figures of commit 9abc280, with both inputs at VSSA, were 0.945, 0.836 and 1.054 LSB.

The estimate hardly depends on the frozen points. On the schematic at tt, TOP held at 0.06 V or 0.45 V instead of 0.24 V gave 0.886 LSB of ramp noise, and p1 and p2 held at 0.1 V or 0.3 V gave 119 and 125 uV (scratch copies of the deck of commit 9abc280).

## Left out

- Jitter of the SQ edges from the limiter and of the two detector paths.
- Noise of the latch during regeneration, and the reset noise of p1 and p2.
- Noise of the DAC drivers on TOP during a decision. Their band is far above that of the comparator's integration, which averages it to about 10 uV by a hand estimate.
- Noise of the bench current into IBIAS, which the deck draws from an ideal source.

## Design failures met

The ramp row misses by about a factor of 2 with the present mirror. The plan expected this (about 1 LSB with a plain mirror). In a scratch copy of the tt deck, an ideal capacitor of 2 pF or 5 pF from the mirror gate line to VDDA filtered the noise of XMI and brought ramp_noise_lsb to 0.70 and 0.66, so filtering alone does not reach the row. The white noise of the six output units stays, and a quieter mirror would need lower transconductance per unit of current there, for example rppd degeneration. The circuit is not changed here.

Two faults of the bench itself were found and fixed before the figures above.

- A .nodeset on the detector nodes did not hold when the operating point fell back to gmin stepping, which ended with both detectors fired, so M2 was off and no ramp current reached TOP. The detector nodes and the comparator's ready node are now held by sources at the levels that they latch to, and their currents are checked.
- With the current read at the held TOP, the noise that the DAC drivers send through the array into the held node was counted as ramp noise (9 % of the variance at tt). The ramp current is now read in a 0 V source between the core's TOP pin and TOP.

The inner nets that the deck holds (xcore.xdt1.x, xcore.xdt2.x and p1, p2, outa, outb and ready of the frozen comparator) are schematic names, which signoff maps onto the extracted edge core.

With the edge core from its layout the deck first stopped on a negative capacitance of TOP (-0.90 pF at tt, CI run of commit 60ca0f9 and `signoff sim` of 81d0c15). The AC runs that take the capacitances left the bench current's AC drive of 1 A on, which the ramp-state noise run needs, and in the drawn core IRAMP couples to TOP through 0.05 fF of wire, enough to swamp the current through VTOP. The deck now removes that drive before the AC runs. It also held INN at VSSA, while INN sits near 0.27 V in the search, and gave INN a reset switch of its own instead of the core's copy of TOP's load. INN is now the core's INN pin on its own array, and both comparators work at INN's level.
