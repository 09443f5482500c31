* clk_front: the 12.5 GHz clock path from the bench's input to the select buffer.
*   ckin_p/n -> dcc (50 ohm termination, linear stage with offset injection, limiting stage)
*            -> ck_buf m=mb1 (4) -> ck_buf m=msel (12, the select buffer) -> ck12p/ck12n
* dcc_dac sets the offset from the static two's complement code dcc6..dcc0 (higher code: ck12p high
* longer). ck12p/ck12n clock the three tx_slice select pairs, the nine retimer cml_latch clocks and
* cml_div2, all on this one net; msel scales the select buffer for that load.
* ckd_p/ckd_n: the divider's own 12.5 GHz clock, two light ck_buf stages beside the select buffer off
* the same taper stage. On the loaded select net the swing fell to 0.34 V at ss and cml_div2 stopped
* dividing (notes/failures.md); its own buffers give it the full swing and sharp edges. ckd is ck12
* inverted (outputs crossed) and one buffer later: that places the 4:2 stage's output changes near the
* middle of the retimer capture window (about 40 ps after ck12p rises) at every corner, where on ck12
* itself they came 68 ps after it at ss, 8 ps from the window's end.
* dcc_up: dcc_cmp low-passes ck12p/ck12n at the select buffer's output and compares the means: 1 when
* the duty of ck12p is above 50 % (the loop then steps the code down). Its 10 k inputs are part of the
* select net's load.
.subckt clk_front ckin_p ckin_n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 nb ck12p ck12n ckd_p ckd_n dcc_up vdd vss params: msel=12 mb1=4
Xdcc ckin_p ckin_n ip in d2p d2n nb vdd vss dcc
Xdac dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 ip in nb vdd vss dcc_dac
Xb1 d2p d2n b1p b1n nb vdd vss ck_buf m={mb1}         $ taper: 2 mA, 225 ohm into the select buffer's 480-fin pair
Xdvb b1p b1n dv1p dv1n nb vdd vss ck_buf m=2        $ divider clock: 1 mA, 450 ohm into the next 80-fin pair (~4 fF)
Xdv2 dv1p dv1n ckd_n ckd_p nb vdd vss ck_buf m=2     $ second stage, outputs crossed: ckd is ck12 inverted and one buffer later
Cdv1p dv1p vss {cnet*wire}
Cdv1n dv1n vss {cnet*wire}
Xsel b1p b1n ck12p ck12n nb vdd vss ck_buf m={msel}   $ select buffer: 6 mA, 75 ohm loads: ~85 fF a side (three select pairs ~56 fF, nine latch clocks) at ~6 ps RC
Xcmp ck12p ck12n dcc_up nb vdd vss dcc_cmp             $ duty sense on the select net itself (R3): what the select switches see
.ends clk_front
