# weatherband datasheet

weatherband is a frequency-to-code hard macro on IHP SG13G2 for the spectrum-sensing front end of a
cognitive-radio receiver. It measures the period of one cycle of a 0.25 to 2.0 GHz carrier and returns
a 10-bit code at 2 MS/s, so a frequency-hopping radio can tell within one 500 ns frame which channel is
occupied.

A limiter squares the carrier. The edge core lets a 60 uA ramp current charge the top plate TOP of a
capacitor DAC from one rising edge of the carrier to the next, so the held voltage is proportional to
one period (120 mV/ns). The same array then converts that voltage by a 10-bit SAR search with a
PMOS-input StrongARM comparator and a synthesised controller. Both edges pass the same limiter, so an
amplitude-dependent delay cancels, and the ramp and the conversion share one capacitor, so the code
depends on the ramp current, the unit capacitance and VREF but not on TOP's parasitic capacitance. The
edge gating follows B. Jamali and A. Babakhani, "A 0.2-2.6GHz Instantaneous Frequency-to-Voltage
Converter in 90nm CMOS", Section II.

```
RFIN --50R--+--[limiter]--SQ--[edge_core]--TOP--+--[comparator]--COMP--+
            |                    |  ^           |                      |
          (term)         EDGE1/2 |  | IRAMP   [cap_dac]<--B[9:0]--[controller]--CODE[9:0], VALID
                                 |  |           ^ VREF                 ^  |
IBIAS ------------------------------[ramp_mirror]--IBLIM--> limiter        CLK, RST_N, PD   +--> RST, ARM, CLKC, PDA
```

## Pins

| pin | direction | function |
|---|---|---|
| VDDA, VSSA | supply | analog supply |
| VDDD, VSSD | supply | logic supply, the same voltage on its own pins |
| RFIN | input | carrier, terminated in 50 ohm on chip |
| IBIAS | input | bench current, sunk from the pin |
| VREF | input | reference of the DAC |
| CLK | input | clock |
| RST_N | input | asynchronous reset, low active |
| PD | input | asynchronous power-down, high active |
| CODE[9:0] | output | period code, updated once a frame |
| VALID | output | high when CODE belongs to a frame in which both edges were seen |

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| carrier frequency | 0.25 | | 2.0 | GHz |
| carrier amplitude at RFIN | 100 | | 600 | mV peak |
| IBIAS | | 10 | | uA |
| VREF | | 0.6 | | V |
| CLK | | 40 | | MHz |

## Transfer

The code is the period in units of about 4.9 ps plus an untrimmed offset:

    code = 512 (rise(T) - (S - w9) - V_os) / w9, rounded down

where rise(T) is TOP's rise over one period T, w9 is bit 9's weight on TOP (about 271 mV at tt), S is the
comparator's reference INN above TOP's level after reset, and V_os the comparator's offset. A code of 1023
means that the second edge came later than full scale. The time per LSB moves with the ramp current, the
capacitor corner and VREF, and the offset with the timing of the two edge paths.

## Frame

A frame is 20 cycles of CLK (500 ns).

| cycle | action |
|---|---|
| 0 | RST high: TOP and INN at VSSA, detectors cleared |
| 1 | RST low, INN steps to about VREF/2, ARM rises half a cycle after RST fell |
| 2 | ARM falls at the end, which stops a ramp that has no second edge |
| 3 | bit 9 decided on the held voltage |
| 4 to 12 | bits 8 to 0, each set on a rising CLK edge and decided 12.5 ns later |
| 13 | CODE and VALID update |
| 14 to 19 | idle |

Power-down is asynchronous. PD high raises PDA within one cycle, drops VALID at once and holds CODE.
After PD falls the controller synchronises it in two cycles, lets the analog blocks settle for 12 cycles
and starts a frame, so the first valid code comes 28 cycles (700 ns) after release. RST_N low clears CODE
and VALID at once. A frame without a second edge inside the capture window (no carrier, or a carrier
below the range) gives VALID low.
