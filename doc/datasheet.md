# weatherband datasheet

weatherband is a frequency-to-code hard macro on IHP SG13G2 for the spectrum-sensing front end of a
cognitive-radio receiver. It measures the period of one cycle of a 0.25 to 2.0 GHz carrier and returns
a 10-bit code at 2 MS/s, so a frequency-hopping radio can tell within one 500 ns frame which channel is
occupied.

A limiter squares the carrier. The edge core lets a 60 uA ramp current charge the top plate TOP of a
capacitor DAC from one rising edge of the carrier to the next, so the held voltage is proportional to
one period (120 mV/ns). The same array then converts that voltage by a 10-bit SAR search with a
PMOS-input StrongARM comparator and a synthesised controller. Both edges pass the same limiter, so an
amplitude-dependent delay cancels, and the ramp and the conversion share one capacitor, so the code
depends on the ramp current, the unit capacitance and VREF but not on TOP's parasitic capacitance. The
edge gating follows B. Jamali and A. Babakhani, "A 0.2-2.6GHz Instantaneous Frequency-to-Voltage
Converter in 90nm CMOS", Section II.

```
RFIN --50R--+--[limiter]--SQ--[edge_core]--TOP--+--[comparator]--COMP--+
            |                    |  ^           |                      |
          (term)         EDGE1/2 |  | IRAMP   [cap_dac]<--B[9:0]--[controller]--CODE[9:0], VALID
                                 |  |           ^ VREF                 ^  |
IBIAS ------------------------------[ramp_mirror]--IBLIM--> limiter        CLK, RST_N, PD   +--> RST, ARM, CLKC, PDA
```

## Pins

| pin | direction | function |
|---|---|---|
| VDDA, VSSA | supply | analog supply |
| VDDD, VSSD | supply | logic supply, the same voltage on its own pins |
| RFIN | input | carrier, terminated in 50 ohm on chip |
| IBIAS | input | 10 uA bench current, sunk from the pin by a source that adds no capacitance (see Frame) |
| VREF | input | reference of the DAC |
| CLK | input | clock |
| RST_N | input | asynchronous reset, low active |
| PD | input | asynchronous power-down, high active |
| CODE[9:0] | output | period code, updated once a frame |
| VALID | output | high when CODE belongs to a frame in which both edges were seen |

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| carrier frequency | 0.25 | | 2.0 | GHz |
| carrier amplitude at RFIN | 100 | | 600 | mV peak |
| IBIAS | | 10 | | uA |
| VREF | | 0.6 | | V |
| CLK | | 40 | | MHz |

## Transfer

The code is the period in units of about 4.9 ps plus an untrimmed offset:

    code = 512 (rise(T) - (S - w9) - V_os) / w9, rounded down

where rise(T) is TOP's rise over one period T, w9 is bit 9's weight on TOP (about 271 mV at tt), S is the
comparator's reference INN above TOP's level after reset, and V_os the comparator's offset. A code of 1023
means that the second edge came later than full scale. The time per LSB moves with the ramp current, the
capacitor corner and VREF, and the offset with the timing of the two edge paths.

## Frame

A frame is 20 cycles of CLK (500 ns).

| cycle | action |
|---|---|
| 0 | RST high: TOP and INN at VSSA, detectors cleared |
| 1 | RST low, INN steps to about VREF/2, ARM rises half a cycle after RST fell |
| 2 | ARM falls at the end, which stops a ramp that has no second edge |
| 3 | bit 9 decided on the held voltage |
| 4 to 12 | bits 8 to 0, each set on a rising CLK edge and decided 12.5 ns later |
| 13 | CODE and VALID update |
| 14 to 19 | idle |

Power-down is asynchronous. PD high raises PDA within one cycle, drops VALID at once and holds CODE.
After PD falls the controller synchronises it in two cycles, lets the analog blocks settle for 12 cycles
and starts a frame, so the first valid code comes 28 cycles (700 ns) after release. This holds for a
bench current source that adds no capacitance at IBIAS. The mirror's start-up after release is set by its
own gate capacitor of about 1 pF on IBIAS, so capacitance added at the pin delays it, and the first codes
after release then read low. RST_N low clears CODE and VALID at once. A frame without a second edge
inside the capture window (no carrier, or a carrier below the range) gives VALID low.

## Results

Every figure below comes from the `signoff run` inside `.ci/run` of commit 7e89e3a in a fresh clone: the
edge core and the ramp mirror from their extracted layouts, the limiter, the DAC, the comparator and the
boundary buffers from their schematics, the controller as RTL co-simulated in Icarus. The corners are tt
(1.2 V, 27 C), ss_cold (1.08 V, -40 C, passives wcs) and ff_hot (1.32 V, 85 C, passives bcs). A range
covers mismatch samples and the temperatures of a row. The README's table is the same.

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| transfer_typical | fit_error_lsb | 3 LSB, tt | 0.861 | (tt only) | (tt only) |
| transfer_corners | lsb_ps | 3.9 to 5.86 ps | 4.92 | 5.52 | 4.46 |
| core_linearity | error_mv | 1.2 mV | 0.194 | 0.306 | 0.604 |
| amplitude | code_shift_lsb | 2 LSB | 0 | 1 | 0 |
| amplitude_low | code_shift_lsb | 2 LSB, stretch | 0 | 1 | 0 |
| droop | droop_mv | 1.2 mV, 85 C | 0.156 | 0.109 | 0.232 |
| wakeup | wake_ns | 1000 ns | 680 | 680 | 680 |
| powerdown | idd_ua | 2 uA | 0.0206 | 0.00147 | 0.995 |
| power | active_mw | 3.0 mW, tt | 2.48 | (tt only) | (tt only) |
| stability | phase_margin_deg | 60 deg | 75.7 | 76.8 | 76.2 |
| startup | settle_ns | 300 ns | 121 | 148 | 98.0 |
| model_inl | inl_lsb | 3 LSB, model, 8 samples | 0.573 to 1.24 | 0.758 to 1.20 | 1.06 to 1.64 |
| model_inl_typical | inl_lsb | 3 LSB, model, tt | 0.727 | (tt only) | (tt only) |
| agreement | code_error_lsb | 2 LSB | 0 | 1 | 0 |
| noise | code_noise_lsb | 0.5 LSB, stretch, estimate | 0.945 | 0.813 | 1.05 |
| logic_bench | failures | 0 | 0 | (tt only) | (tt only) |
| reset | unknown_outputs | 0 | 0 | (tt only) | (tt only) |
| flow_violations | violations | 0 | 0 | (tt only) | (tt only) |
| flow_setup | setup_slack_ns | 0 ns, slow and fast | 0.4 | (tt only) | (tt only) |
| flow_hold | hold_slack_ns | 0 ns, slow and fast | 0.106 | (tt only) | (tt only) |
| droop_negative_trial | neg_trial_charge_ac | 2.5 aC, 85 C | 0.052 | 0.104 | -0.052 |
| second_enable_early | enable_early_margin_ps | 30 ps, -40 and 85 C | 110 to 160 | 198 to 256 | 78.1 to 114 |
| second_enable_late | enable_late_margin_ps | 30 ps, -40 and 85 C | 221 to 263 | 91.5 to 132 | 292 to 325 |
| pulse_width | pulse_ps | 60 to 150 ps, -40 and 85 C | 120 to 128 | 152 to 168, pending | 95.2 to 97.2 |
| no_carrier_edges | sq_edges | 0 | 0 | 0 | 0 |
| dac_settling | settle_error_mv | 0.06 mV | 0.0001 | 0 | 0.0024 |
| comparator_decision | decision_ns | 12.5 ns | 3.83 to 3.89 | 7.66 | 2.40 |
| comparator_decision_hot | decision_ns | 12.5 ns, ss_cold at 85 C |  | 7.05 |  |
| code_short_inside | code_short | at least 1 | 95 to 103 | 105 | 100 |
| code_long_inside | code_long | at most 1022 | 797 to 823 | 741 | 886 |

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| codes at 0.5, 1, 2 and 4 ns | 99, 201, 405, 810 | 106, 196, 379, 740 | 101, 213, 438, 886 |
| time per LSB | 4.92 ps | 5.52 ps | 4.46 ps |
| code offset, the fitted line at zero period | -2.1 LSB | 15.4 LSB | -11.1 LSB |
| model's code at 1.0 GHz against the transistors' | 201 against 201 | 195 against 196 | 213 against 213 |

![codes against period](plot_transfer.png)

![model INL](plot_inl.png)

![code against amplitude](plot_amplitude.png)

![wake-up](plot_wakeup.png)

The plots are drawn by `make datasheet-plots` (scripts/datasheet_plots.py) from the run folders of the
CI run of 7e89e3a. The drawn edge core and ramp mirror:

![edge core](edge_core.png)

![ramp mirror](ramp_mirror.png)

## Power

| quantity | value | source |
|---|---|---|
| active power at tt, 2.0 GHz, 2 MS/s | 2.482 mW | power bench |
| of which analog supply | 2.345 mW | transistors |
| of which boundary buffers on VDDD | 0.0014 mW | transistors |
| of which controller | 0.136 mW | synthesised netlist at the typical Liberty, activity of a gate-level run of the model, an estimate without the clock tree's wires |
| analog power-down current, bench current off | 0.021, 0.0015 and 0.995 uA at tt, ss_cold and ff_hot | transistors |
| controller leakage in power-down | 0.056 uW | the typical Liberty on the routed block |

## Controller timing

The controller and its boundary cells are routed by the stock OpenROAD flow with no DRC or antenna
violation. The worst setup slack over the slow and fast corners with a 5 % derate is 0.400 ns and the
worst hold slack 0.106 ns. The two delay chains on which the search depends:

| path | slow | fast | transistor benches |
|---|---|---|---|
| RST_A to STEP_A, INN's step after the reset switches open | 1.441 ns | 0.602 ns | INN's plate leaves VSSA 308, 270 and 332 ps after rsw falls at tt, ss_cold and ff_hot (transfer) |
| B8 to B8_A, bit 8 waits for a rejected bit 9 | 1.282 ns | 0.550 ns | 0.7 ns at ff_hot, longer than bit 9's rise to 90 % (0.26 ns), cap_dac notes |

At ss_cold INN's step starts while TOP's reset switch is still closing (design review case 41), which
moves INN's level by 0.1 to 0.2 mV with the carrier's activity around reset, about 0.3 LSB of offset.

## Crossings

The corners of CI leave five crossings of the supply, temperature and passive ranges out. The shortest
bench of every block ran once at each of them (doc/review_runs.md). Every row holds there except
pulse_width at ss, 1.08 V, 85 C (151.98 ps against 150 ps), which is pending with its twin at ss_cold.
core_linearity read 0.21 to 0.93 mV there (review runs of d977978), and decision 2.27 to 7.05 ns with
codes of 82 to 131 at 0.5 ns and 731 to 906 at 4 ns (review runs of 9fb9acc).

## Carriers outside the range

A frame without a second edge inside the capture window (no carrier, or a carrier below about 0.1 GHz,
whose second edge comes after ARM falls) gives VALID low. No carrier and seeded noise at RFIN give no edge
on SQ at any corner (no_carrier_edges). Above 2.0 GHz the enable margins of the second detector shrink
with the period. One frame each at 2.5 and 3.0 GHz (doc/review_runs.md) gave:

| corner | 2.5 GHz | 3.0 GHz |
|---|---|---|
| ss_cold | code 157, VALID high: about two periods | code 0, VALID low: no edge on SQ |
| ff_hot | code 79, VALID high: its own period | code 64, VALID high: its own period |

The highest carrier that was run and converts to its own period at every corner is 2.0 GHz, the top of
the range, where both enables of the second detector keep at least 78 ps of margin (core_timing, also at
-40 and 85 C). Above 2.0 GHz the macro is not specified: at the slow corner a 2.5 GHz carrier reads about
two periods with VALID high, and at 3.0 GHz the limiter passes no edge and VALID stays low.

## Estimates

ngspice has no periodic noise analysis. The code noise is estimated from .noise at frozen operating
points of the ramp and the comparator (doc/notes/noise.md): 0.945, 0.813 and 1.052 LSB rms at tt,
ss_cold and ff_hot, most of it from the ramp current of the plain mirror. The stretch row asks for 0.5 LSB
and is not met. The controller's power above is an estimate from the synthesised netlist.

## Model

model/weatherband.sv is the macro for chip simulations, with RFIN as the carrier period in ns. Its
parameters come from benches/model_params.sp and benches/model_offset.sp at the corner being modelled
(doc/notes/model.md), and `+noise_seed=N` adds the noise estimate to each hold. Model and transistors
agree within 1 LSB on the 1.0 GHz code at every corner, and the model's INL over 2048 periods stays
within 1.7 LSB over eight mismatch samples at each corner.
