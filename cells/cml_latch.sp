* cml_latch: CML D latch with CMOS or CML data in
.subckt cml_latch dp dn ck ckb qp qn nb vdd vss
.param nd=24 nx=24 nc=40 nt=33 rl=1450

* ---- LOADS ----
R1 vdd qp {rl*rfac}                              $ ~0.27 mA x 1.45 k: 0.36 V settled at ff (R -15 %)
R2 vdd qn {rl*rfac}                              $ as R1

* ---- DATA AND HOLD PAIRS ----
* At ss the stack runs from q low (~0.29 V) through a pair and a clock switch to a tail drain of
* ~0.12 V. The pairs are in triode with their gates at vdd, so they are wide to keep the tail's
* drain up.
N1 qn dp sd vss nmos_slvt l=20n nfin={nd}        $ data pair: gate at vdd, tail current in triode; 16 fins fail at ss
N2 qp dn sd vss nmos_slvt l=20n nfin={nd}        $ as N1
N3 qn qp sx vss nmos_slvt l=20n nfin={nx}        $ hold pair: carries the whole tail while holding, as N1
N4 qp qn sx vss nmos_slvt l=20n nfin={nx}        $ as N3

* ---- CLOCK AND TAIL ----
* The clock switches are rvt because their source sits ~0.19 V under the clock's low level, where slvt
* leaks ~30 uA at 105 C into the idle pair (a 45 mV sag of the held high).
N5 sd ck t vss nmos_rvt l=20n nfin={nc}          $ clock switch: rvt for leakage when off, wide for <0.08 V when on
N6 sx ckb t vss nmos_rvt l=20n nfin={nc}         $ as N5
* the retimer's nine latches share a 3 mA budget
N7 t nb vss vss nmos_lvt l=20n nfin={nt}         $ tail: 33 fins x 10 uA at Vds 0.4; 0.24-0.31 mA in the stack

* ---- WIRE LOADS ----
Cqp qp vss {(cnet + cdfin*(nd+nx) + cgfin*nx)*wire}
Cqn qn vss {(cnet + cdfin*(nd+nx) + cgfin*nx)*wire}
Csd sd vss {(cnet + cdfin*(2*nd+nc))*wire}
Csx sx vss {(cnet + cdfin*(2*nx+nc))*wire}
Ct t vss {(cnet + cdfin*(2*nc+nt))*wire}
Cdp dp vss {cgfin*nd*wire}
Cdn dn vss {cgfin*nd*wire}
Cck ck vss {cgfin*nc*wire}
Cckb ckb vss {cgfin*nc*wire}
Cnb nb vss {cgfin*nt*wire}
.ends cml_latch
