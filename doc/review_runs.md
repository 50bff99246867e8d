# Review runs outside CI

These benches cover cases of the design review and are too long or too narrow for CI. `make review`
runs them through `review/weatherband_review.toml`. The figures below are from runs of the same decks on
the circuits of commit fe4f5c9, made in working folders outside the tree, and not from `make review`
itself, which has not been run whole yet.

| bench | figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| arm_sweep | largest held-voltage deviation over 100 ARM steps of 5 ps at 2.0 GHz | 0.006 LSB | 0.019 LSB | not run | 1 LSB |
| comparator | decision time for 0.06 mV at a common mode of 0 V | 3.71 ns | 6.61 ns | 2.42 ns | 12.5 ns |
| comparator | decision time at a common mode of -0.3 V | 3.93 ns | 7.25 ns | 2.55 ns | 12.5 ns |
| comparator | decision time at a common mode of 0.6 V | 6.71 ns | no decision | 3.12 ns | 12.5 ns |
| comparator | kickback per decision on 0.5 pF | 0.38 uV | 0.12 uV | 1.41 uV | |

The arm_sweep figures were read from the held voltages that the deck printed, because its own reduction
then called a function that ngspice does not have. The reduction now uses vecmax and has not been rerun
over the whole sweep.

The comparator makes no decision with both inputs at 0.6 V at ss_cold, where the input pair has less
than its threshold of source-gate voltage. In the converter INN sits at VSSA and TOP is within about
0.3 V of it at every decision, so this case does not arise, but the common-mode range of the plan is not
met at 0.6 V. Its offset over five mismatch seeds at tt was 9.68, 0.23, -0.77, 7.30 and -2.03 mV,
untrimmed.
