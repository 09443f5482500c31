* cml_latch: CML D latch, transparent while ck is high (q follows d), holding while ck is low.
* Data in: full CMOS (ser_mux2 y/yb) or CML (another cml_latch). Clock: CML from the retimer's
* buffer (clk_front's ckr), high = vdd, 0.35-0.45 V single-ended. Out: CML, high = vdd, >= 0.3 V
* single-ended at every corner, loaded by one cml_latch data input and one predriver input.
* Stack at ss (0.665 V): q low ~0.29 V -> data or hold switch -> clock switch -> tail drain ~0.12 V.
* The data and hold switches run in triode with their gates at vdd, so they are wide to keep the
* tail's drain up. The clock switches are rvt: their source sits ~0.19 V under the clock's low level,
* where slvt leaks ~30 uA at 105 C into the pair that should be idle (a 45 mV sag of the held high).
* Tail: nmos_lvt on nb at 10 uA/fin; nine of these latches (the retimer) share a 3 mA budget.
.subckt cml_latch dp dn ck ckb qp qn nb vdd vss
.param nd=24 nx=24 nc=40 nt=33 rl=1450
R1 vdd qp {rl*rfac}                              $ ~0.27 mA x 1.45 k: 0.36 V settled at ff (R -15 %)
R2 vdd qn {rl*rfac}                              $ as R1
N1 qn dp sd vss nmos_slvt l=20n nfin={nd}        $ data pair: gate at vdd, tail current in triode; 16 fins fail at ss
N2 qp dn sd vss nmos_slvt l=20n nfin={nd}        $ as N1
N3 qn qp sx vss nmos_slvt l=20n nfin={nx}        $ hold pair: carries the whole tail while holding, as N1
N4 qp qn sx vss nmos_slvt l=20n nfin={nx}        $ as N3
N5 sd ck t vss nmos_rvt l=20n nfin={nc}          $ clock switch: rvt for leakage when off, wide for <0.08 V when on
N6 sx ckb t vss nmos_rvt l=20n nfin={nc}         $ as N5
N7 t nb vss vss nmos_lvt l=20n nfin={nt}         $ tail: 33 fins x 10 uA at Vds 0.4; 0.24-0.31 mA in the stack
* wire loads: cnet on every driven net; source diffusion counted with the drain fins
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
