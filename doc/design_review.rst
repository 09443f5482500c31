sprtx design review
===================

Each finding of the design reviews, with its failing case, severity, fix and the test or run that
covers it. R are the plan's findings, S its second pass, L the first transistor lane's, T the trained
lane's at its drawn loads, X the receiver plan's, Y the review of the link, Z the second reading
of its plan changes, V the review after the landings of CI's cost, W the reading of the start rule
and S-parameter channels, and H the duty code held over temperature. Only the receiver's, the link's and the V and W findings were graded. A
figure in the status column comes from the clean-clone CI run of 6964d00 (2026-12-23) unless the cell names another run. Open items stand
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
     - met, 11.80 ps worst
   * - R3
     - duty loop sign, settling and bench method
     - --
     - one sign convention, a wait of three filter time constants
     - dcc bench, seeds 0-4; fault_dcc_sign
     - met, duty error 0.68 % worst; fault caught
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
     - met, 10.94 ps worst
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
     - done, clock 10.66 mA at tt against 9.0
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
     - open, 159.5 CPU-minutes and 28.2 minutes wall; 144.5 to 168.9 and 26.3 to 29.9 in the runs of 3eace7b, 957bd2d and 8cf11c7 (ci_time)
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
     - met, 0.229 UI worst (ss)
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
   * - Y1
     - bits before the first 16 agreeing bits are never counted
     - medium
     - latency from the whole record's correlation; every sent bit counted from the lane's start-up (SENT_FROM)
     - tests/test_rxlane.py, test_measure.py and test_lane.py early-flip cases
     - done; 160 of 160 bits at both ends at every corner
   * - Y2
     - the phase margin would hide a skew between the two data-sampler clocks
     - low
     - each data sampler's margin at its own clock pin (D0 on ckd, D1 on ckd_b)
     - tests/test_rxlane.py skew cases; lane rx_phase_margin, rx_d0/d1_from_centre_ui
     - done; 0.290 / 0.229 / 0.321 / 0.358 UI at tt / ss / ff / ss_rc
   * - Y3
     - the model samples 1 to 5 ps away from where the transistors sample
     - high
     - the sampler's decision delay and its clock path in the model's instant
     - lane rx_instant_error_ps
     - open (review_Y3_sampling_instant)
   * - Y4
     - the model's far end and its samplers are ideal
     - medium
     - rx_term and the CTLE's input in the model; the samplers' worst-seed offsets
     - lane rx_model_error_pct at every corner
     - open (rx_model_far_end)
   * - Y5
     - the receiver's energy is never held against its die's total current
     - low
     - every sensed current a load, their sum within 1 % of the die's supply, both dies
     - tests/test_rxlane.py energy cases, test_measure.py supply_sum cases
     - done; every lane run closes within 1 % (the bench fails otherwise)
   * - Y6
     - CI's cost with the receiver is twice the plan's
     - high
     - the link run without the clock sources' breakpoints, at Newton's tolerances of 0.5 % or 1 mV and 0.3 ns shorter, the model's waves without np.convolve, source stepping first, the CDR cases in Verilator; the timing search in fewer runs, its decks at the same tolerances
     - CI's printed times; ci_time
     - open: 159.5 CPU-minutes and 28.2 minutes wall (6964d00), 144.5 to 168.9 and 26.3 to 29.9 before it (3eace7b, 957bd2d, 8cf11c7); the link run at 55-58 % of its CPU (lane_cpu_half)
   * - Y7
     - the transmitter's hand-off has no margin beyond its row at ss
     - high
     - a trimmed launch chosen at bring-up
     - timing capture_margin; make wire2
     - open (review_Y7_capture_trim, wire2_lane_ss)
   * - Z1
     - the CPU plan does not add up
     - high
     - one table of CPU a bench in the run history; the deserializer's margins from the lane's run
     - CI's printed times
     - table in the run history (Simulation cost in CI); open (ci_time)
   * - Z2
     - a capture trim cannot give the slot margin at doubled wires
     - high
     - the trim on the 4:2 stage's clock, the slot margin reported
     - make wire2
     - open (wire2_lane_ss)
   * - Z3
     - two capture phases, chosen before the duty loop, fail rows
     - medium
     - a trimmed delay in steps of at most 8 ps chosen after the duty loop
     - timing capture_margin at the chosen setting
     - open (review_Y7_capture_trim)
   * - Z4
     - a bound on the sampling instant's distance from the eye's centre cannot be met
     - medium
     - the model's instant against the transistors' in the same eye; D0, D1 and their spacing printed
     - lane rx_instant_error_ps
     - D0 and D1 printed; the rest open (review_Y3_sampling_instant)
   * - Z5
     - the sampler's input-referred noise cannot come from .noise
     - medium
     - a transient S-curve with a seeded noise source, its fit with a known answer
     - make rxnoise
     - open (review_Z5_sampler_noise)
   * - V1
     - the lane's start holds the channel's nodes and throws the pads outside the rails
     - high
     - only the dies' own nets held; the channel solved in the operating point; no figure from a run whose pads or supplies leave the rails
     - lane start_excursion_mv; the ss data-code-10 case
     - open (review_V1_lane_start, lane_start_ss_pi10)
   * - V2
     - at ss the data samplers' clocks cross 7 ps before the eye's centre
     - medium
     - the model's instant with the sampler's delay; the phase margin at the sampler's own instant
     - lane rx_instant_error_ps
     - open (review_Y3_sampling_instant)
   * - W1
     - the held pad levels come from the wrong far end
     - low
     - the transmitter's point with the receiver's own DC termination
     - lane's largest held-to-solved pad difference
     - open (review_V1_lane_start)
   * - W2
     - the channel checks see only S21's main cursor
     - high
     - every UI sample of the pulse within 1 % between 50 ohm ports and between the pad loads
     - channel fit of ch14echo; swapped ports reported
     - open (sparam_channels)
   * - W3
     - one delay per S entry leaves non-causal remainders
     - high
     - the delay bounded by the top frequency's phase delay; reflections without a delay line or split
     - fits of ch14 and ch14echo; a file with a delay forced early refused
     - open (sparam_channels)
   * - W4
     - passivity from DC refuses DC-coupled channels and checks too short a band
     - medium
     - at most 1 + 1e-4 from DC to 1 THz
     - series-resistance case passes; S21 times 1.3 refused
     - open (sparam_channels)
   * - W5
     - extrapolation makes an AC-coupled card DC-coupled
     - medium
     - each side's DC resistance stated with the file
     - fitted DC resistance; an AC-coupled case at ss
     - open (sparam_channels)
   * - H1
     - a code held from 25 C read 1.58 % at 105 C
     - --
     - dcc_dac's current follows stage 1's gm over temperature
     - dcc bench ``--held``, seeds 0-9
     - met, 0.83 % worst
