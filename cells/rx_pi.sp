* rx_pi: CML phase interpolator on 16 thermometer units of tail current
.subckt rx_pi ip in qp qn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 si sq outp outn nb vdd vss

* ---- LOADS ----
Rp vdd outp {550*rfac}                           $ 0.84 mA at tt: 0.29 V swing at the quadrant ends; 650 ohm squeezed the slices
Rn vdd outn {550*rfac}                           $ as Rp

* ---- INPUT FILTERS ----
* The I and Q stages limit, and their third harmonic (18 % at tt) bends the steps. A high series
* resistor into a small capacitor filters it and loads the stages little: they carry two PIs.
Rfip ip fip {2k*rfac}                            $ into ~8 fF with the slices' gates: 7 % third harmonic and 0.19 V left at tt
Cfip fip vss {2f*cfac}                           $ fixed part of the pole; 1.5 k into 4 fF gave 4 % less swing at ss
Rfin in fin {2k*rfac}                            $ as Rfip
Cfin fin vss {2f*cfac}                           $ as Cfip
Rfqp qp fqp {2k*rfac}                            $ as Rfip
Cfqp fqp vss {2f*cfac}                           $ as Cfip
Rfqn qn fqn {2k*rfac}                            $ as Rfip
Cfqn fqn vss {2f*cfac}                           $ as Cfip

* ---- SIGN RAILS ----
* Each rail switches between nb and vss, and each unit's tail gate between a rail and vss, so a
* unit's stack is only its pair and its tail, with no series switch.
Nsibp sib si vdd vdd pmos_lvt l=20n nfin=1       $ static inverter: minimum
Nsibn sib si vss vss nmos_lvt l=20n nfin=1       $ static inverter: minimum
Nripu rip si nb vdd pmos_lvt l=20n nfin=8        $ nb while si is low: a unit's tail gate within 4 mV of nb in 80 ps at ss
Nripd rip si vss vss nmos_lvt l=20n nfin=2       $ holds the idle rail at vss
Nrinu rin sib nb vdd pmos_lvt l=20n nfin=8       $ as Nripu
Nrind rin sib vss vss nmos_lvt l=20n nfin=2      $ as Nripd
Nsqbp sqb sq vdd vdd pmos_lvt l=20n nfin=1       $ static inverter: minimum
Nsqbn sqb sq vss vss nmos_lvt l=20n nfin=1       $ static inverter: minimum
Nrqpu rqp sq nb vdd pmos_lvt l=20n nfin=8        $ as Nripu
Nrqpd rqp sq vss vss nmos_lvt l=20n nfin=2       $ as Nripd
Nrqnu rqn sqb nb vdd pmos_lvt l=20n nfin=8       $ as Nripu
Nrqnd rqn sqb vss vss nmos_lvt l=20n nfin=2      $ as Nripd

* ---- UNIT 0 ----
* Every unit has its own slice of the four pairs on its own tail, all at one density, so a unit
* weighs the same whether the slices limit or not (four shared pairs ran at a density that followed
* the code, and their steps spread from 0.7 to 1.9 codes between ss and ff).
* The three units at each end carry 4/3 of a middle unit's current. This lies between equal units
* (0.64 to 1.27 codes a step on sine inputs) and a full arctangent correction, and of the sets tried
* it gave the most even steps at tt, ss and ff.
Nb0p tb0 t0 vdd vdd pmos_lvt l=20n nfin=1        $ static inverter: minimum
Nb0n tb0 t0 vss vss nmos_lvt l=20n nfin=1        $ static inverter: minimum
Npip0 gip0 tb0 rip vss nmos_slvt l=20n nfin=1    $ rail to the tail gate while t0 is low; slvt: 0.28 V of drive at nb at ss
Ndip0 gip0 t0 vss vss nmos_lvt l=20n nfin=1      $ tail off while t0 is high
Ntip0 sip0 gip0 vss vss nmos_lvt l=20n nfin=8    $ nb_ck's density, ~62 uA at tt: an end unit, 4/3 of a middle one
Nip0a outn fip sip0 vss nmos_slvt l=20n nfin=4   $ half the tail's fins, ~8 uA a fin at balance; slvt leaves the tail ~0.17 V at ss
Nip0b outp fin sip0 vss nmos_slvt l=20n nfin=4   $ as Nip0a
Npin0 gin0 tb0 rin vss nmos_slvt l=20n nfin=1    $ as Npip0
Ndin0 gin0 t0 vss vss nmos_lvt l=20n nfin=1      $ as Ndip0
Ntin0 sin0 gin0 vss vss nmos_lvt l=20n nfin=8    $ as Ntip0
Nin0a outn fin sin0 vss nmos_slvt l=20n nfin=4   $ as Nip0a
Nin0b outp fip sin0 vss nmos_slvt l=20n nfin=4   $ as Nip0a
Npqp0 gqp0 t0 rqp vss nmos_slvt l=20n nfin=1     $ as Npip0
Ndqp0 gqp0 tb0 vss vss nmos_lvt l=20n nfin=1     $ as Ndip0
Ntqp0 sqp0 gqp0 vss vss nmos_lvt l=20n nfin=8    $ as Ntip0
Nqp0a outn fqp sqp0 vss nmos_slvt l=20n nfin=4   $ as Nip0a
Nqp0b outp fqn sqp0 vss nmos_slvt l=20n nfin=4   $ as Nip0a
Npqn0 gqn0 t0 rqn vss nmos_slvt l=20n nfin=1     $ as Npip0
Ndqn0 gqn0 tb0 vss vss nmos_lvt l=20n nfin=1     $ as Ndip0
Ntqn0 sqn0 gqn0 vss vss nmos_lvt l=20n nfin=8    $ as Ntip0
Nqn0a outn fqn sqn0 vss nmos_slvt l=20n nfin=4   $ as Nip0a
Nqn0b outp fqp sqn0 vss nmos_slvt l=20n nfin=4   $ as Nip0a

* ---- UNIT 1 ----
Nb1p tb1 t1 vdd vdd pmos_lvt l=20n nfin=1        $ static inverter: minimum
Nb1n tb1 t1 vss vss nmos_lvt l=20n nfin=1        $ static inverter: minimum
Npip1 gip1 tb1 rip vss nmos_slvt l=20n nfin=1    $ as Npip0
Ndip1 gip1 t1 vss vss nmos_lvt l=20n nfin=1      $ as Ndip0
Ntip1 sip1 gip1 vss vss nmos_lvt l=20n nfin=8    $ as Ntip0
Nip1a outn fip sip1 vss nmos_slvt l=20n nfin=4   $ as Nip0a
Nip1b outp fin sip1 vss nmos_slvt l=20n nfin=4   $ as Nip0a
Npin1 gin1 tb1 rin vss nmos_slvt l=20n nfin=1    $ as Npip0
Ndin1 gin1 t1 vss vss nmos_lvt l=20n nfin=1      $ as Ndip0
Ntin1 sin1 gin1 vss vss nmos_lvt l=20n nfin=8    $ as Ntip0
Nin1a outn fin sin1 vss nmos_slvt l=20n nfin=4   $ as Nip0a
Nin1b outp fip sin1 vss nmos_slvt l=20n nfin=4   $ as Nip0a
Npqp1 gqp1 t1 rqp vss nmos_slvt l=20n nfin=1     $ as Npip0
Ndqp1 gqp1 tb1 vss vss nmos_lvt l=20n nfin=1     $ as Ndip0
Ntqp1 sqp1 gqp1 vss vss nmos_lvt l=20n nfin=8    $ as Ntip0
Nqp1a outn fqp sqp1 vss nmos_slvt l=20n nfin=4   $ as Nip0a
Nqp1b outp fqn sqp1 vss nmos_slvt l=20n nfin=4   $ as Nip0a
Npqn1 gqn1 t1 rqn vss nmos_slvt l=20n nfin=1     $ as Npip0
Ndqn1 gqn1 tb1 vss vss nmos_lvt l=20n nfin=1     $ as Ndip0
Ntqn1 sqn1 gqn1 vss vss nmos_lvt l=20n nfin=8    $ as Ntip0
Nqn1a outn fqn sqn1 vss nmos_slvt l=20n nfin=4   $ as Nip0a
Nqn1b outp fqp sqn1 vss nmos_slvt l=20n nfin=4   $ as Nip0a

* ---- UNIT 2 ----
Nb2p tb2 t2 vdd vdd pmos_lvt l=20n nfin=1        $ static inverter: minimum
Nb2n tb2 t2 vss vss nmos_lvt l=20n nfin=1        $ static inverter: minimum
Npip2 gip2 tb2 rip vss nmos_slvt l=20n nfin=1    $ as Npip0
Ndip2 gip2 t2 vss vss nmos_lvt l=20n nfin=1      $ as Ndip0
Ntip2 sip2 gip2 vss vss nmos_lvt l=20n nfin=8    $ as Ntip0
Nip2a outn fip sip2 vss nmos_slvt l=20n nfin=4   $ as Nip0a
Nip2b outp fin sip2 vss nmos_slvt l=20n nfin=4   $ as Nip0a
Npin2 gin2 tb2 rin vss nmos_slvt l=20n nfin=1    $ as Npip0
Ndin2 gin2 t2 vss vss nmos_lvt l=20n nfin=1      $ as Ndip0
Ntin2 sin2 gin2 vss vss nmos_lvt l=20n nfin=8    $ as Ntip0
Nin2a outn fin sin2 vss nmos_slvt l=20n nfin=4   $ as Nip0a
Nin2b outp fip sin2 vss nmos_slvt l=20n nfin=4   $ as Nip0a
Npqp2 gqp2 t2 rqp vss nmos_slvt l=20n nfin=1     $ as Npip0
Ndqp2 gqp2 tb2 vss vss nmos_lvt l=20n nfin=1     $ as Ndip0
Ntqp2 sqp2 gqp2 vss vss nmos_lvt l=20n nfin=8    $ as Ntip0
Nqp2a outn fqp sqp2 vss nmos_slvt l=20n nfin=4   $ as Nip0a
Nqp2b outp fqn sqp2 vss nmos_slvt l=20n nfin=4   $ as Nip0a
Npqn2 gqn2 t2 rqn vss nmos_slvt l=20n nfin=1     $ as Npip0
Ndqn2 gqn2 tb2 vss vss nmos_lvt l=20n nfin=1     $ as Ndip0
Ntqn2 sqn2 gqn2 vss vss nmos_lvt l=20n nfin=8    $ as Ntip0
Nqn2a outn fqn sqn2 vss nmos_slvt l=20n nfin=4   $ as Nip0a
Nqn2b outp fqp sqn2 vss nmos_slvt l=20n nfin=4   $ as Nip0a

* ---- UNIT 3 ----
Nb3p tb3 t3 vdd vdd pmos_lvt l=20n nfin=1        $ static inverter: minimum
Nb3n tb3 t3 vss vss nmos_lvt l=20n nfin=1        $ static inverter: minimum
Npip3 gip3 tb3 rip vss nmos_slvt l=20n nfin=1    $ as Npip0
Ndip3 gip3 t3 vss vss nmos_lvt l=20n nfin=1      $ as Ndip0
Ntip3 sip3 gip3 vss vss nmos_lvt l=20n nfin=6    $ ~47 uA at tt: a middle unit
Nip3a outn fip sip3 vss nmos_slvt l=20n nfin=3   $ half of Ntip3, as Nip0a
Nip3b outp fin sip3 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Npin3 gin3 tb3 rin vss nmos_slvt l=20n nfin=1    $ as Npip0
Ndin3 gin3 t3 vss vss nmos_lvt l=20n nfin=1      $ as Ndip0
Ntin3 sin3 gin3 vss vss nmos_lvt l=20n nfin=6    $ as Ntip3
Nin3a outn fin sin3 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Nin3b outp fip sin3 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Npqp3 gqp3 t3 rqp vss nmos_slvt l=20n nfin=1     $ as Npip0
Ndqp3 gqp3 tb3 vss vss nmos_lvt l=20n nfin=1     $ as Ndip0
Ntqp3 sqp3 gqp3 vss vss nmos_lvt l=20n nfin=6    $ as Ntip3
Nqp3a outn fqp sqp3 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Nqp3b outp fqn sqp3 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Npqn3 gqn3 t3 rqn vss nmos_slvt l=20n nfin=1     $ as Npip0
Ndqn3 gqn3 tb3 vss vss nmos_lvt l=20n nfin=1     $ as Ndip0
Ntqn3 sqn3 gqn3 vss vss nmos_lvt l=20n nfin=6    $ as Ntip3
Nqn3a outn fqn sqn3 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Nqn3b outp fqp sqn3 vss nmos_slvt l=20n nfin=3   $ as Nip3a

* ---- UNIT 4 ----
Nb4p tb4 t4 vdd vdd pmos_lvt l=20n nfin=1        $ static inverter: minimum
Nb4n tb4 t4 vss vss nmos_lvt l=20n nfin=1        $ static inverter: minimum
Npip4 gip4 tb4 rip vss nmos_slvt l=20n nfin=1    $ as Npip0
Ndip4 gip4 t4 vss vss nmos_lvt l=20n nfin=1      $ as Ndip0
Ntip4 sip4 gip4 vss vss nmos_lvt l=20n nfin=6    $ as Ntip3
Nip4a outn fip sip4 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Nip4b outp fin sip4 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Npin4 gin4 tb4 rin vss nmos_slvt l=20n nfin=1    $ as Npip0
Ndin4 gin4 t4 vss vss nmos_lvt l=20n nfin=1      $ as Ndip0
Ntin4 sin4 gin4 vss vss nmos_lvt l=20n nfin=6    $ as Ntip3
Nin4a outn fin sin4 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Nin4b outp fip sin4 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Npqp4 gqp4 t4 rqp vss nmos_slvt l=20n nfin=1     $ as Npip0
Ndqp4 gqp4 tb4 vss vss nmos_lvt l=20n nfin=1     $ as Ndip0
Ntqp4 sqp4 gqp4 vss vss nmos_lvt l=20n nfin=6    $ as Ntip3
Nqp4a outn fqp sqp4 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Nqp4b outp fqn sqp4 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Npqn4 gqn4 t4 rqn vss nmos_slvt l=20n nfin=1     $ as Npip0
Ndqn4 gqn4 tb4 vss vss nmos_lvt l=20n nfin=1     $ as Ndip0
Ntqn4 sqn4 gqn4 vss vss nmos_lvt l=20n nfin=6    $ as Ntip3
Nqn4a outn fqn sqn4 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Nqn4b outp fqp sqn4 vss nmos_slvt l=20n nfin=3   $ as Nip3a

* ---- UNIT 5 ----
Nb5p tb5 t5 vdd vdd pmos_lvt l=20n nfin=1        $ static inverter: minimum
Nb5n tb5 t5 vss vss nmos_lvt l=20n nfin=1        $ static inverter: minimum
Npip5 gip5 tb5 rip vss nmos_slvt l=20n nfin=1    $ as Npip0
Ndip5 gip5 t5 vss vss nmos_lvt l=20n nfin=1      $ as Ndip0
Ntip5 sip5 gip5 vss vss nmos_lvt l=20n nfin=6    $ as Ntip3
Nip5a outn fip sip5 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Nip5b outp fin sip5 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Npin5 gin5 tb5 rin vss nmos_slvt l=20n nfin=1    $ as Npip0
Ndin5 gin5 t5 vss vss nmos_lvt l=20n nfin=1      $ as Ndip0
Ntin5 sin5 gin5 vss vss nmos_lvt l=20n nfin=6    $ as Ntip3
Nin5a outn fin sin5 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Nin5b outp fip sin5 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Npqp5 gqp5 t5 rqp vss nmos_slvt l=20n nfin=1     $ as Npip0
Ndqp5 gqp5 tb5 vss vss nmos_lvt l=20n nfin=1     $ as Ndip0
Ntqp5 sqp5 gqp5 vss vss nmos_lvt l=20n nfin=6    $ as Ntip3
Nqp5a outn fqp sqp5 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Nqp5b outp fqn sqp5 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Npqn5 gqn5 t5 rqn vss nmos_slvt l=20n nfin=1     $ as Npip0
Ndqn5 gqn5 tb5 vss vss nmos_lvt l=20n nfin=1     $ as Ndip0
Ntqn5 sqn5 gqn5 vss vss nmos_lvt l=20n nfin=6    $ as Ntip3
Nqn5a outn fqn sqn5 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Nqn5b outp fqp sqn5 vss nmos_slvt l=20n nfin=3   $ as Nip3a

* ---- UNIT 6 ----
Nb6p tb6 t6 vdd vdd pmos_lvt l=20n nfin=1        $ static inverter: minimum
Nb6n tb6 t6 vss vss nmos_lvt l=20n nfin=1        $ static inverter: minimum
Npip6 gip6 tb6 rip vss nmos_slvt l=20n nfin=1    $ as Npip0
Ndip6 gip6 t6 vss vss nmos_lvt l=20n nfin=1      $ as Ndip0
Ntip6 sip6 gip6 vss vss nmos_lvt l=20n nfin=6    $ as Ntip3
Nip6a outn fip sip6 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Nip6b outp fin sip6 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Npin6 gin6 tb6 rin vss nmos_slvt l=20n nfin=1    $ as Npip0
Ndin6 gin6 t6 vss vss nmos_lvt l=20n nfin=1      $ as Ndip0
Ntin6 sin6 gin6 vss vss nmos_lvt l=20n nfin=6    $ as Ntip3
Nin6a outn fin sin6 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Nin6b outp fip sin6 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Npqp6 gqp6 t6 rqp vss nmos_slvt l=20n nfin=1     $ as Npip0
Ndqp6 gqp6 tb6 vss vss nmos_lvt l=20n nfin=1     $ as Ndip0
Ntqp6 sqp6 gqp6 vss vss nmos_lvt l=20n nfin=6    $ as Ntip3
Nqp6a outn fqp sqp6 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Nqp6b outp fqn sqp6 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Npqn6 gqn6 t6 rqn vss nmos_slvt l=20n nfin=1     $ as Npip0
Ndqn6 gqn6 tb6 vss vss nmos_lvt l=20n nfin=1     $ as Ndip0
Ntqn6 sqn6 gqn6 vss vss nmos_lvt l=20n nfin=6    $ as Ntip3
Nqn6a outn fqn sqn6 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Nqn6b outp fqp sqn6 vss nmos_slvt l=20n nfin=3   $ as Nip3a

* ---- UNIT 7 ----
Nb7p tb7 t7 vdd vdd pmos_lvt l=20n nfin=1        $ static inverter: minimum
Nb7n tb7 t7 vss vss nmos_lvt l=20n nfin=1        $ static inverter: minimum
Npip7 gip7 tb7 rip vss nmos_slvt l=20n nfin=1    $ as Npip0
Ndip7 gip7 t7 vss vss nmos_lvt l=20n nfin=1      $ as Ndip0
Ntip7 sip7 gip7 vss vss nmos_lvt l=20n nfin=6    $ as Ntip3
Nip7a outn fip sip7 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Nip7b outp fin sip7 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Npin7 gin7 tb7 rin vss nmos_slvt l=20n nfin=1    $ as Npip0
Ndin7 gin7 t7 vss vss nmos_lvt l=20n nfin=1      $ as Ndip0
Ntin7 sin7 gin7 vss vss nmos_lvt l=20n nfin=6    $ as Ntip3
Nin7a outn fin sin7 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Nin7b outp fip sin7 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Npqp7 gqp7 t7 rqp vss nmos_slvt l=20n nfin=1     $ as Npip0
Ndqp7 gqp7 tb7 vss vss nmos_lvt l=20n nfin=1     $ as Ndip0
Ntqp7 sqp7 gqp7 vss vss nmos_lvt l=20n nfin=6    $ as Ntip3
Nqp7a outn fqp sqp7 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Nqp7b outp fqn sqp7 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Npqn7 gqn7 t7 rqn vss nmos_slvt l=20n nfin=1     $ as Npip0
Ndqn7 gqn7 tb7 vss vss nmos_lvt l=20n nfin=1     $ as Ndip0
Ntqn7 sqn7 gqn7 vss vss nmos_lvt l=20n nfin=6    $ as Ntip3
Nqn7a outn fqn sqn7 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Nqn7b outp fqp sqn7 vss nmos_slvt l=20n nfin=3   $ as Nip3a

* ---- UNIT 8 ----
Nb8p tb8 t8 vdd vdd pmos_lvt l=20n nfin=1        $ static inverter: minimum
Nb8n tb8 t8 vss vss nmos_lvt l=20n nfin=1        $ static inverter: minimum
Npip8 gip8 tb8 rip vss nmos_slvt l=20n nfin=1    $ as Npip0
Ndip8 gip8 t8 vss vss nmos_lvt l=20n nfin=1      $ as Ndip0
Ntip8 sip8 gip8 vss vss nmos_lvt l=20n nfin=6    $ as Ntip3
Nip8a outn fip sip8 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Nip8b outp fin sip8 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Npin8 gin8 tb8 rin vss nmos_slvt l=20n nfin=1    $ as Npip0
Ndin8 gin8 t8 vss vss nmos_lvt l=20n nfin=1      $ as Ndip0
Ntin8 sin8 gin8 vss vss nmos_lvt l=20n nfin=6    $ as Ntip3
Nin8a outn fin sin8 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Nin8b outp fip sin8 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Npqp8 gqp8 t8 rqp vss nmos_slvt l=20n nfin=1     $ as Npip0
Ndqp8 gqp8 tb8 vss vss nmos_lvt l=20n nfin=1     $ as Ndip0
Ntqp8 sqp8 gqp8 vss vss nmos_lvt l=20n nfin=6    $ as Ntip3
Nqp8a outn fqp sqp8 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Nqp8b outp fqn sqp8 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Npqn8 gqn8 t8 rqn vss nmos_slvt l=20n nfin=1     $ as Npip0
Ndqn8 gqn8 tb8 vss vss nmos_lvt l=20n nfin=1     $ as Ndip0
Ntqn8 sqn8 gqn8 vss vss nmos_lvt l=20n nfin=6    $ as Ntip3
Nqn8a outn fqn sqn8 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Nqn8b outp fqp sqn8 vss nmos_slvt l=20n nfin=3   $ as Nip3a

* ---- UNIT 9 ----
Nb9p tb9 t9 vdd vdd pmos_lvt l=20n nfin=1        $ static inverter: minimum
Nb9n tb9 t9 vss vss nmos_lvt l=20n nfin=1        $ static inverter: minimum
Npip9 gip9 tb9 rip vss nmos_slvt l=20n nfin=1    $ as Npip0
Ndip9 gip9 t9 vss vss nmos_lvt l=20n nfin=1      $ as Ndip0
Ntip9 sip9 gip9 vss vss nmos_lvt l=20n nfin=6    $ as Ntip3
Nip9a outn fip sip9 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Nip9b outp fin sip9 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Npin9 gin9 tb9 rin vss nmos_slvt l=20n nfin=1    $ as Npip0
Ndin9 gin9 t9 vss vss nmos_lvt l=20n nfin=1      $ as Ndip0
Ntin9 sin9 gin9 vss vss nmos_lvt l=20n nfin=6    $ as Ntip3
Nin9a outn fin sin9 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Nin9b outp fip sin9 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Npqp9 gqp9 t9 rqp vss nmos_slvt l=20n nfin=1     $ as Npip0
Ndqp9 gqp9 tb9 vss vss nmos_lvt l=20n nfin=1     $ as Ndip0
Ntqp9 sqp9 gqp9 vss vss nmos_lvt l=20n nfin=6    $ as Ntip3
Nqp9a outn fqp sqp9 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Nqp9b outp fqn sqp9 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Npqn9 gqn9 t9 rqn vss nmos_slvt l=20n nfin=1     $ as Npip0
Ndqn9 gqn9 tb9 vss vss nmos_lvt l=20n nfin=1     $ as Ndip0
Ntqn9 sqn9 gqn9 vss vss nmos_lvt l=20n nfin=6    $ as Ntip3
Nqn9a outn fqn sqn9 vss nmos_slvt l=20n nfin=3   $ as Nip3a
Nqn9b outp fqp sqn9 vss nmos_slvt l=20n nfin=3   $ as Nip3a

* ---- UNIT 10 ----
Nb10p tb10 t10 vdd vdd pmos_lvt l=20n nfin=1     $ static inverter: minimum
Nb10n tb10 t10 vss vss nmos_lvt l=20n nfin=1     $ static inverter: minimum
Npip10 gip10 tb10 rip vss nmos_slvt l=20n nfin=1 $ as Npip0
Ndip10 gip10 t10 vss vss nmos_lvt l=20n nfin=1   $ as Ndip0
Ntip10 sip10 gip10 vss vss nmos_lvt l=20n nfin=6 $ as Ntip3
Nip10a outn fip sip10 vss nmos_slvt l=20n nfin=3 $ as Nip3a
Nip10b outp fin sip10 vss nmos_slvt l=20n nfin=3 $ as Nip3a
Npin10 gin10 tb10 rin vss nmos_slvt l=20n nfin=1 $ as Npip0
Ndin10 gin10 t10 vss vss nmos_lvt l=20n nfin=1   $ as Ndip0
Ntin10 sin10 gin10 vss vss nmos_lvt l=20n nfin=6 $ as Ntip3
Nin10a outn fin sin10 vss nmos_slvt l=20n nfin=3 $ as Nip3a
Nin10b outp fip sin10 vss nmos_slvt l=20n nfin=3 $ as Nip3a
Npqp10 gqp10 t10 rqp vss nmos_slvt l=20n nfin=1  $ as Npip0
Ndqp10 gqp10 tb10 vss vss nmos_lvt l=20n nfin=1  $ as Ndip0
Ntqp10 sqp10 gqp10 vss vss nmos_lvt l=20n nfin=6 $ as Ntip3
Nqp10a outn fqp sqp10 vss nmos_slvt l=20n nfin=3 $ as Nip3a
Nqp10b outp fqn sqp10 vss nmos_slvt l=20n nfin=3 $ as Nip3a
Npqn10 gqn10 t10 rqn vss nmos_slvt l=20n nfin=1  $ as Npip0
Ndqn10 gqn10 tb10 vss vss nmos_lvt l=20n nfin=1  $ as Ndip0
Ntqn10 sqn10 gqn10 vss vss nmos_lvt l=20n nfin=6 $ as Ntip3
Nqn10a outn fqn sqn10 vss nmos_slvt l=20n nfin=3 $ as Nip3a
Nqn10b outp fqp sqn10 vss nmos_slvt l=20n nfin=3 $ as Nip3a

* ---- UNIT 11 ----
Nb11p tb11 t11 vdd vdd pmos_lvt l=20n nfin=1     $ static inverter: minimum
Nb11n tb11 t11 vss vss nmos_lvt l=20n nfin=1     $ static inverter: minimum
Npip11 gip11 tb11 rip vss nmos_slvt l=20n nfin=1 $ as Npip0
Ndip11 gip11 t11 vss vss nmos_lvt l=20n nfin=1   $ as Ndip0
Ntip11 sip11 gip11 vss vss nmos_lvt l=20n nfin=6 $ as Ntip3
Nip11a outn fip sip11 vss nmos_slvt l=20n nfin=3 $ as Nip3a
Nip11b outp fin sip11 vss nmos_slvt l=20n nfin=3 $ as Nip3a
Npin11 gin11 tb11 rin vss nmos_slvt l=20n nfin=1 $ as Npip0
Ndin11 gin11 t11 vss vss nmos_lvt l=20n nfin=1   $ as Ndip0
Ntin11 sin11 gin11 vss vss nmos_lvt l=20n nfin=6 $ as Ntip3
Nin11a outn fin sin11 vss nmos_slvt l=20n nfin=3 $ as Nip3a
Nin11b outp fip sin11 vss nmos_slvt l=20n nfin=3 $ as Nip3a
Npqp11 gqp11 t11 rqp vss nmos_slvt l=20n nfin=1  $ as Npip0
Ndqp11 gqp11 tb11 vss vss nmos_lvt l=20n nfin=1  $ as Ndip0
Ntqp11 sqp11 gqp11 vss vss nmos_lvt l=20n nfin=6 $ as Ntip3
Nqp11a outn fqp sqp11 vss nmos_slvt l=20n nfin=3 $ as Nip3a
Nqp11b outp fqn sqp11 vss nmos_slvt l=20n nfin=3 $ as Nip3a
Npqn11 gqn11 t11 rqn vss nmos_slvt l=20n nfin=1  $ as Npip0
Ndqn11 gqn11 tb11 vss vss nmos_lvt l=20n nfin=1  $ as Ndip0
Ntqn11 sqn11 gqn11 vss vss nmos_lvt l=20n nfin=6 $ as Ntip3
Nqn11a outn fqn sqn11 vss nmos_slvt l=20n nfin=3 $ as Nip3a
Nqn11b outp fqp sqn11 vss nmos_slvt l=20n nfin=3 $ as Nip3a

* ---- UNIT 12 ----
Nb12p tb12 t12 vdd vdd pmos_lvt l=20n nfin=1     $ static inverter: minimum
Nb12n tb12 t12 vss vss nmos_lvt l=20n nfin=1     $ static inverter: minimum
Npip12 gip12 tb12 rip vss nmos_slvt l=20n nfin=1 $ as Npip0
Ndip12 gip12 t12 vss vss nmos_lvt l=20n nfin=1   $ as Ndip0
Ntip12 sip12 gip12 vss vss nmos_lvt l=20n nfin=6 $ as Ntip3
Nip12a outn fip sip12 vss nmos_slvt l=20n nfin=3 $ as Nip3a
Nip12b outp fin sip12 vss nmos_slvt l=20n nfin=3 $ as Nip3a
Npin12 gin12 tb12 rin vss nmos_slvt l=20n nfin=1 $ as Npip0
Ndin12 gin12 t12 vss vss nmos_lvt l=20n nfin=1   $ as Ndip0
Ntin12 sin12 gin12 vss vss nmos_lvt l=20n nfin=6 $ as Ntip3
Nin12a outn fin sin12 vss nmos_slvt l=20n nfin=3 $ as Nip3a
Nin12b outp fip sin12 vss nmos_slvt l=20n nfin=3 $ as Nip3a
Npqp12 gqp12 t12 rqp vss nmos_slvt l=20n nfin=1  $ as Npip0
Ndqp12 gqp12 tb12 vss vss nmos_lvt l=20n nfin=1  $ as Ndip0
Ntqp12 sqp12 gqp12 vss vss nmos_lvt l=20n nfin=6 $ as Ntip3
Nqp12a outn fqp sqp12 vss nmos_slvt l=20n nfin=3 $ as Nip3a
Nqp12b outp fqn sqp12 vss nmos_slvt l=20n nfin=3 $ as Nip3a
Npqn12 gqn12 t12 rqn vss nmos_slvt l=20n nfin=1  $ as Npip0
Ndqn12 gqn12 tb12 vss vss nmos_lvt l=20n nfin=1  $ as Ndip0
Ntqn12 sqn12 gqn12 vss vss nmos_lvt l=20n nfin=6 $ as Ntip3
Nqn12a outn fqn sqn12 vss nmos_slvt l=20n nfin=3 $ as Nip3a
Nqn12b outp fqp sqn12 vss nmos_slvt l=20n nfin=3 $ as Nip3a

* ---- UNIT 13 ----
Nb13p tb13 t13 vdd vdd pmos_lvt l=20n nfin=1     $ static inverter: minimum
Nb13n tb13 t13 vss vss nmos_lvt l=20n nfin=1     $ static inverter: minimum
Npip13 gip13 tb13 rip vss nmos_slvt l=20n nfin=1 $ as Npip0
Ndip13 gip13 t13 vss vss nmos_lvt l=20n nfin=1   $ as Ndip0
Ntip13 sip13 gip13 vss vss nmos_lvt l=20n nfin=8 $ as Ntip0
Nip13a outn fip sip13 vss nmos_slvt l=20n nfin=4 $ as Nip0a
Nip13b outp fin sip13 vss nmos_slvt l=20n nfin=4 $ as Nip0a
Npin13 gin13 tb13 rin vss nmos_slvt l=20n nfin=1 $ as Npip0
Ndin13 gin13 t13 vss vss nmos_lvt l=20n nfin=1   $ as Ndip0
Ntin13 sin13 gin13 vss vss nmos_lvt l=20n nfin=8 $ as Ntip0
Nin13a outn fin sin13 vss nmos_slvt l=20n nfin=4 $ as Nip0a
Nin13b outp fip sin13 vss nmos_slvt l=20n nfin=4 $ as Nip0a
Npqp13 gqp13 t13 rqp vss nmos_slvt l=20n nfin=1  $ as Npip0
Ndqp13 gqp13 tb13 vss vss nmos_lvt l=20n nfin=1  $ as Ndip0
Ntqp13 sqp13 gqp13 vss vss nmos_lvt l=20n nfin=8 $ as Ntip0
Nqp13a outn fqp sqp13 vss nmos_slvt l=20n nfin=4 $ as Nip0a
Nqp13b outp fqn sqp13 vss nmos_slvt l=20n nfin=4 $ as Nip0a
Npqn13 gqn13 t13 rqn vss nmos_slvt l=20n nfin=1  $ as Npip0
Ndqn13 gqn13 tb13 vss vss nmos_lvt l=20n nfin=1  $ as Ndip0
Ntqn13 sqn13 gqn13 vss vss nmos_lvt l=20n nfin=8 $ as Ntip0
Nqn13a outn fqn sqn13 vss nmos_slvt l=20n nfin=4 $ as Nip0a
Nqn13b outp fqp sqn13 vss nmos_slvt l=20n nfin=4 $ as Nip0a

* ---- UNIT 14 ----
Nb14p tb14 t14 vdd vdd pmos_lvt l=20n nfin=1     $ static inverter: minimum
Nb14n tb14 t14 vss vss nmos_lvt l=20n nfin=1     $ static inverter: minimum
Npip14 gip14 tb14 rip vss nmos_slvt l=20n nfin=1 $ as Npip0
Ndip14 gip14 t14 vss vss nmos_lvt l=20n nfin=1   $ as Ndip0
Ntip14 sip14 gip14 vss vss nmos_lvt l=20n nfin=8 $ as Ntip0
Nip14a outn fip sip14 vss nmos_slvt l=20n nfin=4 $ as Nip0a
Nip14b outp fin sip14 vss nmos_slvt l=20n nfin=4 $ as Nip0a
Npin14 gin14 tb14 rin vss nmos_slvt l=20n nfin=1 $ as Npip0
Ndin14 gin14 t14 vss vss nmos_lvt l=20n nfin=1   $ as Ndip0
Ntin14 sin14 gin14 vss vss nmos_lvt l=20n nfin=8 $ as Ntip0
Nin14a outn fin sin14 vss nmos_slvt l=20n nfin=4 $ as Nip0a
Nin14b outp fip sin14 vss nmos_slvt l=20n nfin=4 $ as Nip0a
Npqp14 gqp14 t14 rqp vss nmos_slvt l=20n nfin=1  $ as Npip0
Ndqp14 gqp14 tb14 vss vss nmos_lvt l=20n nfin=1  $ as Ndip0
Ntqp14 sqp14 gqp14 vss vss nmos_lvt l=20n nfin=8 $ as Ntip0
Nqp14a outn fqp sqp14 vss nmos_slvt l=20n nfin=4 $ as Nip0a
Nqp14b outp fqn sqp14 vss nmos_slvt l=20n nfin=4 $ as Nip0a
Npqn14 gqn14 t14 rqn vss nmos_slvt l=20n nfin=1  $ as Npip0
Ndqn14 gqn14 tb14 vss vss nmos_lvt l=20n nfin=1  $ as Ndip0
Ntqn14 sqn14 gqn14 vss vss nmos_lvt l=20n nfin=8 $ as Ntip0
Nqn14a outn fqn sqn14 vss nmos_slvt l=20n nfin=4 $ as Nip0a
Nqn14b outp fqp sqn14 vss nmos_slvt l=20n nfin=4 $ as Nip0a

* ---- UNIT 15 ----
Nb15p tb15 t15 vdd vdd pmos_lvt l=20n nfin=1     $ static inverter: minimum
Nb15n tb15 t15 vss vss nmos_lvt l=20n nfin=1     $ static inverter: minimum
Npip15 gip15 tb15 rip vss nmos_slvt l=20n nfin=1 $ as Npip0
Ndip15 gip15 t15 vss vss nmos_lvt l=20n nfin=1   $ as Ndip0
Ntip15 sip15 gip15 vss vss nmos_lvt l=20n nfin=8 $ as Ntip0
Nip15a outn fip sip15 vss nmos_slvt l=20n nfin=4 $ as Nip0a
Nip15b outp fin sip15 vss nmos_slvt l=20n nfin=4 $ as Nip0a
Npin15 gin15 tb15 rin vss nmos_slvt l=20n nfin=1 $ as Npip0
Ndin15 gin15 t15 vss vss nmos_lvt l=20n nfin=1   $ as Ndip0
Ntin15 sin15 gin15 vss vss nmos_lvt l=20n nfin=8 $ as Ntip0
Nin15a outn fin sin15 vss nmos_slvt l=20n nfin=4 $ as Nip0a
Nin15b outp fip sin15 vss nmos_slvt l=20n nfin=4 $ as Nip0a
Npqp15 gqp15 t15 rqp vss nmos_slvt l=20n nfin=1  $ as Npip0
Ndqp15 gqp15 tb15 vss vss nmos_lvt l=20n nfin=1  $ as Ndip0
Ntqp15 sqp15 gqp15 vss vss nmos_lvt l=20n nfin=8 $ as Ntip0
Nqp15a outn fqp sqp15 vss nmos_slvt l=20n nfin=4 $ as Nip0a
Nqp15b outp fqn sqp15 vss nmos_slvt l=20n nfin=4 $ as Nip0a
Npqn15 gqn15 t15 rqn vss nmos_slvt l=20n nfin=1  $ as Npip0
Ndqn15 gqn15 tb15 vss vss nmos_lvt l=20n nfin=1  $ as Ndip0
Ntqn15 sqn15 gqn15 vss vss nmos_lvt l=20n nfin=8 $ as Ntip0
Nqn15a outn fqn sqn15 vss nmos_slvt l=20n nfin=4 $ as Nip0a
Nqn15b outp fqp sqn15 vss nmos_slvt l=20n nfin=4 $ as Nip0a

* ---- WIRE LOADS ----
Cwop outp vss {(cnet + cdfin*216)*wire}
Cwon outn vss {(cnet + cdfin*216)*wire}
Cwip ip vss {cnet*wire}
Cwfip fip vss {(cnet + cgfin*108)*wire}
Cwin in vss {cnet*wire}
Cwfin fin vss {(cnet + cgfin*108)*wire}
Cwqp qp vss {cnet*wire}
Cwfqp fqp vss {(cnet + cgfin*108)*wire}
Cwqn qn vss {cnet*wire}
Cwfqn fqn vss {(cnet + cgfin*108)*wire}
Cwsi si vss {(cnet + cgfin*12)*wire}
Cwsq sq vss {(cnet + cgfin*12)*wire}
Cwsib sib vss {(cnet + cdfin*2 + cgfin*10)*wire}
Cwsqb sqb vss {(cnet + cdfin*2 + cgfin*10)*wire}
Cwrip rip vss {(cnet + cdfin*26)*wire}
Cwrin rin vss {(cnet + cdfin*26)*wire}
Cwrqp rqp vss {(cnet + cdfin*26)*wire}
Cwrqn rqn vss {(cnet + cdfin*26)*wire}
Cwnb nb vss {(cnet + cdfin*32)*wire}
Cwt0 t0 vss {(cnet + cgfin*6)*wire}
Cwtb0 tb0 vss {(cnet + cdfin*2 + cgfin*4)*wire}
Cwgip0 gip0 vss {(cnet + cdfin*2 + cgfin*8)*wire}
Cwsip0 sip0 vss {(cnet + cdfin*16)*wire}
Cwgin0 gin0 vss {(cnet + cdfin*2 + cgfin*8)*wire}
Cwsin0 sin0 vss {(cnet + cdfin*16)*wire}
Cwgqp0 gqp0 vss {(cnet + cdfin*2 + cgfin*8)*wire}
Cwsqp0 sqp0 vss {(cnet + cdfin*16)*wire}
Cwgqn0 gqn0 vss {(cnet + cdfin*2 + cgfin*8)*wire}
Cwsqn0 sqn0 vss {(cnet + cdfin*16)*wire}
Cwt1 t1 vss {(cnet + cgfin*6)*wire}
Cwtb1 tb1 vss {(cnet + cdfin*2 + cgfin*4)*wire}
Cwgip1 gip1 vss {(cnet + cdfin*2 + cgfin*8)*wire}
Cwsip1 sip1 vss {(cnet + cdfin*16)*wire}
Cwgin1 gin1 vss {(cnet + cdfin*2 + cgfin*8)*wire}
Cwsin1 sin1 vss {(cnet + cdfin*16)*wire}
Cwgqp1 gqp1 vss {(cnet + cdfin*2 + cgfin*8)*wire}
Cwsqp1 sqp1 vss {(cnet + cdfin*16)*wire}
Cwgqn1 gqn1 vss {(cnet + cdfin*2 + cgfin*8)*wire}
Cwsqn1 sqn1 vss {(cnet + cdfin*16)*wire}
Cwt2 t2 vss {(cnet + cgfin*6)*wire}
Cwtb2 tb2 vss {(cnet + cdfin*2 + cgfin*4)*wire}
Cwgip2 gip2 vss {(cnet + cdfin*2 + cgfin*8)*wire}
Cwsip2 sip2 vss {(cnet + cdfin*16)*wire}
Cwgin2 gin2 vss {(cnet + cdfin*2 + cgfin*8)*wire}
Cwsin2 sin2 vss {(cnet + cdfin*16)*wire}
Cwgqp2 gqp2 vss {(cnet + cdfin*2 + cgfin*8)*wire}
Cwsqp2 sqp2 vss {(cnet + cdfin*16)*wire}
Cwgqn2 gqn2 vss {(cnet + cdfin*2 + cgfin*8)*wire}
Cwsqn2 sqn2 vss {(cnet + cdfin*16)*wire}
Cwt3 t3 vss {(cnet + cgfin*6)*wire}
Cwtb3 tb3 vss {(cnet + cdfin*2 + cgfin*4)*wire}
Cwgip3 gip3 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsip3 sip3 vss {(cnet + cdfin*12)*wire}
Cwgin3 gin3 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsin3 sin3 vss {(cnet + cdfin*12)*wire}
Cwgqp3 gqp3 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsqp3 sqp3 vss {(cnet + cdfin*12)*wire}
Cwgqn3 gqn3 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsqn3 sqn3 vss {(cnet + cdfin*12)*wire}
Cwt4 t4 vss {(cnet + cgfin*6)*wire}
Cwtb4 tb4 vss {(cnet + cdfin*2 + cgfin*4)*wire}
Cwgip4 gip4 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsip4 sip4 vss {(cnet + cdfin*12)*wire}
Cwgin4 gin4 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsin4 sin4 vss {(cnet + cdfin*12)*wire}
Cwgqp4 gqp4 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsqp4 sqp4 vss {(cnet + cdfin*12)*wire}
Cwgqn4 gqn4 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsqn4 sqn4 vss {(cnet + cdfin*12)*wire}
Cwt5 t5 vss {(cnet + cgfin*6)*wire}
Cwtb5 tb5 vss {(cnet + cdfin*2 + cgfin*4)*wire}
Cwgip5 gip5 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsip5 sip5 vss {(cnet + cdfin*12)*wire}
Cwgin5 gin5 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsin5 sin5 vss {(cnet + cdfin*12)*wire}
Cwgqp5 gqp5 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsqp5 sqp5 vss {(cnet + cdfin*12)*wire}
Cwgqn5 gqn5 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsqn5 sqn5 vss {(cnet + cdfin*12)*wire}
Cwt6 t6 vss {(cnet + cgfin*6)*wire}
Cwtb6 tb6 vss {(cnet + cdfin*2 + cgfin*4)*wire}
Cwgip6 gip6 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsip6 sip6 vss {(cnet + cdfin*12)*wire}
Cwgin6 gin6 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsin6 sin6 vss {(cnet + cdfin*12)*wire}
Cwgqp6 gqp6 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsqp6 sqp6 vss {(cnet + cdfin*12)*wire}
Cwgqn6 gqn6 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsqn6 sqn6 vss {(cnet + cdfin*12)*wire}
Cwt7 t7 vss {(cnet + cgfin*6)*wire}
Cwtb7 tb7 vss {(cnet + cdfin*2 + cgfin*4)*wire}
Cwgip7 gip7 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsip7 sip7 vss {(cnet + cdfin*12)*wire}
Cwgin7 gin7 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsin7 sin7 vss {(cnet + cdfin*12)*wire}
Cwgqp7 gqp7 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsqp7 sqp7 vss {(cnet + cdfin*12)*wire}
Cwgqn7 gqn7 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsqn7 sqn7 vss {(cnet + cdfin*12)*wire}
Cwt8 t8 vss {(cnet + cgfin*6)*wire}
Cwtb8 tb8 vss {(cnet + cdfin*2 + cgfin*4)*wire}
Cwgip8 gip8 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsip8 sip8 vss {(cnet + cdfin*12)*wire}
Cwgin8 gin8 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsin8 sin8 vss {(cnet + cdfin*12)*wire}
Cwgqp8 gqp8 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsqp8 sqp8 vss {(cnet + cdfin*12)*wire}
Cwgqn8 gqn8 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsqn8 sqn8 vss {(cnet + cdfin*12)*wire}
Cwt9 t9 vss {(cnet + cgfin*6)*wire}
Cwtb9 tb9 vss {(cnet + cdfin*2 + cgfin*4)*wire}
Cwgip9 gip9 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsip9 sip9 vss {(cnet + cdfin*12)*wire}
Cwgin9 gin9 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsin9 sin9 vss {(cnet + cdfin*12)*wire}
Cwgqp9 gqp9 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsqp9 sqp9 vss {(cnet + cdfin*12)*wire}
Cwgqn9 gqn9 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsqn9 sqn9 vss {(cnet + cdfin*12)*wire}
Cwt10 t10 vss {(cnet + cgfin*6)*wire}
Cwtb10 tb10 vss {(cnet + cdfin*2 + cgfin*4)*wire}
Cwgip10 gip10 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsip10 sip10 vss {(cnet + cdfin*12)*wire}
Cwgin10 gin10 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsin10 sin10 vss {(cnet + cdfin*12)*wire}
Cwgqp10 gqp10 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsqp10 sqp10 vss {(cnet + cdfin*12)*wire}
Cwgqn10 gqn10 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsqn10 sqn10 vss {(cnet + cdfin*12)*wire}
Cwt11 t11 vss {(cnet + cgfin*6)*wire}
Cwtb11 tb11 vss {(cnet + cdfin*2 + cgfin*4)*wire}
Cwgip11 gip11 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsip11 sip11 vss {(cnet + cdfin*12)*wire}
Cwgin11 gin11 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsin11 sin11 vss {(cnet + cdfin*12)*wire}
Cwgqp11 gqp11 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsqp11 sqp11 vss {(cnet + cdfin*12)*wire}
Cwgqn11 gqn11 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsqn11 sqn11 vss {(cnet + cdfin*12)*wire}
Cwt12 t12 vss {(cnet + cgfin*6)*wire}
Cwtb12 tb12 vss {(cnet + cdfin*2 + cgfin*4)*wire}
Cwgip12 gip12 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsip12 sip12 vss {(cnet + cdfin*12)*wire}
Cwgin12 gin12 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsin12 sin12 vss {(cnet + cdfin*12)*wire}
Cwgqp12 gqp12 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsqp12 sqp12 vss {(cnet + cdfin*12)*wire}
Cwgqn12 gqn12 vss {(cnet + cdfin*2 + cgfin*6)*wire}
Cwsqn12 sqn12 vss {(cnet + cdfin*12)*wire}
Cwt13 t13 vss {(cnet + cgfin*6)*wire}
Cwtb13 tb13 vss {(cnet + cdfin*2 + cgfin*4)*wire}
Cwgip13 gip13 vss {(cnet + cdfin*2 + cgfin*8)*wire}
Cwsip13 sip13 vss {(cnet + cdfin*16)*wire}
Cwgin13 gin13 vss {(cnet + cdfin*2 + cgfin*8)*wire}
Cwsin13 sin13 vss {(cnet + cdfin*16)*wire}
Cwgqp13 gqp13 vss {(cnet + cdfin*2 + cgfin*8)*wire}
Cwsqp13 sqp13 vss {(cnet + cdfin*16)*wire}
Cwgqn13 gqn13 vss {(cnet + cdfin*2 + cgfin*8)*wire}
Cwsqn13 sqn13 vss {(cnet + cdfin*16)*wire}
Cwt14 t14 vss {(cnet + cgfin*6)*wire}
Cwtb14 tb14 vss {(cnet + cdfin*2 + cgfin*4)*wire}
Cwgip14 gip14 vss {(cnet + cdfin*2 + cgfin*8)*wire}
Cwsip14 sip14 vss {(cnet + cdfin*16)*wire}
Cwgin14 gin14 vss {(cnet + cdfin*2 + cgfin*8)*wire}
Cwsin14 sin14 vss {(cnet + cdfin*16)*wire}
Cwgqp14 gqp14 vss {(cnet + cdfin*2 + cgfin*8)*wire}
Cwsqp14 sqp14 vss {(cnet + cdfin*16)*wire}
Cwgqn14 gqn14 vss {(cnet + cdfin*2 + cgfin*8)*wire}
Cwsqn14 sqn14 vss {(cnet + cdfin*16)*wire}
Cwt15 t15 vss {(cnet + cgfin*6)*wire}
Cwtb15 tb15 vss {(cnet + cdfin*2 + cgfin*4)*wire}
Cwgip15 gip15 vss {(cnet + cdfin*2 + cgfin*8)*wire}
Cwsip15 sip15 vss {(cnet + cdfin*16)*wire}
Cwgin15 gin15 vss {(cnet + cdfin*2 + cgfin*8)*wire}
Cwsin15 sin15 vss {(cnet + cdfin*16)*wire}
Cwgqp15 gqp15 vss {(cnet + cdfin*2 + cgfin*8)*wire}
Cwsqp15 sqp15 vss {(cnet + cdfin*16)*wire}
Cwgqn15 gqn15 vss {(cnet + cdfin*2 + cgfin*8)*wire}
Cwsqn15 sqn15 vss {(cnet + cdfin*16)*wire}
.ends rx_pi
