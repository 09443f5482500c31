* clk_front: the 12.5 GHz clock path from the bench's input to the select buffer.
*   ckin_p/n -> dcc (50 ohm termination, linear stage with offset injection, limiting stage)
*            -> ck_buf m=mb1 (3) -> ck_buf m=msel (6, the select buffer) -> ck12p/ck12n
* dcc_dac sets the offset from the static two's complement code dcc6..dcc0 (higher code: ck12p high
* longer). ck12p/ck12n clock the three tx_slice select pairs, the nine retimer cml_latch clocks and
* cml_div2, all on this one net; msel scales the select buffer for that load.
.subckt clk_front ckin_p ckin_n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 nb ck12p ck12n vdd vss params: msel=6 mb1=3
Xdcc ckin_p ckin_n ip in d2p d2n nb vdd vss dcc
Xdac dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 ip in nb vdd vss dcc_dac
Xb1 d2p d2n b1p b1n nb vdd vss ck_buf m={mb1}         $ taper: 1.5 mA, 300 ohm into the select buffer's 240-fin pair
Xsel b1p b1n ck12p ck12n nb vdd vss ck_buf m={msel}   $ select buffer: 3 mA at msel=6, 150 ohm loads
.ends clk_front
