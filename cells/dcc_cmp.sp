* dcc_cmp: the duty loop's sense, a low-pass of ck12 on each side and a static comparator
.subckt dcc_cmp inp inn up nb vdd vss

* ---- LOW-PASS FILTERS ----
* two poles a side, no DC current from the select net
R1p inp m1p {10k*rfac}          $ 10 k: loads the 75 ohm select net by 1/130 of its conductance at 12.5 GHz
R1n inn m1n {10k*rfac}          $ same as R1p
C1p m1p vss {50f*cfac}          $ first pole 0.5 ns: 1/39 of the fundamental left
C1n m1n vss {50f*cfac}          $ same as C1p
R2p m1p fp {10k*rfac}           $ second pole, same impedance level
R2n m1n fn {10k*rfac}           $ same as R2p
C2p fp vss {50f*cfac}           $ second pole ~0.55 ns with the pair's gate load
C2n fn vss {50f*cfac}           $ same as C2p
* Both poles leave about 1/1500 of the fundamental, a few tenths of a mV (under 0.1 % of duty). The
* dcc bench read 0.84-1.02 mV pk-pk on fp - fn and a tau of 1.43 ns (ff) to 2.14 ns (ss) to 63 % of a
* 45 -> 55 % duty step.

* ---- STAGE 1 ----
* An offset Vos reads as a duty offset of Vos / 2A for a swing of +-A, so 1 % of duty is 6 mV at ss
* (A about 0.3 V). The first two stages have resistor loads, which leave no mirror device to
* mismatch, and this pair's 11 mV x sqrt(2/96) = 1.6 mV is 0.27 % of duty. The dcc bench read
* offsets of -0.49 to +0.21 % of duty over five seeds at tt, ss and ff.
Ra1p vdd a1p {20k*rfac}         $ 10 uA x 20 k = 0.2 V: output common mode ~0.5 V, gain ~6 at gm 0.3 mS
Ra1n vdd a1n {20k*rfac}         $ same as Ra1p
N1a a1n fp t1 vss nmos_lvt l=20n nfin=96       $ 96 fins: sigma 1.6 mV a pair; 0.1 uA a fin, weak inversion: highest gm/Id
N1b a1p fn t1 vss nmos_lvt l=20n nfin=96       $ same as N1a
N1t t1 nb vss vss nmos_lvt l=20n nfin=2        $ 20 uA tail: nb's 10 uA a fin

* ---- STAGE 2 ----
* resistor-loaded, more gain before the mirror
Ra2p vdd a2p {20k*rfac}         $ as stage 1: 0.2 V drop, output common mode ~0.5 V
Ra2n vdd a2n {20k*rfac}         $ same as Ra2p
N2a a2n a1p t2 vss nmos_lvt l=20n nfin=32      $ 32 fins: sigma 2.8 mV, 0.45 mV at the input after stage 1's gain
N2b a2p a1n t2 vss nmos_lvt l=20n nfin=32      $ same as N2a
N2t t2 nb vss vss nmos_lvt l=20n nfin=2        $ 20 uA tail

* ---- STAGE 3 ----
* mirror-loaded pair to a single-ended output
N3a x a2p t3 vss nmos_lvt l=20n nfin=8         $ 8 fins: its offset is divided by ~40 of gain in front
N3b o3 a2n t3 vss nmos_lvt l=20n nfin=8        $ same as N3a
N3pa x x vdd vdd pmos_lvt l=20n nfin=4         $ mirror diode: 5 uA on 4 fins, near strong inversion
N3pb o3 x vdd vdd pmos_lvt l=20n nfin=4        $ mirror output, as N3pa
N3t t3 nb vss vss nmos_lvt l=20n nfin=1        $ 10 uA tail

* ---- CMOS OUTPUT ----
Ni1p o4 o3 vdd vdd pmos_lvt l=20n nfin=1       $ minimum size: DC decision, a light load on o3
Ni1n o4 o3 vss vss nmos_lvt l=20n nfin=1       $ minimum size
Ni2p up o4 vdd vdd pmos_lvt l=20n nfin=2       $ drives the synchroniser's input and its wire
Ni2n up o4 vss vss nmos_lvt l=20n nfin=2       $ same as Ni2p

* ---- WIRE LOADS ----
Cw_inp inp vss {cnet*wire}
Cw_inn inn vss {cnet*wire}
Cw_m1p m1p vss {cnet*wire}
Cw_m1n m1n vss {cnet*wire}
Cw_fp  fp vss {(cnet + cgfin*96)*wire}
Cw_fn  fn vss {(cnet + cgfin*96)*wire}
Cw_t1  t1 vss {(cnet + cdfin*194)*wire}
Cw_a1p a1p vss {(cnet + cdfin*96 + cgfin*32)*wire}
Cw_a1n a1n vss {(cnet + cdfin*96 + cgfin*32)*wire}
Cw_t2  t2 vss {(cnet + cdfin*66)*wire}
Cw_a2p a2p vss {(cnet + cdfin*32 + cgfin*8)*wire}
Cw_a2n a2n vss {(cnet + cdfin*32 + cgfin*8)*wire}
Cw_t3  t3 vss {(cnet + cdfin*17)*wire}
Cw_x   x vss {(cnet + cdfin*12 + cgfin*8)*wire}
Cw_o3  o3 vss {(cnet + cdfin*12 + cgfin*2)*wire}
Cw_o4  o4 vss {(cnet + cdfin*2 + cgfin*4)*wire}
Cw_up  up vss {(cnet + cdfin*4)*wire}
Cw_nb  nb vss {cgfin*5*wire}
.ends dcc_cmp
