# sprtx leaf cells: conventions

One leaf block a file, `cells/NAME.sp`, one `.subckt NAME` in it, ports in the order of the table in
the architecture (Leaf blocks). These are the only cells listed to signoff; the levels above live in
`lane/` and `.include` nothing themselves (the deck includes cells and levels).

## Devices and loads
- ASAP7 BSIM-CMG through OSDI: device names start with `N`, `l=20n`, size by `nfin`. NMOS bulk on
  vss, PMOS bulk on vdd. Models `nmos_slvt|lvt|rvt`, `pmos_slvt|lvt|rvt`.
- Beside each device, a short comment gives the reason for its size.
- The kit's model cards carry no junction or fringe capacitance, so every net carries its wire
  load as one capacitor to vss: `{(cnet + cdfin*D + cgfin*G)*wire}`, where D is the number of drain
  fins and G the number of gate fins on that net. In tx_slice, tx_term and the last predriver stage
  the factor is `wire*wire_out`.
- Resistors `{R*rfac}`, capacitors `{C*cfac}` (the pad and ESD capacitance included).
- The corner header gives `vdd rfac cfac wire wire_out cnet cdfin cgfin sigvt`; a cell uses no other
  parameter except its own `.subckt` params (`m`, `unit`).

## Levels
- Supply 0.7 V nominal (0.665 at ss, 0.735 at ff). CMOS nets swing rail to rail.
- CML nets: resistor loads to vdd, high = vdd, single-ended swing 0.3 V or more (0.6 Vppd),
  common mode about vdd - 0.17 V. A CML input accepts CML or full CMOS levels.
- Bias: the `bias` cell holds each CML swing constant over the resistor spread. `nb_ck` (clock path:
  dcc, ck_buf, dcc_dac, dcc_cmp), `nb_rt` (latch stacks: cml_latch, cml_div2, cml2cmos) and `nb_pd`
  (predrivers) each come from a replica loop of that kind of stack, so a tail sized like its replica
  carries the current that gives the replica's drop over its own load (at tt about 10 uA a fin of
  `nmos_lvt`; more where R is low or the devices slow). `nb_dac` is the gate of an nmos_lvt diode at
  10 uA a fin from iref: the output stage's tail DACs stay a fixed current. Size tails at the density
  of the stack's replica (cells/bias.sp).

## Clocks and timing (UI = 40 ps)
- `ck12p/ck12n`: 12.5 GHz CML select clock. ck12p high selects the even slot.
- `cml_div2` divides ck12 to 6.25 GHz CML; `cml2cmos` makes it CMOS (`ck6`, `ck6b`).
- `clk_div2` toggles on the rising edge of its `ck`. ck3 = div(ck6): the 8:4 outputs change 31-55 ps
  after a ck6 rising edge (ff to ss) and the 4:2 stage samples them on the next one, 160 ps later.
  ck1g56 = div(ck3b), ckword = div(ck1g56b): those edges sit on the faster clock's falling edges and
  the next stage samples half a period later. `por` high holds q low.
- `ser_mux2` samples `a` and `b` on the rising edge of its `ck`, then drives `y` = a while ck is high
  and `y` = b while ck is low (`yb` its complement). `rst` high clears its state (y low). Each
  stage's outputs change on its clock's edges. The 16:8 stage takes ck = ck1g56b: d launched on ck1g56 rising
  is sampled on its falling edge. The ck1g56-to-d delay it accepts, measured by the serializer's block
  bench at tt with ideal clocks: -100 ps (the lowest swept; the hold limit is expected near -300 ps) to
  +275 ps (300 ps slips a word). The lane launches d 120 ps after ck1g56 rising. The logic's flow must
  hold its outputs inside that window at both of its corners: its SDC (flow/constraint.sdc) bounds d
  to -90..+265 ps of ck1g56 rising at the port, the window less 10 ps of clock uncertainty.
- `cml_latch` is transparent while `ck` is high (q follows d) and holds while ck is low.
- `dcc_dac` code c6..c0 is two's complement; a higher code gives a higher duty of ck12p at the
  select buffer.
- `por` and `dp_rst` are active high. `por` sets the dividers once; `dp_rst` clears serializer and
  retimer state and touches no clock.

## Pads
Each pad is a bridged T-coil (`tcoil`): the pad and its ESD at one end (`a`), the output stage's
drains at the centre tap (`ct`), the 50 ohm pull-up at the other end (`b`). The coil hides the
drains' capacitance behind the pad, so the pad shows its own 165 fF (ff_rc) and little more.

| cell | ports | note |
|---|---|---|
| tx_term | txp txn tp tn vdd vss | 150 fF (x cfac) pad and ESD on txp/txn; 50 ohm (x rfac) from tp/tn to vdd |
| tcoil | a ct b vss | two coupled halves of one spiral; series resistance for Q = 8 at 6.25 GHz (x rfac); the driver bench prints the inductance and the area |

The kit has no inductor model: the halves are ideal inductors with their series resistance, and the
area comes from the modified Wheeler formula for the spiral's turns, width and space.

## Receiver
The receiver's cells take the same conventions. Its CML tails sit on its own bias cell (nb_ck for the
clock path, nb_pd for the CTLE), and its sampler clocks are CMOS.

| cell | ports | note |
|---|---|---|
| rx_term | rxp rxn vdd vss | 150 fF (x cfac) pad and ESD and 50 ohm (x rfac) to vdd a side; no T-coil (14.05 dB at ff, 105 C, R +15 %, C +10 %, with the CTLE's input) |
| ctle | inp inn outp outn c0 c1 c2 r0 r1 nb vdd vss | two CML stages on nb_pd; code 16 r1 + 8 r0 + 4 c2 + 2 c1 + c0 (static CMOS), 31 the most peaking; outputs common mode about vdd - 0.19 V |
| rx_pi | ip in qp qn t0..t15 si sq outp outn nb vdd vss | 64 codes a 12.5 GHz period: t high puts a unit on Q, si and sq invert I and Q; each unit has its own pair slices on nb_ck; 2 k and 2 fF on each input |
| cml2cmos_12 | inp inn y yb nb vdd vss | 12.5 GHz CML (0.3 V a side or more) to CMOS, true and complement, into about 5 fF a side |
| samp | inp inn ck q qb vdd vss | StrongARM and NAND SR latch: samples on ck rising, q high for inp above inn, q and qb held through the precharge |
| des_demux2 | d ck ckb qa qb rst vdd vss | CMOS 1:2: qa = d at ck falling, qb = d at the next ck rising, both change after ck rising; rst clears it while the clocks run |

The PI code c (0..63) steps 1.25 ps later per code: quadrant c / 16 and n = c % 16 put n units on Q
in quadrants 0 and 2 and 16 - n in 1 and 3; si is set in quadrants 1 and 2, sq in 2 and 3, so a
side's sign changes only while that side carries no unit.
