* tx_term: the pads' capacitance and their back-termination at the far ends of the T-coils
.subckt tx_term txp txn tp tn vdd vss

* ---- PAD AND ESD ----
Cpadp txp vss {150f*cfac}
Cpadn txn vss {150f*cfac}
Cwp txp vss {cnet*wire*wire_out}
Cwn txn vss {cnet*wire*wire_out}

* ---- PULL-UPS ----
Rp tp vdd {50*rfac}
Rn tn vdd {50*rfac}
Cwtp tp vss {cnet*wire*wire_out}
Cwtn tn vss {cnet*wire*wire_out}
.ends tx_term
