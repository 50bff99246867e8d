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

Every figure below is from the schematic (no block is drawn yet), from the `signoff run` inside `.ci/run`
of commit 30507fa in a fresh clone with an empty HOME on 8 cores. Rows of the specification come first,
then the project's own rows from the design review.

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| transfer_typical | fit_error_lsb | 3 LSB, tt | 0.43 | (1.62) | (0.64) |
| transfer_corners | lsb_ps | 3.9 to 5.86 ps | 4.92 | 5.43 | 4.46 |
| core_linearity | error_mv | 1.2 mV | 0.18 | 0.18 | 0.73 |
| amplitude | code_shift_lsb, 100 to 600 mV | 2 LSB | 1 | 1 | 0 |
| amplitude_low (stretch) | code_shift_lsb, 50 and 600 mV | 2 LSB | 1 | 0 | 0 |
| noise (stretch) | code_noise_lsb, estimate from .noise | 0.5 LSB | 0.95, missed | 0.84, missed | 1.05, missed |
| droop | droop_mv at 85 C | 1.2 mV | 0.086 | no value, pending | 0.117 |
| wakeup | wake_ns | 1000 ns | 680 | 680 | 680 |
| powerdown | idd_ua | 2 uA | 0.018 | 0.0008 | 0.88 |
| power | active_mw | 3.0 mW, tt | pending: analog 1.85 mW, controller not added | | |
| stability | phase_margin_deg | 60 deg | 86.4 | 87.3 | 86.6 |
| startup | settle_ns | 300 ns | 110 | 132 | 89 |
| reset | unknown_outputs | 0 | 0 | | |
| droop_negative_trial | neg_trial_charge_ac at 85 C | 2.5 aC | -578, pending | -138, pending | -2620, pending |
| second_enable_early | enable_early_margin_ps | 30 ps | 103 | 153 | 95 |
| second_enable_late | enable_late_margin_ps | 30 ps | 297 | 213 | 336 |
| pulse_width | pulse_ps | 60 to 150 ps | 101 | 134 | 70 |
| no_carrier_edges | sq_edges | 0 | 0 | 0 | 0 |
| dac_settling | settle_error_mv | 0.06 mV | 0.0001 | 0.0000 | 0.0024 |

The codes of transfer at 0.5, 1, 2 and 4 ns were 126, 227, 431 and 837 at tt, 135, 230, 414 and 781 at
ss_cold, and 129, 240, 465 and 913 at ff_hot. The droop run at ss_cold has no 0.5 ns hold, so the bench
gives no figure there, and its -138 aC is the value that the same run printed. The power bench printed
1.854 mW of analog and 0.001 mW of boundary power at tt, without the controller. The noise row is an
estimate from .noise at frozen operating points (doc/notes/noise.md), and the ramp current of the plain
mirror gives most of it. The model rows, the controller's flow and logic bench and the layouts are not
built yet and stand in `signoff/pending` with the unmet rows and their best figures.

### CPU

About 90 % of the CPU time of a whole-circuit run goes into evaluating the devices, so the cost follows
the number of time points. A deck with XSPICE devices runs at trtol 1 in ngspice, where a 2.0 GHz carrier
takes about 97 accepted time points per ns, against 36 at the usual 7. A quiet stretch takes 20 per ns
under the 50 ps step limit, which the searches need. The carrier therefore runs from 100 ns before ARM
until ARM falls, except in the three amplitude frames, the 4 ns transfer frame and the power frame, which
keep it on through the search. Integration runs at trtol 1 only from 30 ns into each frame until 5 ns
after ARM falls, and at 7 elsewhere (`benches/frames.inc`, with the measurements in
`doc/notes/macro.md`), except in power, which keeps trtol 1 throughout because 7 raised its analog
average by 0.4 %. The runs end 10 ns after the last decision of their last frame, and power at the
end of its averaged frame.

CPU minutes (user and system time of `signoff sim`) of the whole-circuit benches of commit 9f5445f
(power of commit ad931d0, wakeup of commit cc574d1), with the figures of the same runs:

| bench | frames | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| transfer | 4 | 6.5 (lsb_ps 4.92, fit_error_lsb 0.43, codes 126, 227, 431, 837) | 6.4 (5.43, 1.62, codes 135, 230, 414, 781) | 6.4 (4.46, 0.64, codes 129, 240, 465, 913) |
| amplitude | 3 | 11.0 (code_shift_lsb 1, codes 126, 125, 125) | 9.1 (1, codes 135, 134, 135) | 12.6 (0, codes 129, 129, 129) |
| amplitude_low | 2 | 3.9 (1, codes 126, 125) | 3.4 (0, codes 134, 134) | 4.4 (0, codes 129, 129) |
| wakeup | 2 | 4.2 (wake_ns 680) | 4.4 (680) | 5.0 (680) |
| power | 1 | 9.8 (analog 1.85 mW) | | |

The whole-circuit benches take 88 CPU minutes over all corners. The wakeup carrier is on from 50 ns
before the power-down release until ARM falls in the first frame, which costs about 1 CPU minute a
corner over a burst around ARM alone. The amplitude bench stays above
10 minutes at tt and ff_hot, because its three 2.0 GHz frames keep the carrier on for 377.5 ns each.
The transfer bench printed min_top_mv of -468.9, -511.4 and -417.7 mV. At tt the lowest point lies at
451 ns, on the edge where a rejected bit 9 returns and bit 8 is tried in the 0.5 ns frame, and the deck of
fe4f5c9 gave -469.9 mV there. Before these changes transfer took 15.5, amplitude 19 and wakeup 11 CPU
minutes at tt, and power 10.3.

CPU minutes of the block benches, from `signoff sim` runs of commit 4042c38, one bench at one corner
each (droop at 85 C on every corner):

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| core_linearity | 4.9 | 4.4 | 5.4 |
| droop | 4.3 | 4.3 | 4.0 |
| no_carrier | 1.0 | 1.0 | 1.0 |
| dac_settle | 0.7 | 0.8 | 0.7 |
| startup | 0.7 | 0.7 | 0.7 |
| powerdown | 0.3 | 0.3 | 0.3 |
| core_timing | 0.2 | 0.2 | 0.2 |
| noise | 0.2 | 0.2 | 0.2 |
| stability | 0.1 | 0.1 | 0.1 |

`.ci/run` in a fresh clone of commit 30507fa, with an empty HOME, took 1204 s of wall time on 8 cores and
ended in SIGNOFF OPEN with every failed item on the pending list. The spec check took 1165 s and the
three planted faults 38 s. It prints its wall time at the end. The clean-clone runs of cc574d1 and
ef9008d took 1688 and 1841 s, of which 568 and 655 s went to a planted fault on core_linearity that
reran that bench at every corner. That fault was replaced by one on powerdown (doc/notes/macro.md).
Before these changes a clean-clone run of commit 0f6586a took 2419 s.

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
