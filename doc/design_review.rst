sprtx design review
===================

Each finding of the design reviews, with its failing case, severity, fix and the test or run that
covers it. R are the plan's findings, S its second pass, L the first transistor lane's, T the trained
lane's at its drawn loads and X the receiver plan's. Only the receiver's findings were graded. A
figure in the status column comes from the clean-clone CI run of 04824b4 (2026-12-22) unless the cell names another run. Open items stand
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 22 22 18

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R1
     - reset stops the sequencer's own clock
     - --
     - por sets the dividers once, dp_rst touches no clock
     - rtl bench ``power_up_and_restart_reach_mission``, ``reset_outputs_never_x``
     - done
   * - R2
     - retimer capture window, missing ports between tree and retimer
     - --
     - capture pair on one phase of its own clock; ser_mux2 y and yb
     - timing bench capture_margin; fault_capture_phase (release only)
     - met, 10.83 ps worst
   * - R3
     - duty loop sign, settling and bench method
     - --
     - one sign convention, a wait of three filter time constants
     - dcc bench, seeds 0-4; fault_dcc_sign
     - met, duty error 0.67 % worst; fault caught
   * - R4
     - post de-emphasis sweep on a 0.036 dB margin and past the headroom
     - --
     - 0.16 and 0.12 mA units, every code's levels checked
     - emphasis bench; fault_dac_msb, fault_pre_sign
     - met, step 0.357 dB worst, no reversal; faults caught
   * - R5
     - slot alignment measured where it cannot be seen
     - --
     - slot margin from waveforms at the slices
     - timing bench slot_margin
     - met, 10.95 ps worst
   * - R6
     - a self-seeding PRBS checker passes a dead lane
     - --
     - decisions against the sent sequence, bits counted after lock
     - tests/test_measure.py; checker cases; lane_bits
     - done
   * - R7
     - return loss holds only at single wire load
     - --
     - each data device sized for its own tap
     - driver bench at every corner
     - met, 15.83 dB worst locked corner
   * - R8
     - the duty budget gave the comparator all of the 1.5 %
     - --
     - comparator 1.0 %, quantisation and ripple 0.25 % each
     - dcc bench, seeds 0-4
     - met at the locked corners; open at doubled wire load
   * - R9
     - training reaches MISSION on missing or meaningless scores
     - --
     - score rules and ERROR paths with time-outs
     - rtl bench tap and sequencer cases; fault_no_score_timeout
     - done
   * - R10
     - the 12.5 GHz clock power was under-counted
     - --
     - budget stage by stage
     - lane prints each block's current
     - done, clock 10.65 mA at tt against 9.0
   * - S1
     - no row times the hand-off from the logic to the 16:8 stage
     - --
     - the flow's SDC holds d inside the stage's window
     - ``make window`` (aa1d508)
     - met, error-free at -100 and +275 ps
   * - S2
     - a slot margin found by bit failure passes with data moving in the slot
     - --
     - settled data through the whole slot
     - timing bench
     - done
   * - S3
     - duty counter and DAC may read different signed codes
     - --
     - one two's complement code
     - dcc bench drives the DAC with the RTL loop's code
     - done
   * - L1
     - duty DAC not monotonic at its mid-scale carry
     - --
     - binary and thermometer segments, cascoded units
     - dcc bench, steps over seeds
     - met at the locked corners; open at doubled wire load
   * - L2
     - decoupling not sized, area not reported
     - --
     - droop sweep; area printed
     - bench/unit/decap.py; lane decap_area_um2
     - done, 150 pF in 15000 um2
   * - L3
     - one duty code at every corner
     - --
     - the duty loop trains at each corner
     - lane ck12_duty_pct
     - done
   * - L4
     - the driver bench's select clock is stronger than the lane's
     - --
     - the clock front on transistors drives the driver bench
     - driver and emphasis print their ck12 levels
     - done
   * - L5
     - wire-load conventions not held everywhere
     - --
     - every net by the cells' conventions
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
     - met; the dcc's linear stage swings under 0.3 V (open)
   * - T2
     - return loss misses at ff, 105 C, R +15 %, C +10 %
     - --
     - a bridged T-coil at each pad
     - driver bench at ff_rc
     - met, 14.65 dB
   * - T3
     - a dead circuit crashes its bench instead of failing its row
     - --
     - a dead output reads as a closed eye, every bit an error
     - tests/test_lane.py; fault_predrv_load
     - done
   * - T4
     - the model refuses a channel with connector echoes
     - --
     - step runs into a matched load, the channel in the linear run only
     - ``make echo`` over ch14echo (d07b71d)
     - met, 0 errors at tt and ss
   * - T5
     - por released before the bias settles from zero
     - --
     - por after every bias line is within 1 %
     - bench/unit/startup.py
     - done
   * - T6
     - the crossings' rows take CI past its CPU budget
     - --
     - doubled wires to a make target; two faults at release only
     - CI's printed times
     - open, 214.1 CPU-minutes with the receiver
   * - X1
     - no single clock phase captures all four sampler outputs
     - high
     - each stream's first 1:2 on its own clock's divider
     - bench/unit/rx_des.py; the lane's receiver rows
     - met by hand, 25-45 ps either side; block bench outside CI (open)
   * - X2
     - the divider on the PI stops at mid-quadrant codes
     - high
     - gain stages on I and Q, two limiting stages after each PI
     - ``bench/rxclk.py --dividers`` (49b5bce)
     - met at tt through all 64 codes
   * - X3
     - the sampling-instant budget does not close
     - high
     - the logic trains the data-to-edge offset after lock
     - rtl bench offset case; lane rx_phase_margin
     - met, 0.221 UI worst
   * - X4
     - with its latency the CDR dithers over 5 to 6 codes
     - medium
     - latency 8 cycles, proportional step 1/16 code
     - rtl bench loop cases; lane cdr_lock, cdr_slips
     - met on the model; 2.18 codes on the rtl bench (open)
   * - X5
     - the receiver's runs do not fit in CI
     - medium
     - the receiver is the lane's far end; the CTLE in the model from one .ac deck
     - the lane with the receiver; CI's times
     - built; CPU budget open (T6)
