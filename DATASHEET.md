# sprtx datasheet

25 Gb/s NRZ current-mode transmitter slice, ASAP7 predictive FinFET, 0.7 V ±5 %, 0 to 105 °C.
Pre-layout. Each figure says how it was made: **schematic** (ngspice on the transistor netlists) or
**model** (a linear estimate from simulated pulse responses), and names its run. The peak-distortion
model of the specification is not built yet (`signoff/pending`), so no figure here is the model's
worst case at 1e-12.

## Link budget (14 dB channel, tt unless named)

| item | figure | kind | run |
|---|---|---|---|
| channel insertion loss at 12.5 GHz, both packages | 14.20 dB (17.20 dB for the stretch channel) | schematic (.ac of the channel subcircuit) | `bench/lane.py` channel step; `bench/channel/channel.py` |
| pad and ESD, each end | 150 fF a side (near end x cfac) | netlist value | cells/tx_term.sp, lane bench |
| tap preset | main 43, pre 5, post 25 (6.88 / 0.60 / 3.00 mA by code) | fixed, chosen by the sweep below | `bench/preset_sweep.py ch14` |
| 1 mA pulse cursors at the far end, ideal driver | -1: 0.85, 0: 9.78, +1: 4.41, +2: 1.98, +3: 1.16 mV | schematic (ideal driver, pads, channel) | `bench/preset_sweep.py ch14`, 2026-12-19 |
| worst-case eye of the preset, linear | 52.7 mV | model (peak distortion of those cursors) | `bench/preset_sweep.py ch14`, 2026-12-19 |
| main-tap current delivered at main 45 | 85 % of code at tt, 71 % at ss | schematic (DC) | `bench/driver.py` by hand, 2026-12-19 |
| far-end eye, PRBS7 (tt / ss / ff) | 78.6 / 56.0 / 77.9 mV high, 0.855 / 0.784 / 0.828 UI wide | schematic (whole lane) | `bench/lane.py --corner tt|ss|ff`, 2026-12-19/20, 160 bits each |
| jitter and noise budget (0.3 ps rms random, 1 mV rms, duty, supply-induced) | not computed | model (pending) | — |

Bits simulated: 160 PRBS7 bits a corner through the whole transistor lane (159 checked at ff, 160
at tt and ss, after lock), 0 errors at tt, ss and ff. At ss with every wire load doubled: 5 errors in
160 and a closed eye (-31 mV): that stretch row is unmet.

## Transmitter figures

| figure | tt | ss | ff | kind | run |
|---|---|---|---|---|---|
| PRBS7 errors / bits checked | 0 / 160 | 0 / 160 | 0 / 159 | schematic | lane bench by hand, 2026-12-19/20 |
| far-end eye height (mV) | 78.64 | 55.95 | 77.94 | schematic | same |
| far-end eye width (UI) | 0.855 | 0.784 | 0.828 | schematic | same |
| die supply droop, pk-pk (mV) | 0.67 | 0.49 | 0.75 | schematic | same |
| energy per bit, every supply incl. far-end termination (pJ) | 0.789 | 0.636 | 0.926 | schematic | same |
| post-cursor de-emphasis, largest (dB) | 9.40 | 8.84 | 9.58 | schematic (DC levels) | `signoff sim signoff/sprtx.toml driver`, 2026-12-19 |
| pre-cursor de-emphasis, largest (dB) | 4.26 | 4.07 | 4.32 | schematic (DC levels) | same |
| largest de-emphasis step (dB) / reversals | 0.313 / 0 | 0.325 / 0 | 0.336 / 0 | schematic (DC levels) | same |
| differential return loss, worst 0.1-6.25 GHz (dB) | 12.58 | 11.73 | 12.55 | schematic (.ac) | same |
| pad capacitance a side (fF) | 252 | 265 | 245 | schematic (.ac) | same |
| lowest tail-node voltage over the sweeps (V) | 0.195 | 0.152 | 0.252 | schematic (DC) | same |
| retimer capture margin (ps), early / late | 14.44 / 59.45 | 30.00 / 41.67 | **6.11** / 69.44 | schematic | `bench/timing.py` by hand, 2026-12-19/20 |
| slot margin at the slices (ps), early / late | **8.29** / 15.95 | **2.45** / 17.67 | 11.90 / 14.24 | schematic (waveforms) | same |
| duty after dcc from 45 % in, no mismatch (code) | 49.96 % (34) | 49.81 % (29) | 49.94 % (34) | schematic | `bench/unit/clk_front.py`, block bench |

At ss with wire = 2: de-emphasis as at ss, return loss 10.48 dB, pad 313 fF a side (driver bench). With
wire = wire_out = 2 the return loss is 8.61 dB (405 fF a side), short of 10 dB: open until the output
stage is drawn (design review R7).

## Supply current by block (tt, lane bench, 2026-12-19/20; budget from the architecture)

| block | mA | budget mA |
|---|---|---|
| 12.5 GHz clock: dcc, its DAC, buffers, select buffer, divider buffers | 9.55 | 9.0 |
| dividers and cml2cmos | 0.59 | 3.5 with the tree |
| 16:2 serializer | 0.14 | (in the line above) |
| retimer, nine latches | 2.29 | 3.0 |
| predrivers and output stage, from vdd (tail current returns through the pull-ups) | 10.65 | 18.5 |
| bias | 0.27 | 0.5 |
| far-end termination supply | 4.58 | — |
| total power | 19.72 mW | 24.2 mW |

## Interfaces
- d0..d15: CMOS, launched on ck1g56 rising; accepted ck1g56-to-d delay -100..+275 ps at tt (serializer
  block bench); the lane launches at about 90-120 ps.
- ckin_p/ckin_n: 12.5 GHz, 400 mVppd at the pins, 50 ohm per side to a floating centre tap, common mode
  from the source (0.5 V in the benches), duty 45-55 %.
- main0..5, pre0..3, post0..4: binary tail DAC codes, 0.16 / 0.12 / 0.12 mA a unit.
- dcc0..6: two's complement, higher code = higher duty of ck12p; 0.19-0.23 % of the period a code.
- iref 100 uA; por and dp_rst active high.
