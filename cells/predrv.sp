* predrv: tapered two-stage CML predriver for one data stream into its tx_slice data pair.
* In: CML from a cml_latch (high = vdd, >= 0.3 V single-ended swing). Out: CML, high = vdd, low
* 0.36 / 0.32 / 0.43 V at tt / ss / ff (the development bench's operating point at main 45), which
* cuts the off data device off with its source near 0.25 V. Tails from nb (nmos_lvt, 10 uA a fin).
* m = 1 for main (1.8 mA nominal); pre and post use m = 0.5 (0.9 mA): their data pairs are 0.36
* and 0.18 of main's, so half the drive still edges faster than main.
* Stage 1 is a quarter of stage 2 (taper 4) so that the latch sees a small load.
.subckt predrv inp inn outp outn nb vdd vss params: m=1
* stage 1: 0.36 mA at m = 1
N1p a1n inp s1 vss nmos_slvt l=20n nfin={ceil(44*m)} $ ~8 uA a fin at ss: Vgs_on ~0.4 V, so the off side (0.3 V lower) is cut off
N1n a1p inn s1 vss nmos_slvt l=20n nfin={ceil(44*m)} $ (its pair)
N1t s1 nb vss vss nmos_lvt l=20n nfin={ceil(36*m)} $ tail 0.36 mA at 10 uA a fin
R1p a1p vdd {1250/m*rfac} $ 0.45 V swing at 0.36 mA: cuts stage 2's off side off at ss
R1n a1n vdd {1250/m*rfac}
* stage 2 (last): 1.44 mA at m = 1, sized for the edge rate into the main data pair (~45 fF a side)
N2p outn a1p s2 vss nmos_slvt l=20n nfin={ceil(96*m)} $ 15 uA a fin: keeps its source high, the off side off
N2n outp a1n s2 vss nmos_slvt l=20n nfin={ceil(96*m)} $ (its pair)
N2t s2 nb vss vss nmos_lvt l=20n nfin={ceil(144*m)} $ tail 1.44 mA at 10 uA a fin
R2p outp vdd {250/m*rfac} $ ~0.34 V swing at 1.44 mA; 250 ohm x ~50 fF of data-pair gate = 12.5 ps
R2n outn vdd {250/m*rfac}
* wire loads: stage 1 nets x wire, last-stage nets x wire x wire_out; on the nets the two stages
* share (a1p/a1n, nb) the last stage's gate fins are under wire_out too (lane review L5)
Cs1 s1 vss {(cnet + cdfin*(2*ceil(44*m)+ceil(36*m)))*wire}
Ca1p a1p vss {(cnet + cdfin*ceil(44*m))*wire + cgfin*ceil(96*m)*wire*wire_out}
Ca1n a1n vss {(cnet + cdfin*ceil(44*m))*wire + cgfin*ceil(96*m)*wire*wire_out}
Cinp inp vss {(cnet + cgfin*ceil(44*m))*wire}
Cinn inn vss {(cnet + cgfin*ceil(44*m))*wire}
Cnb nb vss {(cnet + cgfin*ceil(36*m))*wire + cgfin*ceil(144*m)*wire*wire_out}
Cs2 s2 vss {(cnet + cdfin*(2*ceil(96*m)+ceil(144*m)))*wire*wire_out}
Coutp outp vss {(cnet + cdfin*ceil(96*m))*wire*wire_out}
Coutn outn vss {(cnet + cdfin*ceil(96*m))*wire*wire_out}
.ends predrv
