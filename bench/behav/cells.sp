* Behavioural stand-ins for the sprtx leaf cells: same names and ports as cells/*.sp.
* Used only while closing the lane (bench/lane.py --behav NAME,...): each stand-in is swapped for its
* transistor cell one at a time. Latches are a switch onto a small capacitor and a buffer; CML outputs
* are tanh of the held difference; current-mode parts are B-source currents. Never used by signoff.
.model bsw sw vt=0 vh=0 ron=100 roff=1e12

.subckt ser_mux2 a b ck ckb y yb rst vdd vss
* a: one latch, transparent while ck is low
S1 a la ckb ck bsw
C1 la vss 2f
Ea la_b vss la vss 1
* b: two latches, transparent ck low then ck high
S2 b lb1 ckb ck bsw
C2 lb1 vss 2f
Eb1 lb1_b vss lb1 vss 1
S3 lb1_b lb2 ck ckb bsw
C3 lb2 vss 2f
Eb2 lb2_b vss lb2 vss 1
* rst clears the latches
S4 la vss rst vss bsw
S5 lb1 vss rst vss bsw
S6 lb2 vss rst vss bsw
* clocked mux and output
Bm ym vss V = v(ck,ckb) > 0 ? v(la_b,vss) : v(lb2_b,vss)
Rm ym ymf 100
Cm ymf vss 20f
Ey y vss ymf vss 1
Eyb yb vss vdd ymf 1
.ends ser_mux2

.subckt cml_latch dp dn ck ckb qp qn nb vdd vss
Bd di vss V = tanh(v(dp,dn)/0.05)
S1 di h ck ckb bsw
C1 h vss 2f
Bp qp0 vss V = v(vdd,vss) - 0.175*(1 - tanh(v(h,vss)*3))
Bn qn0 vss V = v(vdd,vss) - 0.175*(1 + tanh(v(h,vss)*3))
Rp qp0 qp 200
Rn qn0 qn 200
Cp qp vss 10f
Cn qn vss 10f
.ends cml_latch

.subckt cml_div2 ckp ckn qp qn por nb vdd vss
* master transparent while ck low takes the inverted slave; slave transparent while ck high
Ens ns vss vss s_b 1
S1 ns m ckn ckp bsw
C1 m vss 2f
Em m_b vss m vss 1
S2 m_b s ckp ckn bsw
C2 s vss 2f
Es s_b vss s vss 1
Vlo lo vss -1
S3 m lo por vss bsw
S4 s lo por vss bsw
Bp qp0 vss V = v(vdd,vss) - 0.175*(1 - tanh(v(s,vss)*3))
Bn qn0 vss V = v(vdd,vss) - 0.175*(1 + tanh(v(s,vss)*3))
Rp qp0 qp 200
Rn qn0 qn 200
Cp qp vss 10f
Cn qn vss 10f
.ends cml_div2

.subckt clk_div2 ck q qb por vdd vss
* master transparent while ck low; toggles on the rising edge; por holds q low
Bck ckb vss V = v(vdd,vss) - v(ck,vss)
Ens ns vss vss s_b 1
S1 ns m ckb ck bsw
C1 m vss 2f
Em m_b vss m vss 1
S2 m_b s ck ckb bsw
C2 s vss 2f
Es s_b vss s vss 1
Vlo lo vss -1
S3 m lo por vss bsw
S4 s lo por vss bsw
Bq q0 vss V = v(vdd,vss)*0.5*(1 + tanh(v(s,vss)*5))
Bqb qb0 vss V = v(vdd,vss)*0.5*(1 - tanh(v(s,vss)*5))
Rq q0 q 100
Rqb qb0 qb 100
Cq q vss 20f
Cqb qb vss 20f
.ends clk_div2

.subckt cml2cmos inp inn y yb nb vdd vss
By y0 vss V = v(vdd,vss)*0.5*(1 + tanh(v(inp,inn)/0.03))
Byb yb0 vss V = v(vdd,vss)*0.5*(1 - tanh(v(inp,inn)/0.03))
Ry y0 y 100
Ryb yb0 yb 100
Cy y vss 30f
Cyb yb vss 30f
.ends cml2cmos

.subckt predrv inp inn outp outn nb vdd vss m=1
Bp op0 vss V = v(vdd,vss) - 0.225*(1 - tanh(v(inp,inn)/0.08))
Bn on0 vss V = v(vdd,vss) - 0.225*(1 + tanh(v(inp,inn)/0.08))
Rp op0 outp 100
Rn on0 outn 100
Cp outp vss 50f
Cn outn vss 50f
.ends predrv

.subckt ck_buf inp inn outp outn nb vdd vss m=1
Bp op0 vss V = v(vdd,vss) - 0.225*(1 - tanh(v(inp,inn)/0.06))
Bn on0 vss V = v(vdd,vss) - 0.225*(1 + tanh(v(inp,inn)/0.06))
Rp op0 outp 100
Rn on0 outn 100
Cp outp vss 40f
Cn outn vss 40f
.ends ck_buf

.subckt tx_slice ep en op on ck ckb tail txp txn vss m=1
* the tail node sits at 0.15 V; the DAC's current through it is taken from the pads as the select
* clock and the data steer it (ep high pulls txn low)
Vt tx vss 0.15
Vs tx tail 0
Bn txn vss I = i(Vs) * 0.5*(1 + 0.5*(1+tanh(v(ck,ckb)/0.05))*tanh(v(ep,en)/0.05) + 0.5*(1-tanh(v(ck,ckb)/0.05))*tanh(v(op,on)/0.05))
Bp txp vss I = i(Vs) * 0.5*(1 - 0.5*(1+tanh(v(ck,ckb)/0.05))*tanh(v(ep,en)/0.05) - 0.5*(1-tanh(v(ck,ckb)/0.05))*tanh(v(op,on)/0.05))
.ends tx_slice

.subckt tail_dac b0 b1 b2 b3 b4 b5 tail nb vdd vss unit=16
Bd tail vss I = {unit}*10u*tanh(v(tail,vss)/0.03)*(
+ (v(b0,vss)>0.35?1:0) + 2*(v(b1,vss)>0.35?1:0) + 4*(v(b2,vss)>0.35?1:0)
+ + 8*(v(b3,vss)>0.35?1:0) + 16*(v(b4,vss)>0.35?1:0) + 32*(v(b5,vss)>0.35?1:0))
.ends tail_dac

.subckt dcc ckin_p ckin_n ip in outp outn nb vdd vss
Rtp ckin_p ct 50
Rtn ckin_n ct 50
Cct ct vss 1p
Rip ip vdd 1k
Rin in vdd 1k
Bp op0 vss V = v(vdd,vss) - 0.175*(1 - tanh((v(ckin_p,ckin_n) + v(in,ip))/0.03))
Bn on0 vss V = v(vdd,vss) - 0.175*(1 + tanh((v(ckin_p,ckin_n) + v(in,ip))/0.03))
Rp op0 outp 100
Rn on0 outn 100
Cp outp vss 20f
Cn outn vss 20f
.ends dcc

.subckt dcc_dac c0 c1 c2 c3 c4 c5 c6 ip in nb vdd vss
* two's complement code; a higher code draws more from ip, raising v(in,ip), so ck12p stays high longer
Bc code vss V = (v(c0,vss)>0.35?1:0) + 2*(v(c1,vss)>0.35?1:0) + 4*(v(c2,vss)>0.35?1:0)
+ + 8*(v(c3,vss)>0.35?1:0) + 16*(v(c4,vss)>0.35?1:0) + 32*(v(c5,vss)>0.35?1:0) - 64*(v(c6,vss)>0.35?1:0)
Bi ip in I = 1u*v(code,vss)
.ends dcc_dac

* ---- RECEIVER ----

.subckt rx_term rxp rxn vdd vss
Rp rxp vdd 50
Rn rxn vdd 50
Cp rxp vss 150f
Cn rxn vss 150f
.ends rx_term

.subckt ctle inp inn outp outn c0 c1 c2 r0 r1 nb vdd vss
* flat gain plus a high-pass path whose weight follows the capacitor code: a zero near 3 GHz, poles
* at the output near 20 GHz
Ed d vss inp inn 1
Rz d z 1k
Cz z hp 50f
Rh hp vss 1k
Bc cw vss V = (v(c0,vss)>0.35?1:0) + 2*(v(c1,vss)>0.35?1:0) + 4*(v(c2,vss)>0.35?1:0)
Bx x vss V = 0.8*v(d,vss) + (0.4 + 0.3*v(cw,vss))*v(hp,vss)
Bp op0 vss V = v(vdd,vss) - 0.15 + 0.5*0.3*tanh(v(x,vss)/0.3)
Bn on0 vss V = v(vdd,vss) - 0.15 - 0.5*0.3*tanh(v(x,vss)/0.3)
Rp op0 outp 100
Rn on0 outn 100
Cp outp vss 60f
Cn outn vss 60f
.ends ctle

.subckt samp inp inn ck q qb vdd vss
* tracks while ck is low, holds from its rising edge; q follows the held sign
Bckb ckb vss V = v(vdd,vss) - v(ck,vss)
Ed d vss inp inn 1
S1 d h ckb ck bsw
C1 h vss 2f
Eh h_b vss h vss 1
S2 h_b k ck ckb bsw
C2 k vss 2f
Bq q0 vss V = v(vdd,vss)*0.5*(1 + tanh(v(k,vss)/0.002))
Bqb qb0 vss V = v(vdd,vss)*0.5*(1 - tanh(v(k,vss)/0.002))
Rq q0 q 100
Rqb qb0 qb 100
Cq q vss 10f
Cqb qb vss 10f
.ends samp

.subckt rx_pi ip in qp qn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 si sq outp outn nb vdd vss
* I weight (16 - n)/16 and Q weight n/16, n the count of t bits high; si, sq flip each side's sign
Bn nq vss V = (v(t0)>0.35?1:0)+(v(t1)>0.35?1:0)+(v(t2)>0.35?1:0)+(v(t3)>0.35?1:0)
+ +(v(t4)>0.35?1:0)+(v(t5)>0.35?1:0)+(v(t6)>0.35?1:0)+(v(t7)>0.35?1:0)
+ +(v(t8)>0.35?1:0)+(v(t9)>0.35?1:0)+(v(t10)>0.35?1:0)+(v(t11)>0.35?1:0)
+ +(v(t12)>0.35?1:0)+(v(t13)>0.35?1:0)+(v(t14)>0.35?1:0)+(v(t15)>0.35?1:0)
Bs x vss V = (v(si)>0.35?-1:1)*(16-v(nq))/16*v(ip,in) + (v(sq)>0.35?-1:1)*v(nq)/16*v(qp,qn)
Bp op0 vss V = v(vdd,vss) - 0.2 + 0.2*tanh(v(x,vss)/0.2)
Bm on0 vss V = v(vdd,vss) - 0.2 - 0.2*tanh(v(x,vss)/0.2)
Rp op0 outp 100
Rm on0 outn 100
Cp outp vss 30f
Cm outn vss 30f
.ends rx_pi

.subckt cml2cmos_12 inp inn y yb nb vdd vss
By y0 vss V = v(vdd,vss)*0.5*(1 + tanh(v(inp,inn)/0.03))
Byb yb0 vss V = v(vdd,vss)*0.5*(1 - tanh(v(inp,inn)/0.03))
Ry y0 y 100
Ryb yb0 yb 100
Cy y vss 20f
Cyb yb vss 20f
.ends cml2cmos_12

.subckt des_demux2 d ck ckb qa qb rst vdd vss
* qb takes d on ck rising; qa takes d on ck falling and is retimed to ck rising, so both change on
* ck rising
Bdd dd vss V = v(d,vss) - v(vdd,vss)/2
S1 dd la ckb ck bsw
C1 la vss 2f
Ea la_b vss la vss 1
S2 la_b lb ck ckb bsw
C2 lb vss 2f
Eb lb_b vss lb vss 1
S3 dd lc ck ckb bsw
C3 lc vss 2f
Ec lc_b vss lc vss 1
S4 lc_b ld ckb ck bsw
C4 ld vss 2f
Ed ld_b vss ld vss 1
S5 ld_b le ckb ck bsw
C5 le vss 2f
Ee le_b vss le vss 1
S6 le_b lf ck ckb bsw
C6 lf vss 2f
Vlo lo vss -1
S7 lb lo rst vss bsw
S8 lf lo rst vss bsw
Bqa qa0 vss V = v(vdd,vss)*0.5*(1 + tanh(v(lf,vss)*5))
Bqb qb0 vss V = v(vdd,vss)*0.5*(1 + tanh(v(lb,vss)*5))
Rqa qa0 qa 100
Rqb qb0 qb 100
Cqa qa vss 10f
Cqb qb vss 10f
.ends des_demux2
