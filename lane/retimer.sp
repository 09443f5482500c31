* retimer: half-rate tap generation, nine cml_latch on alternate phases of the retimer clock
.subckt retimer ep en op on ckp ckn nb main_e_p main_e_n main_o_p main_o_n pre_e_p pre_e_n
+ pre_o_p pre_o_n post_e_p post_e_n post_o_p post_o_n vdd vss

* A latch transparent in H (ckp high) takes ck = ckp, ckb = ckn, and one transparent in L the reverse.

* ---- CAPTURE PAIR ----
* transparent in L, holding through H
XcE ep en ckn ckp ce_p ce_n nb vdd vss cml_latch
XcO op on ckn ckp co_p co_n nb vdd vss cml_latch

* ---- EVEN PATH ----
XdE ce_p ce_n ckp ckn pre_o_p pre_o_n nb vdd vss cml_latch
XfE pre_o_p pre_o_n ckn ckp main_e_p main_e_n nb vdd vss cml_latch
XgE main_e_p main_e_n ckp ckn post_o_p post_o_n nb vdd vss cml_latch

* ---- ODD PATH ----
XdO co_p co_n ckp ckn do_p do_n nb vdd vss cml_latch
XfO do_p do_n ckn ckp pre_e_p pre_e_n nb vdd vss cml_latch
XgO pre_e_p pre_e_n ckp ckn main_o_p main_o_n nb vdd vss cml_latch
XhO main_o_p main_o_n ckn ckp post_e_p post_e_n nb vdd vss cml_latch
.ends retimer
