* dcc: CML duty-cycle corrector, the first two stages of the 12.5 GHz clock path
.subckt dcc ckin_p ckin_n ip in outp outn nb vdd vss

* ---- INPUT TERMINATION ----
Rtp ckin_p cm {50*rfac}         $ match the bench's 50 ohm source per side
Rtn ckin_n cm {50*rfac}         $ match the bench's 50 ohm source per side
Ccm cm vss {1p*cfac}            $ centre node: 13 ohm at 12.5 GHz for common-mode noise, no DC path: the source sets the common mode

* ---- STAGE 1 ----
* A current sets the offset, not a voltage, so the load's spread cancels (dcc_dac's dI on ip/in
* reads as dI/gm at the input, and offset over swing is dI/I_tail).
* Stage 2 switches fully only on about 0.25 V, hence 1.16 k and 0.25-0.29 V here. On 800 ohm this
* stage swung 0.18-0.20 V and stage 2 reached 0.22-0.28 V at speed over the six bias points, even
* with larger devices and current.
* R1 and the tail were chosen together, because the duty per code rises as this stage's edge slows
* and falls as stage 2 gets faster. The weakest seed at tt needs 0.1575 % a step (20 % over 127
* steps) and the strongest at ff and at ss with R -15 % at most 0.25 %, a spread of 1.59. The dcc
* bench read 0.173-0.196 % at tt, ss and ff and 0.167-0.233 % at ss with R -15 %, seeds 0-4.
R1p vdd ip {1160*rfac}          $ 306 uA x 1.16 k: 0.28 V at speed at tt, 0.25 V at ss
R1n vdd in {1160*rfac}          $ same as R1p
N1a in ckin_p t1 vss nmos_slvt l=20n nfin=40   $ 3.8 uA a fin near the crossing: near weak inversion, so gm tracks best over corners
N1b ip ckin_n t1 vss nmos_slvt l=20n nfin=40   $ same as N1a
N1t t1 nb vss vss nmos_lvt l=20n nfin=36       $ 306 uA at tt: on 32 fins R1 had to be lower for the same duty per code, and stage 1 swung less

* ---- STAGE 2 ----
* limiting, full swing for the ck_buf chain
R2p vdd outp {950*rfac}         $ 508 uA x 950: 0.36 V at speed at tt, 0.30 V at ss
R2n vdd outn {950*rfac}         $ same as R2p
* The pair is slvt, not lvt. At code -64 at ss with R -15 % the DAC pulls ip about 0.1 V down, and
* behind an lvt pair the tail then left saturation (seed 4's duty per code 0.267 % in the dcc bench).
N2a outn ip t2 vss nmos_slvt l=20n nfin=64     $ 4 uA a fin near the crossing, so stage 1's 0.25 V shuts the off side
N2b outp in t2 vss nmos_slvt l=20n nfin=64     $ same as N2a
N2t t2 nb vss vss nmos_lvt l=20n nfin=60       $ 508 uA at tt: the taper's 160-fin pair takes this much for 0.3 V at 12.5 GHz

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
