* bias: constant-swing bias for the CML tails, and a mirror of iref for the output stage's DACs
.subckt bias iref nb_ck nb_rt nb_pd nb_dac nb_dcc vdd vss

* ---- REFERENCE MIRROR ----
* nb_dac and nb_dcc stay on the iref mirror at 10 uA a fin, not on a replica loop, so that the pad
* swing follows the termination as the far end sees it.
N0   iref iref vss vss nmos_lvt l=20n nfin=10     $ 100 uA from the bench at 10 uA a fin
N1   pref iref vss vss nmos_lvt l=20n nfin=5      $ 50 uA into the PMOS diode
NP1  pref pref vdd vdd pmos_lvt l=20n nfin=5      $ 10 uA a fin, 0.3 V of drain room left
NP5  ddac pref vdd vdd pmos_lvt l=20n nfin=5      $ 50 uA into the DAC branch
NP6  ddcc pref vdd vdd pmos_lvt l=20n nfin=5      $ 50 uA into the spare branch
N5   ddac ddac vss vss nmos_lvt l=20n nfin=5      $ 10 uA a fin, as before
N6   ddcc ddcc vss vss nmos_lvt l=20n nfin=5      $ as N5
R5   ddac nb_dac {1k*rfac}
R6   ddcc nb_dcc {1k*rfac}
C5   nb_dac vss {200f*cfac}
C6   nb_dcc vss {200f*cfac}

* ---- SWING LADDER ----
* taps at vdd x (1 - half the swing / 0.7): ck 0.409 V, rt 0.380 V, pd 0.308 V at tt, the static
* drops the stacks had on the 10 uA a fin mirror, so the currents at tt stay where they were
RL1  vdd tpd {15.4k*rfac}                         $ half the last stage's drop: 0.154 / 0.7 of 70 k
RL2  tpd trt {3.6k*rfac}                          $ to 0.190 / 0.7
RL3  trt tck {1.45k*rfac}                         $ to 0.2045 / 0.7
RL4  tck vss {49.55k*rfac}                        $ 70 k in all: 10 uA at tt

* ---- AMPLIFIERS ----
* Two stages a loop, because one stage at 20 nm gives a gain of only about 5 and the offset it needs
* to move nb across the corners put the swings 15 to 50 mV off. The ladder tap sits on the mirror
* side of the NMOS pair and the replica tap on its output side, so a replica with too little drop
* pulls the first stage down and nb up through the PMOS common source.
Nck1 ack  tck ack_s vss nmos_slvt l=20n nfin=4    $ 5 uA a fin: source near 0.2 V with the inputs near vdd - 0.2 V
Nck2 gck  rck ack_s vss nmos_slvt l=20n nfin=4    $ as Nck1
Nck3 ack  ack vdd vdd pmos_slvt l=20n nfin=8      $ slvt at 2.5 uA a fin: 0.25 V of gate drive leaves the pair 0.2 V
Nck4 gck  ack vdd vdd pmos_slvt l=20n nfin=8      $ as Nck3
Nck5 ack_s iref vss vss nmos_lvt l=20n nfin=4     $ 40 uA from iref
Nck6 ock  gck vdd vdd pmos_slvt l=20n nfin=24     $ 60 uA at the mirror's density: no systematic offset
Nck7 ock  iref vss vss nmos_lvt l=20n nfin=6      $ 60 uA sink
Cck  ock  gck {200f*cfac}                         $ Miller capacitor: the first stage sets the loop's dominant pole
Nrt1 art  trt art_s vss nmos_slvt l=20n nfin=4    $ as the ck loop
Nrt2 grt  rrt art_s vss nmos_slvt l=20n nfin=4
Nrt3 art  art vdd vdd pmos_slvt l=20n nfin=8
Nrt4 grt  art vdd vdd pmos_slvt l=20n nfin=8
Nrt5 art_s iref vss vss nmos_lvt l=20n nfin=4
Nrt6 ort  grt vdd vdd pmos_slvt l=20n nfin=24
Nrt7 ort  iref vss vss nmos_lvt l=20n nfin=6
Crt  ort  grt {200f*cfac}
Npd1 apd  tpd apd_s vss nmos_slvt l=20n nfin=4    $ as the ck loop
Npd2 gpd  rpd apd_s vss nmos_slvt l=20n nfin=4
Npd3 apd  apd vdd vdd pmos_slvt l=20n nfin=8
Npd4 gpd  apd vdd vdd pmos_slvt l=20n nfin=8
Npd5 apd_s iref vss vss nmos_lvt l=20n nfin=4
Npd6 opd  gpd vdd vdd pmos_slvt l=20n nfin=24
Npd7 opd  iref vss vss nmos_lvt l=20n nfin=6
Cpd  opd  gpd {200f*cfac}

* ---- REPLICAS ----
* Each replica is a scaled copy of one stack with a load of the same kind and rfac and its switches
* fully on. Its drop is sensed at the middle of the split load, so that the amplifier's inputs sit
* near vdd - 0.2 V, where an NMOS pair still has room at 0.665 V.
* ck_buf at m = 1/8: 7.2 k split at its middle, 5-fin lvt switch, 7-fin tail (62 uA at tt)
RRck1 vdd rck {3.6k*rfac}
RRck2 rck xck {3.6k*rfac}
NRck1 xck vdd sck vss nmos_lvt l=20n nfin=5       $ switch fully on, as the buffer's steered side
NRck2 sck ock vss vss nmos_lvt l=20n nfin=7       $ tail at the buffer's density
* cml_latch at 1/3: 4.35 k, 8-fin slvt data switch, 13-fin rvt clock switch, 11-fin tail (90 uA)
RRrt1 vdd rrt {2.175k*rfac}
RRrt2 rrt xrt {2.175k*rfac}
NRrt1 xrt vdd srt vss nmos_slvt l=20n nfin=8      $ data switch fully on
NRrt2 srt vdd trt_t vss nmos_rvt l=20n nfin=13    $ clock switch fully on
NRrt3 trt_t ort vss vss nmos_lvt l=20n nfin=11    $ tail at the latch's density
* predrv last stage at m = 1/16: 4 k, 6-fin slvt switch, 9-fin tail (90 uA)
RRpd1 vdd rpd {2k*rfac}
RRpd2 rpd xpd {2k*rfac}
NRpd1 xpd vdd spd vss nmos_slvt l=20n nfin=6      $ switch fully on
NRpd2 spd opd vss vss nmos_lvt l=20n nfin=9       $ tail at the last stage's density

* ---- GATE FILTERS ----
* The replica sits on the amplifier's output inside the loop, and each nb line is filtered outside it.
R2   ock nb_ck {1k*rfac}
R3   ort nb_rt {1k*rfac}
R4   opd nb_pd {1k*rfac}
C2   nb_ck vss {100f*cfac}
C3   nb_rt vss {100f*cfac}
C4   nb_pd vss {100f*cfac}

* ---- WIRE LOADS ----
Cw0  iref vss {(cnet + cdfin*10 + cgfin*45)*wire}
Cw1  pref vss {(cnet + cdfin*10 + cgfin*15)*wire}
Cw5  ddac vss {(cnet + cdfin*10 + cgfin*5)*wire}
Cw6  ddcc vss {(cnet + cdfin*10 + cgfin*5)*wire}
Cwck ock vss {(cnet + cdfin*30 + cgfin*7)*wire}
Cwrt ort vss {(cnet + cdfin*30 + cgfin*11)*wire}
Cwpd opd vss {(cnet + cdfin*30 + cgfin*9)*wire}
Cwa1 ack vss {(cnet + cdfin*12 + cgfin*16)*wire}
Cwa2 art vss {(cnet + cdfin*12 + cgfin*16)*wire}
Cwa3 apd vss {(cnet + cdfin*12 + cgfin*16)*wire}
Cwg1 gck vss {(cnet + cdfin*12 + cgfin*24)*wire}
Cwg2 grt vss {(cnet + cdfin*12 + cgfin*24)*wire}
Cwg3 gpd vss {(cnet + cdfin*12 + cgfin*24)*wire}
Cws1 ack_s vss {(cnet + cdfin*12)*wire}
Cws2 art_s vss {(cnet + cdfin*12)*wire}
Cws3 apd_s vss {(cnet + cdfin*12)*wire}
Cwr1 rck vss {(cnet + cgfin*4)*wire}
Cwr2 rrt vss {(cnet + cgfin*4)*wire}
Cwr3 rpd vss {(cnet + cgfin*4)*wire}
Cwx1 xck vss {(cnet + cdfin*5)*wire}
Cwx2 xrt vss {(cnet + cdfin*8)*wire}
Cwx3 xpd vss {(cnet + cdfin*6)*wire}
Cwl1 tck vss {(cnet + cgfin*4)*wire}
Cwl2 trt vss {(cnet + cgfin*4)*wire}
Cwl3 tpd vss {(cnet + cgfin*4)*wire}
.ends bias
