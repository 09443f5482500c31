* decap: on-die decoupling between vdd and vss, with its series resistance.
* 1 nF starts the droop budget (architecture, Budgets: Droop): with 0.6 nH and 0.2 ohm of package in the
* loop the supply resonates near 205 MHz with sqrt(L/C) = 0.77 ohm; 0.3 ohm of series resistance
* (distributed MOS-cap channel and grid) damps it to about critical together with the package's 0.2 ohm.
* Area at 10 fF/um2: 1 nF = 100000 um2 = 0.1 mm2 (printed by the lane bench).
.subckt decap vdd vss
Cd   vdd nd  {1n*cfac}
Rd   nd  vss {0.3*rfac}
Cw1  nd  vss {cnet*wire}
.ends decap
