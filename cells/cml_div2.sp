* cml_div2: CML master-slave divide-by-2, 12.5 GHz select clock in, 6.25 GHz CML out
.subckt cml_div2 ckp ckn qp qn por nb vdd vss

* ---- MASTER LATCH ----
* Each latch is a half-size cml_latch stack at the same densities, so that nb_rt's latch replica holds
* its swing (about 130 uA a latch at tt).
* transparent while ckn high, d = (qn, qp)
Rmp mp vdd {2.9k*rfac}                    $ twice cml_latch's 1.45 k at half its current: the same 0.38 V drop
Rmn mn vdd {2.9k*rfac}
Nmt1 mn qn mta vss nmos_slvt l=20n nfin=12  $ track pair: half of cml_latch's 24, its density keeps the tail's drain where the replica's is
Nmt2 mp qp mta vss nmos_slvt l=20n nfin=12
Nmh1 mn mp mha vss nmos_slvt l=20n nfin=12  $ hold pair: same size as the track pair, loop gain > 1 with margin
Nmh2 mp mn mha vss nmos_slvt l=20n nfin=12
Nmc1 mta ckn mt vss nmos_rvt l=20n nfin=20   $ clock switch: rvt, so the off side is off with the tail's drain 0.2 V under the clock's low (slvt hung the divider half-steered at ss, R -15 %)
Nmc2 mha ckp mt vss nmos_rvt l=20n nfin=20
Nmtl mt nb vss vss nmos_lvt l=20n nfin=16   $ tail: half of cml_latch's 33 on the same nb
* por pulls mp low and mn up, so the master's outputs are never both low whatever it is tracking.
Nmr mp por vss vss nmos_slvt l=20n nfin=2   $ por pull-down of mp: 2 fins hold mp low against the 3 k load, off (0 V gate) in operation
Npmu mn porb vdd vdd pmos_slvt l=20n nfin=4  $ por pull-up of mn: 4 fins carry the whole tail near vdd, so mn stays high above mp
Npi porb por vdd vdd pmos_lvt l=20n nfin=1    $ por inverter, static: minimum size
Ni porb por vss vss nmos_lvt l=20n nfin=1

* ---- SLAVE LATCH ----
* transparent while ckp high
Rqp qp vdd {2.9k*rfac}                    $ as the master
Rqn qn vdd {2.9k*rfac}
Nst1 qn mp sta vss nmos_slvt l=20n nfin=12  $ track pair, as the master
Nst2 qp mn sta vss nmos_slvt l=20n nfin=12
Nsh1 qn qp sha vss nmos_slvt l=20n nfin=12  $ hold pair, as the master
Nsh2 qp qn sha vss nmos_slvt l=20n nfin=12
Nsc1 sta ckp st vss nmos_rvt l=20n nfin=20   $ clock switch, as the master
Nsc2 sha ckn st vss nmos_rvt l=20n nfin=20
Nstl st nb vss vss nmos_lvt l=20n nfin=16   $ tail, as the master
Nsr qp por vss vss nmos_slvt l=20n nfin=2   $ por pull-down of qp, as the master's

* ---- WIRE LOADS ----
Cmp mp vss {(cnet + cdfin*26 + cgfin*24)*wire}
Cmn mn vss {(cnet + cdfin*28 + cgfin*24)*wire}
Cqp qp vss {(cnet + cdfin*26 + cgfin*24)*wire}
Cqn qn vss {(cnet + cdfin*24 + cgfin*24)*wire}
Cmta mta vss {(cnet + cdfin*44)*wire}
Cmha mha vss {(cnet + cdfin*44)*wire}
Csta sta vss {(cnet + cdfin*44)*wire}
Csha sha vss {(cnet + cdfin*44)*wire}
Cmt mt vss {(cnet + cdfin*56)*wire}
Cst st vss {(cnet + cdfin*56)*wire}
Cporb porb vss {(cnet + cdfin*2 + cgfin*4)*wire}
* input pins: both clock switches of a phase, both tails, the por devices
Cckp ckp vss {(cnet + cgfin*40)*wire}
Cckn ckn vss {(cnet + cgfin*40)*wire}
Cnb nb vss {(cnet + cgfin*32)*wire}
Cpor por vss {(cnet + cgfin*6)*wire}
.ends cml_div2
