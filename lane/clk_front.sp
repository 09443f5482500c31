* clk_front: the 12.5 GHz clock path from the input to the select, retimer and divider buffers
.subckt clk_front ckin_p ckin_n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 nb ck12p ck12n ckr_p ckr_n ckd_p ckd_n dcc_up vdd vss params: msel=9 mb1=4

* ---- DUTY CORRECTOR ----
Xdcc ckin_p ckin_n ip in d2p d2n nb vdd vss dcc
Xdac dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 ip in nb vdd vss dcc_dac

* ---- SELECT AND RETIMER BUFFERS ----
Xb1 d2p d2n b1p b1n nb vdd vss ck_buf m={mb1}          $ taper: 2 mA, 225 ohm into the two 100-160 fin pairs after it
Xb2 b1p b1n b2p b2n nb vdd vss ck_buf m=2.5            $ select buffer's driver: 1.25 mA, 360 ohm into its 360-fin pair; its delay sets the lead above
Xsel b2p b2n ck12p ck12n nb vdd vss ck_buf m={msel}    $ select buffer: 4.5 mA, 100 ohm into ~80 fF a side (select pairs, own drains, dvb, dcc_cmp): ~8 ps RC
* The retimer has its own buffer off the taper, one stage ahead of the select buffer, so that its
* streams settle near the middle of their slots after the predrivers. Clocked from ck12 itself, the
* main streams settled past 80 % only 4.7 ps after their slot opened at ss. Off it, the select net is
* lighter (ck12 swings 0.34 V at ss in the timing bench, 0.33 V before), and the taper alone drove
* the retimer (~920 fins) with 0.24 V at ss. A longer lead also puts the 4:2 outputs later in the
* capture window, which costs capture margin at ss as much.
Xrtb b1p b1n ckr_p ckr_n nb vdd vss ck_buf m=4         $ retimer's buffer: 2 mA, 225 ohm into ~25 fF a side

* ---- DIVIDER BUFFERS ----
* The divider has its own buffers, because on the loaded select net its clock fell to 0.34 V at ss
* and cml_div2 stopped dividing. Four light stages place the 4:2 outputs in the middle of the
* retimer's capture window, where two buffers off the taper left 5.6 ps of capture margin at ff (CI
* of 2026-12-20).
Xdvb ck12p ck12n dv1p dv1n nb vdd vss ck_buf m=0.5     $ divider clock: 0.25 mA, 20 fins on the select net
Xdv2 dv1p dv1n dv2p dv2n nb vdd vss ck_buf m=0.5       $ a few ps a stage: 1.8 k into the next 20-fin pair
Xdv3 dv2p dv2n dv3p dv3n nb vdd vss ck_buf m=0.5       $ as Xdv2
Xdv4 dv3p dv3n ckd_n ckd_p nb vdd vss ck_buf m=1       $ into cml_div2's clock pins, outputs crossed: ckd is ck12 inverted
Cdv1p dv1p vss {cnet*wire}
Cdv1n dv1n vss {cnet*wire}
Cdv2p dv2p vss {cnet*wire}
Cdv2n dv2n vss {cnet*wire}
Cdv3p dv3p vss {cnet*wire}
Cdv3n dv3n vss {cnet*wire}

* ---- DUTY SENSE ----
Xcmp ck12p ck12n dcc_up nb vdd vss dcc_cmp             $ duty sense on the select net itself (R3): what the select switches see
.ends clk_front
