# sprtx leaf cells

Each leaf block is one file, `cells/NAME.sp`, with one `.subckt NAME` whose ports follow the
architecture's table (Leaf blocks). These are the only cells listed to signoff. The levels above live
in `lane/` and `.include` nothing themselves, because the deck includes cells and levels. A cell file
opens with its title line, and its ports, levels and timing are given here, one table a cell.

## Devices and loads
- ASAP7 BSIM-CMG through OSDI: device names start with `N`, `l=20n`, size by `nfin`. NMOS bulk on
  vss, PMOS bulk on vdd. Models `nmos_slvt|lvt|rvt`, `pmos_slvt|lvt|rvt`.
- Beside each device, a short comment gives the reason for its size.
- The kit's model cards carry no junction or fringe capacitance, so every net carries its wire
  load as one capacitor to vss: `{(cnet + cdfin*D + cgfin*G)*wire}`, where D is the number of drain
  and source fins on that net (rails excluded) and G the number of gate fins. In tx_slice, tx_term,
  tail_dac and on every net of the last predriver stage (its gates included) the factor is
  `wire*wire_out`.
- Resistors `{R*rfac}`, capacitors `{C*cfac}` (the pad and ESD capacitance included).
- The corner header gives `vdd rfac cfac wire wire_out cnet cdfin cgfin sigvt`. A cell uses no other
  parameter except its own `.subckt` params (`m`, `unit`).

## Signal levels
- Supply 0.7 V nominal (0.665 at ss, 0.735 at ff). CMOS nets swing rail to rail.
- CML nets: resistor loads to vdd, high = vdd, single-ended swing 0.3 V or more (0.6 Vppd),
  common mode about vdd - 0.17 V. A CML input accepts CML or full CMOS levels.
- Bias: the `bias` cell holds each CML swing constant over the resistor spread. `nb_ck` (clock path:
  dcc, ck_buf, dcc_dac, dcc_cmp), `nb_rt` (latch stacks: cml_latch, cml_div2, cml2cmos) and `nb_pd`
  (predrivers) each come from a replica loop of that kind of stack. An amplifier drives the replica's
  tail gate until its load drop equals a fixed fraction of vdd, taken from a resistor ladder, so tail
  current follows 1/R and the devices' corner. A tail sized like its replica then carries the current
  that gives the replica's drop over its own load (at tt about 10 uA a fin of `nmos_lvt`, more where R
  is low or the devices slow). `nb_dac` is the gate of an nmos_lvt diode at 10 uA a fin from iref, so
  the output stage's tail DACs stay a fixed current. Size tails at the density of the stack's replica
  (cells/bias.sp).

## Clocks and timing
- UI = 40 ps. `ck12p/ck12n` is the 12.5 GHz CML select clock, and ck12p high selects the even slot.
- `cml_div2` divides ck12 to 6.25 GHz CML, `cml2cmos` makes it CMOS (`ck6`, `ck6b`), and three
  `clk_div2` make ck3, ck1g56 and ckword.
- Each serializer stage's outputs change on its clock's edges and are sampled by the next stage half
  a period of the faster clock later.
- The 16:8 stage samples d on ck1g56 falling. The serializer's block bench at tt with ideal clocks
  accepts a ck1g56-to-d delay from -100 ps (the lowest swept, with the hold limit expected near
  -300 ps) to +275 ps (300 ps slips a word). The lane launches d 120 ps after ck1g56 rising. The
  logic's flow must hold its outputs inside that window at both of its corners, so its SDC
  (flow/constraint.sdc) bounds d to -90..+265 ps of ck1g56 rising at the port, the window less 10 ps
  of clock uncertainty.
- `por` and `dp_rst` are active high. `por` sets the dividers once. `dp_rst` clears serializer and
  retimer state and touches no clock.

## Transmitter cells

### ser_mux2
A CMOS latch-based 2:1 serializer stage, fourteen of which make ser16to2.

| port | dir | level | what |
|---|---|---|---|
| a | in | CMOS | shown on y while ck is high |
| b | in | CMOS | shown on y while ck is low, through one extra latch |
| ck | in | CMOS | stage clock |
| ckb | in | CMOS | complement of ck |
| y | out | CMOS | a while ck is high, b while ck is low |
| yb | out | CMOS | complement of y |
| rst | in | CMOS, active high | clears every latch (y low, yb high) within one clock period |
| vdd, vss | supply | 0.7 V | rails |

a and b are sampled on the rising edge of ck. The clocks keep running through rst (the design
review, R1).

### cml_div2
A CML master-slave divide-by-2 from the 12.5 GHz select clock to 6.25 GHz.

| port | dir | level | what |
|---|---|---|---|
| ckp | in | CML, 0.35-0.45 V single-ended swing | 12.5 GHz from the divider's own buffers |
| ckn | in | CML | complement of ckp |
| qp | out | CML, Rl x Itail, 0.3 V or more at every corner | 6.25 GHz |
| qn | out | CML | complement of qp |
| por | in | CMOS, active high | mp low and mn high in the master, qp low and qn high in the slave, one defined state in either clock phase |
| nb | in | bias | nb_rt |
| vdd, vss | supply | 0.7 V | rails |

The master is transparent while ckp is low and the slave while ckp is high, so qp and qn change only
after ckp rising edges. The master's input is the slave's output crossed (d = qn, qp). After por
falls the master takes mp high in the first ckp-low phase, and qp first rises on the ckp rising edge
after it. If por falls within a few ps before a ckp rising edge, the divider may start one period
later.

### clk_div2
A CMOS divide-by-2, a static master-slave flip-flop that toggles on the rising edge of ck.

| port | dir | level | what |
|---|---|---|---|
| ck | in | CMOS, up to 6.25 GHz at ss (0.665 V, 105 C) | clock |
| q | out | CMOS | sized for 6 fF (8 ser_mux2 clock pins, the next clk_div2 and a port) |
| qb | out | CMOS | complement of q |
| por | in | CMOS, active high | q low and qb high, held whether or not ck runs |
| vdd, vss | supply | 0.7 V | rails |

q and qb change together after each ck rising edge, in under 30 ps at ss with 6 fF loads.

### cml2cmos
A 6.25 GHz CML to rail-to-rail CMOS clock converter.

| port | dir | level | what |
|---|---|---|---|
| inp | in | CML (0.3 V single-ended or more) or CMOS | clock |
| inn | in | CML or CMOS | complement of inp |
| y | out | CMOS | in phase with inp |
| yb | out | CMOS | complement of y |
| nb | in | bias | gate of an nmos_lvt diode at 10 uA a fin (nb_rt in the lane) |
| vdd, vss | supply | 0.7 V | rails |

Each output decides at the differential zero crossing whatever the input common mode. The cell draws
0.4 mA static, the 100 uA tail and four mirror branches of 50, 100, 50 and 100 uA on average.

### cml_latch
A CML D latch, transparent while ck is high (q follows d) and holding while ck is low.

| port | dir | level | what |
|---|---|---|---|
| dp | in | CMOS (ser_mux2 y) or CML (another cml_latch) | data |
| dn | in | CMOS or CML | complement of dp |
| ck | in | CML, high = vdd, 0.35-0.45 V single-ended | retimer clock (clk_front's ckr) |
| ckb | in | CML | complement of ck |
| qp | out | CML, high = vdd, 0.3 V single-ended or more at every corner | one cml_latch data input and one predriver input |
| qn | out | CML | complement of qp |
| nb | in | bias | nb_rt |
| vdd, vss | supply | 0.7 V | rails |

### predrv
A tapered three-stage CML predriver for one data stream into its tx_slice data pair.

| port | dir | level | what |
|---|---|---|---|
| inp | in | CML from a cml_latch, 0.3 V single-ended or more | stream |
| inn | in | CML | complement of inp |
| outp | out | CML, high = vdd, 0.31-0.38 V single-ended at speed over the six bias points (bias-point bench) | to the slice's data gate, enough to cut the off data device off |
| outn | out | CML | complement of outp |
| nb | in | bias | nb_pd, set from a replica of the last stage |
| vdd, vss | supply | 0.7 V | rails |

m scales the whole chain (currents, fins and load conductance), and pre m = 0.4 and post m = 0.65
drive data pairs of 0.18 and 0.36 of main's. i1, i2 and i3 raise one stage's current and load
conductance at the same swing, and w1, w2 and w3 widen one stage's pair at the same current.

### ck_buf
A CML 12.5 GHz clock buffer.

| port | dir | level | what |
|---|---|---|---|
| inp | in | CML or CMOS | clock |
| inn | in | CML or CMOS | complement of inp |
| outp | out | CML, high = vdd, ~0.44 V single-ended (low ~0.26 V at tt) | in phase with inp |
| outn | out | CML | complement of outp |
| nb | in | bias | nb_ck |
| vdd, vss | supply | 0.7 V | rails |

m scales the current, the fins and the load conductance. At m = 1 the tail is 0.5 mA on 900 ohm loads.

### tx_slice
One tap of the output-multiplexed driver. A clocked select pair steers the tail current to the even
data pair while ck is high and to the odd data pair while ckb is high, and the data pairs' drains sit
on the pads.

| port | dir | level | what |
|---|---|---|---|
| ep | in | CML from predrv, high = vdd, 0.30-0.34 V swing | even data, high pulls txn low (txp - txn > 0) |
| en | in | CML | complement of ep |
| op | in | CML | odd data, high pulls txn low |
| on | in | CML | complement of op |
| ck | in | CML, high 0.62-0.70 V, 0.31-0.34 V single-ended at ss to ff | ck12p from the select buffer |
| ckb | in | CML | ck12n |
| tail | inout | | the select pair's sources, sunk by tail_dac |
| txp | out | pad | drains, pulled up by tx_term through the T-coil |
| txn | out | pad | drains, as txp |
| vss | supply | 0 V | rail |

m is the size in units of 0.45 mA of tap full scale (main m = 22 for 9.9 mA, post m = 8 for 3.6 mA,
pre m = 4 for 1.8 mA), and each device is sized for its own tap's full scale only (the design
review, R7). Pre and post slices are placed with txp and txn crossed (negative taps). The clock levels
are from the driver bench's clock-front run of 2026-12-20, and at ss with every wire load doubled the
swing was 0.27 V.

### tail_dac
A plain binary tail DAC for one tx_slice.

| port | dir | level | what |
|---|---|---|---|
| b0..b5 | in | static CMOS | bit i sinks 2^i units from tail while high |
| tail | inout | | the slice's tail |
| nb | in | bias | nb_dac, 10 uA a fin |
| vdd, vss | supply | 0.7 V | rails |

A unit is `unit` fins of nmos_lvt at 10 uA a fin. Main uses 16 fins (0.16 mA) on 6 bits, and post and
pre use 12 fins (0.12 mA) on 5 and 4 bits with the upper bits tied to vss.

### tx_term
The pads' capacitance and their back-termination at the far ends of the T-coils.

| port | dir | level | what |
|---|---|---|---|
| txp | inout | pad | 150 fF (x cfac) of pad and ESD, in front of the T-coil |
| txn | inout | pad | as txp |
| tp | inout | | T-coil far end, 50 ohm (x rfac) to vdd |
| tn | inout | | as tp |
| vdd, vss | supply | 0.7 V | rails |

### tcoil
A bridged T-coil of one pad, which hides the driver's drains behind the pad.

| port | dir | level | what |
|---|---|---|---|
| a | inout | pad | the pad and its ESD |
| ct | inout | | centre tap, the output stage's drains |
| b | inout | | far end, the 50 ohm pull-up |
| vss | supply | 0 V | rail |

The pad then shows its own 165 fF (ff_rc) and little more. The kit has no inductor model, so the two
coupled halves are ideal inductors with a series resistance for Q = 8 at 6.25 GHz (x rfac). The driver
bench prints the inductance and the area, which comes from the modified Wheeler formula for one
centre-tapped square spiral of the cell's turns, width and space.

### dcc
A two-stage CML duty-cycle corrector, the first two stages of the 12.5 GHz clock path. dcc_dac's
current on the first stage's outputs acts as an input offset, which moves both crossings of the clock
in opposite directions and so moves the duty.

| port | dir | level | what |
|---|---|---|---|
| ckin_p | in | 400 mVppd from a 50 ohm source a side, common mode 0.50 V set by the source | 12.5 GHz clock, terminated in 50 ohm to a centre node with 1 pF to vss and no DC path |
| ckin_n | in | as ckin_p | complement of ckin_p |
| ip | inout | CML | first stage's output, in phase with ckin_p, a dcc_dac node |
| in | inout | CML | complement of ip, a dcc_dac node |
| outp | out | CML, high = vdd | to the ck_buf chain, in phase with ckin_p |
| outn | out | CML | complement of outp |
| nb | in | bias | nb_ck, about 8.5 uA a fin at tt, following 1/R |
| vdd, vss | supply | 0.7 V | rails |

### dcc_dac
A signed 7-bit current DAC into the dcc's offset nodes, with the upper bits in equal thermometer
cells (the design review, L1).

| port | dir | level | what |
|---|---|---|---|
| c0..c6 | in | static CMOS | code, two's complement (c6 weighs -64) |
| ip | out | | sinks the code's magnitude at negative codes |
| in | out | | sinks the code at positive codes |
| nb | in | bias | nb_ck, the reference |
| vdd, vss | supply | 0.7 V | rails |

The DAC sinks I(in) - I(ip) = code x Ic, where 1 LSB = Ic is 1.05-1.36 uA at tt over the dcc bench's
seeds. A higher code pulls in lower, so ip - in rises and ck12p stays high longer. Code 0 sinks
nothing.

### dcc_cmp
The duty loop's sense, which low-passes each side of ck12 and compares the means in a static
comparator.

| port | dir | level | what |
|---|---|---|---|
| inp | in | CML | ck12p at the select buffer's output |
| inn | in | CML | ck12n |
| up | out | CMOS | 1 when the duty of inp is above 50 % |
| nb | in | bias | gate of an nmos_lvt diode at 10 uA a fin (nb_ck in the lane) |
| vdd, vss | supply | 0.7 V | rails |

The filtered sides differ by fp - fn = A (2 D - 1) for a differential swing of +-A and a duty D of
inp. On up = 1 the loop steps the code down (the design review, R3).

### bias
The constant-swing bias for the CML tails, with a mirror of iref for the output stage's DACs.

| port | dir | level | what |
|---|---|---|---|
| iref | in | 100 uA from the bench | reference |
| nb_ck | out | bias | replica loop of ck_buf, for the clock path |
| nb_rt | out | bias | replica loop of cml_latch, for the latch stacks |
| nb_pd | out | bias | replica loop of the last predriver stage |
| nb_dac | out | bias | iref mirror at 10 uA a fin, for the tail DACs |
| nb_dcc | out | bias | iref mirror at 10 uA a fin, spare |
| vdd, vss | supply | 0.7 V | rails |

### decap
On-die decoupling between vdd and vss, with its series resistance.

| port | dir | level | what |
|---|---|---|---|
| vdd, vss | supply | 0.7 V | rails |

It is 150 pF with 1 ohm in series. At 10 fF/um2 the 150 pF take 15000 um2 (0.015 mm2, where 1 nF
was 0.1 mm2), which the lane bench prints.

## Receiver cells

The receiver's cells follow the same conventions. Their CML tails sit on the receiver's own bias
cell (nb_ck for the clock path, nb_pd for the CTLE), and the sampler clocks are CMOS.

### rx_term
The receiver's pads, their ESD and the 50 ohm terminations to the receiver's supply.

| port | dir | level | what |
|---|---|---|---|
| rxp | in | DC-coupled NRZ, common mode about vdd - 0.11 V | positive pad: 150 fF (x cfac) pad and ESD, 50 ohm (x rfac) to vdd |
| rxn | in | as rxp | negative pad, as rxp |
| vdd | supply | 0.7 V | the receiver's supply, which the terminations pull to |
| vss | supply | 0 V | ground |

### ctle
Two CML stages on nb_pd: an NMOS pair with RC source degeneration under a 5-bit code, then a flat
gain stage that drives the four samplers.

| port | dir | level | what |
|---|---|---|---|
| inp | in | pad level, common mode about vdd - 0.11 V | positive input, from rxp |
| inn | in | as inp | negative input, from rxn |
| outp | out | CML, common mode about vdd - 0.19 V | positive output, to the four samplers |
| outn | out | as outp | negative output |
| c0 | in | static CMOS | capacitor bank bit, high switches in 1 unit a side |
| c1 | in | static CMOS | as c0, 2 units |
| c2 | in | static CMOS | as c0, 4 units |
| r0 | in | static CMOS | resistor bit, low switches its branch across the degeneration resistor |
| r1 | in | static CMOS | as r0, the lower-resistance branch |
| nb | in | bias | tail gates, from nb_pd |
| vdd | supply | 0.7 V | |
| vss | supply | 0 V | |

The code is 16 r1 + 8 r0 + 4 c2 + 2 c1 + c0, and 31 gives the most peaking. The bank's unit is the
cell parameter `unit`, 30 fF.

### rx_pi
CML phase interpolator: +I, -I, +Q, -Q pairs into one load, with 16 thermometer units of tail
current steered between the I and Q sides and a sign bit for each side.

| port | dir | level | what |
|---|---|---|---|
| ip | in | 12.5 GHz CML, limited to 0.44 V by rx_clk's gain stages | I clock, positive; 2 k and 2 fF on each input |
| in | in | as ip | I clock, negative |
| qp | in | as ip | Q clock, positive |
| qn | in | as ip | Q clock, negative |
| t0..t15 | in | static CMOS | thermometer code: t high puts its unit on the Q side, low on the I side |
| si | in | static CMOS | I side's sign, high inverts I |
| sq | in | static CMOS | Q side's sign, high inverts Q |
| outp | out | CML, 0.29 V swing at the quadrant ends at tt, 0.74 to 0.83 of that at mid-quadrant | interpolated clock, positive |
| outn | out | as outp | interpolated clock, negative |
| nb | in | bias | every unit's tail, from nb_ck |
| vdd | supply | 0.7 V | |
| vss | supply | 0 V | |

The code c (0..63) moves the phase 1.25 ps later per code. With quadrant c / 16 and n = c % 16,
n units are on Q in quadrants 0 and 2 and 16 - n in 1 and 3, filled from t0 up. si is set in
quadrants 1 and 2 and sq in 2 and 3, so a side's sign changes only while that side carries no unit.

### cml2cmos_12
cml2cmos's front end (input pair, mirrors into two push-pull nodes) at twice its current, with
cross-coupled inverters at both CMOS stages, turning the 12.5 GHz CML clock into CMOS true and
complement for the samplers.

| port | dir | level | what |
|---|---|---|---|
| inp | in | 12.5 GHz CML, 0.3 V a side or more | clock in, positive |
| inn | in | as inp | clock in, negative |
| y | out | CMOS, rail to rail | true clock |
| yb | out | CMOS, rail to rail | complement, held complementary to y |
| nb | in | bias | tail gate, from nb_ck |
| vdd | supply | 0.7 V | |
| vss | supply | 0 V | |

Each output drives one samp ck pin (68 gate fins) and rx_des's clock pin (a clk_div2, and on ckd and
ckd_b also the three por flops' clock inverters: 1.1 and 2.0 fF at tt), with their route. The output
stage was sized for 5 fF a side, and the rxclk bench loads each side with 8 fF.

### samp
StrongARM sampler with a NAND SR latch.

| port | dir | level | what |
|---|---|---|---|
| inp | in | CML from the CTLE, common mode about vdd - 0.19 V | positive input |
| inn | in | as inp | negative input |
| ck | in | CMOS, 12.5 GHz | samples on ck rising, precharges while ck is low |
| q | out | CMOS | high for inp above inn, held through the precharge |
| qb | out | CMOS | complement of q, held through the precharge |
| vdd | supply | 0.7 V | |
| vss | supply | 0 V | |

At ss with 5 mV in, outn crosses half vdd 15 ps after ck, q at 25 ps and qb at 35 ps, and q and qb
cross at 30 ps.

### des_demux2
CMOS 1:2 deserializer stage of five static latches on one clock pair.

| port | dir | level | what |
|---|---|---|---|
| d | in | CMOS | serial data |
| ck | in | CMOS, half d's bit rate (6.25, 3.125 or 1.5625 GHz in rx_des) | clock |
| ckb | in | CMOS | complement of ck |
| qa | out | CMOS | the earlier bit: d as sampled at ck falling |
| qb | out | CMOS | the later bit: d at the ck rising edge half a period later |
| rst | in | CMOS, active high | clears every latch (qa = qb = 0) within one clock period while the clocks run, stops no clock |
| vdd | supply | 0.7 V | |
| vss | supply | 0 V | |

qa and qb change together after each ck rising edge. qa comes through L1 (closes at ck falling), L2
and L3, and qb through L4 (closes at ck rising) and L5. L3 and L5 both open on ck rising and hold
through ck low.

## Transmitter levels
The levels above the cells live in `lane/` and take the same form.

### tx_lane
The whole transmitter lane, from d[15:0] at 1.5625 Gb/s to the pads, with the ports of the
architecture (Top-level ports).

| port | dir | level | what |
|---|---|---|---|
| d0..d15 | in | CMOS | data from the fold, launched on ck1g56 rising |
| ck1g56 | out | CMOS | 1.5625 GHz, loaded with the logic's clock-tree input |
| ckword | out | CMOS | 781.25 MHz, loaded with the logic's clock-tree input |
| ckin_p, ckin_n | in | 400 mVppd, 50 ohm source a side | 12.5 GHz from the bench |
| iref | in | 100 uA | bias reference |
| por | in | CMOS, active high | sets the dividers' phase once |
| dp_rst | in | CMOS, active high | clears serializer and retimer state, touches no clock |
| main0..main5, pre0..pre3, post0..post4 | in | static CMOS | tap DAC codes |
| dcc0..dcc6 | in | static CMOS | duty code, two's complement |
| dcc_up | out | CMOS | the duty comparator's decision |
| txp, txn | out | pads | into the channel |
| vdd, vss | supply | 0.7 V | rails, through the package |

The blocks are the bias cell, clk_front on nb_ck, div_chain and the retimer on nb_rt, ser16to2, and
tx_out on nb_pd and nb_dac, with the decap on the rails.

### tx_out
The output-multiplexed driver of one lane. Six predrivers (main, pre and post, even and odd streams)
feed three tx_slices under one select clock, with three binary tail DACs, the T-coils and tx_term.

| port | dir | level | what |
|---|---|---|---|
| main_e_p, main_e_n | in | CML from the retimer | main even stream |
| main_o_p, main_o_n | in | CML | main odd stream |
| pre_e_p, pre_e_n | in | CML | pre even stream |
| pre_o_p, pre_o_n | in | CML | pre odd stream |
| post_e_p, post_e_n | in | CML | post even stream |
| post_o_p, post_o_n | in | CML | post odd stream |
| ck12p, ck12n | in | CML | select clock, ck12p high for the even slot |
| main0..main5 | in | static CMOS | main DAC code |
| pre0..pre3 | in | static CMOS | pre DAC code |
| post0..post4 | in | static CMOS | post DAC code |
| nb_pd | in | bias | predrivers |
| nb_dac | in | bias | tail DACs |
| txp, txn | out | pads | into the channel |
| vdd, vss | supply | 0.7 V | rails |

Each even stream (`*_e`) is stable through ck12p high and each odd one (`*_o`) through ck12p low.
The main slice drives the pads straight, and the pre and post slices cross txp and txn (negative
taps). Tap full scale is 63 x 0.16 mA = 10.1 mA for main, 31 x 0.12 mA = 3.7 mA for post and
15 x 0.12 mA = 1.8 mA for pre.

### clk_front
The 12.5 GHz clock path from the bench's input to the select buffer, the retimer's buffer and the
divider's buffers. The dcc drives a taper (ck_buf, m = mb1 = 4), which feeds the select
buffer's driver (m = 2.5) and the select buffer (m = msel = 9), and beside them the retimer's buffer
(m = 4). ck12 drives four light buffers (m = 0.5, 0.5, 0.5 and 1, the last one's outputs crossed)
to the divider.

| port | dir | level | what |
|---|---|---|---|
| ckin_p, ckin_n | in | 400 mVppd, common mode 0.50 V | 12.5 GHz from the bench |
| dcc0..dcc6 | in | static CMOS | duty code, two's complement, a higher code holds ck12p high longer |
| nb | in | bias | nb_ck |
| ck12p, ck12n | out | CML | select clock into the three select pairs (~70 fF a side at wire_out = 2), the divider's first buffer and dcc_cmp |
| ckr_p, ckr_n | out | CML | retimer clock into the nine cml_latch clocks (~21 fF a side) |
| ckd_p, ckd_n | out | CML | divider clock, ck12 inverted and four light buffers later |
| dcc_up | out | CMOS | 1 when the duty of ck12p is above 50 % |
| vdd, vss | supply | 0.7 V | rails |

The retimer's edges lead the select edges by 7.7 / 8.7 / 9.9 ps at ff / tt / ss (8.1 ps at ss_rc),
set by the select buffer's driver and the retimer's buffer (timing bench, d = 0 run). ckd places the
4:2 stage's output changes 40-44 ps after the retimer's capture pair closes at tt, the middle of its
80 ps window (27-30 ps at ff, 60-70 ps at ss, timing bench). The comparator's 10 k inputs are part of
the select net's load.

### div_chain
The divider chain from the 12.5 GHz clock down to the word clock.

| port | dir | level | what |
|---|---|---|---|
| ck12p, ck12n | in | CML | 12.5 GHz, in the lane the divider's own clock ckd |
| por | in | CMOS, active high | cml_div2's qp low (ck6 low) and every q low |
| nb | in | bias | nb_rt for cml_div2 and cml2cmos |
| ck6, ck6b | out | CMOS | 6.25 GHz, ck6 in phase with cml_div2's qp, edges after ck12p rising |
| ck3, ck3b | out | CMOS | 3.125 GHz, toggles on ck6 rising |
| ck1g56, ck1g56b | out | CMOS | 1.5625 GHz, toggles on ck3 falling |
| ckword, ckwordb | out | CMOS | 781.25 MHz, toggles on ck1g56 falling |
| vdd, vss | supply | 0.7 V | rails |

The 8:4 outputs change 31-55 ps after a ck6 rising edge (ff to ss), and the 4:2 stage samples them
on the next one, 160 ps later. ck1g56 and ckword edges sit on the faster clock's falling edges, and
the next stage samples half a period later. After por falls ck6 rises first, so each clk_div2 sees
its first rising edge half its input period after the chain starts, and every divider starts with
the same phase after every por.

### retimer
Half-rate tap generation (the design review, R2), nine cml_latch on alternate phases of the retimer
clock, which is ck12's phase one buffer delay earlier.

| port | dir | level | what |
|---|---|---|---|
| ep, en | in | CMOS, 12.5 Gb/s | E from the 4:2 stage |
| op, on | in | CMOS, 12.5 Gb/s | O from the 4:2 stage |
| ckp, ckn | in | CML | retimer clock (clk_front's ckr) |
| nb | in | bias | nb_rt |
| main_e_p, main_e_n | out | CML | E[k] in H_k |
| main_o_p, main_o_n | out | CML | O[k] in L_k |
| pre_e_p, pre_e_n | out | CML | O[k] in H_k |
| pre_o_p, pre_o_n | out | CML | E[k+1] in L_k |
| post_e_p, post_e_n | out | CML | O[k-1] in H_k |
| post_o_p, post_o_n | out | CML | E[k] in L_k |
| vdd, vss | supply | 0.7 V | rails |

E[k] = b[2k] and O[k] = b[2k+1] change together every 80 ps. H is ckp high (the even slot) and L is
ckp low (the odd slot). The capture pair cE, cO is transparent in L and holds E[k+1], O[k+1] through
H_k, so the 4:2 outputs see one closing edge a period (ckp rising) and may change anywhere in the
80 ps but near it. Each latch on the other phase then moves a stream by one slot (1 UI), as below.
Every stream is the output of a latch that holds through its slot and changes one clock-to-q after
the other phase begins. Because the retimer clock leaves one buffer delay ahead of the select clock,
each stream settles near the middle of its slot after its predriver (timing bench, slot margin).

| stream | value in its slot | latch (transparent) | input | stable through |
|---|---|---|---|---|
| pre_o | E[k+1] in L_k | dE (H) | cE | L |
| main_e | E[k] in H_k | fE (L) | dE | H |
| post_o | E[k] in L_k | gE (H) | fE | L |
| pre_e | O[k] in H_k | fO (L) | dO | H |
| main_o | O[k] in L_k | gO (H) | fO | L |
| post_e | O[k-1] in H_k | hO (L) | gO | H |

### ser16to2
The CMOS 16:2 serializer tree, 14 ser_mux2 in three stages (16:8, 8:4 and 4:2).

| port | dir | level | what |
|---|---|---|---|
| d0..d15 | in | CMOS, 1.5625 Gb/s | bit b_i of a word on d_i, b0 first in time on the line |
| ck1g56, ck1g56b | in | CMOS | 16:8 stage clock |
| ck3, ck3b | in | CMOS | 8:4 stage clock |
| ck6, ck6b | in | CMOS | 4:2 stage clock |
| rst | in | CMOS, active high | clears every latch (E = O = 0, en = on = 1) while the clocks keep running |
| ep, en | out | CMOS, 12.5 Gb/s | E = b0 b2 .. b14, true and complement |
| op, on | out | CMOS, 12.5 Gb/s | O = b1 b3 .. b15, true and complement |
| vdd, vss | supply | 0.7 V | rails |

A stream that must read x0 x1 x2 x3 in time comes from a = x0 x2 and b = x1 x3 of the stage below.
For E = b0 b2 .. b14 that gives the 4:2 inputs e0 = b0 b4 b8 b12 and e1 = b2 b6 b10 b14, the 8:4
inputs (b0 b8, b4 b12) and (b2 b10, b6 b14), and the 16:8 pairs (d0 d8) (d4 d12) (d2 d10) (d6 d14),
with the odd twins (d1 d9) (d5 d13) (d3 d11) (d7 d15). The nets' wire loads are inside ser_mux2.

ck3 edges sit 15-25 ps after ck6 falling edges and ck1g56 edges 15-25 ps after ck3 falling edges,
so each stage's outputs change half a period of the next stage before that stage samples them. The
16:8 stage takes ck = ck1g56b, so d launched on ck1g56 rising is sampled on ck1g56 falling.

## Receiver levels

### rx_clk
The receiver's sampler clocks: terminated I and Q inputs, two gain stages on each, a data PI and an
edge PI, two limiting stages after each PI and a cml2cmos_12 for each.

| port | dir | level | what |
|---|---|---|---|
| cki_p | in | 12.5 GHz, 0.2 V a side, 50 ohm a side to a centre node, common mode set by the bench | I clock, positive |
| cki_n | in | as cki_p | I clock, negative |
| ckq_p | in | as cki_p | Q clock, positive, 90 deg after I |
| ckq_n | in | as cki_p | Q clock, negative |
| pid_t0..pid_t15 | in | static CMOS | data PI's thermometer code (rx_pi t0..t15) |
| pid_si | in | static CMOS | data PI's I sign |
| pid_sq | in | static CMOS | data PI's Q sign |
| pie_t0..pie_t15 | in | static CMOS | edge PI's thermometer code |
| pie_si | in | static CMOS | edge PI's I sign |
| pie_sq | in | static CMOS | edge PI's Q sign |
| nb | in | bias | every CML stage's tail, from nb_ck |
| ckd | out | CMOS, 12.5 GHz | data clock, D0 samples on its rising edge |
| ckd_b | out | CMOS, 12.5 GHz | complement of ckd, D1 samples on its rising edge (a UI later) |
| cke | out | CMOS, 12.5 GHz | edge clock, E0 samples on its rising edge |
| cke_b | out | CMOS, 12.5 GHz | complement of cke, E1 samples on its rising edge |
| vdd | supply | 0.7 V | |
| vss | supply | 0 V | |

### rx_des
The deserializer: each sampler stream's first 1:2 runs on a 6.25 GHz clock divided from its own
sampler clock, the four trees join at 3.125 GHz, and a last 1:2 gives 1.5625 Gb/s.

| port | dir | level | what |
|---|---|---|---|
| data0 | in | CMOS, 12.5 Gb/s | D0 sampler's q (sampled on ckd) |
| data1 | in | CMOS, 12.5 Gb/s | D1 sampler's q (ckd_b) |
| edge0 | in | CMOS, 12.5 Gb/s | E0 sampler's q (cke) |
| edge1 | in | CMOS, 12.5 Gb/s | E1 sampler's q (cke_b) |
| ckd | in | CMOS, 12.5 GHz | data clock |
| ckd_b | in | CMOS, 12.5 GHz | complement of ckd |
| cke | in | CMOS, 12.5 GHz | edge clock |
| cke_b | in | CMOS, 12.5 GHz | complement of cke |
| por | in | CMOS, active high | sets the dividers once |
| rst | in | CMOS, active high | clears every 1:2 stage while the clocks run, stops no clock |
| q0..q15 | out | CMOS, 1.5625 Gb/s | sixteen received data bits in time order, q0 first |
| e0..e15 | out | CMOS, 1.5625 Gb/s | edge samples: e_i between q_i and q_(i+1), e15 between q15 and the next word's q0 |
| ck1g56_rx | out | CMOS, 1.5625 GHz | word clock of q and e, moves on ck3's falling edges |
| ckword_rx | out | CMOS, 781.25 MHz | moves on ck1g56_rx's falling edges |
| vdd | supply | 0.7 V | |
| vss | supply | 0 V | |

q0 is always a D0 bit, so q_even and e_even come from D0 and E0, q_odd and e_odd from D1 and E1.
All 32 outputs change together after a ck1g56_rx rising edge, the second rising edge after q0 left
its sampler and the first after e15 did.

### rx_lane
The sprtx receiver slice from the pads to q[15:0] and e[15:0]: rx_term, ctle, rx_clk, four samp
and rx_des, with its own bias cell and decap.

| port | dir | level | what |
|---|---|---|---|
| rxp | in | as rx_term | positive pad |
| rxn | in | as rx_term | negative pad |
| cki_p | in | as rx_clk | I clock, positive |
| cki_n | in | as rx_clk | I clock, negative |
| ckq_p | in | as rx_clk | Q clock, positive |
| ckq_n | in | as rx_clk | Q clock, negative |
| iref | in | 100 uA into the bias cell | bias reference |
| por | in | CMOS, active high | sets the deserializer's dividers once |
| dp_rst | in | CMOS, active high | clears the deserializer, touches no clock |
| pid_t0..pid_t15 | in | static CMOS | data PI's thermometer code |
| pid_si | in | static CMOS | data PI's I sign |
| pid_sq | in | static CMOS | data PI's Q sign |
| pie_t0..pie_t15 | in | static CMOS | edge PI's thermometer code |
| pie_si | in | static CMOS | edge PI's I sign |
| pie_sq | in | static CMOS | edge PI's Q sign |
| c0 | in | static CMOS | CTLE code, as ctle |
| c1 | in | static CMOS | CTLE code, as ctle |
| c2 | in | static CMOS | CTLE code, as ctle |
| r0 | in | static CMOS | CTLE code, as ctle |
| r1 | in | static CMOS | CTLE code, as ctle |
| q0..q15 | out | CMOS, 1.5625 Gb/s | data bits, as rx_des |
| e0..e15 | out | CMOS, 1.5625 Gb/s | edge samples, as rx_des |
| ck1g56_rx | out | CMOS, 1.5625 GHz | word clock of q and e |
| ckword_rx | out | CMOS, 781.25 MHz | half of ck1g56_rx |
| vdd | supply | 0.7 V | the receiver's supply, taken by each block through its own 0 V sense |
| vss | supply | 0 V | |
