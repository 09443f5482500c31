* predrv: tapered three-stage CML predriver for one data stream into its tx_slice data pair
.subckt predrv inp inn outp outn nb vdd vss params: m=1 i1=1 i2=1 i3=1 w1=1 w2=1 w3=1

* ---- STAGE 1 ----
* Three stages, because the main chain grows from a light load on its latch to 572 data-pair fins. In
* two, the main first stage (44 fins at 1.08 mA) left its tail 0.13 V and its swing 0.26 V at ss_rc
* (bias-point bench), and the main streams had the narrowest slot windows (timing bench).
* 0.36 mA x i1 at m = 1; its pair is the latch's load
N1p a1n inp s1 vss nmos_slvt l=20n nfin={ceil(44*m*w1)}
N1n a1p inn s1 vss nmos_slvt l=20n nfin={ceil(44*m*w1)}
N1t s1 nb vss vss nmos_lvt l=20n nfin={ceil(36*m*i1)} $ at the replica's tail density
R1p a1p vdd {1250/(m*i1)*rfac}                           $ ~0.37 V static swing: steers stage 2 fully
R1n a1n vdd {1250/(m*i1)*rfac}

* ---- STAGE 2 ----
N2p a2n a1p s2 vss nmos_slvt l=20n nfin={ceil(44*m*w2)}
N2n a2p a1n s2 vss nmos_slvt l=20n nfin={ceil(44*m*w2)}
N2t s2 nb vss vss nmos_lvt l=20n nfin={ceil(36*m*i2)}
R2p a2p vdd {1250/(m*i2)*rfac}                           $ as stage 1
R2n a2n vdd {1250/(m*i2)*rfac}

* ---- STAGE 3 (LAST) ----
* 1.44 mA x i3 at m = 1, sized for the edge rate into the data pair
N3p outn a2p s3 vss nmos_slvt l=20n nfin={ceil(96*m*i3*w3)} $ 13-16 uA a fin: keeps its source high
N3n outp a2n s3 vss nmos_slvt l=20n nfin={ceil(96*m*i3*w3)}
N3t s3 nb vss vss nmos_lvt l=20n nfin={ceil(153*m*i3)}  $ 6 % above the replica's 144 at 250 ohm
R3p outp vdd {250/(m*i3)*rfac}
R3n outn vdd {250/(m*i3)*rfac}
* The last tail runs 6 % above the replica's ratio (0.31 V static at 0.665 V, not 0.29 V): at the
* replica's own ratio the main and pre outputs fell just short of 0.3 V at speed at ss_rc.

* ---- WIRE LOADS ----
* stage 1 and 2 nets x wire, last-stage nets x wire x wire_out; on the nets it shares (a2p/a2n, nb)
* the last stage's gate fins are under wire_out too
Cinp inp vss {(cnet + cgfin*ceil(44*m*w1))*wire}
Cinn inn vss {(cnet + cgfin*ceil(44*m*w1))*wire}
Cs1 s1 vss {(cnet + cdfin*(2*ceil(44*m*w1)+ceil(36*m*i1)))*wire}
Ca1p a1p vss {(cnet + cdfin*ceil(44*m*w1) + cgfin*ceil(44*m*w2))*wire}
Ca1n a1n vss {(cnet + cdfin*ceil(44*m*w1) + cgfin*ceil(44*m*w2))*wire}
Cs2 s2 vss {(cnet + cdfin*(2*ceil(44*m*w2)+ceil(36*m*i2)))*wire}
Ca2p a2p vss {(cnet + cdfin*ceil(44*m*w2))*wire + cgfin*ceil(96*m*i3*w3)*wire*wire_out}
Ca2n a2n vss {(cnet + cdfin*ceil(44*m*w2))*wire + cgfin*ceil(96*m*i3*w3)*wire*wire_out}
Cnb nb vss {(cnet + cgfin*(ceil(36*m*i1)+ceil(36*m*i2)))*wire + cgfin*ceil(153*m*i3)*wire*wire_out}
Cs3 s3 vss {(cnet + cdfin*(2*ceil(96*m*i3*w3)+ceil(153*m*i3)))*wire*wire_out}
Coutp outp vss {(cnet + cdfin*ceil(96*m*i3*w3))*wire*wire_out}
Coutn outn vss {(cnet + cdfin*ceil(96*m*i3*w3))*wire*wire_out}
.ends predrv
