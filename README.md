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
 | tx_logic (SV, pending)  |---------->| ser16to2   |---->| retimer     |---------->| predrv x6 |-| tx_out |--pad--channel--far end
 | fold 32->16, prbs gen,  | 1.5625GHz | 14 ser_mux2|y,yb | capture pair|           | CML       | | 3 tx_slice, 3 tail_dac, tx_term
 | prbs chk, regs, seq,    |           +------------+     | + 7 latches |           +-----------+ +--------+
 | dcc_loop, tap_search    |<-- ck1g56, ckword --+              ^ ck12 (the select buffer's own output)  ^ ck12 select
 +-------------------------+                     |              |                                        |
                                                 +-- clk_div2 x3 <- cml2cmos <- cml_div2 <-+-- ck_buf chain (clk_front)
                                                                                           |
 bias <-- iref (bench)     por (bench) sets the dividers once       ckin_p/n --> dcc <-- dcc_dac
 decap on vdd/vss, package 0.3 nH + 0.1 ohm per rail
```

Leaf cells, one a file: `cells/` (conventions in `cells/README.md`). Levels above: `lane/` (`tx_lane`
is the top). Benches: `bench/` (`lane.py` the whole lane, `channel/` the channel and its generator,
`measure.py` the measurements, `spice.py` the ngspice runner, `unit/` the blocks' development benches,
`behav/` the behavioural stand-ins that closed the lane first). Sign-off: `signoff/`.

## Set-up and commands

On a fresh machine of this project's kind (ngspice 45, the ASAP7 kit under `$PDK_ROOT`, and `signoff`
installed):

    make deps lane       # installs the Python packages, runs the lane at tt and prints its figures
    make deps test       # installs the Python packages and runs the tests (pytest)

`make signoff` runs the sign-off, `signoff run signoff/sprtx.toml`. **signoff** is a tool this project
needs: it judges every row of the specification at every corner. Only a last line of **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI
(`.ci/run`) prints after the run.

## Results

Figures of the whole transistor lane through the 14 dB channel, 160 PRBS7 bits a corner, fixed taps
(main 43, pre 5, post 25) and a fixed duty code (34). Lane: `python3 bench/lane.py --corner C` by hand on
2026-12-19/20 (the same script signoff runs as bench `lane`); driver: `signoff sim signoff/sprtx.toml
driver` on 2026-12-19; timing: `python3 bench/timing.py --corner C` by hand on 2026-12-19/20 (capture
margin by an added delay on the 4:2 clock, slot margin from the waveforms at the slices). Figures in
bold miss their limit and stand in `signoff/pending`. All are **schematic** figures (ngspice on the transistor netlists); the model
figures of the specification are pending.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| bit errors (lane_errors) | 0 | 0 | 0 | 0 | lane |
| bits checked (lane_bits) | >= 127 | 160 | 160 | 159 | lane |
| far-end eye height, mV | >= 40 | 78.64 | 55.95 | 77.94 | lane |
| far-end eye width, UI | >= 0.5 | 0.855 | 0.784 | 0.828 | lane |
| channel loss at 12.5 GHz, dB | >= 14 | 14.20 | 14.20 | 14.20 | lane (.ac) |
| die droop pk-pk, mV | <= 35 | 0.67 | 0.49 | 0.75 | lane |
| energy, pJ/bit | <= 1.4 (tt); stretch 1.0 | 0.789 | 0.636 | 0.926 | lane |
| post de-emphasis, dB | >= 6 | 9.40 | 8.84 | 9.58 | driver |
| pre de-emphasis, dB | >= 3 | 4.26 | 4.07 | 4.32 | driver |
| largest step, dB / reversals | <= 0.75 / 0 | 0.313 / 0 | 0.325 / 0 | 0.336 / 0 | driver |
| return loss to 6.25 GHz, dB | >= 10 | 12.58 | 11.73 | 12.55 | driver |
| capture margin, ps | >= 10 | 14.44 | 30.00 | **6.11** | timing |
| slot margin, ps | >= 10 | **8.29** | **2.45** | 11.90 | timing |

Doubled wire loads at ss (stretch rows, signoff run of 2026-12-20): lane 5 errors in 160, eye closed
(-31 mV); driver de-emphasis unchanged, return loss 10.48 dB; the timing bench finds the capture
failing with no added delay (its margins are negative and the bench does not size them), so the
capture and slot rows at doubled wire have no figure. Supply current by block at tt (R10): clock 9.55 mA (budget 9.0),
dividers 0.59, serializer 0.14, retimer 2.29 (3.0), predrivers and output stage 10.65, bias 0.27,
far-end termination 4.58.

What is not met or not built yet is listed, with its reason and best figure, in `signoff/pending`.
Design failures met on the way: `notes/failures.md`. The design review's findings and the tests that
cover them: `docs/review.md`. Datasheet: `DATASHEET.md`.
