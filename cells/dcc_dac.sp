* dcc_dac: signed 7-bit current DAC into the dcc's offset nodes ip/in.
*
* Code c6..c0 is two's complement (c6 weighs -64), static CMOS. The DAC sinks
*     I(in) - I(ip) = code x 1 unit        (1 unit = 1.54 uA)
* so a higher code pulls `in` lower, ip - in rises, and ck12p stays high longer (higher duty).
* Code 0 sinks nothing (leakage only, equal on both sides).
* The two's complement code is decoded as one's complement plus one unit:
*   c6 = 0: bit i sinks 2^i units from `in` when c_i = 1                -> +code
*   c6 = 1: bit i sinks 2^i units from `ip` when c_i = 0, plus 1 unit   -> -code
* so the carry from -1 to 0 moves a single unit, not the six upper bits against the sign bit,
* and the largest carry (31 <-> 32, -32 <-> -33) sits away from the centre.
* A bit that is not routed has its source starved (static codes: nothing to keep warm).
* Load twins give ip and in the same load whatever the sign (see the twin rows).
*
* Unit: 10 uA from nb (one nmos_lvt fin), mirrored 1:2 by a PMOS pair into a 13-fin diode:
* 1.54 uA a fin. Stage 1 of the dcc runs 320 uA from the same nb, so full scale (97 uA) stays under a
* third of its tail and the pair stays out of limiting. The unit sets the duty per LSB (~0.2 % of
* the period with the bench's 400 mVppd clock and 15 ps 20-80 % edges); the step is largest at ss
* and the range least at ff, and the unit sits between those two limits.
.subckt dcc_dac c0 c1 c2 c3 c4 c5 c6 ip in nb vdd vss

* ---- unit bias: 1.54 uA a fin on nbu ----
Nr1 pb nb vss vss nmos_lvt l=20n nfin=1        $ one fin at nb: 10 uA reference
Nrp1 pb pb vdd vdd pmos_lvt l=20n nfin=1       $ PMOS diode, 10 uA
Nrp2 nbu pb vdd vdd pmos_lvt l=20n nfin=2      $ mirrors 2 x 10 uA into the unit diode
Nr2 nbu nbu vss vss nmos_lvt l=20n nfin=13     $ 20 uA / 13 fins = 1.54 uA a fin: sets the LSB (largest at ss) and the range (least at ff)

* ---- code complements (static CMOS inverters, minimum size) ----
Ni0p c0b c0 vdd vdd pmos_lvt l=20n nfin=1      $ static code: minimum size
Ni0n c0b c0 vss vss nmos_lvt l=20n nfin=1      $ static code: minimum size
Ni1p c1b c1 vdd vdd pmos_lvt l=20n nfin=1      $ static code: minimum size
Ni1n c1b c1 vss vss nmos_lvt l=20n nfin=1      $ static code: minimum size
Ni2p c2b c2 vdd vdd pmos_lvt l=20n nfin=1      $ static code: minimum size
Ni2n c2b c2 vss vss nmos_lvt l=20n nfin=1      $ static code: minimum size
Ni3p c3b c3 vdd vdd pmos_lvt l=20n nfin=1      $ static code: minimum size
Ni3n c3b c3 vss vss nmos_lvt l=20n nfin=1      $ static code: minimum size
Ni4p c4b c4 vdd vdd pmos_lvt l=20n nfin=1      $ static code: minimum size
Ni4n c4b c4 vss vss nmos_lvt l=20n nfin=1      $ static code: minimum size
Ni5p c5b c5 vdd vdd pmos_lvt l=20n nfin=1      $ static code: minimum size
Ni5n c5b c5 vss vss nmos_lvt l=20n nfin=1      $ static code: minimum size
Ni6p c6b c6 vdd vdd pmos_lvt l=20n nfin=1      $ static code: minimum size
Ni6n c6b c6 vss vss nmos_lvt l=20n nfin=1      $ static code: minimum size

* ---- binary sources and their routing switches (switches 7 uA a fin or less: small drop) ----
Ns0 s0 nbu vss vss nmos_lvt l=20n nfin=1       $ bit 0: 1 unit, 1.54 uA
Nsp0 p c0 s0 vss nmos_slvt l=20n nfin=2        $ c0=1: to p (-> in when c6=0)
Nsq0 q c0b s0 vss nmos_slvt l=20n nfin=2       $ c0=0: to q (-> ip when c6=1)
Ns1 s1 nbu vss vss nmos_lvt l=20n nfin=2       $ bit 1: 2 units, 3.08 uA
Nsp1 p c1 s1 vss nmos_slvt l=20n nfin=2        $ c1=1: to p (-> in when c6=0)
Nsq1 q c1b s1 vss nmos_slvt l=20n nfin=2       $ c1=0: to q (-> ip when c6=1)
Ns2 s2 nbu vss vss nmos_lvt l=20n nfin=4       $ bit 2: 4 units, 6.15 uA
Nsp2 p c2 s2 vss nmos_slvt l=20n nfin=2        $ c2=1: to p (-> in when c6=0)
Nsq2 q c2b s2 vss nmos_slvt l=20n nfin=2       $ c2=0: to q (-> ip when c6=1)
Ns3 s3 nbu vss vss nmos_lvt l=20n nfin=8       $ bit 3: 8 units, 12.3 uA
Nsp3 p c3 s3 vss nmos_slvt l=20n nfin=2        $ c3=1: to p (-> in when c6=0)
Nsq3 q c3b s3 vss nmos_slvt l=20n nfin=2       $ c3=0: to q (-> ip when c6=1)
Ns4 s4 nbu vss vss nmos_lvt l=20n nfin=16      $ bit 4: 16 units, 24.6 uA
Nsp4 p c4 s4 vss nmos_slvt l=20n nfin=4        $ c4=1: to p (-> in when c6=0)
Nsq4 q c4b s4 vss nmos_slvt l=20n nfin=4       $ c4=0: to q (-> ip when c6=1)
Ns5 s5 nbu vss vss nmos_lvt l=20n nfin=32      $ bit 5: 32 units, 49.2 uA
Nsp5 p c5 s5 vss nmos_slvt l=20n nfin=8        $ c5=1: to p (-> in when c6=0)
Nsq5 q c5b s5 vss nmos_slvt l=20n nfin=8       $ c5=0: to q (-> ip when c6=1)
Nsx q nbu vss vss nmos_lvt l=20n nfin=1        $ the +1 unit of a negative code (one's to two's complement)

* ---- sign: the sum goes to `in` (c6 = 0) or to `ip` (c6 = 1) ----
Ngp in c6b p vss nmos_lvt l=20n nfin=16        $ up to 97 uA at gate vdd with p >= 0.24 V at ss; lvt: off, it leaks < 0.1 unit
Ngq ip c6 q vss nmos_lvt l=20n nfin=16         $ up to 99 uA, as Ngp

* ---- load twins: the side that the sign does not select sees a copy of the idle p (or q) network,
* the sign switch and 20 fins of off switch drains, so both sides carry the same load at codes -1 and 0.
* Without them the on sign switch hung the p or q network on one side only, and that load step
* moved the duty by ~1.2 LSB at the -1 -> 0 code.
Ngpd ip c6b pd vss nmos_lvt l=20n nfin=16      $ twin of Ngp, on the other side
Ndp pd vss vss vss nmos_slvt l=20n nfin=20     $ twin of p's 20 off bit-switch fins (carries only their leakage)
Ngqd in c6 qd vss nmos_lvt l=20n nfin=16       $ twin of Ngq, on the other side
Ndq qd vss vss vss nmos_slvt l=20n nfin=20     $ twin of q's 20 off bit-switch fins

* ---- wire loads (the dcc carries cnet on ip/in; here only this cell's fins on them) ----
Cw_pb  pb vss {(cnet + cdfin*2 + cgfin*3)*wire}
Cw_nbu nbu vss {(cnet + cdfin*15 + cgfin*77)*wire}
Cw_nb  nb vss {cgfin*1*wire}
Cw_c0  c0 vss {(cnet + cgfin*4)*wire}
Cw_c1  c1 vss {(cnet + cgfin*4)*wire}
Cw_c2  c2 vss {(cnet + cgfin*4)*wire}
Cw_c3  c3 vss {(cnet + cgfin*4)*wire}
Cw_c4  c4 vss {(cnet + cgfin*6)*wire}
Cw_c5  c5 vss {(cnet + cgfin*10)*wire}
Cw_c6  c6 vss {(cnet + cgfin*34)*wire}
Cw_c0b c0b vss {(cnet + cdfin*2 + cgfin*2)*wire}
Cw_c1b c1b vss {(cnet + cdfin*2 + cgfin*2)*wire}
Cw_c2b c2b vss {(cnet + cdfin*2 + cgfin*2)*wire}
Cw_c3b c3b vss {(cnet + cdfin*2 + cgfin*2)*wire}
Cw_c4b c4b vss {(cnet + cdfin*2 + cgfin*4)*wire}
Cw_c5b c5b vss {(cnet + cdfin*2 + cgfin*8)*wire}
Cw_c6b c6b vss {(cnet + cdfin*2 + cgfin*32)*wire}
Cw_s0  s0 vss {(cnet + cdfin*5)*wire}
Cw_s1  s1 vss {(cnet + cdfin*6)*wire}
Cw_s2  s2 vss {(cnet + cdfin*8)*wire}
Cw_s3  s3 vss {(cnet + cdfin*12)*wire}
Cw_s4  s4 vss {(cnet + cdfin*24)*wire}
Cw_s5  s5 vss {(cnet + cdfin*48)*wire}
Cw_p   p vss {(cnet + cdfin*36)*wire}
Cw_pd  pd vss {(cnet + cdfin*36)*wire}
Cw_q   q vss {(cnet + cdfin*37)*wire}
Cw_qd  qd vss {(cnet + cdfin*36)*wire}
Cw_ip  ip vss {cdfin*32*wire}
Cw_in  in vss {cdfin*32*wire}
.ends dcc_dac
