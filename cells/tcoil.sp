* tcoil: bridged T-coil of one pad, hiding the driver's drains behind the pad
.subckt tcoil a ct b vss params: l=167p k=0.5 cb=16f turns=3 width=3u space=1.5u
* Each half 167 pH, k = 0.5: L1 + L2 + 2M = 0.50 nH = C R^2 for the 200 fF the drains carry at
* ff_rc (pad reads 363 fF without the coil) against 50 ohm. k = 0.5 flattens the pad's response.
La a xa {l}
Lb ct xb {l}
Kab La Lb {k}
* Q = 8 at 6.25 GHz for each half, a top-metal spiral: 0.82 ohm
Ra xa ct {6.2832*6.25e9*l/8*rfac}
Rb xb b {6.2832*6.25e9*l/8*rfac}
* bridge C (1 - k) / 4 (1 + k), the spiral's own interwinding capacitance counted in it
Cb a b {cb*cfac}
* spiral to substrate, half at each end
Cpa a vss {2f*cfac}
Cpb b vss {2f*cfac}
.ends tcoil
