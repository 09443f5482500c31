* bias: mirrors of the bench's 100 uA reference to the lane's tail branches.
* Every output nb_* is the gate of an nmos_lvt diode carrying 10 uA a fin, so a tail device of N fins
* on that gate carries about N x 10 uA in saturation (cells/README.md). Each branch has its own diode and
* filter capacitor so that one block's tail kickback does not reach another's.
*   nb_ck  12.5 GHz clock path (dcc, ck_buf, cml_div2, cml2cmos)
*   nb_rt  retimer latches
*   nb_pd  predrivers
*   nb_dac output-stage tail DACs
*   nb_dcc dcc_dac (and the duty comparator)
.subckt bias iref nb_ck nb_rt nb_pd nb_dac nb_dcc vdd vss
* reference: 100 uA from the bench into 10 fins sets the 10 uA/fin density of every nb
N0   iref iref vss vss nmos_lvt l=20n nfin=10
* 50 uA copy (5 fins at 10 uA/fin) into the PMOS diode: half the reference keeps bias power low
N1   pref iref vss vss nmos_lvt l=20n nfin=5
* PMOS diode, 5 fins: ~10 uA/fin keeps it in strong inversion with 0.3 V of drain headroom left
NP1  pref pref vdd vdd pmos_lvt l=20n nfin=5
* one 50 uA PMOS copy (5 fins, same density as NP1) per branch
NP2  dck  pref vdd vdd pmos_lvt l=20n nfin=5
NP3  drt  pref vdd vdd pmos_lvt l=20n nfin=5
NP4  dpd  pref vdd vdd pmos_lvt l=20n nfin=5
NP5  ddac pref vdd vdd pmos_lvt l=20n nfin=5
NP6  ddcc pref vdd vdd pmos_lvt l=20n nfin=5
* branch diodes: 5 fins at 50 uA restore 10 uA/fin; 1 kohm + 200 fF (~5 ns) filters each gate line
N2   dck  dck  vss vss nmos_lvt l=20n nfin=5
N3   drt  drt  vss vss nmos_lvt l=20n nfin=5
N4   dpd  dpd  vss vss nmos_lvt l=20n nfin=5
N5   ddac ddac vss vss nmos_lvt l=20n nfin=5
N6   ddcc ddcc vss vss nmos_lvt l=20n nfin=5
R2   dck  nb_ck  {1k*rfac}
R3   drt  nb_rt  {1k*rfac}
R4   dpd  nb_pd  {1k*rfac}
R5   ddac nb_dac {1k*rfac}
R6   ddcc nb_dcc {1k*rfac}
C2   nb_ck  vss {200f*cfac}
C3   nb_rt  vss {200f*cfac}
C4   nb_pd  vss {200f*cfac}
C5   nb_dac vss {200f*cfac}
C6   nb_dcc vss {200f*cfac}
* wire loads: local net + drain and gate fins on each net
Cw0  iref vss {(cnet + cdfin*10 + cgfin*15)*wire}
Cw1  pref vss {(cnet + cdfin*10 + cgfin*30)*wire}
Cw2  dck  vss {(cnet + cdfin*10 + cgfin*5)*wire}
Cw3  drt  vss {(cnet + cdfin*10 + cgfin*5)*wire}
Cw4  dpd  vss {(cnet + cdfin*10 + cgfin*5)*wire}
Cw5  ddac vss {(cnet + cdfin*10 + cgfin*5)*wire}
Cw6  ddcc vss {(cnet + cdfin*10 + cgfin*5)*wire}
.ends bias
