* tx_out: the output-multiplexed driver of one lane
.subckt tx_out main_e_p main_e_n main_o_p main_o_n pre_e_p pre_e_n pre_o_p pre_o_n post_e_p post_e_n
+ post_o_p post_o_n ck12p ck12n main0 main1 main2 main3 main4 main5 pre0 pre1 pre2 pre3 post0 post1
+ post2 post3 post4 nb_pd nb_dac txp txn vdd vss

* ---- PREDRIVERS ----
* Sized so that the six streams cross at the slices within ~1 ps of each other at tt, ss and ff
* (timing bench).
* They share one select slot, so the slowest stream sets the early margin and the fastest the late
* one.
* main: data pair 572 fins; stages at 1.2, 3.5 and 1.6 x (0.43, 1.26 and 2.45 mA at 10 uA a tail
* fin). A 27-fin first pair keeps the latch fast; the last pair is 15 % wider than its current asks,
* so that its tail keeps its drain and the output its 0.3 V at ss_rc.
Xpd_me main_e_p main_e_n me_p me_n nb_pd vdd vss predrv m=1 i1=1.2 w1=0.6 i2=3.5 w2=1.75 i3=1.6 w3=1.15
Xpd_mo main_o_p main_o_n mo_p mo_n nb_pd vdd vss predrv m=1 i1=1.2 w1=0.6 i2=3.5 w2=1.75 i3=1.6 w3=1.15
* pre and post: data pairs 104 and 208 fins. The light first stage (0.7 x) holds them to main's delay
* and the second (1.5 x) keeps their edges sharp: the six streams crossed within 0.5 / 0.6 / 0.5 /
* 0.7 ps of each other at tt / ss / ff / ss_rc (timing bench, d = 0 run).
Xpd_re pre_e_p pre_e_n re_p re_n nb_pd vdd vss predrv m=0.4 i1=0.7 i2=1.5
Xpd_ro pre_o_p pre_o_n ro_p ro_n nb_pd vdd vss predrv m=0.4 i1=0.7 i2=1.5
Xpd_pe post_e_p post_e_n pe_p pe_n nb_pd vdd vss predrv m=0.65 i1=0.7 i2=1.5
Xpd_po post_o_p post_o_n po_p po_n nb_pd vdd vss predrv m=0.65 i1=0.7 i2=1.5

* ---- SLICES ----
* main straight, pre and post crossed
Xs_main me_p me_n mo_p mo_n ck12p ck12n tail_m dp dn vss tx_slice m=22
Xs_pre re_p re_n ro_p ro_n ck12p ck12n tail_r dn dp vss tx_slice m=4
Xs_post pe_p pe_n po_p po_n ck12p ck12n tail_p dn dp vss tx_slice m=8

* ---- TAIL DACS ----
Xd_main main0 main1 main2 main3 main4 main5 tail_m nb_dac vdd vss tail_dac unit=16
Xd_pre pre0 pre1 pre2 pre3 vss vss tail_r nb_dac vdd vss tail_dac unit=12
Xd_post post0 post1 post2 post3 post4 vss tail_p nb_dac vdd vss tail_dac unit=12

* ---- PADS ----
* T-coils with the drains (dp, dn) at their centre taps, the pads in front, the pull-ups behind
Xtcp txp dp tp vss tcoil
Xtcn txn dn tn vss tcoil
Xterm txp txn tp tn vdd vss tx_term
.ends tx_out
