# Real-number model

model/weatherband.sv is the macro for chip simulations. It instantiates rtl/controller.sv unchanged and
replaces the five analog blocks by the few equations below, with every number taken from block benches
at the corner and mismatch sample being modelled. RFIN carries the carrier period in ns (0 for no carrier),
and VDDA, VSSA, VDDD, VSSD, IBIAS and VREF are real inputs. The model is built for Icarus
(`iverilog -g2012`) and is read by benches/model_tb.sv, which converts one period a frame.

## Equations

Voltages are taken from TOP's level after the reset switches open, so the charge that the reset switches
leave on TOP and INN alike drops out.

| quantity | model |
|---|---|
| first edge | EDGE1 on the third rising carrier edge after ARM rises (two SQ-clocked flops and the retimer), 0.15 ns late |
| second edge | EDGE2 one period later. If ARM falls first, the ramp stops there and EDGE2 stays low, so VALID is low |
| hold | V_hold = r(T) IBIAS / I_bench, where r is TOP's rise against period, piecewise linear in the measured table and extended along its end segments |
| array | TOP = V_hold + w9 (1 - B9) - sum of w_k B_k over k < 9, with w_k = w9 Q_k / Q_9 scaled by VREF / VREF_bench |
| reference | INN = S VREF / VREF_bench from 1 ns after RST falls, 0 while RST or PDA is high |
| comparator | on each rising CLKC, COMP = (TOP - INN > V_os + k (B - 512)), 8 ns later, cleared by PDA, where B is the value of the bits set at that decision |
| noise | only with `+noise_seed=N`: a seeded Gaussian draw of noise_lsb x w9 / 512 added to each hold |

With binary weights and k = 0 the controller's search gives code = floor(512 (V_hold - S + w9 - V_os) / w9),
which is the arithmetic of design review case 35. The model does not use that closed form: the controller runs its
search on the measured weights, so a mismatch of the array shows up as it would on the chip. The 0.15 ns
detector delay, the 1 ns of INN's step and the 8 ns decision only place events inside the frame and do
not enter any code.

## Parameters

| parameter | meaning | bench |
|---|---|---|
| period_ns_k, rise_v_k | TOP's rise from its level after reset at 0.5, 1, ... 4 ns, read 0.5 ns after the gate closes | benches/model_params.sp through benches/holds.inc |
| w9_v | TOP's step when a rejected bit 9 returns to VREF after the 0.5 ns hold, 12.5 ns after the edge as in the search | benches/model_params.sp |
| inn_step_v | INN's level above TOP's start at the 4 ns hold | benches/model_params.sp |
| charge_9 ... charge_0 | charge of each bit into TOP held at VSSA by the core's own reset switch, read at the core's ground | benches/model_params.sp |
| offset_v | TOP less INN where bit 9's decision flips (V_os), from decision's trip search | benches/model_offset.sp through benches/trip_search.inc |
| offset_per_lsb_v | k, the offset's change for each LSB of set weight, from a second trip search with every plate at VREF | benches/model_offset.sp |
| noise_lsb | code noise estimate | the noise bench, set by hand for a chip simulation |
| ibias_a, vref_v | the bench current and reference at which the others were measured | signoff's corner |

The parameters at the three corners without mismatch, from agreement's run folders in the CI run of
7e89e3a (model.params):

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| rise at 0.5 ns, mV | 53.09 | 57.20 | 53.14 |
| rise at 1 ns, mV | 106.93 | 105.11 | 112.00 |
| rise at 2 ns, mV | 215.04 | 203.10 | 230.06 |
| rise at 4 ns, mV | 429.95 | 397.53 | 464.73 |
| w9, mV | 271.16 | 273.75 | 268.03 |
| INN above TOP's start, mV | 271.29 | 274.16 | 268.19 |
| charge of bit 9, fC | 148.22 | 162.82 | 133.80 |
| bit 0 against bit 9 times 512, LSB | 0.999 | 1.000 | 0.998 |
| offset at bit 9's state, mV | 0.347 | 0.507 | 0.291 |
| offset per LSB of set weight, uV | 0.645 | 0.928 | 0.570 |

The model then converts 1.0 GHz to 201, 195 and 213 at tt, ss_cold and ff_hot, against 201, 196 and 213
on transistors in the same run.

The circuit of benches/model_params.sp and benches/model_offset.sp is benches/search.inc, which decision
shares: the mirror, the extracted edge core, the array, INN's copy of the array and the comparator, with
the controller's signals through kit buffers and SQ from two kit inverters. The table, w9, INN's level and
the charges of one sample come from one ngspice run, so they carry the same mismatch draw.
scripts/model_bench.py runs the decks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, writes the parameter
file (model.params in the run folder) and runs the model.

## Benches

| bench | row | what runs |
|---|---|---|
| model_inl | model_inl (8 samples at each corner), model_inl_typical (tt) | model_params, then the model over 2048 periods from 0.5 to 4 ns. inl_lsb is the largest distance of a code transition from the best-fit line of transition period against code, in LSB. The comparator's offset moves every code alike, and its growth with the set weight is nearly a line in the code, so both are left at 0 here |
| agreement | agreement | model_params, model_offset (two trip searches) and one 1.0 GHz frame of the whole circuit (benches/agreement_frame.sp), then the model at 1.0 ns. code_error_lsb is the difference of the two codes, and a missing code or VALID low fails the bench |

The noise estimate is not applied in either bench, which judge the noise-free code. A 2048-period sweep
with noise would read about 3.5 sigma of the noise as INL whatever the circuit does.

## The straight-line run

Design review case 36 asks whether model_inl sees the core at all. `python3 scripts/model_bench.py inl
--straight` replaces the measured table by its best-fit line before the sweep, so that only the array
and the quantisation are left. Through `signoff sim` of a scratch configuration on the working tree after
commit 7e89e3a, without mismatch:

| corner | inl_lsb, measured table | inl_lsb, best-fit line |
|---|---|---|
| tt | 0.727 | 0.199 |
| ff_hot | 1.390 | 0.219 |

The tt figure with the table is model_inl_typical of the CI run of 7e89e3a, and the ff_hot one a `signoff
sim` of model_inl at ff_hot without mismatch on the same tree. With the line, the INL falls to that of
the array and the 2048-period sweep, whose transitions are placed to within half a step (0.17 LSB), so
the row reads the core's own bend. The planted fault of the switch pair bends it to 12.6 LSB.

## decision's codes against transfer's

Design review case 35 asked for decision's arithmetic to give transfer's codes within 1 LSB at 0.5 and
4 ns. The first version of the shared holds read 99.94 and 811.57 at tt, 107.17 and 744.28 at ss_cold and
100.76 and 887.40 at ff_hot, against transfer's 99 and 810, 106 and 740, and 101 and 886. Scratch copies of
transfer's frames with TOP, INN, CLKC and the bits saved, beside the block decks, found four causes:

| cause | effect on TOP less INN | fix |
|---|---|---|
| the hold was read 0.5 ns after the gate closed. The ramp current pushes the bottom plates off their rails (the pull-ups 25 mV above VREF at ss_cold), and TOP kept falling for 2 ns as they returned | -0.85 mV at ss_cold, -0.02 mV at tt | the hold and INN are read 5 ns after the gate closes |
| benches/search.inc had no wire estimates on IRAMP and IBLIM, which weatherband_analog has | -0.2 to -0.5 mV, growing with the period | 5 fF on each, as in the top level |
| TOP's start was read at 3.95 ns, before the reset switches had opened at ss_cold (they open 1.3 ns after RST falls there), and INN stepped from its own source | rise and inn_step both 2.35 mV low at ss_cold, which cancelled in the code but not in w9 against inn_step | RST falls at 1.5 ns and STEP follows it through the boundary's two delay cells |
| the comparator's offset grows with the weight of the bits set at a decision, about 0.001 mV an LSB of set weight, and the last decisions of a frame set the code | at ss_cold 0.079 mV at code 106, 0.489 mV at bit 9's state, 0.765 mV at 740 | the model takes the offset as a line in the set weight from two trip searches (agreement). decision keeps the offset at bit 9's state, up to about 0.5 LSB off, and model_inl none, since a line in the code moves no INL |

Also checked and found without effect: the carrier running through the 4 ns frame's search (TOP less INN
moved by 10 uV or less with it stopped), kickback building up over the ten decisions (the steps of bits
8 to 0 on TOP were binary within 0.1 % and the error constant within 0.02 mV), the limiter's period
error at the captured edges (1 ps or less) and the frames' tolerances (0.09 mV at ss_cold, 4 ns).
decision now also prints the search's result as whole codes, since the search rounds down.

| corner | level_short | code_short | transfer, 0.5 ns | level_long | code_long | transfer, 4 ns |
|---|---|---|---|---|---|---|
| tt | 99.49 | 99 | 99 | 810.65 | 810 | 810 |
| ss_cold | 105.23 | 105 | 106 | 741.43 | 741 | 740 |
| ff_hot | 100.37 | 100 | 101 | 886.43 | 886 | 886 |

The table is from `signoff sim signoff/weatherband.toml decision --corner CORNER --samples 0` on the working
tree after commit 409e224 with the fixes above. transfer's codes are those of the CI run of 0c66a09, whose
circuits are the present ones.

At ss_cold the whole circuit shows a circuit issue that these runs found: STEP falls 83 ps before the
reset switch is open, against the intent of its two delay cells, and INN dips to -30 mV while the switch
gate passes from 0.65 to 0.25 V. INN's settled level then depends on the carrier's activity around reset
by 0.1 to 0.2 mV (about 0.3 LSB of offset). It is design review case 41.

## Design failures of the model benches

- The bit charges were first read at the core's ground with TOP held by the product's reset switch. At
  ss_cold the switch holds TOP with a time constant of several ns on 0.56 pF, so part of one bit's charge
  fell into the next window (bit 4 read 1.65 % high and bit 3 1.5 % low), and a leakage that decayed
  through the run left a baseline error. A 10 ohm probe on TOP, 1e15 ohm in the other runs, now holds it.
- Every run of benches/model_params.sp found its operating point only by source stepping, which took
  about a third of the CPU, and with the planted fault of the switch pair source stepping failed, so the
  fault ended in a crash instead of a miss. With KLU each run converges at once and the holds are the same
  within 0.01 mV.
- At reltol 1e-3 the holds came out 3 to 6 mV high, so the holds run at 1e-4. Different netlists at 1e-4
  scatter the holds by about 0.2 mV (0.4 LSB) against 1e-5, which costs 1.5 times the CPU.
- benches/noise.sp freezes the detectors of the edge core by their inner nets (xcore.xdt1.x), which only
  signoff's deck runs map onto the extracted netlist, so it cannot run inside the model's command benches.
  The noise estimate therefore enters the model only by hand, from the noise row.
