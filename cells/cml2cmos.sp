* cml2cmos: 6.25 GHz CML to rail-to-rail CMOS clock
.subckt cml2cmos inp inn y yb nb vdd vss

* ---- INPUT PAIR ----
* The pair's two currents are mirrored into two push-pull outputs, so each output decides at the
* differential zero crossing whatever the input common mode.
N1 a1 inp cs vss nmos_slvt l=20n nfin=4     $ slvt, 4 fins: 100 uA switches fully with 0.3 V in; Vds stays >0.1 V at the crossing
N2 a2 inn cs vss nmos_slvt l=20n nfin=4
Ntl cs nb vss vss nmos_lvt l=20n nfin=10    $ tail: 10 fins x 10 uA/fin = 100 uA
Np1 a1 a1 vdd vdd pmos_slvt l=20n nfin=4     $ diode loads: 4 fins keep a1/a2 near 0.4 V (pair in saturation at the crossing)
Np2 a2 a2 vdd vdd pmos_slvt l=20n nfin=4

* ---- OB, FOLLOWING INP ----
* up 2 x I1, down 2 x I2 through N5 and N6
Np5 b2 a2 vdd vdd pmos_slvt l=20n nfin=4     $ 1:1 copy of I2 into the NMOS diode
N5 b2 b2 vss vss nmos_slvt l=20n nfin=2     $ NMOS diode, 2 fins (low gate load, fast mirror pole)
Np6 ob a1 vdd vdd pmos_slvt l=20n nfin=8     $ 2 x I1 up: 200 uA peak into the first inverter's gate
N6 ob b2 vss vss nmos_slvt l=20n nfin=4     $ 2 x I2 down, matched to P6

* ---- OA, FOLLOWING INN ----
* up 2 x I2, down 2 x I1 through N3 and N4
Np3 b1 a1 vdd vdd pmos_slvt l=20n nfin=4     $ as P5
N3 b1 b1 vss vss nmos_slvt l=20n nfin=2     $ as N5
Np4 oa a2 vdd vdd pmos_slvt l=20n nfin=8     $ as P6
N4 oa b1 vss vss nmos_slvt l=20n nfin=4     $ as N6

* ---- CMOS RESTORE ----
Npi1 obb ob vdd vdd pmos_slvt l=20n nfin=2   $ first inverter: 2 fins, small load on the mirror output
Ni1 obb ob vss vss nmos_slvt l=20n nfin=2
Npi2 oab oa vdd vdd pmos_slvt l=20n nfin=2
Ni2 oab oa vss vss nmos_slvt l=20n nfin=2
* The weak cross-coupled pair averages the mirrors' rise and fall delays, which keeps the duty near
* 50 % and the y/yb skew small.
Npx1 obb oab vdd vdd pmos_slvt l=20n nfin=1  $ cross-coupled keepers, 1 fin: pull obb and oab complementary, weak enough to be overdriven
Nx1 obb oab vss vss nmos_slvt l=20n nfin=1
Npx2 oab obb vdd vdd pmos_slvt l=20n nfin=1
Nx2 oab obb vss vss nmos_slvt l=20n nfin=1
Npo1 y obb vdd vdd pmos_slvt l=20n nfin=6    $ output drivers: 6 fins give ~10 ps edges into 3 fF (2 ser_mux2 clock pins + one clk_div2)
No1 y obb vss vss nmos_slvt l=20n nfin=6
Npo2 yb oab vdd vdd pmos_slvt l=20n nfin=6
No2 yb oab vss vss nmos_slvt l=20n nfin=6

* ---- WIRE LOADS ----
Ca1 a1 vss {(cnet + cdfin*8 + cgfin*16)*wire}
Ca2 a2 vss {(cnet + cdfin*8 + cgfin*16)*wire}
Ccs cs vss {(cnet + cdfin*18)*wire}
Cb1 b1 vss {(cnet + cdfin*6 + cgfin*6)*wire}
Cb2 b2 vss {(cnet + cdfin*6 + cgfin*6)*wire}
Cob ob vss {(cnet + cdfin*12 + cgfin*4)*wire}
Coa oa vss {(cnet + cdfin*12 + cgfin*4)*wire}
Cobb obb vss {(cnet + cdfin*6 + cgfin*14)*wire}
Coab oab vss {(cnet + cdfin*6 + cgfin*14)*wire}
Cy y vss {(cnet + cdfin*12)*wire}
Cyb yb vss {(cnet + cdfin*12)*wire}
.ends cml2cmos
