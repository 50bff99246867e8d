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
| comparator | on each rising CLKC, COMP = (TOP - INN > V_os), 8 ns later, cleared by PDA |
| noise | only with `+noise_seed=N`: a seeded Gaussian draw of noise_lsb x w9 / 512 added to each hold |

With binary weights the controller's search gives code = floor(512 (V_hold - S + w9 - V_os) / w9), which is
the arithmetic of design review case 35. The model does not use that closed form: the controller runs its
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
| offset_v | TOP less INN where bit 9's decision flips, from decision's trip search | benches/model_offset.sp through benches/trip_search.inc |
| noise_lsb | code noise estimate | the noise bench, set by hand for a chip simulation |
| ibias_a, vref_v | the bench current and reference at which the others were measured | signoff's corner |

The circuit of benches/model_params.sp and benches/model_offset.sp is benches/search.inc, which decision
shares: the mirror, the extracted edge core, the array, INN's copy of the array and the comparator, with
the controller's signals through kit buffers and SQ from two kit inverters. The table, w9, INN's level and
the charges of one sample come from one ngspice run, so they carry the same mismatch draw.
scripts/model_bench.py runs the decks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, writes the parameter
file (model.params in the run folder) and runs the model.

## Benches

| bench | row | what runs |
|---|---|---|
| model_inl | model_inl (8 samples at each corner), model_inl_typical (tt) | model_params, then the model over 2048 periods from 0.5 to 4 ns. inl_lsb is the largest distance of a code transition from the best-fit line of transition period against code, in LSB. The comparator's offset only shifts every code, so it is left at 0 here |
| agreement | agreement | model_params, model_offset and one 1.0 GHz frame of the whole circuit (benches/agreement_frame.sp), then the model at 1.0 ns. code_error_lsb is the difference of the two codes, and a missing code or VALID low fails the bench |

The noise estimate is not applied in either bench, which judge the noise-free code. A 2048-period sweep
with noise would read about 3.5 sigma of the noise as INL whatever the circuit does.
