* samp: StrongARM sampler and NAND SR latch
.subckt samp inp inn ck q qb vdd vss
.param nin=64 ntail=32 nx=24 npx=6 npr=8 npm=8 neq=4 nsrp=6 nsrf=1 nsrn=6

* ---- STRONGARM ----
* offset sigma at ss 2.6 mV in all (input pair 1.9, latch NMOS 1.65, latch PMOS 0.3 mV)
N1 midn inp tail vss nmos_slvt l=20n nfin={nin}      $ input pair: 11 mV x sqrt(2/64) = 1.9 mV sigma of its own
N2 midp inn tail vss nmos_slvt l=20n nfin={nin}      $ as N1
N3 outn outp midn vss nmos_slvt l=20n nfin={nx}      $ latch NMOS: 0.52 mV at the input per mV at ss; 24 fins for 1.65 mV sigma
N4 outp outn midp vss nmos_slvt l=20n nfin={nx}      $ as N3
N5 tail ck vss vss nmos_slvt l=20n nfin={ntail}      $ tail: 48 fins gain 2.3 ps at ss for 1.1 fF more on ck
N6 outn outp vdd vdd pmos_slvt l=20n nfin={npx}      $ latch PMOS: 0.05 mV at the input per mV; restores the losing output
N7 outp outn vdd vdd pmos_slvt l=20n nfin={npx}      $ as N6
* A node still charging at the next edge makes that decision lean on the last one. These precharge
* sizes hold the shift to 0.05 mV at ss, where 4 fins at the outputs left 0.36 mV and 4 at the
* middles 0.78 mV.
N8 outn ck vdd vdd pmos_slvt l=20n nfin={npr}        $ output precharge: outputs level within 0.4 mV by the next edge at ss
N9 outp ck vdd vdd pmos_slvt l=20n nfin={npr}        $ as N8
N10 midn ck vdd vdd pmos_slvt l=20n nfin={npm}       $ middle precharge
N11 midp ck vdd vdd pmos_slvt l=20n nfin={npm}       $ as N10
N20 outp ck outn vdd pmos_slvt l=20n nfin={neq}      $ output equalizer

* ---- SR LATCH ----
* outp and outn drive the device at vss of each NAND stack, whose channel is there in either state
* of the latch, so their load does not depend on the last decision.
N12 q outn vdd vdd pmos_slvt l=20n nfin={nsrp}       $ set pull-up: 6 fins here and in the stack; 4 were 1.8 ps slower, 8 0.6 ps faster
N13 q qb vdd vdd pmos_slvt l=20n nfin={nsrf}         $ feedback pull-up: only holds q through the precharge
N14 q qb sq vss nmos_slvt l=20n nfin={nsrn}          $ pull-down stack: the second NAND's fall sets the crossing
N15 sq outn vss vss nmos_slvt l=20n nfin={nsrn}      $ as N14
N16 qb outp vdd vdd pmos_slvt l=20n nfin={nsrp}      $ as N12
N17 qb q vdd vdd pmos_slvt l=20n nfin={nsrf}         $ as N13
N18 qb q sqb vss nmos_slvt l=20n nfin={nsrn}         $ as N14
N19 sqb outp vss vss nmos_slvt l=20n nfin={nsrn}     $ as N14

* ---- WIRE LOADS ----
Cinp inp vss {(cnet + cgfin*nin)*wire}
Cinn inn vss {(cnet + cgfin*nin)*wire}
Cck ck vss {(cnet + cgfin*(ntail + 2*npr + 2*npm + neq))*wire}
Ctail tail vss {(cnet + cdfin*(2*nin + ntail))*wire}
Cmidn midn vss {(cnet + cdfin*(nin + nx + npm))*wire}
Cmidp midp vss {(cnet + cdfin*(nin + nx + npm))*wire}
Coutn outn vss {(cnet + cdfin*(nx + npx + npr + neq) + cgfin*(nx + npx + nsrp + nsrn))*wire}
Coutp outp vss {(cnet + cdfin*(nx + npx + npr + neq) + cgfin*(nx + npx + nsrp + nsrn))*wire}
Csq sq vss {(cnet + cdfin*2*nsrn)*wire}
Csqb sqb vss {(cnet + cdfin*2*nsrn)*wire}
Cq q vss {(cnet + cdfin*(nsrp + nsrf + nsrn) + cgfin*(nsrf + nsrn))*wire}
Cqb qb vss {(cnet + cdfin*(nsrp + nsrf + nsrn) + cgfin*(nsrf + nsrn))*wire}
.ends samp
