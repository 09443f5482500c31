* div_chain: the divider chain from the 12.5 GHz select clock down to the word clock.
*   ck12p/ck12n  CML 12.5 GHz clock: in the lane the divider's own buffered clock ckd (clk_front)
*   por          power-on reset, active high: qp of cml_div2 low (ck6 low), every q low
*   nb           tail bias for cml_div2 and cml2cmos: the latch stacks' nb_rt from the bias cell
*   ck6/ck6b     6.25 GHz CMOS (ck6 in phase with cml_div2 qp; edges follow ck12p rising edges)
*   ck3/ck3b     3.125 GHz, toggles on ck6 rising edges: the 8:4 outputs then change ~31-55 ps
*                after a ck6 rising edge and the 4:2 stage samples them at the next one, 160 ps
*                later (on ck6b they came 20 ps before the 4:2 sampling edge at ss and failed)
*   ck1g56/b     1.5625 GHz, toggles on ck3 falling edges
*   ckword/b     781.25 MHz, toggles on ck1g56 falling edges
* After por falls, ck6 first rises, so each clk_div2 sees its first rising clock edge half its
* input period after the chain starts: every divider starts with the same phase after every por.
.subckt div_chain ck12p ck12n por nb ck6 ck6b ck3 ck3b ck1g56 ck1g56b ckword ckwordb vdd vss
Xd12 ck12p ck12n q6p q6n por nb vdd vss cml_div2
Xcv q6p q6n ck6 ck6b nb vdd vss cml2cmos
Xd6 ck6 ck3 ck3b por vdd vss clk_div2
Xd3 ck3b ck1g56 ck1g56b por vdd vss clk_div2
Xd1 ck1g56b ckword ckwordb por vdd vss clk_div2
* CML link cml_div2 -> cml2cmos (one local net each side; the pins' fins are in the cells)
Cq6p q6p vss {(cnet + cgfin*4)*wire}
Cq6n q6n vss {(cnet + cgfin*4)*wire}
.ends div_chain
