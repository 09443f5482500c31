* retimer: half-rate tap generation (design review R2). Nine cml_latch on alternate phases of the
* retimer clock ckp/ckn (clk_front's ckr: the select clock ck12's phase, one buffer delay earlier).
* E = (ep,en), O = (op,on): 12.5 Gb/s CMOS from the 4:2 stage, changing together every 80 ps.
* H = ckp high (even slot), L = ckp low (odd slot). E[k] = b[2k], O[k] = b[2k+1].
* The capture pair cE, cO is transparent in L and holds E[k+1], O[k+1] through H_k: the 4:2 outputs
* see one closing edge per period (ckp rising), so they may change anywhere in the 80 ps but near it.
* Then each latch on the other phase moves a stream by one slot (1 UI):
*   stream  value in its slot   latch (transparent)  input   stable through
*   pre_o   E[k+1] in L_k        dE (H)               cE      L
*   main_e  E[k]   in H_k        fE (L)               dE      H
*   post_o  E[k]   in L_k        gE (H)               fE      L
*   pre_e   O[k]   in H_k        fO (L)               dO      H
*   main_o  O[k]   in L_k        gO (H)               fO      L
*   post_e  O[k-1] in H_k        hO (L)               gO      H
* Every stream is the output of a latch that holds through its slot, and changes one clock-to-q
* after the other phase begins. The retimer clock comes from its own buffer beside the select
* buffer's driver (lane/clk_front.sp): each stream leaves one buffer delay ahead of the select clock,
* so that after its predriver it settles near the middle of its slot (timing bench, slot margin).
* A latch transparent in H takes ck = ckp, ckb = ckn; one transparent in L the reverse.
.subckt retimer ep en op on ckp ckn nb main_e_p main_e_n main_o_p main_o_n pre_e_p pre_e_n
+ pre_o_p pre_o_n post_e_p post_e_n post_o_p post_o_n vdd vss
* capture pair, transparent in L, holding through H
XcE ep en ckn ckp ce_p ce_n nb vdd vss cml_latch
XcO op on ckn ckp co_p co_n nb vdd vss cml_latch
* even path
XdE ce_p ce_n ckp ckn pre_o_p pre_o_n nb vdd vss cml_latch
XfE pre_o_p pre_o_n ckn ckp main_e_p main_e_n nb vdd vss cml_latch
XgE main_e_p main_e_n ckp ckn post_o_p post_o_n nb vdd vss cml_latch
* odd path
XdO co_p co_n ckp ckn do_p do_n nb vdd vss cml_latch
XfO do_p do_n ckn ckp pre_e_p pre_e_n nb vdd vss cml_latch
XgO pre_e_p pre_e_n ckp ckn main_o_p main_o_n nb vdd vss cml_latch
XhO main_o_p main_o_n ckn ckp post_e_p post_e_n nb vdd vss cml_latch
.ends retimer
