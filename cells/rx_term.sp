* rx_term: the receiver's pads, their ESD and the 50 ohm terminations to the receiver's supply
.subckt rx_term rxp rxn vdd vss

* ---- PAD AND ESD ----
* No T-coil: the CTLE's input pair adds only about 13 fF beside the pad's 165 fF at the fast
* crossing, and the pad still returns 14 dB to 6.25 GHz there (ctle bench).
Cpadp rxp vss {150f*cfac}
Cpadn rxn vss {150f*cfac}
Cwp rxp vss {cnet*wire}
Cwn rxn vss {cnet*wire}

* ---- TERMINATION ----
Rp rxp vdd {50*rfac}          $ matched to the channel's 50 ohm a side
Rn rxn vdd {50*rfac}
.ends rx_term
