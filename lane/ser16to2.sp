* ser16to2: CMOS 16:2 serializer tree, 14 ser_mux2 in three stages.
* d0..d15 at 1.5625 Gb/s (bit b_i of a word on d_i, b0 first in time on the line) -> 8 x 3.125 Gb/s
* -> 4 x 6.25 Gb/s -> E (ep, en) and O (op, on) at 12.5 Gb/s: E carries b0 b2 .. b14, O b1 b3 .. b15.
* A ser_mux2 shows a (sampled at ck rising) while ck is high, then b while ck is low, so a stream that
* must read x0 x1 x2 x3 in time comes from a = x0 x2, b = x1 x3 of the stage below. Working down from
*   E = b0 b2 b4 .. b14:  4:2 a = e0 = b0 b4 b8 b12,  b = e1 = b2 b6 b10 b14
*   e0 = 8:4 (a = b0 b8, b = b4 b12),  e1 = 8:4 (a = b2 b10, b = b6 b14)
*   16:8 pairs (a, b): (d0 d8) (d4 d12) (d2 d10) (d6 d14), and the odd twins (d1 d9) (d5 d13) (d3 d11) (d7 d15).
* Clocks (from the divider chain): ck3 edges sit 15-25 ps after ck6 falling edges, ck1g56 edges
* 15-25 ps after ck3 falling edges, so each stage's outputs change half a period of the next stage
* before that stage samples them. The 16:8 stage takes ck = ck1g56b: d launched on ck1g56 rising is
* sampled on ck1g56 falling. rst clears every latch (E = O = 0, en = on = 1); the clocks keep running.
* The wire loads of every net are in ser_mux2 (each cell loads its own port nets).
.subckt ser16to2 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck1g56 ck1g56b ck3 ck3b ck6
+ ck6b rst ep en op on vdd vss
* 16:8 at 1.5625 GHz: y = a while ck1g56 low, b while ck1g56 high
X16_0 d0 d8  ck1g56b ck1g56 f0 f0b rst vdd vss ser_mux2
X16_1 d4 d12 ck1g56b ck1g56 f1 f1b rst vdd vss ser_mux2
X16_2 d2 d10 ck1g56b ck1g56 f2 f2b rst vdd vss ser_mux2
X16_3 d6 d14 ck1g56b ck1g56 f3 f3b rst vdd vss ser_mux2
X16_4 d1 d9  ck1g56b ck1g56 f4 f4b rst vdd vss ser_mux2
X16_5 d5 d13 ck1g56b ck1g56 f5 f5b rst vdd vss ser_mux2
X16_6 d3 d11 ck1g56b ck1g56 f6 f6b rst vdd vss ser_mux2
X16_7 d7 d15 ck1g56b ck1g56 f7 f7b rst vdd vss ser_mux2
* 8:4 at 3.125 GHz: e0 = b0 b4 b8 b12, e1 = b2 b6 b10 b14, o0 = b1 b5 b9 b13, o1 = b3 b7 b11 b15
X8_e0 f0 f1 ck3 ck3b e0 e0b rst vdd vss ser_mux2
X8_e1 f2 f3 ck3 ck3b e1 e1b rst vdd vss ser_mux2
X8_o0 f4 f5 ck3 ck3b o0 o0b rst vdd vss ser_mux2
X8_o1 f6 f7 ck3 ck3b o1 o1b rst vdd vss ser_mux2
* 4:2 at 6.25 GHz: E and O, true and complement into the retimer's capture pair
X4_e  e0 e1 ck6 ck6b ep en rst vdd vss ser_mux2
X4_o  o0 o1 ck6 ck6b op on rst vdd vss ser_mux2
.ends ser16to2
