# sprtx datasheet

25 Gb/s NRZ current-mode transmitter slice, ASAP7 predictive FinFET, 0.7 V ±5 %, 0 to 105 °C.
Pre-layout: the output stage and its last predrivers carry twice their wire estimate at every corner
(`wire_out = 2`). Each figure is marked **schematic** (ngspice on the transistor netlists), **model**
(the peak-distortion model `model/pdm.py`, built from transistor runs at that corner) or **flow**
(the logic routed by the kit's stock OpenROAD flow and timed on the kit's Liberty), and names its run.
"CI run" is the run of `.ci/run` on a clean clone of commit a8dcf56 with an empty HOME, 2026-12-21
(`signoff run signoff/sprtx.toml`), the first with the pad's T-coils. Corners: tt (0.70 V, 25 °C),
ss (0.665 V, 105 °C, R +15 %, C +10 %), ff (0.735 V, 0 °C, R −15 %, C −10 %) and the slow crossing ss_rc (ss devices, supply and
temperature with R −15 %, C −10 %); the driver's rows also at the fast crossing ff_rc (ff devices and
supply at 105 °C with R +15 %, C +10 %).

Bits simulated: 160 PRBS7 bits a corner through the whole transistor lane at its trained codes, all
160 checked after lock at tt, ss, ff and ss_rc, 0 errors at each; 160 bits at tt over the 17 dB
stretch channel, 0 errors; with d[15:0] at each end of the serializer's window at tt, 158 and 160
bits, 0 errors (by hand). A run of 160 bits proves no error rate: the eye at 1e-12 below is an
estimate of the model from peak distortion and the jitter and noise it assumes (0.3 ps rms random
jitter, 1 mV rms noise, the duty residual and the supply-induced term). The logic's PRBS31 checker ran
100000 bits through a bit-level loopback (rtl bench).

## Link budget (14 dB channel, CI run)

| item | tt | ss | ff | ss_rc | kind | bench |
|---|---|---|---|---|---|---|
| trained taps main / pre / post, duty code | 42 / 3 / 28, 42 | 40 / 3 / 31, 42 | 42 / 0 / 31, 34 | 40 / 3 / 31, 37 | logic on the model | lane |
| tail current at the nominal preset main / pre / post, mA | 5.81 / 0.52 / 2.48 | 4.91 / 0.45 / 2.07 | 6.46 / 0.57 / 2.77 | 4.92 / 0.45 / 2.08 | schematic (DC) | model |
| select clock ck12 swing, single-ended, V | 0.383 | 0.340 | 0.415 | 0.353 | schematic | model |
| channel loss at 12.5 GHz, both packages, dB | 14.20 | 14.20 | 14.20 | 14.20 | schematic (.ac) | lane |
| capacitance the pad shows at 6.25 GHz, fF a side (far end: 150 fF) | 102.9 | 154.5 | 32.0 | 192.6 (ff_rc) | schematic (.ac) | driver |
| worst-case eye height, peak distortion, mV | 68.00 | 53.58 | 73.32 | 51.95 | model | model |
| noise, 1 mV rms at Q = 7.03, both sides, mV | 14.07 | 14.07 | 14.07 | 14.07 | model | model |
| eye height at 1e-12, mV | 53.93 | 39.51 | 59.25 | 37.88 | model | model |
| worst-case eye width, no jitter, UI | 0.711 | 0.699 | 0.726 | 0.713 | model | model |
| inter-symbol interference, ps | 11.56 | 12.03 | 10.95 | 11.47 | model | model |
| width lost to noise, ps | 4.45 | 5.60 | 4.07 | 5.98 | model | model |
| random jitter, 0.3 ps rms, pk-pk at 1e-12, ps | 4.22 | 4.22 | 4.22 | 4.22 | model | model |
| duty residual, ps (duty error, %) | 0.227 (0.142) | 0.246 (0.154) | 0.158 (0.099) | 0.329 (0.206) | model | model |
| supply-induced, ps (model droop mV x select-path ps/mV) | 0.0035 (1.41 x 0.0024) | 0.0034 (0.72 x 0.0047) | 0.0007 (1.75 x 0.0004) | 0.0025 (0.71 x 0.0035) | model | model |
| **eye width at 1e-12, UI** (row: >= 0.25) | **0.4885** | **0.4476** | **0.5149** | **0.4498** | model | model |
| far-end eye of the lane's PRBS7, model / transistors, mV | 78.16 / 80.33 | 64.61 / 64.85 | 83.99 / 87.01 | 56.44 / 57.35 | model / schematic | lane |
| model against transistors (row: within 20 %) | 2.71 % | 0.38 % | 3.47 % | 1.59 % | | lane |

The model's droop carries the clock front, output stage and bias only, the blocks of its own runs;
the transistor lane measures 1.88 / 1.38 / 2.12 / 1.16 mV (listed in `signoff/pending`). Bathtub at
ss: `doc/bathtub_ss.png`.

## Transmitter figures (CI run)

| figure | tt | ss | ff | crossing | kind | bench |
|---|---|---|---|---|---|---|
| PRBS7 errors / bits checked | 0 / 160 | 0 / 160 | 0 / 160 | 0 / 160 (ss_rc) | schematic | lane |
| far-end eye height, mV (row: >= 40) | 80.33 | 64.85 | 87.01 | 57.35 (ss_rc) | schematic | lane |
| far-end eye width, UI (row: >= 0.5) | 0.858 | 0.849 | 0.847 | 0.847 (ss_rc) | schematic | lane |
| die supply droop, pk-pk, mV (row: <= 35) | 1.88 | 1.38 | 2.12 | 1.16 (ss_rc) | schematic | lane |
| energy per bit, every supply with the far-end termination, pJ | 0.970 | 0.772 | 1.217 | 0.954 (ss_rc) | schematic | lane |
| ck12 duty at the select buffer, % | 50.09 | 50.16 | 50.09 | 50.13 (ss_rc) | schematic | lane |
| select clock the driver ran with, high / low, V | 0.660 / 0.320 | 0.617 / 0.317 | 0.703 / 0.329 | 0.674 / 0.347 (ff_rc) | schematic (clock front) | driver |
| post-cursor de-emphasis, worst of 3 seeds, dB (row: >= 6) | 9.009 | 8.349 | 9.383 | 8.744 (ff_rc) | schematic (DC levels) | emphasis |
| pre-cursor de-emphasis, worst of 3 seeds, dB (row: >= 3) | 4.150 | 3.903 | 4.277 | 4.062 (ff_rc) | schematic (DC levels) | emphasis |
| largest step, dB / reversals, worst of 3 seeds (rows: <= 0.75 / 0) | 0.3445 / 0 | 0.3456 / 0 | 0.3571 / 0 | 0.3378 / 0 (ff_rc) | schematic (DC levels) | emphasis |
| differential return loss, worst 0.1-6.25 GHz, dB (row: >= 10) | 19.99 | 15.83 | 21.83 | 14.65 (ff_rc) | schematic (.ac) | driver |
| lowest tail-node voltage over the sweeps, V | 0.165 | 0.140 | 0.209 | 0.190 (ff_rc) | schematic (DC) | emphasis |
| retimer capture margin, early / late, ps (row: >= 10) | 40.66 / 32.56 | 60.74 / 10.83 | 29.10 / 45.70 | 51.86 / 20.82 (ss_rc) | schematic | timing |
| slot margin at the slices, early / late, ps (row: >= 10) | 15.08 / 13.77 | 10.95 / 15.07 | 17.96 / 12.24 | 16.01 / 11.28 (ss_rc) | schematic (waveforms) | timing |
| stretch: 17 dB channel, errors / bits, eye | 0 / 160, 52.37 mV, 0.811 UI | | | | schematic | lane17 |

Each pad is a bridged T-coil (0.50 nH end to end, k = 0.5, Q = 8 at 6.25 GHz; 4645 um2 for the two,
driver bench) with the drains at its centre tap, so the pad shows its own 165 fF and little more at
ff_rc. The driver and emphasis benches take their select levels from a
transient of the clock front on transistors into tx_out. The emphasis bench sweeps the DACs over
mismatch seeds 0-2 on DC operating points of tx_out without its predrivers, whose outputs are held at
each seed's levels.

## Margins at three loadings (ss)

| figure | estimate loads (`wire_out = 1`) | drawn loads (`wire_out = 2`) | every wire load doubled |
|---|---|---|---|
| PRBS7 errors in 160 bits | 0 | 0 | **23** |
| far-end eye height, mV / width, UI | 65.93 / 0.847 | 54.82 / 0.803 | **-75.74 / 0** |
| model eye width at 1e-12, UI | 0.4471 | 0.4064 | 0.3979 |
| duty error after the loop, % | 0.67 | 0.67 | 0.84 |
| capture margin, ps | 12.17 | 10.83 | **-14.23** |
| slot margin, ps | 14.09 | 10.86 | **3.50** |
| post / pre de-emphasis, dB | 8.41 / 3.93 | 8.37 / 3.91 | 8.29 / 3.88 |
| return loss, dB | 11.78 | 10.49 | 10.53 |

Runs, all three before the pad's T-coils: estimate loads `signoff sim ... --corner ss --at wire_out=1` on 0677327; drawn loads the CI run of 218e7c5;
doubled loads `make wire2` on 0677327 (2026-12-21). The same at ss_rc and the causes: README, The
output stage at its drawn loads. With every load doubled the retimer's capture fails with no added
delay (listed).

## Duty loop (CI run, dcc bench; mismatch seeds 0-4, 11 mV / sqrt(fins))

| figure | tt | ss | ff | ss_rc | kind |
|---|---|---|---|---|---|
| duty error after the loop from 45 %, worst seed, % (row: <= 1.5) | 0.57 | 0.67 | 0.59 | 0.46 | schematic |
| duty error before correction, worst seed, % | 6.55 | 7.05 | 6.26 | 6.05 | schematic |
| comparator offset over the seeds, % of duty | -0.41..+0.22 | -0.47..+0.19 | -0.43..+0.18 | -0.34..+0.24 | schematic (.dc) |
| filter time constant, ns | 1.79 | 2.14 | 1.44 | 1.40 | schematic |
| duty per code over the seeds, % | 0.161-0.195 | 0.183-0.205 | 0.198-0.243 | 0.163-0.235 | schematic (DC per code) |
| step between adjacent codes over the seeds, LSB | 0.54-1.56 | 0.64-1.45 | 0.50-1.61 | 0.61-1.44 | schematic (DC per code) |
| DAC range common to every seed, % | 34.0-53.2 | 31.8-53.3 | 31.9-55.8 | 34.3-54.0 | schematic (DC per code) |
| RTL loop from 45 % / 55 %: end code, duty % | 39, 50.06 / -44, 49.86 | 38, 49.92 / -44, 49.77 | 31, 49.99 / -36, 49.81 | 31, 49.97 / -36, 49.79 | RTL on schematic decisions |

## Supply current by block (tt, CI run's lane)

| block | mA | budget, mA |
|---|---|---|
| 12.5 GHz clock: dcc, its DAC, buffers, select and retimer buffers, divider buffers, comparator | 10.67 | 9.0 |
| dividers and cml2cmos | 0.61 | 3.5 with the tree |
| 16:2 serializer | 0.14 | (in the line above) |
| retimer, nine latches | 2.30 | 3.0 |
| predrivers and output stage, from vdd | 15.61 | 18.5 |
| bias | 0.66 | 0.5 |
| far-end termination supply | 4.56 | — |
| total: 24.24 mW, **0.970 pJ/bit** (row: <= 1.4; stretch 1.0) | | |

The clock and bias lines are over their budget lines (the retimer's own buffer, the select buffer's
driver stage; the bias cell's three replica loops); the total stays under the stretch figure, 3 % below
it. On-die decoupling: 150 pF with 1 ohm in series, 15000 um2 at 10 fF/um2 (printed by the lane),
sized by the droop sweep `bench/unit/decap.py` (by hand, 2026-12-20): loop resonance 525-562 MHz, peak
|Z| 3.2-4.6 ohm.

## Logic (CI run, flow bench)

tx_logic routed by the kit's stock OpenROAD flow on asap7, timed one corner at a time with the flow's
extracted parasitics and a 5 % derate: setup slack 39.76 ps (slow corner, d[15:0] into the 16:8 stage's
window), hold slack 11.08 ps (fast corner), 0 DRC markers and 0 antenna nets; d leaves 97.4 to
225.2 ps after ck1g56 rising against the window's -100 to +275 ps. 4591 cells, 554.4 um2 of cells in
a 1111.9 um2 core. Clock-tree input 1.6 fF on ck1g56 and 6.5 fF
on ckword (the lane carries these loads). Logic tests: 36 cocotb cases, 0 failures (rtl bench).

## Receiver (lane with the receiver as its far end)

| figure | tt | kind | bench |
|---|---|---|---|
| trained CTLE code, data PI code, edge PI code, offset | 2, 15, 31, 0 | logic on the model | lane |
| PRBS7 errors / bits checked at the deserializer (rows: 0 / >= 127) | 0 / 160 | schematic | lane |
| eye at the sampler inputs, mV / UI (rows: >= 60 / >= 0.6) | 173.39 / 0.835 | schematic | lane |
| data sampling instant to the eye's nearer edge, UI (row: >= 0.2) | 0.281 | schematic | lane |
| model's eye at the samplers, mV (row: within 20 %) | 182.92 (5.50 %) | model | lane |
| CDR lock failures of 48, slips in 2 x 100000 bits (rows: 0, 0) | 0, 0 | model | lane |
| receiver energy, pJ/bit, termination excluded (row: <= 0.8; stretch 0.5) | 0.320 | schematic | lane |
| CTLE peaking at the top code, dB (row: >= 6) | 9.41 | schematic (.ac) | ctle |
| receiver pad return loss, dB (row: >= 10) | 16.03 | schematic (.ac) | ctle |
| PI reversals / DNL / INL, codes, worst of 3 seeds (rows: 0 / 0.5 / 2) | 0 / 0.19 / 0.24 | schematic | rxpi |
| sampler offset, worst of 5 seeds, mV (row: <= 8) | 3.38 | schematic | samp |

By hand on the tree of 49b5bce (2026-12-21): the lane with its run ending 4 ns after the data (the
committed bench ends 2 ns after), the block benches as committed. The figures at every corner are in
the README (The receiver slice) and CI's.

## Interfaces
- d0..d15: CMOS from the logic's fold, launched on ck1g56 rising; accepted ck1g56-to-d delay
  -100..+275 ps at tt (serializer block bench; the lane error-free at both ends, by hand); the flow
  holds d within -90..+265 ps at its slow and fast corners; the lane's benches launch at 120 ps.
- ckin_p/ckin_n: 12.5 GHz, 400 mVppd at the pins, 50 ohm per side to a floating centre tap, common mode
  from the source (0.5 V in the benches), duty 45-55 %.
- main0..5, pre0..3, post0..4: binary tail DAC codes, 0.16 / 0.12 / 0.12 mA a unit, from the logic's
  tap search (24 presets of 10.40 to 10.56 mA in all; `bench/stimuli.py`, `rtl/tap_presets.svh`).
- dcc0..6: two's complement, higher code = higher duty of ck12p; 0.16-0.24 % of the period a code.
- dcc_up: CMOS, 1 when the duty of ck12p at the select buffer is above 50 %.
- iref 100 uA; por and dp_rst active high. The logic's registers and error codes: `rtl/README.md`.

## Plots (small PNGs from committed scripts)
- `doc/eye_tt.png`, `doc/eye_ss.png`, `doc/eye_ff.png`: the far-end eyes; `doc/training_tt.png`:
  the duty loop's code from power-up and every preset's score at tt; `doc/bathtub_ss.png`: the
  model's bathtub at ss; `doc/margins.png`: the capture sweep and slot margins at tt. All from the
  commands of `make docs`, by hand on aa1d508 (2026-12-21), before the pad's T-coils: the eyes
  have opened since (the tables above) and these plots were not made again.
- `doc/channel_loss.png`: the channel's insertion loss (`make channel`); `doc/deemphasis.png`:
  de-emphasis per code (`python3 bench/driver.py --corner tt --plot doc/deemphasis.png` on the output
  stage of df1e22f, 2026-12-20).
