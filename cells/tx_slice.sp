* tx_slice: one tap of the output-multiplexed driver
.subckt tx_slice ep en op on ck ckb tail txp txn vss params: m=1

* ---- DATA PAIRS ----
* 26 fins a unit, slvt, sized for the tap's full scale only: 2 x (572+208+104) drain
* fins on each pad, ~0.04 fF a fin at wire = 1. The on pair runs in triode (gate at vdd, source near
* 0.25 V), so its source node and the tail also show at the pad; the return loss is set by these.
Nep txn ep xe vss nmos_slvt l=20n nfin={26*m}
Nen txp en xe vss nmos_slvt l=20n nfin={26*m}
Nop txn op xo vss nmos_slvt l=20n nfin={26*m}
Non txp on xo vss nmos_slvt l=20n nfin={26*m}

* ---- SELECT SWITCHES ----
* 26 fins a unit, as large as the data devices. Off the pads, but in triode the
* on side shows its drain and the tail at the pad: 36 fins a unit gave 9 % more current at ss and
* 10 fF more on each pad and twice the load on ck12; 20 a unit loses 9 % of the current.
Nse xe ck tail vss nmos_slvt l=20n nfin={26*m}
Nso xo ckb tail vss nmos_slvt l=20n nfin={26*m}

* ---- WIRE LOADS ----
* x wire x wire_out on every net
Ctxp txp vss {(cnet + cdfin*2*26*m)*wire*wire_out}
Ctxn txn vss {(cnet + cdfin*2*26*m)*wire*wire_out}
Cxe xe vss {(cnet + cdfin*(2*26+26)*m)*wire*wire_out}
Cxo xo vss {(cnet + cdfin*(2*26+26)*m)*wire*wire_out}
Ctail tail vss {(cnet + cdfin*2*26*m)*wire*wire_out}
Cep ep vss {(cnet + cgfin*26*m)*wire*wire_out}
Cen en vss {(cnet + cgfin*26*m)*wire*wire_out}
Cop op vss {(cnet + cgfin*26*m)*wire*wire_out}
Con on vss {(cnet + cgfin*26*m)*wire*wire_out}
Cck ck vss {(cnet + cgfin*26*m)*wire*wire_out}
Cckb ckb vss {(cnet + cgfin*26*m)*wire*wire_out}
.ends tx_slice
