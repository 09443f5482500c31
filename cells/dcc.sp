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
* ip and outp are in phase with ckin_p. nb is nb_ck, about 8.5 uA a fin at tt and following 1/R.
*
* Stage 2 switches fully only on about 0.25 V from stage 1. With 800 ohm loads stage 1 swung
* 0.18-0.20 V and stage 2 stayed at 0.22-0.28 V at speed over the six bias points, larger stage 2
* devices and current included (bias-point bench). Stage 1 therefore swings 0.25-0.29 V on 1.16 k.
* The duty per code rises as stage 1's load slows its output edge and falls as stage 2 gets
* faster, so R1 and the stage-1 tail were chosen together: the weakest seed at tt must keep 20 %
* of duty over the 127 steps (0.1575 % a step) and the strongest at ff and at ss with R -15 % must
* stay under 0.25 % a step. That allows a spread of 1.59, and the dcc bench read 0.161 % at tt and
* 0.243 % at ff, a spread of 1.51.
.subckt dcc ckin_p ckin_n ip in outp outn nb vdd vss

* ---- INPUT TERMINATION ----
Rtp ckin_p cm {50*rfac}         $ match the bench's 50 ohm source per side
Rtn ckin_n cm {50*rfac}         $ match the bench's 50 ohm source per side
Ccm cm vss {1p*cfac}            $ centre node: 13 ohm at 12.5 GHz for common-mode noise, no DC path: the source sets the common mode

* ---- STAGE 1 ----
R1p vdd ip {1160*rfac}          $ 306 uA x 1.16 k: 0.28 V at speed at tt, 0.25 V at ss
R1n vdd in {1160*rfac}          $ same as R1p
N1a in ckin_p t1 vss nmos_slvt l=20n nfin=40   $ 3.8 uA a fin near the crossing: near weak inversion, so gm tracks best over corners
N1b ip ckin_n t1 vss nmos_slvt l=20n nfin=40   $ same as N1a
N1t t1 nb vss vss nmos_lvt l=20n nfin=36       $ 306 uA at tt: on 32 fins R1 had to be lower for the same duty per code, and stage 1 swung less

* ---- STAGE 2 ----
R2p vdd outp {950*rfac}         $ 508 uA x 950: 0.36 V at speed at tt, 0.30 V at ss
R2n vdd outn {950*rfac}         $ same as R2p
N2a outn ip t2 vss nmos_slvt l=20n nfin=64     $ 4 uA a fin near the crossing, so stage 1's 0.25 V shuts the off side
N2b outp in t2 vss nmos_slvt l=20n nfin=64     $ same as N2a
N2t t2 nb vss vss nmos_lvt l=20n nfin=60       $ 508 uA at tt: the taper's 160-fin pair takes this much for 0.3 V at 12.5 GHz
* The stage-2 pair is slvt, not lvt. At code -64 at ss with R -15 % the DAC pulls ip about 0.1 V
* down, and behind an lvt pair the tail then left saturation, which stretched one seed's duty
* per code to 0.267 % (dcc bench, seed 4).

* ---- WIRE LOADS ----
Cw_ckp ckin_p vss {(cnet + cgfin*40)*wire}
Cw_ckn ckin_n vss {(cnet + cgfin*40)*wire}
Cw_cm  cm vss {cnet*wire}
Cw_t1  t1 vss {(cnet + cdfin*116)*wire}
Cw_ip  ip vss {(cnet + cdfin*40 + cgfin*64)*wire}
Cw_in  in vss {(cnet + cdfin*40 + cgfin*64)*wire}
Cw_t2  t2 vss {(cnet + cdfin*188)*wire}
Cw_op  outp vss {(cnet + cdfin*64)*wire}
Cw_on  outn vss {(cnet + cdfin*64)*wire}
.ends dcc
