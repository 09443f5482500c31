* cml_div2: CML master-slave divide-by-2, 12.5 GHz select clock in, 6.25 GHz CML out.
*   ckp/ckn  CML clock from the select buffer (high = vdd, 0.35-0.45 V single-ended swing)
*   qp/qn    CML out, high = vdd, swing = Rl x Itail >= 0.3 V at every corner
*   por      CMOS, active high: pulls mp low and mn up (the master's outputs are never both low,
*            whatever it is tracking), and qp low (the slave copies or holds mp low, so qn is
*            high): one defined state in either clock phase. After por falls the master takes
*            mp high in the first ckp-low phase, and qp first rises on the ckp rising edge after it
*            (por falling within a few ps before a ckp rising edge may start one period later).
*   nb       tail bias, gate of an nmos_lvt diode at 10 uA/fin
* Master (m*) is transparent while ckp is low, the slave (q*) while ckp is high: qp and qn
* change only after ckp rising edges. Master input is the slave output crossed (d = qn, qp).
* Each latch: 150 uA tail (15 fins x 10 uA), 3 kohm loads. 300 uA for the cell.
.subckt cml_div2 ckp ckn qp qn por nb vdd vss
* ---- master latch: transparent while ckn high ----
Rmp mp vdd {3k*rfac}                      $ 3 k: ~125 uA of the 150 uA tail is steered (tail near the edge of saturation): 0.37 V swing at tt
Rmn mn vdd {3k*rfac}
Nmt1 mn qn mta vss nmos_slvt l=20n nfin=8   $ track pair: slvt, 8 fins: low Vgs leaves the tail its Vds in the 3-high stack at 0.665 V (4 fins starved the tail)
Nmt2 mp qp mta vss nmos_slvt l=20n nfin=8
Nmh1 mn mp mha vss nmos_slvt l=20n nfin=8   $ hold pair: same size as the track pair, loop gain > 1 with margin
Nmh2 mp mn mha vss nmos_slvt l=20n nfin=8
Nmc1 mta ckn mt vss nmos_slvt l=20n nfin=10  $ clock switch: 10 fins so the common node stays high enough for the tail at 150 uA
Nmc2 mha ckp mt vss nmos_slvt l=20n nfin=10
Nmtl mt nb vss vss nmos_lvt l=20n nfin=15   $ tail: 15 fins x 10 uA/fin = 150 uA
Nmr mp por vss vss nmos_slvt l=20n nfin=2   $ por pull-down of mp: 2 fins hold mp low against the 3 k load, off (0 V gate) in operation
Npmu mn porb vdd vdd pmos_slvt l=20n nfin=4  $ por pull-up of mn: 4 fins carry the whole 150 uA tail near vdd, so mn stays high above mp
Npi porb por vdd vdd pmos_lvt l=20n nfin=1    $ por inverter, static: minimum size
Ni porb por vss vss nmos_lvt l=20n nfin=1
* ---- slave latch: transparent while ckp high ----
Rqp qp vdd {3k*rfac}                      $ as the master
Rqn qn vdd {3k*rfac}
Nst1 qn mp sta vss nmos_slvt l=20n nfin=8   $ track pair, as the master
Nst2 qp mn sta vss nmos_slvt l=20n nfin=8
Nsh1 qn qp sha vss nmos_slvt l=20n nfin=8   $ hold pair, as the master
Nsh2 qp qn sha vss nmos_slvt l=20n nfin=8
Nsc1 sta ckp st vss nmos_slvt l=20n nfin=10  $ clock switch, as the master
Nsc2 sha ckn st vss nmos_slvt l=20n nfin=10
Nstl st nb vss vss nmos_lvt l=20n nfin=15   $ tail: 150 uA
Nsr qp por vss vss nmos_slvt l=20n nfin=2   $ por pull-down of qp, as the master's
* ---- wire loads: (cnet + cdfin x drain fins + cgfin x gate fins) x wire ----
Cmp mp vss {(cnet + cdfin*18 + cgfin*16)*wire}
Cmn mn vss {(cnet + cdfin*20 + cgfin*16)*wire}
Cqp qp vss {(cnet + cdfin*18 + cgfin*16)*wire}
Cqn qn vss {(cnet + cdfin*16 + cgfin*16)*wire}
Cmta mta vss {(cnet + cdfin*26)*wire}
Cmha mha vss {(cnet + cdfin*26)*wire}
Csta sta vss {(cnet + cdfin*26)*wire}
Csha sha vss {(cnet + cdfin*26)*wire}
Cmt mt vss {(cnet + cdfin*35)*wire}
Cst st vss {(cnet + cdfin*35)*wire}
Cporb porb vss {(cnet + cdfin*2 + cgfin*4)*wire}
* input pins (lane review L5): both clock switches of a phase, both tails, the por devices
Cckp ckp vss {(cnet + cgfin*20)*wire}
Cckn ckn vss {(cnet + cgfin*20)*wire}
Cnb nb vss {(cnet + cgfin*30)*wire}
Cpor por vss {(cnet + cgfin*6)*wire}
.ends cml_div2
