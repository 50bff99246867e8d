* bursts rise 62.5 ns before frame start, 100 ns before ARM
* burst ends as ARM falls, 75 ns into the frame, and search_burst after the last decision
.func gate(t, on, off) {max(0, min(1, min((t - on) / 2n, (off - t) / 2n)))}
.func wave(t, start, period, phase) {sin(2 * pi * (t - start + 62.5n - phase * period) / period)}
.func burst(t, start, period, phase) {wave(t, start, period, phase) * gate(t, start - 62.5n, start + 77n)}
.func search_burst(t, start, period, phase) {wave(t, start, period, phase) * gate(t, start - 62.5n, start + 315n)}

* the carrier sets thousands of steps per frame, and trapezoidal integration at the default
* tolerance took 2.5 times less CPU than gear at 1e-4 for a held voltage 0.13 mV apart
.option reltol=1e-3 method=trap
