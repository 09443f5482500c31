* rx_clk: the receiver's sampler clocks from the bench's I and Q, through a data PI and an edge PI
.subckt rx_clk cki_p cki_n ckq_p ckq_n pid_t0 pid_t1 pid_t2 pid_t3 pid_t4 pid_t5 pid_t6 pid_t7 pid_t8 pid_t9 pid_t10 pid_t11 pid_t12 pid_t13 pid_t14 pid_t15
+ pid_si pid_sq pie_t0 pie_t1 pie_t2 pie_t3 pie_t4 pie_t5 pie_t6 pie_t7 pie_t8 pie_t9 pie_t10 pie_t11 pie_t12 pie_t13 pie_t14 pie_t15
+ pie_si pie_sq nb ckd ckd_b cke cke_b vdd vss

* ---- INPUT TERMINATION ----
* 50 ohm a side to a centre node held by a capacitor: the bench sets the common mode
Rip cki_p cmi {50*rfac}
Rin cki_n cmi {50*rfac}
Rqp ckq_p cmq {50*rfac}
Rqn ckq_n cmq {50*rfac}
Ccmi cmi vss {1p*cfac}
Ccmq cmq vss {1p*cfac}

* ---- I AND Q GAIN STAGES ----
* two stages a side: the pins' 0.2 V a side to a limited 0.44 V for both PIs' pairs
Xgi1 cki_p cki_n i1p i1n nb vdd vss ck_buf m=1
Xgi2 i1p i1n ip in nb vdd vss ck_buf m=1
Xgq1 ckq_p ckq_n q1p q1n nb vdd vss ck_buf m=1
Xgq2 q1p q1n qp qn nb vdd vss ck_buf m=1

* ---- PHASE INTERPOLATORS ----
Xpid ip in qp qn pid_t0 pid_t1 pid_t2 pid_t3 pid_t4 pid_t5 pid_t6 pid_t7 pid_t8 pid_t9 pid_t10 pid_t11 pid_t12 pid_t13 pid_t14 pid_t15 pid_si pid_sq dp dn nb vdd vss rx_pi
Xpie ip in qp qn pie_t0 pie_t1 pie_t2 pie_t3 pie_t4 pie_t5 pie_t6 pie_t7 pie_t8 pie_t9 pie_t10 pie_t11 pie_t12 pie_t13 pie_t14 pie_t15 pie_si pie_sq ep en nb vdd vss rx_pi

* ---- LIMITING STAGES ----
* Two stages bring the PI's mid-quadrant swing (0.707 of its quadrant-end swing) back to full.
* The CMOS drivers, and so the dividers behind them, take only these, never the PI itself.
Xld1 dp dn d1p d1n nb vdd vss ck_buf m=1
Xld2 d1p d1n d2p d2n nb vdd vss ck_buf m=1
Xle1 ep en e1p e1n nb vdd vss ck_buf m=1
Xle2 e1p e1n e2p e2n nb vdd vss ck_buf m=1

* ---- 12.5 GHZ CMOS DRIVERS ----
Xcd d2p d2n ckd ckd_b nb vdd vss cml2cmos_12
Xce e2p e2n cke cke_b nb vdd vss cml2cmos_12

* ---- WIRE ----
* one local net each on the CML links; the pins' fins are in the cells
Cw1 i1p vss {cnet*wire}
Cw2 i1n vss {cnet*wire}
Cw3 q1p vss {cnet*wire}
Cw4 q1n vss {cnet*wire}
Cw5 ip vss {cnet*wire}
Cw6 in vss {cnet*wire}
Cw7 qp vss {cnet*wire}
Cw8 qn vss {cnet*wire}
Cw9 dp vss {cnet*wire}
Cw10 dn vss {cnet*wire}
Cw11 ep vss {cnet*wire}
Cw12 en vss {cnet*wire}
Cw13 d1p vss {cnet*wire}
Cw14 d1n vss {cnet*wire}
Cw15 e1p vss {cnet*wire}
Cw16 e1n vss {cnet*wire}
Cw17 d2p vss {cnet*wire}
Cw18 d2n vss {cnet*wire}
Cw19 e2p vss {cnet*wire}
Cw20 e2n vss {cnet*wire}
.ends rx_clk
