* ctle: two-stage CML equalizer for the receiver's samplers
.subckt ctle inp inn outp outn c0 c1 c2 r0 r1 nb vdd vss params: unit=30f

* ---- STAGE 1 ----
* Both stages' tails sit on nb_pd, not nb_ck, because the clock buffers' ripple on nb_ck would reach
* the data path. nb_pd's replica holds its tail at 0.27 V of drain at tt, near both tails here
* (nb_ck's at 0.20 V).
N1p a1n inp s1p vss nmos_lvt l=20n nfin=200   $ 3.8 uA a fin, gm/Id 16 at tt; lvt: its sources sit 60 mV below slvt's, out of triode with the gates at vdd - 0.11 V
N1n a1p inn s1n vss nmos_lvt l=20n nfin=200
N1tp s1p nb vss vss nmos_lvt l=20n nfin=88    $ 0.75 mA at nb_pd's 8.5 uA a fin
N1tn s1n nb vss vss nmos_lvt l=20n nfin=88
R1p a1p vdd {267*rfac}                        $ 0.2 V drop; more puts the input pair in triode, its gates at vdd - 0.11 V
R1n a1n vdd {267*rfac}

* ---- DEGENERATION RESISTOR ----
* Each r branch is in parallel with Rs and switched in while its bit is low, so r = 3 leaves the
* largest resistance.
Rs s1p s1n {740*rfac}                         $ r = 3: the top code's DC gain 1.9 dB at ss and 0.8 at ss_rc, peaking 8.5 and 7.0 dB there
Rap s1p xap {1140*rfac}                       $ r0 low: 2.39 k with its switch, 565 ohm in all
Nsa xap r0b xan vss nmos_slvt l=20n nfin=60   $ 113 ohm at tt, 150 at ss, with 0.4 V of gate drive
Ran xan s1n {1140*rfac}
Rbp s1p xbp {460*rfac}                        $ r1 low: 0.98 k with its switch, 421 ohm in all, 354 with r0 low too
Nsb xbp r1b xbn vss nmos_slvt l=20n nfin=120  $ 57 ohm at tt, 75 at ss
Rbn xbn s1n {460*rfac}
Ni0 r0b r0 vss vss nmos_lvt l=20n nfin=2      $ static code: least fins
Npi0 r0b r0 vdd vdd pmos_lvt l=20n nfin=2
Ni1 r1b r1 vss vss nmos_lvt l=20n nfin=2
Npi1 r1b r1 vdd vdd pmos_lvt l=20n nfin=2

* ---- DEGENERATION CAPACITOR BANK ----
* Each side's capacitors switch to vss, so that the switches get the full supply as gate drive.
* Between the sources they would get only vdd - 0.3 V.
* each switch 60 fins a unit: 82 ohm against 30 fF, 2.5 ps, far above 12.5 GHz
Cc0p s1p xc0p {unit*cfac}                     $ all on: 7 units, 210 fF a side, zero near 2 GHz at r = 3
Nc0p xc0p c0 vss vss nmos_slvt l=20n nfin=60
Cc0n s1n xc0n {unit*cfac}
Nc0n xc0n c0 vss vss nmos_slvt l=20n nfin=60
Cc1p s1p xc1p {2*unit*cfac}
Nc1p xc1p c1 vss vss nmos_slvt l=20n nfin=120
Cc1n s1n xc1n {2*unit*cfac}
Nc1n xc1n c1 vss vss nmos_slvt l=20n nfin=120
Cc2p s1p xc2p {4*unit*cfac}
Nc2p xc2p c2 vss vss nmos_slvt l=20n nfin=240
Cc2n s1n xc2n {4*unit*cfac}
Nc2n xc2n c2 vss vss nmos_slvt l=20n nfin=240

* ---- STAGE 2 ----
N2p outn a1p s2p vss nmos_slvt l=20n nfin=150  $ 3.1 uA a fin, gm/Id 17 at tt; fewer fins lost 0.7 dB of DC gain at ss_rc
N2n outp a1n s2n vss nmos_slvt l=20n nfin=150
N2tp s2p nb vss vss nmos_lvt l=20n nfin=56    $ 0.47 mA at nb_pd's density
N2tn s2n nb vss vss nmos_lvt l=20n nfin=56
Rd s2p s2n {80*rfac}                          $ flat: 0.3 Vppd in compresses 8 % at the top code at tt, 14 % without
R2p outp vdd {400*rfac}                       $ 0.19 V drop at balance, 0.38 V single-ended when switched
R2n outn vdd {400*rfac}

* ---- WIRE LOADS ----
Cwip inp vss {cgfin*200*wire}
Cwin inn vss {cgfin*200*wire}
Cwsp s1p vss {(cnet + cdfin*288)*wire}
Cwsn s1n vss {(cnet + cdfin*288)*wire}
Cwap a1p vss {(cnet + cdfin*200 + cgfin*150)*wire}
Cwan a1n vss {(cnet + cdfin*200 + cgfin*150)*wire}
Cwxap xap vss {(cnet + cdfin*60)*wire}
Cwxan xan vss {(cnet + cdfin*60)*wire}
Cwxbp xbp vss {(cnet + cdfin*120)*wire}
Cwxbn xbn vss {(cnet + cdfin*120)*wire}
Cwr0 r0 vss {(cnet + cgfin*4)*wire}
Cwr1 r1 vss {(cnet + cgfin*4)*wire}
Cwr0b r0b vss {(cnet + cdfin*4 + cgfin*60)*wire}
Cwr1b r1b vss {(cnet + cdfin*4 + cgfin*120)*wire}
Cwc0 c0 vss {(cnet + cgfin*120)*wire}
Cwc1 c1 vss {(cnet + cgfin*240)*wire}
Cwc2 c2 vss {(cnet + cgfin*480)*wire}
Cwx0p xc0p vss {(cnet + cdfin*60)*wire}
Cwx0n xc0n vss {(cnet + cdfin*60)*wire}
Cwx1p xc1p vss {(cnet + cdfin*120)*wire}
Cwx1n xc1n vss {(cnet + cdfin*120)*wire}
Cwx2p xc2p vss {(cnet + cdfin*240)*wire}
Cwx2n xc2n vss {(cnet + cdfin*240)*wire}
Cws2p s2p vss {(cnet + cdfin*206)*wire}
Cws2n s2n vss {(cnet + cdfin*206)*wire}
Cwop outp vss {(cnet + cdfin*150)*wire}
Cwon outn vss {(cnet + cdfin*150)*wire}
Cwnb nb vss {(cnet + cgfin*288)*wire}
.ends ctle
