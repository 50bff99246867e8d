* supplies, reference and bench current
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 10
Ibias ibias 0 {ibias_on}

* 40 MHz clock, rising at 0
Vclk clk 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)

* carrier from a 50 ohm source
Rsource carrier rfin 50

Xmacro vdda 0 vddd 0 rfin ibias vref clk rst_n pd
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid weatherband
