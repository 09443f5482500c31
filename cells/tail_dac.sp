* tail_dac: plain binary tail DAC for one tx_slice
.subckt tail_dac b0 b1 b2 b3 b4 b5 tail nb vdd vss params: unit=16

* ---- BIT 0 ----
* Each bit switches its source's gate between nb and vss, so that no switch sits in series with the
* tail and the sources keep all of the stack's headroom.
Ni0p b0x b0 vdd vdd pmos_lvt l=20n nfin=2 $ inverter for the gate switch: static, minimum
Ni0n b0x b0 vss vss nmos_lvt l=20n nfin=2 $ inverter: static, minimum
Nt0n g0 b0 nb vss nmos_lvt l=20n nfin=2 $ pass gate nb -> g0: carries no dc current
Nt0p g0 b0x nb vdd pmos_lvt l=20n nfin=2 $ pass gate, p side: passes nb near vdd/2 too
Nd0 g0 b0x vss vss nmos_lvt l=20n nfin=2 $ holds g0 at vss when b0 is low: source off
Ns0 tail g0 vss vss nmos_lvt l=20n nfin={1*unit} $ one unit of 10 uA a fin, mirrored from nb
Cg0 g0 vss {(cnet + cdfin*6 + cgfin*1*unit)*wire*wire_out}
Cb0 b0 vss {(cnet + cgfin*6)*wire*wire_out}
Cbx0 b0x vss {(cnet + cdfin*4 + cgfin*4)*wire*wire_out}

* ---- BIT 1 ----
Ni1p b1x b1 vdd vdd pmos_lvt l=20n nfin=2 $ inverter for the gate switch: static, minimum
Ni1n b1x b1 vss vss nmos_lvt l=20n nfin=2 $ inverter: static, minimum
Nt1n g1 b1 nb vss nmos_lvt l=20n nfin=2 $ pass gate nb -> g1: carries no dc current
Nt1p g1 b1x nb vdd pmos_lvt l=20n nfin=2 $ pass gate, p side: passes nb near vdd/2 too
Nd1 g1 b1x vss vss nmos_lvt l=20n nfin=2 $ holds g1 at vss when b1 is low: source off
Ns1 tail g1 vss vss nmos_lvt l=20n nfin={2*unit} $ 2 units of 10 uA a fin, mirrored from nb
Cg1 g1 vss {(cnet + cdfin*6 + cgfin*2*unit)*wire*wire_out}
Cb1 b1 vss {(cnet + cgfin*6)*wire*wire_out}
Cbx1 b1x vss {(cnet + cdfin*4 + cgfin*4)*wire*wire_out}

* ---- BIT 2 ----
Ni2p b2x b2 vdd vdd pmos_lvt l=20n nfin=2 $ inverter for the gate switch: static, minimum
Ni2n b2x b2 vss vss nmos_lvt l=20n nfin=2 $ inverter: static, minimum
Nt2n g2 b2 nb vss nmos_lvt l=20n nfin=2 $ pass gate nb -> g2: carries no dc current
Nt2p g2 b2x nb vdd pmos_lvt l=20n nfin=2 $ pass gate, p side: passes nb near vdd/2 too
Nd2 g2 b2x vss vss nmos_lvt l=20n nfin=2 $ holds g2 at vss when b2 is low: source off
Ns2 tail g2 vss vss nmos_lvt l=20n nfin={4*unit} $ 4 units of 10 uA a fin, mirrored from nb
Cg2 g2 vss {(cnet + cdfin*6 + cgfin*4*unit)*wire*wire_out}
Cb2 b2 vss {(cnet + cgfin*6)*wire*wire_out}
Cbx2 b2x vss {(cnet + cdfin*4 + cgfin*4)*wire*wire_out}

* ---- BIT 3 ----
Ni3p b3x b3 vdd vdd pmos_lvt l=20n nfin=2 $ inverter for the gate switch: static, minimum
Ni3n b3x b3 vss vss nmos_lvt l=20n nfin=2 $ inverter: static, minimum
Nt3n g3 b3 nb vss nmos_lvt l=20n nfin=2 $ pass gate nb -> g3: carries no dc current
Nt3p g3 b3x nb vdd pmos_lvt l=20n nfin=2 $ pass gate, p side: passes nb near vdd/2 too
Nd3 g3 b3x vss vss nmos_lvt l=20n nfin=2 $ holds g3 at vss when b3 is low: source off
Ns3 tail g3 vss vss nmos_lvt l=20n nfin={8*unit} $ 8 units of 10 uA a fin, mirrored from nb
Cg3 g3 vss {(cnet + cdfin*6 + cgfin*8*unit)*wire*wire_out}
Cb3 b3 vss {(cnet + cgfin*6)*wire*wire_out}
Cbx3 b3x vss {(cnet + cdfin*4 + cgfin*4)*wire*wire_out}

* ---- BIT 4 ----
Ni4p b4x b4 vdd vdd pmos_lvt l=20n nfin=2 $ inverter for the gate switch: static, minimum
Ni4n b4x b4 vss vss nmos_lvt l=20n nfin=2 $ inverter: static, minimum
Nt4n g4 b4 nb vss nmos_lvt l=20n nfin=2 $ pass gate nb -> g4: carries no dc current
Nt4p g4 b4x nb vdd pmos_lvt l=20n nfin=2 $ pass gate, p side: passes nb near vdd/2 too
Nd4 g4 b4x vss vss nmos_lvt l=20n nfin=2 $ holds g4 at vss when b4 is low: source off
Ns4 tail g4 vss vss nmos_lvt l=20n nfin={16*unit} $ 16 units of 10 uA a fin, mirrored from nb
Cg4 g4 vss {(cnet + cdfin*6 + cgfin*16*unit)*wire*wire_out}
Cb4 b4 vss {(cnet + cgfin*6)*wire*wire_out}
Cbx4 b4x vss {(cnet + cdfin*4 + cgfin*4)*wire*wire_out}

* ---- BIT 5 ----
Ni5p b5x b5 vdd vdd pmos_lvt l=20n nfin=2 $ inverter for the gate switch: static, minimum
Ni5n b5x b5 vss vss nmos_lvt l=20n nfin=2 $ inverter: static, minimum
Nt5n g5 b5 nb vss nmos_lvt l=20n nfin=2 $ pass gate nb -> g5: carries no dc current
Nt5p g5 b5x nb vdd pmos_lvt l=20n nfin=2 $ pass gate, p side: passes nb near vdd/2 too
Nd5 g5 b5x vss vss nmos_lvt l=20n nfin=2 $ holds g5 at vss when b5 is low: source off
Ns5 tail g5 vss vss nmos_lvt l=20n nfin={32*unit} $ 32 units of 10 uA a fin, mirrored from nb
Cg5 g5 vss {(cnet + cdfin*6 + cgfin*32*unit)*wire*wire_out}
Cb5 b5 vss {(cnet + cgfin*6)*wire*wire_out}
Cbx5 b5x vss {(cnet + cdfin*4 + cgfin*4)*wire*wire_out}

* ---- SHARED WIRE LOADS ----
* tail carries every source's drain (63 units), nb every pass gate
Ctail tail vss {(cnet + cdfin*63*unit)*wire*wire_out}
Cnb nb vss {(cnet + cdfin*24)*wire*wire_out}
.ends tail_dac
