* decap: on-die decoupling between vdd and vss, with its series resistance
.subckt decap vdd vss

* ---- CAPACITOR ----
* Sized by the droop sweep of bench/unit/decap.py for 30 pF to 1 nF and 0.3 to 3 ohm. It replays the
* lane's own supply current from transistor lane runs at tt, ff and ss (PRBS7, 160 bits, with 1 nF and
* 0.3 ohm) into the package (0.6 nH and 0.2 ohm in the loop) and this cell. The replay matched those
* lanes within 3 % (tt: lane 0.67 mV, replay 0.65 mV), and the lane rerun with this cell within 4 %
* (tt 2.15 mV, ff 2.32 mV).
* At 150 pF the sweep read 2.19 (tt), 2.52 (ff) and 1.65 (ss) mV pk-pk of droop against the 35 mV
* limit, at most 0.25 ps of supply-induced jitter at 0.1 ps/mV against the budget's 3.5 ps. The loop
* resonates at 525 (ss) to 562 MHz (ff), above the PRBS7 line at 197 MHz (|Z| 0.87 to 0.89 ohm there)
* and below the 781 MHz divider line (|Z| 2.3 to 2.9 ohm), with |Z| 1.3 to 1.4 ohm at 1.56 GHz.
* Below ~100 pF the resonance moves onto 781 MHz (75 pF at tt and ff: 750-794 MHz, |Z| 7.0 to 19.4 ohm
* on the line for 1 to 0.3 ohm). Above 200 pF droop hardly falls, being the 12.5 GHz ripple across Rd.
Cd   vdd nd  {150p*cfac}

* ---- DAMPING ----
* 1 ohm: MOS-cap channel, grid and damping together. sqrt(L/C) = 2.0 ohm, so the loop Q is about
* 2.0 / (0.2 + 1) = 1.7: |Z| peaks at 3.75 (tt), 4.59 (ff), 3.18 (ss) ohm, against 8.1 and 9.9 ohm
* (tt, ff) at 0.3 ohm. A step of the lane's own pk-pk load current (2.1 mA tt, 2.8 mA ff, 1.4 mA ss)
* gives 4.2, 6.4 and 2.6 mV pk-pk.
* More resistance damps further but adds the 12.5 GHz ripple across it (about 2.1 mV per ohm).
Rd   nd  vss {1.0*rfac}
Cw1  nd  vss {cnet*wire}
.ends decap
