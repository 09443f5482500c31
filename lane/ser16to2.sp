* ser16to2: CMOS 16:2 serializer tree, 14 ser_mux2 in three stages
.subckt ser16to2 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck1g56 ck1g56b ck3 ck3b ck6
+ ck6b rst ep en op on vdd vss

* ---- 16:8 STAGE ----
* 1.5625 GHz on ck = ck1g56b: y = a while ck1g56 low, b while ck1g56 high
X16_0 d0 d8  ck1g56b ck1g56 f0 f0b rst vdd vss ser_mux2
X16_1 d4 d12 ck1g56b ck1g56 f1 f1b rst vdd vss ser_mux2
X16_2 d2 d10 ck1g56b ck1g56 f2 f2b rst vdd vss ser_mux2
X16_3 d6 d14 ck1g56b ck1g56 f3 f3b rst vdd vss ser_mux2
X16_4 d1 d9  ck1g56b ck1g56 f4 f4b rst vdd vss ser_mux2
X16_5 d5 d13 ck1g56b ck1g56 f5 f5b rst vdd vss ser_mux2
X16_6 d3 d11 ck1g56b ck1g56 f6 f6b rst vdd vss ser_mux2
X16_7 d7 d15 ck1g56b ck1g56 f7 f7b rst vdd vss ser_mux2

* ---- 8:4 STAGE ----
* 3.125 GHz: e0 = b0 b4 b8 b12, e1 = b2 b6 b10 b14, o0 = b1 b5 b9 b13, o1 = b3 b7 b11 b15
X8_e0 f0 f1 ck3 ck3b e0 e0b rst vdd vss ser_mux2
X8_e1 f2 f3 ck3 ck3b e1 e1b rst vdd vss ser_mux2
X8_o0 f4 f5 ck3 ck3b o0 o0b rst vdd vss ser_mux2
X8_o1 f6 f7 ck3 ck3b o1 o1b rst vdd vss ser_mux2

* ---- 4:2 STAGE ----
* 6.25 GHz: E and O, true and complement into the retimer's capture pair
X4_e  e0 e1 ck6 ck6b ep en rst vdd vss ser_mux2
X4_o  o0 o1 ck6 ck6b op on rst vdd vss ser_mux2
.ends ser16to2
