# weatherband

weatherband is a frequency-to-code hard macro on IHP SG13G2 for the spectrum-sensing front end of a
cognitive-radio receiver. It measures the period of a single cycle of a 0.25 to 2.0 GHz carrier by edge
gating and returns a 10-bit code at 2 MS/s. A limiter squares the carrier. The edge core lets a 60 uA ramp
current charge the top plate of a capacitor DAC from one rising edge to the next, so the held voltage is
proportional to one period (120 mV/ns, 4.88 ps per LSB). A SAR search on the same array, with a PMOS-input
StrongARM comparator and a synthesisable controller, then reads the held voltage out. The ramp and the
conversion share one capacitor, so the code depends on the ramp current, the unit capacitance and VREF, but
not on the parasitic capacitance of the top plate.

The edge-gating technique follows B. Jamali and A. Babakhani, "A 0.2-2.6GHz Instantaneous
Frequency-to-Voltage Converter in 90nm CMOS", Section II.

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
| VDDA, VSSA | supply | analog supply, 1.08 to 1.32 V |
| VDDD, VSSD | supply | logic supply, the same voltage on its own pins |
| RFIN | input | carrier, terminated in 50 ohm |
| IBIAS | input | 10 uA bench current, sunk from the pin |
| VREF | input | 0.6 V reference of the DAC |
| CLK | input | 40 MHz clock |
| RST_N | input | asynchronous reset, low active |
| PD | input | asynchronous power-down, high active |
| CODE[9:0] | output | period code, updated once a frame |
| VALID | output | high when CODE belongs to a frame in which both edges were seen |

## Results

RESULTS_TABLE

## Use

The project needs the sign-off command `signoff`, ngspice with XSPICE and d_cosim, Icarus Verilog, Yosys
and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed off. Until then
the open items stand in `signoff/pending`, and a run ends in SIGNOFF OPEN.

Convert a 1.0 GHz carrier on transistors at tt and print the codes (the wake-up bench, which releases
power-down and converts two frames):

    make convert

Build everything from source and run the sign-off on every configuration, after the unit tests of the
measurement scripts (this is what CI runs):

    make ci

## Layout of the tree

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, the analog top level and the macro with its controller |
| rtl/ | the controller in SystemVerilog |
| benches/ | ngspice decks and the reset test of the controller |
| scripts/ | the measurements that benches run on their own output |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurements and the planted faults |
| doc/ | design review, block notes and design failures |
