* div_chain: the divider chain from the 12.5 GHz select clock down to the word clock
.subckt div_chain ck12p ck12n por nb ck6 ck6b ck3 ck3b ck1g56 ck1g56b ckword ckwordb vdd vss

* ---- CML DIVIDER ----
Xd12 ck12p ck12n q6p q6n por nb vdd vss cml_div2
Xcv q6p q6n ck6 ck6b nb vdd vss cml2cmos

* ---- CMOS DIVIDERS ----
* ck3 is divided from ck6, not ck6b. On ck6b the 8:4 outputs changed 20 ps before the 4:2 stage's
* sampling edge at ss, and the 4:2 stage failed.
Xd6 ck6 ck3 ck3b por vdd vss clk_div2
Xd3 ck3b ck1g56 ck1g56b por vdd vss clk_div2
Xd1 ck1g56b ckword ckwordb por vdd vss clk_div2

* ---- WIRE LOADS ----
* CML link to cml2cmos, one local net a side (the pins' fins are in the cells)
Cq6p q6p vss {(cnet + cgfin*4)*wire}
Cq6n q6n vss {(cnet + cgfin*4)*wire}
.ends div_chain
