# sprtx

sprtx is a 25 Gb/s NRZ current-mode transmitter slice for the line ports of a switch ASIC, with its
matching receiver slice. It is a pre-layout design on the ASAP7 predictive FinFET kit at 0.7 V ±5 %,
0 to 105 °C. The logic on both sides runs at up to 1.5625 GHz and is SystemVerilog. Everything from the
16:2 serializer to the pads, and from the pads to the 1:16 deserializer, is hand-written SPICE on the
kit's transistors, simulated in ngspice. The link budget comes from a Python peak-distortion model
built on transistor runs. The lane trains itself: the transmitter's duty loop and tap search, then the
receiver's CTLE search, CDR and sampling offset.

## Block diagram

```
  ckword 781.25 MHz                        transistors (ngspice, ASAP7 BSIM-CMG)
 +-------------------------+  d[15:0]  +------------+ E,O +-------------+ 6 streams +-----------+ +--------+  txp/txn
 | tx_logic (SV, rtl/)     |---------->| ser16to2   |---->| retimer     |---------->| predrv x6 |-| tx_out |--pad--channel--rx_lane
 | fold 32->16, prbs gen,  | 1.5625GHz | 14 ser_mux2|y,yb | capture pair|           | CML       | | 3 tx_slice, 3 tail_dac, 2 tcoil, tx_term
 | prbs chk, regs, seq,    |           +------------+     | + 7 latches |           +-----------+ +--------+
 | dcc_loop, tap_search    |<-- ck1g56, ckword --+              ^ ckr (own buffer, a stage before ck12)  ^ ck12 select
 +-------------------------+                     |              |                                        |
                                                 +-- clk_div2 x3 <- cml2cmos <- cml_div2 <-+-- ck_buf chain (clk_front)
                                                                                           |
 bias <-- iref (bench)     por (bench) sets the dividers once       ckin_p/n --> dcc <-- dcc_dac
 decap on vdd/vss, package 0.3 nH + 0.1 ohm per rail         dcc_up <-- dcc_cmp (RC of ck12 at the select buffer)

 channel: ch14 (14.2 dB at 12.5 GHz, packages included)
                                                                                            receiver die (rx_lane)
 rxp/rxn --rx_term--> ctle (2 stages, code) --+--> samp D0 (ckd)   --+
  150 fF, 50 ohm to vdd                       +--> samp D1 (ckd_b) --+--> rx_des: each stream's 1:2 on its own
                                              +--> samp E0 (cke)   --+    clock's divider, joined at 3.125 GHz,
                                              +--> samp E1 (cke_b) --+    1:2 to q[15:0], e[15:0] at ck1g56_rx
 cki/ckq (bench, 12.5 GHz) --> rx_clk: 2 gain stages each --> rx_pi data / edge --> 2 limiting stages
                                       --> cml2cmos_12 --> ckd, ckd_b / cke, cke_b
 rx_logic (SV, rtl/, on ck1g56_rx): unfold, bang-bang votes, CDR loop -> PI codes, data-to-edge
 offset, CTLE search, PRBS checker, rx_seq; its own bias, iref, package and decap
```

## Results

| row | limit | tt | ss | ff | crossing | kind |
|---|---|---|---|---|---|---|
| trained taps main / pre / post, duty code | (trained) | 42 / 3 / 28, 38 | 40 / 3 / 31, 40 | 42 / 0 / 31, 37 | 40 / 3 / 31, 34 | logic on the model |
| PRBS7 errors / bits at the receiver's pads | 0 / >= 127 | 0 / 160 | 0 / 160 | 0 / 160 | 0 / 160 | schematic |
| far-end eye at the receiver's pads, mV / UI | >= 40 / >= 0.5 | 81.23 / 0.859 | 66.86 / 0.847 | 80.58 / 0.845 | 52.53 / 0.843 | schematic |
| model against transistors, far-end eye | within 20 % | 3.81 % | 3.43 % | 4.05 % | 7.48 % | model |
| model eye width at 1e-12, UI | >= 0.25 | 0.4876 | 0.4479 | 0.5164 | 0.4520 | model |
| channel loss at 12.5 GHz, dB | >= 14 | 14.20 | 14.20 | 14.20 | 14.20 | schematic (.ac) |
| die droop pk-pk, mV | <= 35 | 2.52 | 3.02 | 3.41 | 5.67 | schematic |
| transmitter energy, pJ/bit | <= 1.4 at tt (stretch 1.0) | 0.969 | 0.767 | 1.221 | 0.953 | schematic |
| duty error after correction, worst of 5 seeds, % | <= 1.5 | 0.60 | 0.65 | 0.68 | 0.58 | schematic |
| duty error at a code held from 25 C, at 0 / 105 C, worst of 10 seeds, % | <= 1.5 | 0.72 / 0.92 (by hand) | 0.64 / 0.83 | 0.50 / 0.67 (by hand) | | schematic |
| duty error before correction, worst of 5 seeds, % | reported | 6.56 | 7.08 | 6.27 | 6.15 | schematic |
| post / pre de-emphasis at main 45, worst of 3 seeds, dB | >= 6 / >= 3 | 9.009 / 4.150 | 8.349 / 3.903 | 9.383 / 4.277 | 8.744 / 4.062 (ff_rc) | schematic (DC) |
| largest step, dB / reversals | <= 0.75 / 0 | 0.345 / 0 | 0.346 / 0 | 0.357 / 0 | 0.338 / 0 (ff_rc) | schematic (DC) |
| return loss to 6.25 GHz at main 45, pre and post off, dB | >= 10 | 19.99 | 15.83 | 21.83 | 14.65 (ff_rc) | schematic (.ac) |
| retimer capture margin, ps | >= 10 | 32.55 | 11.80 | 29.02 | 20.73 | schematic |
| slot margin at the slices, ps | >= 10 | 13.73 | 10.94 | 12.25 | 11.30 | schematic |
| receiver: PRBS7 errors / bits at the deserializer | 0 / >= 127 | 0 / 160 | 0 / 160 | 0 / 160 | 0 / 160 | schematic |
| receiver: eye at the samplers, mV / UI | >= 60 / >= 0.6 | 174.48 / 0.838 | 114.49 / 0.808 | 185.26 / 0.835 | 76.99 / 0.840 | schematic |
| receiver: sampling instant to the eye's edge, UI | >= 0.2 | 0.290 | 0.229 | 0.321 | 0.358 | schematic |
| receiver: model against transistors, eye at the samplers | within 20 % | 4.79 % | 7.15 % | 14.88 % | 18.00 % | model |
| receiver: CDR lock failures of 48 / slips | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | model |
| receiver energy, pJ/bit | <= 0.8 at tt (stretch 0.5) | 0.320 | 0.258 | 0.408 | 0.326 | schematic |
| CTLE peaking at the top code, dB | >= 6 | 9.41 | 8.50 | 9.12 | | schematic (.ac) |
| receiver pad return loss, dB | >= 10 | 16.03 | 14.12 | 16.25 | 14.05 (ff_rc) | schematic (.ac) |
| PI reversals / DNL / INL, codes, worst of 3 seeds | 0 / 0.5 / 2 | 0 / 0.19 / 0.24 | 0 / 0.17 / 0.22 | 0 / 0.28 / 0.30 | | schematic |
| sampler offset, worst of 5 seeds, mV | <= 8 | 3.38 | 3.48 | 3.48 | | schematic |
| logic tests / failures | >= 7 / 0 | 53 / 0 | | | | RTL (Icarus) |
| routed logic: setup / hold slack, ps; DRC markers | >= 0; 0 | 39.76 / 11.08; 0 | | | | flow |
| stretch: 17 dB channel, errors in 160 bits | 0 | 0 (53.22 mV, 0.813 UI) | | | | schematic |

Run: `.ci/run` on a clean clone of 6964d00 with an empty HOME and the shared files beside it
(2026-12-23), which runs `signoff run signoff/sprtx.toml`: SIGNOFF PASS, 58 of 58 specification
items and 10 of 10 planted faults, 28.2 minutes wall and 159.5 CPU-minutes. Every sent bit is counted
at both ends, and the sampling instant is read at each data sampler's own clock pin. The held-code
figures at tt and ff are `python3 bench/dcc.py --held` by hand on the same cells (2026-12-23); the
row holds the slow corner.

**schematic** is ngspice on the transistor netlists, **model** the peak-distortion model built from
transistor runs at that corner, **flow** the logic routed by the kit's stock OpenROAD flow. The
crossing column is the slow crossing ss_rc (ss devices, supply and temperature with R −15 %, C −10 %)
or, where marked, the fast crossing ff_rc (ff devices and supply at 105 °C with R +15 %, C +10 %).
With the pre and post taps on, their drains add capacitance at the pad and the return loss is lower
than the row's figures.
Every corner carries the output stage and its last predrivers at twice their wire estimate
(`wire_out = 2`). Bits simulated: 160 PRBS7 bits a corner through the whole transistor lane,
transmitter, channel and receiver, after both sides trained, checked at the receiver's pads and at
its deserializer; the CDR on the model over 2 x 100000 bits a corner; the logic's PRBS31 checker over
100000 bits in a bit-level loopback. A run of 160 bits proves no error rate: the eye at 1e-12 is the
model's estimate. The link budget, every block's figures and the by-hand runs beyond the locked
corners are in `DATASHEET.md`.

signoff judges the specification's rows and planted faults, and every one of them passed in that
run. What the project still counts as unmet or not built stands in `signoff/pending`, each row with
its reason and best figure, and CI prints it after the run: CI's time (159.5 CPU-minutes and 28.2
minutes in that run, against 150 and 30) and the link run at 55-58 % of its former CPU against half,
the lane's start rule (every node held, the channels' too) and the lane at ss at another data PI
code, channels from S-parameter files, the receiver's sampling instant in the model, the trimmed
capture, the receiver's own noise, the sampler's resolution time at ss, the CTLE's linearity at the
fast crossing, the CDR's dither on the rtl bench, the deserializer's block bench outside CI, the
model's ideal far end, the lane and the duty DAC's step with every wire load doubled, the dcc's
linear first stage at 0.25-0.29 V of swing, two block-bench misses at the crossings, the model's
droop term and the planted fault that runs at `--release` only. No release can be cut while the list
holds a row that is not shown out of reach.

## Set-up

On a machine with ngspice 45, Icarus Verilog, the ASAP7 kit under `$PDK_ROOT`, OpenROAD-flow-scripts
in `$FLOW_HOME` and `signoff` installed (`.ci/run` installs the rest):

    make deps lane       # Python packages, then the lane trained and run at tt, with its figures
    make deps test       # Python packages, then the tests (pytest)

`make lane` runs the transmitter into the ideal far end (150 fF and 50 ohm a side) in about 5 minutes.
With the receiver as the far end, as CI runs it, the lane takes about 16 CPU-minutes at tt (958.5
CPU-s on an 8-core host, 2026-12-22): `python3 bench/lane.py --corner tt --far-end rx`. Its transient
is 70 % of that. The bench clock and the receiver's I and Q are B sources of the same trapezoids,
since a pulse source's corners, eight every 80 ps, each restart ngspice's step small and in first
order, and the transient runs at trtol 3 to keep the eye within 0.3 mV of a 1 ps run (run history,
Step control). Verilator (5.036 or later, on PATH) runs the receiver's 48 CDR cases; every other
logic run stays in Icarus.

`make signoff` runs `signoff run signoff/sprtx.toml`. **signoff** is a tool this project needs: it
judges every row of the specification at every corner. Only a last line of **SIGNOFF PASS** is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. `.ci/run` installs
what it uses, runs the tests (`make test`) and the sign-off, and prints the pending list and its own
time.

## Design

### Serializer and retimer
The logic folds each 32-bit word at 781.25 MHz into two 16-bit halves at 1.5625 GHz. A CMOS latch
tree of 14 ser_mux2 cells takes them to two 12.5 Gb/s streams, E (even bits) and O (odd bits), on
clocks divided from the select clock (cml_div2, cml2cmos, three clk_div2). The retimer's capture
pair takes E and O on one phase of its own clock, `ckr`, which leaves the clock path one buffer
before the select buffer, and seven more CML latches make the six half-rate streams (main, pre and
post cursor, even and odd). Its latches run on the constant-swing bias, so the hand-off holds over
the resistor spread. The timing bench measures the capture and slot margins from waveforms at every
corner.

### Output stage
Six tapered three-stage CML predrivers drive an output-multiplexed current-mode driver of three
tx_slice cells, each tap's tail set by a binary tail DAC (0.16 mA units for the main tap, 0.12 mA
for pre and post). The select pair steers each tail to the even or odd data pair on the 12.5 GHz
clock, so each data stream runs at half rate (80 ps a bit) and the select pair cuts the 40 ps slots
out of it. Pre and post slices sit crossed on the drains for negative taps. Each pad is a bridged
T-coil (0.50 nH end to end, k = 0.5) with the data devices' drains at its centre tap and the 50 ohm
pull-up at its far end, which hides about 200 fF of drain capacitance behind the pad's own 150 fF.

### Clock path and duty loop
The bench's 12.5 GHz clock (400 mVppd) enters the dcc: a 50 ohm termination, a linear pair into which
a signed 7-bit current DAC injects an offset, and a limiting stage. A chain of ck_buf stages feeds the
select buffer, the retimer's buffer and the dividers' buffers. The duty comparator low-passes both
sides of the select clock and compares their means; the logic's duty loop steps the DAC code against
its decision, waits three filter time constants after each step and locks after a set number of
reversals, and the code holds from then on. The DAC's unit current follows the linear pair's
transconductance over temperature as well as over the corners, so a code held from a calibration at
one junction temperature keeps the duty within the row at another.

### Bias
The bias cell holds three replica loops. Each drives the tail gate of a scaled copy of one kind of
stack (clock buffer, CML latch, predriver last stage) until the copy's load drop equals a fixed
fraction of vdd, so every CML swing holds over the ±15 % spread of the on-die resistors. The output
stage's tail DACs stay on a mirror of the 100 uA reference, so the pad swing follows the termination.
From a cold supply the slowest line settles in 14.5 ns (nb_rt at ss_rc), and por is held past it.

### Logic and training
tx_logic's sequencer runs RESET, then the duty loop, then the tap search, and goes to MISSION with
the best preset. The search scores each of 24 presets of nearly constant total current by the far-
end eye the model gives and takes the best. rx_logic unfolds the deserialized words, votes early or
late on each transition and runs a second-order bang-bang CDR loop onto the two PI codes (latency 8
cycles, proportional step 1/16 code a cycle). Its sequencer searches the CTLE codes on the model's
eye at the samplers, locks the CDR, trains the data-to-edge offset and goes to MISSION, where the
PRBS checker counts errors. Every wait has its time-out into ERROR with a code. In the benches both
logics run in Icarus under cocotb (the receiver's 48 CDR cases in Verilator) with the model
answering for the comparator, the far end and the samplers; the transistor lane then runs at the
codes they found. tx_logic closes timing in the kit's
stock OpenROAD flow at its slow and fast corners. Ports and registers: `rtl/README.md`.

### Receiver
The receiver is its own die with its own package, decap and reference. rx_term terminates the pads in
50 ohm to vdd. A two-stage CML CTLE (2 bits of degeneration resistance, 3 bits of capacitance) feeds
four StrongARM samplers, two for data and two for edges. Two 16-unit CML phase interpolators on gain
stages from the bench's I and Q clocks, each followed by two limiting stages and a CML-to-CMOS stage,
give the data and edge clocks. The deserializer divides each sampler stream on its own clock's
divider, joins the streams at 3.125 GHz and delivers q[15:0] and e[15:0] at 1.5625 GHz.

### Model
`model/pdm.py` builds the pulse response from transistor step runs of the output stage into a
matched 50 ohm load, sensed as a Norton current at the drains, then adds the T-coil, the termination
and the channel in a linear run. It gives the worst-case eye by peak distortion and the eye width at
1e-12 with random jitter, noise, the duty residual and the supply-induced term. `model/rx.py` extends
it to the samplers: the CTLE's response per code from one .ac deck and the PI's phase per code from
one transistor run of the receiver's clocks. The lane bench checks both against the transistor lane
on the same pattern.

## Verification
Each bench prints its figures and signoff holds them to the specification's rows at every corner.
The lane bench trains both logics on the model, then runs the whole transistor lane at the codes
they found and measures the eye at the receiver's pads and at its samplers, the bits at the
deserializer, the droop and each block's supply current. The block benches measure one thing each:
the duty loop over mismatch seeds (dcc) and at a code held from 25 C at 0 and 105 C (dcc_held),
de-emphasis from DC levels (emphasis), the pad's return loss (driver), the retimer's capture and
slot margins (timing), the model's eye at 1e-12 (model), the CTLE's response and the receiver pad
(ctle), the sampler's offset (samp) and the PI's linearity (rxpi). A dead circuit reads as failing
figures (a closed eye, every bit an error), not as a crash; only input that cannot be read makes a
bench exit non-zero.

Planted faults are patches that signoff applies to a copy; each names the row it must fail:

| fault | what it plants | row that must fail |
|---|---|---|
| fault_pre_sign | pre slice's drains left uncrossed | pre_emphasis |
| fault_dac_msb | post DAC's top bit sinks 8 units for 16 | emphasis_reversals |
| fault_dcc_sign | duty comparator's inputs swapped | duty_error |
| fault_prbs_poly | PRBS31 tap 27 for 28 | logic_failures |
| fault_no_score_timeout | tap search has no score time-out | logic_failures |
| fault_cdr_sign | early and late votes swapped | logic_failures |
| fault_predrv_load | predriver last-stage load 2500 ohm for 250 | model_eye_width |
| fault_ctle_cap | CTLE capacitor unit 3 fF for 30 | ctle_peaking |
| fault_pi_quadrant | PI's Q sign taken from si for sq | pi_reversals |
| fault_capture_phase (release only) | capture pair's clock pins swapped | capture_margin |
| fault_predrv_cap (release only) | predriver output wire load of 960 drain fins for 96 | model_eye_width (not caught) |

## Layout of the repository
| folder | contents |
|---|---|
| `cells/` | leaf cells, one `.subckt` a file, port tables in `cells/README.md` |
| `lane/` | the levels above (`tx_lane` and `rx_lane` are the tops) |
| `rtl/` | tx_logic and rx_logic |
| `model/` | the peak-distortion model |
| `bench/` | ngspice benches, the channel and its generator, the shared stimuli and measurements |
| `flow/` | tx_logic's ORFS set-up |
| `tests/` | pytest, cocotb cases (`tests/rtl/`), planted faults (`tests/faults/`) |
| `signoff/` | `sprtx.toml`, the locked limits and `pending` |
| `doc/` | plots and the design review table (`doc/design_review.rst`) |
| `notes/` | design failures with cause and fix, and the history of runs |
