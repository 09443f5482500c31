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
 | dcc_loop, tap_search    |<-- ck1g56, ckword --+              ^ ck12 (the select buffer's own output)  ^ ck12 select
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

All figures below come from one run of `.ci/run` on a clean clone with an empty HOME on 2026-12-20
(`signoff run signoff/sprtx.toml`, the same run CI makes), unless the row names another run. The
locked corners carry the output stage and its last predrivers at twice their wire estimate
(`wire_out = 2`, the one layout step on ASAP7). **schematic**: ngspice on the transistor netlists;
**model**: the peak-distortion model (`model/pdm.py`) built from transistor runs at that corner.
Bits simulated: 160 PRBS7 bits a corner through the whole transistor lane, from the logic's own
generator and fold after it trained (159 checked at ff, 160 at tt and ss, after lock); the logic's
PRBS31 checker ran 100000 bits through a bit-level loopback (rtl bench). Figures in bold miss their
limit and stand in `signoff/pending`. That CI run took 23.1 minutes wall on 8 cores and 154.1
CPU-minutes (user and system time of everything it ran, as `.ci/run` prints at its end); two later
clean-clone runs gave the same figures, every one: 30.0 minutes wall and 199.2 CPU-minutes, and, on
the final commit (the model bench no longer runs the duty code's transient and the comparator's .dc
twice), 32.5 minutes wall and 208.5 CPU-minutes. The machine ran slower in those runs (the model
bench's own CPU time rose 13-40 %, the dcc bench's 10-50 %), and the last one is over the CPU budget
of 200 minutes: the timing bench (14 runs of its deck a corner) and the dcc bench are where to cut.

| row | limit | tt | ss | ff | kind | bench |
|---|---|---|---|---|---|---|
| trained taps main / pre / post, duty code | (trained) | 40 / 3 / 31, 41 | 38 / 5 / 31, 38 | 40 / 3 / 31, 35 | logic on the model | lane |
| bit errors (lane_errors) | 0 | 0 | 0 | 0 | schematic | lane |
| bits checked (lane_bits) | >= 127 | 160 | 160 | 159 | schematic | lane |
| far-end eye height, mV | >= 40 | 72.86 | 55.37 | 69.42 | schematic | lane |
| far-end eye width, UI | >= 0.5 | 0.850 | 0.828 | 0.833 | schematic | lane |
| model eye of the same pattern, mV (model_agreement) | within 20 % | 68.96 (5.35 %) | 53.41 (3.55 %) | 69.49 (0.11 %) | model | lane |
| model eye width at 1e-12, UI | >= 0.25 | 0.462 | 0.409 | 0.473 | model | model |
| model worst-case eye height, mV | (budget) | 63.53 | 48.65 | 64.38 | model | model |
| channel loss at 12.5 GHz, dB | >= 14 | 14.20 | 14.20 | 14.20 | schematic (.ac) | lane |
| die droop pk-pk, mV | <= 35 | 2.11 | 1.51 | 2.30 | schematic | lane |
| energy, pJ/bit | <= 1.4 (tt); stretch 1.0 | 0.788 | 0.633 | 0.925 | schematic | lane |
| ck12 duty at the select buffer, % | (L3) | 50.10 | 50.14 | 50.12 | schematic | lane |
| duty after correction from 45 %, worst of 5 seeds, % error | <= 1.5 | 0.44 | 0.66 | 0.56 | schematic | dcc |
| duty before correction, worst of 5 seeds, % error | reported | 7.31 | 8.22 | 6.90 | schematic | dcc |
| post de-emphasis, dB | >= 6 | 9.40 | 8.84 | 9.58 | schematic | driver |
| pre de-emphasis, dB | >= 3 | 4.26 | 4.07 | 4.32 | schematic | driver |
| largest step, dB / reversals | <= 0.75 / 0 | 0.313 / 0 | 0.325 / 0 | 0.336 / 0 | schematic | driver |
| return loss to 6.25 GHz, dB | >= 10 | 11.18 | 10.48 | 11.25 | schematic | driver |
| capture margin, ps | >= 10 | 13.89 | 28.33 | **5.56** | schematic | timing |
| slot margin, ps | >= 10 | **4.30** | **-1.56** | **8.21** | schematic | timing |
| logic tests / failures | >= 7 / 0 | 36 / 0 | | | RTL (Icarus) | rtl |

The timing bench runs the clock tree, the 4:2 stage, the retimer, the predrivers and tx_out at the
tap search's nominal preset (43 / 5 / 25) and at the duty code the loop settles to on its own clock
path (41 / 37 / 34 at tt / ss / ff, from bench/dcc.py's flip code), ck12 duty 50.09 / 49.93 / 49.97 %.
Its capture sweep and slot margins at tt: `docs/margins.png` (`python3 bench/timing.py --corner tt
--plot docs/margins.png`, 2026-12-20). The far-end eye at tt: `docs/eye_tt.png`; the channel's
loss: `docs/channel_loss.png`; de-emphasis per code: `docs/deemphasis.png` (driver bench,
2026-12-19, before the output stage took its drawn loads; the CI run reads the same de-emphasis).

The training: `docs/training_tt.png` (the duty loop's code from power-up and every preset's score,
made by `python3 bench/lane.py --corner tt --plot docs/eye_tt.png --plot-training
docs/training_tt.png` on 2026-12-20, the same figures as the CI run's tt lane). The bathtub at ss:
`docs/bathtub_ss.png` (`python3 bench/model.py --corner ss --plot docs/bathtub_ss.png`, 2026-12-20).
The model's timing budget at ss (model bench, CI run): inter-symbol interference 12.7 ps, noise
(1 mV rms at Q = 7.03) 6.4 ps, random jitter 4.2 ps pk-pk at 1e-12 (0.3 ps rms), duty residual
0.31 ps, supply-induced 0.005 ps (droop 0.84 mV in the model times 0.006 ps/mV); the model's droop
carries the clock front, output stage and bias only (listed in `signoff/pending`).

Every margin with all wire loads doubled (ss, `wire = 2, wire_out = 1`, stretch rows, the same CI
run): lane 5 errors in 160 bits and a closed eye (-11.7 mV), droop 1.58 mV; model eye width at 1e-12
0.379 UI; duty error 0.59 %; de-emphasis as at ss, return loss 10.48 dB; the timing bench finds the
retimer capture failing with no added delay, so capture and slot margins have no figure there (the
bench does not size negative margins).

The duty loop over five mismatch seeds (dcc bench, CI run): comparator offset -0.49..+0.21 % of duty,
filter tau 1.79 / 2.14 / 1.43 ns, duty per code 0.16-0.24 %, every step between adjacent codes
0.50-1.62 LSB (the old binary DAC stepped -2.28..+2.83 LSB at tt, lane review L1); the RTL loop on the
measured decisions from 45 % and 55 % ends at codes 38 / -46 (tt), 33 / -43 (ss), 32 / -39 (ff) with
the duty within 0.34 % of 50 %.

Decoupling (lane review L2): 150 pF with 1 ohm in series, 15000 um2 at 10 fF/um2 (the plan's 1 nF was
100000 um2), sized by `bench/unit/decap.py`, which replays the lane's own supply current into the
package and the decap for 30 pF to 1 nF and 0.3 to 3 ohm (runs by hand on 2026-12-20): droop barely
falls above 100 pF (it is then the 12.5 GHz ripple across the series resistance), the loop resonance
sits at 525-562 MHz between the PRBS7 line (197 MHz) and the 781 MHz divider line, and 1 ohm damps
it to a peak of 3.2-4.6 ohm. The replay matched the lane within 4 %.

Supply current by block at tt (R10, CI run's lane): 12.5 GHz clock 9.60 mA (budget 9.0), dividers
0.59, serializer 0.14, retimer 2.28 (3.0), predrivers and output stage 10.62, bias 0.27, far-end
termination 4.54.

Before training existed, the lane and driver were rerun at ss once with the output stage at its drawn
loads (`wire_out = 2`; nominal preset 43 / 5 / 25, duty code 34 on the earlier DAC; `signoff sim` on
2026-12-20): 0 errors in 160 bits, 49.06 mV, 0.756 UI; the driver met every row (return loss 10.48 dB).

Planted faults (patches applied by signoff to a copy; each names the row it must fail): fault_pre_sign
and fault_dac_msb on the driver, fault_dcc_sign on the duty loop, fault_prbs_poly and
fault_no_score_timeout on the logic, fault_predrv_load and fault_predrv_cap on the model (neither of
the last two is caught: listed in `signoff/pending`). There is no layout fault: on ASAP7 nothing analog
is drawn.

What is not met or not built yet is listed, with its reason and best figure, in `signoff/pending`.
Design failures met on the way: `notes/failures.md`. The design review's findings and the tests that
cover them: `docs/review.md`. Datasheet: `DATASHEET.md`.
