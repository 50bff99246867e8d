# Review runs outside CI

These benches cover cases of the design review and are too long or too narrow for CI. `make review`
runs them through `review/weatherband_review.toml`. It was run whole on commit 0397019, whose circuits are
those of fe4f5c9, in 31 CPU minutes for the five runs.

| bench | figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| arm_sweep | largest held-voltage deviation from the median over 100 ARM steps of 5 ps at 2.0 GHz | 0.0060 LSB | 0.0191 LSB | not run | 1 LSB |
| arm_sweep | held voltage, 0.5 ns period | 60.42 to 60.43 mV | 70.08 to 70.09 mV | not run | |
| comparator | decision time for 0.06 mV at a common mode of -0.3 V | 3.93 ns | 7.25 ns | 2.55 ns | 12.5 ns |
| comparator | decision time at a common mode of 0 V | 3.71 ns | 6.61 ns | 2.42 ns | 12.5 ns |
| comparator | decision time at a common mode of 0.6 V | 6.71 ns | no decision | 3.12 ns | 12.5 ns |
| comparator | kickback per decision on 0.5 pF | 0.38 uV | 0.12 uV | 1.41 uV | |
| comparator | supply current in power-down, clock running | 2.2 nA | 2.0 nA | 43.5 nA | |

The review case for arm_sweep asks for the typical and the slow cold corner, so ff_hot was not run. The
make review log keeps every value at ff_hot and only the range of the decision times at tt and ss_cold
(3.71 to 6.71 ns and 6.61 to 11.93 ns). The -0.3 V figures at tt and ss_cold lie in those ranges and are
from earlier runs of the same deck on the same circuits.

The comparator makes no decision with both inputs at 0.6 V at ss_cold, where the input pair has less
than its threshold of source-gate voltage, and the bench then reads the end of its window (11.93 ns). In
the present converter INN sits at VSSA and TOP is within about 0.3 V of it at every decision, so this case
does not arise, but the common-mode range of the plan is not met at 0.6 V. Its offset over five mismatch
seeds at tt was 9.68, 0.23, -0.77, 7.30 and -2.03 mV, untrimmed, from earlier runs of the same deck.

## Corner crossings

The corners of CI leave five crossings of the supply, temperature and passive ranges out. `make review`
runs the shortest bench of every block once at each of them, at the corner's own temperature and without
mismatch, through `review/weatherband_review.toml` and, for the extracted ramp mirror,
`review/ramp_mirror_review.toml`. Their rows carry the limits of the CI configurations.

| corner | process | VDDA | temperature | rppd, cap_cmim, HBT |
|---|---|---|---|---|
| ss_hot_low | ss | 1.08 V | 85 C | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ff_cold | ff | 1.32 V | -40 C | bcs |
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 85 C | wcs |

`make review` was run whole on commit 09398dc, which holds the self-timed pulse narrower and the
limiter-driven core_timing. It took 43.0 minutes of wall time and 70.1 CPU minutes, and ended with exit
status 1 because code_long_inside missed at ss_cold_bcs. The decision bench was then mended and rerun at
the crossings and at ss_cold on commit 4e09824 (`signoff sim` with `-j 2`, 18.3 CPU minutes), and every
row was met. The decision figures in the table are from that rerun, the others from the whole run. All of
them are on the schematic edge core and the limiter with 52 kohm feedback.

| block | bench | figure | limit | ss_hot_low | ff_hot_low | ff_cold | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|---|
| limiter | stability | phase_margin_deg | 60 deg | 88.9 | 88.1 | 84.9 | 85.9 | 87.9 |
| limiter | startup | settle_ns | 300 ns | 134.9 | 89.7 | 87.4 | 94.2 | 125.7 |
| ramp_mirror (extracted) | mirror_output | change_pct | 0.5 % | -0.22 | -0.32 | -0.18 | -0.28 | -0.12 |
| edge_core | core_timing | pulse_ps | 60 to 150 ps | 109.3 | 76.8 | 77.3 | 97.2 | 90.9 |
| edge_core | core_timing | enable_early_margin_ps | 30 ps | 207.5 | 148.5 | 64.7 | 182.2 | 79.4 |
| edge_core | core_timing | enable_late_margin_ps | 30 ps | 182.4 | 275.3 | 358.8 | 219.4 | 330.2 |
| cap_dac | dac_settle | settle_error_mv | 0.06 mV | 0.0001 | 0.0024 | 0 | 0 | 0.0024 |
| comparator | decision | decision_ns | 12.5 ns | 7.01 | 3.48 | 2.25 | 6.78 | 2.67 |
| comparator | decision | code_short | at least 1 | 137.6 | 134.9 | 100.5 | 166.7 | 90.3 |
| comparator | decision | code_long | at most 1022 | 797.1 | 938.3 | 916.4 | 968.6 | 759.0 |

The same run repeated arm_sweep at tt and ss_cold (0.0077 and 0.0103 LSB, held voltage 60.11 and
69.53 to 69.54 mV) and the comparator bench at tt, ss_cold and ff_hot, with the same figures as the
earlier run above. It converted one 2.0 GHz carrier of 200 mV peak through the whole circuit at
ss_hot_low (`benches/convert_2ghz.sp`). The frame came out with VALID and code 143, from a held voltage of
72.27 mV. A run of the same bench alone took 2.8 CPU minutes.

A whole run of commit 05271c7, before the present narrower and core_timing were merged, met every row of
its configuration at the crossings. Its core_timing drove SQ from ideal edges and gave pulse widths of
65.4 to 134.1 ps. Its 2.0 GHz conversion at ss_hot_low gave code 138 with VALID from a held voltage of
69.64 mV, and the same bench alone on those circuits took 3.0 CPU minutes.

### Code of a 4 ns period at ss_cold_bcs

In the whole run of 09398dc the decision bench put a 4 ns period at code 1032.3 at ss_cold_bcs, past full
scale, from a hold of 0.530 V against a full scale of 2 x 262.75 mV set by INN. The whole circuit
disagreed. One 250 MHz frame converted at the same corner (`benches/convert_250mhz.sp`, row
convert_250mhz_code) came out with VALID and code 962 from a held voltage of 499.8 mV, in 2.5 CPU minutes
(`signoff sim` of commit 09398dc with that bench added). A 2.0 GHz frame of the same commit at that corner
held 86.28 mV (code 174), against 85.62 mV in the decision bench, so only the long hold was off.

The bench clocked the comparator at 17 ns in its ramps as well. At the ss corners that edge lies inside
the 4 ns ramp (the second edge fires at 17.19 ns at ss_cold_bcs), and at every corner it comes before the
hold is read, 0.5 ns after the second edge. A scratch copy of the deck with the clock held low read
0.497 V instead of 0.530 V. The clock now stays low in both ramps, as the controller keeps it, and code_long
reads 968.6 at ss_cold_bcs and 789.8 at ss_cold. A `signoff sim` of commit 2fac874 at tt and ff_hot
gave 844.4 and 924.0 (5.5 CPU minutes). The CI rows with mismatch were not rerun.
The 4 ns code at this crossing keeps about 55 to 60 LSB of headroom below 1023.

### Edge core from its layout

Main then brought the limiter with 10.4 kohm feedback and the edge core simulated from its layout. The
benches of those two blocks, decision and both whole-circuit frames were rerun at the crossings on commit
727397c, one `signoff sim` per bench. mirror_output, dac_settle and the comparator bench have the same
circuits as before and were not rerun, nor was arm_sweep.

| bench | figure | limit | ss_hot_low | ff_hot_low | ff_cold | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|
| stability | phase_margin_deg | 60 deg | 78.9 | 78.2 | 73.9 | 76.1 | 77.1 |
| startup | settle_ns | 300 ns | 148.6 | 98.7 | 97.4 | 106.6 | 138.0 |
| core_timing | pulse_ps | 60 to 150 ps | 127.9 | 88.4 | 82.0 | 119.9 | 95.2 |
| core_timing | enable_early_margin_ps | 30 ps | 277.9 | 186.6 | 90.9 | 256.5 | 109.8 |
| core_timing | enable_late_margin_ps | 30 ps | 93.2 | 225.5 | 327.5 | 122.8 | 295.5 |
| decision | decision_ns | 12.5 ns | no value | 3.49 | 2.26 | no value | 2.68 |
| decision | code_short | at least 1 | no value | 126.1 | 92.6 | no value | 83.1 |
| decision | code_long | at most 1022 | no value | 928.4 | 906.1 | no value | 750.4 |

Two crossings fail there, and both stand in `signoff/pending`.

At ss_hot_low and ss_cold_bcs the decision bench gives no value. The decision 0.06 mV above the trip
point, taken after TOP's plate steps at 31 ns, never flips the comparator, so the trip point found with the
plate stepped at 4 ns no longer holds 27 ns later. The layout is the cause. With `--schematic` the same
commit met at ss_hot_low (7.01 ns, codes 162.1 and 820.9), and the bench met at every crossing on the
schematic edge core of 4e09824. The CI row comparator_decision_hot (ss_cold at 85 C) fails the same way
in a `signoff sim` of signoff/weatherband.toml at 727397c with `--samples 0`.

The whole circuit converts one 250 MHz frame at ss_cold_bcs to code 1023, full scale, from a held voltage
of 549.4 mV (2.0 CPU minutes), against 962 and 499.8 mV on the schematic edge core of 09398dc. Its 2.0 GHz
frame at ss_hot_low came out with VALID and code 199 from 103.1 mV (2.4 CPU minutes), against 143 and
72.27 mV before. The offset of the held voltage has grown by about 30 to 50 mV, which the 4 ns code at
this crossing cannot absorb.


### Crossings with the narrower of 3511500 and the mended decision bench

The crossing runs of 727397c had the 6.4 um rppd of the narrower's first attempt, which 3511500 took
back. core_timing, dac_settle and decision (as mended for design review case 26) were rerun at the five
crossings, one `signoff sim review/weatherband_review.toml BENCH` per bench, on the working tree of main
after fc8a2a5 with the edge core and ramp mirror from their layouts, and the two whole-circuit frames
with `--corner ss_cold_bcs` and `--corner ss_hot_low`. stability, startup, mirror_output, arm_sweep and
the comparator bench have the same circuits as before and were not rerun.

| bench | figure | limit | ss_hot_low | ff_hot_low | ff_cold | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|
| decision | decision_ns | 12.5 ns | 7.07 | 3.58 | 2.28 | 6.63 | 2.74 |
| decision | code_short | at least 1 | 120.8 | 122.6 | 91.7 | 155.2 | 83.3 |
| decision | code_long | at most 1022 | 776.9 | 925.3 | 905.1 | 947.9 | 750.6 |
| decision | offset_mv | | 0.238 | 0.150 | 0.535 | 0.570 | 0.273 |
| core_timing | pulse_ps | 60 to 150 ps | 151.3 | 106.3 | 97.2 | 142.4 | 113.5 |
| dac_settle | settle_error_mv | 0.06 mV | 0.0001 | 0.0024 | 0 | 0 | 0.0024 |
| dac_settle | settle_ns | | 2.52 | 0.75 | 1.08 | 4.07 | 0.61 |

pulse_width misses at ss_hot_low by 1.3 ps, as its CI row pulse_width_corners does at ss_cold after three
recorded attempts. dac_settling is met at all five crossings. The whole circuit converts
one 250 MHz frame at ss_cold_bcs to code 942 with VALID from a held voltage of 488.1 mV, and one 2.0 GHz
frame at ss_hot_low to code 136 with VALID from 68.5 mV. So the full-scale code of the 727397c run came
with the 6.4 um rppd, and the two pending review items (decision at ss_hot_low and ss_cold_bcs, the
250 MHz code) are closed.

### Crossings after the repairs of the drawn core

The repairs of design review cases 28a to 29 (the detector routing, the narrower M2 and dump switches, and
M1 held on through the hold) change the edge core. core_linearity, now in the review configuration, was run
at the three corners of CI and the five crossings on the working tree of commit 9abc7bb
(`signoff sim review/weatherband_review.toml core_linearity --corner tt,ss_cold,ff_hot,ss_hot_low,ff_hot_low,ff_cold,ss_cold_bcs,ff_hot_wcs -j 6`),
and droop at the corners of CI in the clean-clone CI run of the same commit and at the crossings with
`signoff sim review/weatherband_review.toml droop --corner ss_hot_low,ff_hot_low,ff_cold,ss_cold_bcs,ff_hot_wcs -j 4`
on commit 163961b. droop runs at 85 C at every corner, as its row sets, so ff_cold repeats ff_hot. Both rows
are met everywhere.

| bench | figure | limit | tt | ss_cold | ff_hot | ss_hot_low | ff_hot_low | ff_cold | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|---|---|---|
| core_linearity | error_mv | 1.2 mV | 0.194 | 0.306 | 0.604 | 0.646 | 0.932 | 0.307 | 0.756 | 0.212 |
| droop at 85 C | droop_mv | 1.2 mV | 0.156 | 0.109 | 0.232 | 0.109 | 0.148 | 0.232 | 0.115 | 0.215 |
| droop at 85 C, schematic | droop_mv | | 0.017 | 0.019 | 0.046 | not run | not run | not run | not run | not run |

Before the repairs core_linearity read 2.53 mV at ss_cold_bcs and 1.30 mV at ff_hot_low (design review
case 28). Its runs now take two ARM phases a period, against four in the runs of the review. core_timing at
the five crossings was run on commit 3c25747, with the detector routing but before the switch pair and M1
changes, and met both enable margins everywhere, with pulse_width missing at ss_hot_low (151.3 ps) as at
ss_cold (edge core notes). mirror_output met at the five crossings on cdb7ffc (-0.125 to -0.322 %, ramp
mirror notes).

`make review` was not run whole on the final circuits. It was started once after the CI run of 9abc7bb and
stopped after stability and startup to free the machine for the trial_dip repair below. stability and
startup, whose limiter is unchanged, met at the crossings in that partial run (phase margin 73.9 to 78.9 deg, startup 97.4 to 148.6 ns). decision, dac_settle,
core_timing, arm_sweep, the comparator bench and both whole-circuit frames at the crossings are
therefore not rerun on the final circuits, and `make review` now runs four benches at a time with
core_linearity and droop at the crossings included.

### Whole review of commit 22adb83

`make review` was run whole once on the final circuits, in a fresh clone of commit 22adb83 with an empty
HOME (`time make review`). It took 33.2 minutes of wall time and 210.7 CPU minutes, with scratch runs of
the decision bench on three more cores for about 20 of those minutes, and ended with exit status 2
because pulse_width misses at ss_hot_low, as its CI row pulse_width_corners does at ss_cold (pending after
three recorded attempts). Every other row of the review configuration was met. 22adb83 has the circuits of
9abc7bb; its decks differ in the step limit of the whole-circuit frames (100 ps, doc/notes/macro.md) and
the end of droop's pulse source.

| bench | figure | limit | ss_hot_low | ff_hot_low | ff_cold | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|
| stability | phase_margin_deg | 60 deg | 78.9 | 78.2 | 73.9 | 76.1 | 77.1 |
| startup | settle_ns | 300 ns | 148.6 | 98.7 | 97.4 | 106.6 | 138.0 |
| mirror_output (extracted) | change_pct | 0.5 % | -0.222 | -0.322 | -0.180 | -0.276 | -0.125 |
| core_timing | pulse_ps | 60 to 150 ps | 151.7, missed | 106.4 | 97.3 | 142.3 | 113.6 |
| core_timing | enable_early_margin_ps | 30 ps | 256.1 | 171.5 | 78.0 | 223.6 | 95.1 |
| core_timing | enable_late_margin_ps | 30 ps | 91.6 | 222.7 | 325.0 | 132.4 | 291.8 |
| core_linearity | error_mv | 1.2 mV | 0.646 | 0.932 | 0.307 | 0.756 | 0.212 |
| droop at 85 C | droop_mv | 1.2 mV | 0.109 | 0.149 | 0.232 | 0.115 | 0.215 |
| dac_settle | settle_error_mv | 0.06 mV | 0.0001 | 0.0024 | 0 | 0 | 0.0024 |
| decision | decision_ns | 12.5 ns | 7.09 | 3.58 | 2.28 | 6.68 | 2.75 |
| decision | code_short | at least 1 | 108.4 | 110.7 | 82.3 | 127.9 | 73.4 |
| decision | code_long | at most 1022 | 750.5 | 909.6 | 891.5 | 915.2 | 737.6 |
| decision | offset_mv | | 0.248 | 0.152 | 0.534 | 0.571 | 0.276 |

core_linearity and droop give the figures of the runs of 9abc7bb and 163961b above to the last digit shown,
except droop at ff_hot_low (0.149 against 0.148 mV), whose pulse source now stops behind the gate. The
whole circuit converts one 2.0 GHz frame at ss_hot_low to code 116 with VALID from a held voltage of
58.81 mV, and one 250 MHz frame at ss_cold_bcs to code 904 with VALID from 472.03 mV, 118 LSB below full
scale, both at the 100 ps step limit.

The comparator bench at tt, ss_cold and ff_hot gives the figures of the first table of this file (decision
times 3.93, 3.71 and 6.71 ns at tt for common modes of -0.3, 0 and 0.6 V, 7.25, 6.61 ns and no decision at
ss_cold, 2.55, 2.42 and 3.12 ns at ff_hot; kickback 0.38, 0.12 and 1.41 uV; power-down current 2.2, 2.0
and 43.5 nA), since its circuit is unchanged.

arm_sweep, on the extracted edge core, reads 0.216 LSB at tt (holds of 49.11 to 49.29 mV over 100 ARM
steps of 5 ps) and 0.297 LSB at ss_cold (54.30 to 54.57 mV), inside its 1 LSB but 15 to 36 times the 0.0060
and 0.0191 LSB of the schematic core of fe4f5c9 above. So the ARM phase now moves the 0.5 ns hold by up to
0.26 mV, about the spread that core_linearity's choice of two phases a period was based on (macro notes,
Bench CPU). The shape differs between the two corners, as read from the run logs: at tt the hold varies
smoothly by 0.07 mV and falls by up to 0.11 mV more at three steps (450 to 470 ps), where ARM's source
rises with the fall of the carrier's source at 1.45 ns; at ss_cold it rises smoothly by 0.26 mV from
0 to 390 ps and falls back by 0.03 mV. Its cause was not looked for, and arm_sweep was not run at the
crossings.

CPU of the review by bench, from its run folders: arm_sweep 56.7 minutes, decision 47.3, core_linearity
38.6, comparator 30.5, startup 10.9, core_timing 7.7, droop 7.5, convert_2ghz 5.7, convert_250mhz 4.0,
dac_settle 2.0, stability 1.7 and mirror_output 0.1.

### Decks with tolerances by phase, at the crossings

The decks of core_linearity, core_timing and decision changed after the whole review of 22adb83
(tolerances by phase and runs that end after the hold, doc/notes/macro.md); the circuits did not. These
three benches ran again at the five crossings: `make review-core_linearity review-decision
review-core_timing` in the clean clone of d977978 after its CI run, and decision again as `signoff sim
review/weatherband_review.toml decision --corner ...` on the working tree after d977978, which captures
at reltol 1e-4 instead of 1e-3.

| bench | figure | limit | ss_hot_low | ff_hot_low | ff_cold | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|
| core_linearity (d977978) | error_mv | 1.2 mV | 0.646 | 0.932 | 0.307 | 0.756 | 0.212 |
| core_timing (d977978) | pulse_ps | 60 to 150 ps | 151.98, missed | 106.38 | 97.21 | 142.36 | 113.63 |
| core_timing (d977978) | enable_early_margin_ps | 30 ps | 255.68 | 171.54 | 78.09 | 223.17 | 95.11 |
| core_timing (d977978) | enable_late_margin_ps | 30 ps | 91.54 | 222.71 | 325.15 | 132.84 | 292.01 |
| decision (d977978, 1e-3) | decision_ns | 12.5 ns | 7.050 | 3.551 | 2.270 | no figure, failed | 2.729 |
| decision (1e-4) | decision_ns | 12.5 ns | 7.060 | 3.549 | 2.269 | 6.644 | 2.724 |
| decision (1e-4) | code_short | at least 1 | 108.42 | 110.65 | 82.28 | 127.94 | 73.43 |
| decision (1e-4) | code_long | at most 1022 | 750.53 | 909.65 | 891.50 | 915.16 | 737.61 |
| decision (1e-4) | offset_mv | | 0.250 | 0.152 | 0.535 | 0.572 | 0.270 |

core_linearity gives the figures of the review of 22adb83 to the last digit shown, and core_timing
stays within 0.5 ps of them. At ss_cold_bcs the decision deck of d977978 lost the second edge of its
capture at reltol 1e-3 and gave no figure (doc/notes/macro.md, "decision's capture at 1e-3 lost a second
edge at a crossing"); at 1e-4 it reads 6.644 ns, 0.572 mV, 127.94 and 915.16 there, against 6.68 ns,
0.571 mV, 127.9 and 915.2 in the review of 22adb83, whose decks ran at 1e-5 throughout.

### The search's arithmetic and the model's benches, at the crossings

decision's circuit, trip search and holds became shared files of the model's benches (benches/search.inc,
benches/trip_search.inc, benches/holds.inc), and its codes are now those of the search's arithmetic
(design review case 35, model notes). decision ran at the five crossings with `make review-decision` on the
working tree after commit 409e224, before the holds were read 5 ns after the gate and TOP's start after the
reset switches open (commit cc2e820), so these codes are by the first version of the arithmetic. Every
row of the review holds there.

| figure | limit | ss_hot_low | ff_hot_low | ff_cold | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|
| decision_ns | 12.5 ns | 7.052 | 3.548 | 2.268 | 6.647 | 2.723 |
| code_short | at least 1 | 113.5 | 118.58 | 93.24 | 133.88 | 83.03 |
| code_long | at most 1022 | 747.55 | 901.85 | 881.83 | 908.97 | 732.68 |
| offset_mv | | 0.248 | 0.152 | 0.534 | 0.573 | 0.269 |
| w9_mv | | 273.84 | 268.00 | 267.84 | 268.72 | 273.15 |
| inn_step_mv | | 271.83 | 268.06 | 268.01 | 266.17 | 273.32 |

The runs took 715 CPU seconds in all.

decision ran again at the crossings on the final decks, `make review-decision` on the working tree after
commit 9fb9acc (holds read 2.5 ns after the gate, TOP's start after the reset switches open, STEP through
the boundary's delay cells, whole codes), in 626 CPU seconds. Every row holds:

| figure | limit | ss_hot_low | ff_hot_low | ff_cold | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|
| decision_ns | 12.5 ns | 7.053 | 3.545 | 2.269 | 6.648 | 2.725 |
| code_short | at least 1 | 113 | 118 | 92 | 131 | 82 |
| code_long | at most 1022 | 747 | 900 | 880 | 906 | 731 |
| offset_mv | | 0.248 | 0.151 | 0.533 | 0.572 | 0.268 |
| w9_mv | | 273.84 | 268.00 | 267.84 | 268.74 | 273.15 |
| inn_step_mv | | 274.02 | 268.13 | 267.96 | 269.20 | 273.29 |

INN's level now lies 0.1 to 0.5 mV above w9 at every crossing, where the first version, which read TOP's
start before the reset switches had opened at the slow crossings, put it 2 to 2.6 mV below there.

### Carriers above the range

Design review case 40 asks what the macro returns above 2.0 GHz. convert_2ghz, whose carrier period is the
parameter per, converted one frame at 2.5 and 3.0 GHz at ss_cold and ff_hot: `signoff sim
review/weatherband_review.toml convert_2ghz --corner ss_cold,ff_hot --at per=0.4e-9,0.3333e-9` on the
working tree after commit 005c58d (the circuits of 02c6fd9).

| corner | carrier | code | VALID | TOP held before the search | code of its own period |
|---|---|---|---|---|---|
| ss_cold | 2.5 GHz | 157 | 1 | 80.5 mV | about 88 |
| ss_cold | 3.0 GHz | 0 | 0 | -3.7 mV, no edge | about 76 |
| ff_hot | 2.5 GHz | 79 | 1 | 34.5 mV | about 79 |
| ff_hot | 3.0 GHz | 64 | 1 | 26.9 mV | about 64 |

The code of its own period is extrapolated from transfer's codes at 0.5 ns and the fitted time per LSB of
the CI run of 0c66a09. At ss_cold a 2.5 GHz carrier reads about two periods with VALID high: the second
edge is taken one period late. The review of 02c6fd9 saw the same in core_timing at 2.5 GHz at ss, 1.08 V,
85 C, where the narrowed pulses were runts and the second detector fired on a later edge. These runs did
not save the narrower's nodes. At 3.0 GHz the limiter gives no edge at ss_cold, so VALID stays low. At
ff_hot both carriers convert to their own period.
