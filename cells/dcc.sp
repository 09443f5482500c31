* dcc: CML duty-cycle corrector, the first two stages of the 12.5 GHz clock path.
*
* The bench's 12.5 GHz clock arrives through 50 ohm per side (400 mVppd, common mode 0.50 V set
* by the bench's source). Each input is terminated with 50 ohm to a centre node that carries
* 1 pF to vss and no DC path, so the common mode stays the source's.
*
* Stage 1 is a linear pair: near the crossing its differential output follows the input ramp.
* dcc_dac sinks a signed differential current from ip/in (the stage-1 outputs), which is the same
* as an input offset of dI/gm; on the input's finite slope that offset moves both crossings of
* the clock, in opposite directions, so the duty moves. A current, not a voltage, sets the offset:
* the load resistor spread cancels out (offset/swing = dI/I_tail).
* Stage 2 is a limiting CML stage that restores a full swing (high = vdd) for the ck_buf chain.
*
* Ports: ckin_p ckin_n  clock in, from the bench through 50 ohm per side
*        ip in          stage-1 outputs, the offset injection nodes (ip in phase with ckin_p)
*        outp outn      CML out, high ~vdd, ~0.33 V single-ended swing at tt, in phase with ckin_p
*        nb             bias: gate of an nmos_lvt diode at 10 uA a fin
.subckt dcc ckin_p ckin_n ip in outp outn nb vdd vss

* ---- input termination: 50 ohm per side to an AC-grounded centre node ----
Rtp ckin_p cm {50*rfac}         $ match the bench's 50 ohm source per side
Rtn ckin_n cm {50*rfac}         $ match the bench's 50 ohm source per side
Ccm cm vss {1p*cfac}            $ centre node: 13 ohm at 12.5 GHz for common-mode noise, no DC path: the source sets the common mode

* ---- stage 1: linear pair, offset injection at its drains ----
R1p vdd ip {800*rfac}           $ 320 uA x 800 = 0.26 V swing: enough to switch stage 2 fully, drains stay >= 0.35 V
R1n vdd in {800*rfac}           $ same as R1p
N1a in ckin_p t1 vss nmos_slvt l=20n nfin=32   $ 5 uA a fin near the crossing: near weak inversion, so gm tracks best over corners
N1b ip ckin_n t1 vss nmos_slvt l=20n nfin=32   $ same as N1a
N1t t1 nb vss vss nmos_lvt l=20n nfin=32       $ 320 uA tail: three times the DAC's full scale, so the pair stays out of limiting

* ---- stage 2: limiting CML stage, high = vdd ----
R2p vdd outp {1000*rfac}        $ 400 uA x 1 k: 0.33 V swing at 12.5 GHz (not settled), enough to switch the first ck_buf
R2n vdd outn {1000*rfac}        $ same as R2p
N2a outn ip t2 vss nmos_lvt l=20n nfin=48      $ 8 uA a fin when switched: t2 near 0.3 V; lvt, so stage 1's 0.26 V swing shuts the off side
N2b outp in t2 vss nmos_lvt l=20n nfin=48      $ same as N2a
N2t t2 nb vss vss nmos_lvt l=20n nfin=40       $ 400 uA tail

* ---- wire loads: (cnet + cdfin x drain fins + cgfin x gate fins) x wire ----
Cw_ckp ckin_p vss {(cnet + cgfin*32)*wire}
Cw_ckn ckin_n vss {(cnet + cgfin*32)*wire}
Cw_cm  cm vss {cnet*wire}
Cw_t1  t1 vss {(cnet + cdfin*96)*wire}
Cw_ip  ip vss {(cnet + cdfin*32 + cgfin*48)*wire}
Cw_in  in vss {(cnet + cdfin*32 + cgfin*48)*wire}
Cw_t2  t2 vss {(cnet + cdfin*136)*wire}
Cw_op  outp vss {(cnet + cdfin*48)*wire}
Cw_on  outn vss {(cnet + cdfin*48)*wire}
.ends dcc
