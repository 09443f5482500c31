# sprtx

sprtx is a 25 Gb/s NRZ current-mode transmitter slice for the line ports of a switch ASIC, driving a
retimer across the line card. It is a pre-layout design on the ASAP7 predictive FinFET kit at 0.7 V
±5 %, 0 to 105 °C: the logic side (up to 1.5625 GHz) is SystemVerilog, everything from the 16:2
serializer to the pad is hand-written SPICE transistors simulated in ngspice, and the link budget is a
Python peak-distortion model. Each port takes a 32-bit word at 781.25 MHz, folds it to 16 bits, serialises
it through a CMOS latch tree to two half-rate streams, retimes them into main, pre- and post-cursor
streams, and sends them through tapered CML predrivers to an output-multiplexed current-mode driver with
3-tap FIR de-emphasis set by binary tail DACs, clocked at 12.5 GHz from a duty-corrected bench clock.

## Block diagram

```
  ckword 781.25 MHz                        transistors (ngspice, ASAP7 BSIM-CMG)
 +-------------------------+  d[15:0]  +------------+ E,O +-------------+ 6 streams +-----------+ +--------+  txp/txn
 | tx_logic (SV, rtl/)     |---------->| ser16to2   |---->| retimer     |---------->| predrv x6 |-| tx_out |--pad--channel--far end
 | fold 32->16, prbs gen,  | 1.5625GHz | 14 ser_mux2|y,yb | capture pair|           | CML       | | 3 tx_slice, 3 tail_dac, tx_term
 | prbs chk, regs, seq,    |           +------------+     | + 7 latches |           +-----------+ +--------+
 | dcc_loop, tap_search    |<-- ck1g56, ckword --+              ^ ckr (own buffer, a stage before ck12)  ^ ck12 select
 +-------------------------+                     |              |                                        |
                                                 +-- clk_div2 x3 <- cml2cmos <- cml_div2 <-+-- ck_buf chain (clk_front)
                                                                                           |
 bias <-- iref (bench)     por (bench) sets the dividers once       ckin_p/n --> dcc <-- dcc_dac
 decap on vdd/vss, package 0.3 nH + 0.1 ohm per rail         dcc_up <-- dcc_cmp (RC of ck12 at the select buffer)
```

The lane trains itself: the logic's sequencer runs the duty loop (dcc_up from the comparator, the
signed 7-bit code to the duty DAC) and then the tap search (a preset table of constant total current,
each preset scored by the far-end eye that the peak-distortion model gives), and goes to MISSION with
the best preset. In the benches the logic runs in Icarus under cocotb and the model answers for the
comparator and for the far end (`bench/train.py`); the transistor lane then runs at the codes it found.

Leaf cells, one a file: `cells/` (conventions in `cells/README.md`). Levels above: `lane/` (`tx_lane`
is the top). Logic: `rtl/` (`tx_logic` is the top; ports and registers in `rtl/README.md`). Model:
`model/pdm.py` (the peak-distortion equations). Benches: `bench/` (`lane.py` the whole lane trained on
the model, `model.py` the model's transistor runs, `dcc.py` the duty loop over mismatch seeds,
`driver.py` the output stage, `timing.py` the half-rate hand-offs, `rtl.py` the logic's cocotb cases,
`train.py` the logic in Icarus answering the model, `stimuli.py` the stimuli every bench shares,
`channel/` the channel and its generator, `measure.py` the measurements, `spice.py` the ngspice runner,
`unit/` the blocks' development benches and the decap's droop sweep, `behav/` the behavioural stand-ins
that closed the lane first). Tests: `tests/` (pytest; cocotb cases under `tests/rtl/`; planted faults
under `tests/faults/`). Sign-off: `signoff/`.

## Set-up and commands

On a fresh machine of this project's kind (ngspice 45, Icarus Verilog, the ASAP7 kit under `$PDK_ROOT`,
and `signoff` installed; `.ci/run` installs what else it uses):

    make deps lane       # installs the Python packages, trains and runs the lane at tt, prints its figures
    make deps test       # installs the Python packages and runs the tests (pytest)

`make signoff` runs the sign-off, `signoff run signoff/sprtx.toml`. **signoff** is a tool this project
needs: it judges every row of the specification at every corner. Only a last line of **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI
(`.ci/run`) prints after the run.

## Results

All figures below come from one run of `.ci/run` on a clean clone of commit 89a84fc with an empty
HOME on 2026-12-20 (`signoff run signoff/sprtx.toml`, the same run CI makes), unless the row names
another run. The locked corners carry the output stage and its last predrivers at twice their wire
estimate (`wire_out = 2`, the one layout step on ASAP7). **schematic**: ngspice on the transistor
netlists; **model**: the peak-distortion model (`model/pdm.py`) built from transistor runs at that
corner. Bits simulated: 160 PRBS7 bits a corner through the whole transistor lane, from the logic's
own generator and fold after it trained (160 checked after lock at tt, ss and ff); the logic's PRBS31
checker ran 100000 bits through a bit-level loopback (rtl bench). Figures in bold miss their limit
and stand in `signoff/pending`. That CI run took 31.7 minutes wall on 8 cores and 180.8 CPU-minutes
(user and system time of everything it ran, as `.ci/run` prints at its end), within CI's 45 minutes
and 200 CPU-minutes, with nothing else on the machine. The same cells took 53.2 minutes and 249.3
CPU-minutes on df1e22f (68.6 and 339.7 when 8795299 landed), 37.8 and 221.9 on 29dece5 and 31.4 and
180.8 on 1da7b57: the
timing bench's search runs moved to a light deck with a 2 ps step, the driver's ramp points were
halved, the model's transistor runs take 2 ps steps, and the lane's operating point at ff no longer
spends 18 minutes in ngspice's transient operating point before the search that finds it
(`notes/failures.md`, Timing bench). Only the timing and model figures moved (the table's).

| row | limit | tt | ss | ff | kind | bench |
|---|---|---|---|---|---|---|
| trained taps main / pre / post, duty code | (trained) | 40 / 3 / 31, 42 | 39 / 7 / 28, 38 | 41 / 5 / 28, 35 | logic on the model | lane |
| bit errors (lane_errors) | 0 | 0 | 0 | 0 | schematic | lane |
| bits checked (lane_bits) | >= 127 | 160 | 160 | 160 | schematic | lane |
| far-end eye height, mV | >= 40 | 73.25 | 57.41 | 71.35 | schematic | lane |
| far-end eye width, UI | >= 0.5 | 0.843 | 0.824 | 0.842 | schematic | lane |
| model eye of the same pattern, mV (model_agreement) | within 20 % | 69.66 (4.90 %) | 55.16 (3.93 %) | 71.20 (0.21 %) | model | lane |
| model eye width at 1e-12, UI | >= 0.25 | 0.459 | 0.406 | 0.465 | model | model |
| model worst-case eye height, mV | (budget) | 63.69 | 49.99 | 65.40 | model | model |
| channel loss at 12.5 GHz, dB | >= 14 | 14.20 | 14.20 | 14.20 | schematic (.ac) | lane |
| die droop pk-pk, mV | <= 35 | 1.53 | 1.16 | 2.17 | schematic | lane |
| energy, pJ/bit | <= 1.4 (tt); stretch 1.0 | 0.896 | 0.721 | 1.054 | schematic | lane |
| ck12 duty at the select buffer, % | (L3) | 50.17 | 50.04 | 50.13 | schematic | lane |
| duty after correction from 45 %, worst of 5 seeds, % error | <= 1.5 | 0.63 | 0.57 | 0.50 | schematic | dcc |
| duty before correction, worst of 5 seeds, % error | reported | 6.93 | 7.60 | 6.57 | schematic | dcc |
| select clock swing the driver ran with, mV (L4) | (reported) | 340.8 | 307.9 | 339.0 | schematic | driver |
| post de-emphasis, worst of 3 seeds, dB | >= 6 | 9.03 | 8.43 | 9.32 | schematic | driver |
| pre de-emphasis, worst of 3 seeds, dB | >= 3 | 4.16 | 3.93 | 4.26 | schematic | driver |
| largest step, dB / reversals, worst of 3 seeds | <= 0.75 / 0 | 0.345 / 0 | 0.346 / 0 | 0.353 / 0 | schematic | driver |
| return loss to 6.25 GHz, dB | >= 10 | 11.19 | 10.47 | 11.34 | schematic | driver |
| capture margin (early / late), ps | >= 10 | 36.41 (36.41 / 37.78) | 17.58 (54.50 / 17.58) | 24.99 (24.99 / 49.79) | schematic | timing |
| slot margin (early / late), ps | >= 10 | 11.93 (15.21 / 11.93) | 10.82 (10.82 / 12.68) | 10.57 (18.28 / 10.57) | schematic | timing |
| logic tests / failures | >= 7 / 0 | 36 / 0 | | | RTL (Icarus) | rtl |
| stretch: lane over the 17 dB channel, errors | 0 | 0 in 160 bits (17.20 dB; taps 38 / 5 / 31; 54.62 mV, 0.817 UI) | | | schematic | lane17 |

Energy at ff (1.054 pJ/bit) is above the stretch figure; the specification sets energy at tt only.
The output stage's change for the slot margin (below) moved the supply current at tt against the
architecture's budget: 12.5 GHz clock 11.00 mA (budget 9.0), predrivers and output stage 13.04 mA,
retimer 2.29 (3.0), dividers 0.60, serializer 0.14, bias 0.27, far-end termination 4.55 (lane, CI
run); energy stays under the 1.0 pJ/bit stretch.

### The output stage at its drawn loads
The retimer's nine latch clocks now come from their own buffer off the taper stage (clk_front's
`ckr`), one buffer earlier than the select buffer, which got a driver stage of its own and dropped
from m = 12 to m = 9 on its lighter net; the streams leave the retimer 5.5 / 6.1 / 7.1 ps (ff / tt /
ss) ahead of the select edges, a delay that tracks the predrivers' CML delay. The main predrivers' first
stage runs at three times its current and the last at 1.47 times; pre and post predrivers were resized
so that the six streams reach the slices within about 0.5 ps of each other; the divider's clock comes
off the select net through four light buffers, which puts the 4:2 stage's output changes in the middle
of the capture window. The design failures on the way: `notes/failures.md` (Output stage timing).
The timing bench starts its search from the d = 0 run's E/O phase, prints negative margins when the
capture fails with no added delay, and takes the duty code the loop settles to on its own clock path.
For CI's time budget its search runs (all but d = 0) use a light deck: the predrivers after the
retimer with capacitors for the slices' gate loads and for the select load, slices and pads left out;
a light run beside the whole one at d = 0 (or at the slot margin's delay) must pass or fail alike with
every stream within 1 ps, and every light run's clocks within 0.5 ps of the whole run's, or the bench
fails. At tt its margins lie within 0.35 ps of the whole-deck search's (36.41 / 37.78 ps early /
late in the CI run of 89a84fc against 36.10 / 38.10 in that of df1e22f); at ss_cold, ff_hot
and ff_rc the first light deck (predriver outputs open) and the final one gave the same margins to
the last digit. `notes/failures.md` (Timing bench) has the steps that got there. Its margin scan at tt: `docs/margins.png` (`python3 bench/timing.py --corner tt --plot docs/margins.png` on 1da7b57, 2026-12-20; the same margins as the CI run).

Every margin at ss with three loadings: the pre-layout estimate (`wire_out = 1`; `signoff sim signoff/sprtx.toml lane driver timing dcc model --corner ss --at wire_out=1` on df1e22f by hand, 2026-12-20, the model's runs then at 1 ps steps; the timing row rerun by hand with the final timing bench, `python3 bench/timing.py --corner ss --wire-out 1`, 2026-12-20, where the whole-deck search of df1e22f read 18.77 / 11.46 ps), the drawn
loads (`wire_out = 2`, the locked corner, CI run) and every wire load doubled (`wire = 2, wire_out = 1`,
stretch rows, CI run):

| at ss | limit | estimate loads | drawn loads | all loads doubled |
|---|---|---|---|---|
| PRBS7 errors in 160 bits (lane) | 0 | 0 | 0 | **24** |
| far-end eye height, mV (lane) | >= 40 | 67.28 | 57.41 | **-76.05** |
| far-end eye width, UI (lane) | >= 0.5 | 0.852 | 0.824 | **0.000** |
| die droop, mV (lane) | <= 35 | 1.30 | 1.16 | 1.10 |
| model eye width at 1e-12, UI (model) | >= 0.25 | 0.450 | 0.406 | 0.3985 |
| duty error after the loop, % (dcc) | <= 1.5 | 0.57 | 0.57 | 0.70 |
| post / pre de-emphasis, dB (driver) | >= 6 / 3 | 8.48 / 3.95 | 8.43 / 3.93 | 8.36 / 3.91 |
| largest step, dB / reversals (driver) | <= 0.75 / 0 | 0.343 / 0 | 0.346 / 0 | 0.353 / 0 |
| return loss, dB (driver) | >= 10 | 11.76 | 10.47 | 10.49 |
| capture margin (early / late), ps (timing) | >= 10 | 18.99 (52.33 / 18.99) | 17.58 (54.50 / 17.58) | **-14.23** (-14.23 / -1.00) |
| slot margin (early / late), ps (timing) | >= 10 | 11.44 (14.86 / 11.44) | 10.82 (10.82 / 12.68) | **4.96** (4.96 / 15.71) |

With every wire load doubled the lane fails at ss: the retimer's capture fails with no added delay, and passes from 1 ps less delay on one side or 14.2 ps more on the other; its passing delays carry two latencies one period apart, so a second failing window lies between them, because the 4:2 stage's outputs then change anywhere from 11 to 41 ps after the capture clock, depending on the data (timing bench at ss with wire = 2, CI run; the whole-deck search of df1e22f, which took one failing window, printed -26.24 ps from its failing runs at 54.8 and 55.8 ps, which lie in that second window). These are stretch rows: printed, gating nothing; the lane error-free at ss with every load doubled, the issue's aim, is not reached. The duty DAC's code step at doubled load stays above the duty budget's 0.25 % (listed, review_L1_lsb_wire2).

### Crossed corners
The locked corners move process, supply, temperature and the passives together. Before the corners
count as closed, each block's shortest bench ran once at four crossings that the specification's
ranges allow (`make crossed`, `bench/crossed.py` with its table `bench/crossed_corners.toml`; outside
CI): ss_cold (slow devices at 0 °C, 0.665 V, R +15 %, C +10 %), ff_hot (fast at 105 °C and 0.665 V,
R −15 %, C −10 %), ss_rc (slow at 105 °C, 0.665 V with R −15 %, C −10 %: passives crossed against
transistors) and ff_rc (fast at 0 °C, 0.735 V with R +15 %, C +10 %), each at wire = 1, wire_out = 2.
Run on commit 8d30cf1 (the cells and levels of 8795299), one `bench/crossed.py --crossings X` per
crossing side by side, 2026-12-20 16:32-17:17 UTC: 178.7 CPU-minutes in all (24.0 at ss_rc, where
the clock path stops). The timing bench was then rerun at ss_cold, ff_hot and ff_rc on its final
form (the light deck with the slices' gate loads, uncommitted tree of 2026-12-20 17:20 UTC, the
same as the next commit's): the same margins to the last digit.

| block (bench) | ss_cold | ff_hot | ss_rc | ff_rc |
|---|---|---|---|---|
| output stage (driver): post / pre dB, step dB, return loss dB | 8.77 / 4.06, 0.34, 10.80 | 8.68 / 4.03, 0.34, 10.91 | 8.28 / 3.87, 0.39, 12.00 | 9.35 / 4.27, 0.36, **9.65** (pad 344.7 fF) |
| clock front (clk_front block bench): ck12 swing, V (a CML net: 0.3) | 0.444 | 0.375 | 0.333 | 0.512 |
| divider chain (block bench) | met | met | **stops**: cml_div2 swing 0.187 V, high 0.609 V; 8 checks fail | **fails** its por check: ck6 phase against ck12 spreads 2.17 ps over por releases (its check: 2 ps) |
| serializer (block bench, 16 words) | 0 errors | 0 errors | 0 errors | 0 errors |
| retimer (block bench): errors, smallest swing mV (its cells: 300) | 0, 340 | 0, **278** | 0, **244** | 0, 378 |
| duty loop (dcc bench, 5 seeds): duty_error % (row 1.5) | 0.49 | 0.89 | **stops**: comparator undecided at seed 0's long run | 0.44 |
| model (model bench): eye width at 1e-12, UI (row 0.25) | 0.459 | 0.441 | 0.317 | 0.458 |
| timing (timing bench): capture / slot margin, ps (rows 10) | 26.05 / 12.87 | 32.16 / 10.32 | **no figure**: ck6 does not toggle | 32.41 / 12.69 |
| lane: errors in 160 bits, eye mV / UI | 0, 68.93 / 0.850 | 0, 68.77 / 0.841 | **no figure**: ck1g56 does not toggle | 0, 79.99 / 0.831 |

What failed, with its cause (`notes/failures.md`, Crossed corners): at ss_rc the divider chain stops
and with it the lane. Every CML swing is the bench's ideal 100 uA reference mirrored into on-die
resistors, so with R −15 % on slow, hot devices the swings fall 15 % and more: the clock front's,
the divider's (which no longer toggles), the retimer's, and the duty comparator's gain. The mend is a
bias whose tail currents follow 1/R (referred to a replica of the load resistor); it is not built,
and each miss stands in `signoff/pending` (keys `crossed_*`). At ff_hot the retimer's swing is short
of its cells' 0.3 V, with no bit error anywhere. At ff_rc the pad reads 344.7 fF a side, past the
~300 fF that 10 dB allows, and the divider's por phase spreads 0.17 ps past its own check (the lane
there is error-free). A third gain stage in dcc_cmp took ss_rc's duty error to 1.12 % on 0f3474a but
made the ff duty bench stop on an undecided comparator, so it is not in the tree.

### Other results
The far-end eye at tt: `docs/eye_tt.png`; the channel's loss: `docs/channel_loss.png`; de-emphasis per
code: `docs/deemphasis.png` (`python3 bench/driver.py --corner tt --plot docs/deemphasis.png` on the
output stage of df1e22f, 2026-12-20). The training trace `docs/training_tt.png` and eye were made on
2026-12-20 before the output stage's change (`make docs`; the trained codes at tt are the same). The
bathtub at ss: `docs/bathtub_ss.png` (model bench, 2026-12-20, before the change). The model's timing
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
and ckword carry 5 fF each for the logic's clock-tree input (an estimate: the kit's BUFx12f root
buffer and about 25 um of wire, until the logic's flow reports its own figure).

Planted faults (patches applied by signoff to a copy; each names the row it must fail): fault_pre_sign and fault_dac_msb on the driver, fault_dcc_sign on the duty loop, fault_prbs_poly and fault_no_score_timeout on the logic: caught in the CI run (5 of 7); fault_predrv_load and fault_predrv_cap on the model are not caught (listed in `signoff/pending`); fault_capture_phase on the timing bench runs only with `--release` (its three timing runs are past CI's CPU budget; caught on a patched copy at tt by hand: capture_margin_ps 2.78).
There is no layout fault: on ASAP7 nothing analog is drawn.

What is not met or not built yet is listed, with its reason and best figure, in `signoff/pending`.
Design failures met on the way: `notes/failures.md`. The design review's findings and the tests that
cover them: `docs/review.md`. Datasheet: `DATASHEET.md`.
