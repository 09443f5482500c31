* ser_mux2: CMOS latch-based 2:1 serializer stage
.subckt ser_mux2 a b ck ckb y yb rst vdd vss

* ---- RESET INVERTER ----
* rstb is static during operation
NR0p rstb rst vdd vdd pmos_slvt l=20n nfin=1  $ static net, drives 3 reset gates; minimum size
NR0n rstb rst vss vss nmos_slvt l=20n nfin=1  $ static net; minimum size

* ---- LATCH LA ----
* Every device is slvt for the 4:2 stage at ss (0.665 V, 105 C), where a ck3 edge (15-25 ps after ck6
* falling), the 8:4 stage's clock-to-y and the setup of LA/LB must fit one 80 ps half period before
* ck6 rises. The 16:8 and 8:4 stages have slack to spare.
* Each latch is a clocked NAND(d, rstb) with a clocked keeper from q. Under rst the NAND pulls x high
* in the transparent phase and the keeper writes it back in the opaque one, so x = 1 and q = 0 with no
* ratioed fight.
* a, transparent while ck low
NA1p  pa   a    vdd  vdd pmos_slvt l=20n nfin=2  $ data pull-up of the clocked NAND: 2 series P (with NA3p) ~ 1 fin to charge xa
NA2p  pa   rstb vdd  vdd pmos_slvt l=20n nfin=1  $ reset pull-up in parallel; not timing critical, minimum
NA3p  xa   ck   pa   vdd pmos_slvt l=20n nfin=2  $ clock switch next to the output (no charge sharing at the edge); matches NA1p
NA1n  xa   ckb  na1  vss nmos_slvt l=20n nfin=3  $ 3-high N stack (clock, data, rstb): 3 fins each ~ 1 fin, balances the P side
NA2n  na1  a    na2  vss nmos_slvt l=20n nfin=3  $ data device of the stack, 3 fins as above
NA3n  na2  rstb vss  vss nmos_slvt l=20n nfin=3  $ reset gate in the stack cuts the pull-down under rst, 3 fins as above
NA4p  qa   xa   vdd  vdd pmos_slvt l=20n nfin=2  $ q inverter: drives keeper (2 fins) and mux m (4 fins); 2 fins gives ~FO3
NA4n  qa   xa   vss  vss nmos_slvt l=20n nfin=2  $ as NA4p
NA5p  ka   qa   vdd  vdd pmos_slvt l=20n nfin=1  $ keeper: clocked, never fights the input, so minimum size
NA6p  xa   ckb  ka   vdd pmos_slvt l=20n nfin=1  $ keeper clock switch, on while ck high; minimum
NA6n  xa   ck   kna  vss nmos_slvt l=20n nfin=1  $ keeper clock switch, on while ck high; minimum
NA5n  kna  qa   vss  vss nmos_slvt l=20n nfin=1  $ keeper data device; minimum

* ---- LATCH LB ----
* first latch of b, transparent while ck low, sized as LA for equal setup time
NB1p  pb   b    vdd  vdd pmos_slvt l=20n nfin=2  $ as NA1p
NB2p  pb   rstb vdd  vdd pmos_slvt l=20n nfin=1  $ as NA2p
NB3p  xb   ck   pb   vdd pmos_slvt l=20n nfin=2  $ as NA3p
NB1n  xb   ckb  nb1  vss nmos_slvt l=20n nfin=3  $ as NA1n
NB2n  nb1  b    nb2  vss nmos_slvt l=20n nfin=3  $ as NA2n
NB3n  nb2  rstb vss  vss nmos_slvt l=20n nfin=3  $ as NA3n
NB4p  qb   xb   vdd  vdd pmos_slvt l=20n nfin=2  $ q inverter: drives keeper and LC's input (5 fins); as NA4p
NB4n  qb   xb   vss  vss nmos_slvt l=20n nfin=2  $ as NA4n
NB5p  kb   qb   vdd  vdd pmos_slvt l=20n nfin=1  $ keeper, minimum
NB6p  xb   ckb  kb   vdd pmos_slvt l=20n nfin=1  $ keeper clock switch, on while ck high; minimum
NB6n  xb   ck   knb  vss nmos_slvt l=20n nfin=1  $ keeper clock switch, on while ck high; minimum
NB5n  knb  qb   vss  vss nmos_slvt l=20n nfin=1  $ keeper, minimum

* ---- LATCH LC ----
* The late input b passes this extra latch, so both halves are stable for the whole half period
* that the mux shows them.
* second latch of b, transparent while ck high (clock gates swapped against LA/LB)
NC1p  pc   qb   vdd  vdd pmos_slvt l=20n nfin=2  $ same NAND as LA: LC must settle within the high half before the mux shows it
NC2p  pc   rstb vdd  vdd pmos_slvt l=20n nfin=1  $ reset pull-up, minimum
NC3p  xc   ckb  pc   vdd pmos_slvt l=20n nfin=2  $ clock switch, on while ck high
NC1n  xc   ck   nc1  vss nmos_slvt l=20n nfin=3  $ clock switch, on while ck high; 3-high stack as NA1n
NC2n  nc1  qb   nc2  vss nmos_slvt l=20n nfin=3  $ as NA2n
NC3n  nc2  rstb vss  vss nmos_slvt l=20n nfin=3  $ as NA3n
NC4p  qc   xc   vdd  vdd pmos_slvt l=20n nfin=2  $ q inverter, as NA4p
NC4n  qc   xc   vss  vss nmos_slvt l=20n nfin=2  $ as NA4n
NC5p  kc   qc   vdd  vdd pmos_slvt l=20n nfin=1  $ keeper, minimum
NC6p  xc   ck   kc   vdd pmos_slvt l=20n nfin=1  $ keeper clock switch, on while ck low; minimum
NC6n  xc   ckb  knc  vss nmos_slvt l=20n nfin=1  $ keeper clock switch, on while ck low; minimum
NC5n  knc  qc   vss  vss nmos_slvt l=20n nfin=1  $ keeper, minimum

* ---- MUX M ----
* two clocked inverters on one node, 2 fins each into m's ~9 fins (~FO2)
* The clock devices sit next to m, so that the selected branch's inner node is already at its rail
* when the clock edge arrives and clock-to-m is one switch turning on.
NM1p  m1p  qa   vdd  vdd pmos_slvt l=20n nfin=2  $ shows a while ck high; 2+2 series P ~ 1 fin
NM2p  m    ckb  m1p  vdd pmos_slvt l=20n nfin=2  $ clock switch, on while ck high
NM2n  m    ck   m1n  vss nmos_slvt l=20n nfin=2  $ clock switch, on while ck high
NM1n  m1n  qa   vss  vss nmos_slvt l=20n nfin=2  $ data, 2 fins to match the P side
NM3p  m2p  qc   vdd  vdd pmos_slvt l=20n nfin=2  $ shows b while ck low
NM4p  m    ck   m2p  vdd pmos_slvt l=20n nfin=2  $ clock switch, on while ck low
NM4n  m    ckb  m2n  vss nmos_slvt l=20n nfin=2  $ clock switch, on while ck low
NM3n  m2n  qc   vss  vss nmos_slvt l=20n nfin=2  $ data

* ---- MUX MB ----
* y and yb come from twin muxes on the latches' q and x nodes, each followed by one inverter, so their
* skew is only the mismatch of two equal paths. They drive a CML latch's differential input.
NN1p  n1p  xa   vdd  vdd pmos_slvt l=20n nfin=2  $ twin of NM1p
NN2p  mb   ckb  n1p  vdd pmos_slvt l=20n nfin=2  $ twin of NM2p
NN2n  mb   ck   n1n  vss nmos_slvt l=20n nfin=2  $ twin of NM2n
NN1n  n1n  xa   vss  vss nmos_slvt l=20n nfin=2  $ twin of NM1n
NN3p  n2p  xc   vdd  vdd pmos_slvt l=20n nfin=2  $ twin of NM3p
NN4p  mb   ck   n2p  vdd pmos_slvt l=20n nfin=2  $ twin of NM4p
NN4n  mb   ckb  n2n  vss nmos_slvt l=20n nfin=2  $ twin of NM4n
NN3n  n2n  xc   vss  vss nmos_slvt l=20n nfin=2  $ twin of NM3n

* ---- OUTPUT INVERTERS ----
* 3 fins each drive the next stage's latch inputs (2 x 5 fins) or, in the 4:2 stage, one CML input
* device with its wire, in ~10 ps at ss; equal for y and yb (skew)
NY1p  y    m    vdd  vdd pmos_slvt l=20n nfin=3  $ y driver
NY1n  y    m    vss  vss nmos_slvt l=20n nfin=3  $ y driver
NY2p  yb   mb   vdd  vdd pmos_slvt l=20n nfin=3  $ yb driver, twin of NY1p
NY2n  yb   mb   vss  vss nmos_slvt l=20n nfin=3  $ yb driver, twin of NY1n

* ---- WIRE LOADS ----
Cw_a    a    vss {(cnet + cdfin*0  + cgfin*5 )*wire}
Cw_b    b    vss {(cnet + cdfin*0  + cgfin*5 )*wire}
Cw_ck   ck   vss {(cnet + cdfin*0  + cgfin*18)*wire}
Cw_ckb  ckb  vss {(cnet + cdfin*0  + cgfin*19)*wire}
Cw_rst  rst  vss {(cnet + cdfin*0  + cgfin*2 )*wire}
Cw_rstb rstb vss {(cnet + cdfin*2  + cgfin*12)*wire}
Cw_pa   pa   vss {(cnet + cdfin*5  + cgfin*0 )*wire}
Cw_xa   xa   vss {(cnet + cdfin*7  + cgfin*8 )*wire}
Cw_na1  na1  vss {(cnet + cdfin*6  + cgfin*0 )*wire}
Cw_na2  na2  vss {(cnet + cdfin*6  + cgfin*0 )*wire}
Cw_qa   qa   vss {(cnet + cdfin*4  + cgfin*6 )*wire}
Cw_ka   ka   vss {(cnet + cdfin*2  + cgfin*0 )*wire}
Cw_kna  kna  vss {(cnet + cdfin*2  + cgfin*0 )*wire}
Cw_pb   pb   vss {(cnet + cdfin*5  + cgfin*0 )*wire}
Cw_xb   xb   vss {(cnet + cdfin*7  + cgfin*4 )*wire}
Cw_nb1  nb1  vss {(cnet + cdfin*6  + cgfin*0 )*wire}
Cw_nb2  nb2  vss {(cnet + cdfin*6  + cgfin*0 )*wire}
Cw_qb   qb   vss {(cnet + cdfin*4  + cgfin*7 )*wire}
Cw_kb   kb   vss {(cnet + cdfin*2  + cgfin*0 )*wire}
Cw_knb  knb  vss {(cnet + cdfin*2  + cgfin*0 )*wire}
Cw_pc   pc   vss {(cnet + cdfin*5  + cgfin*0 )*wire}
Cw_xc   xc   vss {(cnet + cdfin*7  + cgfin*8 )*wire}
Cw_nc1  nc1  vss {(cnet + cdfin*6  + cgfin*0 )*wire}
Cw_nc2  nc2  vss {(cnet + cdfin*6  + cgfin*0 )*wire}
Cw_qc   qc   vss {(cnet + cdfin*4  + cgfin*6 )*wire}
Cw_kc   kc   vss {(cnet + cdfin*2  + cgfin*0 )*wire}
Cw_knc  knc  vss {(cnet + cdfin*2  + cgfin*0 )*wire}
Cw_m1p  m1p  vss {(cnet + cdfin*4  + cgfin*0 )*wire}
Cw_m1n  m1n  vss {(cnet + cdfin*4  + cgfin*0 )*wire}
Cw_m2p  m2p  vss {(cnet + cdfin*4  + cgfin*0 )*wire}
Cw_m2n  m2n  vss {(cnet + cdfin*4  + cgfin*0 )*wire}
Cw_m    m    vss {(cnet + cdfin*8  + cgfin*6 )*wire}
Cw_n1p  n1p  vss {(cnet + cdfin*4  + cgfin*0 )*wire}
Cw_n1n  n1n  vss {(cnet + cdfin*4  + cgfin*0 )*wire}
Cw_n2p  n2p  vss {(cnet + cdfin*4  + cgfin*0 )*wire}
Cw_n2n  n2n  vss {(cnet + cdfin*4  + cgfin*0 )*wire}
Cw_mb   mb   vss {(cnet + cdfin*8  + cgfin*6 )*wire}
Cw_y    y    vss {(cnet + cdfin*6  + cgfin*0 )*wire}
Cw_yb   yb   vss {(cnet + cdfin*6  + cgfin*0 )*wire}
.ends ser_mux2
