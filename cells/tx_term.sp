* tx_term: the pads' passive pull-ups and pad capacitance.
* 50 ohm (x rfac) from each pad to vdd back-terminates the channel; 150 fF (x cfac) of pad and ESD
* on each side, as the specification gives it. The pads' wire load is x wire x wire_out.
.subckt tx_term txp txn vdd vss
Rp txp vdd {50*rfac}
Rn txn vdd {50*rfac}
Cpadp txp vss {150f*cfac}
Cpadn txn vss {150f*cfac}
Cwp txp vss {cnet*wire*wire_out}
Cwn txn vss {cnet*wire*wire_out}
.ends tx_term
