# weatherband

weatherband is a frequency-to-code hard macro on IHP SG13G2 for the spectrum-sensing front end of a
cognitive-radio receiver. It measures the period of a single cycle of a 0.25 to 2.0 GHz carrier by edge
gating and returns a 10-bit code at 2 MS/s. A limiter squares the carrier. The edge core lets a 60 uA ramp
current charge the top plate of a capacitor DAC from one rising edge to the next, so the held voltage is
proportional to one period (120 mV/ns, 4.88 ps per LSB). A SAR search on the same array, with a PMOS-input
StrongARM comparator and a synthesisable controller, then reads the held voltage out. The ramp and the
conversion share one capacitor, so the code depends on the ramp current, the unit capacitance and VREF, but
not on the parasitic capacitance of the top plate.

The edge-gating technique follows B. Jamali and A. Babakhani, "A 0.2-2.6GHz Instantaneous
Frequency-to-Voltage Converter in 90nm CMOS", Section II.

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
| VDDA, VSSA | supply | analog supply, 1.08 to 1.32 V |
| VDDD, VSSD | supply | logic supply, the same voltage on its own pins |
| RFIN | input | carrier, terminated in 50 ohm |
| IBIAS | input | 10 uA bench current, sunk from the pin |
| VREF | input | 0.6 V reference of the DAC |
| CLK | input | 40 MHz clock |
| RST_N | input | asynchronous reset, low active |
| PD | input | asynchronous power-down, high active |
| CODE[9:0] | output | period code, updated once a frame |
| VALID | output | high when CODE belongs to a frame in which both edges were seen |

## Results

The figures below are from the `signoff run` inside `.ci/run` of commit b1ae32b in a fresh clone with an
empty HOME on 8 cores. The edge core and the ramp mirror are simulated from their extracted layouts in every
bench of the macro configuration, and the limiter, the DAC, the comparator and the controller's boundary
buffers from their schematics, so every figure below comes from the extracted core and mirror with the other
blocks schematic (signoff labels such mixed runs "schematic"). reset runs the RTL alone. Rows with mismatch samples run five fixed seeds at tt,
and their `_corners` twins run ss_cold and ff_hot once without mismatch. A range covers the samples and the
temperatures of the row.

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| transfer_typical | fit_error_lsb | 3 LSB, tt | 0.748 | (tt only) | (tt only) |
| transfer_corners | lsb_ps | 3.9 to 5.86 ps | 4.9 | 5.42 | 4.44 |
| core_linearity | error_mv | 1.2 mV | 0.192 | 0.359 | 0.786 |
| amplitude | code_shift_lsb | 2 LSB | 0 | 1 | 0 |
| amplitude_low | code_shift_lsb | 2 LSB, stretch | 0 | 1 | 0 |
| droop | droop_mv | 1.2 mV, 85 C | 0.76 | 0.611 | 0.946 |
| wakeup | wake_ns | 1000 ns | 680 | 680 | 680 |
| powerdown | idd_ua | 2 uA | 0.0204 | 0.00149 | 0.985 |
| stability | phase_margin_deg | 60 deg | 75.7 | 76.8 | 76.2 |
| startup | settle_ns | 300 ns | 121 | 148 | 98 |
| reset | unknown_outputs | 0 | 0 |  |  |
| droop_negative_trial | neg_trial_charge_ac | 2.5 aC, 85 C | 0.104 | 0.156 | -0.312 |
| second_enable_early | enable_early_margin_ps | 30 ps, -40 and 85 C | 113 to 169 | 210 to 255 | 76 to 110 |
| second_enable_late | enable_late_margin_ps | 30 ps, -40 and 85 C | 212 to 265 | 92.4 to 121 | 295 to 327 |
| pulse_width | pulse_ps | 60 to 150 ps, -40 and 85 C | 115 to 130 | 151 to 168, pending | 95 to 97.2 |
| no_carrier_edges | sq_edges | 0 | 0 | 0 | 0 |
| dac_settling | settle_error_mv | 0.06 mV | 0.0001 | 0 | 0.0024 |
| comparator_decision | decision_ns | 12.5 ns | 3.85 to 3.91 (signoff sim) | 7.69 (signoff sim) | 2.42 (signoff sim) |
| comparator_decision_hot | decision_ns | 12.5 ns, ss_cold at 85 C |  | 7.07 (signoff sim) |  |
| code_short_inside | code_short | at least 1 | 93.6 to 109 | 112 | 101 |
| code_long_inside | code_long | at most 1022 | 830 to 843 | 770 | 913 |
| noise | code_noise_lsb | 0.5 LSB, stretch | no value, pending | no value, pending | no value, pending |
| power | active_mw | 3.0 mW, tt | pending: analog 2.34 mW, controller not added |  |  |

The codes of transfer at 0.5, 1, 2 and 4 ns were 109, 211, 416 and 823 at tt, 116, 207, 392 and 761 at
ss_cold, and 114, 227, 453 and 902 at ff_hot, with a code offset (the fitted line at zero period) of 7.2, 23.2
and 1.9 LSB. INN's step came 278, 297 and 326 ps after the reset switches opened (step_after_reset_ps).
The extracted TOP carries 2.90 fF of wire in the core and INN 2.82 fF. Rows that stand in `signoff/pending` are listed there with their best figures: power (it needs the
controller's flow), the model and controller rows, pulse_width_corners (158 to 172 ps at ss_cold on the
extracted core after three recorded attempts) and the noise stretch row. The decision bench was mended for
design review case 26 and meets its rows at every corner (comparator notes, doc/review_runs.md).

### CPU

`.ci/run` in a fresh clone of commit fb25c1f, with an empty HOME, took 1857 s of wall time on 8 cores, over the
30 minutes of the issue, with the spec check at 1760 s and the faults at 78 s (SIGNOFF OPEN, exit 0). Before the mended
decision bench, `.ci/run` in a fresh clone of commit b1ae32b took 1629 s of wall time on 8 cores and
ended in SIGNOFF OPEN, with every failed item on the pending list. The spec check of the macro took 1552 s,
its three planted faults 53 s, and the configurations of the two drawn blocks about 20 s each. The first
integration run of the day (commit 60ca0f9, before the slow and fast twins of the sampled rows and with the
powerdown bench failing at ss_cold) took 1808 s for the same spec check.

CPU minutes (user time of `signoff sim`, one bench at one corner) of the whole-circuit benches, measured on
the working tree of 24 December before the integration run, while other runs shared the machine, so they read high by up to about a third:

| bench | frames | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| transfer, schematic edge core | 4 | 8.4 | 9.6 | 10.4 |
| amplitude | 3 | 15.1 | 12.3 | 16.4 |
| wakeup | 2 | 6.4 | not run | not run |

Block benches, same kind of runs (samples and temperatures of the rows included):

| bench | runs a corner | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| core_linearity, extracted | 1 | 7.5 | 7.7 | 8.9 |
| droop, at 85 C, 20 ps steps | 1 | 5.9 | 6.4 | 6.1 |
| droop, at 85 C, 200 ps steps in the hold | 1 | not run | not run | 2.9 |
| core_timing, extracted | 10 | 6.1 | 4.5 | 7.6 |
| no_carrier, 25 ps steps | 5 | 3.1 | not run | not run |
| decision, with the hot row at ff_hot | 10 | not run | not run | 31.8 |
| trial_dip, at 85 C | 1 | 2.0 | 2.2 | 2.0 |
| dac_settle | 5 | not run | 0.4 | not run |

The whole-circuit benches cost more than before, because INN now has its own copy of the array and its
drivers, and because the carrier of the amplitude bench runs through the search. The decision bench bisects
the comparator's trip point in 12 runs for every sample. droop and no_carrier were cut to half by longer
steps in their quiet stretches (benches/droop.sp, benches/no_carrier.sp). A breakpoint train that kept 50 ps
steps only in the searches and let the rest of a frame take 1 ns steps saved 21 % of transfer at tt, but
moved the 2 and 4 ns codes by 3 and 4 LSB and is not used.

## Layout

The edge core and the ramp mirror are drawn by one klayout.db script each (layout/edge_core.py and
layout/ramp_mirror.py) with the kit's PCells, and `make layout` writes their GDS into build/layout/.
Each has its own configuration of kind analog (signoff/edge_core.toml and signoff/ramp_mirror.toml) with
DRC, LVS, extraction, one row on the block alone and the project's own check of LU.b and the wide-metal
spacing rules (scripts/layout_rules.py). signoff/weatherband.toml gives both blocks their layout, so every
bench of the macro simulates their extracted netlists, and the other blocks stay schematic with their wire
estimates. The planted layout fault leaves out the substrate tie of the mirror's power-down NMOS, and
the own rule check catches it.

| block | area (signoff) | LVS | extracted wire |
|---|---|---|---|
| edge_core | 2125 um2 | 178 devices, 84 nets | TOP 2.90 fF, INN 2.82 fF |
| ramp_mirror | 1042 um2 | match | 99.4 fF in all |

![edge core](doc/edge_core.png)

![ramp mirror](doc/ramp_mirror.png)

`make plots` renders both pictures from the GDS.

## Use

The project needs the sign-off command `signoff`, ngspice with XSPICE and d_cosim, Icarus Verilog, Yosys
and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed off. Until then
the open items stand in `signoff/pending`, and a run ends in SIGNOFF OPEN.

Convert a 1.0 GHz carrier on transistors at tt and print the codes (the wake-up bench, which releases
power-down and converts two frames):

    make convert

Build everything from source and run the sign-off on every configuration, after the unit tests of the
measurement scripts (this is what CI runs):

    make ci

## Layout of the tree

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, the analog top level and the macro with its controller |
| layout/ | the klayout.db scripts of the drawn blocks |
| rtl/ | the controller in SystemVerilog |
| benches/ | ngspice decks and the reset test of the controller |
| scripts/ | the measurements that benches run on their own output, the layout rule check and the layout pictures |
| signoff/ | the configurations, the locked limits and the pending list |
| review/ | the configurations of the crossing runs outside CI (`make review`) |
| tests/ | unit tests of the measurements and the planted faults |
| doc/ | design review, block notes and design failures |
