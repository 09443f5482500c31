* des_demux2: CMOS 1:2 deserializer stage
.subckt des_demux2 d ck ckb qa qb rst vdd vss

* ---- RESET POLARITY ----
NR0p rstb rst vdd vdd pmos_slvt l=20n nfin=1   $ static net: minimum size
NR0n rstb rst vss vss nmos_slvt l=20n nfin=1

* ---- LOCAL CLOCK ----
* The latches take their clocks through three inverters from the opposite pin. In the first stage
* the clock pin switches about 20 ps after the opposite sampler-clock edge, and without this delay
* the capture fell 10 to 20 ps ahead of the middle of the sampler's bit (in the later stages launch
* and capture both carry it).
NC1p ckb_1 ckb vdd vdd pmos_slvt l=20n nfin=1  $ three inverters a side, 1-1-2 fins: about 20 ps at tt, see above
NC1n ckb_1 ckb vss vss nmos_slvt l=20n nfin=1
NC2p ckb_2 ckb_1 vdd vdd pmos_slvt l=20n nfin=1
NC2n ckb_2 ckb_1 vss vss nmos_slvt l=20n nfin=1
NC3p ck_i ckb_2 vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins into the latches' 18 clock fins
NC3n ck_i ckb_2 vss vss nmos_slvt l=20n nfin=2
NC4p ck_1 ck vdd vdd pmos_slvt l=20n nfin=1    $ twin of the ckb side, so ck_i and ckb_i cross together
NC4n ck_1 ck vss vss nmos_slvt l=20n nfin=1
NC5p ck_2 ck_1 vdd vdd pmos_slvt l=20n nfin=1
NC5n ck_2 ck_1 vss vss nmos_slvt l=20n nfin=1
NC6p ckb_i ck_2 vdd vdd pmos_slvt l=20n nfin=2
NC6n ckb_i ck_2 vss vss nmos_slvt l=20n nfin=2

* ---- L1: D, TRANSPARENT CK HIGH ----
* Static latches as in ser_mux2 (clocked NAND of d and rstb, inverter, clocked keeper), not C2MOS,
* because the last stage holds for 320 ps at 1.5625 GHz and por stops the clocks for as long as it
* lasts, too long for a floating node at ff and 105 C. Latch sizes are ser_mux2's, whose 4:2 stage
* meets the same 6.25 GHz clock at ss.
N11p p1 d vdd vdd pmos_slvt l=20n nfin=2       $ clocked NAND as ser_mux2's latch: 2 series P ~ 1 fin
N12p p1 rstb vdd vdd pmos_slvt l=20n nfin=1    $ reset pull-up, not timing critical: minimum
N13p x1 ckb_i p1 vdd pmos_slvt l=20n nfin=2    $ clock switch next to x: no charge sharing at the edge
N11n x1 ck_i s1 vss nmos_slvt l=20n nfin=3     $ 3-high N stack (clock, data, rstb): 3 fins each ~ 1 fin
N12n s1 d t1 vss nmos_slvt l=20n nfin=3
N13n t1 rstb vss vss nmos_slvt l=20n nfin=3
N14p q1 x1 vdd vdd pmos_slvt l=20n nfin=2      $ q inverter: keeper and the next latch's 5 fins
N14n q1 x1 vss vss nmos_slvt l=20n nfin=2
N15p k1 q1 vdd vdd pmos_slvt l=20n nfin=1      $ clocked keeper: never fights the input, minimum
N16p x1 ck_i k1 vdd pmos_slvt l=20n nfin=1
N16n x1 ckb_i j1 vss nmos_slvt l=20n nfin=1
N15n j1 q1 vss vss nmos_slvt l=20n nfin=1

* ---- L2: TRANSPARENT CK LOW ----
N21p p2 q1 vdd vdd pmos_slvt l=20n nfin=2      $ as L1, clocks swapped
N22p p2 rstb vdd vdd pmos_slvt l=20n nfin=1
N23p x2 ck_i p2 vdd pmos_slvt l=20n nfin=2
N21n x2 ckb_i s2 vss nmos_slvt l=20n nfin=3
N22n s2 q1 t2 vss nmos_slvt l=20n nfin=3
N23n t2 rstb vss vss nmos_slvt l=20n nfin=3
N24p q2 x2 vdd vdd pmos_slvt l=20n nfin=2
N24n q2 x2 vss vss nmos_slvt l=20n nfin=2
N25p k2 q2 vdd vdd pmos_slvt l=20n nfin=1
N26p x2 ckb_i k2 vdd pmos_slvt l=20n nfin=1
N26n x2 ck_i j2 vss nmos_slvt l=20n nfin=1
N25n j2 q2 vss vss nmos_slvt l=20n nfin=1

* ---- L3: TRANSPARENT CK HIGH, DRIVES QA ----
N31p p3 q2 vdd vdd pmos_slvt l=20n nfin=2      $ as L1
N32p p3 rstb vdd vdd pmos_slvt l=20n nfin=1
N33p x3 ckb_i p3 vdd pmos_slvt l=20n nfin=2
N31n x3 ck_i s3 vss nmos_slvt l=20n nfin=3
N32n s3 q2 t3 vss nmos_slvt l=20n nfin=3
N33n t3 rstb vss vss nmos_slvt l=20n nfin=3
N34p qa x3 vdd vdd pmos_slvt l=20n nfin=3      $ output, 3 fins: the next stage's d (10 fins) or a port
N34n qa x3 vss vss nmos_slvt l=20n nfin=3
N35p k3 qa vdd vdd pmos_slvt l=20n nfin=1
N36p x3 ck_i k3 vdd pmos_slvt l=20n nfin=1
N36n x3 ckb_i j3 vss nmos_slvt l=20n nfin=1
N35n j3 qa vss vss nmos_slvt l=20n nfin=1

* ---- L4: D, TRANSPARENT CK LOW ----
N41p p4 d vdd vdd pmos_slvt l=20n nfin=2       $ as L2: same setup time as L1 on the other edge
N42p p4 rstb vdd vdd pmos_slvt l=20n nfin=1
N43p x4 ck_i p4 vdd pmos_slvt l=20n nfin=2
N41n x4 ckb_i s4 vss nmos_slvt l=20n nfin=3
N42n s4 d t4 vss nmos_slvt l=20n nfin=3
N43n t4 rstb vss vss nmos_slvt l=20n nfin=3
N44p q4 x4 vdd vdd pmos_slvt l=20n nfin=2
N44n q4 x4 vss vss nmos_slvt l=20n nfin=2
N45p k4 q4 vdd vdd pmos_slvt l=20n nfin=1
N46p x4 ckb_i k4 vdd pmos_slvt l=20n nfin=1
N46n x4 ck_i j4 vss nmos_slvt l=20n nfin=1
N45n j4 q4 vss vss nmos_slvt l=20n nfin=1

* ---- L5: TRANSPARENT CK HIGH, DRIVES QB ----
N51p p5 q4 vdd vdd pmos_slvt l=20n nfin=2      $ as L3: qa and qb leave through equal paths
N52p p5 rstb vdd vdd pmos_slvt l=20n nfin=1
N53p x5 ckb_i p5 vdd pmos_slvt l=20n nfin=2
N51n x5 ck_i s5 vss nmos_slvt l=20n nfin=3
N52n s5 q4 t5 vss nmos_slvt l=20n nfin=3
N53n t5 rstb vss vss nmos_slvt l=20n nfin=3
N54p qb x5 vdd vdd pmos_slvt l=20n nfin=3      $ as N34p
N54n qb x5 vss vss nmos_slvt l=20n nfin=3
N55p k5 qb vdd vdd pmos_slvt l=20n nfin=1
N56p x5 ck_i k5 vdd pmos_slvt l=20n nfin=1
N56n x5 ckb_i j5 vss nmos_slvt l=20n nfin=1
N55n j5 qb vss vss nmos_slvt l=20n nfin=1

* ---- WIRE LOADS ----
Cw_d    d    vss {(cnet + cdfin*0 + cgfin*10)*wire}
Cw_ck   ck   vss {(cnet + cdfin*0 + cgfin*2)*wire}
Cw_ck1  ck_1 vss {(cnet + cdfin*2 + cgfin*2)*wire}
Cw_ck2  ck_2 vss {(cnet + cdfin*2 + cgfin*4)*wire}
Cw_cki  ck_i vss {(cnet + cdfin*4 + cgfin*18)*wire}
Cw_ckb  ckb  vss {(cnet + cdfin*0 + cgfin*2)*wire}
Cw_ckb1 ckb_1 vss {(cnet + cdfin*2 + cgfin*2)*wire}
Cw_ckb2 ckb_2 vss {(cnet + cdfin*2 + cgfin*4)*wire}
Cw_ckbi ckb_i vss {(cnet + cdfin*4 + cgfin*17)*wire}
Cw_rst  rst  vss {(cnet + cdfin*0 + cgfin*2)*wire}
Cw_rstb rstb vss {(cnet + cdfin*2 + cgfin*20)*wire}
Cw_p1   p1   vss {(cnet + cdfin*5 + cgfin*0)*wire}
Cw_p2   p2   vss {(cnet + cdfin*5 + cgfin*0)*wire}
Cw_p3   p3   vss {(cnet + cdfin*5 + cgfin*0)*wire}
Cw_p4   p4   vss {(cnet + cdfin*5 + cgfin*0)*wire}
Cw_p5   p5   vss {(cnet + cdfin*5 + cgfin*0)*wire}
Cw_x1   x1   vss {(cnet + cdfin*7 + cgfin*4)*wire}
Cw_x2   x2   vss {(cnet + cdfin*7 + cgfin*4)*wire}
Cw_x3   x3   vss {(cnet + cdfin*7 + cgfin*6)*wire}
Cw_x4   x4   vss {(cnet + cdfin*7 + cgfin*4)*wire}
Cw_x5   x5   vss {(cnet + cdfin*7 + cgfin*6)*wire}
Cw_s1   s1   vss {(cnet + cdfin*6 + cgfin*0)*wire}
Cw_s2   s2   vss {(cnet + cdfin*6 + cgfin*0)*wire}
Cw_s3   s3   vss {(cnet + cdfin*6 + cgfin*0)*wire}
Cw_s4   s4   vss {(cnet + cdfin*6 + cgfin*0)*wire}
Cw_s5   s5   vss {(cnet + cdfin*6 + cgfin*0)*wire}
Cw_t1   t1   vss {(cnet + cdfin*6 + cgfin*0)*wire}
Cw_t2   t2   vss {(cnet + cdfin*6 + cgfin*0)*wire}
Cw_t3   t3   vss {(cnet + cdfin*6 + cgfin*0)*wire}
Cw_t4   t4   vss {(cnet + cdfin*6 + cgfin*0)*wire}
Cw_t5   t5   vss {(cnet + cdfin*6 + cgfin*0)*wire}
Cw_q1   q1   vss {(cnet + cdfin*4 + cgfin*7)*wire}
Cw_q2   q2   vss {(cnet + cdfin*4 + cgfin*7)*wire}
Cw_q4   q4   vss {(cnet + cdfin*4 + cgfin*7)*wire}
Cw_qa   qa   vss {(cnet + cdfin*6 + cgfin*2)*wire}
Cw_qb   qb   vss {(cnet + cdfin*6 + cgfin*2)*wire}
Cw_k1   k1   vss {(cnet + cdfin*2 + cgfin*0)*wire}
Cw_k2   k2   vss {(cnet + cdfin*2 + cgfin*0)*wire}
Cw_k3   k3   vss {(cnet + cdfin*2 + cgfin*0)*wire}
Cw_k4   k4   vss {(cnet + cdfin*2 + cgfin*0)*wire}
Cw_k5   k5   vss {(cnet + cdfin*2 + cgfin*0)*wire}
Cw_j1   j1   vss {(cnet + cdfin*2 + cgfin*0)*wire}
Cw_j2   j2   vss {(cnet + cdfin*2 + cgfin*0)*wire}
Cw_j3   j3   vss {(cnet + cdfin*2 + cgfin*0)*wire}
Cw_j4   j4   vss {(cnet + cdfin*2 + cgfin*0)*wire}
Cw_j5   j5   vss {(cnet + cdfin*2 + cgfin*0)*wire}
.ends des_demux2
