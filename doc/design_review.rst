Design review
=============

The plan was reviewed against the specification before design work began. Each finding below was worked as a concrete case, fixed in the plan, and is tied to the test or run that covers it. Findings whose test does not exist yet are marked *not covered* and stand in the sign-off pending list, under review_ and their id or under the item that they name.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The write clock starts with the first strobe edge, before word 0 is complete, so every word lands one slot late and comes out at latency n + 1.
     - fatal
     - The write enable rises a fixed count of write-clock edges after the divider leaves its cleared state, at reset and at every wake.
     - retimer bench (Icarus): latency over n 5 to 7 and 33 skews, word 0 in slot 0, and a deliberately early write enable that must be caught; model bench row latency_model at three corners; logic bench latency cases (row latency_logic).
   * - R2
     - The strobe stops while the last data word is still in the demux and deserialiser, and leftover half-words are delivered as valid after wake.
     - fatal
     - Bursts start with a fill frame and end with a flush frame, the receiver clears its divider, demux and deserialiser while the strobe is stopped, and idle lasts at least two frames.
     - petrel_tx frame plan and petrel_idle; logic bench case of an idle request in mid-frame and a wake (row wake_logic); model bench row wake_model.
   * - R3
     - With one UI of delay range at the fast corner the sweep cuts the eye in two and centres on a fragment.
     - major
     - At least 1.7 UI (142 ps) of range at the fast corner; the trainer takes the earliest widest window that touches neither end.
     - delay bench at every corner with the project's row delay_range_fast; logic bench case of an eye straddling code 0 on the fast corner's parameter set.
   * - R4
     - Over one UI of untracked strobe delay moves the trained sample point by 12 to 21 ps when supply or temperature drift during idle.
     - major
     - Deskew picks the earliest whole eye, and the datasheet gives the drift the kept codes tolerate.
     - drift bench (model.drift on the model's codes trained at each corner, every wake simulated) with the project's row drift_supply and tests/test_model_drift.py. The case fails at all three corners (drift_errors 1, 2 and 1 in the runs of 2026-12-21), and the row stands in the pending list.
   * - R5
     - A noiseless slicer gives 0% or 100% ones at every trim code, so a search for 50% dithers until its time-out.
     - major
     - The trim search stops where the majority decision changes sign, and an end code without a change sets the failure bit.
     - petrel_trainer's sign-change search; logic bench case of an offset beyond the trim range (failure bit set, training completes); slicer bench row calibration_failures.
   * - R6
     - With a true sigma of 11 mV, 20 fixed seeds measure 10 to 12 mV only 42% of the time.
     - major
     - One stated per-device sigma, set for 11 mV of expected raw offset at typical, and more fixed seeds where 20 leave the row (T7).
     - slicer bench: SIGMA_FIN from the offset sensitivities at tt_25c, and 240 fixed seeds judged (row raw_offset_sigma).
   * - R7
     - A trim DAC budgeted at exactly 35 mV gives 28 to 33 mV at the weak corner.
     - major
     - Plus or minus 45 mV at typical and at least 35 mV at every corner, step 2 mV or less.
     - slicer bench row trim_range at three corners, the smaller side of the range at each; the step stands in the pending list as slicer_trim_step.
   * - R8
     - The model's statistical eye and the transistors' 127-bit eye are different quantities, so the agreement row passes by chance.
     - major
     - The model superposes its pulse responses over the lane's own sequence and offsets for the agreement row.
     - model.agreement superposes the pulse responses over the lane's own bits, aggressor patterns and reference; lane bench row model_agreement.
   * - R9
     - Block measurement repeated in every bench takes over 30 minutes of CI on 8 cores.
     - major
     - Only the slicer bench loops over seeds, and faults aim at short benches.
     - the cost table at the end of every CI run: CPU and wall seconds of each bench at each corner, and the totals.
   * - R10
     - The slow corner is the best for inter-symbol interference, the termination spread gives 11% reflection at the fast corner, and the wire's DC drop was unstated.
     - minor
     - Line constants stated, the eye budgeted at both extremes, driver sized for 240 mV at the far end at the slow corner.
     - channel bench; lane bench eye figures at every corner.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Words after an idle request and the flush words are written with fresh flags and delivered as valid, because the write enable falls only after the strobe has stopped.
     - major
     - The retimer stops writing from the first flush word (input wstop) and keeps per-slot toggle flags. The idle controller must drive wstop from the frame count.
     - petrel_idle drives wstop from the frame count; logic bench case of an idle request after a word in mid-frame, where no fill, flush or stale word may be delivered.
   * - S2
     - A calibration switch to the reference cannot zero the slicer input while the wire is driven, so trim sees the data or a divided offset of about 40 mV.
     - major
     - A changeover: in calibration one device disconnects the slicer input from the wire and another ties it to the reference.
     - slicer bench: the trainer's sign-change search with the changeover on and the wire toggling at 12 Gb/s (row residual_offset).
   * - S3
     - The shared strobe path is sized and measured with one lane's load instead of eight, and the energy row divides by eight a path that serves one wire.
     - major
     - The strobe path is a level of its own, and the delay and lane benches load it with the slicer clock inputs of all eight lanes.
     - delay bench and lane bench.
   * - S4
     - An untrimmed offset in the strobe receiver moves rising and falling edges apart, over the 3 ps duty-cycle budget.
     - major
     - Run the strobe receiver with the mismatch seeds, pass the worst duty-cycle error to the model, and size or trim it to stay within 3 ps.
     - delay bench over the 20 seeds on strobe_rx and the duty detector (row strobe_duty_seeds); model bench row strobe_duty; lane bench with seed 1 on strobe_rx (row strobe_duty_lane).

Findings of the first transistor lane
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The 1.5-to-3 GHz serialiser hand-off failed at ss_125c with nine serialisers on tx_div: 10010110 came out as 11101101.
     - fatal
     - m5 and m6 sample on c3b, m1 to m4 take the logic's bits on the falling edge of clk_1g5, each serialiser has its phase buffers, and tx_div carries nine serialisers' clock pins and 16 fF of spine a phase in every bench that uses it.
     - transmitter bench at three corners with PRBS words through nine serialisers (rows tx_word_errors, tx_handoff_setup, tx_handoff_hold); lane bench with the same divider load.
   * - L2
     - strobe_rx had no trim, and its offset of about 21 mV sigma gave about 10 ps of spacing error against the 3 ps budget.
     - fatal
     - A duty trim (duty_trim) after the delay line, set by the trainer inside deskew with the strobe running; strobe_rx sized four times larger.
     - delay bench over the 20 seeds on strobe_rx and the detector (row strobe_duty_seeds); logic bench cases with a duty error; lane bench with seed 1 on strobe_rx.
   * - L3
     - The strobe duty row was measured with an ideal strobe at typed-in levels, 2.2 ps, while the lane with the real strobe gave 13.6 ps at ss_125c.
     - major
     - The delay bench drives the path from tx_predriver, tx_driver and the strobe wire. The model adds the duty error of petrel_tx's own serialiser, measured in its transmitter run, to the spacing, so the trained duty code removes it, and judges the spacing after trim. The lane bench prints the spacing at the slicer pins.
     - model bench rows strobe_duty and duty_headroom and lane bench row strobe_duty_lane at three corners; fault_circuit_model (a weak serialiser output that uses up the trim's range).
   * - L4
     - At ss_125c the aggressor edges were taken during the supply ramp, the PWL points were not increasing, and 162 ngspice warnings passed.
     - major
     - Edges are measured after the ramp, pwl() rejects non-increasing times, and a run with a non-increasing PWL or a source warning fails.
     - tests/test_lane_bench.py (edge of a ramped supply, non-increasing PWL); tests of petrel.spice.run on source warnings.
   * - L5
     - rx_div4 stayed in an illegal state for 20 strobe edges and more.
     - minor
     - A self-correcting term in the ring's feedback.
     - divider bench from each of the eight illegal states at three corners (row divider_recovery).
   * - L6
     - Under reset both wires were driven high at about 5 mA each.
     - minor
     - The serialisers reset to a low wire.
     - transmitter bench row tx_reset_current at three corners; the lane bench prints reset_current_ua.
   * - L7
     - At ss_125c the slicer clocks had 50 to 56 ps edges and did not reach the rails.
     - major
     - A clock buffer in each lane (lane_clkbuf) on a spine of 16 fF a phase, which the benches carry.
     - lane bench row slicer_clock_edge at ss_125c; the delay bench prints clock_edge_ps at every lane's slicer pins at three corners.

Findings on the plan's changes
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - A comparator on the averages of clk and clkb cannot see a delay of clkb, and its own offset is never trimmed.
     - major
     - duty_det at lane 0's slicer clock pins: a phase detector from a rising edge of sclk to the next rising edge of sclkb, filtered and compared with its complement by a chopped comparator; the trainer averages the two chop states' codes.
     - delay bench: detector run at three corners and the 20 seeds on the phase detector and comparator (row strobe_duty_seeds); lane bench with the detector on the lane's seed.
   * - D2
     - Per-slicer deskew windows cannot work with one self-synchronising PRBS7 checker, and the line's step was coarser than 3 ps.
     - fatal
     - The detector of D1 is used, not the windows; the duty trim's step is under 1 ps.
     - logic bench: normal training at three corners' parameter sets with a duty error that the duty step must remove; delay bench duty_trim_max_step_ps.
   * - D3
     - A duty trim made before deskew is made at the wrong delay code.
     - major
     - Deskew runs in three passes: sweep, duty trim at the chosen code, and sweep again. The delay bench prints the spacing against the code.
     - logic bench (trainer's three passes); delay bench row spacing_flat, which is not met and stands in the pending list.
   * - D4
     - The transmitter's divider budget counted only pins, not the 80 um of spine.
     - major
     - Both dividers carry 16 fF a phase of spine on top of the pins, and each serialiser has a phase buffer.
     - transmitter bench with nine serialisers and the spine at three corners; rx_div4 with eight lanes' demux pins and the spine in the delay, model and lane benches.
   * - D5
     - A duty search through a threshold beyond the strobe's swing stops strobe_rx and misframes every word after a wake.
     - fatal
     - The duty trim acts on CMOS edges after the delay line, so no duty code can stop strobe_rx; before framing the trainer stops the strobe for two frames and restarts it as a wake does.
     - delay bench duty sweep over all 64 codes, which fails on a lost edge; logic bench case that drops strobe pulses during the duty search and checks the words after a wake.

Findings on CI's cost
---------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P3
     - The lane transient alone (1432 to 3343 CPU s) runs on one core after the block runs and training, so the chain at one corner cannot fit 30 minutes.
     - major
     - The lane deck sets no source breakpoints, uses KLU and saves only the vectors it reads, and the runs off the lane's chain are niced. The chain is still outside the wall time (26 to 30 minutes before the lane transients start in the CI run of 2026-12-21), which the pending item ci_cost records.
     - CI's cost table, with each lane's lane_cpu_seconds.
   * - P5
     - With the drift bench outside CI, a change to the strobe path could lose the eye after a wake while CI still prints the recorded pass, and no wake combined supply and temperature.
     - major
     - One wake a corner at the specification's supply farthest from training stays in CI; the full grid with the combined cold-and-high and hot-and-low wakes is a make target whose runs are recorded.
     - drift bench in CI at three corners (row drift_supply); make drift-grid and its recorded table.

Findings on the trained lane's strobe path
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - The delay sweep read each code's first edge about 0.7 ns after the change, while the off units' floating nodes settled over several ns, so delay_step was judged at the wrong instant (7.4 ps at ss_125c) and the model's delay curve came from the same unsettled sweep.
     - major
     - Each unit of the delay line sits behind a transmission gate, so a unit that is off leaves no charge on its stage and the line keeps no memory of earlier codes. The delay bench reads every code on the last whole edge pair of its hold, prints the first pair's excess over it (first_edge_excess_ps), and the model takes the same curve.
     - delay bench at three corners, rows delay_step, delay_range, delay_range_fast, delay_monotonic and spacing_flat on the settled reading; delay_carry bench (row delay_carry_monotonic); the recorded comparison with settled starts (make delay-settled, the document Strobe delay sweep against settled starts).
   * - T2
     - Deskew took the longest passing window (codes 29 to 49) over an earlier one a code shorter, so the path latency d was 2.014 word cycles at ss_125c.
     - major
     - Deskew takes the earliest interior window at least three quarters as long as the longest (P1), in petrel_trainer and model.training. The new delay line and spine driver shorten the strobe path at code 0 instead of lengthening it.
     - model bench at three corners (row path_latency); logic bench cases logic_early_tt and logic_early_ss, where the earlier eye is the shorter; tests/test_trainer_window.py, petrel_trainer in Icarus against model.training on 312 pass maps.
   * - T4
     - The spine's clkb edge at ss_125c was 40.8 ps, and with doubled wire loads a code change left clkb runts that a lane buffer dropped, so the layout study had no strobe path, model or lane figure at ss_125c.
     - major
     - A 70 by 56 fin driver behind a 24 by 20 fin predriver in both branches of the duty trim. The delay sweep prints the narrowest clk and clkb pulse on the spine over every code change.
     - delay bench at three corners, row spine_pulse (at least 50 ps, from the lane buffer pulse run, make clkbuf-pulse) and the printed spine edge; make wire2x WIRE2X_CORNERS=ss_125c and its recorded table.
   * - P1
     - A rule of "within two codes of the longest" can still take the later eye, at some data phases at ss_125c.
     - major
     - The earliest interior window at least three quarters as long as the longest.
     - tests/test_model_training.py: model training on each corner's committed parameter set with the strobe moved over one UI in 1 ps steps, where the earliest interior eye wins at every phase that has one; the old rule fails the test. Four phases at ff_m40c have no interior window at all and stand in the pending list as deskew_range_fast.
   * - P2
     - Judging the step after the trainer's 16 ns wait in a walk would cost about 17 CPU hours at three corners.
     - major
     - The line settles inside the sweep's hold of four to five periods, so one walk reads the settled step.
     - make delay-settled at three corners against the sweep of the CI run (settled_difference_ps), and the delay bench's CPU seconds in CI's cost table.

Findings on the model at the trained instants
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T5
     - The model added the transmitter's strobe duty error to the strobe but not to the data, whose lone pulses came from an ideal source one UI long, so each slicer's eye was read without the serialiser's own bit lengths.
     - major
     - The model bench measures the lone ones of tx_lane's data serialiser at bits 0 and 3 at the far end, and drives its pulse runs with lone even and odd ones of those lengths (slot excess e and stretch x against the stand-in source). The statistical eye is built for each parity, and each slicer is read in the eye of the bits it samples. The measured e is 0.56, 1.37 and 0.17 ps and x 0.51, 1.27 and 0.25 ps at tt_25c, ss_125c and ff_m40c, far less than the strobe's 3.3, 6.6 and 1.7 ps, which a 1010 pattern shows and lone ones do not (Lane model, section Results).
     - model bench at three corners (slicer_a_parity, eye_width_e_ui, eye_width_o_ui and the margins at the trained instants); lane bench at three corners with each slicer's own eye and the project's row slicer_model_agreement; tests/test_model_stateye.py and tests/test_model_frontend.py on parity pulses with a known excess.
   * - T6
     - The timing margin was the eye width less a budget and the eye height was taken at the best phase, so neither said what the trained lane has.
     - minor
     - The model bench prints each slicer's left, right and nearer-side margin and its eye height at its trained instant, and trained_margin_ui, beside the figures of the stretch row timing_margin, which keeps its definition. The datasheet defines both.
     - model bench at three corners (trained_margin_ui 0.338, 0.319 and 0.312 UI in the runs of 2026-12-21); the datasheet's definitions.
   * - T7
     - The per-fin threshold sigma was set so that the 20 judged seeds gave 11 mV, while seeds 101 to 120 gave 9.00 mV, so every seeded bench ran with less mismatch than the specification states.
     - major
     - SIGMA_FIN is 22.7 mV, from each transistor's offset sensitivity at tt_25c, and checked on seeds 1001 to 1400, which no row judges (7.50 mV at the old 16.3 mV, so 23.9 mV from the seeds, whose interval holds 22.7 mV). At 22.7 mV seeds 1 to 20 alone give 15.4 mV, so the slicer bench judges seeds 1 to 20 and 2001 to 2220, a count fixed before any of them was simulated.
     - the sigma fit at tt_25c of 2026-12-21 (make sigma-fit SIGMA_TRIAL=0.0163); slicer bench at three corners on 240 seeds, row raw_offset_sigma at tt_25c; tests/test_sigma_fit.py; the duty and lane benches, which draw the strobe path's and the lane's mismatch from the same sigma.
   * - T8
     - The logic bench's register port dropped a write that met a read in the same cycle, so trainings at some skews ended with the framing failure bit, and the bench trained at one skew only.
     - minor
     - Each register port of the bench takes one access a cycle from a queue, and an access asked for a taken cycle fails the run. Trainings run at skews of -2, -1.95, +0.55, +1.95 and +2 word cycles for n = 5, 6 and 7, each followed by an idle and a wake.
     - logic bench (every training with no failure bit and every word at exactly n); tests/test_logic_link.py on queued and colliding accesses.
   * - T9
     - The logic bench cannot place the write edge below about 1.0 word cycle, so the hold side of the retimer window was never exercised.
     - minor
     - The retimer bench models the flops' clock-to-output, setup and hold (32, 56 and 17 ps, from the kit's DFFHQNx1 figures) and runs at d = 1.15, with the expected outcome of each case taken from the window arithmetic of the Retimer document.
     - retimer bench (make retimer): 99 cases at d = 1.15, and hold windows of 0.141 and 0.164 word cycle that pass and fail as predicted.

Findings on the strobe path, the model at the trained instants and CI
---------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - An idle request dropped 12 or 13 word cycles after it was taken (skew -2, n = 5, d = 2.0) made petrel_rx deliver seven words of 0x0000 that were never sent, because petrel_idle cleared the stop as soon as the request fell, before the write side had halted.
     - major
     - Once begun, the stop is held for two whole frames (16 word cycles) whatever the request does.
     - logic bench idle runs: requests held 1 to 20 word cycles from every frame position at skews of -2 and +2 and d of 1.15 and 2.0, 3952 requests with no word lost or delivered unsent (row logic_bench, figures idle_extra_words and idle_lost_words). The same runs on the earlier petrel_idle failed 624 requests with 4368 words delivered unsent (design failure note: idle stop released before the write side halted).
   * - F2
     - The lane bench put its data where petrel_tx sends its fill frame and compared from the first captured word. At slip 2 no strobe edge samples data bits 0 and 1, and demux b's first sample at ss_125c was taken 67 ps before slicer b's first decision, so bit 1 read slicer b's power-up state and prbs_corners went to the pending list.
     - major
     - The lane bench starts a burst as petrel_tx does, with the strobe two bits ahead of the last two words of the fill frame, and compares only the 128 data bits, all sampled after both slicers' first decisions. The bench fails when the first compared word follows the later first decision by less than one 16-bit word, and prints that distance.
     - lane bench at three corners (rows prbs_corners and prbs_bits): 0 of 128 bits wrong at tt_25c, ss_125c and ff_m40c, with the first compared bit 1.88, 1.82 and 1.94 words of 16 bits after the later first decision (lane bench runs of 2026-12-22); tests/test_lane_bench.py on a bit sampled 67 ps before a first decision (design failure note: a stale slicer decision in the first word after the strobe starts).
   * - F3
     - The benches of one sign-off run and the faults' reruns share one store of simulations keyed by deck text, so a row's figure can come from another bench's run and benches wait on each other's runs.
     - fatal
     - No store. Each bench simulates every deck it reads, paid for by cheaper decks and fewer benches.
     - *not covered*: the store is still in place, and the finding stands in the pending list as review_F3.
   * - F4
     - A clean clone alone on 8 cores took 1919 s and 14,171 CPU s, and a machine with two cores would need about the whole two hours that a landing allows.
     - fatal
     - Every bench on its own inside the budget of the plan's Verification section, and each well inside its time-out under full load.
     - *not covered*: CI's cost table, which misses the bounds; the pending item ci_cost.
   * - F5
     - At the slow cold crossing x_ss_m40c the duty comparator's unseeded copy decides 226 ps after its clock for an 8 mV input, past the 222 ps at which its decision is read, so the lane cannot train there.
     - major
     - A duty comparator that decides with margin at the slow cold crossing, and a read time tied to the product's.
     - *not covered*: the comparator is unchanged, and the finding stands in the pending list as review_F5.
   * - F6
     - The logic bench's 99 latency cases ended about 33 word cycles after the wake, so none could count a wake error at the 64-cycle allowance.
     - minor
     - Every latency case runs at least 80 word cycles past its wake.
     - logic bench latency cases, each to at least 84 word cycles past its wake (rows latency_logic and wake_logic).
   * - F7
     - A jump of many codes downward drops edges of clk, clkb and every lane clock, and a DELAY register write set the code at once. The trainer's one-code walks down lose nothing, but their narrowest spine pulse (53.3 ps at ss_125c) was narrower than the ascending sweep's (58.9 ps), which was all the row spine_pulse saw.
     - major
     - A DELAY write sets the targets and both codes walk there one code a word cycle, as the trainer's do. The delay bench walks the line down from code 63 to 0 at the trainer's pace, and the row's figure is the narrower of the sweep's and the walk's.
     - logic bench: a DELAY override during data with every word checked, and a count of word cycles in which dly or duty moved by more than one code over every run (code_jumps 0; 3 with the earlier trainer). Delay bench at three corners (row spine_pulse): the walk's narrowest pulse was 62.98, 53.30 and 65.11 ps at tt_25c, ss_125c and ff_m40c against the sweep's 64.09, 58.92 and 61.95 ps (delay bench runs of 2026-12-22).

Findings on the plan's changes after the strobe path
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Q1
     - With the store removed, the model, drift and lane benches would each run the strobe path's curves, about 22,500 CPU s at three corners on the recorded costs.
     - fatal
     - Own rows that read the same decks as a locked bench move into that bench, so one script runs each deck once a corner.
     - *not covered*: the benches are not yet regrouped, and the finding stands in the pending list as review_Q1.
   * - Q2
     - A whole 128-bit fill frame ahead of 128 compared bits makes the lane transient about 1.73 times longer.
     - major
     - The bench may lead with less of the fill frame where the first compared word still follows the later slicer's first decision by at least one word.
     - lane bench at three corners: a lead of two 16-bit words, and the printed distance from the later first decision to the first compared word (first_compared_after_decision_words, 1.88, 1.82 and 1.94 at tt_25c, ss_125c and ff_m40c in the runs of 2026-12-22). The transient keeps about 18% more time points than without the lead.
   * - Q3
     - If the sign-off starts every bench at once on two cores, a 400 CPU s delay bench ends after about 3700 s, past a 45-minute time-out.
     - major
     - Every bench's time-out is at least four times its wall time in the 8-core run.
     - *not covered*: the time-outs are not yet set against the cost table, and the finding stands in the pending list as review_Q3.
   * - Q4
     - With F1's held stop alone, a request at position 4 of a quiet frame, which petrel_tx ignores, would set the stop and hold it into the next burst, halting its first data write.
     - major
     - petrel_idle runs the transmitter's frame plan (petrel_frames) on its local word count and begins a stop only where petrel_tx takes the request, at position 4 of a fill or data frame.
     - logic bench idle runs: requests that start in each quiet frame and in the fill frame, each checked to start in the frame it names. A copy whose stop was held but began at position 4 of any frame failed 850 requests with 7728 words lost.
   * - Q5
     - A settled single-code start of the whole strobe path needs 50 to 60 strobe periods and costs 120 to 130 CPU s, and interpolation from every 8th code misses by 0.5 ps.
     - major
     - The model's own strobe runs hold the line and its measured load alone, with no detector filter to warm up, or keep a sweep.
     - *not covered*: the model still takes the strobe path's curves from the shared sweeps, and the finding stands in the pending list as review_Q5.
