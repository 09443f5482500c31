sprtx design review
===================

Each finding of the design reviews (R of the plan, S of its second pass, L of the first transistor
lane, T of the trained lane at its drawn loads, X of the receiver's plan) with its failing case, the
fix, the test or run that covers it here and its status. The reviews graded only the receiver's
findings; the others carry no grade. "CI" is the clean-clone CI run of a8dcf56 (2026-12-21) unless
a row names another run. Open items stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 20 24 18

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - R1
     - reset stops the sequencer's own clock
     - --
     - por sets the dividers once; dp_rst touches no clock
     - rtl bench ``power_up_and_restart_reach_mission``, ``reset_outputs_never_x``; the lane runs
       ck1g56 and ckword through dp_rst
     - done
   * - R2
     - retimer capture window; missing ports between the tree and the retimer
     - --
     - capture pair on one phase of its own clock; ser_mux2 y and yb
     - timing bench capture_margin; planted fault_capture_phase (release only)
     - met, 10.83 ps worst (ss, CI)
   * - R3
     - duty loop sign, settling and bench method
     - --
     - one sign convention, a wait of three filter time constants, duty per code by transient
     - dcc bench over seeds 0-4; planted fault_dcc_sign
     - met, duty error at most 0.67 % (CI); fault caught
   * - R4
     - post de-emphasis sweep on a 0.036 dB margin and past the headroom
     - --
     - 0.16 and 0.12 mA units, every code's levels checked
     - emphasis bench; planted fault_dac_msb, fault_pre_sign
     - met, step at most 0.357 dB, no reversal (CI); faults caught
   * - R5
     - slot alignment measured where it cannot be seen
     - --
     - slot margin from waveforms at the slices
     - timing bench slot_margin
     - met, 10.95 ps worst (ss, CI)
   * - R6
     - a self-seeding PRBS checker passes a dead lane
     - --
     - decisions against the sent sequence, latency by correlation, bits counted after lock
     - tests/test_measure.py; the rtl bench's checker cases; lane_bits
     - done
   * - R7
     - return loss holds only at single wire load
     - --
     - pad budget at doubled load; each data device sized for its own tap
     - driver bench at every corner and at ss with wire = 2
     - met, 15.83 dB worst of the locked corners (CI)
   * - R8
     - the duty budget gave the comparator all of the 1.5 %
     - --
     - comparator at most 1.0 %, quantisation and ripple 0.25 % each
     - dcc bench over seeds 0-4
     - met at the locked corners; the step exceeds 0.25 % with every wire load doubled (pending)
   * - R9
     - training goes to MISSION on missing or meaningless scores
     - --
     - score rules and ERROR paths with time-outs
     - rtl bench tap and sequencer cases; planted fault_no_score_timeout
     - done
   * - R10
     - the 12.5 GHz clock power was under-counted
     - --
     - budget stage by stage
     - the lane prints each block's supply current
     - done, clock 10.67 mA against 9.0 at tt (CI)
   * - S1
     - no row times the hand-off from the logic to the 16:8 stage
     - --
     - the flow's SDC holds d inside the stage's window
     - ``make window``: the lane at -100 and +275 ps (aa1d508)
     - met
   * - S2
     - a slot margin found by bit failure passes with data changing inside the slot
     - --
     - settled data through the whole slot
     - timing bench's method
     - done
   * - S3
     - the duty counter and its DAC may read different signed codes
     - --
     - one two's complement code
     - dcc bench drives the DAC with the RTL loop's own code
     - done
   * - L1
     - duty DAC not monotonic at its mid-scale carry
     - --
     - binary and thermometer segments, cascoded units
     - dcc bench steps and range over seeds
     - met at the locked corners; doubled wires pending
   * - L2
     - decoupling not sized, area not reported
     - --
     - droop sweep; area printed
     - bench/unit/decap.py; lane decap_area_um2
     - done, 150 pF, 15000 um2
   * - L3
     - one duty code at every corner
     - --
     - the duty loop trains at each corner
     - lane ck12_duty_pct
     - done
   * - L4
     - the driver bench's select clock is stronger than the lane's
     - --
     - the clock front on transistors drives the driver and emphasis benches
     - driver and emphasis print the ck12 levels they ran with
     - done
   * - L5
     - wire-load conventions not held everywhere
     - --
     - every net by cells/README.md
     - cells mended (0f3474a)
     - done
   * - L6
     - the timing bench repeats the lane's stimulus
     - --
     - one module of bench stimuli
     - bench/stimuli.py
     - done
   * - T1
     - the lane stops at ss with R -15 %, C -10 %
     - --
     - constant-swing bias, headroom given back in the stacks
     - locked ss_rc rows; bench/unit/headroom.py
     - met; the dcc's linear first stage swings 0.247-0.292 V (pending)
   * - T2
     - return loss misses at ff, 105 C, R +15 %, C +10 %
     - --
     - a bridged T-coil at each pad, the drains at its centre tap
     - driver bench, rows ``*_ff_rc``
     - met, 14.65 dB at ff_rc (CI)
   * - T3
     - a dead circuit crashes its bench instead of failing its row
     - --
     - a dead output reads as a closed eye and every bit an error
     - tests/test_lane.py; planted fault_predrv_load
     - done
   * - T4
     - the model refuses a channel with connector echoes
     - --
     - step runs into a matched load; the channel only in the linear run
     - ``make echo`` over ch14echo
     - met, 0 errors at tt and ss, model within 2.51 % (d07b71d)
   * - T5
     - por released before the bias settles from zero
     - --
     - por after every nb is within 1 %
     - bench/unit/startup.py
     - done
   * - T6
     - the crossings' rows take CI past its CPU budget
     - --
     - doubled wires to a make target; listed faults at release only
     - CI prints its times
     - met for the transmitter, 25.4 minutes and 122.8 CPU-minutes (CI); with the receiver 42.5
       minutes and 235.1 CPU-minutes (CI of 93fc4a1, pending ci_time)
   * - X1
     - no single clock phase captures all four sampler outputs
     - high
     - each stream's first 1:2 on a clock divided from its own sampler clock; the trees join at
       3.125 GHz
     - bench/unit/rx_des.py (captures and margins at tt, ss, ff); the lane's rx rows
     - met by hand: 0 errors in 128 bits, 25-45 ps either side at tt, ss, ff; block bench by hand
       only (pending rx_des_bench_ci)
   * - X2
     - the divider on the PI stops at mid-quadrant codes
     - high
     - gain stages on I and Q, two limiting stages after each PI, the dividers fed from them
     - ``python3 bench/rxclk.py --corner tt --dividers``
     - met at tt: every divider toggles every 79.0-82.5 ps through all 64 codes (49b5bce)
   * - X3
     - the sampling-instant budget does not close
     - high
     - the logic trains the data-to-edge offset after lock
     - rtl bench offset case; lane rx_phase_margin
     - met: 0.281 / 0.221 / 0.332 / 0.321 UI at tt / ss / ff / ss_rc (CI of 93fc4a1)
   * - X4
     - with its latency the CDR dithers over 5 to 6 codes
     - medium
     - latency stated (8 cycles); proportional step 1/16 code a cycle
     - rtl bench ``rx_loop_latency`` and tracking cases; lane cdr_lock, cdr_slips
     - met on the model: 0 of 48 lock failures, 0 slips at every corner (CI of 93fc4a1); dither 2.18 codes at +200 ppm
       on the rtl bench's front-end model (pending review_X4_dither)
   * - X5
     - the receiver's runs do not fit in CI
     - medium
     - the receiver is the lane's far end; the CTLE in the model from one .ac deck
     - the lane with the receiver; CI's times
     - built: 0 errors in 160 bits at tt, ss, ff and ss_rc (CI of 93fc4a1); the lane with the
       receiver costs about 29 CPU-minutes a corner (pending ci_time)
