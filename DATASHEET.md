# sprtx datasheet

25 Gb/s NRZ current-mode transmitter slice and its matching receiver slice, ASAP7 predictive FinFET,
0.7 V ±5 %, 0 to 105 °C, pre-layout. The output stage and its last predrivers carry twice their wire
estimate at every corner (`wire_out = 2`).

Each figure is marked **schematic** (ngspice on the transistor netlists), **model** (the
peak-distortion model, built from transistor runs at that corner) or **flow** (the logic routed by the
kit's stock OpenROAD flow and timed on the kit's Liberty). "CI run" is the run of `.ci/run` on a clean clone of 6964d00 with an empty HOME and the shared files beside it
(2026-12-23, `signoff run signoff/sprtx.toml`, SIGNOFF PASS). Figures from other
runs name their run under their table.

Corners: tt (0.70 V, 25 °C), ss (0.665 V, 105 °C, R +15 %, C +10 %), ff (0.735 V, 0 °C, R −15 %,
C −10 %), the slow crossing ss_rc (ss devices, supply and temperature with R −15 %, C −10 %) and the
fast crossing ff_rc (ff devices and supply at 105 °C with R +15 %, C +10 %).

Bits simulated: 160 PRBS7 bits a corner through the whole transistor lane, transmitter, channel and
receiver, at the codes both logics trained, every sent bit counted at the receiver's pads and at its
deserializer (latency from the whole record's correlation), 0 errors at tt, ss, ff and ss_rc; 160 bits at tt over the 17 dB stretch channel (ideal
far end), 0 errors. The CDR ran on the model over 2 x 100000 bits a corner at ±200 ppm. The logic's
PRBS31 checker ran 100000 bits through a bit-level loopback. A run of 160 bits proves no error rate:
the eye at 1e-12 is the model's estimate from peak distortion with 0.3 ps rms random jitter, 1 mV rms
noise, the duty residual and the supply-induced term.

## Link budget (14 dB channel, CI run)

| item | tt | ss | ff | ss_rc | kind | bench |
|---|---|---|---|---|---|---|
| trained taps main / pre / post, duty code | 42 / 3 / 28, 38 | 40 / 3 / 31, 40 | 42 / 0 / 31, 37 | 40 / 3 / 31, 34 | logic on the model | lane |
| tail current at the trained preset main / pre / post, mA | 5.81 / 0.52 / 2.48 | 4.91 / 0.45 / 2.07 | 6.46 / 0.57 / 2.77 | 4.92 / 0.45 / 2.08 | schematic (DC) | model |
| select clock ck12 swing, single-ended, V | 0.384 | 0.340 | 0.415 | 0.353 | schematic | model |
| channel loss at 12.5 GHz, both packages, dB | 14.20 | 14.20 | 14.20 | 14.20 | schematic (.ac) | lane |
| worst-case eye height, peak distortion, mV | 68.23 | 53.67 | 73.42 | 51.98 | model | model |
| noise, 1 mV rms at Q = 7.03, both sides, mV | 14.07 | 14.07 | 14.07 | 14.07 | model | model |
| eye height at 1e-12, mV | 54.16 | 39.60 | 59.35 | 37.91 | model | model |
| worst-case eye width, no jitter, UI | 0.712 | 0.700 | 0.730 | 0.713 | model | model |
| inter-symbol interference, ps | 11.51 | 12.01 | 10.80 | 11.50 | model | model |
| width lost to noise, ps | 4.45 | 5.60 | 4.07 | 5.98 | model | model |
| random jitter, 0.3 ps rms, pk-pk at 1e-12, ps | 4.22 | 4.22 | 4.22 | 4.22 | model | model |
| duty residual, ps (duty error, %) | 0.310 (0.194) | 0.252 (0.158) | 0.251 (0.157) | 0.215 (0.134) | model | model |
| supply-induced, ps (model droop mV x select-path ps/mV) | 0.0045 (1.41 x 0.0032) | 0.0039 (0.72 x 0.0053) | 0.0022 (1.71 x 0.0013) | 0.0029 (0.71 x 0.0041) | model | model |
| **eye width at 1e-12, UI** (row: >= 0.25) | **0.4876** | **0.4479** | **0.5164** | **0.4520** | model | model |
| far-end eye of the lane's PRBS7, model / transistors, mV | 78.13 / 81.23 | 64.57 / 66.86 | 83.85 / 80.58 | 56.46 / 52.53 | model / schematic | lane |
| model against transistors (row: within 20 %) | 3.81 % | 3.43 % | 4.05 % | 7.48 % | | lane |

The model's droop term carries the clock front, output stage and bias only, the blocks of its own
runs; the transistor lane measures the whole die (below). Bathtub at ss: `doc/bathtub_ss.png`.

## Transmitter (CI run)

| figure | tt | ss | ff | crossing | kind | bench |
|---|---|---|---|---|---|---|
| PRBS7 errors / bits checked at the receiver's pads | 0 / 160 | 0 / 160 | 0 / 160 | 0 / 160 (ss_rc) | schematic | lane |
| far-end eye height, mV (row: >= 40) | 81.23 | 66.86 | 80.58 | 52.53 (ss_rc) | schematic | lane |
| far-end eye width, UI (row: >= 0.5) | 0.859 | 0.847 | 0.845 | 0.843 (ss_rc) | schematic | lane |
| die supply droop, pk-pk, mV (row: <= 35) | 2.52 | 3.02 | 3.41 | 5.67 (ss_rc) | schematic | lane |
| power, mW / energy per bit, pJ, every supply with the far-end termination (row: <= 1.4 at tt) | 24.23 / 0.969 | 19.16 / 0.767 | 30.52 / 1.221 | 23.82 / 0.953 (ss_rc) | schematic | lane |
| ck12 duty at the select buffer, % | 50.15 | 50.18 | 50.27 | 50.22 (ss_rc) | schematic | lane |
| select clock the driver ran with, high / low, V | 0.660 / 0.320 | 0.617 / 0.317 | 0.703 / 0.329 | 0.674 / 0.347 (ff_rc) | schematic (clock front) | driver |
| post-cursor de-emphasis at main 45, worst of 3 seeds, dB (row: >= 6) | 9.009 | 8.349 | 9.383 | 8.744 (ff_rc) | schematic (DC levels) | emphasis |
| pre-cursor de-emphasis at main 45, worst of 3 seeds, dB (row: >= 3) | 4.150 | 3.903 | 4.277 | 4.062 (ff_rc) | schematic (DC levels) | emphasis |
| largest step, dB / reversals, worst of 3 seeds (rows: <= 0.75 / 0) | 0.3445 / 0 | 0.3456 / 0 | 0.3571 / 0 | 0.3378 / 0 (ff_rc) | schematic (DC levels) | emphasis |
| lowest tail-node voltage over the sweeps, V | 0.165 | 0.140 | 0.209 | 0.190 (ff_rc) | schematic (DC) | emphasis |
| differential return loss at main 45, pre and post off, worst 0.1-6.25 GHz, dB (row: >= 10) | 19.99 | 15.83 | 21.83 | 14.65 (ff_rc) | schematic (.ac) | driver |
| capacitance the pad shows at 6.25 GHz, fF a side | 102.9 | 154.5 | 32.0 | 192.6 (ff_rc) | schematic (.ac) | driver |
| retimer capture margin, early / late, ps (row: >= 10) | 40.65 / 32.55 | 59.76 / 11.80 | 29.02 / 45.76 | 51.90 / 20.73 (ss_rc) | schematic | timing |
| slot margin at the slices, early / late, ps (row: >= 10) | 15.13 / 13.73 | 10.94 / 15.06 | 18.04 / 12.25 | 16.04 / 11.30 (ss_rc) | schematic (waveforms) | timing |
| stretch: 17 dB channel, ideal far end: errors / bits, eye, taps | 0 / 160, 53.22 mV, 0.813 UI, 38 / 5 / 31 | | | | schematic | lane17 |

Each pad is a bridged T-coil, 0.50 nH end to end with k = 0.5 and Q = 8 at 6.25 GHz; the two take
4645 um2 (3 turns of 3 um at 1.5 um space, modified Wheeler formula). The driver and emphasis benches
take their select levels from a transient of the clock front on transistors into tx_out, and the
driver holds the select clock at one slot's levels. With the pre and post taps on, their drains add
capacitance at the pad and the return loss is lower than the row's figures. The emphasis
bench sweeps the DACs over mismatch seeds 0-2 on DC operating points of tx_out, with the predrivers'
outputs held at each seed's levels.

## Receiver (CI run)

| figure | tt | ss | ff | crossing | kind | bench |
|---|---|---|---|---|---|---|
| trained CTLE code, data PI code, edge PI code, offset | 2, 15, 31, 0 | 2, 9, 25, 0 | 2, 49, 2, 1 | 1, 8, 23, -1 (ss_rc) | logic on the model | lane |
| PRBS7 errors / bits checked at the deserializer (rows: 0 / >= 127) | 0 / 160 | 0 / 160 | 0 / 160 | 0 / 160 (ss_rc) | schematic | lane |
| eye at the sampler inputs, mV / UI (rows: >= 60 / >= 0.6) | 174.48 / 0.838 | 114.49 / 0.808 | 185.26 / 0.835 | 76.99 / 0.840 (ss_rc) | schematic | lane |
| data sampling instant to the eye's nearer edge, each sampler at its own clock pin, UI (row: >= 0.2) | 0.290 | 0.229 | 0.321 | 0.358 (ss_rc) | schematic | lane |
| the same on the model, UI | 0.356 | 0.344 | 0.363 | 0.320 (ss_rc) | model | lane |
| model's eye at the samplers, mV (row: within 20 %) | 182.83 (4.79 %) | 122.68 (7.15 %) | 212.82 (14.88 %) | 90.85 (18.00 %) (ss_rc) | model | lane |
| CDR lock failures of 48, slips in 2 x 100000 bits (rows: 0, 0) | 0, 0 | 0, 0 | 0, 0 | 0, 0 (ss_rc) | model | lane |
| power, mW / energy per bit, pJ, termination excluded (row: <= 0.8 at tt; stretch 0.5) | 7.99 / 0.320 | 6.45 / 0.258 | 10.21 / 0.408 | 8.14 / 0.326 (ss_rc) | schematic | lane |
| CTLE peaking at the top code, 12.5 GHz over DC, dB (row: >= 6) | 9.41 | 8.50 | 9.12 | 9.77 (ff_rc) | schematic (.ac) | ctle |
| CTLE compression at 0.3 Vppd, top code, % | 8.01 | 7.67 | 9.29 | 12.5 (ff_rc) | schematic | ctle |
| receiver pad return loss, dB (row: >= 10) | 16.03 | 14.12 | 16.25 | 14.05 (ff_rc) | schematic (.ac) | ctle |
| capacitance the receiver's pad shows, fF a side | 162.6 | 177.4 | 147.8 | 178.7 (ff_rc) | schematic (.ac) | ctle |
| PI reversals / DNL / INL, codes, worst of 3 seeds (rows: 0 / 0.5 / 2) | 0 / 0.19 / 0.24 | 0 / 0.17 / 0.22 | 0 / 0.28 / 0.30 | | schematic | rxpi |
| sampler offset, worst of 5 seeds, mV (row: <= 8) | 3.38 | 3.48 | 3.48 | | schematic | samp |
| sampler resolution time with 5 mV in, ps (architecture: 25) | 22.84 | **30.52** | 18.29 | | schematic | samp |

The receiver is the lane bench's far end, on its own die with its own package (0.3 nH and 0.1 ohm a
rail), decap and 100 uA reference. The bench's I and Q arrive at 12.5 GHz through 50 ohm a side,
400 mVppd at the pins, Q 90 degrees after I. The CTLE and PI codes are static in the transistor run,
at the values the receiver's logic trained on the model.

## Duty loop (CI run, dcc bench, mismatch seeds 0-4 at 11 mV / sqrt(fins))

| figure | tt | ss | ff | ss_rc | kind |
|---|---|---|---|---|---|
| duty error after the loop from 45 %, worst seed, % (row: <= 1.5) | 0.60 | 0.65 | 0.68 | 0.58 | schematic |
| duty error at the end codes of a 25 C calibration, at 0 / 105 C, worst of seeds 0-9, % (own row at ss: <= 1.5) | 0.72 / 0.92 (by hand) | 0.64 / 0.83 | 0.50 / 0.67 (by hand) | | schematic (dcc --held) |
| duty error before correction, worst seed, % | 6.56 | 7.08 | 6.27 | 6.15 | schematic |
| comparator offset over the seeds, % of duty | -0.41..+0.22 | -0.47..+0.19 | -0.43..+0.18 | -0.34..+0.24 | schematic (.dc) |
| filter time constant, ns | 1.79 | 2.14 | 1.44 | 1.40 | schematic |
| duty per code over the seeds, % | 0.174-0.192 | 0.180-0.196 | 0.173-0.194 | 0.167-0.233 | schematic (DC per code) |
| step between adjacent codes over the seeds, LSB | 0.57-1.57 | 0.71-1.50 | 0.51-1.62 | 0.70-1.49 | schematic (DC per code) |
| DAC range common to every seed, % | 33.0-54.5 | 32.3-53.7 | 33.4-54.9 | 34.3-55.3 | schematic (DC per code) |
| RTL loop from 45 % / 55 %: end code, duty % | 36, 50.02 / -41, 49.88 | 36, 49.98 / -43, 49.63 | 34, 49.95 / -40, 49.75 | 28, 49.95 / -34, 49.69 | RTL on schematic decisions |

The held row is the loop's code from a power-up calibration at another temperature: each seed
calibrates at 25 C on the corner's process, supply and passives, and its end codes are measured at
0 and 105 C on the same sample (`python3 bench/dcc.py --held`; ss in the CI run, tt and ff by hand
on the same cells, 2026-12-23). The DAC's current follows the dcc's stage-1 transconductance over
temperature, so the duty per code holds from 0 to 105 C at one process.

## Supply current by block (tt, CI run's lane)

| transmitter block | mA | budget, mA | receiver block | mA | budget, mA |
|---|---|---|---|---|---|
| 12.5 GHz clock: dcc, its DAC, buffers, comparator | 10.66 | 9.0 | CTLE | 2.44 | 2.5 |
| dividers and cml2cmos | 0.61 | 3.5 with the tree | I/Q stages, PIs, limiting stages, CMOS drivers | 6.57 | 10.0 |
| 16:2 serializer | 0.14 | (in the line above) | samplers | 0.68 | 0.4 |
| retimer, nine latches | 2.30 | 3.0 | deserializer and dividers | 0.97 | 2.0 |
| predrivers and output stage | 15.70 | 18.5 | bias | 0.66 | 0.5 |
| bias | 0.66 | 0.5 | | | |
| far-end termination | 4.45 | — | | | |
| **0.969 pJ/bit** (24.23 mW) | | | **0.320 pJ/bit** (7.99 mW) | | |

The transmitter's clock and bias lines are over their budget lines (the retimer's own buffer, the
select buffer's driver stage, the bias cell's three replica loops), and its total stays 3 % under the
stretch figure of 1.0 pJ/bit. The transmitter's energy counts the far-end termination; the
receiver's does not. At ff the transmitter's 1.221 pJ/bit is above the stretch figure, which the
specification sets at tt only.

On-die decoupling on each die is 150 pF with 1 ohm in series, 15000 um2 at 10 fF/um2, sized by the
droop sweep `bench/unit/decap.py`: the lane's own supply current replayed into the package and the
decap for 30 pF to 1 nF and 0.3 to 3 ohm. Droop barely falls above 100 pF, the loop resonance sits at
525-562 MHz between the PRBS7 line (197 MHz) and the 781 MHz divider line, and 1 ohm damps it to a
peak of 3.2-4.6 ohm (by hand, 2026-12-20, before the output stage's change).

## Logic (CI run, flow and rtl benches)

tx_logic through the kit's stock OpenROAD flow on asap7: synthesis at the slow corner, placement,
both clock trees, repair at the slow and fast corners, routing. The routed logic is timed one corner
at a time with the flow's extracted parasitics and a 5 % derate on every delay. Constraints: ck1g56 at
640 ps, ckword at 1280 ps rising half a ck1g56 period later plus 10 to 60 ps of divider delay, 10 ps
of clock uncertainty, por and dcc_up asynchronous, the register and score ports at 200 ps of the word
clock, and d[15:0] held to the 16:8 stage's window of ck1g56 rising (-100 to +275 ps, less the
uncertainty).

| figure | slow (SS, 0.63 V, 100 °C) | fast (FF, 0.77 V, 25 °C) |
|---|---|---|
| worst setup slack, ps (row flow_setup: >= 0) | 39.76 (d[15:0] to the 16:8 stage) | 153.05 |
| worst hold slack, ps (row flow_hold: >= 0) | 22.39 | 11.08 |
| d after ck1g56 rising at the port, ps (window -100..+275) | 189.6..225.2 | 97.4..112.0 |
| clock-tree input, ck1g56 / ckword, fF | 1.45 / 6.20 | 1.59 / 6.48 |

Routed with 0 DRC markers and 0 antenna nets: 4591 cells, 554.4 um2 of cells in a 1111.9 um2 core.
The lane loads ck1g56 and ckword with 1.6 and 6.5 fF. Logic
tests: 53 cocotb cases, 0 failures (rtl bench).
## Beyond the locked corners (by hand)

These runs are not part of CI. Each table names its run under it.

### The crossings no row locks
ss_cold: slow devices at 0 °C, 0.665 V, R +15 %, C +10 %. ff_hot: fast devices at 105 °C, 0.665 V,
R −15 %, C −10 %. ff_rc: fast devices at 0 °C, 0.735 V, R +15 %, C +10 %. ss_rc_cold: slow devices at
0 °C, R −15 %, C −10 %. Misses in bold.

| figure | ss_cold | ff_hot | ff_rc | ss_rc_cold |
|---|---|---|---|---|
| post / pre de-emphasis, dB (driver) | 8.724 / 4.043 | 8.827 / 4.085 | 9.278 / 4.247 | 8.828 / 4.078 |
| largest step, dB / reversals (driver) | 0.342 / 0 | 0.341 / 0 | 0.356 / 0 | 0.343 / 0 |
| duty error after the loop, % (dcc) | 0.59 | 0.80 | 0.95 | 0.42 |
| model eye width at 1e-12, UI (model) | 0.457 | 0.447 | 0.452 | 0.454 |
| capture / slot margin, ps (timing) | 20.23 / 12.63 | 36.78 / 12.15 | 36.12 / 12.23 | 29.05 / 11.82 |
| PRBS7 errors in 160 bits (lane) | 0 | 0 | 0 | 0 |
| far-end eye, mV / UI (lane) | 67.30 / 0.847 | 65.36 / 0.838 | 82.99 / 0.833 | 58.27 / 0.846 |
| model agreement, % (lane) | 1.84 | 0.49 | 4.76 | 1.68 |
| energy, pJ/bit (lane) | 0.773 | 1.019 | 0.985 | 0.956 |
| serializer errors in 192 bits (block bench) | 0 | 0 | 0 | 0 |
| return loss with the T-coils, dB (driver) | 15.78 | 20.47 | 14.61 | 22.91 |

`python3 bench/crossed.py --crossings X` for each crossing on fd8b132 (2026-12-21), before the pad's
T-coils; the return loss row `python3 bench/crossed.py --crossings ff_rc,ss_cold,ff_hot,ss_rc_cold
--benches driver` on d07b71d, with them.

| block bench on the bias cell | ss_cold | ff_hot | ss_rc | ff_rc | ff_rc_hot | ss_rc_cold |
|---|---|---|---|---|---|---|
| clock front, ck12 single-ended swing, V | 0.382 | 0.379 | 0.368 | 0.426 | 0.417 | 0.383 |
| divider chain, failed checks | 0 | 0 | **3** | 0 | **3** | **3** |
| retimer errors / least swing, mV | 0 / 304 | 0 / **285** | 0 / **276** | 0 / 320 | 0 / 301 | 0 / 309 |

`python3 bench/crossed.py --benches clk_front,div_chain,retimer` on 2268f01 (2026-12-21). The divider
chain's por check wants the first ck6 edge within 2 ps over eight releases across a ck12 period;
released 4 ps before a ck12 edge the master resolves slowly and the edge comes 5.6 ps late, on the
same ck12 cycle. The lane releases por in the middle of the divider clock's high phase. The
retimer's block bench drives its latches from an ideal 0.35 V clock; in the lane at speed the
latches swing 0.319-0.390 V at the six points (the headroom table below).

### Three wire loadings
Estimate loads are `wire_out = 1`, drawn loads the locked corners' `wire_out = 2`, and the last
column every wire load doubled (`wire = 2, wire_out = 1`). Misses in bold.

| at ss | limit | estimate loads | drawn loads | all loads doubled |
|---|---|---|---|---|
| PRBS7 errors in 160 bits (lane) | 0 | 0 | 0 | **23** |
| far-end eye height, mV (lane) | >= 40 | 65.93 | 54.82 | **-75.74** |
| far-end eye width, UI (lane) | >= 0.5 | 0.847 | 0.803 | **0.000** |
| model agreement, % (lane) | <= 20 | 1.13 | 1.23 | **100.00** |
| die droop, mV (lane) | <= 35 | 1.35 | 1.18 | 1.08 |
| model eye width at 1e-12, UI (model) | >= 0.25 | 0.4471 | 0.4064 | 0.3979 |
| duty error after the loop, % (dcc) | <= 1.5 | 0.67 | 0.67 | 0.84 |
| duty per code, worst of 5 seeds, % (dcc) | 0.25 (R8) | 0.205 | 0.205 | **0.462** |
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
| duty per code, worst of 5 seeds, % (dcc) | 0.25 (R8) | 0.235 | 0.235 | **0.427** |
| capture margin (early / late), ps (timing) | >= 10 | 21.38 (50.87 / 21.38) | 20.82 (51.86 / 20.82) | **-17.00 (-17.00 / -8.24)** |
| slot margin (early / late), ps (timing) | >= 10 | 10.62 (18.91 / 10.62) | 11.27 (15.98 / 11.27) | 10.04 (10.04 / 15.08) |

All before the pad's T-coils. Estimate loads: `signoff sim signoff/sprtx.toml lane driver timing dcc
model --corner ss --at wire_out=1` on 0677327 (2026-12-21). Drawn loads: the CI run of dffcf87.
Doubled loads: `make wire2` on 0677327, its dcc again on 20a4ec1 (2026-12-21). With every wire load
doubled the retimer's capture fails with no added delay (it passes from 14.2 ps more delay or 1.0 ps
less at ss, 17.0 ps more or 8.2 ps less at ss_rc), so the 4:2 stage's outputs change inside the
capture pair's window and the streams never lock.

### The channel with echoes
ch14echo (`bench/channel/gen.py`) is a package, 95 mm of line card, a connector (40 fF via, 40 ps of
70 ohm pins, 40 fF via), 255 mm of backplane, a connector, a line card and a package: 14.20 dB at
12.5 GHz, 2.96 ns of delay, the largest echo -2.58 % of the main peak 3.18 ns after it.

| over ch14echo | tt | ss |
|---|---|---|
| trained taps main / pre / post, duty code | 40 / 3 / 31, 42 | 40 / 3 / 31, 42 |
| bit errors / bits checked | 0 / 160 | 0 / 160 |
| far-end eye height, mV / width, UI | 66.54 / 0.867 | 60.03 / 0.861 |
| model eye of the same pattern, mV (agreement) | 64.87 (2.51 %) | 59.29 (1.25 %) |

`make echo` on the tree of d07b71d (2026-12-21), the ideal far end.

### The serializer's input window
With d[15:0] at each end of the 16:8 stage's window the lane at tt is error-free: at -100 ps 0 errors
in 158 bits, 70.68 mV, 0.839 UI; at +275 ps 0 errors in 160 bits, 70.68 mV, 0.839 UI (`make window`
on aa1d508, 2026-12-21, before the T-coils).

### Bias loops
Each nb line loaded with a lumped stand-in for its tail gates.

| point | nb_ck / nb_rt / nb_pd, V | amplifier range, V | error, mV of swing | phase margin, deg (ck / rt / pd) |
|---|---|---|---|---|
| tt | 0.384 / 0.384 / 0.385 | 0.000-0.661 | +0.3 / +0.3 / +0.0 | 56.8 / 62.2 / 60.0 |
| ss | 0.391 / 0.396 / 0.388 | 0.007-0.606 | +2.0 / +1.9 / +1.3 | 67.7 / 76.1 / 68.1 |
| ff | 0.379 / 0.378 / 0.380 | 0.000-0.706 | -0.3 / -0.4 / -0.6 | 50.8 / 54.7 / 55.8 |
| ss_rc | 0.456 / 0.499 / 0.435 | 0.007-0.606 | +3.8 / +5.7 / +2.9 | 82.6 / 97.4 / 77.5 |
| ff_rc_hot | 0.336 / 0.335 / 0.337 | 0.007-0.696 | -2.1 / -2.3 / -2.9 | 51.6 / 54.8 / 56.3 |
| ss_rc_cold | 0.443 / 0.459 / 0.436 | 0.000-0.621 | +2.1 / +2.4 / +2.1 | 73.4 / 83.2 / 70.8 |

`python3 bench/unit/bias.py` on the bias of b98a320 (2026-12-20); no later commit changed the bias
cell. ff_rc_hot is the locked fast crossing, ss_rc_cold the slow devices at 0 °C with R −15 %, C −10 %.
The amplifier range is the nb each loop reaches with its inputs 50 mV apart either way; the highest nb
needed, 0.499 V at ss_rc, sits 0.11 V inside it. The bias draws 0.60-0.73 mA.

### CML swing at speed
The least single-ended swing of each kind of cell, V, and the lowest tail drain voltage. Misses of
the 0.3 V swing in bold.

| cell | tt | ss | ff | ss_rc | ff_rc_hot | ss_rc_cold |
|---|---|---|---|---|---|---|
| dcc stage 1 (linear) | **0.277** | **0.252** | **0.292** | **0.247** | **0.265** | **0.278** |
| dcc stage 2 | 0.357 | 0.305 | 0.386 | 0.321 | 0.309 | 0.375 |
| ck_buf (worst of eight) | 0.371 | 0.330 | 0.400 | 0.332 | 0.357 | 0.364 |
| cml_div2 | 0.364 | 0.329 | 0.387 | 0.325 | 0.366 | 0.347 |
| cml_latch (worst of nine) | 0.365 | 0.327 | 0.390 | 0.319 | 0.365 | 0.349 |
| predrivers (worst stage) | 0.346 | 0.319 | 0.364 | 0.307 | 0.364 | 0.323 |
| lowest tail drain, V | 0.112 | 0.102 | 0.125 | 0.069 | 0.171 | 0.064 |

`python3 bench/unit/headroom.py --all` on the tree of fd8b132 (2026-12-21): bias, clock front at dcc
code 0 with the 45 % bench clock, dividers, retimer on PRBS7 streams and the output stage at the
nominal preset. cml2cmos swings 0.674-0.753 V. The dcc's first stage is the linear pair where the
duty DAC injects its offset: its swing is the bench clock's 400 mVppd times its gain, and the
limiting stage after it restores the swing.

### Start-up from zero
With the supplies, iref and the clock ramped from 0 V over 200 ps, the bias lines come within 1 % of
their final values by 5.2 / 6.5 / 4.2 / 14.5 / 5.5 / 5.1 ns at tt / ss / ff / ss_rc / ff_rc_hot /
ss_rc_cold; the latest is nb_rt at ss_rc, whose replica runs its tail in triode there. por is held
16.048 ns from zero, and its fall lands 37-48 ps before a divider clock edge at every point. The
dividers then come out with exactly the phase an operating-point start gives (ck6 and ck1g56, 0.00 ps
at every point). `python3 bench/unit/startup.py --all` on 5a8da56 (2026-12-21, 40 ns at every point).

### The receiver's clocks and deserializer
Every divider counts at all 64 PI codes at tt: both PIs step through every code two periods each, each
of the four 6.25 GHz dividers toggles every 79.0 to 82.5 ps, and ck3, ck1g56_rx and ckword_rx hold
322.3-322.9, 644.7-645.4 and 1289.1-1290.1 ps; the data PI steps 0.55 to 1.67 codes a code without
mismatch (`python3 bench/rxclk.py --corner tt --dividers` on 49b5bce, 2026-12-21). The deserializer's
block bench read 128 bits without error at tt, ss and ff, each first 1:2 capturing with 25 to 45 ps to
spare on either side (`python3 bench/unit/rx_des.py` on 49b5bce, 2026-12-21).

## Interfaces

Transmitter:
- d0..d15: CMOS from the logic's fold, launched on ck1g56 rising. The serializer accepts a
  ck1g56-to-d delay of -100..+275 ps at tt (block bench), and the flow holds d within -90..+265 ps at
  its slow and fast corners. The benches launch d at 120 ps.
- ckin_p/ckin_n: 12.5 GHz, 400 mVppd at the pins, 50 ohm a side to a floating centre tap, common mode
  from the source (0.5 V in the benches), duty 45-55 %.
- main0..5, pre0..3, post0..4: binary tail DAC codes, 0.16 / 0.12 / 0.12 mA a unit, from the logic's
  tap search over 24 presets of 10.40 to 10.56 mA in all (`bench/stimuli.py`, `rtl/tap_presets.svh`).
- dcc0..6: two's complement, a higher code gives a higher duty of ck12p; 0.16-0.24 % of the period a
  code.
- dcc_up: CMOS, 1 when the duty of ck12p at the select buffer is above 50 %.
- iref 100 uA; por and dp_rst active high.

Receiver:
- rxp/rxn: 50 ohm a side to the receiver's vdd, DC-coupled.
- cki/ckq: 12.5 GHz I and Q from the bench, 400 mVppd at the pins through 50 ohm a side.
- pid_t0..15, pid_si, pid_sq and pie_t0..15, pie_si, pie_sq: the data and edge PIs' thermometer codes
  and quadrant signs from rx_logic's pi_code, 1.25 ps a code, 64 codes a 80 ps period.
- c0..c2, r0..r1: the CTLE code, 32 codes, the top code the most peaking.
- q0..q15, e0..e15: CMOS at 1.5625 Gb/s, all changing after ck1g56_rx rising; q0 first in time,
  e_i the edge sample between q_i and q_i+1. ck1g56_rx and ckword_rx come from the receiver's own
  dividers.
- iref 100 uA; por and dp_rst active high.

Ports of every cell and level: `cells/README.md`. The logic's ports, registers and error codes:
`rtl/README.md`.

## Plots

- `doc/channel_loss.png`: the channel's insertion loss (`make channel`).
- `doc/deemphasis.png`: de-emphasis per code at tt (`python3 bench/emphasis.py --corner tt --plot
  doc/deemphasis.png` on 46b0643, 2026-12-21).
- `doc/eye_tt.png`, `doc/eye_ss.png`, `doc/eye_ff.png`: the far-end eyes; `doc/training_tt.png`: the
  duty loop's code from power-up and every preset's score at tt; `doc/bathtub_ss.png`: the model's
  bathtub at ss; `doc/margins.png`: the capture sweep and slot margins at tt. These come from the
  commands of `make docs`, by hand on aa1d508 (2026-12-21), before the pad's T-coils, and were not
  made again: the eyes have opened since (the tables above).
