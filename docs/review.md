# sprtx design review: the project's table

The findings R1..R10 of the design review of the plan, the cases of its second review (S1..S3), the
findings L1..L6 of the review of the first transistor lane and T1..T6 of the review of the trained
lane at its drawn loads, each with the test or run that covers it here and its status. "Pending" rows stand in `signoff/pending`. Runs named "by hand" were made on
2026-12-20 with the command given; "signoff sim" runs are `signoff sim signoff/sprtx.toml BENCH`.

| finding | what it guards | test or run that covers it | status |
|---|---|---|---|
| R1 reset stops the logic's own clock | `por` sets the dividers once; `dp_rst` touches no clock | lane bench: `por` released at 0.4 ns, `dp_rst` at 0.9 ns; the clock pre-run requires ck1g56 at 640 ps from por on, and the lane runs ck1g56 and ckword through dp_rst; divider block bench: por at eight phases of ck12, same phase after each; rtl bench (cocotb): `power_up_and_restart_reach_mission` (tx_logic in a lane clock model whose dividers only por resets reaches MISSION from power-up and after a register restart, ckword and ck1g56 counted running through dp_rst) and `reset_outputs_never_x` | done here (rtl bench 36 of 36 cases pass, by hand and under signoff sim) |
| R2 retimer capture window, missing ports | capture pair on one phase, ser_mux2 y/yb, CML divider with nb | retimer block bench (capture window -2..+76 ps at tt, ss, ff with ideal streams); `timing` bench: capture_margin by an added delay on the 4:2 clock, at the duty code the loop settles to; lane_errors at every corner | lane error-free at tt, ss, ff at trained codes (CI run of 89a84fc, 2026-12-20); capture_margin with the output stage at its drawn loads 36.41 / 17.58 / 24.99 ps at tt / ss / ff (same run; the divider's clock off the select net through four light buffers; the search's runs on the bench's light deck, checked against the whole deck), met; -14.23 ps at ss with every wire load doubled (stretch); planted fault_capture_phase runs at --release only (caught by hand at tt, 2.78 ps) |
| R3 duty loop sign, settling, bench method | one sign convention, wait >= 3 tau, dcc bench by code | `dcc` bench: comparator sign and offset by .dc, filter tau, duty per code by transient, the code the loop settles to and both neighbours, five mismatch seeds; the RTL dcc_loop (Icarus) walked on the measured decisions from 45 % and 55 % with one transient at each end code; planted fault_dcc_sign (comparator inputs swapped) | done here: loop from 45 % / 55 % ends at 38 / -46 (tt), 33 / -43 (ss), 32 / -39 (ff), all locked; tau 1.79 / 2.14 / 1.43 ns; fault_dcc_sign reads duty_error 19.49 % at tt (bench on a patched copy, by hand) |
| R4 post sweep margin and headroom | 0.16/0.12 mA units, every code's levels | `emphasis` bench (the driver's DC sweeps on their own): every code's transition and steady levels, de_step_db, de_reversals, tail_min_v; planted fault_dac_msb (bit 4 at half weight) must fail emphasis_reversals | met at tt, ss, ff and ff_rc (largest step 0.357 dB, no reversal; clean-clone CI run of 218e7c5); fault_dac_msb caught in that run (2 reversals at tt, ss and ff). The sweeps run on tx_out without its predrivers, their outputs held at each seed's levels, with nb_dac at the bias cell's operating point |
| R5 slot alignment measured where it can't be seen | real clock tree, retimer, predrivers and tx_out | `timing` bench: slot_margin from waveforms at the slices (see S2) | met with the output stage at its drawn loads: 11.93 / 10.82 / 10.57 ps at tt / ss / ff (CI run of 89a84fc, 2026-12-20: the retimer on its own clock buffer a stage before the select buffer, faster main predrivers); 4.96 ps at ss with every wire load doubled (stretch) |
| R6 a self-seeding checker passes a dead lane | decided bits against the transmitted sequence, latency by correlation, lock, no all-zero | `bench/measure.py` compare(); known-answer cases in tests/cases: all zeros, all ones, inverted PRBS7, flat far end fail; one flipped bit gives one error; the lane bench fails a run short of its end time; the RTL checker: cocotb `chk_all_zero`, `chk_all_one`, `chk_inverted` never lock, `chk_one_flip` counts one error | done here (tests/test_measure.py; rtl bench) |
| R7 return loss at doubled load | pad budget at wire = 2, data devices for their tap's full scale | `driver` bench: return_loss_db and pad_cap_ff at every corner and at ss with wire = 2; its own reference port must read 57.5 ohm \|\| 300 fF as 10.2 dB or the bench fails; tests/cases known answer 115 ohm \|\| 150 fF differential = 10.23 dB | done here at the drawn loads (wire_out = 2, locked corners): 10.48 dB at ss (313 fF a side, signoff sim), 11.18 dB at tt (driver by hand); with every net doubled (wire = 2, wire_out = 1) also 10.48 dB at ss |
| R8 duty budget | comparator <= 1.0 %, quantisation <= 0.25 %, range >= +-10 % | `dcc` bench over seeds 0-4: comparator offset, duty per LSB, range at -64 and +63, duty_error after the loop; known answers 48.5 % / 51.5 % read -1.5 / +1.5 % (tests/cases); a 9 mV source at the comparator input moves its offset by 9 mV (checked in the dcc bench, 0.3 mV tolerance) | done here: duty_error 0.44 / 0.66 / 0.56 % at tt / ss / ff, comparator at most 0.49 %, 0.16-0.24 % a code, 9 mV read as 9.000 mV (dcc under signoff sim); with every wire load doubled the code step exceeds 0.25 % (0.24-0.40 %: pending, review_L1_lsb_wire2) |
| R9 training on missing or meaningless scores | score rules, ERROR paths | rtl bench (cocotb): `tap_no_score`, `tap_late_score`, `tap_equal_scores`, `tap_best_middle`, `tap_best_end`, `tap_zero_never_chosen`, `tap_tie_nominal`, `seq_no_score`, `seq_flat_scores`, `seq_negative_scores`; planted fault_no_score_timeout | done here: all pass; the fault gives 3 failures (rtl bench on a patched copy, by hand) |
| R10 12.5 GHz clock power | budget stage by stage | lane bench prints each block's supply current (i_ck_ma, i_div_ma, i_ser_ma, i_rt_ma, i_out_ma, i_bia_ma, i_term_ma) beside the budget (README) | done here: clock 9.60 mA against 9.0 at tt, energy 0.788 pJ/bit (CI run, 2026-12-20) |
| S1 no row times the hand-off from the logic to the 16:8 stage | the ck1g56-to-d window | the serializer's block bench accepted -100..+275 ps at tt (cells/README.md); the flow's SDC holds d to -90..+265 ps of ck1g56 at the port at its slow and fast corners (flow bench by hand on the tree of aa1d508: 97.4..225.2 ps); the two lane runs of `make window` (`python3 bench/lane.py --corner tt --launch-ps -100`, then `275`; run side by side by hand on aa1d508, 2026-12-21): the lane at tt error-free with d at -100 ps (0 errors in 158 bits checked, 70.68 mV, 0.839 UI) and at +275 ps (0 in 160, 70.68 mV, 0.839 UI) | met |
| S2 slot margin measured to bit failure passes when data changes inside the slot | stream settled through its whole slot | `timing` bench measures slot_margin from waveforms at the slice gates: settled (80 %) data to slot opening, slot closing to the next change, worst of six streams | done here (the method); the row is pending on its figures (R5) |
| S3 the duty counter and its DAC may read different signed codes | one signed code | dcc[6:0] two's complement, higher code = higher duty (cells/README.md, cells/dcc_dac.sp); the dcc bench drives the transistor DAC with the RTL loop's own code from 45 % and 55 % inputs | done here (dcc bench: loop45 / loop55 codes and duties at tt, ss, ff, within 0.34 % of 50 %) |
| L1 duty DAC not monotonic at its mid-scale carry | every step 0..2 LSB, range >= +-10 % over seeds | cells/dcc_dac.sp reworked: binary 1/2/4/8, three equal thermometer cells of 16 and a +1 unit, cascoded slvt units; the dcc bench prints per seed the largest and smallest step (DAC current per code at DC over all 128 codes), the range and the code the loop ends on | done here at the locked corners: steps 0.50-1.62 LSB over seeds and corners (the old DAC: -2.28..+2.83 LSB at tt), range at least +10.0 % (tt seed 1); at doubled wire the code step exceeds R8's 0.25 % (pending) |
| L2 decoupling not sized, area not reported | droop sweep, area printed | bench/unit/decap.py replays the lane's own supply current into the package and the decap for 30 pF..1 nF and 0.3..3 ohm, with the loop resonance against 197 MHz, 781 MHz and 1.56 GHz; the lane prints decap_area_um2 beside droop_mv | done here: 150 pF with 1 ohm (15000 um2, from 100000), droop 2.11 / 1.51 / 2.30 mV at tt / ss / ff on the trained lane (CI run, 2026-12-20) |
| L3 one duty code at every corner | the lane's duty code from the loop at that corner | the lane trains itself: the RTL duty loop on the model of the clock front at that corner; lane and timing print ck12_duty_pct at the select buffer; the timing bench takes the code the loop settles to on its own clock path (bench/dcc.py flip_code) | done here: trained duty codes 41 / 38 / 35 with ck12 duty 50.10 / 50.14 / 50.12 % at tt / ss / ff (lane, CI run of 2026-12-20); timing at codes 41 / 37 / 34, ck12 duty 50.09 / 49.93 / 49.97 % |
| L4 the driver bench's select clock is stronger than the lane's | select clock from the clock front or at the lane's levels; the driver prints the ck12 swing it ran with | `driver` bench: one transient of clk_front on transistors (45 % input, dcc code 0) into tx_out's own select load, ck12p/ck12n read at the middle of each half period; the DC sweeps and the .ac run hold those levels; prints ck12_high_v, ck12_low_v, ck12_swing_mv; DAC sweeps over mismatch seeds 0-2 (tail_dac, tx_slice, predrv, bias), step and reversals the worst over seeds; the timing bench's select clock is the clock front on transistors | done here: ck12 swing 340.8 / 307.9 / 339.0 mV at tt / ss / ff and 269.4 mV at ss with every wire load doubled; post de-emphasis 9.03 / 8.43 / 9.32 dB (worst seed), largest step 0.345 / 0.346 / 0.353 dB, no reversal (CI runs of commits df1e22f and 89a84fc, 2026-12-20, the same figures) |
| L5 wire-load conventions not held everywhere | every net by cells/README.md | files mended: cells/cml_div2.sp (its clock, bias and por pins' gate loads), cells/predrv.sp (the last stage's gate fins on a1p/a1n and its tail's on nb under wire_out), cells/tail_dac.sp (every net under wire_out), lane/tx_lane.sp (5 fF each on ck1g56 and ckword for the logic's clock-tree input: the kit's BUFx12f root buffer, 2.3 fF in its TT Liberty, and about 25 um of wire; an estimate until the logic's flow reports its own) | done here (commit 0f3474a); every bench of the CI runs of df1e22f and 89a84fc ran on them; the clock-tree load waits for the flow's figure (issue of the logic's flow) |
| L6 the timing bench repeats the lane's stimulus | one module of bench stimuli | bench/stimuli.py: the bench clock, supplies and package, reference, por and dp_rst, code lines, logic inputs, far end and the tap search's preset table (the RTL's table is generated from it); lane, timing, driver, dcc, model and the clk_front block bench import it; the timing bench prints the tap and duty codes it ran | done here; the other block benches under bench/unit keep their own ideal clocks (development benches, not signoff's) |
| T1 the lane stops at ss with R -15 %, C -10 % | constant-swing bias, headroom in the stacks | bias bench `python3 bench/unit/bias.py` (each loop's nb, error, amplifier range, phase margin at six points); bias-point bench `python3 bench/unit/headroom.py --all` (every CML cell's nb, tail drain and swing at speed at six points); locked rows at ss_rc: lane, dcc, model, timing (CI); `make crossed` at the other crossings | built: replica loops for nb_ck, nb_rt, nb_pd; cml_div2 on latch stacks; three-stage predrivers; phase margin 50.8-97.4 degrees; every CML swing at least 0.3 V at speed but the dcc's linear first stage (0.247-0.292 V on its 1.16 k loads, bias-point bench of fd8b132; pending review_T1_dcc_stage1_swing); every ss_rc row met (README results, CI run); lane, driver, dcc, model and timing rows met at ss_cold, ff_hot, ff_rc and ss_rc_cold but the return loss at ff_rc (README, crossed corners) |
| T2 return loss at ff, 105 C, R +15 %, C +10 % | 70 fF a side off the pad or behind a T-coil | driver bench prints pad_cap_ff beside return_loss_db at every point; locked rows `*_ff_rc` (CI); the tcoil cell (0.50 nH, k = 0.5, Q = 8 at 6.25 GHz, series resistance with rfac, area printed) | met: 14.65 dB at ff_rc, 19.99 / 15.83 / 21.83 dB at tt / ss / ff, the pad showing 193 fF at 6.25 GHz (clean-clone CI run of a8dcf56, 2026-12-21); 14.61 dB at the crossed ff_rc, 0 C (crossed.py on d07b71d); every driver and emphasis row still met, and the eye and the model's width improved at every corner |
| T3 a dead circuit crashes its bench | dead output read as a closed eye, every bit an error | tests/test_lane.py (flat far end through the lane's figure path, stuck ck1g56), tests/test_measure.py; fault_predrv_load on model_eye_width (CI); the dcc bench reads a clock that never crosses zero as 0 % or 100 % | done: fault_predrv_load caught in CI at tt, ss and ff; a swallowed clock at code -64 at ss with every wire load doubled (peaks at -6 mV) now reads 0 % where it stopped the bench (make wire2, 2026-12-21) |
| T4 the model refuses a channel with connector echoes | echo-free step runs, windows on the channel's delay | the model's step runs into a matched 50 ohm load, its Norton current sensed at the drains, the output network and the channel only in its linear run (pad_check_mv checks that run against the step run); ch14echo (bench/channel/gen.py: 14.20 dB, 2.96 ns, echo -2.58 % at 3.18 ns; tests/test_channel.py); `make echo` | met: the lane over ch14echo trains and runs error-free at tt (0 in 160 bits, 66.54 mV, model within 2.51 %) and ss (0 in 160, 60.03 mV, 1.25 %), by hand on the tree of d07b71d; the model builds over ch14 and ch17 (CI run of a8dcf56) |
| T5 por released before the bias settles | por after every nb is within 1 % | `python3 bench/unit/startup.py --all` (from zero, uic, supplies and iref ramped; settle times, divider phase against an operating-point start) | done: settled by 5.2 / 6.5 / 4.2 / 14.5 / 5.5 / 5.1 ns at tt / ss / ff / ss_rc / ff_rc_hot / ss_rc_cold; por from zero at 16.048 ns keeps every phase (bench/stimuli.py POR_FROM_ZERO); run on 5a8da56, 2026-12-21, PASS |
| T6 the crossings' rows take CI past its budget | doubled-wire sensitivity out of CI | `make wire2` (recorded in the README); fault_predrv_cap and fault_capture_phase at --release; CI prints its wall and CPU time | met: the clean-clone CI run of dffcf87 took 33.3 minutes wall and 190.3 CPU-minutes (51.2 and 282.0 on bb6070b), after the driver's and the duty DAC's DC sweeps held the bias lines at the bias cell's operating point and the dcc's duty transients went to 1 ps steps; after the flow joined CI (47.2 minutes and 307.9 CPU-minutes on 31faf53) the clean-clone CI run of 218e7c5 took 26.9 minutes and 185.0 CPU-minutes, with the de-emphasis sweeps on their own bench |
