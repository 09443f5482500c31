* ck_buf: CML 12.5 GHz clock buffer
.subckt ck_buf inp inn outp outn nb vdd vss params: m=1

* ---- STAGE ----
Rp vdd outp {900*rfac/m}        $ 0.5 mA x m through 900/m: ~0.44 V swing at tt
Rn vdd outn {900*rfac/m}        $ same as Rp
Na outn inp t vss nmos_lvt l=20n nfin={40*m}   $ 12.5 uA a fin when switched: Vgs ~0.43 V leaves the tail ~0.27 V; lvt shuts the off side
Nb outp inn t vss nmos_lvt l=20n nfin={40*m}   $ same as Na
Nt t nb vss vss nmos_lvt l=20n nfin={56*m}     $ 0.5 mA x m: nb's 10 uA a fin, less ~10 % at its 0.19 V drain

* ---- WIRE LOADS ----
Cw_ip inp vss {cgfin*40*m*wire}
Cw_in inn vss {cgfin*40*m*wire}
Cw_t  t vss {(cnet + cdfin*136*m)*wire}
Cw_op outp vss {(cnet + cdfin*40*m)*wire}
Cw_on outn vss {(cnet + cdfin*40*m)*wire}
Cw_nb nb vss {cgfin*56*m*wire}
.ends ck_buf
