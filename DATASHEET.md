# sprtx datasheet

25 Gb/s NRZ current-mode transmitter slice, ASAP7 predictive FinFET, 0.7 V ±5 %, 0 to 105 °C.
Pre-layout; the output stage and its last predrivers carry twice their wire estimate at every corner
(`wire_out = 2`, the one layout step on ASAP7). Each figure says how it was made: **schematic**
(ngspice on the transistor netlists) or **model** (the peak-distortion model, `model/pdm.py`, built
from transistor runs at that corner), and names its run. "CI run" is one run of `.ci/run` on a clean
clone, 2026-12-20 (`signoff run signoff/sprtx.toml`).

Bits simulated: 160 PRBS7 bits a corner through the whole transistor lane at its trained codes (160
checked after lock at tt and ss, 159 at ff), 0 errors at every corner; 160 bits at ss with every wire
load doubled (5 errors). The model's eye at 1e-12 is an estimate from peak distortion and the jitter
and noise budget, not a count of bits. The logic's PRBS31 generator and checker ran 100000 bits in a
bit-level loopback (rtl bench).

## Link budget (14 dB channel; CI run)

| item | tt | ss | ff | kind | run |
|---|---|---|---|---|---|
| trained taps main / pre / post (codes) | 40 / 3 / 31 | 38 / 5 / 31 | 40 / 3 / 31 | logic on the model | lane (tap search in the RTL) |
| tail current delivered main / pre / post at the model's preset, mA | 5.81 / 0.52 / 2.48 | 4.91 / 0.45 / 2.07 | 6.46 / 0.57 / 2.77 | schematic (DC) | model |
| ck12 select clock swing, single-ended, V | 0.377 | 0.323 | 0.374 | schematic | model |
| channel insertion loss at 12.5 GHz, both packages | 14.20 dB | 14.20 dB | 14.20 dB | schematic (.ac) | lane |
| pad and ESD, each end | 150 fF a side (near end x cfac) | | | netlist | cells/tx_term.sp |
| worst-case eye height (peak distortion, best phase), mV | 63.53 | 48.65 | 64.38 | model | model |
| noise, 1 mV rms at Q = 7.03 (both sides), mV | 14.07 | 14.07 | 14.07 | model | model |
| eye height at 1e-12, mV | 49.46 | 34.58 | 50.31 | model | model |
| worst-case eye width (no jitter), UI | 0.698 | 0.682 | 0.700 | model | model |
| inter-symbol interference, ps | 12.10 | 12.72 | 12.02 | model | model |
| noise-driven width loss, ps | 4.94 | 6.37 | 4.70 | model | model |
| random jitter, 0.3 ps rms, pk-pk at 1e-12, ps | 4.22 | 4.22 | 4.22 | model | model |
| duty residual (2 x duty error x 80 ps), ps | 0.27 | 0.31 | 0.15 | model | model |
| supply-induced (droop x select-path delay per mV), ps | 0.003 | 0.005 | 0.0003 | model | model |
| select-path delay per mV of supply, ps/mV | 0.0024 | 0.0061 | 0.0002 | schematic | model |
| **eye width at 1e-12**, UI (row: >= 0.25) | **0.462** | **0.409** | **0.473** | model | model |
| far-end eye of the lane's PRBS7, model / transistors, mV | 68.96 / 72.86 | 53.41 / 55.37 | 69.49 / 69.42 | model / schematic | lane |
| model against transistors (row: within 20 %) | 5.35 % | 3.55 % | 0.11 % | | lane |

The model's droop term carries only the blocks of the model bench's own runs (clock front, output
stage, bias: 1.10 / 0.84 / 1.24 mV); the transistor lane measures 2.11 / 1.51 / 2.30 mV (listed in
`signoff/pending`). Bathtub at ss: `docs/bathtub_ss.png` (`python3 bench/model.py --corner ss --plot
docs/bathtub_ss.png`, 2026-12-20).

## Transmitter figures (CI run)

| figure | tt | ss | ff | kind | bench |
|---|---|---|---|---|---|
| PRBS7 errors / bits checked | 0 / 160 | 0 / 160 | 0 / 159 | schematic | lane |
| far-end eye height (mV) | 72.86 | 55.37 | 69.42 | schematic | lane |
| far-end eye width (UI) | 0.850 | 0.828 | 0.833 | schematic | lane |
| die supply droop, pk-pk (mV) | 2.11 | 1.51 | 2.30 | schematic | lane |
| energy per bit, every supply incl. far-end termination (pJ) | 0.788 | 0.633 | 0.925 | schematic | lane |
| ck12 duty at the select buffer (%) | 50.10 | 50.14 | 50.12 | schematic | lane |
| post-cursor de-emphasis, largest (dB) | 9.40 | 8.84 | 9.58 | schematic (DC levels) | driver |
| pre-cursor de-emphasis, largest (dB) | 4.26 | 4.07 | 4.32 | schematic (DC levels) | driver |
| largest de-emphasis step (dB) / reversals | 0.313 / 0 | 0.325 / 0 | 0.336 / 0 | schematic (DC levels) | driver |
| differential return loss, worst 0.1-6.25 GHz (dB) | 11.18 | 10.48 | 11.25 | schematic (.ac) | driver |
| pad capacitance a side (fF) | 302 | 313 | 296 | schematic (.ac) | driver |
| lowest tail-node voltage over the sweeps (V) | 0.195 | 0.152 | 0.252 | schematic (DC) | driver |
| retimer capture margin (ps), early / late | 13.89 / 60.00 | 28.33 / 43.89 | **5.56** / 70.00 | schematic | timing |
| slot margin at the slices (ps), early / late | **4.30** / 17.10 | **-1.56** / 18.75 | **8.21** / 15.16 | schematic (waveforms) | timing |

The driver bench drives an ideal 0.45 V select clock (lane review L4, open).

## Duty loop (CI run, dcc bench; five mismatch seeds 0-4, sigma 11 mV / sqrt(fins))

| figure | tt | ss | ff | kind |
|---|---|---|---|---|
| duty error after the loop from 45 % in, worst seed (%) | 0.44 | 0.66 | 0.56 | schematic |
| duty error before correction, worst seed (%) | 7.31 | 8.22 | 6.90 | schematic |
| comparator offset over seeds (% of duty) | -0.38..+0.21 | -0.49..+0.17 | -0.47..+0.07 | schematic (.dc) |
| filter time constant (ns) | 1.79 | 2.14 | 1.43 | schematic |
| RTL loop from 45 % / 55 %: end code, duty (%) | 38, 50.04 / -46, 49.77 | 33, 49.84 / -43, 49.67 | 32, 50.00 / -39, 49.70 | RTL + schematic |
| duty per code (%), steps between adjacent codes (LSB) | 0.16-0.20, 0.54-1.57 | 0.20-0.22, 0.64-1.45 | 0.19-0.24, 0.50-1.62 | schematic (DC per code) |

Ranges per seed, every seed's code and duty: the dcc bench's log. With every wire load doubled (ss):
duty error 0.59 %, but 0.34-0.40 % a code, above the 0.25 % of the duty budget (listed).

## Supply current by block (tt, CI run's lane; budget from the architecture)

| block | mA | budget mA |
|---|---|---|
| 12.5 GHz clock: dcc, its DAC, buffers, select buffer, divider buffers, comparator | 9.60 | 9.0 |
| dividers and cml2cmos | 0.59 | 3.5 with the tree |
| 16:2 serializer | 0.14 | (in the line above) |
| retimer, nine latches | 2.28 | 3.0 |
| predrivers and output stage, from vdd (tail current returns through the pull-ups) | 10.62 | 18.5 |
| bias | 0.27 | 0.5 |
| far-end termination supply | 4.54 | — |
| total power | 19.69 mW | 24.2 mW |

On-die decoupling: 150 pF with 1 ohm in series, 15000 um2 at 10 fF/um2 (printed by the lane bench),
sized by the droop sweep `bench/unit/decap.py` (runs by hand, 2026-12-20): loop resonance 525-562 MHz,
peak |Z| 3.2-4.6 ohm.

## Every margin with all wire loads doubled (ss, wire = 2, wire_out = 1; CI run, stretch rows)

| figure | drawn loads (locked ss) | every load doubled |
|---|---|---|
| PRBS7 errors / bits | 0 / 160 | **5 / 160** |
| far-end eye height (mV) / width (UI) | 55.37 / 0.828 | **-11.73 / 0** |
| model eye width at 1e-12 (UI) | 0.409 | 0.379 |
| duty error after the loop (%) | 0.66 | 0.59 |
| post / pre de-emphasis (dB), step | 8.84 / 4.07, 0.325 | 8.84 / 4.07, 0.325 |
| return loss (dB) | 10.48 | 10.48 |
| droop (mV) | 1.51 | 1.58 |
| capture / slot margin (ps) | 28.33 / **-1.56** | **capture fails with no added delay** |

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
  2026-12-20); `docs/eye_tt.png`: the far-end eye of that run.
- `docs/bathtub_ss.png`: the model's bathtub at ss (`python3 bench/model.py --corner ss --plot
  docs/bathtub_ss.png`, 2026-12-20).
- `docs/margins.png`: the capture sweep and slot margins at tt (`python3 bench/timing.py --corner tt
  --plot docs/margins.png`, 2026-12-20).
- `docs/channel_loss.png`: the channel's insertion loss; `docs/deemphasis.png`: de-emphasis per code
  (driver bench, 2026-12-19).
