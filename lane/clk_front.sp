* clk_front: the 12.5 GHz clock path from the bench's input to the select buffer, the retimer's
* buffer and the divider's buffers.
*   ckin_p/n -> dcc (50 ohm termination, linear stage with offset injection, limiting stage)
*            -> ck_buf m=mb1 (4, the taper) -+-> ck_buf m=2.5 -> ck_buf m=msel (9, the select buffer) -> ck12p/ck12n
*                                            +-> ck_buf m=4 (the retimer's buffer) -> ckr_p/ckr_n
*   ck12p/n -> four light ck_buf (m = 0.5, 0.5, 0.5, 1; the last one's outputs crossed) -> ckd_p/ckd_n
* dcc_dac sets the offset from the static two's complement code dcc6..dcc0 (higher code: ck12p high
* longer).
* ck12p/ck12n: the select net: the three tx_slice select pairs (~70 fF a side at wire_out = 2), the
* divider's first buffer and dcc_cmp. msel scales the select buffer for that load.
* ckr_p/ckr_n: the retimer's nine cml_latch clocks (~21 fF a side), on their own buffer one stage
* earlier than the select buffer, so that the retimer's edges lead the select edges by 7.7 / 8.7 /
* 9.9 ps at ff / tt / ss (8.1 ps at ss_rc; timing bench, d = 0 run): with the three-stage predrivers'
* delay after them the streams settle about in the middle of their slots. The select buffer's driver
* (m = 2.5) and the retimer's buffer (m = 4) set that lead. A longer lead also puts the 4:2 outputs
* later in the capture window (ckd below), which costs capture margin at ss as much.
* On the select net itself (the retimer clocked from ck12) the main streams settled past
* 80 % only 4.7 ps after their slot opened at ss (notes/failures.md); off it, the select net is
* lighter (ck12 swings 0.34 V at ss in the timing bench, 0.33 V before). The taper stage alone drove
* the retimer with 0.24 V at ss (its load then ~920 fins), hence the retimer's own buffer.
* ckd_p/ckd_n: the divider's own 12.5 GHz clock. On the loaded select net the swing fell to 0.34 V at
* ss and cml_div2 stopped dividing (notes/failures.md); its own buffers give it the full swing and
* sharp edges. ckd is ck12 inverted and four light buffers later: that places the 4:2 stage's output
* changes 40-44 ps after the retimer's capture pair closes at tt (the middle of its 80 ps window; 27-30
* ps at ff, 60-70 ps at ss, timing bench), where two buffers off the taper left 5.6 ps of capture
* margin at ff (CI of 2026-12-20).
* dcc_up: dcc_cmp low-passes ck12p/ck12n at the select buffer's output and compares the means: 1 when
* the duty of ck12p is above 50 % (the loop then steps the code down). Its 10 k inputs are part of the
* select net's load.
.subckt clk_front ckin_p ckin_n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 nb ck12p ck12n ckr_p ckr_n ckd_p ckd_n dcc_up vdd vss params: msel=9 mb1=4
Xdcc ckin_p ckin_n ip in d2p d2n nb vdd vss dcc
Xdac dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 ip in nb vdd vss dcc_dac
Xb1 d2p d2n b1p b1n nb vdd vss ck_buf m={mb1}          $ taper: 2 mA, 225 ohm into the two 100-160 fin pairs after it
Xb2 b1p b1n b2p b2n nb vdd vss ck_buf m=2.5            $ select buffer's driver: 1.25 mA, 360 ohm into its 360-fin pair; its delay sets the lead above
Xsel b2p b2n ck12p ck12n nb vdd vss ck_buf m={msel}    $ select buffer: 4.5 mA, 100 ohm into ~80 fF a side (select pairs, own drains, dvb, dcc_cmp): ~8 ps RC
Xrtb b1p b1n ckr_p ckr_n nb vdd vss ck_buf m=4         $ retimer's buffer: 2 mA, 225 ohm into ~25 fF a side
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
Xcmp ck12p ck12n dcc_up nb vdd vss dcc_cmp             $ duty sense on the select net itself (R3): what the select switches see
.ends clk_front
