* dcc_dac: signed 7-bit current DAC into the dcc's offset nodes
.subckt dcc_dac c0 c1 c2 c3 c4 c5 c6 ip in nb vdd vss

* ---- REFERENCE ----
* nb, a long stack, a PMOS mirror at ~0.1 uA a fin, the units' lvt diode
* Eight 8-fin devices in series make one long device of ~9 uA and 2.5 % sigma, where one 2-fin device
* has 10 %. With the bias cell's own mismatch on nb, Ic still spread 1.05-1.36 uA over five seeds at
* tt, which meets the range (+-10 % or more) and the LSB (0.25 % or less) there with little to spare.
Nr1a pb nb r1 vss nmos_lvt l=20n nfin=8        $ stack of eight on nb: a long device, ~9 uA, low mismatch
Nr1b r1 nb r2 vss nmos_lvt l=20n nfin=8        $ stack, as Nr1a
Nr1c r2 nb r3 vss nmos_lvt l=20n nfin=8        $ stack, as Nr1a
Nr1d r3 nb r4 vss nmos_lvt l=20n nfin=8        $ stack, as Nr1a
Nr1e r4 nb r5 vss nmos_lvt l=20n nfin=8        $ stack, as Nr1a
Nr1f r5 nb r6 vss nmos_lvt l=20n nfin=8        $ stack, as Nr1a
Nr1g r6 nb r7 vss nmos_lvt l=20n nfin=8        $ stack, as Nr1a
Nr1h r7 nb vss vss nmos_lvt l=20n nfin=8       $ stack, as Nr1a
Nrp1 pb pb vdd vdd pmos_lvt l=20n nfin=128     $ PMOS diode: 128 fins in weak inversion, ~3 % sigma
Nrp2 nbu pb vdd vdd pmos_lvt l=20n nfin=64     $ half the reference (~4.4 uA) into the units' diode, ~4 % sigma
* Ic must fall at the hot corner, because the dcc's near-weak-inversion gm falls with temperature.
* With a fixed current the duty per LSB was 0.28 % at ss (105 C) and 0.19 % at ff (0 C). The slvt
* units on an lvt diode carry about exp(dVt / (n kT/q)) its density, a ratio that falls as the
* temperature rises (seed 0: Ic 1.10 uA tt, 0.87 ss, 1.50 ff). The dcc bench's five seeds then read
* 0.164-0.200 % (tt), 0.200-0.224 % (ss) and 0.187-0.237 % (ff) a step. Below ~1 nA a fin the
* diode's ss current is leakage (its gate near 13 mV) and the ratio turns.
Nr2 nbu nbu vss vss nmos_lvt l=20n nfin=3456   $ lvt diode at ~1.3 nA a fin: the slvt units on its gate carry ~12x its density; sets Ic

* ---- UNIT CELLS ----
* slvt on nbu, 48 fins an Ic (~23 nA a fin at tt)
* The lower four bits are binary cells and c5 c4 drive three equal cells of 16 Ic, so a carry trades
* the binary cells' 15 Ic for one 16 Ic cell, 31 units of mismatch. A plain binary DAC's 31 -> 32
* carry traded a 32-unit device against five others and stepped -0.9 to +5.7 LSB over eight seeds.
* In weak inversion a fin's current varies by sigvt/(n kT/q), about 0.33 at tt, so 48 fins an Ic give
* a carry 0.33 x sqrt(31/48) = 0.27 LSB of sigma and a 16 Ic cell 0.07 LSB.
Nb0 ks0 nbu vss vss nmos_slvt l=20n nfin=48     $ bit 0: 1 Ic
Nb1 ks1 nbu vss vss nmos_slvt l=20n nfin=96     $ bit 1: 2 Ic
Nb2 ks2 nbu vss vss nmos_slvt l=20n nfin=192    $ bit 2: 4 Ic
Nb3 ks3 nbu vss vss nmos_slvt l=20n nfin=384    $ bit 3: 8 Ic
Nt1 ku1 nbu vss vss nmos_slvt l=20n nfin=768    $ thermometer cell 1: 16 Ic
Nt2 ku2 nbu vss vss nmos_slvt l=20n nfin=768    $ thermometer cell 2: 16 Ic
Nt3 ku3 nbu vss vss nmos_slvt l=20n nfin=768    $ thermometer cell 3: 16 Ic
Nx  kx nbu vss vss nmos_slvt l=20n nfin=48      $ the +1 unit of a negative code (one's to two's complement)

* ---- CASCODES ----
* slvt, one fin an Ic, gate at nb (~0.38 V): every unit's drain near 0.2 V
* They hold every unit's drain at one voltage whatever the switches do, and keep the units' drain
* capacitance (up to 20 fF a cell) off ip/in.
Ncb0 s0 nb ks0 vss nmos_slvt l=20n nfin=1      $ 1 Ic: one density in every cell, so one drain voltage for every unit
Ncb1 s1 nb ks1 vss nmos_slvt l=20n nfin=2      $ 2 Ic, as Ncb0
Ncb2 s2 nb ks2 vss nmos_slvt l=20n nfin=4      $ 4 Ic, as Ncb0
Ncb3 s3 nb ks3 vss nmos_slvt l=20n nfin=8      $ 8 Ic, as Ncb0
Nct1 u1 nb ku1 vss nmos_slvt l=20n nfin=16     $ 16 Ic, as Ncb0
Nct2 u2 nb ku2 vss nmos_slvt l=20n nfin=16     $ 16 Ic, as Ncb0
Nct3 u3 nb ku3 vss nmos_slvt l=20n nfin=16     $ 16 Ic, as Ncb0
Ncx q nb kx vss nmos_slvt l=20n nfin=1         $ 1 Ic, as Ncb0; the +1 unit always on q

* ---- CELL SWITCHES ----
* bit 1 to p, bit 0 to q, lvt at ~1 uA a fin or less (the cascode takes their drop)
Nb0p p c0 s0 vss nmos_lvt l=20n nfin=1         $ c0 = 1: to p
Nb0q q c0b s0 vss nmos_lvt l=20n nfin=1        $ c0 = 0: to q
Nb1p p c1 s1 vss nmos_lvt l=20n nfin=1         $ as Nb0p
Nb1q q c1b s1 vss nmos_lvt l=20n nfin=1        $ as Nb0q
Nb2p p c2 s2 vss nmos_lvt l=20n nfin=2         $ as Nb0p, 5 uA
Nb2q q c2b s2 vss nmos_lvt l=20n nfin=2        $ as Nb0q
Nb3p p c3 s3 vss nmos_lvt l=20n nfin=4         $ as Nb0p, 10 uA
Nb3q q c3b s3 vss nmos_lvt l=20n nfin=4        $ as Nb0q
Nt1p p t1 u1 vss nmos_lvt l=20n nfin=8         $ t1 = 1: to p, 20 uA
Nt1q q t1b u1 vss nmos_lvt l=20n nfin=8        $ t1 = 0: to q
Nt2p p c5 u2 vss nmos_lvt l=20n nfin=8         $ t2 = c5
Nt2q q c5b u2 vss nmos_lvt l=20n nfin=8        $ as Nt1q
Nt3p p t3 u3 vss nmos_lvt l=20n nfin=8         $ t3 = c5 and c4
Nt3q q t3b u3 vss nmos_lvt l=20n nfin=8        $ as Nt1q

* ---- SIGN ----
* A positive code sinks from `in` through p the cells whose bits are 1, and q is left open. A negative
* code is its one's complement plus one: q sinks from `ip` the cells whose bits are 0 and the +1 unit,
* so code -1 -> 0 moves one unit only. A cell routed to the open node is starved (static codes).
Ngp in c6b p vss nmos_lvt l=20n nfin=16        $ up to ~125 uA (ff, code 63) with the cascodes still saturated; lvt: off, it leaks well under a unit
Ngq ip c6 q vss nmos_lvt l=20n nfin=16         $ as Ngp
* The side that the sign does not select sees a copy of the sign switch and of the idle network's
* switch drains, so that ip and in carry the same load at codes -1 and 0. Without them the duty moved
* by ~1.2 LSB at -1 -> 0.
Ngpd ip c6b pd vss nmos_lvt l=20n nfin=16      $ twin of Ngp, on the other side
Ndp pd vss vss vss nmos_lvt l=20n nfin=32      $ twin of p's 32 switch fins (carries only leakage)
Ngqd in c6 qd vss nmos_lvt l=20n nfin=16       $ twin of Ngq, on the other side
Ndq qd vss vss vss nmos_lvt l=20n nfin=32      $ twin of q's 32 switch fins and the +1 cascode

* ---- CODE COMPLEMENTS ----
Ni0p c0b c0 vdd vdd pmos_lvt l=20n nfin=1      $ static code: minimum size
Ni0n c0b c0 vss vss nmos_lvt l=20n nfin=1      $ static code: minimum size
Ni1p c1b c1 vdd vdd pmos_lvt l=20n nfin=1      $ static code: minimum size
Ni1n c1b c1 vss vss nmos_lvt l=20n nfin=1      $ static code: minimum size
Ni2p c2b c2 vdd vdd pmos_lvt l=20n nfin=1      $ static code: minimum size
Ni2n c2b c2 vss vss nmos_lvt l=20n nfin=1      $ static code: minimum size
Ni3p c3b c3 vdd vdd pmos_lvt l=20n nfin=1      $ static code: minimum size
Ni3n c3b c3 vss vss nmos_lvt l=20n nfin=1      $ static code: minimum size
Ni5p c5b c5 vdd vdd pmos_lvt l=20n nfin=1      $ static code: minimum size
Ni5n c5b c5 vss vss nmos_lvt l=20n nfin=1      $ static code: minimum size
Ni6p c6b c6 vdd vdd pmos_lvt l=20n nfin=1      $ static code: minimum size
Ni6n c6b c6 vss vss nmos_lvt l=20n nfin=1      $ static code: minimum size

* ---- THERMOMETER OF C5 C4 ----
* t1 = c5 or c4, t2 = c5, t3 = c5 and c4
Nn1p1 t1a c5 vdd vdd pmos_lvt l=20n nfin=1     $ t1b = nor(c5, c4): static, minimum size
Nn1p2 t1b c4 t1a vdd pmos_lvt l=20n nfin=1     $ nor, series pmos
Nn1n1 t1b c5 vss vss nmos_lvt l=20n nfin=1     $ nor, parallel nmos
Nn1n2 t1b c4 vss vss nmos_lvt l=20n nfin=1     $ nor, parallel nmos
Ne1p t1 t1b vdd vdd pmos_lvt l=20n nfin=1      $ t1 = not t1b
Ne1n t1 t1b vss vss nmos_lvt l=20n nfin=1      $ t1 = not t1b
Nn3p1 t3b c5 vdd vdd pmos_lvt l=20n nfin=1     $ t3b = nand(c5, c4): static, minimum size
Nn3p2 t3b c4 vdd vdd pmos_lvt l=20n nfin=1     $ nand, parallel pmos
Nn3n1 t3b c5 t3a vss nmos_lvt l=20n nfin=1     $ nand, series nmos
Nn3n2 t3a c4 vss vss nmos_lvt l=20n nfin=1     $ nand, series nmos
Ne3p t3 t3b vdd vdd pmos_lvt l=20n nfin=1      $ t3 = not t3b
Ne3n t3 t3b vss vss nmos_lvt l=20n nfin=1      $ t3 = not t3b

* ---- WIRE LOADS ----
Cw_nb  nb vss {cgfin*128*wire}
Cw_r1  r1 vss {(cnet + cdfin*16)*wire}
Cw_r2  r2 vss {(cnet + cdfin*16)*wire}
Cw_r3  r3 vss {(cnet + cdfin*16)*wire}
Cw_r4  r4 vss {(cnet + cdfin*16)*wire}
Cw_r5  r5 vss {(cnet + cdfin*16)*wire}
Cw_r6  r6 vss {(cnet + cdfin*16)*wire}
Cw_r7  r7 vss {(cnet + cdfin*16)*wire}
Cw_pb  pb vss {(cnet + cdfin*136 + cgfin*192)*wire}
Cw_nbu nbu vss {(cnet + cdfin*3520 + cgfin*(3456 + 3072))*wire}
Cw_ks0 ks0 vss {(cnet + cdfin*49)*wire}
Cw_ks1 ks1 vss {(cnet + cdfin*98)*wire}
Cw_ks2 ks2 vss {(cnet + cdfin*196)*wire}
Cw_ks3 ks3 vss {(cnet + cdfin*392)*wire}
Cw_ku1 ku1 vss {(cnet + cdfin*784)*wire}
Cw_ku2 ku2 vss {(cnet + cdfin*784)*wire}
Cw_ku3 ku3 vss {(cnet + cdfin*784)*wire}
Cw_kx  kx vss {(cnet + cdfin*49)*wire}
Cw_s0  s0 vss {(cnet + cdfin*3)*wire}
Cw_s1  s1 vss {(cnet + cdfin*4)*wire}
Cw_s2  s2 vss {(cnet + cdfin*8)*wire}
Cw_s3  s3 vss {(cnet + cdfin*16)*wire}
Cw_u1  u1 vss {(cnet + cdfin*32)*wire}
Cw_u2  u2 vss {(cnet + cdfin*32)*wire}
Cw_u3  u3 vss {(cnet + cdfin*32)*wire}
Cw_p   p vss {(cnet + cdfin*48)*wire}
Cw_q   q vss {(cnet + cdfin*49)*wire}
Cw_pd  pd vss {(cnet + cdfin*48)*wire}
Cw_qd  qd vss {(cnet + cdfin*48)*wire}
Cw_ip  ip vss {cdfin*32*wire}
Cw_in  in vss {cdfin*32*wire}
Cw_c0  c0 vss {(cnet + cgfin*3)*wire}
Cw_c1  c1 vss {(cnet + cgfin*3)*wire}
Cw_c2  c2 vss {(cnet + cgfin*4)*wire}
Cw_c3  c3 vss {(cnet + cgfin*6)*wire}
Cw_c4  c4 vss {(cnet + cgfin*4)*wire}
Cw_c5  c5 vss {(cnet + cgfin*14)*wire}
Cw_c6  c6 vss {(cnet + cgfin*34)*wire}
Cw_c0b c0b vss {(cnet + cdfin*2 + cgfin*1)*wire}
Cw_c1b c1b vss {(cnet + cdfin*2 + cgfin*1)*wire}
Cw_c2b c2b vss {(cnet + cdfin*2 + cgfin*2)*wire}
Cw_c3b c3b vss {(cnet + cdfin*2 + cgfin*4)*wire}
Cw_c5b c5b vss {(cnet + cdfin*2 + cgfin*8)*wire}
Cw_c6b c6b vss {(cnet + cdfin*2 + cgfin*32)*wire}
Cw_t1a t1a vss {(cnet + cdfin*2)*wire}
Cw_t1b t1b vss {(cnet + cdfin*3 + cgfin*10)*wire}
Cw_t1  t1 vss {(cnet + cdfin*2 + cgfin*8)*wire}
Cw_t3a t3a vss {(cnet + cdfin*2)*wire}
Cw_t3b t3b vss {(cnet + cdfin*3 + cgfin*10)*wire}
Cw_t3  t3 vss {(cnet + cdfin*2 + cgfin*8)*wire}
.ends dcc_dac
