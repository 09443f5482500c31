# Design failures

Each entry: what failed, its cause, its fix. Newest last.

## Channel (bench/channel)
- **Ladder not 50 ohm, loss not monotonic.** With skin loss only in the series arm and dielectric loss
  only in the shunt arm, the ladder that keeps a tenth of the line's delay sat at 55 ohm and its loss
  rippled by 0.1 dB above 10 GHz. Cause: with L and C cut to a tenth, the skin inductance weighs ten
  times more against what is left. Fix: the shunt arm mirrors the series arm (R/G = L/C = 50^2), both
  fitted to the line's own propagation with its delay taken out; 50 ohm at every frequency.
- **Reflections and extra loss from coarse sections.** 5 ps L-sections gave |S11| of -14 dB, loss
  falling again near 20 GHz and 0.7 dB too much at 12.5 GHz. Cause: a lumped L-section's impedance is
  off by about x^2/2 and its reflections ring through the lossless T line. Fix: symmetric T-sections
  of 2.5 ps and the package delay moved into T lines too: |S11| -40.6 dB, monotonic loss within 0.19 dB
  of the distributed line.
- **One-point .ac.** `ac lin 2 f1 f2` in ngspice 45 returned one point, which the raw reader rejects
  as an empty waveform. Fix: the loss is read from three points around the frequency.

## Measurements (bench/measure.py)
- **Eye width read short at the UI edge.** 0.929 UI against a known 0.94 UI: folding by UI from t0
  cut each bit at the fold edge and interpolated across the jump. Fix: each bit is folded over two UIs
  around its decision point.
- **Wrong labels with t0 off a bit boundary.** Fix: the eye takes the decision phase (`centre`) that
  the bit comparison found.

## Retimer (cells/cml_latch.sp)
- **Held level sagged at ss with slvt clock switches.** The held high fell 45-60 mV and the worst swing
  at slot centre was 254 mV against 0.3 V. Cause: the tail sits at ~0.13 V at ss, only ~0.19 V below
  the clock's low level; an slvt switch leaks ~30 uA at 105 C into the idle pair, and a data input
  changing during hold steers it onto the high side. Fix: 40-fin rvt clock switches, load 1.35 to
  1.45 kohm: worst ss swing 307 mV.
- **Latch failed at ss with 16-fin pairs** (44 errors, 25 ps clock-to-q). Cause: the switches run in
  triode and their drop squeezed the tail's headroom. Fix: 24-fin data and hold pairs.
- **Open:** a data input changing during hold kicks the held output by 30-40 mV through the data
  pair's gate-drain capacitance; neutralising capacitors not tried yet.

## Divider chain (cells/cml_div2.sp, cml2cmos.sp, clk_div2.sp)
- **cml_div2 sat balanced and never toggled** (qp = qn = 0.57 V). Cause: 4-fin pairs needed a large
  Vgs in a three-device stack at 0.7 V, starving the tail (common node 0.1 V); the off clock switch
  still conducted and the loop gain fell below 1. Fix: 8-fin pairs and 10-fin clock switches (common
  node ~0.16 V).
- **cml_div2 swing 0.31 V at tt with 2.5 kohm loads.** Cause: the tail gives ~125 uA, not 150, near
  the edge of saturation. Fix: 3 kohm loads (0.38 V tt, 0.33 V ss).
- **First ck6 edge 20 ps late at ss when por fell during ckp high.** Cause: pulling only mp low left
  both master outputs low while tracking. Fix: a PMOS also pulls mn up under por. (Gating the master's
  tail through a 1-fin switch instead spread the phase by 46 ps; reverted.)
- **clk_div2 45 ps (tt) and 60 ps (ss) clock to output.** Cause: a cross-coupled keeper between the two
  output paths made the fast path wait for the slow one. Fix: a slave with two complementary nodes,
  one inverter per output, the master's input PMOS and the slave's NMOS gated by ck itself.

## Output stage (cells/predrv.sp, tx_slice.sp, tail_dac.sp, tx_term.sp)
- **Pad capacitance over budget.** 1768 drain fins were estimated at ~71 fF beyond the pad; 110 fF was
  measured at tt. Cause: the on data pair runs in triode, so its source node, the select drains and the
  tail also show at the pad. Not fixed: return loss 8.27 dB at ss with wire = wire_out = 2 (pending,
  design review R7's doubled-load case); 11.45 dB at ss, wire = 1.
- **Output current short of the DAC code at ss** (72 % of 10.1 mA at main 63, 84 % at main 45).
  Cause: data switch, select switch and the lvt DAC share ~0.47 V, leaving the DAC 0.13-0.18 V.
  Partial fix: select switches 20 to 26 fins a unit (36 gave 9 % more current but doubled the ck12
  load).
- **Predriver high level sagged to 0.635 V at ss.** Cause: stage 1 leaked at a 0.3 V input swing (off
  side at Vgs 0.17 V). Fix: stage-1 pair 44 fins a unit, its swing raised to 0.45 V: high 0.662 V.
- **Operating point did not converge** (timestep too small at nb_pd). Cause: the off slot's source
  nodes nearly float. Fix: benches set `.option rshunt=1e9` (under 1 nA a node).
- **Parallel runs in one folder lost the OSDI model.** Cause: the runner rewrote `.spiceinit` while a
  neighbouring run read it. Fix: the runner writes it whole and renames it, only when it differs; each
  bench worker has its own folder.

## Clock front (cells/dcc.sp, dcc_dac.sp, ck_buf.sp)
- **ck12 swing only 0.35 V with its high below vdd.** Cause: slvt pairs at 25 uA a fin left the tail
  node at 0.16-0.25 V, so the off side still conducted and the tails starved. Fix: lvt pairs at about
  half that density in stage 2 and ck_buf, 56 tail fins per 0.5 mA.
- **The -1 to 0 duty step was 2.2 LSB.** Cause: the sign switch hung the whole current network on one
  output only, so the load flipped sides with the sign. Fix: load twins (a copy of the idle network on
  the other output).
- **DAC full scale 15-20 % short at ss.** Cause: cascodes gated at vdd and undersized bit switches
  pushed the sources to 0.12-0.2 V. Fix: no cascodes; bits 4 and 5 switches of 4 and 8 fins, sign
  switches 16 fins.
- **Too much gain, poor corner tracking in the first cut** (0.6 %/LSB at the ss ends). Fix: a 32-fin
  stage-1 pair near weak inversion and a 1.54 uA unit between the ss step limit and the ff range limit.

## Lane (bench/lane.py)
- **The lane's transient could not find its operating point** ("Transient op failed, timestep too
  small" after gmin and source stepping) although a plain .op of the same deck converged after about
  two minutes. Cause: the cold-start search of ngspice's transient over ~1800 nodes of latches and
  dividers. Fix: the bench runs the .op first, writes the node voltages (wrnodev) and starts the
  transient from them as .nodeset.
- **The bench clock was half the specified amplitude.** The source swung 200 mV a side open circuit,
  so the pins saw 200 mVppd. Fix: 400 mV a side open circuit, 400 mVppd at the pins, 25 ps edges.

## Serializer (cells/ser_mux2.sp)
- **Wrong wire load on ckb** (18 gate fins written, 19 there): a hand count. Fix: the block's bench
  recounts every net's fins from the devices and fails on a mismatch.
- **An NMOS with its bulk on vdd**: a typo, caught by reading the netlist before the first run.
- **Bench sources out of range**: PULSE and PWL values written as a bare `vdd`; fixed as `{vdd}`.
- **A serializer run of 8 words took 9.5 minutes at a 0.5 ps step** on 784 devices. 0.5, 1, 2 and 5 ps
  steps gave the same delays within 0.3 ps at tt; the block bench runs at 5 ps.
- **The lane failed its own end-time check at ss** ("stopped at 9.709e-09 s, short of 9.709e-09 s").
  Cause: the deck carried the end time rounded to four digits while the check used the unrounded
  value. Fix: the bench rounds the end time once and uses that value in both.

## Driver bench (bench/driver.py)
- **Main tap current 85 % (tt) and 71 % (ss) of its code** at main 45. Cause: the DAC sources run at
  0.21-0.26 V of drain voltage against their reference diode's 0.39 V, and nb_dac sits 12-30 mV below
  an ideal diode because the bias copies run at lower Vds than their diodes. Not fixed yet: it lowers
  the swing and eye height, not the de-emphasis ratios.
- **Return loss 8.61 dB at ss with wire = wire_out = 2** (405 fF a side). Cause: ~47 fF of device
  capacitance beyond the 165 fF pad plus ~50 fF for each unit of wire x wire_out. The locked corners
  have wire_out = 1 today, where the doubled-wire row reads 10.48 dB; open for the drawn output stage.
- **The lane was dead at ss** (all-zero decisions; ck3 and ck1g56 stuck) although the divider chain
  passed at ss on its own and in the clock-only pre-run. Cause: on the full select net (three select
  pairs ~56 fF a side, nine latch clocks, the divider) the select buffer sized for 30 fF gave ck12
  only 0.34 V of swing at ss, and cml_div2 then toggled with 77 mV at its outputs. Fix: the select
  buffer doubled (msel 6 to 12, 75 ohm loads, 6 mA; taper stage mb1 3 to 4) and the divider clocked from
  its own light ck_buf (ckd, m = 2) beside the select buffer: full divider swing at ss.
- **Errors at ss in the 4:2 stage** (the E stream read as the OR of each bit and the one before it).
  Cause: ck3 toggled on ck6 falling edges, so the 8:4 outputs (28 ps of divider and 25-30 ps of
  clock-to-y at ss) changed only ~20 ps before the ck6 rising edge that samples them, and a falling
  input did not get through the a-path latch in time. Fix: ck3 = div(ck6), so the 8:4 outputs change
  31-55 ps after a ck6 rising edge and are sampled on the next, 160 ps later.
- **The 4:2 outputs sat late in the retimer's capture window at ss** (61-74 ps after ck12p rising,
  against a window of -2..+76 ps from the retimer's block bench). Fix: the divider's clock ckd is ck12
  inverted and one ck_buf later, which moves them toward the middle of the window at every corner.
- **The lane's operating point failed at ff** (gmin, source stepping and the pseudo-transient all
  gave "timestep too small"; singular matrix near the serializer's supply sense). Fix: the bench's .op
  runs with the KLU solver, which converges at ff, tt and ss, and falls back to gmin = 1e-10.

## Timing bench (bench/timing.py)
- **Slot margin 8.29 ps at tt against 10 ps** (main streams settle past 80 % only 8.3-8.6 ps before
  their slot opens, and hold 19.5 ps after it closes; pre and post streams 13.6-16.4 ps). Cause: the
  main predriver's last stage (250 ohm into the 572-fin data pair) is the slowest link between the
  retimer's clock edge and the slice. Not fixed yet: the plan is a faster main predriver last stage or
  about 3 ps more delay in the select path; pending.
- **False "stopped short" and a "timestep too small" on the bench's ideal delay line.** Causes: the
  end time rounded differently in deck and check; the T line's breakpoints. Fixes: end time on the
  1 ps grid written in ps; `rel=10` on the line.
- **The capture margin moved with the divider clock's polarity**: with the divider clocked in phase
  with ck12 the tt sweep gave late ~19-20 ps and early >= 53 ps; with ckd inverted it gives early
  14.4 ps and late 59.5 ps. The failing window itself is 5-6 ps wide.

- **CI ran 53.2 minutes and 249.3 CPU-minutes on df1e22f (68.6 and 339.7 on the landing machine)**,
  past CI's 45 and 200. Cause: the timing bench was about half of it: 8 whole-deck runs a corner (17
  at ss with every wire load doubled), each about 190 CPU-s at tt with a 1 ps time step, and a 6 ns
  clock pre-run at 1 ps (144 s). Fix: a 2 ps step (132 s a run; crossings moved less than 0.4 ps),
  the pre-run cut to six ck6 periods with the later edges at 160 ps, and the search's runs other than
  d = 0 on a light deck: the predrivers after the retimer and stand-ins for the slices' loads (78 s a
  run with the outputs open). The driver bench's ramp points halved (the same figures to the last
  digit at ss and ff). That gave 37.8 minutes and 221.9 CPU-minutes (CI of 29dece5).
- **At ss with wire_out = 1 (the estimate loads, by hand) the light deck's ck6 lay 1.32 ps from the
  whole deck's** and the clock check stopped the bench: the 75 fF select stand-in was fitted at
  wire x wire_out = 2. Fix: 38.8 fF a side for the select pairs' own gates plus their wire load as
  tx_slice writes it (x wire x wire_out): 75.06 fF where wire x wire_out = 2.
- **The lane at ff spent 18 minutes finding its operating point** (both CI runs): KLU with ngspice's
  transient operating point as its last resort ran that long before failing, and the second try
  (default solver, gmin 1e-10) then found the point in under a minute. Fix: the KLU try without the
  transient operating point (fails in 42 s at ff, finds tt's point in 52 s). With the model's
  transistor runs at 2 ps and the search leaving the edge that cannot set the margin: 31.4 minutes
  and 180.8 CPU-minutes (CI of 1da7b57; 31.7 and 180.8 on 89a84fc).
- **The light deck with the predriver outputs open set its streams 3.5-5 ps early** against the whole
  deck at one delay (tt): near a capture edge, where the capture pair resolves slowly, that could
  turn a fail into a pass. Fix: a capacitor for each slice data gate (0.03 fF a fin of the data device
  plus the net's wire load; at tt -0.09..+0.43 ps, with 0.06 fF +1.3..+2.0 ps), and the select net's
  stand-in raised from 70 to 75 fF (ck6 -0.30 ps, then within 0.1 ps). Gate-load transistors at a
  fixed bias matched as well but cost 100 s a run against the whole deck's 124 s side by side (the
  slices' cost is device evaluation, not their switching), so the capacitors stay.
- **A check of the streams across delays failed at tt** (pre_o crossing 4.3 ps late at d = 37.8 ps
  against the d = 0 run). Cause: near a capture edge every stream crosses later in either deck (slow
  resolution in the capture pair); the check was wrong, not the deck. Fix: a light run beside the
  whole run at one delay (d = 0, or the slot margin's delay where d = 0 fails) must agree in pass or
  fail and in each stream's median crossing phase within 1 ps; the light runs' clocks within 0.5 ps
  of the whole d = 0 run's.
- **The timing bench cost 5 to 6 CPU-minutes a corner (about 10 on CI's host)** against the plan's 3,
  so the planted capture-phase fault ran at --release only. Cause: each of the search's 5 to 9
  probes was a light run (34-48 CPU-s, the clock front and dividers most of it), with a light check
  run beside the whole one at d = 0. Fix: the search runs on a replay deck, the 4:2 stage, retimer
  and predrivers on sources that replay the whole d = 0 run's own ck6 and ck6b (later by the added
  delay), ckr, nb_rt and nb_pd (10-16 CPU-s a run). The replay at d = 0 must agree with the whole
  run (E/O crossings within 0.3 ps, streams within 1 ps, the same pass and latency), or the search
  is made again on light runs.
- **The first replay deck ran slower than the light one** (58 CPU-s at d = 0 and 104-113 at other
  delays, tt). Cause: a V source's pwl sets a breakpoint at every recorded point. Fix: B sources with
  pwl() of time (13 CPU-s).
- **The search took 12 to 15 runs a corner on the capture-phase fault.** Cause: the predicted window
  lay 30-40 ps from the real one, and the probes stepped out from it 1, 2, 4, 8 ps at a time. Fix:
  where both first probes pass on one side of the window, the span between the passes of the two
  latencies is halved until a run fails; where d = 0 fails outside the predicted window, the first
  probes go either side of d = 0. At the four locked corners the first probes never miss, so their
  probes are as before. The fault still costs about 11 CPU-minutes at its three corners (pending).

## Doubled wire loads (stretch rows)
- **At ss with every wire load doubled the lane makes 5 errors in 160 bits and its eye is closed**
  (-31 mV), and the timing bench finds the retimer capture failing with no added delay. Cause not yet
  isolated: the doubled loads slow the 4:2 outputs, the select net and the predrivers together, and
  both timing rows are already short at single load (pending). Not fixed.
- **`make wire2` stopped in the dcc and timing benches on the final design** (2026-12-21): at code
  -64 at ss the clock front's output peaked at -6 mV and never crossed zero, which the dcc bench's
  reading of a stopped clock (beyond +-20 mV) did not cover, so the model build inside the lane and
  timing benches failed. Fix: a clock that never crosses zero in the window reads 0 % or 100 %. At
  ss_rc seed 4's code -64 then gave runt pulses of 1.25 ps, too narrow for the 1 ps step; such a
  run is now made again at half the step (5.19 % at 0.5 ps).
- **With every wire load doubled the lane still fails at ss and at ss_rc** on the final design (23
  and 24 errors in 160 bits, eye closed; `make wire2`, 2026-12-21): the retimer's capture fails with
  no added delay, as on the earlier designs (df1e22f, CI run of 89a84fc: 24 errors, eye -76.05 mV,
  capture -14.23 ps, slot 4.96 ps at ss). Not fixed (a sensitivity target, no locked row).

## Logic (rtl/) and its cocotb bench (bench/rtl.py)
- **The first register write after por was lost** (regs_write_read read CTRL back as 0). Cause: the
  logic's reset is released through two word-clock flops after por, and the case wrote on the first
  word-clock edge. Fix: the lane harness waits four word-clock edges after por before it writes
  (tests/rtl/tbutil.py lane_power_up); the training harness's loop-wait write depends on it too.
- **Yosys's read_verilog rejected `return` in the PRBS functions** (read_slang took them). Fix: the
  functions assign their name, which both front ends and Icarus take.
- **Cases that ran two searches or checks in one cocotb test failed** ("setting a value during the
  ReadOnly phase", a second clock on the same net). Cause: the helper started a clock per search and
  wrote right after a read-only wait. Fix: one clock a case (tbutil.ensure_clock), writes after a
  falling edge.

## Logic in the stock flow (flow/, rtl/prbs_chk.sv, rtl/tx_fold.sv)
- **The checker missed setup by 1.8 ns at the slow corner** (first flow run, 2026-12-21: worst slack
  -1815 ps after clock-tree synthesis, 1.28 ns word clock, 5 % derate). Cause: the word's error count
  and trailing run were counted bit by bit in one loop, a chain of 32 incrementers behind the
  predictor's XORs. Fix: the predictor gives vectors of wrong predictions and all-zero states; the run
  (after the last set bit) follows one word later and the error count (an adder tree, then the
  saturating add) two words later. The all-zero test for PRBS31 shares two prefix ORs. Static timing
  of the synthesised netlist at the slow corner then left 517 ps.
- **The fold's word crossing failed by 65 ps after the clock trees were built.** Cause: the word was
  taken on the ck1g56 edge 320 ps after ckword rose, and the word clock's tree (700 sinks, about
  270 ps at the slow corner) is some 200 ps longer than ck1g56's (17 sinks). Fix: the fold takes the
  word on the falling ck1g56 edge 640 ps after ckword rose and sends its halves on the next two rising
  edges (one ck1g56 period more latency); no timing exception is needed.
- **Detailed routing takes most of the flow** (about 24 CPU-minutes of 40 on 2 threads for 3,700
  cells; 23 minutes wall). A lower density (30 % core, 0.40 placement) left the first two router
  passes as long (8.3 and 9.4 CPU-minutes against 9.5 and 8.7); the first settings were kept.

## Decoupling (cells/decap.sp, bench/unit/decap.py)
- **The plan's 1 nF (0.1 mm2) decap was sized from the droop row alone** (0.67 mV at tt against
  35 mV, design review L2). Fix: the droop sweep bench/unit/decap.py replays the lane's own supply
  current into the package and the cell for 30 pF to 1 nF and 0.3 to 3 ohm; 150 pF with 1 ohm
  (0.015 mm2) gives 1.65 to 2.52 mV in the replay and 2.15 mV (tt), 2.32 mV (ff) on the lane. Below
  about 200 pF droop no longer falls with C: it is the 12.5 GHz supply current across Rd (~2.1 mV an
  ohm), so Rd is the trade between that ripple and damping the package resonance.
- **The replay deck stopped with "timestep too small"** at random times. Cause: the cell's wire
  capacitance behind Rd is a sub-fs pole, on which the trapezoidal rule rings. Fix: `method=gear`
  (the 0.2-2 GHz modes are unchanged at a 1 ps step: the tt grid read the same with both methods
  where trap finished) and the lane's currents resampled to 1 ps with `minbreak=1e-14`.
- **wrdata's six digits repeated time stamps**, and measure.droop refused the waveform. Fix: the
  replay writes a binary raw file.

## Peak-distortion model (model/pdm.py, bench/model.py)
- **Pulses of the later streams carried the channel's echo of the earlier steps.** The six streams
  step one after another in one run; the far end's reflection of each step comes back to the pads
  about 1.84 ns later and landed in a later stream's window (2.6 mV in post_e's last period, 2.3 % of
  its peak). Fix: the pulses are taken from the driver's Norton current j = i_channel + v/R + C dv/dt
  at the pads (the echo is in v and i_channel together and cancels), and the channel's linear run puts
  the same R || C back at its input.
- **Crossing phases averaged across the period's wrap.** At 50.1 % duty the falling crossings of ck12
  sit at 79.9 ps modulo 80 ps; a plain mean of t mod T read 63 ps, and the streams were launched
  inside their own slot (the even pulse came out three UIs wide, every preset closed). Fix: circular
  means of the crossing times.
- **Two runs side by side in one folder lost their .spiceinit** (the runner's temporary file is named
  by process id, and the two runs were threads of one process). Fix: every run in its own folder.
- **Supply sensitivity read from one crossing.** A text replacement that missed left the supply runs
  comparing the first pad crossing of each run. Fix: the circular mean of all rising and of all falling
  pad crossings in the window, each against the bench clock.
- **The stored model moved the scores by about 1 mV.** Pulses were kept at 1 ps only for the first
  400 ps of their window, which ends before the far-end cursor (about 950 ps): the cursor was stored at
  4 ps. Fix: the stored fine part starts 100 ps before the pulse's first sample above 0.1 % of its peak.
- **A ten-times wire load on the predrivers' last stage does not move the model's eye.** cells/predrv.sp
  with 960 drain fins a side on outp/outn (the first reading of fault_predrv_load): the model's width at
  1e-12 at tt read 0.486 UI (0.463 UI without it; nominal preset 0.411 against 0.435), far above 0.25.
  Cause: the output-multiplexed driver takes its edges from the select clock, and the slower streams
  still settle before their slots with the model's stream timing. The committed fault is the other
  reading, the load resistors written 2500 ohm for 250: the predrivers' outputs then sit low on both
  sides and the driver gives no current at all (pads at vdd, no crossing); the model bench fails.

## Duty loop on transistors (cells/dcc_cmp.sp, cells/dcc_dac.sp, bench/dcc.py)
- **The binary duty DAC was not monotonic with mismatch** (lane review L1): the dcc bench's first run
  at tt over seeds 0-4 on the old dcc_dac read steps of -2.28 to +2.83 LSB between adjacent codes
  (DAC current at DC). Cause: one-fin unit sources at 1.5 uA in weak inversion (about 33 % a fin) and
  binary bit devices. Fix: three thermometer cells of 16 LSB over four binary cells, 48 slvt fins an
  LSB, cascoded; the same seeds read 0.54 to 1.56 LSB at tt.
- **A steering DAC (constant total current) wrecked the duty at ss**: code -64 read 5.8 % and +63
  65.3 % at ss (tt: 30.3 and 54.5). Cause: 127 units on ip + in at every code pull the dcc's stage-1
  outputs ~40 mV lower, and at ss (vdd 0.665) its limiting stage 2 loses headroom. Fix: sign and
  magnitude again (one side sinks |code| units, code 0 sinks nothing), as the old DAC did.
- **Without cascodes the DAC's own capacitance moved the duty**: 1000-fin unit drains hung on ip or
  in through the switches (up to 200 fF moving with the code); code -64 read 14 % at tt. Fix:
  cascodes (one slvt fin an LSB, gate nb) between the units and the switches.
- **Unequal switch densities stepped a carry by -0.56 LSB with no mismatch** (a 16-unit cell behind a
  2-fin switch sat lower than the binary cells): fixed by the cascodes, which hold every unit's drain.
- **The duty per LSB spread 1.46:1 over the corners with a fixed unit current** (0.28 % at ss against
  0.19 % at ff): the dcc's stage-1 gm falls with temperature. Fix: slvt units on an lvt diode at
  ~1.4 nA a fin (current ratio about exp(dVt / (n kT/q))); read 0.19 % (tt), 0.22-0.25 % (ss),
  0.22 % (ff) per LSB on the seeds. At 0.4 nA a fin the diode's ss current was leakage (its gate at
  13 mV) and the ratio went the wrong way.
- **A code held from a 25 C calibration missed the duty row at 105 C** (dcc bench --held at ss,
  seeds 0-9): 1.58 % at 105 C (seed 5, code 54) and 1.40 % at 0 C (seed 1), 0.78 % at 25 C itself.
  Cause: the DAC's units followed the dcc's stage-1 gm across the corners, where temperature moves
  with process, but not over temperature at one process: the duty per code rose 15 % from 25 to
  105 C and 11 % from 25 to 0 C at ss. Its slvt units sat on an lvt diode at 1.5-3 nA a fin, the
  diode's drain at its own gate (30-115 mV) against the units' 0.2 V, so the drain voltage and
  leakage bent the ratio's exp(dVt / (n kT/q)) law, and the lvt reference stack and the one-device
  PMOS mirror rose 5 and 6 % from 25 to 105 C. Fix: an slvt reference stack, a PMOS mirror of four
  devices in series, lvt units on a diode of 240 lvt and 1040 rvt fins whose rvt share sets the
  temperature law, and unit cascodes that hold every unit's drain at the diode's voltage: 0.83 % at
  105 C and 0.64 % at 0 C on the same seeds. Tried on the way, as the duty per code from 25 to 105 C
  at ss (the DAC's current at an operating point against stage 1's gm read from duty runs): the
  diode's flavours mixed with the units' drains left at 0.2 V, +36 %; lvt units on an lvt diode,
  +36 %; a follower lifting the diode's drain to the units' 0.2 V, +29 % (the ratio flat, the
  one-device PMOS mirror +13 %).
- **The DAC table would not run as one .dc sweep or one transient**: both stopped on "timestep too
  small" at a code change (also with the old DAC), KLU failed to converge at some codes. The table is
  an operating point a code in one run (about 30 s a seed).
- **The short duty transients read ~0.09 % low** (tt): the bias line nb settles over ~6 ns once the
  clock runs (0.46 mV), and the runs start from the operating point. Fix: seed 0's long runs at the
  end codes measure the difference (printed settle_corr_pct) and the bench adds it to the short runs.
- **The comparator in the clock front flipped up to 0.86 mV (ss) away from its .dc offset** (filter lag
  behind that settling in the long runs): the bench's prediction disagreed with the long run by one
  code. Fix: the loop's decision is read on the mean of ck12p - ck12n against the offset, and a
  seed's neighbour code within 0.05 % plus that gap (printed cmp_incircuit_gap_mv) counts as an end
  code too.
- **At ss with doubled wire loads code -64 stops the clock** (seeds 1 and 4 held ck12p low) and the
  duty per LSB reads 0.39 %: the clock path's gain at that corner is about 1.7 times that of tt. The
  bench reads a clock held at one level as 0 % (or 100 %) and prints seedN_clock_stops_at_rail; the
  DAC's LSB is above the 0.25 % budget there (stretch condition, not met).
- **The duty per LSB above was read before the final unit diode (3456 fins for 3072)**: with seed 4's
  reference 25 % strong, ff read 0.274 % a code there. With 3456 fins the five seeds read 0.164-0.200 %
  (tt), 0.200-0.224 % (ss), 0.187-0.237 % (ff), and the range above code 0 fell to +10.0 % for seed 1
  at tt: both limits are met with little to spare (the spread is the reference's mismatch).

## Lane training and the model's planted fault
- **The lane printed decap_area_um2 = 0.** Cause: the density was written as 10 fF per um2 divided by
  1e-12 (F per m2 by mistake), so the area came out in m2 and rounded to 0. Fix: 10e-15 F per um2;
  the lane prints 15000 um2 for 150 pF.
- **fault_predrv_load is not caught.** The load resistors typed 2500 ohm for 250 leave every
  predriver's output low on both sides, the slices carry no current, and the model bench refuses the
  run (no pad crossings; its model also refuses a flat main pulse and a DAC with no current): exit 1
  at every corner. signoff counts that as a crash, and a crash is no catch (checked on a copy with a
  planted case that makes the rtl bench exit 1: "no item ... went from pass to fail"). Two other
  readings were tried on copies at tt: ten times the predriver's output wire load (width 0.486 UI
  against 0.463: the row does not move) and ten times the slices' data-gate wire load (the step run's
  baseline was no longer periodic and the bench refused it). Two more trials at tt on copies: the slices'
  data devices typed 260 fins for 26 (ten times the predrivers' gate load) ran only with the step gap
  widened from 400 to 960 ps and gave 0.386 UI (37.4 mV), above the 0.25 UI row; the main slice typed
  m = 220 stopped the pads switching and the bench refused it. Not fixed: both planted cases stay listed
  in signoff/pending after four recorded attempts; the output-multiplexed driver takes its edges from the select clock, so the
  predriver's speed hardly reaches the eye until the predriver fails outright.

## Crossed corners (bench/crossed.py, `make crossed`)
Each block's shortest bench once at the four crossings of bench/crossed_corners.toml (`make crossed
CROSSED_SKIP=timing,lane`, 2026-12-20, commit 0f3474a with cells and levels as committed; timing and
lane not run). The locked corners pair slow devices with R +15 % and fast devices with R -15 %; the
crossings take the other pairings the specification's ranges allow.
- **Every CML swing falls with R at ss, 105 C, R -15 % (ss_rc), and the model eye with it.** The
  select clock read 0.312 V single-ended at the clock front's block bench (30 fF a side) and 0.225 V
  on the full select net (model bench), against the 0.35-0.45 V cml_latch assumes; the retimer's
  latch outputs 244 mV (258 mV median) against 0.3 V; cml_div2 0.187 V with its high 56 mV under vdd,
  and its por check failed (ck1g56 and ckword one ck6 period apart between por releases: ck6 stayed
  high for 261 ps after one release); model eye width 0.2454 UI against 0.25. At ff, 105 C, 0.665 V,
  R -15 % (ff_hot) the retimer read 278 mV and cml_div2 0.31 V. Cause: every tail copies the ideal
  100 uA reference, so a swing is I x R and falls 15 % with R; slow hot devices give the least I,
  and at 105 C the idle side leaks (highs 30-60 mV under vdd), which shrinks the swing further. Runs
  that split ss_rc, with dcc_cmp's third pair (below): R alone (ss, rfac 0.85, cfac 1.10) gave
  0.2718 UI and 0.225 V of select clock (ss_rc 0.2785 UI), C alone (rfac 1.15, cfac 0.90) 0.4117 UI. Two cml_div2 variants on copies at ss_rc:
  3.6 k loads gave 0.289 V and a por phase spread of 2.07 ps (limit 2 ps; 1.9 ps at ff); 20-fin
  tails gave 0.197 V and ck6 did not start after one por release (at ss too). Not fixed: ck_buf and
  cml_latch are in other work and the bias is shared; a bias whose tail currents follow 1/R (a
  replica of the load resistor) would hold every swing over the resistor spread.
- **Duty error 1.74 % at ss_rc** (limit 1.5 %; 1.09 % at ff_hot, 0.48-0.60 % at ss_cold and ff_rc).
  Cause, read on nominal devices: dcc_cmp's mirror stage balances at its diode's level, ~0.11 V above
  its first inverter's trip, and that reaches the input divided by the two pairs in front, whose
  gain falls to 11 at ss, 105 C, R -15 %: -3.45 mV, 0.58 % of duty at that corner's 230 mV swing
  (-0.88 mV at ss); and the mean of ck12p - ck12n at 50 % duty is +2.76 mV (0.47 %). A third
  resistor-loaded pair in dcc_cmp (gain in front 35 there) gave -1.10 mV, and the dcc bench read
  1.12 % at ss_rc, 0.61 % at ff_hot, 0.44 % at tt and ss (0.66 % before); the model's eye width at
  ss_rc rose to 0.2785 UI. Not in the tree: at ff, seed 0's long run at code 32 sat on the new
  threshold (mean -0.50 mV against a .dc offset of -0.501 mV), dcc_up was undecided at the end of
  the segment and the dcc bench stops there. The mend waits for a bench that counts a tie as either
  code (kept as build/crossed/dcc_cmp_mend.patch, not committed).
- **Return loss 9.68 dB at ff, 0 C, 0.735 V, R +15 %, C +10 % (ff_rc)** (limit 10 dB; driver bench as
  committed). Cause: the pad reads 353 fF a side against ~300 fF that 10 dB allows at 57.5 ohm; the
  fast devices add ~60 fF over the slow ones (293 fF at ss_cold with the same R and C). Not fixed:
  tx_slice is in other work; fewer drain fins on the pad or a series inductance at the pad would do it.
- **On the final output stage (make crossed on 8d30cf1, the cells of 8795299) the divider chain
  stops at ss_rc, and with it the lane and the timing bench** (no ck6 edge in their clock pre-runs);
  the dcc bench stops there on an undecided comparator at seed 0's long run (code 25). The model eye
  at ss_rc rose to 0.317 UI (faster predrivers, the retimer's own clock buffer), the select clock to
  0.258 V. Cause as above (swings I x R with R -15 %); not fixed, listed. Everything else at the
  crossings met its row, lane and timing included, but for the retimer's 278 mV at ff_hot, the
  return loss (9.65 dB, 344.7 fF at the pad) and the divider's por phase spread (2.17 ps) at ff_rc.
- **The divider chain's block bench crashed at every crossing and at tt.** Causes: it still expects
  ck3 to follow ck6's falling edges (the level has toggled ck3 on ck6's rising edges since the lane
  first ran error-free), and the failing comparison is made on arrays of unequal length (a numpy
  error, no FAIL line); in a new folder its two decks (two threads of one process) also raced on
  `.spiceinit`, whose temporary name carries only the process id. Fix: the block bench checks ck3
  against ck6's rising edges and ck1g56, ckword against the faster clock's falling edges (it passes
  at tt again); the runner's temporary name carries the thread too.

- **On the final design (`make crossed` by crossing, 2026-12-21, fd8b132) the block benches of the
  divider chain and the retimer missed at the crossings while the lane met every row there.** Cause:
  they fed their tails from an ideal 100 uA mirror, so their swings still fell with R. Fix: both,
  and the clock front's, on the bias cell's nb_rt and nb_ck (2268f01). Still missed on the bias cell:
  the divider's first ck6 edge comes 5.6 ps late when por falls 4 ps before a ck12 edge (ss_rc,
  ff_rc_hot, ss_rc_cold; its check allows 2 ps over the swept releases, and the cycle is the same),
  and the retimer's least swing at slot centre from its ideal 0.35 V clock, 276 mV at ss_rc and 285
  mV at ff_hot (in the lane at speed its latches swing at least 0.319 V). Return loss at ff_rc
  9.69 dB (344 fF a side), the pad of the fast crossing.

## Output stage timing at its drawn loads (slot and capture margins, wire_out = 2)
Figures below from single d = 0 runs of the timing deck on copies of the tree (ss at dcc code 37,
ff 34, tt 41), then bench/timing.py itself.
- **The retimer clocked straight from the taper stage had 0.24 V of clock at ss.** Moving the
  retimer off the select net onto the taper's output (one stage earlier) put the streams 6.9 ps
  earlier against the select edges (main early -4.7 -> 2.7 ps at ss), but the taper then drove about
  920 gate fins (select buffer, divider buffer, nine latch clocks) from the dcc's weak output and its
  high level sat at 0.59 V (vdd 0.665). Fix: the retimer's own buffer (m = 3.5) and a driver stage for
  the select buffer (m = 4), both off the taper: 0.36 V on ckr at ss, and the select buffer down to
  m = 9 on its lighter net (ck12 0.35 V at ss).
- **Scaling the whole main predriver (m = 1.47) gained only 2.3 ps of early margin at ss.** The main
  streams crossed 6-7 ps after the pre and post streams, and not only in the last stage: their latch
  (fE, gO) drives the next latch and a 44-fin stage 1 (13-14 ps clock-to-q against 10 ps for post's),
  and stage 1 (1250 ohm) added 9 ps; scaling m loads the latch more. Fix: stage 1 at three times the
  current (1.08 mA, 417 ohm) with its 44-fin pair kept, the last stage at 1.47 times (predrv i1, i2).
- **The main last stage at 2.12 mA on its 96-fin pair (22 uA a fin) lost swing**: 505 mV diff at ss
  against 545, the pair no longer steering the whole current from stage 1's swing. Fix: the pair
  scaled with the current (141 fins, 15 uA a fin): 552 mV.
- **With the streams aligned the slot margin is short at ss on the early side and at ff on the late
  side** (post m = 0.5: 10.7 ps early at ss, 9.7 ps late at ff for main with its stage 1 at 2.5x). The
  select path's extra buffer delay moves 5.5-7.1 ps from ff to ss, the retimer-to-slice delay
  20-26 ps: the data arrive relatively earlier at ff. Fix: post m = 0.65 (it settled last at ss),
  pre m = 0.4, the retimer's buffer m = 3.5 (0.5 ps later than m = 4), main stage 1 at 3x: every
  stream within ~0.5 ps of the others: 11.92 / 10.92 / 10.62 ps at tt / ss / ff (bench/timing.py).
- **The 4:2 outputs changed 10-13 ps after the capture pair closed at ff** with the retimer one
  stage earlier and the divider clock two buffers off the taper (capture margin 5.6 ps at ff in the
  CI of 2026-12-20, less with the retimer earlier). Fix: the divider's clock off the select net
  through four light buffers (m = 0.5, 0.5, 0.5, 1; 1.25 mA where two m = 2 stages drew 2 mA): the
  E/O change 34-38 ps after the capture pair closes at tt, 53-64 at ss, 23-26 at ff.
- **The timing bench's a/b launch drifted to 39-41 ps after ck6 falling (45 intended)** once ckd
  came off the select net: its clock-only pre-runs left tx_out and the retimer out, so ck12 and ckd
  ran early there. Fix: stand-ins of their clock loads in the pre-runs (70 fF a side on ck12, 21 fF on
  ckr, by .ac on tx_out and the retimer at tt): 44.7-44.8 ps.
- **The timing bench exited when the capture failed with no added delay** (signoff counts an exit as
  a crash), and its trisection from 0 and 80 ps ran 14 runs a corner. Fix: a search from the d = 0
  run's E/O phase (predicted edges, steps out, bisection to 1 ps), which also brackets a failing
  window that holds d = 0 and prints both margins negative.

## Constant-swing bias (cells/bias.sp) and the slow crossing
Operating points of each kind of CML stack on the bias (bench/unit/bias.py and scratch decks of the
stacks fully steered, 2026-12-20) and the lane's clock pre-run at ss_rc.
- **One-stage amplifiers left the swings 15-50 mV short.** A 5-transistor OTA on each replica, its
  output on the tail gate: at 20 nm its gain is about 5, and moving nb across the corners needed an
  input offset of 6-47 mV at the replica's middle tap (up to 94 mV of swing at ss_rc). Cause: the
  output must sit far from the mirror's own level at most corners. A PMOS source into an NMOS diode
  behind the OTA cut the offset at tt, ss and ff to 5 mV but left 15-21 mV at ss_rc (the replica's
  tail in triode lowers the loop gain, and the source's density moves off the mirror's). Stacked
  (longer) devices in the OTA made it worse (the stacks ate the output range: 30-134 mV). Fix: two
  stages, the OTA with an slvt mirror at 2.5 uA a fin (0.2 V left for its pair) and a PMOS common
  source at the mirror's density into a 60 uA sink, Miller 200 fF: 0.3-5.7 mV of swing at the six
  points, phase margin 51-97 degrees.
- **cml_div2 hung half-steered at ss_rc on the clock path's bias** (mp = mn = 0.50 V, no ck6 edge),
  although the clocks into it swung 0.38 V. Cause: nb_ck follows a replica of ck_buf, a two-high
  stack; cml_div2's three-high stack left its tail at 0.10 V, and its slvt clock switches, 0.17 V
  above their source when off, leaked at 105 C, so neither pair held. Fix: cml_div2 rebuilt as two
  half-size cml_latch stacks (2.9 k, 12-fin pairs, 20-fin rvt clock switches, 16-fin tails) on
  nb_rt, the latch replica's line, with cml2cmos: the divider runs at all six points (0.325 V at
  ss_rc), and the lane runs there error-free.
- **Slot margin 9.09 ps at ss_rc** (early 16.10, late 9.09; row 10). Cause: the stream path (ckr to
  predriver output, 21-27 ps) scales over corners against one buffer of select lag, so the streams
  sit 15.3-19.5 ps after the select edge where 18.7-19.1 ps balances them; the fast passives at ss_rc
  put them earliest. A uniform shift tops out near 10.05 ps (ss early against ss_rc late).

## A dead circuit as a failing figure (design review T3)
- **fault_predrv_load was lost as a crash, not a catch.** The patch stops all six predrivers; the
  model bench refused the run when the pads never crossed ("sel_hi: the pads crossed 0 + 0 times"),
  and the lane divided by a zero eye for model_error_pct. Fix: the model bench reads such an output
  as a closed eye (eye_width_ui 0, exit 0); the lane reads a far end that never locks as height 0,
  width 0 and every sent bit an error, with model_error_pct 100; training in ERROR or a clock
  pre-run with no edge carries on at the nominal preset; the driver reads 0 dB for a code whose
  levels are under 1 mV (on the patched copy post_e code 31 read 0.17 and 0.06 mV, about 9 dB as a
  ratio); the timing bench prints -40 ps margins when its pre-run finds no edge. The fault now reads
  0 UI at tt, ss and ff (model bench on patched copies, 2026-12-20).

## Start-up from zero (bench/unit/startup.py, design review T5)
- **por at 0.40 ns came before any nb had settled from a cold supply.** At 0.40 ns the loop lines
  stood at 0.27-0.33 V and the mirror lines at 0.08 V (tt, final about 0.38 V), and at ss and
  ss_rc the dividers left por with ck1g56 320 ps off the phase a start at the DC operating point
  gives. Cause: every other bench starts at the operating point, where the bias is in place at t = 0;
  from zero even the plain mirror lines need 3.4-6.5 ns to come within 1 %. Fix: the system holds por
  16.048 ns after power-up (stimuli POR_FROM_ZERO); every phase then matches the operating-point start.
- **The nb_rt loop at ss_rc settles slowest (13.9 ns).** Its replica's tail sits at about 0.10 V
  (triode), the loop gain falls to 5 and the loop creeps with a time constant of about 5 ns; this sets
  the power-up por width. The loops also overshoot at tt (nb_ck +10 %, nb_rt +13 % at 1-1.5 ns).
- **A settled-looking line that was still creeping.** With the final value taken as the run's own
  last 1.28 ns, nb_rt at ss_rc read settled at 5.9 ns. Fix: the bench also compares that value with
  the operating point's and reports "not settled" when they differ by more than 0.1 %.
- **Slot margin at ss_rc (9.09 ps) against capture margin at ss.** The streams' timing moves 4.3 ps
  between ss and ss_rc with the resistor spread, which no uniform shift removes, so only wider
  windows help. Two-stage predrivers did not widen them: an 88-fin first pair loaded the latch
  (streams 2.4-3 ps later, 9.0 ps at best); more current in stage 1 (up to 5x) topped out at 10.75
  ps, its 44-fin pair leaving the tail 0.13 V and the swing 0.26 V at ss_rc; more current in pre and
  post's last stages cost 1.3 ps (their 3 k first stage then drives more load); full-speed three-stage
  pre and post ran 2-3 ps ahead of main; msel 8 moved the lead by under 0.1 ps; a select driver at
  m = 2 slowed ck12's edge at ss from 13.7 to 15.1 ps. Fix: three-stage predrivers (main stage 1 on a
  light 27-fin pair at 1.2x, stage 2 at 3.5x on 77 fins, the last at 1.6x on a 15 % wider pair),
  the last tails 6 % above the replica's ratio (the main and pre outputs read 0.296-0.299 V at speed
  at ss_rc at the ratio itself), and a longer retimer-clock lead (select driver m 2.5, retimer buffer
  m 4: 8.7 / 9.9 / 7.7 / 8.1 ps at tt / ss / ff / ss_rc): slot margins 13.62 / 11.04 / 12.13 / 10.98
  ps. The longer lead puts the 4:2 outputs later in the capture window: capture margin at ss 10.88 ps
  (14.60 before). Energy at tt 0.966 pJ/bit (lane by hand): the predrivers and output stage draw
  15.62 mA where they drew 13.04.

## The duty corrector's limiting stage (cells/dcc.sp)
- **The limiting stage swung 0.22-0.28 V at speed** at the six points (bias-point bench), under the
  0.3 V of a CML net. Cause: stage 1 swung 0.18-0.20 V on its 800 ohm loads, and stage 2 switches
  fully only on about 0.25 V; larger stage-2 devices and more current (750 ohm, 64-fin pair and tail:
  0.306 V at tt, 0.257 V at ss_rc) did not help. Fix: stage 1 on 1.22 k with a 36-fin tail (0.25-0.30
  V), stage 2 an slvt pair on a 507 uA tail into 950 ohm: 0.31-0.39 V. Behind an lvt stage-2 pair the
  tail left saturation at code -64 at ss with R -15 % (ip pulled 0.1 V down by the DAC), which
  stretched one seed's duty per code to 0.267 %; slvt keeps it at most 0.245 %.
- **The dcc bench stopped on a comparator left between the rails** (CI run of 5afc068, tt, seed 0,
  code 38 at the end of its verify segment): the loop's end code sat on the comparator's threshold.
  Fix: such a segment is a tie, counted as either decision, and the code past it counts toward the
  duty error as well.
- **The driver bench ran past its 15 minutes at ff** in the same CI run (the machine fully loaded);
  it now has 30.
- **fault_dac_msb was not caught in the clean-clone CI run of bb6070b**: on the patched copy the
  driver bench stopped at tt in ngspice ("Transient op failed, timestep too small") and printed no
  reversals, so emphasis_reversals never went from pass to fail. Cause: a group of four codes whose
  .dc found no point in either pass (post 24-27, seed 1, odd slot, at index 49, a stream crossing
  its balance). With the bias cell in the deck, the replica loops' gain sits in Newton's matrix, and
  KLU reported singular matrices on the DAC's gate nodes. The unpatched design came through only
  because its second pass happened to converge, and at ff eight of the twelve sweeps fell back to it.
  Fix: nb_pd and nb_dac are held at the bias cell's own operating point per seed (both lines end on
  gates; only tx_out's gate tunnelling current is left out: every level within 0.2 mV and every
  de-emphasis within 0.002 dB of the CI run's at tt and ff). The first pass now uses the sparse
  solver, and a group that still aborts reruns with each ramp step cut in four. A whole bench run
  took 310 CPU-s at tt and at ff, and the patched copy at tt reads 2 reversals
  (`python3 bench/driver.py --corner tt`, by hand, 2026-12-21).

## CI time (design review T6)
- **CI ran 51.2 minutes and 282.0 CPU-minutes on bb6070b**, past 45 and 200. Causes: the driver
  bench's DC sweeps with the bias cell in the deck (at ff eight of its twelve sweeps fell back to the
  second pass, 970 s of wall time a run, and it runs ten times with the planted faults), the dcc
  bench's DAC table (128 operating points from scratch through the bias cell's loops, 57 CPU-s a
  seed, five seeds a run and once in every model build), and the duty transients at a 0.5 ps step.
  Fixes: nb_pd and nb_dac held at the bias cell's own operating point in the driver's sweeps, with
  the sparse solver first (310 CPU-s a driver run at tt and at ff); nb_ck held the same way for the
  DAC table (13 CPU-s a seed, within 1.3 ppm); the duty transients at 1 ps (at ff every figure
  within 0.002 % of duty, 380 CPU-s a dcc run where 584). Clean-clone CI: 38.8 minutes and 222.1
  CPU-minutes on fd8b132 and 34.5 and 209.0 on c575c17, each with by-hand crossed-corner runs at the
  lowest priority beside it; 33.3 and 190.3 on dffcf87 (1 ps duty steps) with the machine to itself. Held bias levels tried for the model's tail DAC table saved 7 CPU-s a
  build and moved its currents by up to 1.4 uA, so that one was not taken.

- **CI ran 53.1 minutes and 289.4 CPU-minutes on 064a61b**, with the logic's flow new in it (and a
  one-thread flow run by hand beside it). Causes: the flow's 39.7 CPU-minutes (detailed routing of
  4,600 asap7 cells about 31 of them; one thread gave 38.5 in all, so threads cost nothing), and its
  place in signoff's order: it started 15 to 22 minutes in and ended on CI's tail 26 minutes later,
  before the faults' 9.5 minutes; the corner runs beside it ran longer on the busier machine. Fix so
  far: routing on four threads: 47.2 minutes and 307.9 CPU-minutes on 31faf53 with the machine to
  the project alone (the flow 18.8 minutes and 42 CPU-minutes; every ngspice run took more CPU than on
  dffcf87, a dcc run 487-532 CPU-s against about 380, with the same figures). Not met (ci_time in
  `signoff/pending`).

- **The emphasis sweeps cost 294 CPU-s a corner** (the driver's DC sweeps on their own), and the two
  planted DAC faults rerun them at three corners each. Cause: every sweep point took about 80 Newton
  iterations however close its neighbour: with ramps of 1 / 1 / 3 points in place of 5 / 4 / 10, or
  groups of 32 codes in place of 4, a sweep cost the same. Fix: the sweeps run on tx_out without its
  predrivers, the slice inputs held at each seed's predriver levels from two operating points of the
  whole tx_out (111 CPU-s at tt; every level within 0.16 mV, every de-emphasis within 0.012 dB of the
  whole deck, about what the ramp points alone move under ngspice's default tolerances).
- **The lane's operating point was found twice.** spice.nodesets wrote a .op card and `run` in its
  control section; in batch mode ngspice ran the card's analysis before the control section as well
  (48 CPU-s at tt, 26 of them before `run`). Fix: the op command alone (30 CPU-s, the same node
  voltages). The timing bench's operating point goes through the same function.
- **A later first probe of the capture search saved nothing.** With the capture pair's effective setup
  at 1.0 ps the late edge fell 2.5-3 ps before the first probe at tt and 2.5 ps after it at ss, so
  moving the probe 2.5 ps later (setup -1.5 ps) hit ss and missed tt by 5.5 ps. Reverted: the search
  keeps its seven runs a corner at tt and ss (the light d = 0 check among them).
- **Duty transients at a 2 ps step moved the duty error.** At tt the worst seed read 0.741 % where the
  1 ps runs read 0.568 % (single seeds by up to 0.17 %) and the verified code moved by one. Kept at 1 ps.
- **KLU failed at ff.** On the large decks it cut the CPU time to 60-90 % at tt with the same
  waveforms (within 0.1 fs and 50 nV), and on the dcc's DAC table it fell back to ngspice's transient
  operating point and ran past ten minutes. In a clean-clone CI run of 46b0643 every ff run that used
  it stopped: the timing deck on "timestep too small" at the bias cell's gck at 0.48 ns, the model's
  DAC operating points (in the model and lane benches) on "timestep too small" at iref. Reverted: every
  deck on ngspice's default solver, as before, where they pass at every corner.
- **The flow's detailed routing slows every ngspice run beside it.** A 100-point DC deck took 6.2 CPU-s
  alone, 6.3 with four copies at once, 7.1 with eight, and 8.7 with four beside the router on two
  threads (by hand, 2026-12-21; the same deck alone read 5.4 CPU-s half an hour earlier, so the host
  itself varies by about 15 %). The router's own CPU time does not fall with fewer threads (24.2
  CPU-minutes on two, 24.0 on four, by hand), so the flow routes on two and its idle threads sleep.
- **CI within its budget again.** The clean-clone `.ci/run` of 218e7c5 (empty HOME, the shared files
  beside it, 2026-12-21) took 26.9 minutes wall and 185.0 CPU-minutes, where 31faf53 took 47.2 and
  307.9, with every figure the same but the de-emphasis rows. What changed: the de-emphasis sweeps on
  their own short bench on tx_out without its predrivers, which the two DAC faults rerun (the faults
  took 5.0 minutes where they took 11.7); one operating point where two; the flow first in signoff's
  order (the lock's) on two routing threads, the spec runs' tail at 21.1 minutes. The run of 46b0643
  before it stopped on KLU at ff (above) and gave no time.
  A second clean-clone run on d9dd78d, the same benches, printed the same figures in 23.8 minutes and
  160.3 CPU-minutes.

## The pad at the fast crossing and the echo channel (design review T2, T4)
- **Return loss missed 10 dB at ff_rc.** The pad read 9.50 dB with 363 fF a side at 57.5 ohm (CI run
  of 218e7c5). Cause: about 200 fF of the six data devices' drains, their source nodes seen through the
  on pair in triode, and their wire load sat on the pad beside its own 165 fF. Fewer drain fins were
  not an option, since every device is already sized for its tap's full scale only (R7). Fix: a
  bridged T-coil at each pad (cells/tcoil.sp) with the drains at its centre tap and the pull-up at its
  far end, 0.50 nH end to end, k = 0.5, Q = 8. The driver bench read 14.65 dB at ff_rc, 19.99 / 15.83
  / 21.83 dB at tt / ss / ff (signoff sim of d07b71d), and the model's eye widened at every corner.
- **The model's step runs saw the channel's echoes.** Over a channel with connectors the pads' voltage
  carries the echo 2-6 ns after each step, and the on pair in triode turns it into current, so the
  Norton current at the pads did not cancel it. Fix: the step runs drive a matched 50 ohm load, the
  Norton current is sensed at the drains (the T-coils' centre taps), and the output network (tcoil,
  tx_term) and the channel enter only in the linear run.
- **The first pad check read 5.4 mV at tt.** The select clock's ripple at the pads (about 4 mV at
  12.5 GHz) is periodic before and after the steps, and the model keeps it as its mean level v0.
  Fix: the check takes the first period's difference off as a periodic waveform, not as its mean
  (1.06 mV at tt, by hand on the same runs).
- **fault_pre_sign stopped in the first CI run with the T-coils.** Its patch still named txp and txn
  as the pre slice's drains, so it no longer applied to lane/tx_out.sp (clean-clone CI run of
  d07b71d: faults ERROR, 5 of 6). Fix: the patch on the drain nets dp and dn (a8dcf56, caught in its
  CI run).

## The receiver slice (rx_lane, bench/lane.py --far-end rx)
- **The lane with the receiver found no operating point.** gmin and source stepping and ngspice's
  transient operating point all failed on the lane with rx_lane (SPARSE and KLU), and on rx_clk with
  rx_des alone, while rx_des alone with ideal clocks, rx_clk alone and the transmitter alone each
  converged. Cause: the deserializer's dividers and flops driven from rx_clk's CMOS drivers left the
  matrix singular on the way (ngspice named the flops' internal nodes). Holding the four sampler
  clocks with .ic made the receiver alone converge, not the whole lane; .nodeset lines from each die's
  own point did not either. Fix: each die's point found on its own (the transmitter with the ideal far
  end, the receiver with its pads held at the levels that gives), every node held with .ic while the
  lane's transient solves the rest with KLU (rx_nodesets in bench/lane.py).
- **The CDR did not lock on the first receiver model.** 33 of 48 lock cases failed and training
  stopped in CDR at tt. Cause: rxclk's phase table indexed the edge PI's delays by the data PI's code,
  16 codes off, so the model put the edge samples in the eye. Fix: the edge delays indexed by the edge
  PI's own code; 0 lock failures and 0 slips at tt, ss and ff (by hand).
- **rxclk's first divider check reported a stop at one code a divider.** Each code's window was one
  6.25 GHz period while the phase moves 1.25 ps a code, so a window sometimes held one edge. Fix: the
  check reads every half period of each divider through the stepping (79.0-82.5 ps at tt).
- **The first CI run with the receiver ended FAIL on three pending rows.** The receiver's rows at the
  slow crossing stayed in `signoff/pending` until a run showed them; in the clean-clone run of
  93fc4a1 they were met (0 errors, 75.93 mV, 0.321 UI) and signoff refused the rows with nothing
  failing under them. Every one of the 55 spec items and 9 faults passed in that run. Fix: the rows
  left the list.
- **The CDR cases came out differently in Verilator.** On the same receiver model and seeds, Verilator's
  run of the 48 cases ended with other codes and MISSION word counts than Icarus's, though the printed
  rows agreed. Cause: the harness read the PI signs and dp_rst_rx on the falling edge of ck1g56_rx,
  where both change (dp_rst_rx with ckword_rx), and took the CTLE code in a ckword_rx callback of the
  same step. Icarus hands a callback the values from before that edge's updates and Verilator those
  after, and the order of the two callbacks set the code a window was decided at. Fix: rx_tb holds
  the signs and dp_rst_rx from the rising edge (line_view) and the line takes the CTLE code once the
  step settles. Both simulators then gave every case of the Icarus run before the change, field for
  field (tt model of a lane run, by hand, 2026-12-22).
- **The lane without the clocks' breakpoints read the eye at ss 1.2 mV low.** With the bench clock and
  the receiver's I and Q as B sources (no breakpoint at their corners) and ngspice's default
  truncation tolerance (trtol 7), the far-end eye at ss read 66.13 mV and the receiver's 113.53 mV,
  against 67.32 and 115.21 in a 1 ps run and 67.03 and 114.83 before. Cause: each breakpoint had
  restarted the integration in first order with small steps at every clock corner, which is where
  the lane switches; without them the step was set by a truncation error seven times looser than
  its estimate. Fix: trtol 3 in the lane's transient, 67.05 and 114.81 mV at ss at 5986 time points.
- **The link run did not reach half its CPU.** 2 ps steps without breakpoints bring the transient from
  about 9200 time points to about 6000 and the run to 61-66 % of its CPU (before and after side by
  side, tt and ss). Attempts at fewer points, each against a 1 ps run (run history, Step control):
  3 and 4 ps steps with breakpoints (the receiver's eye 1.4 mV high at tt at 4 ps), without them at
  trtol 7 and 3 (0.7 to 1.2 mV low at ss), trtol 1 at 4 ps (1488 of 6019 points rejected, more CPU),
  gear integration (1.7 mV low at ss) and looser abstol and vntol (the same iterations). Cause:
  device evaluation is 90 % of the transient and every iteration evaluates all 4799 transistors;
  the receiver's eye carries about 1 mV of step error at 2 ps, so coarser steps move it past the
  0.5 mV that the issue allows. Later (3e4bb68): Newton's tolerances at 0.5 % or 1 mV (spice.NEWTON)
  cut the iterations by 23 to 28 % with every figure within 0.18 mV, and the run ends 0.3 ns sooner;
  before and after side by side, 1414.1 -> 781.0 CPU-s at tt and 1448.1 -> 838.8 at ss (55 and 58 %).
  Open: pending lane_cpu_half.
- **The first CI run of the faster lane failed rx_model_agreement_ss_rc (20.09 % against 20).** The
  far-end eye at ss read 66.13 mV where the same deck reads 67.05. Cause: the operating-point search
  had been changed to try source stepping first on every deck; on the transmitter's lane deck at ss it
  found another DC state than the whole search (the serializer's flop f6b 0.66 V apart, 1424 nodes
  more than 10 mV apart), and the lane's transient started from it. At tt both searches found the
  same point. Fix: source stepping first only on the receiver's held deck, where it finds the whole
  search's point to the last digit at tt; the transmitter's decks keep the whole search.
- **The lane at ss diverged from its start with the receiver's data PI at code 10.** A trial that ran
  rx_clk's 64-code run with I and Q as B sources (or at looser Newton tolerances) moved its phase
  table at ss by 0.06 ps (0.4 ps), and the receiver's training on that table chose data code 10 where
  the CI run's table gives 9 (the edge code 25 in both; `rxtrain.train_rx` on the CI run's ss model
  with each table, 2026-12-22). The lane at ss at code 10 then read 160 receiver errors, a far-end
  eye of 60.2 mV against 67.06 and ck1g56_rx's first period 714 ps: at 0.84 ns, before any bit
  arrives, rx_term's current rose from 1.5 to 28 mA, rxp fell to -3.6 V and the receiver's supply to
  0.2 V within 30 ps, and the pads' common mode took 2 ns to settle. The same deck at ngspice's
  default tolerances did the same (60.3 mV, 160 errors). Cause: not found; rx_term is two 50 ohm
  resistors and the pads' capacitance, so a pad 3.6 V below ground points to the simulation rather
  than the circuit (not shown), and the training sits on the boundary between codes 9 and 10 at ss. Fix: none yet; the
  rx_clk run keeps its pulse sources and default tolerances, so the lane at ss still trains to code
  9. Open: pending lane_start_ss_pi10.
