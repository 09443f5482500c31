# sprtx design review: the project's table

The findings R1..R10 of the design review of the plan, the cases of its second review (S1..S3) and the
findings L1..L6 of the review of the first transistor lane, each with the test or run that covers it
here and its status. "Pending" rows stand in `signoff/pending`. Runs named "by hand" were made on
2026-12-20 with the command given; "signoff sim" runs are `signoff sim signoff/sprtx.toml BENCH`.

| finding | what it guards | test or run that covers it | status |
|---|---|---|---|
| R1 reset stops the logic's own clock | `por` sets the dividers once; `dp_rst` touches no clock | lane bench: `por` released at 0.4 ns, `dp_rst` at 0.9 ns; the clock pre-run requires ck1g56 at 640 ps from por on, and the lane runs ck1g56 and ckword through dp_rst; divider block bench: por at eight phases of ck12, same phase after each; rtl bench (cocotb): `power_up_and_restart_reach_mission` (tx_logic in a lane clock model whose dividers only por resets reaches MISSION from power-up and after a register restart, ckword and ck1g56 counted running through dp_rst) and `reset_outputs_never_x` | done here (rtl bench 36 of 36 cases pass, by hand and under signoff sim) |
| R2 retimer capture window, missing ports | capture pair on one phase, ser_mux2 y/yb, CML divider with nb | retimer block bench (capture window -2..+76 ps at tt, ss, ff with ideal streams); `timing` bench: capture_margin by an added delay on the 4:2 clock, at the duty code the loop settles to; lane_errors at every corner | lane error-free at tt, ss, ff at trained codes (CI run, 2026-12-20); capture_margin with the output stage at its drawn loads 13.89 / 28.33 / 5.56 ps at tt / ss / ff (CI run): pending at ff (early side) |
| R3 duty loop sign, settling, bench method | one sign convention, wait >= 3 tau, dcc bench by code | `dcc` bench: comparator sign and offset by .dc, filter tau, duty per code by transient, the code the loop settles to and both neighbours, five mismatch seeds; the RTL dcc_loop (Icarus) walked on the measured decisions from 45 % and 55 % with one transient at each end code; planted fault_dcc_sign (comparator inputs swapped) | done here: loop from 45 % / 55 % ends at 38 / -46 (tt), 33 / -43 (ss), 32 / -39 (ff), all locked; tau 1.79 / 2.14 / 1.43 ns; fault_dcc_sign reads duty_error 19.49 % at tt (bench on a patched copy, by hand) |
| R4 post sweep margin and headroom | 0.16/0.12 mA units, every code's levels | `driver` bench: every code's transition and steady levels, de_step_db, de_reversals, tail_min_v; planted fault_dac_msb (bit 4 at half weight) must fail emphasis_reversals (2 reversals at tt by hand) | done here (driver at tt, ss, ff: largest step 0.336 dB, no reversal) |
| R5 slot alignment measured where it can't be seen | real clock tree, retimer, predrivers and tx_out | `timing` bench: slot_margin from waveforms at the slices (see S2) | with the output stage at its drawn loads 4.30 / -1.56 / 8.21 ps at tt / ss / ff (CI run, 2026-12-20): pending (main predriver's last stage; the next issue) |
| R6 a self-seeding checker passes a dead lane | decided bits against the transmitted sequence, latency by correlation, lock, no all-zero | `bench/measure.py` compare(); known-answer cases in tests/cases: all zeros, all ones, inverted PRBS7, flat far end fail; one flipped bit gives one error; the lane bench fails a run short of its end time; the RTL checker: cocotb `chk_all_zero`, `chk_all_one`, `chk_inverted` never lock, `chk_one_flip` counts one error | done here (tests/test_measure.py; rtl bench) |
| R7 return loss at doubled load | pad budget at wire = 2, data devices for their tap's full scale | `driver` bench: return_loss_db and pad_cap_ff at every corner and at ss with wire = 2; its own reference port must read 57.5 ohm \|\| 300 fF as 10.2 dB or the bench fails; tests/cases known answer 115 ohm \|\| 150 fF differential = 10.23 dB | done here at the drawn loads (wire_out = 2, locked corners): 10.48 dB at ss (313 fF a side, signoff sim), 11.18 dB at tt (driver by hand); with every net doubled (wire = 2, wire_out = 1) also 10.48 dB at ss |
| R8 duty budget | comparator <= 1.0 %, quantisation <= 0.25 %, range >= +-10 % | `dcc` bench over seeds 0-4: comparator offset, duty per LSB, range at -64 and +63, duty_error after the loop; known answers 48.5 % / 51.5 % read -1.5 / +1.5 % (tests/cases); a 9 mV source at the comparator input moves its offset by 9 mV (checked in the dcc bench, 0.3 mV tolerance) | done here: duty_error 0.44 / 0.66 / 0.56 % at tt / ss / ff, comparator at most 0.49 %, 0.16-0.24 % a code, 9 mV read as 9.000 mV (dcc under signoff sim); with every wire load doubled the code step exceeds 0.25 % (0.24-0.40 %: pending, review_L1_lsb_wire2) |
| R9 training on missing or meaningless scores | score rules, ERROR paths | rtl bench (cocotb): `tap_no_score`, `tap_late_score`, `tap_equal_scores`, `tap_best_middle`, `tap_best_end`, `tap_zero_never_chosen`, `tap_tie_nominal`, `seq_no_score`, `seq_flat_scores`, `seq_negative_scores`; planted fault_no_score_timeout | done here: all pass; the fault gives 3 failures (rtl bench on a patched copy, by hand) |
| R10 12.5 GHz clock power | budget stage by stage | lane bench prints each block's supply current (i_ck_ma, i_div_ma, i_ser_ma, i_rt_ma, i_out_ma, i_bia_ma, i_term_ma) beside the budget (README) | done here: clock 9.60 mA against 9.0 at tt, energy 0.788 pJ/bit (CI run, 2026-12-20) |
| S1 no row times the hand-off from the logic to the 16:8 stage | the ck1g56-to-d window | the 16:8 stage samples d on ck1g56's falling edge; serializer block bench swept the launch delay at tt: -100..+275 ps accepted (cells/README.md states it); the lane launches at 120 ps | window stated here; the flow's output constraint and lane runs at both limits come with the logic's flow (pending) |
| S2 slot margin measured to bit failure passes when data changes inside the slot | stream settled through its whole slot | `timing` bench measures slot_margin from waveforms at the slice gates: settled (80 %) data to slot opening, slot closing to the next change, worst of six streams | done here (the method); the row is pending on its figures (R5) |
| S3 the duty counter and its DAC may read different signed codes | one signed code | dcc[6:0] two's complement, higher code = higher duty (cells/README.md, cells/dcc_dac.sp); the dcc bench drives the transistor DAC with the RTL loop's own code from 45 % and 55 % inputs | done here (dcc bench: loop45 / loop55 codes and duties at tt, ss, ff, within 0.34 % of 50 %) |
| L1 duty DAC not monotonic at its mid-scale carry | every step 0..2 LSB, range >= +-10 % over seeds | cells/dcc_dac.sp reworked: binary 1/2/4/8, three equal thermometer cells of 16 and a +1 unit, cascoded slvt units; the dcc bench prints per seed the largest and smallest step (DAC current per code at DC over all 128 codes), the range and the code the loop ends on | done here at the locked corners: steps 0.50-1.62 LSB over seeds and corners (the old DAC: -2.28..+2.83 LSB at tt), range at least +10.0 % (tt seed 1); at doubled wire the code step exceeds R8's 0.25 % (pending) |
| L2 decoupling not sized, area not reported | droop sweep, area printed | bench/unit/decap.py replays the lane's own supply current into the package and the decap for 30 pF..1 nF and 0.3..3 ohm, with the loop resonance against 197 MHz, 781 MHz and 1.56 GHz; the lane prints decap_area_um2 beside droop_mv | done here: 150 pF with 1 ohm (15000 um2, from 100000), droop 2.11 / 1.51 / 2.30 mV at tt / ss / ff on the trained lane (CI run, 2026-12-20) |
| L3 one duty code at every corner | the lane's duty code from the loop at that corner | the lane trains itself: the RTL duty loop on the model of the clock front at that corner; lane and timing print ck12_duty_pct at the select buffer; the timing bench takes the code the loop settles to on its own clock path (bench/dcc.py flip_code) | done here: trained duty codes 41 / 38 / 35 with ck12 duty 50.10 / 50.14 / 50.12 % at tt / ss / ff (lane, CI run of 2026-12-20); timing at codes 41 / 37 / 34, ck12 duty 50.09 / 49.93 / 49.97 % |
| L4 the driver bench's select clock is stronger than the lane's | select clock from the clock front or at the lane's levels | the model bench's tx_out runs take ck12 from clk_front on transistors; the driver bench still uses an ideal 0.45 V clock | open: the driver bench comes with the output stage at its drawn loads (next issue; pending review_L4_select_clock) |
| L5 wire-load conventions not held everywhere | every net by cells/README.md | decap and the new cells (dcc_cmp, dcc_dac) follow the convention | open for cml_div2, predrv's last-stage gates, tail_dac under wire_out and the clock-tree load on ck1g56 and ckword (next issue; pending review_L5_wire_loads) |
| L6 the timing bench repeats the lane's stimulus | one module of bench stimuli | bench/stimuli.py: the bench clock, supplies and package, reference, por and dp_rst, code lines, logic inputs, far end and the tap search's preset table (the RTL's table is generated from it); lane, timing, driver, dcc, model and the clk_front block bench import it; the timing bench prints the tap and duty codes it ran | done here; the other block benches under bench/unit keep their own ideal clocks (development benches, not signoff's) |
