# sprtx design review: the project's table

The findings R1..R10 of the design review of the plan, and the cases of its second review (S1..S3), each
with the test or run that covers it here and its status. "Pending" rows stand in `signoff/pending`.

| finding | what it guards | test or run that covers it | status |
|---|---|---|---|
| R1 reset stops the logic's own clock | `por` sets the dividers once; `dp_rst` touches no clock | lane bench: `por` released at 0.4 ns, `dp_rst` at 0.9 ns; the clock pre-run requires ck1g56 at 640 ps from por on, and the lane runs ck1g56 and ckword through dp_rst (both saved in the lane's waveform); divider block bench: por held and released at eight phases of ck12, same phase after each | done here (lane, tt); the cocotb case with a stopping ckword comes with the logic (pending) |
| R2 retimer capture window, missing ports | capture pair on one phase, ser_mux2 y/yb, CML divider with nb | retimer block bench (capture window -2..+76 ps at tt, ss, ff with ideal streams); `timing` bench: capture_margin by an added delay on the 4:2 clock; lane_errors at every corner | capture_margin 14.44 ps at tt, 30.00 at ss, 6.11 at ff (pending: ff early side); lane error-free at tt, ss, ff |
| R3 duty loop sign, settling, bench method | one sign convention, wait >= 3 tau, dcc bench by code | dcc_dac two's complement, higher code = higher duty (clk_front block bench, checked at tt, ss, ff); the dcc bench with dcc_cmp and the RTL loop | next issue (pending: dcc_cmp, duty_error, fault_dcc_sign) |
| R4 post sweep margin and headroom | 0.16/0.12 mA units, every code's levels | `driver` bench: every code's transition and steady levels, de_step_db, de_reversals, tail_min_v; planted fault_dac_msb (bit 4 at half weight) must fail emphasis_reversals (2 reversals at tt by hand) | done here (driver at tt, ss, ff: largest step 0.336 dB, no reversal) |
| R5 slot alignment measured where it can't be seen | real clock tree, retimer, predrivers and tx_out | `timing` bench: slot_margin from waveforms at the slices (see S2) | 8.29 ps at tt, 2.45 at ss, 11.90 at ff: pending (main predriver's last stage) |
| R6 a self-seeding checker passes a dead lane | decided bits against the transmitted sequence, latency by correlation, lock, no all-zero | `bench/measure.py` compare(); known-answer cases in tests/cases: all zeros, all ones, inverted PRBS7, flat far end fail; one flipped bit gives one error; the lane bench fails a run short of its end time | done here (tests/test_measure.py); the RTL checker's all-zero case comes with the logic |
| R7 return loss at doubled load | pad budget at wire = 2, data devices for their tap's full scale | `driver` bench: return_loss_db and pad_cap_ff at every corner and at ss with wire = 2; its own reference port must read 57.5 ohm || 300 fF as 10.2 dB or the bench fails; tests/cases known answer 115 ohm || 150 fF differential = 10.23 dB | done here at wire = 2, wire_out = 1 (10.48 dB at ss); at wire = wire_out = 2 it reads 8.61 dB (open: the drawn output stage) |
| R8 duty budget | comparator <= 1.0 %, quantisation <= 0.25 %, range >= +-10 % | clk_front block bench: 0.186-0.229 % a code, range +10.4..+12.7 / -10.9..-13.8 %; known answers 48.5 % / 51.5 % read -1.5 / +1.5 % (tests/cases) | DAC part done here; comparator with the dcc bench next issue (pending) |
| R9 training on missing or meaningless scores | score rules, ERROR paths | cocotb cases with the logic | next issue (pending: lane_training, fault_no_score_timeout) |
| R10 12.5 GHz clock power | budget stage by stage | lane bench prints each block's supply current (i_ck_ma, i_div_ma, i_ser_ma, i_rt_ma, i_out_ma, i_bia_ma, i_term_ma) beside the budget (README) | done here (lane, tt) |
| S1 no row times the hand-off from the logic to the 16:8 stage | the ck1g56-to-d window | the 16:8 stage samples d on ck1g56's falling edge; serializer block bench swept the launch delay at tt: -100..+275 ps accepted (cells/README.md states it); the lane launches at 120 ps | window stated here; the flow's output constraint and lane runs at both limits come with the logic's flow (pending) |
| S2 slot margin measured to bit failure passes when data changes inside the slot | stream settled through its whole slot | `timing` bench measures slot_margin from waveforms at the slice gates: settled (80 %) data to slot opening, slot closing to the next change, worst of six streams | done here (the method); the row is pending on its figures (R5) |
| S3 the duty counter and its DAC may read different signed codes | one signed code | dcc[6:0] defined two's complement, higher code = higher duty (cells/README.md, cells/dcc_dac.sp, checked by its block bench across -1..0 and +-31/32) | DAC side done here; the dcc bench driven by the RTL loop's own bits from 45 % and 55 % comes with the loop (pending) |
