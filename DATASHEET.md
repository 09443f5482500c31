# sprtx datasheet

25 Gb/s NRZ current-mode transmitter slice, ASAP7 predictive FinFET, 0.7 V ±5 %, 0 to 105 °C.
Pre-layout; the output stage and its last predrivers carry twice their wire estimate at every corner
(`wire_out = 2`, the one layout step on ASAP7). Each figure says how it was made: **schematic**
(ngspice on the transistor netlists) or **model** (the peak-distortion model, `model/pdm.py`, built
from transistor runs at that corner), and names its run. "CI run" is one run of `.ci/run` on a clean
clone of commit 89a84fc, 2026-12-20 (`signoff run signoff/sprtx.toml`; 31.7 minutes wall, 180.8
CPU-minutes).

This datasheet still describes the design of 89a84fc: the constant-swing bias, the cml_div2 on latch
stacks, the three-stage predrivers and the new dcc stage that followed have not been carried into it
yet. The current design's figures at tt, ss, ff and both locked crossings are the README's results
table (the clean-clone CI run of 2026-12-21).

Bits simulated: 160 PRBS7 bits a corner through the whole transistor lane at its trained codes (160
checked after lock at tt, ss and ff), 0 errors at every corner; 160 bits at ss with every wire load
doubled (24 errors); 160 bits at tt over the 17 dB stretch channel (0 errors). The model's eye at 1e-12
is an estimate from peak distortion and the jitter and noise budget, not a count of bits. The logic's
PRBS31 generator and checker ran 100000 bits in a bit-level loopback (rtl bench).

## Link budget (14 dB channel; CI run)

| item | tt | ss | ff | kind | run |
|---|---|---|---|---|---|
| trained taps main / pre / post (codes) | 40 / 3 / 31 | 39 / 7 / 28 | 41 / 5 / 28 | logic on the model | lane (tap search in the RTL) |
| tail current delivered main / pre / post at the model's preset, mA | 5.81 / 0.52 / 2.49 | 4.91 / 0.45 / 2.07 | 6.46 / 0.57 / 2.78 | schematic (DC) | model |
| ck12 select clock swing, single-ended, V | 0.386 | 0.347 | 0.380 | schematic | model |
| channel insertion loss at 12.5 GHz, both packages | 14.20 dB | 14.20 dB | 14.20 dB | schematic (.ac) | lane |
| pad and ESD, each end | 150 fF a side (near end x cfac) | | | netlist | cells/tx_term.sp |
| worst-case eye height (peak distortion, best phase), mV | 63.69 | 49.99 | 65.40 | model | model |
| noise, 1 mV rms at Q = 7.03 (both sides), mV | 14.07 | 14.07 | 14.07 | model | model |
| eye height at 1e-12, mV | 49.62 | 35.92 | 51.33 | model | model |
| worst-case eye width (no jitter), UI | 0.691 | 0.676 | 0.693 | model | model |
| inter-symbol interference, ps | 12.38 | 12.97 | 12.29 | model | model |
| noise-driven width loss, ps | 4.88 | 6.11 | 4.68 | model | model |
| random jitter, 0.3 ps rms, pk-pk at 1e-12, ps | 4.22 | 4.22 | 4.22 | model | model |
| duty residual (2 x duty error x 80 ps), ps | 0.17 | 0.45 | 0.21 | model | model |
| supply-induced (droop x select-path delay per mV), ps | 0.004 | 0.006 | 0.002 | model | model |
| select-path delay per mV of supply, ps/mV | 0.0041 | 0.0094 | 0.0015 | schematic | model |
| **eye width at 1e-12**, UI (row: >= 0.25) | **0.459** | **0.406** | **0.465** | model | model |
| far-end eye of the lane's PRBS7, model / transistors, mV | 69.66 / 73.25 | 55.16 / 57.41 | 71.20 / 71.35 | model / schematic | lane |
| model against transistors (row: within 20 %) | 4.90 % | 3.93 % | 0.21 % | | lane |

The model's droop term carries only the blocks of the model bench's own runs (clock front, output
stage, bias: 0.86 / 0.59 / 1.06 mV); the transistor lane measures 1.53 / 1.16 / 2.17 mV (listed in
`signoff/pending`). Bathtub at ss: `docs/bathtub_ss.png` (`python3 bench/model.py --corner ss --plot
docs/bathtub_ss.png`, 2026-12-20, before the output stage's change of df1e22f).

## Transmitter figures (CI run)

| figure | tt | ss | ff | kind | bench |
|---|---|---|---|---|---|
| PRBS7 errors / bits checked | 0 / 160 | 0 / 160 | 0 / 160 | schematic | lane |
| far-end eye height (mV) | 73.25 | 57.41 | 71.35 | schematic | lane |
| far-end eye width (UI) | 0.843 | 0.824 | 0.842 | schematic | lane |
| die supply droop, pk-pk (mV) | 1.53 | 1.16 | 2.17 | schematic | lane |
| energy per bit, every supply incl. far-end termination (pJ) | 0.896 | 0.721 | 1.054 | schematic | lane |
| ck12 duty at the select buffer (%) | 50.17 | 50.04 | 50.13 | schematic | lane |
| select clock the driver ran with, high / low (V) | 0.660 / 0.320 | 0.618 / 0.310 | 0.704 / 0.365 | schematic (clock front) | driver |
| post-cursor de-emphasis, largest, worst of 3 seeds (dB) | 9.03 | 8.43 | 9.32 | schematic (DC levels) | driver |
| pre-cursor de-emphasis, largest, worst of 3 seeds (dB) | 4.16 | 3.93 | 4.26 | schematic (DC levels) | driver |
| largest de-emphasis step (dB) / reversals, worst of 3 seeds | 0.345 / 0 | 0.346 / 0 | 0.353 / 0 | schematic (DC levels) | driver |
| differential return loss, worst 0.1-6.25 GHz (dB) | 11.19 | 10.47 | 11.34 | schematic (.ac) | driver |
| pad capacitance a side (fF) | 301 | 311 | 293 | schematic (.ac) | driver |
| lowest tail-node voltage over the sweeps (V) | 0.166 | 0.141 | 0.213 | schematic (DC) | driver |
| retimer capture margin (ps), early / late | 36.41 / 37.78 | 54.50 / 17.58 | 24.99 / 49.79 | schematic | timing |
| slot margin at the slices (ps), early / late | 15.21 / 11.93 | 10.82 / 12.68 | 18.28 / 10.57 | schematic (waveforms) | timing |
| stretch: 17 dB channel, errors / bits, eye | 0 / 160, 54.62 mV, 0.817 UI | | | schematic | lane17 |

The driver bench takes its select levels from one transient of the clock front on transistors into
tx_out (45 % input, dcc code 0; lane review L4) and sweeps its DACs over mismatch seeds 0-2.

## Duty loop (CI run, dcc bench; five mismatch seeds 0-4, sigma 11 mV / sqrt(fins))

| figure | tt | ss | ff | kind |
|---|---|---|---|---|
| duty error after the loop from 45 % in, worst seed (%) | 0.63 | 0.57 | 0.50 | schematic |
| duty error before correction, worst seed (%) | 6.93 | 7.60 | 6.57 | schematic |
| comparator offset over seeds (% of duty) | -0.38..+0.20 | -0.46..+0.16 | -0.46..+0.07 | schematic (.dc) |
| filter time constant (ns) | 1.79 | 2.14 | 1.43 | schematic |
| RTL loop from 45 % / 55 %: end code, duty (%) | 38, 49.98 / -46, 49.78 | 34, 49.93 / -43, 49.73 | 32, 49.95 / -39, 49.72 | RTL + schematic |
| duty per code (%), steps between adjacent codes (LSB) | 0.16-0.19, 0.54-1.57 | 0.19-0.21, 0.64-1.45 | 0.18-0.23, 0.50-1.62 | schematic (DC per code) |

Ranges per seed, every seed's code and duty: the dcc bench's log. With every wire load doubled (ss):
duty error 0.70 %, but 0.34-0.40 % a code (2026-12-20, before the output stage's change), above the 0.25 % of the duty budget (listed).

## Supply current by block (tt, CI run's lane; budget from the architecture)

| block | mA | budget mA |
|---|---|---|
| 12.5 GHz clock: dcc, its DAC, buffers, select buffer, retimer buffer, divider buffers, comparator | 11.00 | 9.0 |
| dividers and cml2cmos | 0.60 | 3.5 with the tree |
| 16:2 serializer | 0.14 | (in the line above) |
| retimer, nine latches | 2.29 | 3.0 |
| predrivers and output stage, from vdd (tail current returns through the pull-ups) | 13.04 | 18.5 |
| bias | 0.27 | 0.5 |
| far-end termination supply | 4.55 | — |
| total power, pJ/bit | 0.896 pJ/bit (22.4 mW) | 0.97 pJ/bit (24.2 mW) |

The clock row is over its line of the budget since the retimer took its own buffer and the select
buffer a driver stage (slot margin, the output stage at its drawn loads); the total stays under it.

On-die decoupling: 150 pF with 1 ohm in series, 15000 um2 at 10 fF/um2 (printed by the lane bench),
sized by the droop sweep `bench/unit/decap.py` (runs by hand, 2026-12-20): loop resonance 525-562 MHz,
peak |Z| 3.2-4.6 ohm.

## Every margin with all wire loads doubled (ss, wire = 2, wire_out = 1; CI run, stretch rows)

| figure | drawn loads (locked ss) | every load doubled |
|---|---|---|
| PRBS7 errors / bits | 0 / 160 | **24 / 160** |
| far-end eye height (mV) / width (UI) | 57.41 / 0.824 | **-76.05 / 0** |
| model eye width at 1e-12 (UI) | 0.406 | 0.3985 |
| duty error after the loop (%) | 0.57 | 0.70 |
| select clock swing at the driver (mV) | 307.9 | 269.4 |
| post / pre de-emphasis (dB), step | 8.43 / 3.93, 0.346 | 8.36 / 3.91, 0.353 |
| return loss (dB) | 10.47 | 10.49 |
| droop (mV) | 1.16 | 1.10 |
| capture / slot margin (ps) | 17.58 / 10.82 | **-14.23 / 4.96** |

## Interfaces
- d0..d15: CMOS from the logic's fold, launched on ck1g56 rising; accepted ck1g56-to-d delay
  -100..+275 ps at tt (serializer block bench); the lane launches at 120 ps.
- ckin_p/ckin_n: 12.5 GHz, 400 mVppd at the pins, 50 ohm per side to a floating centre tap, common mode
  from the source (0.5 V in the benches), duty 45-55 %.
- main0..5, pre0..3, post0..4: binary tail DAC codes, 0.16 / 0.12 / 0.12 mA a unit, from the logic's
  tap search (24 presets of 10.40 to 10.56 mA in all; `bench/stimuli.py`, `rtl/tap_presets.svh`).
- dcc0..6: two's complement, higher code = higher duty of ck12p; 0.16-0.24 % of the period a code
  (tt, ss, ff; five mismatch seeds).
- dcc_up: CMOS, 1 when the duty of ck12p at the select buffer is above 50 %.
- iref 100 uA; por and dp_rst active high. The logic's registers and error codes: `rtl/README.md`.

## Plots (small PNGs from committed scripts)
- `docs/training_tt.png`: the duty loop's code from power-up and every preset's score at tt
  (`python3 bench/lane.py --corner tt --plot docs/eye_tt.png --plot-training docs/training_tt.png`,
  2026-12-20, before the output stage's change of df1e22f: same trained taps at tt, duty code 41 where
  the CI run trained 42); `docs/eye_tt.png`: the far-end eye of that run.
- `docs/bathtub_ss.png`: the model's bathtub at ss (`python3 bench/model.py --corner ss --plot
  docs/bathtub_ss.png`, 2026-12-20).
- `docs/margins.png`: the capture sweep and slot margins at tt (`python3 bench/timing.py --corner tt
  --plot docs/margins.png` on 1da7b57, 2026-12-20; the same margins at tt as the CI run of 89a84fc).
- `docs/channel_loss.png`: the channel's insertion loss; `docs/deemphasis.png`: de-emphasis per code
  (`python3 bench/driver.py --corner tt --plot docs/deemphasis.png` on df1e22f's output stage,
  2026-12-20).
