# Run history

The runs that gave the project's figures over time, and the figures that later designs replaced.
The design failures themselves, with cause and fix, are in `failures.md` next to this note. Current
figures are in the README and the datasheet.

## CI time

Each row is a run of `.ci/run` on a clean clone with an empty HOME and the shared files beside it.
CPU-minutes are the user and system time of everything the run started, as `.ci/run` prints it. CI's
budget was 45 minutes wall and 200 CPU-minutes, and is 30 and 150 from the design review of the link.

| commit | wall, min | CPU-min | what changed, what the run showed |
|---|---|---|---|
| bb6070b | 51.2 | 282.0 | driver sweeps with the bias cell in the deck, the dcc's DAC table from scratch |
| df1e22f | 53.2 | 249.3 | the timing bench about half of it (68.6 and 339.7 on the landing machine) |
| 29dece5 | 37.8 | 221.9 | timing at a 2 ps step, light decks for the search |
| fd8b132 | 38.8 | 222.1 | bias held at its operating point in the driver sweeps and the DAC table; crossed-corner runs beside it |
| c575c17 | 34.5 | 209.0 | the same, crossed-corner runs beside it |
| 1da7b57 | 31.4 | 180.8 | the lane's operating point without the transient fallback |
| 89a84fc | 31.7 | 180.8 | the same benches |
| dffcf87 | 33.3 | 190.3 | duty transients at 1 ps, the machine to itself |
| 064a61b | 53.1 | 289.4 | the logic's flow new in CI (39.7 CPU-minutes, 26.2 minutes wall) |
| 31faf53 | 47.2 | 307.9 | routing on four threads; every ngspice run slower beside the router |
| 46b0643 | | | stopped: KLU at ff (every ff run that used it) |
| 218e7c5 | 26.9 | 185.0 | de-emphasis on its own short bench, the flow first on two routing threads |
| d9dd78d | 23.8 | 160.3 | the same benches, the same figures |
| d07b71d | | | stopped: fault_pre_sign's patch still named the pads after the T-coils |
| a8dcf56 | 25.4 | 122.8 | the pad's T-coils; SIGNOFF OPEN, 35 of 55 items (the receiver not built), faults 6 of 6 |
| 93fc4a1 | 42.5 | 235.1 | the receiver; 55 of 55 items, faults 9 of 9, SIGNOFF FAIL on three stale pending rows |
| 04824b4 | 41.0 | 214.1 | the same design; SIGNOFF PASS, 55 of 55 items, faults 9 of 9 |
| 9cdd846 | 47.7 | 262.4 | documents only; every figure the same, every bench 10 to 40 % more CPU on the same host |
| bbc5f93 | 33.2 | 179.1 | the lane without breakpoints, Verilator's CDR cases, the timing search on replays, fault_capture_phase in CI; SIGNOFF FAIL: rx_model_agreement_ss_rc 20.09 % (the transmitter's op at ss in another DC state) |
| daa6935 | 30.9 | 161.9 | the transmitter's op back on the whole search; SIGNOFF PASS, 57 of 57 items, faults 10 of 10 |
| 98cb197 | 33.5 | 175.8 | spice.run deletes a deck's own output files; SIGNOFF PASS, every lane figure as daa6935's, each lane run 5 to 12 % more CPU on the same host |
| 3eace7b | 26.3 | 144.5 | the lane's and timing's transients at Newton's tolerances of 0.5 % or 1 mV, the timing bench's clock without breakpoints, the lane with the receiver 0.3 ns shorter; SIGNOFF PASS, 57 of 57 items, faults 10 of 10 (fault_capture_phase 8.7 CPU-minutes) |
| 957bd2d | 29.9 | 163.7 | the transient's own operating point from gmin stepping (noopiter); SIGNOFF PASS, every figure as 3eace7b's; the timing bench's identical decks 175-199 CPU-s a corner against 131-157 in the run before, so the host about 30 % slower (fault_capture_phase 10.1 CPU-minutes) |
| 8cf11c7 | 29.9 | 168.9 | documents and one comment; SIGNOFF PASS, every figure as 3eace7b's; the timing decks 174-197 CPU-s a corner, the host still about 30 % slower (fault_capture_phase 9.2 CPU-minutes) |
| 6964d00 | 28.2 | 159.5 | dcc_dac's current following the dcc's stage-1 gm over temperature, the held-code bench dcc_held (596 CPU-s at ss); SIGNOFF PASS, 58 of 58 items, faults 10 of 10; the lanes 929.0 / 745.2 / 852.6 / 718.6 CPU-s at tt / ss / ff / ss_rc, dcc 905 CPU-s over its four corners |
| 0b268ab | 30.8 | 173.8 | the dcc bench's two runs share their opening lines (no figure moves); SIGNOFF PASS, every figure as 6964d00's; the lanes 990.2 / 797.2 / 936.6 / 793.2 CPU-s and dcc_held 661 CPU-s, so the host about 7-10 % slower |
| 2cfd2c4 | 28.6 | 160.8 | the held run's first long run starts from its short run (one duty transient fewer a temperature); SIGNOFF PASS, 58 of 58, faults 10 of 10, every figure as 6964d00's; dcc_held 605 CPU-s |

With the receiver the four lane runs took about 29 CPU-minutes each at first (93fc4a1 to 9cdd846),
against about 5 for the transmitter alone, and 12 to 15 in the run of 3eace7b.

## Simulation cost in CI (2026-12-22)

The plan's table (architecture, Simulation cost) against two clean-clone CI runs on this 8-core
host: 3eace7b (26.3 minutes wall, 144.5 CPU-minutes) and 957bd2d an hour later (29.9 and 163.7, every
figure the same, the same decks about 30 % slower), against 30 and 150; the daa6935 column is the
run before this change. CPU-minutes are what a bench printed of its own CPU where it prints it (lane,
lane17, timing, dcc, model, rxpi, ctle), else the sum of its runs' wall time (one ngspice or
simulator thread each, so about its CPU).

| bench (points) | plan | daa6935 | 3eace7b | 957bd2d | note |
|---|---|---|---|---|---|
| lane with the receiver (tt, ss, ff, ss_rc) | 48 | 66.9 | 54.7 | 60.4 | 3eace7b: 798.8 / 842.5 / 905.2 / 733.2 CPU-s; pending lane_cpu_half |
| lane17 (tt) | 5 | 4.3 | 3.7 | 4.9 | |
| timing (4) | 12 | 11.7 | 9.6 | 12.5 | 131-157 CPU-s a corner in 3eace7b |
| dcc (4) | 20 | 13.3 | 13.1 | 14.5 | |
| model (4) | 12 | 5.0 | 5.1 | 5.1 | |
| emphasis (4), driver (4) | 8 | 3.1 | 3.0 | 3.1 | wall |
| ctle (4), samp (3), rxpi (3) | 6 | 7.4 | 6.5 | 8.0 | rxpi 4.8 / 6.0 |
| flow (1) | 24 | about 24 | about 23 | about 26 | 11.3 / 12.9 minutes wall on two routing threads |
| rtl (1) | 1 | 0.8 | 0.8 | 0.9 | wall |
| planted faults (10) | 12 | about 30 | 33.7 | 38.8 | fault_capture_phase 8.7 / 10.1, fault_pi_quadrant 5.3 / 6.0, fault_dcc_sign 5.1 / 6.0, the emphasis pair 7.0 / 8.4 (wall), fault_predrv_load 3.1 / 3.3 (wall), the three RTL faults 4.1 / 4.6 (wall), fault_ctle_cap 0.5 |
| install and pytest | 3 | about 3 | about 3 | about 3 | |
| total | about 151 | 161.9 | 144.5 | 163.7 | as `.ci/run` prints it |

The held-code bench (dcc_held, ss only, seeds 0-9), added with 6964d00, has no line in the plan:
596 CPU-s (9.9 CPU-minutes) in that commit's CI run, which took 159.5 CPU-minutes and 28.2 minutes
wall in all.

In 3eace7b's run the spec runs took 16.8 minutes wall (the lanes the longest, 12 to 15 minutes each)
and the faults 8.3; in 957bd2d's 18.9 and 9.5. The planted faults cost about three times their plan:
each reruns its whole bench at every corner of its row.

## The duty DAC over temperature (2026-12-23)

The CI run of 6964d00 against that of 3eace7b, on the dcc_dac whose current follows the dcc's
stage-1 gm over temperature: the trained duty codes 42 / 42 / 34 / 37 -> 38 / 40 / 37 / 34 at tt / ss
/ ff / ss_rc, the transmitter's far-end eye 80.29 / 67.07 / 80.52 / 52.47 -> 81.23 / 66.86 / 80.58 /
52.53 mV, the model's duty residual 0.142 / 0.154 / 0.099 / 0.206 -> 0.194 / 0.158 / 0.157 / 0.134 %.
At ff the receiver trained CTLE code 2 for 3 (edge code 2 for 1, offset 1 for 0): its eye at the
samplers 202.78 -> 185.26 mV and the model against it 4.56 -> 14.88 % (row: within 20 %). At ss_rc
the data code 8 for 7 and offset -1 for 0: 76.05 -> 76.99 mV, 19.42 -> 18.00 %.

## Release check of 218e7c5

`signoff run signoff/sprtx.toml --release` on a clean clone of 218e7c5 with the shared files beside
it (2026-12-21, the machine to itself) ended SIGNOFF FAIL after 64.1 minutes wall and 261.2
CPU-minutes. Lock PASS. Spec FAIL, 34 of 55 items met: the 20 receiver rows (not built then) and
return_loss_ff_rc (9.499 dB against 10). Faults FAIL, 7 of 8 caught: fault_capture_phase on
capture_margin at tt (7.93 ps) and ff (-5.00 ps; at ss the patched copy read 27.00 ps, its slot
margin 4.94 ps); fault_predrv_cap not caught (model eye width 0.4857 / 0.4467 / 0.4787 UI at tt / ss
/ ff with it, 0.4588 / 0.4064 / 0.4901 without).

## Figures the T-coils replaced

Before the pad's T-coils (CI run of 218e7c5) the pad read 363 fF a side and the return loss 9.50 dB
at ff_rc (9.499 in the release check). The CI run of a8dcf56, the first with the T-coils, gave a
far-end eye of 80.33 / 64.85 / 87.01 / 57.35 mV at tt / ss / ff / ss_rc at the ideal far end (150 fF
and 50 ohm). From 93fc4a1 the far-end rows are taken at the receiver's pads; against a8dcf56 the eye
moved to 80.26 / 67.03 / 80.78 / 52.46 mV, its width from 0.858 / 0.849 / 0.847 / 0.847 to 0.857 /
0.848 / 0.848 / 0.845 UI, the model's agreement from 2.71 / 0.38 / 3.47 / 1.59 to 2.63 / 3.61 / 3.98 /
7.58 %, the droop from 1.88 / 1.38 / 2.12 / 1.16 to 2.53 / 3.03 / 3.43 / 5.67 mV and the energy from
0.9697 / 0.7721 / 1.2171 / 0.9540 to 0.9690 / 0.7663 / 1.2206 / 0.9524 pJ/bit, with the same trained
presets.

The plots of eyes, training and margins in `doc/` were made by the commands of `make docs` on
aa1d508 (2026-12-21), before the T-coils, when the CI run's eyes were 70.68 / 54.82 / 79.79 mV at tt
/ ss / ff. They were not made again.

## The receiver by hand before CI

The first receiver figures came from `python3 bench/lane.py --corner C --far-end rx` on the tree of
49b5bce (2026-12-21) with the run ending 4 ns after the data where the committed bench ends 2 ns
after. They equal the CI run of 93fc4a1 at tt, ss and ff, and the slow crossing's rows stayed in
`signoff/pending` until that run showed them.

## Timing bench's light deck

At tt the light deck's margins lay within 0.35 ps of the whole-deck search's (36.41 / 37.78 ps early
/ late in the CI run of 89a84fc against 36.10 / 38.10 in that of df1e22f); at ss_cold, ff_hot and
ff_rc the first light deck (predriver outputs open) and the final one gave the same margins to the
last digit.

## Timing bench's replay deck

The replay deck and the light deck were bisected to 0.06 ps at the late capture edge by hand
(2026-12-22, on the tree of e343d16 with the replay added). At tt both put it at 32.871-32.934 ps.
At ss the light deck put it at 11.705-11.768 ps and the replay at 11.830-11.893 ps. The light deck's
E/O crossed 0.11 ps later than the whole deck's at d = 0 there, the replay's 0.03 ps. The whole deck
passed at 11.83 ps and failed at 19.26 ps, as the replay did and the light deck did not, so the ss
search moved by one 1 ps step: capture late 10.83 to 11.83 ps and early 60.74 to 59.74 ps against
the CI run of 04824b4.

## Crossings before the T-coils

The pad's return loss at the crossings that no row locks, from the crossed-corner runs on fd8b132
(2026-12-21), before the T-coils: 10.81 dB (289 fF a side) at ss_cold, 10.95 (309) at ff_hot, 9.69
(344) at ff_rc and 12.47 (253) at ss_rc_cold. With the T-coils the driver bench reads 15.78 / 20.47 /
14.61 / 22.91 dB there (the datasheet, Beyond the locked corners).

## Benches

- timing: a light run, which decides bits on the predrivers alone, took 78 s at tt where a run of the
  whole deck took 132 s. The search took 8 to 9 runs a corner at tt, ss and ff in the CI run of
  29dece5 (capture_runs, the whole d = 0 run included), before the rule that leaves an edge alone
  once its figure reaches the other edge's failing bound.
- decap: the replay is linear, so a corner's grid of 60 values took about 20 CPU-seconds, most of it
  spent loading decks.
- preset_sweep: until the logic trained the taps, the lane bench ran one fixed preset, which this
  sweep chose. The model's training then replaced it.
- dcc: the DAC table with nb_ck held at its code-0 level agreed within 1.3 ppm with the whole deck at
  every code (tt, seed 0, by hand, 2026-12-21), in 13 CPU-s where the whole deck's 128 operating
  points took 57.

## The samplers' clock load

cml2cmos_12's output stage was sized for one sampler clock pin of 26 gate fins (2.6 to 3.2 fF) and
the deserializer's clock pin, with their route: 5 fF assumed. The sampler as built puts 68 gate fins
on ck, and the samp bench read ck_load_ff = 5.50 at tt (by hand, 2026-12-21). The rxclk bench loads
each output with 8 fF, and the lane runs carry the real pins.

## Where the link run's CPU goes (2026-12-22)

We timed the lane bench with the receiver as its far end (`python3 bench/lane.py --far-end rx`) at
tt and ss, side by side on one 8-core host, on the tree of 4a54b3c (the phase laps and ngspice's
`rusage all` that the bench now prints to stderr). Both runs gave the figures of the CI run of
04824b4 to the printed digit.

| phase | tt, CPU-s | ss, CPU-s |
|---|---|---|
| channel (loss, pulse) | 0.7 | 0.6 |
| transmitter model build (its own transistor runs) | 71.0 | 61.1 |
| transmitter training (Icarus) | 3.1 | 3.1 |
| CTLE .ac | 6.5 | 4.0 |
| rx_clk 64-code run (PI table) | 107.7 | 98.3 |
| receiver training (Icarus) | 4.1 | 4.0 |
| 48 CDR lock cases and 2 x 100000 tracked bits (Icarus) | 73.0 | 71.1 |
| clock pre-run | 14.0 | 11.4 |
| operating points (transmitter, receiver alone) | 94.7 | 78.7 |
| transient | 953.9 | 1045.5 |
| figures | 18.6 | 0.9 |
| total | 1347.4 (22.5 min) | 1378.8 (23.0 min) |

The transient covers 11.72 ns at tt (11.74 at ss): 9234 time points, 23 rejected (9284 and 14 at
ss), 14055 equations, about 0.10 CPU-s a point. The deck holds 4799 transistors, 3657 capacitors,
1187 resistors and 534 inductors. With the largest step at 2 ps the window needs at least 5861
points, so the step control sets about 63 % of them and the truncation error the rest. The
transient is 71 to 76 % of the run; everything before it is 6 to 6.5 CPU-minutes, of which the
PI table, the operating points and the CDR cases are three quarters.

### Before and after (2026-12-22)

The same bench on e343d16 (before) and on 726e2ca (after: the changes below but trtol), side by side
on this 8-core host with four lane runs and other benches beside them, numpy's BLAS on one thread in
both. The after run's final step control (trtol 3, bbc5f93) adds 1 to 4 % of time points.

| phase | before tt | after tt | before ss | after ss | change that attacks it |
|---|---|---|---|---|---|
| transmitter model build | 73.2 | 73.3 | 63.1 | 63.9 | none |
| rx_clk 64-code run | 114.3 | 114.3 | 108.7 | 106.4 | first code at 0.4 ns (bbc5f93 only: 7 % of its window) |
| CDR lock and track cases | 73.6 | 43.3 | 74.1 | 43.6 | Verilator |
| operating points | 99.8 | 12.3 | 82.2 | 10.8 | source stepping first (both dies here; on the receiver's only from daa6935, about 38 CPU-s more at tt) |
| transient | 1071.7 | 693.6 | 1228.4 | 715.1 | clock sources without breakpoints; run ends 0.5 ns earlier |
| figures | 0.2 | 0.0 | 0.1 | 0.0 | model waves by superposition |
| the rest | 27.4 | 21.7 | 19.5 | 19.4 | |
| total | 1460.2 | 958.5 | 1576.1 | 958.7 | |

The link run takes 66 % of its CPU at tt and 61 % at ss: not the half that the issue asks for.

- Transient: 9234 time points became 5719 at tt (9284 and 5718 at ss), with the same 29 ms an
  iteration; 600 of its 664 s of analysis are device evaluation (ngspice's matrix load), so CPU
  follows the count of Newton iterations. ngspice stops at every corner of a pulse source and restarts
  in first order with a tenth of the gap to the next corner: the bench clock and the receiver's I
  and Q put eight corners 5 to 15 ps apart in every 80 ps. The same trapezoids from B sources on the
  time variable (stimuli.trapezoid_b) set no breakpoints.
- Operating points: gmin stepping failed on both dies at tt before source stepping found the point
  (38 CPU-s on the transmitter, 48 on the receiver); source stepping alone finds the same point to
  22 uV in 7 and 11 at tt, but on the transmitter's deck at ss another DC state (notes, failures), so
  from daa6935 it goes first on the receiver's held deck only.
- Figures: numpy's direct convolution of the model's sparse bit train (pdm.wave, rx.wave) took 251 and
  28 CPU-s on the in-memory models of a tt build, on BLAS threads that spun beside other runs
  (672 CPU-s in 302 s wall in a run beside three others); adding each bit's pulse gives the same
  heights to the last digit.

### Newton's tolerances and a shorter tail (2026-12-22)

With the step held at 2 ps by its largest-step bound, the transient's cost is its Newton iterations:
4.4 a time point at tt with ngspice's defaults (reltol 0.1 %, vntol 1 uV, abstol 1 pA). Trials on the
tt deck of the CI run of 98cb197, its first 3 ns only, one after another on this 8-core host:

| tolerances | iterations | time points | analysis, s |
|---|---|---|---|
| ngspice's defaults | 7433 | 1667 | 277.4 |
| reltol 5e-3 | 6195 | 1541 | 230.0 |
| vntol 1e-4, abstol 1e-9 | 6271 | 1661 | 240.3 |
| reltol 5e-3, vntol 1e-4, abstol 1e-9 | 5516 | 1541 | 206.3 |
| reltol 1e-2, vntol 1e-4, abstol 1e-9 | 5244 | 1539 | 181.2 |
| reltol 5e-3, vntol 1e-3, abstol 1e-8 (spice.NEWTON) | 5004 | 1541 | 173.4 |

The whole decks of that run with spice.NEWTON against the CI run's own figures (the same operating
points, .ic lines from ngspice's default tolerances):

| corner | iterations, CI run -> NEWTON | eye, mV | rx eye, mV | rx phase margin, UI | model / rx model agreement, % |
|---|---|---|---|---|---|
| tt | 25467 -> 19243 | 80.28 -> 80.29 | 172.97 -> 173.11 | 0.287 -> 0.286 | 2.64 -> 2.65 / 5.76 -> 5.68 |
| ss | 23914 -> 17309 | 67.06 -> 67.07 | 114.77 -> 114.79 | 0.230 -> 0.230 | 3.68 -> 3.69 / 6.92 -> 6.91 |
| ff | 27669 -> 21380 | 80.70 -> 80.52 | 202.90 -> 202.78 | 0.341 -> 0.339 | 4.08 -> 4.31 / 4.49 -> 4.56 |
| ss_rc | 24005 -> 17244 | 52.47 -> 52.47 | 76.05 -> 76.05 | 0.330 -> 0.330 | 7.59 -> 7.59 / 19.44 -> 19.44 |

Every error count, width and code the same. The same figures recomputed on those runs with their
last 0.3 ns cut off read the same at all four corners, the receiver's last word then read 0.39 to
0.44 ns before the end: RX_LATENCY went from 1.5 to 1.2 ns. NEWTON enters the lane's deck after its
operating points, which keep ngspice's defaults.

Tried and left: rx_clk's 64-code run with I and Q as B sources (115.4 -> 76.6 CPU-s at ss) or at
NEWTON's tolerances (90.4) moved its phase table by 0.06 and 0.42 ps at ss, and the receiver's
training on either table took data code 10 where the CI run's takes 9; the lane at ss at code 10
diverges from its start (notes, failures; pending lane_start_ss_pi10). The table stays as it was.
Verilator's C++ at -O0 made the CDR cases slower (73.5 against 50.6 CPU-s).

The link run before (e343d16) and after (3e4bb68), side by side on this 8-core host, two of each at
once, numpy's BLAS on one thread:

| phase | before tt | after tt | before ss | after ss |
|---|---|---|---|---|
| transmitter model build | 76.5 | 76.6 | 65.6 | 65.3 |
| rx_clk 64-code run | 107.1 | 99.5 | 101.4 | 96.7 |
| CDR lock and track cases | 78.6 | 43.7 | 74.0 | 44.3 |
| operating points | 84.2 | 23.8 | 69.7 | 31.0 |
| transient | 1041.9 | 514.4 | 1116.9 | 583.6 |
| the rest (channel, trainings, CTLE .ac, clock pre-run) | 25.8 | 23.0 | 20.5 | 17.9 |
| total | 1414.1 | 781.0 | 1448.1 | 838.8 |

55 % of the CPU at tt and 58 % at ss, the figures of the whole-deck trials above (tt: 80.29 mV,
173.11 mV, 0.286 UI, 5.67 %; ss: 67.07, 114.79, 0.230, 6.90 %; codes and errors as the CI run's).
Of the after transient, 32 CPU-s at tt and 126 at ss are its own operating point from the .ic lines:
ngspice steps gmin there every time, at about 1 s a load against 24 ms in the transient (ss: 130
iterations; the CI run of 98cb197 spent 37, 190, 63 and 60 CPU-s on it at tt, ss, ff and ss_rc). Of
its 130 iterations at ss, 100 are ngspice's plain Newton, which fails, before gmin stepping finds the
point. On the deck of 3e4bb68 at ss cut to 4 ps: `.option noopiter` (straight to the stepping) 30
CPU-s and the same initial solution to the printed digit at all 4432 entries, against 119 as it was;
itl1 20 (plain Newton cut short) and itl1 400 each ran over 120 CPU-s. In 957bd2d's CI run it took 33,
35, 52 and 34 CPU-s at tt, ss, ff and ss_rc: the saving is at ss and the crossing, none at tt.

### Step control against a 1 ps run

Trial decks from the lane runs of e343d16, transient only, figures read by the bench's own code
(rx_phase_margin by the reading before Y2).

| deck | tt points | tt eye, mV | tt rx eye, mV | ss points | ss eye, mV | ss rx eye, mV |
|---|---|---|---|---|---|---|
| pulse sources, 1 ps | 15353 | 80.21 | 172.24 | 15402 | 67.32 | 115.21 |
| B sources, 1 ps | 11812 | 80.21 | 172.27 | 11844 | 67.36 | 115.22 |
| pulse sources, 2 ps (before) | 9234 | 80.26 | 173.39 | 9284 | 67.03 | 114.83 |
| pulse sources, 4 ps | 7077 | 80.25 | 174.82 | | | |
| B sources, 2 ps, trtol 7 | 5963 | 80.29 | 172.87 | | 66.13 (bench run) | 113.53 |
| B sources, 2 ps, trtol 3 (after) | 6199 | 80.29 | 173.07 | 5986 | 67.05 | 114.81 |
| B sources, 3 ps, trtol 7 | 4062 | 80.36 | 174.27 | | | |
| B sources, 3 ps, trtol 3 | 5299 | 80.28 | 173.27 | 4106 | 66.36 | 114.38 |
| B sources, 4 ps, trtol 3 | | | | 3722 | 65.87 | 113.94 |
| B sources, 4 ps, trtol 1 | | | | 6019 (1488 rejected) | | |
| only I and Q as B sources, 2 ps | 7485 | 80.27 | 173.41 | 7457 | 67.00 | 114.87 |

Gear integration (B sources, 2 ps, ss) read 65.54 / 112.63 mV, and looser abstol and vntol left
the iterations unchanged. The 2 ps decks sit within 0.3 mV of the 1 ps runs on the transmitter's
eye and within 1.2 mV on the receiver's (the before deck 1.15 mV high at tt, 0.38 low at ss), so
the receiver's eye and its model agreement carry about 1 mV of step error either way; larger steps
lose 0.7 to 1.2 mV at ss whatever the truncation tolerance. Against the run before, the after
deck's figures at tt and ss move by at most 0.32 mV on the receiver's eye, 0.03 mV on the
transmitter's, 0.001 UI on either width, 0.001 UI of phase margin and 0.21 % of receiver model
agreement (5.50 to 5.71 % at tt, against 6.21 % in the 1 ps run), with the same codes and no error.

The 48 CDR cases then moved to Verilator 5.046. On the tt receiver model of a lane run on e343d16,
`python3 bench/rxtrain.py` gave every case the same, field for field, and cdr_rows took 40.6 and
45.8 CPU-s in two runs against 74.2 in Icarus, of which about 14.5 are Verilator's build. Of the rest, the model's
decisions (Stream.decide, 90821 calls of 48 UIs) take about 11 CPU-s and cocotb's callbacks and
the harness most of what remains. Receiver training stays in Icarus at 4 CPU-s.
