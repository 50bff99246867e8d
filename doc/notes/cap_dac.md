# cap_dac

The capacitor DAC is a 5+5-bit split array of cap_cmim units with a bridge capacitor. Its top plate TOP is also the ramp capacitor of the edge core, so the ramp and the SAR search share one capacitance, and the parasitic capacitance of TOP changes the LSB in volts but not the code. Every unit is its own instance, so a mismatch run draws each one separately.

## Ports

| port | direction | function |
|---|---|---|
| TOP | inout | top plate of the MSB array, 0.5 pF of array capacitance |
| B9 to B5 | input | MSB bits (16, 8, 4, 2, 1 units on TOP) |
| B4 to B0 | input | LSB bits (16, 8, 4, 2, 1 units behind the bridge) |
| VREF | input | 0.6 V reference, supply of the bottom-plate drivers |
| VDDA | supply | not used inside the array |
| VSSA | supply | ground of the drivers and of the LSB dummy unit |

A bit input high pulls that bit's bottom plate to VSSA, and a bit input low ties it to VREF. Through reset and ramp every bottom plate sits at VREF except bit 9's, which the controller holds at VSSA. Bit 9 is then decided without a trial, on the held voltage against INN at VREF/2, and a rejected bit 9 returns its plate to VREF, which lifts TOP by VREF/2 of the array. Each later trial on bit k moves TOP down by VREF * 2^k / 1024 of the array, so TOP stays at or above VSSA through the whole search and ends within one LSB above INN.

INN's reference is a second instance of this block (Xinn_array in weatherband_analog) with bits 8 to 0 held low. Its bit 9 input is RST through a kit delay cell, so its bit 9 plate moves from VSSA to VREF about 0.5 ns after the reset switches of TOP and INN have opened, and INN settles at VREF/2 of the same capacitor ratio as bit 9 of the array. A mismatch between the two ratios shifts every code alike and is left untrimmed.

## Array

The unit is 3.17 um square. The kit model gives 1.5 fF/um2 of area capacitance and 40 aF/um of edge capacitance, so a unit is 15.08 + 0.51 = 15.6 fF at typical. Only the area term moves with the corner (1.35 fF/um2 at bcs, 1.65 fF/um2 at wcs), which is why the corner changes the LSB in volts but hardly the ratios.

The MSB array holds 31 units on TOP. The LSB array holds 31 units plus one dummy unit (bottom plate at VSSA) on the bridge node. The bridge capacitor must equal the total capacitance of the bridge node divided by 31, so the whole LSB array weighs exactly one MSB unit. With 32 units and 3 fF of bridge wire this is 16.18 fF, drawn as one 3.23 um square (16.17 fF). The array then presents 32 units, 0.5 pF, to TOP.

The bridge node has no DC path. Its voltage does not enter the transfer because the array is linear and only charge differences count. The bridge capacitor has its top plate on the bridge node, so its bottom-plate parasitic lands on TOP, where it only scales the LSB.

## Wire estimates

The schematic carries plain capacitors for the routing, each marked as a wire estimate. They must be replaced by extracted values once the array is drawn.

| net | estimate | effect |
|---|---|---|
| TOP | 10 fF | lowers the LSB in volts by 2 %, no effect on the code |
| bridge node | 3 fF | sensitive: 1 fF of error moves the LSB array by 0.06 LSB, and the bridge is sized for this value |
| bottom plates | 2 to 10 fF per bit | load on the drivers only |

## Drivers

Each bottom plate has an inverter between VREF and VSSA whose input is the bit from a sg13g2_buf_2 at VDDA level, except bit 8, which comes through two sg13g2_dlygate4sd3_1 cells (see the dip on the bit 9 return below). The pull-up is a PMOS with source and well at VREF, so its gate drive is only 0.6 V. The pull-up width is 1.25 um per unit (20 um for bit 9 and 10 um for bit 4), set by the settling of a rejected bit 9 at ss_cold. The pull-down is an NMOS of a quarter of that width with the full VDDA gate drive. With a bit input high the PMOS sees +0.6 V of gate-source voltage and is far off. With all bits low the only current from VREF is the leakage of the pull-downs.

## Results

Figures from benches/dac_settle.sp, schematic with wire estimates and the comparator on TOP. The settling trial raises B9 for one 25 ns cycle with TOP floating, then drops it while B8 rises, as in the SAR. The weights are measured as charge: the testbench holds TOP at VSSA through a wide reset switch and integrates the charge that each bit sends through it, so the voltage-dependent gate capacitance of the comparator on TOP does not enter. They are normalised to the measured full scale (sum of the ten weights = 1023 LSB), so they check the ratios only.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| settle_error_mv, bit 9 plate 12.5 ns after B9 falls | 0.0001 | below 1e-6 | 0.0024 |
| settle_ns, bit 9 plate within 0.06 mV of VREF | 1.62 | 4.60 | 0.89 |
| weight9_lsb | 512.00 | 511.96 | 512.02 |
| weight8_lsb | 256.02 | 256.01 | 256.02 |
| weight5_lsb | 32.00 | 32.01 | 32.00 |
| weight4_lsb | 15.98 | 16.00 | 15.98 |
| weight0_lsb | 0.999 | 1.002 | 0.998 |
| lsb_fc, charge per LSB | 0.292 | 0.320 | 0.264 |
| VREF current with all bits low (nA) | 0.41 | 3.3 | 21.0 |

With MOS and capacitor mismatch at ss_cold (seeds 1 to 3) the bit 9 plate settles within 0.06 mV in 4.54 to 4.58 ns, and weight 9 reads 511.91 to 512.14 LSB and weight 4 15.96 to 16.00 LSB. The pull-ups therefore keep a margin of about 8 ns at ss_cold for extracted wiring. The settling error at ff_hot is the leakage of the off pull-down through the on pull-up, not incomplete settling.

The array adds no junction to TOP, so the TOP leakage of the block is the comparator gate alone (see comparator.md).

## Design notes

- A first weight run read bit 8 about 1 LSB low. The testbench's stand-in reset switch (a thick-oxide NMOS with its gate at VSSA) leaked several nA while the bit 9 trial held TOP at -0.3 V and moved TOP between the two samples. The testbench now takes that gate 0.6 V below VSSA after reset, so the weights see the array alone. The real reset switch in the edge core has its own 0.1 nA budget at -0.3 V.
- The bridge node wire estimate sets the bridge size. If extraction gives a different bridge-node capacitance, the bridge must be resized to (32 units + bridge-node parasitic) / 31, or the LSB array gains or loses about 0.06 LSB per fF.
- Weights taken as voltage steps on a floating TOP read bit 9 up to 0.6 LSB low at ff_hot. The bit 9 step takes TOP to -0.3 V, where the comparator's input pair starts to invert and its gate capacitance grows. This does not affect the code, because every decision is taken with TOP at the comparator threshold, so the testbench now measures the weights as charge into a held TOP.
- With the default ngspice tolerances the charge-based weights of the small bits were off by up to 2 %, because the charge tolerance (10 fC) is larger than the 0.3 fC of one LSB. The testbench sets reltol=1e-5, chgtol=1e-17 and abstol=1e-14. A tighter abstol of 1e-15 stopped the tt run with a timestep too small on the current of the holding source.
- With bit 9 idling set, a rejected bit 9 returns its plate to VREF on the same clock edge that sets bit 8. Bit 8's pull-down (2.5 um NMOS at full gate drive) is faster than bit 9's pull-up (20 um PMOS at 0.6 V), so with an empty hold TOP first fell to -0.23 V at ff_hot and -0.24 V at tt, both at 85 C, and the reset switch on TOP conducted. Bit 8 now passes two kit delay cells, 0.7 ns at ff_hot, longer than bit 9's rise to 90 % (0.26 ns at ff_hot, 85 C). TOP then dips only by the gate feedthrough of bit 9's driver, about -50 mV for 0.1 ns, and the charge moved on that edge fell from hundreds of aC to -0.52, 0.26 and 0.10 aC at ff_hot, ss_cold and tt (trial_dip at 85 C). One delay cell (0.36 ns at ff_hot) left 2.3 aC against the 2.5 aC budget, because bit 8 then started just as bit 9 reached 90 %. At ss_cold (-40 C) bit 9's pull-up is slower than the two cells, and the transfer run still takes TOP to -0.15 V on that edge for a few ns. The channel and junction leakage at -40 C is several decades below its 85 C value, so that dip moves no measurable charge, and droop_negative_trial judges the edge at 85 C on every corner.

