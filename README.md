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

The figures below are from the `signoff run` inside `.ci/run` of commit 658de85 in a fresh clone with an
empty HOME on 8 cores. The run of 4d0a455, which only reorders the rows, gave the same values to the last
digit of signoff's values.csv. The edge core and the ramp mirror are
simulated from their extracted layouts in every bench of the macro configuration, and the limiter, the DAC,
the comparator and the controller's boundary buffers from their schematics, so every figure below comes from
the extracted core and mirror with the other blocks schematic (signoff labels such mixed runs "schematic").
reset runs the RTL alone. Rows with mismatch samples run five fixed seeds at tt, and their `_corners` twins
run ss_cold and ff_hot once without mismatch. A range covers the samples and the temperatures of the row.

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| transfer_typical | fit_error_lsb | 3 LSB, tt | 0.861 | (tt only) | (tt only) |
| transfer_corners | lsb_ps | 3.9 to 5.86 ps | 4.92 | 5.52 | 4.46 |
| core_linearity | error_mv | 1.2 mV | 0.194 | 0.306 | 0.604 |
| amplitude | code_shift_lsb | 2 LSB | 1 | 0 | 0 |
| amplitude_low | code_shift_lsb | 2 LSB, stretch | 1 | 0 | 0 |
| droop | droop_mv | 1.2 mV, 85 C | 0.156 | 0.109 | 0.232 |
| wakeup | wake_ns | 1000 ns | 680 | 680 | 680 |
| powerdown | idd_ua | 2 uA | 0.0206 | 0.00147 | 0.996 |
| stability | phase_margin_deg | 60 deg | 75.7 | 76.8 | 76.2 |
| startup | settle_ns | 300 ns | 121 | 148 | 98 |
| reset | unknown_outputs | 0 | 0 |  |  |
| droop_negative_trial | neg_trial_charge_ac | 2.5 aC, 85 C | 0.052 | 0.104 | -0.104 |
| second_enable_early | enable_early_margin_ps | 30 ps, -40 and 85 C | 110 to 159 | 198 to 256 | 78 to 114 |
| second_enable_late | enable_late_margin_ps | 30 ps, -40 and 85 C | 221 to 263 | 91.6 to 133 | 292 to 325 |
| pulse_width | pulse_ps | 60 to 150 ps, -40 and 85 C | 120 to 128 | 152 to 168, pending | 95.2 to 97.3 |
| no_carrier_edges | sq_edges | 0 | 0 | 0 | 0 |
| dac_settling | settle_error_mv | 0.06 mV | 0.0001 | 0 | 0.0024 |
| comparator_decision | decision_ns | 12.5 ns | 3.84 to 3.88 | 7.63 | 2.41 |
| comparator_decision_hot | decision_ns | 12.5 ns, ss_cold at 85 C |  | 7.09 |  |
| code_short_inside | code_short | at least 1 | 92.6 to 95.5 | 102 | 89.6 |
| code_long_inside | code_long | at most 1022 | 819 to 826 | 747 | 898 |
| noise | code_noise_lsb | 0.5 LSB, stretch, estimate | 0.945 | 0.813 | 1.05 |
| power | active_mw | 3.0 mW, tt | pending: analog 2.34 mW, controller not added |  |  |

The codes of transfer at 0.5, 1, 2 and 4 ns were 99, 201, 405 and 810 at tt, 106, 196, 379 and 740 at
ss_cold, and 101, 213, 439 and 886 at ff_hot, with a code offset (the fitted line at zero period) of -2.1,
15.4 and -10.9 LSB. INN's step came 268, 295 and 318 ps after the reset switches opened at tt, ss_cold
and ff_hot (step_after_reset_ps). The extracted TOP carries 2.27 fF of wire in the core and INN 2.20 fF.
The run ended in SIGNOFF OPEN, with only the rows of `signoff/pending` failing. The clean-clone run of the
commit before it, cceb862, gave the same figures except the decision bench's, which moved by at most
6 ps and 0.01 LSB with its new trip search (doc/notes/macro.md).

Rows that stand in `signoff/pending` are listed there with their best figures: power (it needs the
controller's flow), the model and controller rows, pulse_width_corners (152 to 168 ps at ss_cold on the
extracted core after three recorded attempts) and the noise stretch row.

### CPU

`.ci/run` in a fresh clone of commit 4d0a455, with an empty HOME on 8 cores, printed `CI wall time: 2782 s,
CPU: 356.3 min`. The spec check of the macro took 2644 s and its three planted faults 96 s. That is far over
the budget of 1500 s and 150 CPU minutes, and the budget is not met. The clean-clone runs of 658de85 and
cceb862 printed 3222 s and 398.4 min, and 3057 s and 376.9 min, and that of 9abc7bb took about 470
minutes (read from its run folders). The table gives each bench's minutes in the run of 658de85, read from
its run folders (the time from each deck's start to the last line of its log, one core for each run, eight
runs at a time), with the totals of the runs of cceb862 and 4d0a455 (350.2 minutes of bench runs in all).

| bench | tt | ss_cold | ff_hot | runs in all | total | total, cceb862 | total, 4d0a455 |
|---|---|---|---|---|---|---|---|
| decision | 55.2 | 20.7 | 5.3 | 8 | 81.2 | 81.7 | 72.1 |
| amplitude | 21.3 | 17.1 | 21.2 | 3 | 59.6 | 52.9 | 56.0 |
| transfer | 18.6 | 16.3 | 19.5 | 3 | 54.5 | 50.2 | 48.7 |
| wakeup | 14.9 | 11.6 | 15.8 | 3 | 42.3 | 37.3 | 37.0 |
| amplitude_low | 13.9 | 11.2 | 14.5 | 3 | 39.6 | 34.6 | 34.4 |
| core_linearity | 8.2 | 7.5 | 9.0 | 3 | 24.8 | 22.1 | 20.5 |
| trial_dip | 8.0 | 7.9 | 7.6 | 3 | 23.5 | 30.0 | 22.5 |
| core_timing | 16.1 | 1.9 | 3.7 | 14 | 21.7 | 18.9 | 19.0 |
| power | 14.5 | | | 1 | 14.5 | 14.0 | 13.7 |
| no_carrier | 7.6 | 1.3 | 1.6 | 7 | 10.4 | 10.1 | 9.5 |
| startup | 2.1 | 2.4 | 2.3 | 3 | 6.8 | 5.2 | 5.8 |
| droop | 1.5 | 1.7 | 1.5 | 3 | 4.7 | 4.5 | 3.7 |
| powerdown | 1.2 | 1.1 | 1.0 | 3 | 3.4 | 3.2 | 3.0 |
| dac_settle | 2.1 | 0.3 | 0.3 | 7 | 2.7 | 2.4 | 2.3 |
| noise | 0.5 | 0.5 | 0.5 | 3 | 1.6 | 1.5 | 1.5 |
| stability | 0.3 | 0.2 | 0.2 | 3 | 0.7 | 0.7 | 0.6 |

The benches that did not change between the runs of cceb862 and 658de85 took 5 to 15 % more in the second (amplitude,
transfer, wakeup, core_linearity), so the load of the machine moves these figures by about as much as the
last cuts saved. A run of wakeup at tt alone took 731 CPU seconds against 1032 s in the CI run of 9abc7bb
with eight runs at a time.

The cuts since 9abc7bb, each compared before and after on the same circuits in doc/notes/macro.md: the
whole-circuit frames run at a step limit of 100 ps instead of 50 ps (about 30 % fewer time points, the same
codes at tt and ss_cold and one code 1 LSB apart at ff_hot; 200 ps put a code 23 LSB off) and power at
200 ps; droop's pulse source stops behind its gate (its 0.5 ns run took 15 ps steps through the whole
hold); trial_dip steps up to 100 ps between its edges; decision gallops toward the trip after a reading
against its decision (48 search runs in the samples instead of 57). trial_dip had grown from 8.5 to 30
minutes when it came to start from zero (uic) after the repair of its operating point, and is at 23.5
now. In the run of 658de85 the decision rows came first among the project's rows, and trial_dip, whose
rows then came after them, started last and ended the spec check (2580 to 3060 s). With trial_dip's row
right after the decision rows (4d0a455) the spec check took 2644 s.

What is left is the cost of each time point. Every transistor of the whole circuit (187 in the extracted
edge core alone) is evaluated at every point, and the device evaluation takes about 90 % of the CPU (KLU
saved 4 %). The five
whole-circuit benches take about 210 minutes and decision 81. No cut found so far brings the run near
150 minutes without dropping a frame, a corner or a sample, which the budget does not allow.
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
| edge_core | 2199 um2 | 175 devices and 11 ports match | TOP 2.27 fF, INN 2.20 fF |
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
