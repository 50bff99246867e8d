model_offset: the comparator's offset, TOP less INN where the decision flips, at bit 9's decision and with every plate at VREF, for the real-number model

* as in decision, whose trip search this is
.option method=trap reltol=1e-5
.include $ROOT/benches/search.inc

* no trials below bit 9
Vb8 b8 0 0
Vb7 b7 0 0
Vb6 b6 0 0
Vb5 b5 0 0
Vb4 b4 0 0
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0

* at bit 9's decision, its plate at VSSA, bracketed within 62.5 uV (0.12 LSB), eight halvings of the
* search's window
.control
set trip_bracket = 62.5e-6
.endc
.include $ROOT/benches/trip_search.inc
.control
echo "offset_mv = $&offset_mv"

* again with bit 9's plate at VREF from before the reset switches open. The offset grows with the
* weight of the set bits, whose plates sit at VSSA: at ss_cold it read 0.079, 0.489 and 0.765 mV with
* the states of codes 106, 512 and 740 (model notes), nearly a line.
alterparam b9_fall = 1n
.endc
.include $ROOT/benches/trip_search.inc
.control
echo "offset_empty_mv = $&offset_mv"
.endc
.end
