# comparator

The comparator is a PMOS-input StrongARM latch followed by an SR latch. It compares TOP (INP) against the reference input INN, which carries a copy of TOP's load and sits at about VREF/2 through the search, decides on the rising edge of CLKC, and holds OUT until the next decision. PMOS inputs are used because both inputs sit low in the supply, between about 0.15 and 0.6 V, and end within one LSB of INN.

## Ports

| port | direction | function |
|---|---|---|
| INP | input | TOP of the capacitor DAC |
| INN | input | reference input on its own copy of TOP's load, described below |
| CLKC | input | decision clock from a sg13g2_buf_2, decides on the rising edge |
| OUT | output | high when INP was above INN at the last decision, drives a sg13g2_buf_2 |
| PD | input | power-down, high clears the latch and stops the clock gate |
| VDDA, VSSA | supply | |

## Operation

While CLKC is low the node idle is high. The tail is off, and the tail node, both integration nodes (p1, p2) and both latch outputs (outa, outb) are held at VSSA. Resetting the tail node as well gives the input pair the same state before every decision, so the gate charge that INP carries back to TOP does not depend on the previous cycle.

When CLKC rises, idle falls and the tail PMOS (5/0.5 um) feeds 0.18 to 0.32 mA (ss_cold to ff_hot) into the input pair (2 x 32/0.13 um). The pair integrates its differential current on p1 and p2, each loaded with a 14 um square cap_cmim of about 300 fF. When p1 and p2 pass the threshold of the latch PMOS, the outputs rise and the cross-coupled pair regenerates. INP above INN makes outb win.

outa and outb each drive two inverters of equal size, and only the second inverters see the SR latch. Without this buffering the latch state loaded outa and outb differently and the next decision was biased (see the notes below). The NOR SR latch sets OUT on seta or setb and holds it while both are low. PD clears it, so OUT is low in power-down.

As soon as either side has decided, a done latch forces idle high for the rest of the clock-high phase and resets the StrongARM, and the SR latch holds the result. The done latch is cleared when CLKC falls. This limits the time in which the input gates see the full supply to their channel, which matters because thin-oxide gate tunnelling from TOP was 2 to 4 nA at ff_hot while the tail sat at VDDA.

## Reference input INN

INN must see the same capacitance as TOP, and must be reset with TOP, so that the kickback of a decision moves both inputs alike and the threshold follows the array. weatherband_analog gives it:

- a second cap_dac with its own drivers, bits 8 to 0 held low so their plates stay at VREF;
- in the edge core, XMRN, a copy of TOP's reset switch on the same gate (rsw), and XM2N, an off copy of M2's TOP terminal;
- the same wire estimate as TOP (8 fF), and in the drawn core a route that mirrors TOP's.

Both inputs are reset to VSSA. Once the reset switches are open, bit 9's plate of the copy steps from VSSA to VREF through two delay cells, so INN floats at VREF times bit 9's share of its capacitance, about 0.27 V (inn_mv of the noise and decision benches). Bit 9 of the array is decided on the held voltage against that level, and every later bit ends with TOP near it. A hard connection of INN to a source leaves the transient kick on TOP alone and turns it into a differential error at the decision instant. In the offset testbench at tt, replacing the 0.5 pF on INN by a direct source moved the trip point by 9.4 mV.

## Results

Figures from benches/comparator.sp (schematic, no mismatch) unless noted. The offset and decision runs drive both inputs from sources through 1 kohm into 0.5 pF. The decision time is from CLKC at half supply to OUT at half supply for 0.06 mV beyond the trip point, the worse of the two directions. The kickback run puts INP on TOP of a real cap_dac (all bits low), INN on the dummy load above, and reads the drift of TOP per decision over ten decisions after the first.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| decision_ns at CM -0.3 V | 3.93 | 7.25 | 2.55 |
| decision_ns at CM 0 V | 3.71 | 6.61 | 2.42 |
| decision_ns at CM 0.6 V | 6.71 | no decision (reads 11.92) | 3.12 |
| offset_mv, no mismatch, all CM | 0.004 | 0.004 (32 at CM 0.6 V, no decision) | 0.004 |
| kickback_uv per decision | 0.38 | 0.12 | 1.41 |
| current in power-down, clock running (nA) | 2.2 | 2.0 | 43.5 |
| input-referred noise, estimate (mV rms) | 0.118 | 0.090 | 0.149 |

The offset resolution of the bench is 8 uV, so a figure of 0.004 mV means no measurable systematic offset.

Offset with mismatch (kit mismatch sections, CM 0 V, fixed seeds, bisection as in the testbench):

| corner | seed 1 | seed 2 | seed 3 | seed 4 | seed 5 |
|---|---|---|---|---|---|
| tt | 9.68 mV | 0.23 mV | -0.77 mV | 7.30 mV | -2.03 mV |
| ss_cold | 7.72 mV | -0.99 mV | -3.53 mV | | |

The offset is untrimmed and adds a constant to the code (about 17 LSB for 10 mV), which the 20 % headroom of the transfer covers at both ends.

Noise is an estimate, because ngspice has no periodic noise analysis. The integration phase is frozen at an operating point with the clock high and p1, p2 held at 0.2 V (outputs at VSSA). A .noise run gives the input-referred density, which is integrated with the sinc-squared weight of an integration of length T from 10 kHz to 100 GHz. T is the time from the tail node passing 0.3 V to p1 reaching 0.45 V in a transient at the same corner (1.2 ns at tt, 1.8 ns at ss_cold, 0.84 ns at ff_hot). Counting only the first phase as integration makes the estimate pessimistic, and the latch noise is left out.

Gate leakage from TOP is 0.05 nA at ff_hot while idle. During the evaluation it is a few nA, but only for the 2 to 3 ns until the done latch resets the pair.

## Limits

Both inputs at 0.6 V at ss_cold leave the pair with at most 0.48 V of source-gate voltage at 1.08 V, below its threshold there, so no decision is made within the 12.5 ns clock-high phase (the bench reads 11.9 ns and an offset at the end of its search range). This case does not occur in the converter, because every decision is made with both inputs near INN's level of about 0.27 V. The decision bench judges exactly that case, with INP on the array and INN on its copy, at every corner (comparator_decision) and at ss, 1.08 V, 85 C (comparator_decision_hot).

## Design notes

- The first SR latch (NOR gates driven straight from outa and outb) loaded the two outputs differently depending on its stored state. After a low decision the next trip point moved by 3.6 mV at CM 0 and 17 mV at CM -0.3 V. Two equal inverters per side between the StrongARM and the SR latch removed the hysteresis.
- The tail node floated while idle and settled at a voltage that depended on the time since the last decision, so the first decision after a long idle moved TOP by 1.4 mV (2.4 LSB). A reset NMOS on the tail node fixed the idle state, and the step fell to 6 uV.
- With a minimum-length tail switch the integration nodes charged in about 60 ps, and the noise was estimated at about 0.7 mV rms. A current-limiting tail of 5/0.5 um and 300 fF integration capacitors on p1 and p2 bring it to 0.15 mV at ff_hot, at the cost of a slower decision (6.6 ns at ss_cold).
- With the tail at VDDA for the whole clock-high phase, thin-oxide gate tunnelling pulled about 2 nA from TOP at ff_hot (0.5 uV/ns, 48 uV per decision). The done latch now ends the evaluation right after the decision.
- The done latch added gates that toggled with CLKC, so a running clock drew 0.24 uA in power-down at ff_hot. PD now freezes the inverted clock as well.
- A first power-down reading of 0.1 uA came from averaging right after the PD edge, which includes switching charge. The testbench now averages over one whole clock period 55 ns after PD rises.
- In the decision bench the comparator clock first rose at 17 ns, which lies inside the 4 ns ramp at the ss corners and before the hold is read at every corner. At ss, 1.08 V, -40 C with passives bcs the clocked input pair added 33 mV to the 4 ns hold (0.530 instead of 0.497 V), so code_long read 1032 against 1022, while the whole circuit converted the same period to 962. The clock now stays low in the ramps, as the controller keeps it, and code_long reads 968.6 there.
- With the edge core from its layout the decision bench gave no decision for 0.06 mV at ss_cold, at ss, 1.08 V, 85 C and at two crossings (design review, case 26). The bench had two causes of error larger than its test. Its trip search stepped both plates at 4 ns, while its tests stepped one plate 27 ns later, after a first decision: a lone step of 272 mV on one input moved the other input through the comparator by about 65 uV at ss_cold (scratch runs of the deck with the three step orders). And with no carrier edges M2 stayed on in an empty hold, so TOP leaked through M1's channel, by more than 3.6 mV in 27 ns at ff_hot. The bench now holds a 2.4 ns period of a five-period burst, so the core is in its search state with M2 off, keeps both arrays' plates where they sit while bit 9 is decided, and sets TOP against INN through an ideal 20 fF coupling after the hold. The trip search makes its one decision at 47 ns, the time of the tests' second decision, and each test's first decision is made the other way by a 3.4 mV kick through the same capacitor, taken back before the second. The codes use INN read in the 4 ns run without that capacitor, whose 20 fF lowered INN by 3.4 %. Met at tt, ss_cold and ff_hot, at 85 C as well (3.8, 7.7 and 2.4 ns, `signoff sim` of the deck before its commit).
- The decision bench's trip search made twelve halvings, one run each, and took about three quarters of the bench's CPU. Each run now also reads the latch's output difference (outb less outa) at a fixed time after the clock, t_read, at which the first run, about 30 mV past the trip, has just split its outputs by 0.1 V. Near the trip that reading is linear in the input (-2.1 mV at 0.37 mV below the trip at tt), and secant steps on it find the trip in four runs after the first at tt, at 27 and 85 C. The search still ends only when two decisions at 47 ns bracket the trip within 7.8 uV at TOP, and it halves whenever a step leaves the bracket. Two earlier forms failed in scratch runs and `signoff sim` of the working tree. Extrapolating each run's latch difference back to the clock at the rate of regeneration measured in that run gave readings that moved 12 % with a 0.8 % change of that rate, so the first secant step at tt moved by 13 uV instead of 0.37 mV. Discarding a reading whose sign disagreed with its own decision took ten runs at tt and 85 C, because there the reading crosses zero about 3 uV at TOP above the trip of the decisions. The next run is now placed 0.9 of the final width inside the end of the bracket that the secant step reaches, which closes the bracket or moves that end. In mismatch samples 1 and 2 at tt the latch read -0.67 and 4.3 mV at the trip, so the secant steps aimed beside it and the search took seventeen and fourteen runs, and the search now halves after any reading against its own decision (macro notes).
