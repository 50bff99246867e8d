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
