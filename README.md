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
| IBIAS | input | 10 uA bench current, sunk from the pin by a source that adds no capacitance (see the datasheet's Frame section) |
| VREF | input | 0.6 V reference of the DAC |
| CLK | input | 40 MHz clock |
| RST_N | input | asynchronous reset, low active |
| PD | input | asynchronous power-down, high active |
| CODE[9:0] | output | period code, updated once a frame |
| VALID | output | high when CODE belongs to a frame in which both edges were seen |

## Results

The figures below are from the `signoff run` inside `.ci/run` of commit 7e89e3a in a fresh clone with an
empty HOME on 8 cores. The edge core and the ramp mirror are simulated from their extracted layouts in
every bench of the macro configuration, and the limiter, the DAC, the comparator and the controller's
boundary buffers from their schematics (signoff labels such mixed runs "schematic"). model_inl and
agreement run the real-number model on parameters from block decks of the same corner and sample, reset
and logic_bench run the RTL, and flow the routed controller. Rows with mismatch samples run five fixed
seeds at tt (model_inl eight at every corner), and their `_corners` twins run ss_cold and ff_hot once
without mismatch. A range covers the samples and the temperatures of the row.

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

The codes of transfer at 0.5, 1, 2 and 4 ns were 99, 201, 405 and 810 at tt, 106, 196, 379 and 740 at
ss_cold, and 101, 213, 438 and 886 at ff_hot, with a code offset (the fitted line at zero period) of
-2.1, 15.4 and -11.1 LSB. active_mw is the analog supply (2.345 mW), the boundary buffers (0.0014 mW) and
the synthesised controller at 40 MHz with the activity of 2.0 GHz frames (0.136 mW, OpenSTA on a
gate-level run of the model). The model's INL with its measured table replaced by the table's best-fit
line falls from 0.73 to 0.20 LSB at tt and from 1.39 to 0.22 LSB at ff_hot (doc/notes/model.md), so the
row sees the core's own bend. The planted fault that draws M1 and M2 at 1 um reads 12.6 LSB on
model_inl_typical and fails it. The run ended in SIGNOFF OPEN, with only the rows of `signoff/pending`
failing: pulse_width_corners after three recorded attempts, and the stretch row noise.

The datasheet, doc/datasheet.md, gives the same figures with the frame, the pins, the crossings outside
CI and the carriers above the range.

### CPU

`.ci/run` printed `CI wall time: 1397 s, CPU: 172.0 min`. The budget is 1500 s and 160 CPU minutes.
The run is inside the wall time and over the CPU budget by 12 minutes. The machine ran slower than on
the day of the run of 0c66a09, which printed 758 s and 94.1 CPU minutes before the model, the
controller's bench, the flow and the power row were added: the fourteen benches whose decks did not change
since (all of the table below but model_inl, decision, agreement, power, flow, logic_bench and reset)
took 85.1 minutes of run folders against 64.7 then, 1.31 times as long. At the speed of that run this one
would have taken about 131 CPU minutes. The miss stands in `signoff/pending`.
Against their shares of the plan, model_inl took 32.7 minutes (30), agreement 16.1 (12), and flow and
logic_bench 1.6 (10). The four planted faults took 61 s of wall time together, against a share of 10
minutes for the model's. decision took 24.3 minutes against 20.4 in the run of 0c66a09, 9 % less once
the speed is taken out, since its holds now share the model's shorter runs.

The table gives each bench's minutes, from its run folders (the time from each run's command file to its
last file, one core a run, eight runs at a time).

| bench | tt | ss_cold | ff_hot | runs in all | total |
|---|---|---|---|---|---|
| model_inl | 12.8 | 10.6 | 9.3 | 25 | 32.7 |
| decision | 16.5 | 6.1 | 1.8 | 8 | 24.3 |
| transfer | 6.0 | 5.7 | 6.3 | 3 | 18.1 |
| agreement | 5.1 | 6.4 | 4.6 | 3 | 16.1 |
| amplitude | 5.2 | 4.8 | 5.2 | 3 | 15.1 |
| wakeup | 4.4 | 3.9 | 4.0 | 3 | 12.3 |
| amplitude_low | 3.3 | 3.1 | 3.1 | 3 | 9.5 |
| core_linearity | 2.6 | 2.6 | 2.8 | 3 | 8.1 |
| power | 7.2 |  |  | 1 | 7.2 |
| no_carrier | 3.7 | 0.7 | 0.7 | 7 | 5.0 |
| core_timing | 3.4 | 0.5 | 0.9 | 14 | 4.8 |
| trial_dip | 1.1 | 1.0 | 1.1 | 3 | 3.2 |
| startup | 1.0 | 1.0 | 1.0 | 3 | 3.0 |
| droop | 0.7 | 0.7 | 0.7 | 3 | 2.1 |
| powerdown | 0.6 | 0.6 | 0.5 | 3 | 1.7 |
| flow | 1.6 |  |  | 1 | 1.6 |
| dac_settle | 0.8 | 0.2 | 0.2 | 7 | 1.2 |
| noise | 0.2 | 0.2 | 0.2 | 3 | 0.7 |
| stability | 0.1 | 0.1 | 0.1 | 3 | 0.3 |
| logic_bench | 0.0 |  |  | 1 | 0.0 |
| reset | 0.0 |  |  | 1 | 0.0 |

## Model

model/weatherband.sv is the macro for chip simulations: rtl/controller.sv unchanged around a real-number
model of the analog blocks, with RFIN carrying the carrier period. It interpolates TOP's rise in a table
of eight periods measured on the extracted core with the mirror, the array, INN's copy and the comparator,
converts with each bit's measured charge, bit 9's weight on TOP and INN's level, and its comparator
offset grows with the weight of the set bits as two trip searches measure it. doc/notes/model.md gives
the equations, the parameters and their benches.

## Controller

The controller and the twenty kit cells between it and the analog blocks (rtl/weatherband_logic.sv)
go through the stock OpenROAD flow for ihp-sg13g2 by `flow/run.sh`, at 40 MHz with the slow and fast
Liberty and a 5 % derate (flow/constraint.sdc gives each constraint's reason). In the same run:

| figure | value |
|---|---|
| routing DRC and antenna violations | 0 |
| worst setup slack, slow and fast | 0.400 ns |
| worst hold slack, slow and fast | 0.106 ns |
| leakage at the typical Liberty | 0.056 uW |
| RST_A to STEP_A, slow and fast | 1.441 and 0.602 ns |
| B8 to B8_A, slow and fast | 1.282 and 0.550 ns |

benches/logic_tb.sv checks the controller around the model over 349 frames at seeded random periods
inside and outside the range, without carrier, and through power-down and reset in mid-frame.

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

The project needs the sign-off command `signoff`, ngspice with XSPICE and d_cosim, Icarus Verilog, Yosys,
OpenROAD and OpenSTA, the OpenROAD flow scripts under `$FLOW_HOME` (default /opt/orfs/flow) and the IHP
SG13G2 kit under `$PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed off. Until then
the open items stand in `signoff/pending`, and a run ends in SIGNOFF OPEN.

Convert a 1.0 GHz carrier on transistors at tt and print the codes (the wake-up bench, which releases
power-down and converts two frames):

    make convert

In a fresh clone of 0c66a09 with an empty HOME it built the controller and both layouts and printed
`settled_code=201, wake_ns=680` in 172 s.

Run the controller's self-checking bench around the model, and the controller's flow:

    make logic
    make flow

Build everything from source and run the sign-off on every configuration, after the unit tests of the
measurement scripts and the model (this is what CI runs):

    make ci

`make datasheet-plots RUN="CI run of COMMIT"` draws the datasheet's plots from the run folders of a
`signoff run`. It needs matplotlib, which CI does not install.

## Layout of the tree

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, the analog top level and the macro with its controller |
| layout/ | the klayout.db scripts of the drawn blocks |
| rtl/ | the controller in SystemVerilog, and the flowed block with its boundary cells |
| model/ | the real-number model of the macro |
| flow/ | the controller's flow configuration, constraints and script |
| benches/ | ngspice decks, the model's testbenches and the controller's reset test and self-checking bench |
| scripts/ | the measurements that benches run on their own output, the model's benches, the layout rule check and the plots |
| signoff/ | the configurations, the locked limits and the pending list |
| review/ | the configurations of the crossing runs outside CI (`make review`) |
| tests/ | unit tests of the measurements and the model, their inputs (tests/cases) and the planted faults |
| doc/ | design review, block notes and design failures |
