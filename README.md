# sprtx

sprtx is a 25 Gb/s NRZ current-mode transmitter slice for the line ports of a switch ASIC and its
matching receiver slice. It is a pre-layout design on the ASAP7 predictive FinFET kit at 0.7 V ±5 %,
0 to 105 °C: the logic on both sides (up to 1.5625 GHz) is SystemVerilog, everything from the 16:2
serializer to the pad and from the pad to the 1:16 deserializer is hand-written SPICE transistors
simulated in ngspice, and the link budget is a Python peak-distortion model. The transmitter takes a
32-bit word at 781.25 MHz, folds it to 16 bits, serialises it through a CMOS latch tree to two
half-rate streams, retimes them into main, pre- and post-cursor streams, and sends them through
tapered CML predrivers to an output-multiplexed current-mode driver with 3-tap FIR de-emphasis set by
binary tail DACs, clocked at 12.5 GHz from a duty-corrected bench clock, with a T-coil at each pad.
The receiver terminates the channel, equalises it with a two-stage CTLE, samples data and edges with
four StrongARM samplers on clocks from two phase interpolators on the bench's I and Q, recovers the
clock with a bang-bang CDR in its logic and deserialises to 16 bits at 1.5625 GHz.

## Block diagram

```
  ckword 781.25 MHz                        transistors (ngspice, ASAP7 BSIM-CMG)
 +-------------------------+  d[15:0]  +------------+ E,O +-------------+ 6 streams +-----------+ +--------+  txp/txn
 | tx_logic (SV, rtl/)     |---------->| ser16to2   |---->| retimer     |---------->| predrv x6 |-| tx_out |--pad--channel--far end
 | fold 32->16, prbs gen,  | 1.5625GHz | 14 ser_mux2|y,yb | capture pair|           | CML       | | 3 tx_slice, 3 tail_dac, 2 tcoil, tx_term
 | prbs chk, regs, seq,    |           +------------+     | + 7 latches |           +-----------+ +--------+
 | dcc_loop, tap_search    |<-- ck1g56, ckword --+              ^ ckr (own buffer, a stage before ck12)  ^ ck12 select
 +-------------------------+                     |              |                                        |
                                                 +-- clk_div2 x3 <- cml2cmos <- cml_div2 <-+-- ck_buf chain (clk_front)
                                                                                           |
 bias <-- iref (bench)     por (bench) sets the dividers once       ckin_p/n --> dcc <-- dcc_dac
 decap on vdd/vss, package 0.3 nH + 0.1 ohm per rail         dcc_up <-- dcc_cmp (RC of ck12 at the select buffer)

 channel: ch14 (14.2 dB at 12.5 GHz, packages included), one per side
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

The lane trains itself: the logic's sequencer runs the duty loop (dcc_up from the comparator, the
signed 7-bit code to the duty DAC) and then the tap search (a preset table of constant total current,
each preset scored by the far-end eye that the peak-distortion model gives), and goes to MISSION with
the best preset. The receiver trains after it: its sequencer searches the CTLE codes on the model's
eye at the samplers, closes the CDR on the votes, trains the data-to-edge offset and goes to MISSION.
In the benches both logics run in Icarus under cocotb and the model answers for the comparator, the
far end and the samplers (`bench/train.py`, `bench/rxtrain.py`); the transistor lane then runs at the
codes they found.

Leaf cells, one a file: `cells/` (conventions in `cells/README.md`). Levels above: `lane/` (`tx_lane`
and `rx_lane` are the tops). Logic: `rtl/` (`tx_logic` and `rx_logic`; ports and registers in
`rtl/README.md`). Model: `model/pdm.py` (the peak-distortion equations) and `model/rx.py` (the
receiver's part). Benches: `bench/` (`lane.py` the whole lane trained on
the model, `model.py` the model's transistor runs, `dcc.py` the duty loop over mismatch seeds,
`driver.py` the pad's return loss at the clock front's select levels, `emphasis.py` the output stage's
de-emphasis from DC levels, `timing.py` the half-rate hand-offs, `rtl.py` the logic's cocotb cases,
`train.py` the logic in Icarus answering the model, `ctle.py`, `samp.py` and `rxpi.py` the receiver's
block benches, `rxclk.py` the receiver's clocks over all 64 PI codes, `rxlane.py` the receiver as the
lane's far end, `rxtrain.py` the receiver's logic on the model, `stimuli.py` the stimuli every bench shares,
`channel/` the channel and its generator, `measure.py` the measurements, `spice.py` the ngspice runner,
`unit/` the blocks' development benches and the decap's droop sweep, `behav/` the behavioural stand-ins
that closed the lane first). Tests: `tests/` (pytest; cocotb cases under `tests/rtl/`; planted faults
under `tests/faults/`). Sign-off: `signoff/`.

## Set-up and commands

On a fresh machine of this project's kind (ngspice 45, Icarus Verilog, the ASAP7 kit under `$PDK_ROOT`,
OpenROAD-flow-scripts in `$FLOW_HOME` with Yosys and OpenROAD for `make flow`, and `signoff`
installed; `.ci/run` installs what else it uses):

    make deps lane       # installs the Python packages, trains and runs the lane at tt, prints its figures
    make deps test       # installs the Python packages and runs the tests (pytest)

`make signoff` runs the sign-off, `signoff run signoff/sprtx.toml`. **signoff** is a tool this project
needs: it judges every row of the specification at every corner. Only a last line of **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI
(`.ci/run`) prints after the run.

## Results

All figures below come from one run of `.ci/run` on a clean clone of commit 93fc4a1 with an empty
HOME and the shared files beside it on 2026-12-21 (`signoff run signoff/sprtx.toml`, the same run CI
makes), unless the row names another run. The locked corners carry the output stage and its last
predrivers at twice their wire estimate (`wire_out = 2`, the one layout step on ASAP7). The crossings
are locked too: the lane's, duty loop's, model's and timing rows at ss with R −15 %, C −10 % (ss_rc)
and the driver's, emphasis and receiver pad's rows at ff, 105 °C with R +15 %, C +10 % (ff_rc).
**schematic**: ngspice on the transistor netlists; **model**: the peak-distortion model (`model/pdm.py`,
`model/rx.py`) built from transistor runs at that corner. Bits simulated: 160 PRBS7 bits a corner
through the whole transistor lane, transmitter, channel and receiver, from the logic's own generator
and fold after both sides trained (160 checked after lock at the receiver's pads and 160 at its
deserializer at tt, ss, ff and ss_rc); the receiver's CDR on the model over 2 x 100000 bits a corner;
the logic's PRBS31 checker ran 100000 bits through a bit-level loopback (rtl bench).
Every one of the specification's 55 items was met in that run, and every planted fault of CI caught
(9 of 9: the six before and fault_pi_quadrant, fault_ctle_cap, fault_cdr_sign; fault_capture_phase and fault_predrv_cap run at --release only). The run still ended **SIGNOFF FAIL**: three rows of `signoff/pending` (the receiver at
the slow crossing, kept open until a run showed it) had nothing failing under them, which signoff
refuses; they left the list in the next commit, and `.ci/run` was not rerun on it before this
README was written. It took 42.5 minutes wall on 8 cores and 235.1 CPU-minutes (user and system time of everything it ran, as `.ci/run` prints at its end): inside the 45 minutes, over the 200 CPU-minutes, so ci_time stands in `signoff/pending`; the four lane runs with the receiver are most of it (about 29 CPU-minutes each). The transmitter's far-end rows are now taken at the receiver's
pads (rx_term and the CTLE's input in place of the ideal 150 fF and 50 ohm): against the CI run of
a8dcf56 the far-end eye moved from 80.33 / 64.85 / 87.01 / 57.35 to 80.26 / 67.03 / 80.78 / 52.46 mV
(tt / ss / ff / ss_rc), its width from 0.858 / 0.849 / 0.847 / 0.847 to 0.857 / 0.848 / 0.848 /
0.845 UI, the model's agreement from 2.71 / 0.38 / 3.47 / 1.59 to 2.63 / 3.61 / 3.98 / 7.58 %, the
droop from 1.88 / 1.38 / 2.12 / 1.16 to 2.53 / 3.03 / 3.43 / 5.67 mV and the energy from 0.9697 /
0.7721 / 1.2171 / 0.9540 to 0.9690 / 0.7663 / 1.2206 / 0.9524 pJ/bit, with the same trained presets;
every other transmitter figure is the one a8dcf56's run printed.

| row | limit | tt | ss | ff | crossing | kind | bench |
|---|---|---|---|---|---|---|---|
| trained taps main / pre / post, duty code | (trained) | 42 / 3 / 28, 42 | 40 / 3 / 31, 42 | 42 / 0 / 31, 34 | 40 / 3 / 31, 37 (ss_rc) | logic on the model | lane |
| bit errors (lane_errors) | 0 | 0 | 0 | 0 | 0 (ss_rc) | schematic | lane |
| bits checked (lane_bits) | >= 127 | 160 | 160 | 160 | 160 (ss_rc) | schematic | lane |
| far-end eye height at the receiver's pads, mV | >= 40 | 80.26 | 67.03 | 80.78 | 52.46 (ss_rc) | schematic | lane |
| far-end eye width, UI | >= 0.5 | 0.857 | 0.848 | 0.848 | 0.845 (ss_rc) | schematic | lane |
| model eye of the same pattern, mV (model_agreement) | within 20 % | 78.16 (2.63 %) | 64.61 (3.61 %) | 83.99 (3.98 %) | 56.44 (7.58 %) (ss_rc) | model | lane |
| model eye width at 1e-12, UI | >= 0.25 | 0.4885 | 0.4476 | 0.5149 | 0.4498 (ss_rc) | model | model |
| model worst-case eye height, mV | (budget) | 68.00 | 53.58 | 73.32 | 51.95 (ss_rc) | model | model |
| channel loss at 12.5 GHz, dB | >= 14 | 14.20 | 14.20 | 14.20 | 14.20 (ss_rc) | schematic (.ac) | lane |
| die droop pk-pk, mV | <= 35 | 2.53 | 3.03 | 3.43 | 5.67 (ss_rc) | schematic | lane |
| energy, pJ/bit | <= 1.4 (tt); stretch 1.0 | 0.969 | 0.766 | 1.221 | 0.952 (ss_rc) | schematic | lane |
| ck12 duty at the select buffer, % | (L3) | 50.13 | 50.16 | 50.12 | 50.18 (ss_rc) | schematic | lane |
| duty after correction from 45 %, worst of 5 seeds, % error | <= 1.5 | 0.57 | 0.67 | 0.59 | 0.46 (ss_rc) | schematic | dcc |
| duty before correction, worst of 5 seeds, % error | reported | 6.55 | 7.05 | 6.26 | 6.05 (ss_rc) | schematic | dcc |
| duty per code, worst of 5 seeds, % (R8: 0.25) | (L1) | 0.195 | 0.205 | 0.243 | 0.235 (ss_rc) | schematic | dcc |
| select clock swing the driver ran with, mV (L4) | (reported) | 340.2 | 300.4 | 373.9 | 326.8 (ff_rc) | schematic | driver |
| post de-emphasis, worst of 3 seeds, dB | >= 6 | 9.009 | 8.349 | 9.383 | 8.744 (ff_rc) | schematic (DC) | emphasis |
| pre de-emphasis, worst of 3 seeds, dB | >= 3 | 4.150 | 3.903 | 4.277 | 4.062 (ff_rc) | schematic (DC) | emphasis |
| largest step, dB / reversals, worst of 3 seeds | <= 0.75 / 0 | 0.345 / 0 | 0.346 / 0 | 0.357 / 0 | 0.338 / 0 (ff_rc) | schematic (DC) | emphasis |
| return loss to 6.25 GHz, dB (pad at 6.25 GHz, fF a side) | >= 10 | 19.99 (103) | 15.83 (155) | 21.83 (32) | 14.65 (193) (ff_rc) | schematic | driver |
| capture margin (early / late), ps | >= 10 | 32.56 (40.66 / 32.56) | 10.83 (60.74 / 10.83) | 29.10 (29.10 / 45.70) | 20.82 (51.86 / 20.82) (ss_rc) | schematic | timing |
| slot margin (early / late), ps | >= 10 | 13.77 (15.08 / 13.77) | 10.95 (10.95 / 15.07) | 12.24 (17.96 / 12.24) | 11.28 (16.01 / 11.28) (ss_rc) | schematic | timing |
| receiver: CTLE, data PI, edge PI codes (trained) | (trained) | 2, 15, 31 | 2, 9, 25 | 3, 49, 1 | 1, 7, 23 (ss_rc) | logic on the model | lane |
| receiver: PRBS7 errors / bits at the deserializer | 0 / >= 127 | 0 / 160 | 0 / 160 | 0 / 160 | 0 / 160 (ss_rc) | schematic | lane |
| receiver: eye at the sampler inputs, mV / UI | >= 60 / >= 0.6 | 173.39 / 0.835 | 114.83 / 0.810 | 203.73 / 0.826 | 75.93 / 0.839 (ss_rc) | schematic | lane |
| receiver: sampling instant to the eye's edge, UI | >= 0.2 | 0.281 | 0.221 | 0.332 | 0.321 (ss_rc) | schematic | lane |
| receiver: model's eye at the samplers, mV (agreement) | within 20 % | 182.92 (5.50 %) | 122.71 (6.86 %) | 212.02 (4.07 %) | 90.81 (19.60 %) (ss_rc) | model | lane |
| receiver: CDR lock failures of 48 / slips | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 (ss_rc) | model | lane |
| receiver energy, pJ/bit | <= 0.8 (tt); stretch 0.5 | 0.320 | 0.258 | 0.408 | 0.326 (ss_rc) | schematic | lane |
| CTLE peaking at the top code, dB | >= 6 | 9.41 | 8.50 | 9.12 | | schematic (.ac) | ctle |
| receiver pad return loss, dB | >= 10 | 16.03 | 14.12 | 16.25 | 14.05 (ff_rc) | schematic (.ac) | ctle |
| PI reversals / DNL / INL, codes, worst of 3 seeds | 0 / 0.5 / 2 | 0 / 0.19 / 0.24 | 0 / 0.17 / 0.22 | 0 / 0.28 / 0.30 | | schematic | rxpi |
| sampler offset, worst of 5 seeds, mV | <= 8 | 3.38 | 3.48 | 3.48 | | schematic | samp |
| logic tests / failures | >= 7 / 0 | 53 / 0 | | | | RTL (Icarus) | rtl |
| routed logic: setup / hold slack, ps; DRC markers | >= 0 / >= 0; 0 | 39.76 / 11.08; 0 (worst of the flow's slow and fast corners) | | | | flow (OpenROAD, asap7 Liberty) | flow |
| stretch: lane over the 17 dB channel, errors | 0 | 0 in 160 bits (17.20 dB; taps 38 / 5 / 31; 52.37 mV, 0.811 UI) | | | | schematic | lane17 |

Energy at ff (1.217 pJ/bit) is above the stretch figure; the specification sets energy at tt only,
where 0.970 pJ/bit leaves 3 % under the 1.0 stretch. Supply current at tt against the architecture's
budget (lane, CI run): 12.5 GHz clock 10.67 mA (budget 9.0), predrivers and output stage 15.61 mA
(the three-stage predrivers and the last tails 6 % above the replica's ratio add about 2.6 mA),
retimer 2.30 (3.0), dividers 0.61, serializer 0.14, bias 0.66 (0.5: the three loops' amplifiers and
replicas), far-end termination 4.56.

### The pad's T-coils and a channel with echoes
Each pad is a bridged T-coil (`cells/tcoil.sp`): the pad and its 150 fF of pad and ESD at one end,
the six data devices' drains at the centre tap and the 50 ohm pull-up at the far end. The coil is one
centre-tapped spiral, 0.50 nH end to end with k = 0.5, sized as C R^2 for the 200 fF that the drains
carried on the pad; each half has its series resistance for Q = 8 at 6.25 GHz (spread with rfac), and
the driver bench prints its area from the modified Wheeler formula for 3 turns of 3 um at 1.5 um
space: 4645 um2 for the two coils. Without it the pad read 363 fF a side and 9.50 dB at ff_rc; with
it the pad shows 193 fF at 6.25 GHz and 14.65 dB there (19.99 / 15.83 / 21.83 dB at tt / ss / ff),
and 14.61 / 15.78 / 20.47 / 22.91 dB at the crossed points ff_rc (0 °C), ss_cold, ff_hot and
ss_rc_cold (`python3 bench/crossed.py --crossings ff_rc,ss_cold,ff_hot,ss_rc_cold --benches driver`
on d07b71d). With the drains off the pad the eye opened at every corner (table above).

The model's step runs now drive a matched 50 ohm load, and its Norton current is sensed at the drains,
so a channel's echoes no longer reach the step runs: the output network (T-coil and tx_term) and the
channel enter only through its linear run. Every window follows the channel's own delay (the model's
pulses are kept 4 ns past the channel's line delay; its pattern waveform runs 1 ns past the main
pulse's peak; the lane's channel pulse runs 1.5 ns past the line delay). The channel with echoes,
`ch14echo`, is the project's own (`bench/channel/gen.py`): a package, 95 mm of line card, a
connector (40 fF via, 40 ps of 70 ohm pins, 40 fF via), 255 mm of backplane, a connector, a line
card and a package; 14.20 dB at 12.5 GHz, 2.96 ns of delay, the largest echo -2.58 % of the main
peak 3.18 ns after it, its ngspice pulse within 0.15 % of the FFT of its S21 (tests/test_channel.py).
`make echo` runs the lane over it at tt and ss; both runs by hand on the tree of d07b71d (2026-12-21):

| over ch14echo | tt | ss |
|---|---|---|
| trained taps main / pre / post, duty code | 40 / 3 / 31, 42 | 40 / 3 / 31, 42 |
| bit errors / bits checked | 0 / 160 | 0 / 160 |
| far-end eye height, mV / width, UI | 66.54 / 0.867 | 60.03 / 0.861 |
| model eye of the same pattern, mV (agreement) | 64.87 (2.51 %) | 59.29 (1.25 %) |

### The receiver slice
The receiver is the lane bench's far end: its own die with its own package (0.3 nH and 0.1 ohm a
rail), decap and 100 uA reference, the bench's I and Q at 12.5 GHz through 50 ohm a side (400 mVppd
at the pins, Q 90 degrees after I, I's rising crossing at a fixed 0 ps of the transmitter's bench
clock), and static PI and CTLE codes from its training. One transistor run a corner carries the
transmitter's far-end rows at the receiver's pads and the receiver's rows at its samplers and
deserializer. Before that run the bench builds the receiver's model at the corner: the CTLE's
response for every code from one .ac deck (`bench/ctle.py`), the PI's phase table from one transient
of rx_clk through all 64 codes (`bench/rxclk.py`), both on the transmitter's model at its trained
preset (`model/rx.py`). rx_logic then trains on it in Icarus (`bench/rxtrain.py`): CTLE search, CDR
lock, data-to-edge offset, MISSION; the same harness runs the rows cdr_lock (16 starting phases at
0, +200 and -200 ppm) and cdr_slips (100000 bits at +-200 ppm with 0.3 ps rms jitter and 1 mV rms
noise).

The whole lane's operating point is found from its two dies': ngspice's gmin and source stepping
did not converge on the lane with the receiver (the toggle flops of the deserializer's dividers, fed
from rx_clk, left it singular), so the transmitter's point comes from its own deck with the ideal far
end and the receiver's with its pads held at the levels that gives, both held by .ic lines while the
lane's transient solves the rest with KLU (`notes/failures.md`).

The receiver by hand at tt, ss and ff (`python3 bench/lane.py --corner C --far-end rx`, 2026-12-21,
on the tree of 49b5bce with the run ending 4 ns after the data where the committed bench ends 2 ns
after):

| receiver | limit | tt | ss | ff |
|---|---|---|---|---|
| CTLE code, data PI code, edge PI code, offset (trained) | | 2, 15, 31, 0 | 2, 9, 25, 0 | 3, 49, 1, 0 |
| PRBS7 errors / bits checked at the deserializer | 0 / >= 127 | 0 / 160 | 0 / 160 | 0 / 160 |
| eye at the sampler inputs, mV / UI | >= 60 / >= 0.6 | 173.39 / 0.835 | 114.83 / 0.810 | 203.73 / 0.826 |
| sampling instant to the eye's nearer edge, UI | >= 0.2 | 0.281 | 0.221 | 0.332 |
| model's eye at the samplers, mV (agreement) | within 20 % | 182.92 (5.50 %) | 122.71 (6.86 %) | 212.02 (4.07 %) |
| CDR on the model: lock failures of 48 / slips | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| receiver energy, pJ/bit (termination excluded) | <= 0.8 (tt); stretch 0.5 | 0.320 | 0.258 | 0.408 |
| far-end eye at the receiver's pads, mV / UI | >= 40 / >= 0.5 | 80.26 / 0.857 | 67.03 / 0.848 | 80.78 / 0.848 |

The CI run of 93fc4a1 printed the same receiver figures at tt, ss and ff, and at ss_rc 0 errors in
160 bits, 75.93 mV and 0.839 UI at the samplers, 0.321 UI to the eye's edge and the model within
19.60 % (that agreement is a row at tt, ss and ff only; at ss_rc the model reads 90.81 mV where the
transistors read 75.93).

Supply current at tt against the plan's budget: CTLE 2.44 mA (2.5), I/Q stages, PIs, limiting stages
and CMOS drivers 6.57 (10.0), samplers 0.68 (0.4), deserializer and dividers 0.97 (2.0), bias 0.66
(0.5). The lane's transistor run with the receiver took 27 minutes at tt (28.9 CPU-minutes with the
model and training), against about 5 for the transmitter alone.

Every divider counts at all 64 PI codes at tt (`python3 bench/rxclk.py --corner tt --dividers` on
the tree of 49b5bce, 2026-12-21): both PIs step through every code two periods each, and each of the
four 6.25 GHz dividers toggles every 79.0 to 82.5 ps throughout while ck3, ck1g56_rx and ckword_rx
hold 322.3-322.9, 644.7-645.4 and 1289.1-1290.1 ps (the phase moves 1.25 ps a code); the data PI
steps 0.55 to 1.67 codes a code without mismatch. The block benches by hand (2026-12-21): the PI's
reversals, DNL and INL 0 / 0.19 / 0.24 codes at tt, 0 / 0.17 / 0.22 at ss, 0 / 0.28 / 0.30 at ff over
seeds 0-2 (rxpi); the CTLE's peaking at its top code 9.41 / 8.50 / 9.12 dB and the receiver pad's
return loss 16.03 / 14.12 / 16.25 dB, 14.05 dB at the fast crossing (ctle); the samplers' offset
3.38 / 3.48 / 3.48 mV worst of seeds 0-4 (samp). The deserializer's block bench
(`python3 bench/unit/rx_des.py`, by hand only: about 290 CPU-s a corner) read 128 bits without error
at tt, ss and ff, each first 1:2 capturing with 25 to 45 ps to spare on either side (X1).

### The output stage at its drawn loads
The retimer's nine latch clocks come from their own buffer off the taper stage (clk_front's `ckr`,
m = 4), one buffer earlier than the select buffer (m = 9, behind a driver of m = 2.5), so the
retimer's edges lead the select edges by 7.7 / 8.7 / 9.9 / 8.1 ps at ff / tt / ss / ss_rc. The
predrivers have three stages: the main ones start on a light 27-fin pair (the latch's load), grow
through a 3.5x middle stage and end at 1.6x on a pair 15 % wider than the replica's density; pre and
post run light first stages and a 1.5x middle stage, so that the six streams reach the slices within
0.7 ps of each other at every corner. The streams' timing still moves about 4.3 ps between ss and
ss_rc with the resistor spread, which no fixed delay removes, so the slot windows were widened
instead (26.0-30.1 ps at the four points, from 23.7-28.9) and centred by the lead. The divider's clock
comes off the select net through four light buffers, which puts the 4:2 stage's output changes in
the capture window; the longer lead moves them later in it, so the capture margin at ss and the slot
margin at ss_rc now limit each other. The design failures on the way: `notes/failures.md` (Output
stage timing; Constant-swing bias and the slow crossing).
The timing bench starts its search from the d = 0 run's E/O phase, prints negative margins when the
capture fails with no added delay, and takes the duty code the loop settles to on its own clock path.
For CI's time budget its search runs (all but d = 0) use a light deck: the predrivers after the
retimer with capacitors for the slices' gate loads and for the select load, slices and pads left out;
a light run beside the whole one at d = 0 (or at the slot margin's delay) must pass or fail alike with
every stream within 1 ps, and every light run's clocks within 0.5 ps of the whole run's, or the bench
fails. At tt its margins lie within 0.35 ps of the whole-deck search's (36.41 / 37.78 ps early /
late in the CI run of 89a84fc against 36.10 / 38.10 in that of df1e22f); at ss_cold, ff_hot
and ff_rc the first light deck (predriver outputs open) and the final one gave the same margins to
the last digit. `notes/failures.md` (Timing bench) has the steps that got there. Its margin scan at tt: `doc/margins.png` (`python3 bench/timing.py --corner tt --plot doc/margins.png` on 1da7b57, 2026-12-20; the same margins as the CI run).

The doubled-wire sensitivity left CI for `make wire2` (lane, driver, timing, dcc and model at ss
with `wire = 2, wire_out = 1`). `signoff sim` also runs each locked crossing row's own point, so the
target covers ss and ss_rc. Every margin at both with three loadings: the pre-layout estimate
(`wire_out = 1`: `signoff sim signoff/sprtx.toml lane driver timing dcc model --corner ss --at
wire_out=1`, 2026-12-21, on 0677327), the drawn loads (`wire_out = 2`, the locked corners, CI run of dffcf87)
and every wire load doubled (`make wire2`, 2026-12-21, on 0677327; its dcc runs again on 20a4ec1,
after the ss_rc run stopped on runt pulses at code -64):

| at ss | limit | estimate loads | drawn loads | all loads doubled |
|---|---|---|---|---|
| PRBS7 errors in 160 bits (lane) | 0 | 0 | 0 | **23** |
| far-end eye height, mV (lane) | >= 40 | 65.93 | 54.82 | **-75.74** |
| far-end eye width, UI (lane) | >= 0.5 | 0.847 | 0.803 | **0.000** |
| model agreement, % (lane) | <= 20 | 1.13 | 1.23 | **100.00** |
| die droop, mV (lane) | <= 35 | 1.35 | 1.18 | 1.08 |
| model eye width at 1e-12, UI (model) | >= 0.25 | 0.4471 | 0.4064 | 0.3979 |
| duty error after the loop, % (dcc) | <= 1.5 | 0.67 | 0.67 | 0.84 |
| duty per code, worst of 5 seeds, % (dcc) | (R8: 0.25) | 0.205 | 0.205 | **0.462** |
| capture margin (early / late), ps (timing) | >= 10 | 12.17 (58.59 / 12.17) | 10.83 (60.73 / 10.83) | **-14.23 (-14.23 / -1.00)** |
| slot margin (early / late), ps (timing) | >= 10 | 14.09 (14.67 / 14.09) | 10.86 (10.86 / 15.07) | **3.50 (3.50 / 20.78)** |
| post / pre de-emphasis, dB (driver) | >= 6 / 3 | 8.41 / 3.93 | 8.37 / 3.91 | 8.29 / 3.88 |
| largest step, dB / reversals (driver) | <= 0.75 / 0 | 0.343 / 0 | 0.345 / 0 | 0.355 / 0 |
| return loss, dB (driver) | >= 10 | 11.78 | 10.49 | 10.53 |

| at ss_rc | limit | estimate loads | drawn loads | all loads doubled |
|---|---|---|---|---|
| PRBS7 errors in 160 bits (lane) | 0 | 0 | 0 | **24** |
| far-end eye height, mV (lane) | >= 40 | 57.00 | 54.83 | **-66.52** |
| far-end eye width, UI (lane) | >= 0.5 | 0.851 | 0.848 | **0.000** |
| model agreement, % (lane) | <= 20 | 1.16 | 1.45 | **100.00** |
| die droop, mV (lane) | <= 35 | 1.11 | 0.98 | 1.03 |
| model eye width at 1e-12, UI (model) | >= 0.25 | 0.4419 | 0.4229 | 0.3902 |
| duty error after the loop, % (dcc) | <= 1.5 | 0.46 | 0.46 | 0.47 |
| duty per code, worst of 5 seeds, % (dcc) | (R8: 0.25) | 0.235 | 0.235 | **0.427** |
| capture margin (early / late), ps (timing) | >= 10 | 21.38 (50.87 / 21.38) | 20.82 (51.86 / 20.82) | **-17.00 (-17.00 / -8.24)** |
| slot margin (early / late), ps (timing) | >= 10 | 10.62 (18.91 / 10.62) | 11.27 (15.98 / 11.27) | 10.04 (10.04 / 15.08) |

With every wire load doubled the lane fails at ss and at ss_rc: the retimer's capture fails with no
added delay (it passes from 14.2 ps more delay or 1.0 ps less at ss, 17.0 ps more or 8.2 ps less at
ss_rc), so the 4:2 stage's outputs change inside the capture pair's window, and streams never lock.
The driver's rows, the model's eye and the duty error hold there, but the duty DAC's step exceeds
R8's 0.25 % (listed,
review_L1_lsb_wire2; the lane at doubled load is listed as wire2_lane_ss). The earlier designs failed
the same way (`notes/failures.md`, Doubled wire loads).

### Crossed corners
The locked corners move process, supply, temperature and the passives together, and two crossings
are locked as well (ss_rc and ff_rc above). The other crossings that the specification's ranges allow
are by-hand runs (`make crossed`, `bench/crossed.py` with its table `bench/crossed_corners.toml`):
ss_cold (slow devices at 0 °C, 0.665 V, R +15 %, C +10 %), ff_hot (fast at 105 °C and 0.665 V, R −15 %,
C −10 %), ff_rc (fast at 0 °C, 0.735 V, R +15 %, C +10 %), and, for the bias, ff_rc_hot (the locked
fast crossing) and ss_rc_cold (slow at 0 °C, R −15 %, C −10 %).

On the design of fd8b132 (before the pad's T-coils) `make crossed` ran to its end at the four crossings that no row locks
(`python3 bench/crossed.py --crossings X` for each, 2026-12-21, on fd8b132: driver, dcc, model,
timing and lane with the serializer's block bench). The clock front, divider chain and retimer block
benches then moved onto the bias cell's nb_ck and nb_rt, as the lane has them, and ran again at all
six crossings (`python3 bench/crossed.py --benches clk_front,div_chain,retimer`, 2026-12-21, on
2268f01). ss_rc and ff_rc_hot carry locked rows, so their lane, dcc, model, timing and driver
figures are the CI run's (Results above). Misses in bold:

| figure | ss_cold | ff_hot | ff_rc | ss_rc_cold |
|---|---|---|---|---|
| post / pre de-emphasis, dB (driver) | 8.724 / 4.043 | 8.827 / 4.085 | 9.278 / 4.247 | 8.828 / 4.078 |
| largest step, dB / reversals (driver) | 0.342 / 0 | 0.341 / 0 | 0.356 / 0 | 0.343 / 0 |
| return loss, dB (pad, fF a side) (driver) | 10.81 (289) | 10.95 (309) | **9.69** (344) | 12.47 (253) |
| duty error after the loop, % (dcc) | 0.59 | 0.80 | 0.95 | 0.42 |
| model eye width at 1e-12, UI (model) | 0.457 | 0.447 | 0.452 | 0.454 |
| capture / slot margin, ps (timing) | 20.23 / 12.63 | 36.78 / 12.15 | 36.12 / 12.23 | 29.05 / 11.82 |
| PRBS7 errors in 160 bits (lane) | 0 | 0 | 0 | 0 |
| far-end eye, mV / UI (lane) | 67.30 / 0.847 | 65.36 / 0.838 | 82.99 / 0.833 | 58.27 / 0.846 |
| model agreement, % (lane) | 1.84 | 0.49 | 4.76 | 1.68 |
| energy, pJ/bit (lane) | 0.773 | 1.019 | 0.985 | 0.956 |
| serializer errors in 192 bits (block bench) | 0 | 0 | 0 | 0 |

| block bench on the bias cell | ss_cold | ff_hot | ss_rc | ff_rc | ff_rc_hot | ss_rc_cold |
|---|---|---|---|---|---|---|
| clock front, ck12 single-ended swing, V | 0.382 | 0.379 | 0.368 | 0.426 | 0.417 | 0.383 |
| divider chain, failed checks | 0 | 0 | **3** | 0 | **3** | **3** |
| retimer errors / least swing, mV | 0 / 304 | 0 / **285** | 0 / **276** | 0 / 320 | 0 / 301 | 0 / 309 |

Every row the specification locks is met at these crossings. The return loss at ff_rc (the fast
devices at 0 C with R +15 %, C +10 %) read 9.69 dB in the table's run, before the pad's T-coils, and
14.61 dB with them (the T-coils above). The block benches' misses are theirs:
- The divider chain's por check wants the first ck6 edge within 2 ps over eight por releases swept
  across a ck12 period. Released 4 ps before a ck12 edge (at ss_rc), the master resolves slowly and
  the first ck6 edge comes 5.6 ps late, on the same ck12 cycle as the other seven. The lane releases
  por in the middle of the divider clock's high phase, and from zero at every point of the start-up
  bench it keeps the operating-point start's phase (0.00 ps, below).
- The retimer's block bench drives its latches from an ideal 0.35 V clock and reads the least swing
  at slot centre. In the lane at speed the latches swing 0.319-0.390 V at the six points (bias-point
  bench, below), and the timing bench's capture margin at ss_rc is 20.8 ps.

### Constant-swing bias and the slow crossing
A CML swing is tail current times load resistance, and the on-die resistors spread on their own, so
with tails copied from the fixed 100 uA reference every swing fell 15 % with R and the divider stopped
at ss with R -15 %, C -10 % (ss_rc). The bias cell now holds three replica loops: nb_ck follows a
scaled ck_buf, nb_rt a scaled cml_latch (the retimer, cml_div2 and cml2cmos sit on it) and nb_pd a
scaled predriver last stage. Each loop's two-stage amplifier drives the replica's tail until the drop
across its load (same kind of resistor, same rfac) equals a resistor ratio of vdd, sensed at the
middle of the load so that the amplifier's NMOS pair has room at 0.665 V. The ratios reproduce the
currents the stacks drew at tt on the old mirror, so tt moved little; elsewhere tail current follows
1/R and the devices' corner. nb_dac stays on the iref mirror: the pad swing follows the termination.
cml_div2 is rebuilt as two half-size cml_latch stacks with rvt clock switches, because on the clock
path's bias its three-high stack left the tail at 0.10 V and it hung half-steered at ss_rc. The
predrivers went to three stages for the slot margin at ss_rc (below). The bias draws 0.60-0.73 mA.

The loops (`python3 bench/unit/bias.py`, 2026-12-20, on the bias of b98a320, every later commit
leaves it as it is; each nb line loaded with a lumped stand-in for its tail gates):

| point | nb_ck / nb_rt / nb_pd, V | amplifier range, V | error, mV of swing | phase margin, deg (ck / rt / pd) |
|---|---|---|---|---|
| tt | 0.384 / 0.384 / 0.385 | 0.000-0.661 | +0.3 / +0.3 / +0.0 | 56.8 / 62.2 / 60.0 |
| ss | 0.391 / 0.396 / 0.388 | 0.007-0.606 | +2.0 / +1.9 / +1.3 | 67.7 / 76.1 / 68.1 |
| ff | 0.379 / 0.378 / 0.380 | 0.000-0.706 | -0.3 / -0.4 / -0.6 | 50.8 / 54.7 / 55.8 |
| ss_rc | 0.456 / 0.499 / 0.435 | 0.007-0.606 | +3.8 / +5.7 / +2.9 | 82.6 / 97.4 / 77.5 |
| ff_rc_hot | 0.336 / 0.335 / 0.337 | 0.007-0.696 | -2.1 / -2.3 / -2.9 | 51.6 / 54.8 / 56.3 |
| ss_rc_cold | 0.443 / 0.459 / 0.436 | 0.000-0.621 | +2.1 / +2.4 / +2.1 | 73.4 / 83.2 / 70.8 |

ff_rc_hot is the locked fast crossing (ff, 105 C, 0.735 V, R +15 %, C +10 %), ss_rc_cold the slow
devices at 0 C with R -15 %, C -10 %. The amplifier range is the nb each loop reaches with its inputs
50 mV apart either way; the highest nb it must reach, 0.499 V at ss_rc, sits 0.11 V inside it.

Every CML cell at speed (`python3 bench/unit/headroom.py --all`, 2026-12-21, on the tree of fd8b132:
bias, clock front at dcc code 0 with the 45 % bench clock, dividers, retimer on PRBS7 streams and the
output stage at the nominal preset; the least single-ended swing of each kind, V, with its tail's
lowest drain voltage):

| cell | tt | ss | ff | ss_rc | ff_rc_hot | ss_rc_cold |
|---|---|---|---|---|---|---|
| dcc stage 1 (linear) | **0.277** | **0.252** | **0.292** | **0.247** | **0.265** | **0.278** |
| dcc stage 2 | 0.357 | 0.305 | 0.386 | 0.321 | 0.309 | 0.375 |
| ck_buf (worst of eight) | 0.371 | 0.330 | 0.400 | 0.332 | 0.357 | 0.364 |
| cml_div2 | 0.364 | 0.329 | 0.387 | 0.325 | 0.366 | 0.347 |
| cml_latch (worst of nine) | 0.365 | 0.327 | 0.390 | 0.319 | 0.365 | 0.349 |
| predrivers (worst stage) | 0.346 | 0.319 | 0.364 | 0.307 | 0.364 | 0.323 |
| lowest tail drain, V | 0.112 | 0.102 | 0.125 | 0.069 | 0.171 | 0.064 |

cml2cmos swings rail to rail at every point (0.674-0.753 V). The dcc's first stage is the linear pair
where the duty DAC injects its offset: its swing is the bench clock's 400 mVppd times its gain, and
it stays under 0.3 V at all six points (listed in `signoff/pending`); the limiting stage after it
restores 0.305 V or more. Its loads went from 1.22 k to 1.16 k (fd8b132) to bring the duty per code
at ff under R8's 0.25 % (below), which took 0.005-0.010 V off its swing.

### Start-up from zero
Every bench starts from the DC operating point, where each nb sits at its final value. From a cold
supply (`python3 bench/unit/startup.py --all`: supplies, iref and the clock ramped from 0 V over
200 ps, `uic`, the lane's own bias, clock front, dividers, retimer and output stage) the lines come
within 1 % of their final values by 5.2 / 6.5 / 4.2 / 14.5 / 5.5 / 5.1 ns at tt / ss / ff / ss_rc /
ff_rc_hot / ss_rc_cold, the latest being nb_rt at ss_rc, whose replica runs its tail in triode
there (loop gain 5). por from zero is therefore held 16.048 ns (`POR_FROM_ZERO` in bench/stimuli.py),
1.5 ns after nb_rt settles at ss_rc and 9.6-11.8 ns after every line at the other points. Its fall
lands 37-48 ps before a divider clock edge at every point, and with that por the dividers come out
with exactly the phase an operating-point start gives (ck6 and ck1g56, 0.00 ps at every point).
Run: `python3 bench/unit/startup.py --all` on 5a8da56 (the final design: three-stage predrivers, the
dcc of fd8b132), 2026-12-21, 40 ns at every point, 64 CPU-minutes; it printed `startup: PASS`.

### A circuit that does not switch
The benches read a dead circuit as failing figures, not as a crash: a far end that never locks gives
eye height 0, width 0 and every sent bit an error, with model_error_pct 100; training that ends in
ERROR, or a clock pre-run with no ck1g56 edge, carries on at the nominal preset and prints its
failing figures; the model bench prints a closed eye (width 0) for an output stage whose pads never
cross; the driver reads 0 dB for a code whose levels stay under 1 mV; the timing bench prints -40 ps
margins when its pre-run finds no edge. Only input that cannot be read (a missing, truncated or NaN
waveform, an unparsed line) makes a bench exit non-zero. Known answers: tests/test_lane.py (a flat
far end through the lane's own figure path, a stuck ck1g56). fault_predrv_load (the predrivers'
last-stage load written ten times too large, all six predrivers dead) is now caught on
model_eye_width at tt, ss and ff.

### The logic in the stock flow
`flow/` takes tx_logic through the kit's stock OpenROAD flow on asap7 (`flow/config.mk`,
`flow/constraint.sdc`; `make flow`, signoff's bench `flow`): synthesis at the slow corner, placement,
both clock trees, repair at the slow and fast corners (CORNERS), routing. `flow/flow.py` then times the
routed logic with one corner loaded at a time and the flow's own extracted parasitics, and reads the
router's DRC and antenna counts. The constraints: ck1g56 at 640 ps, ckword at 1280 ps rising half a
ck1g56 period later plus 10 to 60 ps of divider delay, 10 ps of clock uncertainty, a 5 % derate on
every delay, por and dcc_up asynchronous, the register and score ports at 200 ps of the word clock, and
d[15:0] held to the 16:8 stage's window of ck1g56 rising (-100 to +275 ps, less the uncertainty).

| figure | slow (SS, 0.63 V, 100 C) | fast (FF, 0.77 V, 25 C) |
|---|---|---|
| worst setup slack, ps (flow_setup: >= 0) | 39.76 (d[15:0] to the 16:8 stage) | 153.05 |
| worst hold slack, ps (flow_hold: >= 0) | 22.39 | 11.08 |
| d after ck1g56 rising at the port, ps (window -100..+275) | 189.6..225.2 | 97.4..112.0 |
| clock-tree input: ck1g56 / ckword, fF | 1.45 / 6.20 | 1.59 / 6.48 |

Routed with 0 DRC markers and 0 antenna nets (flow_drc); 4591 cells, 554.4 um2 of cells in a
1111.9 um2 core. These are the CI run's figures (064a61b: 26.2 minutes wall, 39.7 CPU-minutes on 2
threads); the flow bench by hand on the tree of aa1d508 gave the same to the last digit (22.7 minutes,
39.5 CPU-minutes, 31 of them in detailed routing). The lane now loads ck1g56 and ckword with
1.6 and 6.5 fF, the fast corner's figures, in place of the 5 fF estimate. Two changes to the logic
came from the flow (`notes/failures.md`): the PRBS checker counts a word's errors one and two word
clocks behind its predictor, and the fold takes the word on the ck1g56 edge 640 ps after ckword rose.

With d at each end of the 16:8 stage's window the lane at tt is error-free (second review case S1;
`make window`'s two runs, by hand side by side on aa1d508): d at -100 ps, 0 errors in 158 bits
checked, 70.68 mV, 0.839 UI; d at +275 ps, 0 errors in 160 bits, 70.68 mV, 0.839 UI.

### Other results
Plots: the far-end eyes at tt, ss and ff (`doc/eye_tt.png`, `doc/eye_ss.png`, `doc/eye_ff.png`),
the training trace at tt (`doc/training_tt.png`), the bathtub at ss (`doc/bathtub_ss.png`) and the
margin scan at tt (`doc/margins.png`), each from the commands of `make docs`, run by hand side by side
on aa1d508 (2026-12-21; the lanes gave the CI run's eyes to the last digit: 70.68 / 54.82 / 79.79 mV);
the channel's loss `doc/channel_loss.png` (`make channel`); de-emphasis per code `doc/deemphasis.png`
(`python3 bench/emphasis.py --corner tt --plot doc/deemphasis.png` on 46b0643, 2026-12-21). The model's timing
budget at ss (model bench, CI run): inter-symbol interference 13.0 ps, noise (1 mV rms at Q = 7.03)
6.1 ps, random jitter 4.2 ps pk-pk at 1e-12 (0.3 ps rms), duty residual 0.45 ps, supply-induced
0.006 ps (droop 0.61 mV in the model times 0.009 ps/mV); the model's droop carries the clock front,
output stage and bias only (listed in `signoff/pending`).

The duty loop over five mismatch seeds (dcc bench, CI run): comparator offset -0.46..+0.20 % of duty,
filter tau 1.79 / 2.14 / 1.43 ns, duty per code 0.16-0.23 %, every step between adjacent codes
0.50-1.62 LSB; the RTL loop on the measured decisions from 45 % and 55 % ends at codes 38 / -46 (tt),
34 / -43 (ss), 32 / -39 (ff) with the duty within 0.28 % of 50 %.

Decoupling (lane review L2): 150 pF with 1 ohm in series, 15000 um2 at 10 fF/um2 (the plan's 1 nF was
100000 um2), sized by `bench/unit/decap.py`, which replays the lane's own supply current into the
package and the decap for 30 pF to 1 nF and 0.3 to 3 ohm (runs by hand on 2026-12-20, before the output
stage's change): droop barely falls above 100 pF, the loop resonance sits at 525-562 MHz between the
PRBS7 line (197 MHz) and the 781 MHz divider line, and 1 ohm damps it to a peak of 3.2-4.6 ohm.

Wire-load conventions (lane review L5, commit 0f3474a): cml_div2's clock, bias and por pins carry
their gate loads, the last predriver stage's gates and the tail DACs are under `wire_out`, and ck1g56
and ckword carry the logic's clock-tree input as its flow extracts it (1.6 and 6.5 fF since aa1d508;
5 fF each before, an estimate).

Planted faults (patches applied by signoff to a copy; each names the row it must fail):
fault_pre_sign and fault_dac_msb on the emphasis bench, fault_dcc_sign on the duty loop,
fault_prbs_poly and fault_no_score_timeout on the logic, and fault_predrv_load on the model (the
predrivers' last-stage load ten times too large; the model bench reads the dead output stage as a
closed eye). All six were caught in the CI run: pre_emphasis -0.0023 dB at worst, 2 emphasis
reversals at tt, ss and ff, duty error 19.4-22.4 %, 2 and 3 failing logic tests, model eye width 0 UI
at tt, ss and ff. fault_predrv_cap (the same load's wire capacitance ten times too large) does not
move the model's eye and runs only with `--release`, as does fault_capture_phase on the timing bench
(its three timing runs would take CI past its CPU budget). Both are listed in `signoff/pending`.
There is no layout fault: on ASAP7 nothing analog is drawn.

Release check (before the T-coils): `signoff run signoff/sprtx.toml --release` by hand on a clean clone of 218e7c5 with
the shared files beside it (2026-12-21, after the CI run, the machine to itself) ended **SIGNOFF FAIL**
after 64.1 minutes wall and 261.2 CPU-minutes. Lock PASS. Spec FAIL, 34 of 55 items met, every figure
as in the CI run; a release takes no pending item, and the 21 that failed are the 20 receiver rows (not
built) and return_loss_ff_rc (9.499 dB against 10), all in `signoff/pending`. Faults FAIL, 7 of 8
caught: the six of CI as in its run, and fault_capture_phase on capture_margin at tt (7.93 ps) and ff
(-5.00 ps; at ss the patched copy reads 27.00 ps, its slot margin 4.94 ps). fault_predrv_cap was not
caught (model eye width 0.4857 / 0.4467 / 0.4787 UI at tt / ss / ff against 0.4588 / 0.4064 / 0.4901
without it); it stands in `signoff/pending` as a listed miss. Besides these, `signoff/pending` holds
the open items of the crossed corners, the doubled wire loads, T1's dcc first stage, the model's droop
term and T4's echo channel, none of them shown out of reach by three recorded attempts, so no release
can be cut.

What is not met or not built yet is listed, with its reason and best figure, in `signoff/pending`.
Design failures met on the way: `notes/failures.md`. The design review's findings and the tests that
cover them: `doc/design_review.rst`. Datasheet: `DATASHEET.md`.
