# Macro and whole-circuit benches

## Every code read zero with VALID high

The first transfer run at tt returned code 0 in all four frames, with VALID high. The comparator's INN was
tied to VSSA through an NMOS whose gate sat at VSSA, so INN floated, and the comparator never saw TOP above
it. INN now carries a copy of the array (32 cap_cmim units) and of the TOP reset switch, gated by the same
buffered RST. INN then starts every search at VSSA and moves with TOP under kickback. The same bench then
gave codes 126, 227, 431 and 837 at 0.5, 1, 2 and 4 ns.

## A frame cost twelve CPU minutes

With gear integration at reltol 1e-4, the 2.0 GHz carrier took about 2 CPU seconds per nanosecond of
simulated time, and four frames of transfer did not finish in 15 minutes. The carrier sets the step,
because the limiter, the ARM retimer and both detectors switch on every cycle. The whole-circuit decks now
use trapezoidal integration at the default tolerance. On the 0.5 ns frame at tt the held voltage came out at
64.96 mV against 64.83 mV with gear at 1e-4 (0.22 LSB apart), in 136 instead of 342 CPU seconds.

## ngspice needs the kit's OSDI models outside signoff

A deck copied out of a signoff run folder failed with an unknown model for every rppd, because the kit's
resistor model is an OSDI module that signoff loads through its own `.spiceinit`. Runs outside signoff need
the same `.spiceinit` beside the deck.

## Fault candidates for the linearity bench

The table gives error_mv of core_linearity (limit 1.2 mV) for every candidate run so far. The clean
figures are from commit fe4f5c9, and the clean ss_cold figure was repeated on commit 0397019 with the same
result. The two edge_core candidates were run with `signoff sim` on copies of commit 0397019 with the
change applied.

| candidate | tt | ss_cold | ff_hot |
|---|---|---|---|
| none (clean design) | 0.18 | 0.18 | 0.73 |
| ramp-mirror cascode bias resistor at a tenth of its length | 0.24 | | |
| no gate capacitor on the mirror's cascode bias node | | | 0.85 |
| edge_core M1 and M2 at 1 um instead of 10 um | 4.40 | 4.52 | 1.34 |
| edge_core wells of M1 and M2 on IRAMP instead of VDDA | | | 2.31 |

The two ramp_mirror candidates stayed inside the row, because the cascode keeps the mirror's output
resistance high enough that the ramp current hardly bends.

The narrow switch pair fails the row at every corner without a simulation error. A scratch run of the
bench deck with IRAMP saved (one 4 ns frame at tt, ARM phase 0) shows IRAMP climbing from its dump level
of 0.69 V to 1.02 V by the end of the ramp to push 60 uA through the pair, against 0.70 V with the drawn
pair. The mirror is then left with less than 0.2 V, and part of its current at the start of every ramp
goes into lifting IRAMP (TOP gains 16 mV in the first 0.5 ns against 28 mV with the drawn pair), so the
held voltage bends against the period. Wells on IRAMP were caught as well, at ff_hot, the only corner
where they were run. A short dump resistor and a ramp cascode gate on the mirror gate line were not run.

Neither linearity candidate is planted, because of what the fault costs in CI. A fault reruns its row at
every corner, and in the clean-clone run of commit ef9008d the narrow pair's three core_linearity runs got
two slots, so the ff_hot run started after the other two and the faults took 655 s of the 1841 s run
(568 of 1688 s in the run of cc574d1). The second planted circuit fault is therefore aimed at powerdown,
whose runs take 20 s: the pull-up that holds the third limiter stage's PMOS bias line at VDDA has its gate
on PD instead of pdb (tests/faults/limiter_bias_pullup_polarity.patch). `signoff sim` of powerdown on a
copy with that change gave 3.36 uA at ff_hot against 2 uA (0.88 uA without it) and 0.11 uA at tt.

Raising the step limit of core_linearity from its 10 ps tstep to 40 ps was tried to shorten the fault. It
saved 4 % of the CPU time at ss_cold and ff_hot and doubled error_mv at ss_cold (0.35 against 0.18 mV),
so the bench keeps its 10 ps steps.

## XSPICE devices cut trtol to 1

Every whole-circuit deck holds the controller as d_cosim with its bridges, and ngspice then lowers trtol
from 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices"). An `.option trtol` does not change that, only
the control variable xtrtol does. With the 2.0 GHz carrier on, trtol 1 takes 97 accepted time points per
ns and 7 takes 36, and a stretch of 287.5 to 340 ns cost 65 instead of 27 CPU seconds. At 7 throughout,
the 0.5 ns frame of transfer held 58.93 mV instead of 59.33 mV at tt, 0.7 LSB low, so the capture needs
the tight tolerance. `benches/frames.inc` keeps trtol 1 from 30 ns into each frame until 5 ns after ARM
falls, and sets 7 elsewhere with `stop` and `resume`. The same frame then held 59.33 mV (0.3 uV apart).
With trtol 1 kept through the search as well, amplitude read 126, 125 and 125 at tt in 1039 CPU seconds,
and with 7 in the search it read the same codes in 658 seconds. amplitude_low read 126 and 125 both ways.
At ss_cold the deck of fe4f5c9 read 135, 230, 414 and 781 in transfer, the same codes as the final deck,
and trtol 1 through the search read 782 at 4 ns. The power bench keeps trtol 1 throughout, because 7
outside the capture gave 1.8607 mW of analog power against 1.8539 mW at tt, where the carrier's earlier
start (250 instead of 287.5 ns) changed nothing (1.8606 mW).

## The search needs a step limit

Without a step limit, a search with the carrier off takes steps of 150 to 350 ps. The decisions then came
out wrong by several LSB (amplitude_low read 130 and 121 at tt, against 126 and 125 with the limit), and
transfer and wakeup stopped with "timestep too small" at node vref at a comparator decision (565.8 ns and
1266.2 ns, in cycle 8 of a frame). The limit therefore stays on the whole run, where it costs about
20 time points per ns in the quiet stretches.

## KLU

`.option klu` saved about 4 % of a frame, because the device evaluation takes about 90 % of the CPU time
and factoring and solving about 6 %. Its one run without the step limit stopped at the same decision as
the Sparse runs. The benches keep the default solver, since the saving is small.

The amplitude benches first set the carrier source to the peak values of the rows (0.1, 0.3 and 0.6 V, and 0.05 V for the stretch row). The source drives RFIN through 50 ohm into the limiter's 50 ohm termination, so RFIN saw half of that, and the row from 100 to 600 mV peak was judged from 50 to 300 mV. The sources are now twice the peak at RFIN (0.2, 0.6 and 1.2 V, and 0.1 V for 50 mV). core_timing, whose carrier was 0.1 V at the source, now takes 0.2 V, the low end of the row at RFIN. transfer, wakeup and power already used 0.2 V, 100 mV at RFIN.

## Bench CPU

The clean-clone CI run of 81d0c15 spent about 181 CPU minutes in the seven benches below, against a share
of about 100. The cuts keep every row, corner and sample. The table compares each bench before and
after its cut on the same circuits. Before is `signoff sim` on an export of commit 9bfbf7a
(`git archive`, with the GDS and the controller's vvp of the working tree), after is `signoff sim` on
the commit named. CPU is user plus system time of the whole `signoff sim -j 1` from /usr/bin/time.
The machine was shared with three other workers, and the same runs took two to three times the CPU of
the CI run, so the ratios are the useful figures.

| bench | corner | figure | before | after | CPU before, s | CPU after, s | after on |
|---|---|---|---|---|---|---|---|
| amplitude | tt | codes at 100, 300, 600 mV peak | 109, 109, 109 | 109, 109, 109 | 2435 | 1410 | 21513cd |
| power | tt | analog_mw | 2.3372 | 2.3441 | 2221 | 902 | 51a3424 |
| core_linearity | tt | error_mv | 0.1922 | 0.1914 | 947 | 338 | 37b7a9b |
| core_linearity | ss_cold | error_mv | 0.3595 | 0.3130 | 786 | 348 | 37b7a9b |
| decision | tt, 27 and 85 C | offset_mv | 0.3694, 0.2830 | 0.3713, 0.2906 | 1541 | 653 | dd479c6 |
| decision | tt, 27 and 85 C | decision_ns | 3.8830, 3.8321 | 3.8804, 3.8361 | | | dd479c6 |
| decision | tt, 27 and 85 C | code_short, code_long | 100.185, 829.525; 104.670, 833.757 | 100.181, 829.521; 104.655, 833.742 | | | dd479c6 |
| decision | ss_cold | offset_mv, decision_ns | 0.4907, 7.6899 | 0.4880, 7.6951 | 659 | 359 | dd479c6 |
| decision | ss_cold | code_short, code_long | 110.553, 768.648 | 110.558, 768.653 | | | dd479c6 |
| decision | tt sample 1 | offset_mv, decision_ns | 4.4758, 3.9114 | 4.4740, 3.9154, 17 runs | about 635 | about 690 | dd479c6 |
| decision | tt sample 2 | offset_mv, decision_ns | 0.1021, 3.9137 | 0.0972, 3.9125, 14 runs | about 641 | about 654 | dd479c6 |

The commands were `signoff sim signoff/weatherband.toml BENCH --corner tt --out build/sim/NAME -j 1`,
with `--samples 0` for decision, which then runs at 27 and 85 C, `--samples 0 --at temp=-40` at ss_cold,
and `--samples 2 --at temp=27` for the two samples, whose CPU is read from the times of their run folders.

amplitude now ends each burst as ARM falls, as amplitude_low does. The second review of the plan
(case 6) had asked for the carrier to run through the hold here. That check is now carried by the
4 ns frame of transfer, which keeps its carrier through the hold and the search, and the limiter
swings rail to rail at every amplitude of the row. The run took 52196 time points against 66462,
because the quiet search keeps its 50 ps steps.

power runs at trtol 7 in place of the XSPICE default of 1 (26473 time points against 61180). The
0.3 % that analog_mw moved is far inside the 3.0 mW row, and the bench reads no held voltage.

core_linearity runs two ARM phases, 0 and 0.25 of the period, at each of the eight periods. The held
voltages are exactly those of the same phases in the four-phase run. One phase a period, the four
phases in turn, was committed first (1c81e91) and read 0.1883 mV at tt, but at ss_cold phase 0 held
0.1 to 0.24 mV below the other three phases at every period, and that subset of the four-phase run
reads 0.229 mV against 0.359 mV. Phases 0 and 0.25 read 0.313 mV there, 0.046 mV below the four
phases, and 0.1914 against 0.1922 mV at tt. At tt the four phases spread by at most 0.054 mV at one
period. arm_sweep steps the phase over a 2.0 GHz period in 5 ps steps outside CI. ff_hot was not run.

decision finds its trip point in four runs after the first at tt (27 and 85 C) and at ss_cold, in place
of twelve, and its tests and code runs are unchanged (comparator notes). The mismatch samples did not
gain. In sample 1 the latch read -0.67 mV at the trip and in sample 2 4.3 mV, so the secant steps aimed
beside the trip, and the search took seventeen and fourteen runs (dd479c6). The deck now halves for the
rest of the search after any reading against its own decision (e92af36), which by the recorded traces
would take about fifteen and thirteen runs. That deck was run on no sample, and its nominal runs are
those above, because no nominal reading disagreed with its decision. CI runs five samples at tt, so the
bench saves only in its three nominal runs, about a quarter of its CPU, and not the half aimed at. A
reading taken later, nearer the decision, or a search on the reading at the trip, is open.

transfer, wakeup and amplitude_low were not changed and not run. Their share (the 50 ps step limit
over the 330 ns before the first frame, and the trtol windows of benches/frames.inc) is still open.

## Step limit of 100 ps, and a pulse source behind a closed gate

Commit 22adb83 runs the whole-circuit frames at a step limit of 100 ps in place of 50 ps, and power at
200 ps. The table compares transfer on the same circuits: 50 ps is the CI run of 9abc7bb (eight runs at a
time), 100 and 200 ps are `signoff sim signoff/weatherband.toml transfer --corner tt,ss_cold,ff_hot -j 3`
in two worktrees of 2836c77 that differed only in benches/frames.inc, run side by side (six runs at a
time). Seconds are from the run folders, so the load differs between the columns; the time points do not
depend on it.

| corner | limit | codes at 0.5, 1, 2, 4 ns | fit_error_lsb | lsb_ps | time points | seconds |
|---|---|---|---|---|---|---|
| tt | 50 ps | 99, 201, 405, 810 | 0.861 | 4.9234 | 55976 | 1384 |
| tt | 100 ps | 99, 201, 405, 810 | 0.861 | 4.9234 | 38819 | 1036 |
| tt | 200 ps | 99, 201, 405, 810 | 0.861 | 4.9234 | 30668 | 963 |
| ss_cold | 50 ps | 106, 196, 379, 740 | 1.096 | 5.5177 | 52773 | 1254 |
| ss_cold | 100 ps | 106, 196, 379, 740 | 1.096 | 5.5177 | 35129 | 913 |
| ss_cold | 200 ps | 105, 196, 378, 739 | 0.861 | 5.5214 | 27220 | 843 |
| ff_hot | 50 ps | 101, 213, 438, 886 | 0.461 | 4.4581 | 58512 | 1355 |
| ff_hot | 100 ps | 101, 213, 439, 886 | 1.209 | 4.4577 | 40810 | 1067 |
| ff_hot | 200 ps | 101, 211, 415, 886 | 16.27 | 4.4612 | 32354 | 1030 |

At 200 ps the 2 ns code at ff_hot came out 23 LSB low, a wrong decision in the quiet search, so the
frames keep a limit of 100 ps: the same codes at tt and ss_cold, one code 1 LSB apart at ff_hot, and
about 30 % fewer time points. wakeup at tt read settled_code 201 and wake_ns 680 at 50, 100 and 200 ps
(35629, 26526 and 22059 time points, scratch copies of its run folder). power at tt read 2.3448 mW of
analog power at 200 ps against 2.3451 mW at 50 ps (22184 against 26470 time points); it reads no code,
and a wrong decision in its one search would move the average by far less than the row's margin.

A run of wakeup at tt with the 50 ps limit took 731 CPU seconds alone on the machine, against 1032 s in
the CI run with eight runs at a time. A scratch copy of its run folder, timed with `rusage` at every stop
beside three other runs, spent about 90 s in each 50 ns window at trtol 1, 162 s in the search and wait
between the two frames and 54 s in the last search. Its first call printed no time, so the 580 ns before
the first window (13383 of the 35629 time points, with the carrier on from 150 ns) were not timed apart.

droop spent 26405 time points on its 0.5 ns run and 5858 on its 4 ns run. Its pulse source ran on behind
the NAND that gates the carrier off, and every corner of a pulse is a breakpoint, after which ngspice cuts
the step, so the quiet hold went in steps of about 15 ps. The source now stops two pulses after the gate
falls (2836c77): 2697 and 3235 time points, and 52 s at tt against 432 s in the CI run. droop_mv at tt
read 0.15597 against 0.15568 mV for the 0.5 ns hold and 0.1411 mV both ways for the 4 ns hold.

## Decision search, trial_dip's steps and the order of the rows

In the CI run of cceb862 the decision bench took 14, 11, 14, 8 and 10 search runs in its five samples at
tt. In samples 1 and 3 the third run's reading went against its decision (the latch read -0.86 mV at the
trip in sample 1), and the search then halved the whole window of 16 mV either way from the centre,
although the trip lay within 0.13 mV of that run. The search now gallops from such a run toward the trip,
0.25 mV at TOP and doubling, until a decision flips, and halves what is left (658de85). The bracket is
still closed by decisions alone. `signoff sim signoff/weatherband.toml decision --corner tt --samples 5`
and `--corner ss_cold,ff_hot --samples 0` on the working tree of 62c3be8 with that change:

| run | search runs before, after | offset_mv before, after | decision_ns before, after | code_short, code_long after |
|---|---|---|---|---|
| tt sample 1 | 14, 9 | -1.0427, -1.0427 | 3.8550, 3.8549 | 94.26, 825.67 |
| tt sample 2 | 11, 10 | -1.0111, -1.0086 | 3.8355, 3.8389 | 93.79, 821.38 |
| tt sample 3 | 14, 10 | -1.4565, -1.4607 | 3.8550, 3.8494 | 95.52, 824.73 |
| tt sample 4 | 8, 8 | 0.4882, 0.4882 | 3.8581, 3.8581 | 92.60, 823.55 |
| tt sample 5 | 10, 11 | 0.8772, 0.8752 | 3.8863, 3.8840 | 93.13, 819.16 |
| ss_cold | 11, 11 | 0.4901, 0.4901 | 7.6297, 7.6297 | 102.20, 747.15 |
| ss_cold at 85 C | 9, 10 | 0.2481, 0.2477 | 7.0863, 7.0856 | 108.43, 750.54 |
| ff_hot | 4, 4 | 0.3166, 0.3166 | 2.4123, 2.4123 | 89.58, 897.60 |

Every figure stays within 5 uV of offset and 6 ps of decision time, and the codes within 0.01 LSB.
The 57 search runs of the samples became 48.

The same `signoff sim` at tt also ran the bench at tt without mismatch, which CI does not run, and that
run found no operating point: gmin and source stepping failed, and the first transient stopped with a
time step too small at node vref. trial_dip met the same at tt and ss_cold with this edge core (below).
A scratch copy of that run with `.option rshunt=1e15` found its operating point, at ss_cold and ff_hot
too, and a shunt of 1e15 ohm leaks 0.3 fA from TOP at 0.3 V, 36 pV over a run. The option was not adopted
in this landing, because its figures were not compared against the runs above before the last CI run. CI
runs decision at tt only with mismatch, where every sample finds its operating point.

trial_dip spent 43 % of its time points in its first 5 ns, where the top level starts from zero, and 250
points in every quiet 5 ns at its 20 ps tstep. A step limit of 100 ps took 8399, 8789 and 8874 points
at tt against 10325, 10688 and 10758, and read the same charges, 0.052, 0.104 and -0.104 aC at tt,
ss_cold and ff_hot, with top_low_mv within 3 uV (`signoff sim signoff/weatherband.toml trial_dip --corner
tt,ss_cold,ff_hot` on the working tree of 62c3be8). Supplies ramped over 2 ns instead of starting at
full took slightly more points (scratch copy at tt), and a shunt of 1e15 ohm did not give this deck an
operating point at tt or ss_cold.

signoff starts the runs in the order of the rows, and the decision rows stood last among the project's
rows, so in the CI run of cceb862 their eight runs, the longest, began 2040 to 2300 s into the 2873 s
of the spec check. They now come first among the project's rows. In the CI run of 658de85 they began
1561 to 2250 s in, but trial_dip, whose row now follows them, began at 2580 s and ended the spec check at
3063 s, against 2873 s in the run of cceb862, where the whole-circuit benches also ran 5 to 15 % faster.
With trial_dip's row right after the decision rows (4d0a455) the clean-clone CI run printed 2782 s and
356.3 CPU minutes, with the spec check at 2644 s and the same values in signoff's values.csv.

## trial_dip on the top level

trial_dip (row droop_negative_trial) now drives the controller-side ports of weatherband_analog, so the
charge of the edge where a rejected bit 9 returns and bit 8 is tried comes through the product's own
boundary buffers, bit 8's two delay cells and INN's step. With bit 8's delay cells replaced by one buffer in
a scratch copy of weatherband_analog the bench read 21.6 aC at ff_hot (TOP down to -229 mV), a miss, so the
row judges the product's drivers (`signoff sim` of the working tree after commit 0f34a9e). On that tree it
read -0.312 aC at ff_hot and 0.104 aC at tt, as the copied bench did in the CI run of b1ae32b.

With the edge core of commit 9abc7bb (M1 held on through the hold, the narrower M2) the bench found no
operating point at tt and ss_cold in CI (gmin and source stepping failed) at its tolerances of reltol 1e-6,
abstol 1e-15 and vntol 1e-8. KLU, or more iterations and stepping points, failed at all three corners in
scratch runs, and a looser abstol of 1e-12 alone still failed at tt and ss_cold. A start from zero (uic)
with RST high, which defines every latch of the core, the comparator and the controller boundary, converged,
but at abstol 1e-15 the tt run then stopped with a time step too small on VDDD's current at the bit 8 edge.
The bench now starts from zero with abstol 1e-12 and reads 0.052, 0.104 and -0.104 aC at tt, ss_cold and
ff_hot (`signoff sim signoff/weatherband.toml trial_dip --corner tt,ss_cold,ff_hot` on a scratch copy of
commit 72e923a with that change, which is the committed deck). The copied bench of 81d0c15 on the same
circuits read 0.052 and 0.104 aC at tt and ss_cold. With this deck and bit 8's delay cells replaced by one buffer (scratch copy of commit 163961b) the bench
read 9.0 aC at ff_hot, with TOP down to -232 mV, and missed the row.

## Where a frame's CPU goes, and tolerances by phase

`perf record` of ngspice on a scratch copy of transfer's deck from a `signoff sim` at tt, cut to its
first frame (tstop 700 ns), put 57 % of the samples in the kit's psp103.osdi (51 % in its eval) and
another 15 % in libm's pow, log and exp, which the MOS model calls. ngspice's own statistics gave
270 of 311 seconds to loading the matrix, 14082 accepted and 3907 rejected time points, and 3.6 Newton
iterations a point. The cost is therefore the number of MOS evaluations, and the tolerance that sets
the steps decides it. The deck of 4d0a455 took 10.5 points a nanosecond where the 100 ps step limit sets
the step (before the frames and in the searches), 36 on the carrier at trtol 7 before ARM, and 92 at
trtol 1 from 30 to 80 ns into the frame.

On that one-frame deck, at tt, the held voltage on TOP at 430 ns and the frame's code were:

| deck | held, mV | code | points, accepted and rejected | CPU, s |
|---|---|---|---|---|
| 4d0a455 (KLU for the CPU figure) | 47.8161 | 99 | 14067, 3898 | 296 |
| chgtol 3e-15 | 47.8701 | 99 | 17484, 5162 | 356 |
| chgtol 3e-14 | 48.4025 | 100 | 11085, 2400 | 219 |
| chgtol 1e-13 | 49.4604 | 102 | 8587, 747 | 185 |
| abstol 1e-9 and vntol 1e-5 | 47.8081 | 99 | 14063, 3881 | 308 |
| trtol 70 before the frame, 1 until EDGE2 has risen, then 7 | 47.8074 | 99 | 9808, 1428 | 182 |
| the same, 70 after EDGE2 until 73 ns, 1 until 80 ns | 47.8077 | 99 | 9011, 913 | 166 |
| the same, 70 after EDGE2 until 80 ns (committed) | 47.8162 | 99 | 8596, 675 | 152 |
| the same, 1 from 35 instead of 30 ns | 47.8782 | 99 | 8162, 421 | 144 |
| committed phases, step limit 1 ns, trtol 1 in the search | -0.99 | 8 | 2560, 524 | 77 |
| committed phases, step limit 250 ps, trtol 1 in the search | timestep too small at 392 ns | | | |

The looser charge tolerance moves the held voltage by up to 3 LSB, because it is global. trtol is not:
xtrtol is read at every resume (it must be an integer; 0.2 reads as 0 and the run stopped with a zero
time step). `benches/frames.inc` now runs trtol 70 from the start of the run, and from 65 ns before each
later frame, until 30 ns into it, where only the carrier runs and the limiter settles on it and the
step limit sets the step; 1 from there until 1 ns after EDGE2 rises, where the gate closes; 70 again
until 80 ns; and 7 in the searches. The step limit stays at 100 ps: at 1 ns the carrier was lost under
trtol 70 and the capture with it, and at 250 ps the run stopped in the capture.

`signoff sim` of the committed frames.inc (working tree after af87518, several runs at a time on the
shared machine) read the same transfer figures as the CI run of 4d0a455 at tt and ss_cold (codes 99,
201, 405, 810 and 106, 196, 379, 740), and at ff_hot 101, 213, 438 and 886, where the 2 ns code is the
one that moved between 439 and 438 with the step limit before (lsb_ps 4.4581, code offset -11.09 LSB
against -10.9). amplitude read 99, 99, 99 at tt, 106, 105, 106 at ss_cold and 101, 101, 101 at ff_hot,
shifts of 0, 1 and 0 LSB against 1, 0 and 0 in the CI run of 4d0a455. The deck of 4d0a455, run beside
them, read 99, 100, 100 at tt and 106, 106, 106 at ss_cold, so the 300 and 600 mV frames at tt and the
300 mV frame at ss_cold moved by one code, each to the code of the 100 mV frame. Which of the two decks
sits nearer a converged result at these codes was not looked for. amplitude_low read 99, 99
at tt, 106, 105 at ss_cold and 101, 101 at ff_hot (shifts 0, 1 and 0 against 1, 0 and 0), and wakeup read
wake_ns 680 and settled codes 201, 196 and 213 at the three corners, as in that CI run. core_linearity at
ff_hot read 0.6037 mV (0.604 in CI). The transfer runs took 681, 646 and 691 user seconds, against 1116,
978 and 1170 in that CI run, and amplitude 577 and 519 s at tt and ss_cold against 1125 and 950 s for the
deck of 4d0a455 beside it.

`rusage` at every pause of the committed phases on the same deck (one frame at tt) counted the Newton
iterations of each phase, which set the CPU:

| phase | time, ns | iterations | time points | iterations a point |
|---|---|---|---|---|
| before the frame, quiet (trtol 7 in this run, 70 in the committed deck) | 0 to 285 | 6928 | 3027 | 2.3 |
| carrier before ARM, trtol 70 | 285 to 380 | 9366 | 1013 | 9.2 |
| capture, trtol 1 | 380 to 392 | 6910 | 1795 | 3.8 |
| hold on the carrier, trtol 70 | 392 to 430 | 3786 | 411 | 9.2 |
| search and idle, trtol 7 | 430 to 700 | 8385 | 3025 | 2.8 |

Where the carrier runs at 100 ps steps each point takes about nine iterations, since a step holds an
edge of the limiter. trtol 30 there took the same iterations as 70, and 15 took 12976 and 5303 in the two
carrier phases. A looser reltol in the phase before ARM (1e-2 or 3e-3, with the run started by `run`, see
below) took 9576 and 9409 iterations and moved the held voltage by 68 to 70 uV, so it was not kept.
Outside the capture the 100 ps step limit sets the points, and the step limit cannot change during a run.

## An option given to a paused run

A run started by `run`, from the deck's `.tran`, takes an option given while it is paused at its next
resume. The benches start such runs with `run`; whether a run started by the `tran` command does the same
was not tried. A scratch run of decision's first run at
ss_cold (mismatch sample 1) showed it: started by `run` at reltol 1e-3, paused at 17.5 ns and resumed
after `option reltol=1e-5`, it took 784 accepted points in 10.5 s, and resumed at 1e-3 it took 545 with
other decisions, so the option reached the run. At 1e-5 throughout it took 1770 points in 27.4 s, 1277
of them in the first 18 ns, where the carrier makes the capture.

Three benches use this, where the figures compare runs that share their start:
- decision: its gain run, its trip search and its two tests run at reltol 1e-3 until 17.5 ns and 1e-5
  after (1e-4 since the crossing run below), so they share one held state, from which the knob moves TOP at 18 ns. The held TOP comes out
  9 mV higher than at 1e-5 (274.3 against 265.1 mV), which the knob takes up. The tests now step at the
  search's 200 ps limit instead of 50 ps, so that their capture is the search's. The code runs keep 1e-5
  and read the held voltage itself. On that sample the whole deck read offset_mv -0.6320 against
  -0.6310, decision_ns 7.5015 against 7.5037, code_short 104.916 against 104.914 and code_long 754.739
  against 754.737, in 7 search runs instead of 6 and 199 instead of 402 CPU seconds. On tt's mismatch
  sample 1 (`signoff sim` of a5f45c7 with `--samples 2`, and the deck of af87518 on the same run folder)
  it read offset_mv -1.0468 against -1.0427, decision_ns 3.8296 against 3.8549, code_short 94.269
  against 94.261 and code_long 825.676 against 825.668, in 10 search runs instead of 9. The tests'
  decision time moves with their step limit; the row allows 12.5 ns. At ff_hot (`signoff sim` of
  a5f45c7) it read decision_ns 2.3995, code_short 89.583 and code_long 897.6, against 2.41, 89.6 and 898
  in the CI run of 4d0a455.
- trial_dip: the start from zero settles at reltol 1e-3, chgtol 1e-14 and vntol 1e-6 until 38 ns. At tt
  and 85 C it read 0.052 aC in both decks (TOP settled at 130.302 against 130.293 mV), in 134 instead of
  498 CPU seconds.
- core_timing: the limiter settles on the carrier at reltol 1e-3 until 1 ns before ARM, and the pulses
  and enables are timed at 1e-4. At tt and -40 C pulse_ps read 126.17 against 126.04 and the margins
  114.32 and 260.01 against 114.37 and 260.15 ps, in 54 instead of 99 s. At ss_cold and 85 C, nominal,
  pulse_ps read 151.98 against 151.65 (the pending row), and the margins 255.68 and 91.54 against 256.14
  and 91.58 ps, in 38 instead of 67 s.

## Runs that end after the hold is read

core_linearity and decision's two code runs ran on for six periods after ARM although the hold is read
0.5 ns after the gate closes. They now pause when EDGE2 (core_linearity) or g2 (decision) rises and end
1 ns later. core_linearity at ss_cold read the same sixteen held voltages to the last printed digit, in
319 instead of 418 CPU seconds, and decision's scratch run above read the same figures with it.

## The clean-clone CI runs of d977978 and 0c66a09

`.ci/run` in a fresh clone of d977978 with an empty HOME printed `CI wall time: 707 s, CPU: 87.7 min`,
with the spec check at 640 s and SIGNOFF OPEN on the pending rows alone. The run of 0c66a09, whose
decision bench captures at reltol 1e-4 (below), printed 758 s and 94.1 min, with the spec check at 689 s,
SIGNOFF OPEN on the pending rows alone, and the figures of d977978 except decision's, which moved by the
amounts given below. d977978 read the figures of the scratch runs above: transfer's codes 99, 201,
405, 810 at tt, 106, 196, 379, 740 at ss_cold and 101, 213, 438, 886 at ff_hot; amplitude's codes 99, 99, 99, 106, 105, 106 and 101, 101, 101; wakeup's
settled codes 201, 196 and 213 with wake_ns 680; core_linearity 0.1939, 0.3063 and 0.6037 mV; decision
3.83 to 3.88 ns at tt, 7.65 at ss_cold, 7.05 at ss_cold and 85 C and 2.40 at ff_hot; trial_dip 0.052,
0.104 and -0.052 aC; pulse_ps at ss_cold 167.9 and 151.98 ps.

The machine ran faster than on the days of the earlier CI runs. The benches whose decks did not change
since 4d0a455 (power, no_carrier, startup, droop, powerdown, dac_settle, noise, stability) took 16.4
minutes of run folders against 40.1, 2.45 times less, and the decks of 4d0a455 run beside those of
d977978 (`signoff sim` at tt, four runs at a time, one core each) took 407 against 260 CPU seconds for
transfer and 424 against 215 s for amplitude. The benches that changed took 68.1 minutes against 310.2,
about 46 % less once the speed is taken out. At the speed of the run of 4d0a455 the whole run would
have taken about 215 CPU minutes, and the run of 0c66a09 (16.6 against 40.1 minutes in the unchanged
benches, 2.42 times less) about 228.

step_after_reset_ps read 308, 270 and 332 ps against 268, 295 and 318 ps in the run of 4d0a455. The
reset switches open about 27 ns into the first frame, before the 30 ns from which the frame runs at
trtol 1, so both times are now read on 100 ps steps, and the figure, which no row judges, is good to
about 0.1 ns.

power with trtol 70 until 30 ns into its frame and 7 after (a scratch copy of its run folder at tt)
read 2.3703 mW of analog power against 2.3448 mW, in 280 instead of 312 CPU seconds, and at trtol 70
throughout it stopped with a time step too small at 542 ns, so power keeps trtol 7 over its whole run.

## decision's capture at 1e-3 lost a second edge at a crossing

After the CI run of d977978, core_linearity, core_timing and decision ran at the five crossings of
review/weatherband_review.toml in that clone (`make review-core_linearity review-decision
review-core_timing`). core_linearity read 0.646, 0.932, 0.307, 0.756 and 0.212 mV at ss_hot_low,
ff_hot_low, ff_cold, ss_cold_bcs and ff_hot_wcs, the figures of the whole review of 22adb83, and
core_timing the same as there within 0.5 ps, with pulse_ps 151.98 ps at ss_hot_low (pending as at ss_cold
and 85 C). decision gave no figure at ss_cold_bcs: its gain run held 0.631 V at 17.9 ns instead of about
0.276 V, so the knob's gain read 0.097 instead of about 0.04, every search run decided the same way, and
the tests found no decision.

Cause: at ss_cold_bcs the core takes its first edge on the fourth rise of the decision bench's 2.4 ns
burst (EDGE1 at 11.97 ns) and its second on the fifth and last (EDGE2 at 14.67 ns). At reltol 1e-3 the
capture took EDGE1 but missed EDGE2, so M2 never turned off and TOP ramped on. Scratch copies of the
gain run (the run folder of that crossing) gave:

| reltol until 17.5 ns | EDGE2, ns | TOP at 17.9 ns, mV | time points | CPU, s |
|---|---|---|---|---|
| 1e-3 | none | 631.5 | 941 | 7.3 |
| 1e-4 | 14.668 | 276.13 | 1325 | 9.1 |
| 1e-5 | 14.665 | 276.28 | 2366 | 14.1 |

Fix: the runs that decide now capture at 1e-4. `signoff sim` of the working tree after d977978 read at
the crossings decision_ns 7.060, 3.549, 2.269, 6.644 and 2.724 ns (ss_cold_bcs: offset 0.572 mV, codes
127.94 and 915.16, against 0.571 mV, 6.68 ns, 127.9 and 915.2 in the review of 22adb83 at 1e-5), and on
CI's runs offsets within 6 uV, decision times within 11 ps and codes within 0.011 LSB of the CI run of
d977978. The search at ss_cold took 11 runs instead of 4, and the bench's run folders added up to 18.7
minutes against 14.4 in that CI run.

## CPU of the CI runs of 0c66a09 and before

The README recorded the following for the clean-clone CI run of 0c66a09, before the model, the
controller's bench and flow were added.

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
