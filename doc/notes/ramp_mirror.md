# ramp_mirror

The ramp mirror is a low-voltage-cascode PMOS mirror that copies the 10 uA bench current sunk at IBIAS six times into IRAMP (60 uA) and once into IBLIM (10 uA). Every current-setting device is one unit (8 um by 1 um) and every cascode one unit (8 um by 0.5 um), each a separate instance, so a mismatch run draws them apart and the layout can place them common-centroid. The cascode gate is the IBIAS pin itself. It sits one rppd drop (40 um by 0.5 um, about 0.2 V at 10 uA) below the diode-connected mirror gate, so the cascode bias needs no amplifier and no second bias current. The IBLIM branch has its own mirror and cascode devices and shares only the two gate lines with the ramp branch.

| port | direction | function |
|---|---|---|
| IBIAS | input | 10 uA sunk by the bench, cascode gate |
| IRAMP | output | 60 uA to the edge core |
| IBLIM | output | 10 uA to the limiter bias diode |
| PD | input | high pulls both gate lines to VDDA |
| VDDA, VSSA | supply | |

A PMOS gate capacitor of about 1 pF (10 um by 6 um) holds the IBIAS node. That node has the rppd in series with the diode, so it is a high-impedance node, and without the capacitor the drain of the ramp cascodes couples into it as IRAMP moves during a ramp.

The figures below come from a DC sweep of IRAMP with IBLIM into a stand-in NMOS diode, and from a transient of the mirror with the edge core and cap_dac around a power-down release.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| IRAMP at 0.3 V | 60.1 uA | 60.0 uA | 60.2 uA |
| change from 0.3 V to 0.6 V at IRAMP | -0.12 % | -0.14 % | -0.13 % |
| change from 0.3 V to 0.75 V at IRAMP | -0.23 % | -0.38 % | |
| start-up after PD release, within 1 % | | 156 ns (IRAMP), 105 ns (IBLIM) | |
| supply current with PD high, bench current off | | | 10 nA |

At ss_cold IRAMP stays within 0.4 % up to 0.75 V, which is the 0.33 V output budget at 1.08 V. The start-up time is set by the gate capacitor on IBIAS, which the 10 uA bench current charges after PD falls. With PD high and the bench current on, that current flows through the pull-up on IBIAS.

Design failures met on the way:

The first run of the whole ramp at ff_hot bent the held voltage by 2.5 mV at 4 ns, although the DC output resistance was above 2 Mohm. The mirror current fell by 1.3 % during the ramp because the IBIAS node moved by 3 mV with IRAMP through the cascode overlap capacitance, and the rppd made that node high-impedance. The gate capacitor on IBIAS brought the error of the full core_linearity sweep at ff_hot to 0.73 mV.

Shorter cascodes (4 um wide) lowered the IRAMP capacitance but cost output resistance (0.37 % over 0.3 to 0.6 V) and helped the bend by only 0.1 mV, so they were not kept.
