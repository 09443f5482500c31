* tx_lane: the whole sprtx transmitter lane, from d[15:0] at 1.5625 Gb/s to the pads
.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck1g56 ckword
+ ckin_p ckin_n iref por dp_rst
+ main0 main1 main2 main3 main4 main5 pre0 pre1 pre2 pre3 post0 post1 post2 post3 post4
+ dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 dcc_up txp txn vdd vss

* ---- SUPPLY SENSES ----
* Each block takes vdd through its own 0 V source, so that the lane bench can print every block's
* supply current beside the budget.
Vck  vdd vdd_ck  0
Vdiv vdd vdd_div 0
Vser vdd vdd_ser 0
Vrt  vdd vdd_rt  0
Vout vdd vdd_out 0
Vbia vdd vdd_bia 0

* ---- BIAS ----
Xbias iref nb_ck nb_rt nb_pd nb_dac nb_dcc vdd_bia vss bias

* ---- CLOCK FRONT ----
Xck  ckin_p ckin_n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 nb_ck ck12p ck12n ckr_p ckr_n ckd_p ckd_n dcc_up vdd_ck vss clk_front

* ---- DIVIDERS ----
Xdiv ckd_p ckd_n por nb_rt ck6 ck6b ck3 ck3b ck1g56 ck1g56b ckword ckwordb vdd_div vss div_chain

* ---- SERIALIZER ----
Xser d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck1g56 ck1g56b ck3 ck3b ck6 ck6b dp_rst
+ ep en op on vdd_ser vss ser16to2

* ---- RETIMER ----
Xrt  ep en op on ckr_p ckr_n nb_rt main_e_p main_e_n main_o_p main_o_n pre_e_p pre_e_n pre_o_p pre_o_n
+ post_e_p post_e_n post_o_p post_o_n vdd_rt vss retimer

* ---- OUTPUT STAGE ----
Xout main_e_p main_e_n main_o_p main_o_n pre_e_p pre_e_n pre_o_p pre_o_n post_e_p post_e_n post_o_p post_o_n
+ ck12p ck12n main0 main1 main2 main3 main4 main5 pre0 pre1 pre2 pre3 post0 post1 post2 post3 post4
+ nb_pd nb_dac txp txn vdd_out vss tx_out

* ---- WORD CLOCK LOADS ----
* The logic's clock-tree input on ck1g56 and ckword, root buffers and port wire, as the logic's routed
* flow extracts it at its fast corner (flow bench, 2026-12-21: 1.59 and 6.48 fF).
Cck1g56 ck1g56 vss {1.6f*wire}
Cckword ckword vss {6.5f*wire}

* ---- DECOUPLING ----
Xdec vdd vss decap
.ends tx_lane
