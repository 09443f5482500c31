* clk_div2: CMOS divide-by-2, a static master-slave flip-flop with transmission gates
.subckt clk_div2 ck q qb por vdd vss

* ---- LOCAL CLOCK ----
Npc1 ckb_i ck vdd vdd pmos_slvt l=20n nfin=3   $ local clock inverters: 3 fins, fan-out ~4 (6 fins on the ck pin)
Nc1 ckb_i ck vss vss nmos_slvt l=20n nfin=3
Npc2 ck_i ckb_i vdd vdd pmos_slvt l=20n nfin=1 $ ck_i only clocks the master keeper's NMOS: minimum size
Nc2 ck_i ckb_i vss vss nmos_slvt l=20n nfin=1

* ---- MASTER ----
* The master's input PMOS and the slave's NMOS are gated by ck itself, not by the local clock, so the
* master closes and the slave opens one inverter sooner. That brings ck-to-q under 30 ps at ss with
* 6 fF loads.
* transparent while ck low, m2 = NOR(m1, por)
Ntg1 s1 ckb_i m1 vss nmos_slvt l=20n nfin=2   $ input gate, 2+2 fins: m1 settles well within the 80 ps low phase at ss
Nptg1 s1 ck m1 vdd pmos_slvt l=20n nfin=2      $ PMOS gated by ck itself: the master closes at the ck edge, before the slave's new value arrives
Npm1 m2x m1 vdd vdd pmos_slvt l=20n nfin=3     $ NOR(m1, por): 3-fin series PMOS for a balanced rise
Npm2 m2 por m2x vdd pmos_slvt l=20n nfin=3
Nm1 m2 m1 vss vss nmos_slvt l=20n nfin=2      $ NOR pull-downs, 2 fins
Nm2 m2 por vss vss nmos_slvt l=20n nfin=1     $ reset pull-down, static
Npk1 mk1 m2 vdd vdd pmos_slvt l=20n nfin=1     $ master keeper (clocked inverter, on while ck high): 1 fin, overdriven by the TG
Npk2 m1 ckb_i mk1 vdd pmos_slvt l=20n nfin=1
Nk2 m1 ck_i mk2 vss nmos_slvt l=20n nfin=1
Nk1 mk2 m2 vss vss nmos_slvt l=20n nfin=1

* ---- SLAVE ----
* transparent while ck high: s1 takes m4 (= m2), s2 takes m3
Npm3 m3 m2 vdd vdd pmos_slvt l=20n nfin=3     $ m3 = not m2, m4 = m2: restored, 3-fin sources for the slave gates (no kick-back on m2)
Nm3 m3 m2 vss vss nmos_slvt l=20n nfin=3
Npm4 m4 m3 vdd vdd pmos_slvt l=20n nfin=3
Nm4 m4 m3 vss vss nmos_slvt l=20n nfin=3
Ntg2 m4 ck s1 vss nmos_slvt l=20n nfin=3      $ slave gates, 3+3 fins, NMOS on ck itself (opens at the edge): each drives a 6-fin driver and a keeper
Nptg2 m4 ckb_i s1 vdd pmos_slvt l=20n nfin=3
Ntg3 m3 ck s2 vss nmos_slvt l=20n nfin=3
Nptg3 m3 ckb_i s2 vdd pmos_slvt l=20n nfin=3
Npk3 s2 s1 vdd vdd pmos_slvt l=20n nfin=1     $ cross-coupled keepers, 1 fin: hold s1/s2 while ck low, overdriven by the gates
Nk3 s2 s1 vss vss nmos_slvt l=20n nfin=1
Npk4 s1 s2 vdd vdd pmos_slvt l=20n nfin=1
Nk4 s1 s2 vss vss nmos_slvt l=20n nfin=1
* Under por m2 is low, so the slave is written s1 = 0, s2 = 1 while ck is high, and Nrs pulls s1
* low while ck is low: q low and qb high in both clock phases.
Nrs s1 por vss vss nmos_slvt l=20n nfin=2     $ por pull-down of s1: 2 fins beat the 1-fin keeper when ck is stopped low

* ---- OUTPUTS ----
* q = not s2, qb = not s1: one inverter each, so they switch together
* 6 fF a side: 8 ser_mux2 clock pins, the next clk_div2 and a port
Npq q s2 vdd vdd pmos_slvt l=20n nfin=6       $ drivers, 6 fins: ~10 ps edges into 6 fF plus the next clk_div2 at tt
Nq q s2 vss vss nmos_slvt l=20n nfin=6
Npqb qb s1 vdd vdd pmos_slvt l=20n nfin=6
Nqb qb s1 vss vss nmos_slvt l=20n nfin=6

* ---- WIRE LOADS ----
Cck ck vss {(cnet + cgfin*14)*wire}
Cm1 m1 vss {(cnet + cdfin*6 + cgfin*5)*wire}
Cm2x m2x vss {(cnet + cdfin*6)*wire}
Cmk1 mk1 vss {(cnet + cdfin*2)*wire}
Cmk2 mk2 vss {(cnet + cdfin*2)*wire}
Cm2 m2 vss {(cnet + cdfin*6 + cgfin*8)*wire}
Cm3 m3 vss {(cnet + cdfin*12 + cgfin*6)*wire}
Cm4 m4 vss {(cnet + cdfin*12)*wire}
Cckb ckb_i vss {(cnet + cdfin*6 + cgfin*11)*wire}
Ccki ck_i vss {(cnet + cdfin*2 + cgfin*1)*wire}
Cpor por vss {(cnet + cgfin*6)*wire}
Cs1 s1 vss {(cnet + cdfin*14 + cgfin*14)*wire}
Cs2 s2 vss {(cnet + cdfin*8 + cgfin*14)*wire}
Cq q vss {(cnet + cdfin*12)*wire}
Cqb qb vss {(cnet + cdfin*12)*wire}
.ends clk_div2
