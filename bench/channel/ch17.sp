* ch17: one side of the sprtx channel, 17.2 dB at 12.5 GHz between 50 ohm ports, packages included.
* Written by gen.py (python3 bench/channel/gen.py); do not edit: change the generator and rerun it.
* Ports: in (near-end die bump), out (far-end die bump); ground is node 0. The pads (150 fF each
* end) and the far-end 50 ohm are outside: tx_term and the lane bench.
*
* Line card: 75 um stripline, FR-4 class (eps' 4.0, tan d 0.02 at 1 GHz, Djordjevic-Sarkar), rough copper x1.5;
*   151.17 mm, 1003.3 ps: a ladder of 16 T-sections keeping 40 ps and all the loss,
*   then an ideal 50 ohm T line (rel=10) of 963.28 ps.
* Each package: 10 mm of 25 um build-up trace (eps' 3.3, tan d 0.006), 61.9 ps, 1.262 dB at 12.5 GHz:
*   8 T-sections keeping 20 ps, and a T line of 41.93 ps.
* Each ladder is fitted with its delay taken out (Heaviside dual arms: 50 ohm at every frequency);
*   the lines' own impedance is taken as 50 ohm; at 1 and 12.5 GHz it is
*   line card 51.2-1.5j and 50.6-0.1j, package 54.6-4.7j and 51.4-1.2j ohm.
* Fit over 30 MHz .. 40 GHz, worst: line loss 0.273 dB (1.08 %), delay 1.79 ps;
*   package loss 0.011 dB, delay 0.26 ps.
* |S21| of this file between 50 ohm ports (gen.py, ABCD of the element values as written):
*   1 GHz 3.506 dB, 6.25 GHz 10.651 dB, 12.5 GHz 17.200 dB, 25 GHz 27.487 dB;
*   monotonic from 10 MHz to 25 GHz; worst |S11| to 25 GHz -40.7 dB; the distributed lines
*   it stands for: 16.983 dB at 12.5 GHz, worst difference to 25 GHz 0.220 dB.
* Board and package parts, not die parts: no rfac or cfac.

* package section: 1.25 mm of loss, 2.5 ps of delay (cut-off 1/(pi 2.5 ps) = 127 GHz)
.subckt ch17_pz a b
R0 a n0 1.3964e-02   $ low-frequency loss
L0 n0 n1 1.1488e-10   $ the section's share of 20 ps of the package's 61.9 ps
R1 n1 n2 2.1145e-02   $ loss and its dispersion, pole 0.01 GHz
L1 n1 n2 3.3653e-10
R2 n2 n3 4.4011e-02   $ loss and its dispersion, pole 0.0562 GHz
L2 n2 n3 1.2456e-10
R3 n3 n4 1.0344e-01   $ loss and its dispersion, pole 0.316 GHz
L3 n3 n4 5.2061e-11
R4 n4 n5 2.5167e-01   $ loss and its dispersion, pole 1.78 GHz
L4 n4 n5 2.2524e-11
R5 n5 n6 6.2451e-01   $ loss and its dispersion, pole 10 GHz
L5 n5 n6 9.9395e-12
R6 n6 n7 1.9510e+00   $ loss and its dispersion, pole 56.2 GHz
L6 n6 n7 5.5217e-12
R7 n7 b 1.0665e+00   $ loss and its dispersion, pole 316 GHz
L7 n7 b 5.3678e-13
.ends ch17_pz
.subckt ch17_pzh a b
R0 a n0 6.9820e-03   $ low-frequency loss
L0 n0 n1 5.7440e-11   $ half the section's share: the T-section's end
R1 n1 n2 1.0573e-02   $ loss and its dispersion, pole 0.01 GHz
L1 n1 n2 1.6826e-10
R2 n2 n3 2.2006e-02   $ loss and its dispersion, pole 0.0562 GHz
L2 n2 n3 6.2280e-11
R3 n3 n4 5.1720e-02   $ loss and its dispersion, pole 0.316 GHz
L3 n3 n4 2.6031e-11
R4 n4 n5 1.2584e-01   $ loss and its dispersion, pole 1.78 GHz
L4 n4 n5 1.1262e-11
R5 n5 n6 3.1226e-01   $ loss and its dispersion, pole 10 GHz
L5 n5 n6 4.9698e-12
R6 n6 n7 9.7550e-01   $ loss and its dispersion, pole 56.2 GHz
L6 n6 n7 2.7608e-12
R7 n7 b 5.3325e-01   $ loss and its dispersion, pole 316 GHz
L7 n7 b 2.6839e-13
.ends ch17_pzh
.subckt ch17_py a
R0 a 0 1.7903e+05   $ dual of the series R0 (R0 x this = 50^2)
C0 a 0 4.5952e-14   $ dual of the series L0 (L0 / C0 = 50^2)
R1 a g0 1.1823e+05   $ dual of series branch 1, pole 0.01 GHz
C1 g0 0 1.3461e-13
R2 a g1 5.6804e+04   $ dual of series branch 2, pole 0.0562 GHz
C2 g1 0 4.9824e-14
R3 a g2 2.4169e+04   $ dual of series branch 3, pole 0.316 GHz
C3 g2 0 2.0824e-14
R4 a g3 9.9336e+03   $ dual of series branch 4, pole 1.78 GHz
C4 g3 0 9.0096e-15
R5 a g4 4.0031e+03   $ dual of series branch 5, pole 10 GHz
C5 g4 0 3.9758e-15
R6 a g5 1.2814e+03   $ dual of series branch 6, pole 56.2 GHz
C6 g5 0 2.2087e-15
R7 a g6 2.3441e+03   $ dual of series branch 7, pole 316 GHz
C7 g6 0 2.1471e-16
.ends ch17_py

* line-card section: 9.448 mm of loss, 2.5 ps of delay (cut-off 1/(pi 2.5 ps) = 127 GHz)
.subckt ch17_lz a b
R0 a n0 5.9925e-02   $ low-frequency loss
L0 n0 n1 4.7745e-11   $ the section's share of 40 ps of the line's 1003.3 ps
R1 n1 n2 7.8536e-02   $ loss and its dispersion, pole 0.01 GHz
L1 n1 n2 1.2499e-09
R2 n2 n3 1.6399e-01   $ loss and its dispersion, pole 0.0562 GHz
L2 n2 n3 4.6413e-10
R3 n3 n4 4.1920e-01   $ loss and its dispersion, pole 0.316 GHz
L3 n3 n4 2.1098e-10
R4 n4 n5 1.2148e+00   $ loss and its dispersion, pole 1.78 GHz
L4 n4 n5 1.0873e-10
R5 n5 n6 4.0680e+00   $ loss and its dispersion, pole 10 GHz
L5 n5 n6 6.4743e-11
R6 n6 b 1.8367e+01   $ loss and its dispersion, pole 56.2 GHz
L6 n6 b 5.1982e-11
.ends ch17_lz
.subckt ch17_lzh a b
R0 a n0 2.9962e-02   $ low-frequency loss
L0 n0 n1 2.3872e-11   $ half the section's share: the T-section's end
R1 n1 n2 3.9268e-02   $ loss and its dispersion, pole 0.01 GHz
L1 n1 n2 6.2495e-10
R2 n2 n3 8.1995e-02   $ loss and its dispersion, pole 0.0562 GHz
L2 n2 n3 2.3206e-10
R3 n3 n4 2.0960e-01   $ loss and its dispersion, pole 0.316 GHz
L3 n3 n4 1.0549e-10
R4 n4 n5 6.0740e-01   $ loss and its dispersion, pole 1.78 GHz
L4 n4 n5 5.4365e-11
R5 n5 n6 2.0340e+00   $ loss and its dispersion, pole 10 GHz
L5 n5 n6 3.2372e-11
R6 n6 b 9.1835e+00   $ loss and its dispersion, pole 56.2 GHz
L6 n6 b 2.5991e-11
.ends ch17_lzh
.subckt ch17_ly a
R0 a 0 4.1719e+04   $ dual of the series R0 (R0 x this = 50^2)
C0 a 0 1.9098e-14   $ dual of the series L0 (L0 / C0 = 50^2)
R1 a g0 3.1833e+04   $ dual of series branch 1, pole 0.01 GHz
C1 g0 0 4.9996e-13
R2 a g1 1.5245e+04   $ dual of series branch 2, pole 0.0562 GHz
C2 g1 0 1.8565e-13
R3 a g2 5.9637e+03   $ dual of series branch 3, pole 0.316 GHz
C3 g2 0 8.4392e-14
R4 a g3 2.0580e+03   $ dual of series branch 4, pole 1.78 GHz
C4 g3 0 4.3492e-14
R5 a g4 6.1455e+02   $ dual of series branch 5, pole 10 GHz
C5 g4 0 2.5897e-14
R6 a g5 1.3611e+02   $ dual of series branch 6, pole 56.2 GHz
C6 g5 0 2.0793e-14
.ends ch17_ly

.subckt ch17 in out
* near-end package: ladder, then the rest of its delay
Xah0 in a0 ch17_pzh
Xay0 a0 ch17_py
Xaz1 a0 a1 ch17_pz
Xay1 a1 ch17_py
Xaz2 a1 a2 ch17_pz
Xay2 a2 ch17_py
Xaz3 a2 a3 ch17_pz
Xay3 a3 ch17_py
Xaz4 a3 a4 ch17_pz
Xay4 a4 ch17_py
Xaz5 a4 a5 ch17_pz
Xay5 a5 ch17_py
Xaz6 a5 a6 ch17_pz
Xay6 a6 ch17_py
Xaz7 a6 a7 ch17_pz
Xay7 a7 ch17_py
Xah8 a7 a_t ch17_pzh
T1 a_t 0 b 0 z0=50 td=4.1931e-11 rel=10   $ near-end package delay, lossless
* line card: ladder (all the loss), then the rest of its delay
Xbh0 b b0 ch17_lzh
Xby0 b0 ch17_ly
Xbz1 b0 b1 ch17_lz
Xby1 b1 ch17_ly
Xbz2 b1 b2 ch17_lz
Xby2 b2 ch17_ly
Xbz3 b2 b3 ch17_lz
Xby3 b3 ch17_ly
Xbz4 b3 b4 ch17_lz
Xby4 b4 ch17_ly
Xbz5 b4 b5 ch17_lz
Xby5 b5 ch17_ly
Xbz6 b5 b6 ch17_lz
Xby6 b6 ch17_ly
Xbz7 b6 b7 ch17_lz
Xby7 b7 ch17_ly
Xbz8 b7 b8 ch17_lz
Xby8 b8 ch17_ly
Xbz9 b8 b9 ch17_lz
Xby9 b9 ch17_ly
Xbz10 b9 b10 ch17_lz
Xby10 b10 ch17_ly
Xbz11 b10 b11 ch17_lz
Xby11 b11 ch17_ly
Xbz12 b11 b12 ch17_lz
Xby12 b12 ch17_ly
Xbz13 b12 b13 ch17_lz
Xby13 b13 ch17_ly
Xbz14 b13 b14 ch17_lz
Xby14 b14 ch17_ly
Xbz15 b14 b15 ch17_lz
Xby15 b15 ch17_ly
Xbh16 b15 b_t ch17_lzh
T2 b_t 0 c 0 z0=50 td=9.6328e-10 rel=10   $ line-card delay, lossless
* far-end package: its delay, then the ladder (the near-end package mirrored)
T3 c 0 c_t 0 z0=50 td=4.1931e-11 rel=10   $ far-end package delay, lossless
Xch0 c_t c0 ch17_pzh
Xcy0 c0 ch17_py
Xcz1 c0 c1 ch17_pz
Xcy1 c1 ch17_py
Xcz2 c1 c2 ch17_pz
Xcy2 c2 ch17_py
Xcz3 c2 c3 ch17_pz
Xcy3 c3 ch17_py
Xcz4 c3 c4 ch17_pz
Xcy4 c4 ch17_py
Xcz5 c4 c5 ch17_pz
Xcy5 c5 ch17_py
Xcz6 c5 c6 ch17_pz
Xcy6 c6 ch17_py
Xcz7 c6 c7 ch17_pz
Xcy7 c7 ch17_py
Xch8 c7 out ch17_pzh
.ends ch17
