* ck_buf: CML 12.5 GHz clock buffer. m scales the current, the fins and the load conductance.
*
* m = 1: 0.5 mA tail, 900 ohm loads: ~0.44 V single-ended swing (high = vdd, low ~0.26 V at tt).
* Input: CML (high = vdd, >= 0.3 V swing) or CMOS. outp in phase with inp.
* The select buffer (the last of the chain) uses a larger m: its 100 ohm loads (m = 9) give a
* ~8 ps time constant into ~80 fF per side; the retimer's buffer m = 3.5, the divider's m = 0.5-1.
.subckt ck_buf inp inn outp outn nb vdd vss params: m=1
Rp vdd outp {900*rfac/m}        $ 0.5 mA x m through 900/m: ~0.44 V swing at tt
Rn vdd outn {900*rfac/m}        $ same as Rp
Na outn inp t vss nmos_lvt l=20n nfin={40*m}   $ 12.5 uA a fin when switched: Vgs ~0.43 V leaves the tail ~0.27 V; lvt shuts the off side
Nb outp inn t vss nmos_lvt l=20n nfin={40*m}   $ same as Na
Nt t nb vss vss nmos_lvt l=20n nfin={56*m}     $ 0.5 mA x m: nb's 10 uA a fin, less ~10 % at its 0.19 V drain

* ---- wire loads: (cnet + cdfin x drain fins + cgfin x gate fins) x wire ----
Cw_ip inp vss {cgfin*40*m*wire}
Cw_in inn vss {cgfin*40*m*wire}
Cw_t  t vss {(cnet + cdfin*136*m)*wire}
Cw_op outp vss {(cnet + cdfin*40*m)*wire}
Cw_on outn vss {(cnet + cdfin*40*m)*wire}
Cw_nb nb vss {cgfin*56*m*wire}
.ends ck_buf
