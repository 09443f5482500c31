* predrv: tapered two-stage CML predriver for one data stream into its tx_slice data pair.
* In: CML from a cml_latch (high = vdd, >= 0.3 V single-ended swing). Out: CML, high = vdd, low
* 0.36 / 0.32 / 0.43 V at tt / ss / ff (the development bench's operating point at main 45, with
* i1 = i2 = 1; i1 and i2 keep each stage's I x R), which cuts the off data device off with its
* source near 0.25 V. Tails from nb (nmos_lvt, 10 uA a fin).
* m scales the whole chain (currents, fins, load conductance): pre m = 0.4 and post m = 0.65 drive
* data pairs of 0.18 and 0.36 of main's. i1 and i2 raise one stage's current and load conductance
* at the same swing: the main predrivers (m = 1, i1 = 3, i2 = 1.47) drive 572 data-pair fins and
* crossed 6-7 ps after the pre and post streams with i1 = i2 = 1 (timing bench, ss): i2 brings the
* last stage's RC near the post predriver's, i1 speeds stage 1 without more load on the latch.
* Stage 1 sizes for i1 = i2 = 1 are a quarter of stage 2 (taper 4), so the latch sees a small load.
.subckt predrv inp inn outp outn nb vdd vss params: m=1 i1=1 i2=1
* stage 1: 0.36 mA x i1 at m = 1; its pair stays at 44 fins a unit of m (the latch's load)
N1p a1n inp s1 vss nmos_slvt l=20n nfin={ceil(44*m)} $ ~8 uA a fin at ss (i1 = 1, 24 at i1 = 3): the latch's 0.3 V still cuts the off side off
N1n a1p inn s1 vss nmos_slvt l=20n nfin={ceil(44*m)} $ (its pair)
N1t s1 nb vss vss nmos_lvt l=20n nfin={ceil(36*m*i1)} $ tail 0.36 mA x i1 at 10 uA a fin
R1p a1p vdd {1250/(m*i1)*rfac} $ 0.45 V swing at 0.36 mA x i1: cuts stage 2's off side off at ss
R1n a1n vdd {1250/(m*i1)*rfac}
* stage 2 (last): 1.44 mA x i2 at m = 1, sized for the edge rate into the data pair
N2p outn a1p s2 vss nmos_slvt l=20n nfin={ceil(96*m*i2)} $ 15 uA a fin: keeps its source high, the off side off
N2n outp a1n s2 vss nmos_slvt l=20n nfin={ceil(96*m*i2)} $ (its pair)
N2t s2 nb vss vss nmos_lvt l=20n nfin={ceil(144*m*i2)} $ tail 1.44 mA x i2 at 10 uA a fin
R2p outp vdd {250/(m*i2)*rfac} $ ~0.34 V swing at 1.44 mA x i2; main: 170 ohm x ~57 fF (data-pair gates at wire_out = 2, own drains) = 10 ps
R2n outn vdd {250/(m*i2)*rfac}
* wire loads: stage 1 nets x wire, last-stage nets x wire x wire_out; on the nets the two stages
* share (a1p/a1n, nb) the last stage's gate fins are under wire_out too (lane review L5)
Cs1 s1 vss {(cnet + cdfin*(2*ceil(44*m)+ceil(36*m*i1)))*wire}
Ca1p a1p vss {(cnet + cdfin*ceil(44*m))*wire + cgfin*ceil(96*m*i2)*wire*wire_out}
Ca1n a1n vss {(cnet + cdfin*ceil(44*m))*wire + cgfin*ceil(96*m*i2)*wire*wire_out}
Cinp inp vss {(cnet + cgfin*ceil(44*m))*wire}
Cinn inn vss {(cnet + cgfin*ceil(44*m))*wire}
Cnb nb vss {(cnet + cgfin*ceil(36*m*i1))*wire + cgfin*ceil(144*m*i2)*wire*wire_out}
Cs2 s2 vss {(cnet + cdfin*(2*ceil(96*m*i2)+ceil(144*m*i2)))*wire*wire_out}
Coutp outp vss {(cnet + cdfin*ceil(96*m*i2))*wire*wire_out}
Coutn outn vss {(cnet + cdfin*ceil(96*m*i2))*wire*wire_out}
.ends predrv
