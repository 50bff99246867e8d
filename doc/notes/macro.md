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

## Two fault candidates that the linearity bench did not catch

A ramp-mirror cascode bias resistor drawn at a tenth of its length (error_mv 0.24 mV at tt against 0.18 mV)
and a missing gate capacitor on the cascode bias node (0.85 mV at ff_hot against 0.73 mV) both stayed
inside the 1.2 mV row, so neither is a planted fault. The cascode keeps the mirror's output resistance
high enough that the ramp current bends by less than the row allows in both cases.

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

## The search needs the 50 ps step limit

Without a step limit, a search with the carrier off takes steps of 150 to 350 ps. The decisions then came
out wrong by several LSB (amplitude_low read 130 and 121 at tt, against 126 and 125 with the limit), and
transfer and wakeup stopped with "timestep too small" at node vref at a comparator decision (565.8 ns and
1266.2 ns, in cycle 8 of a frame). The limit therefore stays on the whole run, where it costs about
20 time points per ns in the quiet stretches.

## KLU

`.option klu` saved about 4 % of a frame, because the device evaluation takes about 90 % of the CPU time
and factoring and solving about 6 %. Its one run without the step limit stopped at the same decision as
the Sparse runs. The benches keep the default solver, since the saving is small.
