* dcc_dac: signed 7-bit current DAC into the dcc's offset nodes
.subckt dcc_dac c0 c1 c2 c3 c4 c5 c6 ip in nb vdd vss

* ---- REFERENCE ----
* nb, a long slvt stack, a long PMOS mirror, the units' diode of lvt and rvt fins
* The duty per code is Ic over the dcc's stage-1 gm. At one process that gm falls about 12 % from 25
* to 105 C and rises 3 % from 25 to 0 C (the pair near weak inversion, its tail fixed by nb), so Ic
* follows it over temperature as well as over the corners: a reference that stays put, a mirror whose
* ratio stays put, and a diode whose share of the units' current falls as the die heats. Slvt units
* on one lvt diode (1.5-3 nA a fin, its gate at 30-115 mV) held the duty per code only across the
* corners: a code held from 25 C read 1.58 % off at 105 C and 1.40 % at 0 C at ss (dcc bench --held).
* Eight 8-fin devices in series make one long device of ~2.5 % sigma, where one 2-fin device has 10 %.
Nr1a pb nb r1 vss nmos_slvt l=20n nfin=8       $ stack of eight on nb: a long device, ~14 uA; slvt: within 3 % from 0 to 105 C at tt, ss, ff (lvt: +5 % from 25 to 105 C)
Nr1b r1 nb r2 vss nmos_slvt l=20n nfin=8       $ stack, as Nr1a
Nr1c r2 nb r3 vss nmos_slvt l=20n nfin=8       $ stack, as Nr1a
Nr1d r3 nb r4 vss nmos_slvt l=20n nfin=8       $ stack, as Nr1a
Nr1e r4 nb r5 vss nmos_slvt l=20n nfin=8       $ stack, as Nr1a
Nr1f r5 nb r6 vss nmos_slvt l=20n nfin=8       $ stack, as Nr1a
Nr1g r6 nb r7 vss nmos_slvt l=20n nfin=8       $ stack, as Nr1a
Nr1h r7 nb vss vss nmos_slvt l=20n nfin=8      $ stack, as Nr1a
* Four PMOS devices in series a branch: one 20 nm device passed 6 % more into the diode at 105 C than
* at 25 C, as the diode's gate fell and its drain voltage rose; four in series, within 2 %.
Nrp1a pa1 pb vdd vdd pmos_lvt l=20n nfin=128   $ PMOS diode, four in series: ~0.1 uA a fin, ~3 % sigma
Nrp1b pa2 pb pa1 vdd pmos_lvt l=20n nfin=128   $ as Nrp1a
Nrp1c pa3 pb pa2 vdd pmos_lvt l=20n nfin=128   $ as Nrp1a
Nrp1d pb pb pa3 vdd pmos_lvt l=20n nfin=128    $ as Nrp1a
Nrp2a pc1 pb vdd vdd pmos_lvt l=20n nfin=64    $ half the reference (~7-11 uA) into the units' diode, ~4 % sigma
Nrp2b pc2 pb pc1 vdd pmos_lvt l=20n nfin=64    $ as Nrp2a
Nrp2c pc3 pb pc2 vdd pmos_lvt l=20n nfin=64    $ as Nrp2a
Nrp2d nbu pb pc3 vdd pmos_lvt l=20n nfin=64    $ as Nrp2a
Nrp3a pd1 pb vdd vdd pmos_lvt l=20n nfin=16    $ an eighth of the reference into the cascode bias
Nrp3b pd2 pb pd1 vdd pmos_lvt l=20n nfin=16    $ as Nrp3a
Nrp3c pd3 pb pd2 vdd pmos_lvt l=20n nfin=16    $ as Nrp3a
Nrp3d ncg pb pd3 vdd pmos_lvt l=20n nfin=16    $ as Nrp3a
* The diode has the units' own lvt fins and rvt fins beside them. An rvt fin carries a small part of
* an lvt fin's current at the same gate, a part that grows as the die heats (exp(-dVt / (n kT/q))),
* so the units' share of the diode's current falls with temperature. More rvt turns the duty per
* code down at 105 C and up at 0 C; 1040 rvt to 240 lvt read the held code within 0.83 % at 105 C
* and 0.64 % at 0 C at ss, seeds 0-9 (dcc bench --held).
Nr2l nbu nbu vss vss nmos_lvt l=20n nfin=240   $ the units' flavour: 240 fins against the units' 48 an Ic
Nr2r nbu nbu vss vss nmos_rvt l=20n nfin=1040  $ rvt beside it: its share of the current sets the temperature law
* The unit cascodes hold every unit's drain at the diode's own voltage, so that units and diode see
* one drain voltage at every temperature: with the drains at 0.2 V and lvt units on an lvt diode at
* 0.11-0.18 V, the ratio rose 7 % from 25 to 105 C on drain voltage alone.
Ncd ncg ncg kd vss nmos_slvt l=20n nfin=2      $ cascode bias diode, at the unit cascodes' density (~1 uA a fin)
Nd2l kd kd vss vss nmos_lvt l=20n nfin=60      $ a quarter of Nr2l at a quarter of the current: kd at nbu
Nd2r kd kd vss vss nmos_rvt l=20n nfin=260     $ a quarter of Nr2r, as Nd2l

* ---- UNIT CELLS ----
* lvt on nbu (90-190 mV), 48 fins an Ic (~27 nA a fin at tt)
* The lower four bits are binary cells and c5 c4 drive three equal cells of 16 Ic, so a carry trades
* the binary cells' 15 Ic for one 16 Ic cell, 31 units of mismatch. A plain binary DAC's 31 -> 32
* carry traded a 32-unit device against five others and stepped -0.9 to +5.7 LSB over eight seeds.
* In weak inversion a fin's current varies by sigvt/(n kT/q), about 0.33 at tt, so 48 fins an Ic give
* a carry 0.33 x sqrt(31/48) = 0.27 LSB of sigma and a 16 Ic cell 0.07 LSB.
Nb0 ks0 nbu vss vss nmos_lvt l=20n nfin=48     $ bit 0: 1 Ic
Nb1 ks1 nbu vss vss nmos_lvt l=20n nfin=96     $ bit 1: 2 Ic
Nb2 ks2 nbu vss vss nmos_lvt l=20n nfin=192    $ bit 2: 4 Ic
Nb3 ks3 nbu vss vss nmos_lvt l=20n nfin=384    $ bit 3: 8 Ic
Nt1 ku1 nbu vss vss nmos_lvt l=20n nfin=768    $ thermometer cell 1: 16 Ic
Nt2 ku2 nbu vss vss nmos_lvt l=20n nfin=768    $ thermometer cell 2: 16 Ic
Nt3 ku3 nbu vss vss nmos_lvt l=20n nfin=768    $ thermometer cell 3: 16 Ic
Nx  kx nbu vss vss nmos_lvt l=20n nfin=48      $ the +1 unit of a negative code (one's to two's complement)

* ---- CASCODES ----
* slvt, one fin an Ic, gate at ncg (0.25-0.41 V): every unit's drain at nbu, with the diode's
* They hold every unit's drain at one voltage whatever the switches do, and keep the units' drain
* capacitance (up to 20 fF a cell) off ip/in.
Ncb0 s0 ncg ks0 vss nmos_slvt l=20n nfin=1      $ 1 Ic: one density in every cell, so one drain voltage for every unit
Ncb1 s1 ncg ks1 vss nmos_slvt l=20n nfin=2      $ 2 Ic, as Ncb0
Ncb2 s2 ncg ks2 vss nmos_slvt l=20n nfin=4      $ 4 Ic, as Ncb0
Ncb3 s3 ncg ks3 vss nmos_slvt l=20n nfin=8      $ 8 Ic, as Ncb0
Nct1 u1 ncg ku1 vss nmos_slvt l=20n nfin=16     $ 16 Ic, as Ncb0
Nct2 u2 ncg ku2 vss nmos_slvt l=20n nfin=16     $ 16 Ic, as Ncb0
Nct3 u3 ncg ku3 vss nmos_slvt l=20n nfin=16     $ 16 Ic, as Ncb0
Ncx q ncg kx vss nmos_slvt l=20n nfin=1         $ 1 Ic, as Ncb0; the +1 unit always on q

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
Ngp in c6b p vss nmos_lvt l=20n nfin=16        $ up to ~105 uA (ff, 0 C, code 63) with the cascodes still saturated; lvt: off, it leaks well under a unit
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
Cw_nb  nb vss {cgfin*64*wire}
Cw_r1  r1 vss {(cnet + cdfin*16)*wire}
Cw_r2  r2 vss {(cnet + cdfin*16)*wire}
Cw_r3  r3 vss {(cnet + cdfin*16)*wire}
Cw_r4  r4 vss {(cnet + cdfin*16)*wire}
Cw_r5  r5 vss {(cnet + cdfin*16)*wire}
Cw_r6  r6 vss {(cnet + cdfin*16)*wire}
Cw_r7  r7 vss {(cnet + cdfin*16)*wire}
Cw_pb  pb vss {(cnet + cdfin*136 + cgfin*832)*wire}
Cw_pa1 pa1 vss {(cnet + cdfin*256)*wire}
Cw_pa2 pa2 vss {(cnet + cdfin*256)*wire}
Cw_pa3 pa3 vss {(cnet + cdfin*256)*wire}
Cw_pc1 pc1 vss {(cnet + cdfin*128)*wire}
Cw_pc2 pc2 vss {(cnet + cdfin*128)*wire}
Cw_pc3 pc3 vss {(cnet + cdfin*128)*wire}
Cw_pd1 pd1 vss {(cnet + cdfin*32)*wire}
Cw_pd2 pd2 vss {(cnet + cdfin*32)*wire}
Cw_pd3 pd3 vss {(cnet + cdfin*32)*wire}
Cw_nbu nbu vss {(cnet + cdfin*1344 + cgfin*(1280 + 3072))*wire}
Cw_ncg ncg vss {(cnet + cdfin*18 + cgfin*66)*wire}
Cw_kd  kd vss {(cnet + cdfin*322 + cgfin*320)*wire}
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
