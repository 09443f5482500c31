* cml2cmos_12: 12.5 GHz CML to rail-to-rail CMOS, true and complement, for the sampler clocks
.subckt cml2cmos_12 inp inn y yb nb vdd vss

* ---- INPUT PAIR ----
N1 a1 inp cs vss nmos_slvt l=20n nfin=8      $ slvt, 8 fins: 200 uA switches fully with 0.3 V in
N2 a2 inn cs vss nmos_slvt l=20n nfin=8
Ntl cs nb vss vss nmos_lvt l=20n nfin=20     $ tail: 20 fins at 10 uA a fin = 200 uA, twice cml2cmos for the faster mirrors
Np1 a1 a1 vdd vdd pmos_slvt l=20n nfin=12    $ diode loads, 12 fins: room for nb 0.1 V higher at ss, R -15 % (8 fins: 51.0 % there)
Np2 a2 a2 vdd vdd pmos_slvt l=20n nfin=12

* ---- OB: UP BY I1, DOWN BY I2 ----
Np5 b2 a2 vdd vdd pmos_slvt l=20n nfin=8     $ 2/3 copy of I2 into the NMOS diode
N5 b2 b2 vss vss nmos_slvt l=20n nfin=4      $ NMOS diode, 4 fins: low gate load, fast mirror pole
Np6 ob a1 vdd vdd pmos_slvt l=20n nfin=16    $ 4/3 x I1 up
N6 ob b2 vss vss nmos_slvt l=20n nfin=8      $ 2 x the diode: 4/3 x I2 down, matched to Np6

* ---- OA: UP BY I2, DOWN BY I1 ----
Np3 b1 a1 vdd vdd pmos_slvt l=20n nfin=8     $ as Np5
N3 b1 b1 vss vss nmos_slvt l=20n nfin=4      $ as N5
Np4 oa a2 vdd vdd pmos_slvt l=20n nfin=16    $ as Np6
N4 oa b1 vss vss nmos_slvt l=20n nfin=8      $ as N6

* ---- FIRST CMOS STAGE ----
Npi1 obb ob vdd vdd pmos_slvt l=20n nfin=4   $ 4 fins: small load on the mirror node, drives the 12-fin output stage
Ni1 obb ob vss vss nmos_slvt l=20n nfin=4
Npi2 oab oa vdd vdd pmos_slvt l=20n nfin=4
Ni2 oab oa vss vss nmos_slvt l=20n nfin=4
* Each mirror node rises through one mirror and falls through two, so alone each output stays high
* too long (cml2cmos itself at 12.5 GHz into 5 fF gave 52.7 % at ss and 59.0 % at ss with R -15 %).
* y and yb have equal duty by symmetry, and with the cross-coupled pairs here and at the output
* holding them complementary, each crossing follows the faster side's edge and the duty is 50 %.
Npx1 obb oab vdd vdd pmos_slvt l=20n nfin=4  $ cross-coupled, as strong as the first inverters (cml2cmos: 1 fin, no output pair, 9 % off at ss, R -15 %)
Nx1 obb oab vss vss nmos_slvt l=20n nfin=4
Npx2 oab obb vdd vdd pmos_slvt l=20n nfin=4
Nx2 oab obb vss vss nmos_slvt l=20n nfin=4

* ---- OUTPUT STAGE ----
Npo1 y obb vdd vdd pmos_slvt l=20n nfin=12   $ 12 fins: 9 ps edges (20-80 %) into 5 fF at tt, 13 ps at ss
No1 y obb vss vss nmos_slvt l=20n nfin=12
Npo2 yb oab vdd vdd pmos_slvt l=20n nfin=12
No2 yb oab vss vss nmos_slvt l=20n nfin=12
Npy1 y yb vdd vdd pmos_slvt l=20n nfin=4     $ cross-coupled, 4 fins: holds y and yb complementary; still switches with 0.25 V in
Ny1 y yb vss vss nmos_slvt l=20n nfin=4
Npy2 yb y vdd vdd pmos_slvt l=20n nfin=4
Ny2 yb y vss vss nmos_slvt l=20n nfin=4

* ---- WIRE LOADS ----
Ca1 a1 vss {(cnet + cdfin*20 + cgfin*36)*wire}
Ca2 a2 vss {(cnet + cdfin*20 + cgfin*36)*wire}
Ccs cs vss {(cnet + cdfin*36)*wire}
Cb1 b1 vss {(cnet + cdfin*12 + cgfin*12)*wire}
Cb2 b2 vss {(cnet + cdfin*12 + cgfin*12)*wire}
Cob ob vss {(cnet + cdfin*24 + cgfin*8)*wire}
Coa oa vss {(cnet + cdfin*24 + cgfin*8)*wire}
Cobb obb vss {(cnet + cdfin*16 + cgfin*32)*wire}
Coab oab vss {(cnet + cdfin*16 + cgfin*32)*wire}
Cy y vss {(cnet + cdfin*32 + cgfin*8)*wire}
Cyb yb vss {(cnet + cdfin*32 + cgfin*8)*wire}
* input pins: the nets' cnet is the level's
Cinp inp vss {cgfin*8*wire}
Cinn inn vss {cgfin*8*wire}
Cnb nb vss {cgfin*20*wire}
.ends cml2cmos_12
