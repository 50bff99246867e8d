model_offset: the comparator's offset at bit 9's decision, TOP less INN where the decision flips, for the real-number model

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
.include $ROOT/benches/trip_search.inc

.control
echo "offset_mv = $&offset_mv"
.endc
.end
