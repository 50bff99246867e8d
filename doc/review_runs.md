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
