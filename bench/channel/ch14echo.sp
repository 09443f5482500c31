* ch14echo: one side of a sprtx channel with connector echoes, 14.2 dB at 12.5 GHz between 50 ohm ports,
* packages and connectors included.
* Written by gen.py (python3 bench/channel/gen.py); do not edit: change the generator and rerun it.
* Ports: in (near-end die bump), out (far-end die bump); ground is node 0. The pads (150 fF each
* end) and the far-end 50 ohm are outside: tx_term and the lane bench.
*
* package - line card - connector - backplane - connector - line card - package
* Line cards: 125 um stripline, mid-loss laminate (eps' 3.6, tan d 0.006 at 1 GHz), copper x1.3;
*   95 mm, 602.0 ps each: 16 T-sections keeping 40 ps and a T line of 561.99 ps.
* Backplane: 241.2 um stripline (the width solved for the target), ultra-low-loss laminate (eps' 3.3,
*   tan d 0.002), copper x1.05; 255 mm, 1546.8 ps: 16 T-sections keeping 40 ps and a T line of 1506.80 ps.
* Each package: 10 mm of 25 um build-up trace as in ch14, 61.9 ps: 8 T-sections and a T line of 41.93 ps.
* Each connector: 40 fF via, 70 ohm pins of 40 ps, 40 fF via; |S11| -9.7 dB at 6.25 GHz, -16.2 dB at 12.5 GHz.
* Each ladder is fitted with its delay taken out (Heaviside dual arms: 50 ohm at every frequency);
*   the lines' own impedance is taken as 50 ohm; at 1 and 12.5 GHz it is line card 50.8-1.0j and 50.3-0.2j,
*   backplane 50.4-0.4j and 50.1-0.1j, package 54.6-4.7j and 51.4-1.2j ohm.
* Fit over 30 MHz .. 40 GHz, worst loss: line card 0.052 dB, backplane 0.047 dB, package 0.011 dB.
* |S21| of this file between 50 ohm ports (gen.py, ABCD of the element values as written):
*   1 GHz 3.345 dB, 6.25 GHz 10.492 dB, 12.5 GHz 14.200 dB, 25 GHz 22.146 dB;
*   worst |S11| to 25 GHz -12.6 dB; the distributed lines with the same connectors: 14.059 dB at 12.5 GHz,
*   worst difference to 25 GHz 0.303 dB.
* Delay: 2963 ps, the pulse response's peak less the source pulse's centre.
* Echo: -2.58 % of the main peak (371.9 mV for a 1 V pulse), 3.179 ns after it, about the response's
*   running mean over 1 ns (+0.11 % there): the pulse reflected by the far connector, then the near one.
* Ripple: -0.544 dB worst (at 7.07 GHz) about the loss's running mean over 310 MHz
*   (one echo period) on a 10 MHz grid to 25 GHz; at 12.5 GHz -0.007 dB on a mean of 14.207 dB.
* Board and package parts, not die parts: no rfac or cfac.

* package section: 1.25 mm of loss, 2.5 ps of delay (cut-off 1/(pi 2.5 ps) = 127 GHz)
.subckt ch14echo_pz a b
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
.ends ch14echo_pz
.subckt ch14echo_pzh a b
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
.ends ch14echo_pzh
.subckt ch14echo_py a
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
.ends ch14echo_py

* line card section: 5.938 mm of loss, 2.5 ps of delay (cut-off 1/(pi 2.5 ps) = 127 GHz)
.subckt ch14echo_cz a b
R0 a n0 2.5098e-02   $ low-frequency loss
L0 n0 n1 1.0732e-10   $ the section's share of 40 ps of the line card's 602.0 ps
R1 n1 n2 2.6261e-02   $ loss and its dispersion, pole 0.01 GHz
L1 n1 n2 4.1795e-10
R2 n2 n3 5.0545e-02   $ loss and its dispersion, pole 0.0562 GHz
L2 n2 n3 1.4305e-10
R3 n3 n4 1.2502e-01   $ loss and its dispersion, pole 0.316 GHz
L3 n3 n4 6.2923e-11
R4 n4 n5 3.3657e-01   $ loss and its dispersion, pole 1.78 GHz
L4 n4 n5 3.0123e-11
R5 n5 n6 9.9997e-01   $ loss and its dispersion, pole 10 GHz
L5 n5 n6 1.5915e-11
R6 n6 b 4.0240e+00   $ loss and its dispersion, pole 56.2 GHz
L6 n6 b 1.1389e-11
.ends ch14echo_cz
.subckt ch14echo_czh a b
R0 a n0 1.2549e-02   $ low-frequency loss
L0 n0 n1 5.3660e-11   $ half the section's share: the T-section's end
R1 n1 n2 1.3130e-02   $ loss and its dispersion, pole 0.01 GHz
L1 n1 n2 2.0897e-10
R2 n2 n3 2.5272e-02   $ loss and its dispersion, pole 0.0562 GHz
L2 n2 n3 7.1525e-11
R3 n3 n4 6.2510e-02   $ loss and its dispersion, pole 0.316 GHz
L3 n3 n4 3.1462e-11
R4 n4 n5 1.6828e-01   $ loss and its dispersion, pole 1.78 GHz
L4 n4 n5 1.5062e-11
R5 n5 n6 4.9999e-01   $ loss and its dispersion, pole 10 GHz
L5 n5 n6 7.9575e-12
R6 n6 b 2.0120e+00   $ loss and its dispersion, pole 56.2 GHz
L6 n6 b 5.6945e-12
.ends ch14echo_czh
.subckt ch14echo_cy a
R0 a 0 9.9610e+04   $ dual of the series R0 (R0 x this = 50^2)
C0 a 0 4.2928e-14   $ dual of the series L0 (L0 / C0 = 50^2)
R1 a g0 9.5198e+04   $ dual of series branch 1, pole 0.01 GHz
C1 g0 0 1.6718e-13
R2 a g1 4.9461e+04   $ dual of series branch 2, pole 0.0562 GHz
C2 g1 0 5.7220e-14
R3 a g2 1.9997e+04   $ dual of series branch 3, pole 0.316 GHz
C3 g2 0 2.5169e-14
R4 a g3 7.4279e+03   $ dual of series branch 4, pole 1.78 GHz
C4 g3 0 1.2049e-14
R5 a g4 2.5001e+03   $ dual of series branch 5, pole 10 GHz
C5 g4 0 6.3660e-15
R6 a g5 6.2127e+02   $ dual of series branch 6, pole 56.2 GHz
C6 g5 0 4.5556e-15
.ends ch14echo_cy

* backplane section: 15.94 mm of loss, 2.5 ps of delay (cut-off 1/(pi 2.5 ps) = 127 GHz)
.subckt ch14echo_bz a b
R0 a n0 2.6664e-02   $ low-frequency loss
L0 n0 n1 1.0747e-10   $ the section's share of 40 ps of the backplane's 1546.8 ps
R1 n1 n2 2.5505e-02   $ loss and its dispersion, pole 0.01 GHz
L1 n1 n2 4.0592e-10
R2 n2 n3 5.4940e-02   $ loss and its dispersion, pole 0.0562 GHz
L2 n2 n3 1.5549e-10
R3 n3 n4 1.3620e-01   $ loss and its dispersion, pole 0.316 GHz
L3 n3 n4 6.8548e-11
R4 n4 n5 3.5856e-01   $ loss and its dispersion, pole 1.78 GHz
L4 n4 n5 3.2091e-11
R5 n5 n6 1.0187e+00   $ loss and its dispersion, pole 10 GHz
L5 n5 n6 1.6214e-11
R6 n6 b 3.9005e+00   $ loss and its dispersion, pole 56.2 GHz
L6 n6 b 1.1039e-11
.ends ch14echo_bz
.subckt ch14echo_bzh a b
R0 a n0 1.3332e-02   $ low-frequency loss
L0 n0 n1 5.3735e-11   $ half the section's share: the T-section's end
R1 n1 n2 1.2752e-02   $ loss and its dispersion, pole 0.01 GHz
L1 n1 n2 2.0296e-10
R2 n2 n3 2.7470e-02   $ loss and its dispersion, pole 0.0562 GHz
L2 n2 n3 7.7745e-11
R3 n3 n4 6.8100e-02   $ loss and its dispersion, pole 0.316 GHz
L3 n3 n4 3.4274e-11
R4 n4 n5 1.7928e-01   $ loss and its dispersion, pole 1.78 GHz
L4 n4 n5 1.6045e-11
R5 n5 n6 5.0935e-01   $ loss and its dispersion, pole 10 GHz
L5 n5 n6 8.1070e-12
R6 n6 b 1.9503e+00   $ loss and its dispersion, pole 56.2 GHz
L6 n6 b 5.5195e-12
.ends ch14echo_bzh
.subckt ch14echo_by a
R0 a 0 9.3759e+04   $ dual of the series R0 (R0 x this = 50^2)
C0 a 0 4.2988e-14   $ dual of the series L0 (L0 / C0 = 50^2)
R1 a g0 9.8020e+04   $ dual of series branch 1, pole 0.01 GHz
C1 g0 0 1.6237e-13
R2 a g1 4.5504e+04   $ dual of series branch 2, pole 0.0562 GHz
C2 g1 0 6.2196e-14
R3 a g2 1.8355e+04   $ dual of series branch 3, pole 0.316 GHz
C3 g2 0 2.7419e-14
R4 a g3 6.9723e+03   $ dual of series branch 4, pole 1.78 GHz
C4 g3 0 1.2836e-14
R5 a g4 2.4541e+03   $ dual of series branch 5, pole 10 GHz
C5 g4 0 6.4856e-15
R6 a g5 6.4094e+02   $ dual of series branch 6, pole 56.2 GHz
C6 g5 0 4.4156e-15
.ends ch14echo_by

* connector: the echo's source
.subckt ch14echo_k a b
C1 a 0 4.0000e-14   $ press-fit via and pad on the line card, stub back-drilled
T1 a 0 b 0 z0=70 td=4.0000e-11 rel=10   $ pins through the housing: less ground around them than the stripline has
C2 b 0 4.0000e-14   $ press-fit via and pad on the backplane
.ends ch14echo_k

.subckt ch14echo in out
* near-end package
Xah0 in a0 ch14echo_pzh
Xay0 a0 ch14echo_py
Xaz1 a0 a1 ch14echo_pz
Xay1 a1 ch14echo_py
Xaz2 a1 a2 ch14echo_pz
Xay2 a2 ch14echo_py
Xaz3 a2 a3 ch14echo_pz
Xay3 a3 ch14echo_py
Xaz4 a3 a4 ch14echo_pz
Xay4 a4 ch14echo_py
Xaz5 a4 a5 ch14echo_pz
Xay5 a5 ch14echo_py
Xaz6 a5 a6 ch14echo_pz
Xay6 a6 ch14echo_py
Xaz7 a6 a7 ch14echo_pz
Xay7 a7 ch14echo_py
Xah8 a7 a_t ch14echo_pzh
T1 a_t 0 b 0 z0=50 td=4.1931e-11 rel=10   $ near-end package delay, lossless
* near-end line card
Xbh0 b b0 ch14echo_czh
Xby0 b0 ch14echo_cy
Xbz1 b0 b1 ch14echo_cz
Xby1 b1 ch14echo_cy
Xbz2 b1 b2 ch14echo_cz
Xby2 b2 ch14echo_cy
Xbz3 b2 b3 ch14echo_cz
Xby3 b3 ch14echo_cy
Xbz4 b3 b4 ch14echo_cz
Xby4 b4 ch14echo_cy
Xbz5 b4 b5 ch14echo_cz
Xby5 b5 ch14echo_cy
Xbz6 b5 b6 ch14echo_cz
Xby6 b6 ch14echo_cy
Xbz7 b6 b7 ch14echo_cz
Xby7 b7 ch14echo_cy
Xbz8 b7 b8 ch14echo_cz
Xby8 b8 ch14echo_cy
Xbz9 b8 b9 ch14echo_cz
Xby9 b9 ch14echo_cy
Xbz10 b9 b10 ch14echo_cz
Xby10 b10 ch14echo_cy
Xbz11 b10 b11 ch14echo_cz
Xby11 b11 ch14echo_cy
Xbz12 b11 b12 ch14echo_cz
Xby12 b12 ch14echo_cy
Xbz13 b12 b13 ch14echo_cz
Xby13 b13 ch14echo_cy
Xbz14 b13 b14 ch14echo_cz
Xby14 b14 ch14echo_cy
Xbz15 b14 b15 ch14echo_cz
Xby15 b15 ch14echo_cy
Xbh16 b15 b_t ch14echo_czh
T2 b_t 0 k1 0 z0=50 td=5.6199e-10 rel=10   $ line-card delay, lossless
Xk1 k1 c ch14echo_k
* backplane
Xch0 c c0 ch14echo_bzh
Xcy0 c0 ch14echo_by
Xcz1 c0 c1 ch14echo_bz
Xcy1 c1 ch14echo_by
Xcz2 c1 c2 ch14echo_bz
Xcy2 c2 ch14echo_by
Xcz3 c2 c3 ch14echo_bz
Xcy3 c3 ch14echo_by
Xcz4 c3 c4 ch14echo_bz
Xcy4 c4 ch14echo_by
Xcz5 c4 c5 ch14echo_bz
Xcy5 c5 ch14echo_by
Xcz6 c5 c6 ch14echo_bz
Xcy6 c6 ch14echo_by
Xcz7 c6 c7 ch14echo_bz
Xcy7 c7 ch14echo_by
Xcz8 c7 c8 ch14echo_bz
Xcy8 c8 ch14echo_by
Xcz9 c8 c9 ch14echo_bz
Xcy9 c9 ch14echo_by
Xcz10 c9 c10 ch14echo_bz
Xcy10 c10 ch14echo_by
Xcz11 c10 c11 ch14echo_bz
Xcy11 c11 ch14echo_by
Xcz12 c11 c12 ch14echo_bz
Xcy12 c12 ch14echo_by
Xcz13 c12 c13 ch14echo_bz
Xcy13 c13 ch14echo_by
Xcz14 c13 c14 ch14echo_bz
Xcy14 c14 ch14echo_by
Xcz15 c14 c15 ch14echo_bz
Xcy15 c15 ch14echo_by
Xch16 c15 c_t ch14echo_bzh
T3 c_t 0 k2 0 z0=50 td=1.5068e-09 rel=10   $ backplane delay, lossless
Xk2 d k2 ch14echo_k   $ ports as Xk1's: line card, backplane
* far-end line card and package, the near end mirrored
T4 d 0 d_t 0 z0=50 td=5.6199e-10 rel=10   $ line-card delay, lossless
Xdh0 d_t d0 ch14echo_czh
Xdy0 d0 ch14echo_cy
Xdz1 d0 d1 ch14echo_cz
Xdy1 d1 ch14echo_cy
Xdz2 d1 d2 ch14echo_cz
Xdy2 d2 ch14echo_cy
Xdz3 d2 d3 ch14echo_cz
Xdy3 d3 ch14echo_cy
Xdz4 d3 d4 ch14echo_cz
Xdy4 d4 ch14echo_cy
Xdz5 d4 d5 ch14echo_cz
Xdy5 d5 ch14echo_cy
Xdz6 d5 d6 ch14echo_cz
Xdy6 d6 ch14echo_cy
Xdz7 d6 d7 ch14echo_cz
Xdy7 d7 ch14echo_cy
Xdz8 d7 d8 ch14echo_cz
Xdy8 d8 ch14echo_cy
Xdz9 d8 d9 ch14echo_cz
Xdy9 d9 ch14echo_cy
Xdz10 d9 d10 ch14echo_cz
Xdy10 d10 ch14echo_cy
Xdz11 d10 d11 ch14echo_cz
Xdy11 d11 ch14echo_cy
Xdz12 d11 d12 ch14echo_cz
Xdy12 d12 ch14echo_cy
Xdz13 d12 d13 ch14echo_cz
Xdy13 d13 ch14echo_cy
Xdz14 d13 d14 ch14echo_cz
Xdy14 d14 ch14echo_cy
Xdz15 d14 d15 ch14echo_cz
Xdy15 d15 ch14echo_cy
Xdh16 d15 e ch14echo_czh
T5 e 0 e_t 0 z0=50 td=4.1931e-11 rel=10   $ far-end package delay, lossless
Xeh0 e_t e0 ch14echo_pzh
Xey0 e0 ch14echo_py
Xez1 e0 e1 ch14echo_pz
Xey1 e1 ch14echo_py
Xez2 e1 e2 ch14echo_pz
Xey2 e2 ch14echo_py
Xez3 e2 e3 ch14echo_pz
Xey3 e3 ch14echo_py
Xez4 e3 e4 ch14echo_pz
Xey4 e4 ch14echo_py
Xez5 e4 e5 ch14echo_pz
Xey5 e5 ch14echo_py
Xez6 e5 e6 ch14echo_pz
Xey6 e6 ch14echo_py
Xez7 e6 e7 ch14echo_pz
Xey7 e7 ch14echo_py
Xeh8 e7 out ch14echo_pzh
.ends ch14echo
