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

The figures below are from the `signoff run` inside `.ci/run` of commit 0c66a09 in a fresh clone with an
empty HOME on 8 cores. Its decks run the whole-circuit frames, decision, trial_dip and core_timing at
tolerances set by phase (doc/notes/macro.md, "Where a frame's CPU goes, and tolerances by phase", and
"decision's capture at 1e-3 lost a second edge at a crossing"), and the figures that moved against the
run of 4d0a455 moved by the amounts given there. The edge core and the ramp mirror are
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
| amplitude | code_shift_lsb | 2 LSB | 0 | 1 | 0 |
| amplitude_low | code_shift_lsb | 2 LSB, stretch | 0 | 1 | 0 |
| droop | droop_mv | 1.2 mV, 85 C | 0.156 | 0.109 | 0.232 |
| wakeup | wake_ns | 1000 ns | 680 | 680 | 680 |
| powerdown | idd_ua | 2 uA | 0.0206 | 0.00147 | 0.996 |
| stability | phase_margin_deg | 60 deg | 75.7 | 76.8 | 76.2 |
| startup | settle_ns | 300 ns | 121 | 148 | 98 |
| reset | unknown_outputs | 0 | 0 |  |  |
| droop_negative_trial | neg_trial_charge_ac | 2.5 aC, 85 C | 0.052 | 0.104 | -0.052 |
| second_enable_early | enable_early_margin_ps | 30 ps, -40 and 85 C | 110 to 160 | 198 to 256 | 78.1 to 114 |
| second_enable_late | enable_late_margin_ps | 30 ps, -40 and 85 C | 221 to 263 | 91.5 to 132 | 292 to 325 |
| pulse_width | pulse_ps | 60 to 150 ps, -40 and 85 C | 120 to 128 | 152 to 168, pending | 95.2 to 97.2 |
| no_carrier_edges | sq_edges | 0 | 0 | 0 | 0 |
| dac_settling | settle_error_mv | 0.06 mV | 0.0001 | 0 | 0.0024 |
| comparator_decision | decision_ns | 12.5 ns | 3.83 to 3.89 | 7.66 | 2.40 |
| comparator_decision_hot | decision_ns | 12.5 ns, ss_cold at 85 C |  | 7.06 |  |
| code_short_inside | code_short | at least 1 | 92.6 to 95.5 | 102 | 89.6 |
| code_long_inside | code_long | at most 1022 | 819 to 826 | 747 | 898 |
| noise | code_noise_lsb | 0.5 LSB, stretch, estimate | 0.945 | 0.813 | 1.05 |
| power | active_mw | 3.0 mW, tt | pending: analog 2.34 mW, controller not added |  |  |

The codes of transfer at 0.5, 1, 2 and 4 ns were 99, 201, 405 and 810 at tt, 106, 196, 379 and 740 at
ss_cold, and 101, 213, 438 and 886 at ff_hot, with a code offset (the fitted line at zero period) of -2.1,
15.4 and -11.1 LSB. INN's step came 308, 270 and 332 ps after the reset switches opened at tt, ss_cold
and ff_hot (step_after_reset_ps, 268, 295 and 318 ps in the run of 4d0a455). Both times now fall in the
stretch before ARM that runs at trtol 70 on 100 ps steps, so this printed figure, which no row judges,
is only good to about 0.1 ns; the held voltage of the first frame at tt is the same within 1 uV
(macro notes). The extracted TOP carries 2.27 fF of wire in the core and INN 2.20 fF.
The run ended in SIGNOFF OPEN, with only the rows of `signoff/pending` failing.

Rows that stand in `signoff/pending` are listed there with their best figures: power (it needs the
controller's flow), the model and controller rows, pulse_width_corners (152 to 168 ps at ss_cold on the
extracted core after three recorded attempts) and the noise stretch row.

### CPU

`.ci/run` in a fresh clone of commit 0c66a09, with an empty HOME on 8 cores, printed `CI wall time: 758 s,
CPU: 94.1 min`, inside the budget of 1500 s and 150 CPU minutes. The spec check of the macro took 689 s and
its three planted faults 48 s. The run of d977978 before it, whose decision bench captured at reltol 1e-3,
printed 707 s and 87.7 min. A run of 44fd809, which changes documents only, in a clone beside the
project where signoff also compares the locked files, printed 721 s and 89.3 min, with the same
values.csv and SIGNOFF OPEN on the pending rows alone. The clean-clone runs of 4d0a455, cceb862 and 658de85 printed 2782 s and 356.3
min, 3057 s and 376.9 min, and 3222 s and 398.4 min.

Part of that drop is the machine's and not the decks'. The eight benches whose decks did not change since
4d0a455 (power to stability in the table) took 16.6 minutes in this run against 40.1 in the run of 4d0a455,
2.42 times less. On the day of this run, with four runs at a time, transfer and amplitude at tt took 407
and 424 CPU seconds in the decks of 4d0a455 (a worktree of that commit) against 260 and 215 s in those of
d977978, which 0c66a09 keeps. The eight benches that changed took 74.2 minutes against 310.2, which at the
speed of the earlier run would be about 180, so the decks took about 42 % off them. At the speed of the
run of 4d0a455 this run would have taken about 228 CPU minutes: the budget is met on this machine as it
ran here, and would not be at that speed.

The table gives each bench's minutes in the run of 0c66a09, read from its run folders (the time from each
deck's start to the last line of its log, one core for each run, eight runs at a time, 90.9 minutes of
bench runs in all), with the totals of the run of 4d0a455.

| bench | tt | ss_cold | ff_hot | runs in all | total | total, 4d0a455 |
|---|---|---|---|---|---|---|
| decision | 13.5 | 5.2 | 1.6 | 8 | 20.4 | 72.1 |
| transfer | 4.7 | 4.5 | 4.6 | 3 | 13.8 | 48.7 |
| amplitude | 3.7 | 3.3 | 3.7 | 3 | 10.7 | 56.0 |
| wakeup | 2.9 | 2.7 | 3.1 | 3 | 8.7 | 37.0 |
| amplitude_low | 2.6 | 2.4 | 2.6 | 3 | 7.7 | 34.4 |
| core_linearity | 1.9 | 1.9 | 2.0 | 3 | 5.7 | 20.5 |
| core_timing | 3.1 | 0.4 | 0.7 | 14 | 4.2 | 19.0 |
| trial_dip | 1.0 | 1.0 | 1.1 | 3 | 3.0 | 22.5 |
| power | 5.7 | | | 1 | 5.7 | 13.7 |
| no_carrier | 2.8 | 0.6 | 0.6 | 7 | 4.0 | 9.5 |
| startup | 0.8 | 0.8 | 0.9 | 3 | 2.4 | 5.8 |
| droop | 0.5 | 0.5 | 0.5 | 3 | 1.5 | 3.7 |
| powerdown | 0.4 | 0.4 | 0.4 | 3 | 1.1 | 3.0 |
| dac_settle | 0.7 | 0.1 | 0.1 | 7 | 1.0 | 2.3 |
| noise | 0.2 | 0.2 | 0.2 | 3 | 0.6 | 1.5 |
| stability | 0.1 | 0.1 | 0.1 | 3 | 0.3 | 0.6 |

The cuts since 9abc7bb, each compared before and after on the same circuits in doc/notes/macro.md: the
whole-circuit frames run at a step limit of 100 ps instead of 50 ps (about 30 % fewer time points, the same
codes at tt and ss_cold and one code 1 LSB apart at ff_hot; 200 ps put a code 23 LSB off) and power at
200 ps; droop's pulse source stops behind its gate (its 0.5 ns run took 15 ps steps through the whole
hold); trial_dip steps up to 100 ps between its edges; decision gallops toward the trip after a reading
against its decision (48 search runs in the samples instead of 57); the decision rows, and trial_dip's
after them, come first among the project's rows, so their long runs start early. Since 4d0a455 the
frames run at trtol 70 where only the carrier runs and after the gate closes, and at 1 only from 30 ns
into the frame until 1 ns after EDGE2 rises; decision, trial_dip and core_timing start at loose
tolerances and tighten before what they measure (decision at reltol 1e-4, since 1e-3 lost a second
edge at a crossing); and core_linearity and decision's code runs end 1 ns
after the hold is read. A frame's held voltage at tt moved by 0.1 uV with that change, and its CPU fell
by about half.

What is left is the cost of each time point. Every transistor of the whole circuit (187 in the extracted
edge core alone) is evaluated at every point, and the device evaluation takes most of the CPU (57 % in
the kit's PSP model and 15 % in the maths library it calls). Where the carrier runs, each 100 ps step
holds an edge of the limiter and takes about nine Newton iterations, and outside the capture the step
limit sets the points. power at trtol 70 until 30 ns into its frame took 10 % less CPU and read 1.1 %
more analog power (2.3703 against 2.3448 mW at tt, a scratch copy of its run folder), and at trtol 70
throughout it stopped with a time step too small, so it keeps trtol 7.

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

In a fresh clone of 0c66a09 with an empty HOME it built the controller and both layouts and printed
`settled_code=201, wake_ns=680` in 172 s.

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
