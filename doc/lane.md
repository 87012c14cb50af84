# Lane

The lane is one data wire with its two aggressors, and the strobe wire, from the transmitter's word inputs to the receiver's demux outputs, all on transistors. It is the design unit of petrel-link. The lane bench (benches/lane.py) sends PRBS7 through tx_lane, the channel and the receiver at 12 Gb/s and compares the bits captured at the demux outputs with the bits sent.

## Levels

| subcircuit | file | contents |
|---|---|---|
| tx_lane | spice/tx_lane.sp | tx_div, the data ser8, predriver and driver on vdd, the strobe ser8, predriver and driver on vdds |
| channel3, channel1 | spice/channel.spice | the coupled data wire with its aggressors, and the strobe wire |
| rx_strobe | spice/rx_strobe.sp | strobe termination, reference, strobe_rx and strobe_dly, shared by the eight lanes |
| rx_div4 | netlist/rx_div4.spice | divide-by-four of the delayed strobe, shared by the eight lanes |
| rx_lane | spice/rx_lane.sp | termination, reference, 3 fF stub, slicer a on clk, slicer b on clkb, and one demux4 for each |

rx_lane presents its word in wire order on q0 to q7 (slicer a's decisions on q0, q2, q4, q6 and slicer b's on q1, q3, q5, q7), and the logic captures it on the rising edge of the receiver's clk_1g5. The stub is 3 fF times cscale, so that the wire sees 5 fF at typical with the two slicer inputs (about 0.9 fF each) and the net's wire load.

## Bench

The bench runs at the corner given by signoff (or `--corner`) in these steps.

1. The model bench's measurement at the same corner, with the lane's mismatch seed 1 on both slicers, strobe_rx and the duty detector (petrel.mismatch.lane_seed), gives the lane's parameter set.
2. petrel/train.py runs petrel_tx and petrel_rx in Icarus against that model from reset through training and returns the trim, delay, duty and slip codes. No code is chosen by the bench itself.
3. Short runs give the transmitter's clock pin charges, the receiver's clock pin charges, the first rising edge of clk_1g5 after reset with the bit grid on the wire, and the driver's Thevenin figures for the aggressor sources.
4. The lane runs with those codes for 2 idle words, a lead of 4 words, 16 words of PRBS7 (x^7 + x^6 + 1, seed 0x7F, 128 bits) and 4 tail words. The transient stops 3 words after the last data word. The last data bit reaches the logic about 1.5 words after it is sent, and the rest of the tail holds the search for the bit alignment over 16 bits.
5. The bench compares the captured data words with the bits sent, checks that every compared bit was sampled after both slicers' first decisions, and measures the eyes, energy and clocks over the data words.

In this document a word is a lane word of 8 bits, one clk_1g5 cycle of 666.7 ps, and a 16-bit word is the logic's word of 16 UI, 1333.3 ps.

## Burst start

The bench starts a burst as petrel_tx does. Written bit 0 first, the strobe serialiser gets zeros in the first idle word, petrel_tx's first strobe word 00000010 in the second, and 10101010 from then on, so the strobe's first rising edge leaves two bits ahead of the lead. The lead is the last two 16-bit words of petrel_tx's fill frame, and the data serialiser gets zeros through it, so the data wire stays low while the strobe runs. div_rst is released as the first lead word is presented.

In the runs under Results the first decisions fell on the lead's bits 1 and 2 at tt_25c, bits 2 and 3 at ss_125c and bits 0 and 1 at ff_m40c, at slips 1, 2 and 0. At slip 2 no strobe edge samples bits 0 and 1, whose places the demux still captures. The lead is the least whole number of 16-bit words that leaves the first data bit at least one 16-bit word after the later slicer's first decision at every corner. With two 16-bit words the first data bit followed the later first decision by 30.0, 29.0 and 31.0 UI at tt_25c, ss_125c and ff_m40c (slips 1, 2 and 0), so one 16-bit word would have left 14.0, 13.0 and 15.0 UI, under the 16 UI needed. A whole fill frame ahead of the data would make the transient about 1.7 times as long (design review, Q2).

## Comparison

The logic captures a word on every rising edge of the receiver's clk_1g5 after the strobe starts. The bench drops the lead's four captured words, because the retimer writes only from the first data word, and compares the rest with the 128 data bits at the best alignment within 16 bits.

Each slicer's first decision is the first rising crossing of half the supply by its clock at the slicer pin (sclk for slicer a, sclkb for slicer b) after the first strobe word is presented, plus the aperture of the lane's parameter set. Each compared bit's sampling instant comes from the mapping that the slicer eyes use, in which every rising crossing plus the aperture samples the bit whose interval on the eye's bit grid holds it. The bench prints its figures and then exits non-zero if a compared bit has no sampling instant or two, if any compared bit is sampled before the later first decision, or if the first compared bit follows that decision by less than one 16-bit word (16 UI, 1333.3 ps).

| figure | meaning |
|---|---|
| first_decision_a_ps, first_decision_b_ps | first decision of slicer a and slicer b, from the start of the transient |
| first_compared_sampled_ps | sampling instant of the first compared bit |
| first_compared_after_decision_ps | that instant less the later of the two first decisions |
| first_compared_after_decision_words | the same in 16-bit words of 1333.3 ps |
| compared_before_decision | compared bits sampled before the later first decision, which must be 0 |

The eye, the model's eye, the energy and the clock figures see the same stretch of the data as without the lead. The aggressors' patterns are laid against the data words as before, and their bits in the lead wrap round from the end of the patterns.

## Sources

The 6 GHz clock comes from a 50 ohm source with 15 ps edges (10 to 90%), the same pulse as in the timing run. The words reach d0 to d7 and s0 to s7 through 200 ohm with 10 ps edges, 150 ps after each rising edge of the transmitter's clk_1g5. Every supply ramps from zero over 100 ps under reset, and the transient starts from that state (`uic`), because the latches give the operating point no unique solution. Each aggressor carries its own PRBS7, shifted by 31 and 77 bits, from a piecewise-linear source with the driver's open-circuit level, output resistance and edge, on the same bit grid as the victim, into 51 ohm and 5 fF at the far end.

The clock, word and aggressor sources are B sources whose voltage is a piecewise-linear function of time. ngspice cuts the time step to a tenth and the integration order to one at every corner of a PWL or pulse V source, and with a corner every 20 ps the lane's step seldom reached its 2.5 ps maximum (design failure note: lane time step held by source corners). Only the supplies and the two resets, with one or two corners each, remain V sources.

The strobe path is loaded as in the eight-lane receiver. The simulated lane's two slicers and two demuxes are real. The clock pins of the other seven lanes are capacitors of their switching charge per volt, measured in the unit benches (slicer clk 1.07, 0.95 and 1.26 fF at tt_25c, ss_125c and ff_m40c, demux4 clock pin 0.24 fF at tt_25c), with 0.15 fF of wire for each pin. Each demux output carries 2 fF for the logic's flip-flop, and each clk_1g5 5 fF for the root of the logic's clock tree.

## Decks

The bench's circuits are plain ngspice decks: benches/lane.cir for the lane, benches/lane_timing.cir for the transmitter timing run and benches/lane_driver.cir for the driver's Thevenin run. Each is run in its own folder, and the bench writes the files that it includes there before the run.

| include file | decks | contents |
|---|---|---|
| header.sp | all | corner header: models, temperature, vdd, rscale and cscale |
| cells.sp | all | leaf cell netlists (all cells for the lane, the transmitter's for the timing run, predriver and driver for the Thevenin run) |
| wire.sp | all | the wire load parameters wire_c and spine_c |
| spice/*.sp, spice/channel.spice | lane, timing | copies of the levels from spice/ |
| tx_pins.sp | lane, timing | switching charge of a serialiser's clock pins, as .param lines |
| mismatch.sp | lane | the cells that mismatch seed 1 moves, and rx_strobe, rx_lane and duty_det on those copies |
| rx_pins.sp | lane | clock pin loads of the other seven lanes (one slicer pin, demux4 pins on each phase), as .param lines |
| codes.sp | lane | the trained delay, duty and trim codes as static sources |
| stimulus.sp | lane | the clock, word and aggressor sources, the release of div_rst, the aggressors' source resistance and the stop time |

`python3 benches/lane.py --write-only --corner ss_125c --out DIR` runs every step ahead of the lane in DIR (model and training, pin runs, Thevenin and timing decks), writes the lane's include files, copies the three decks to DIR, DIR/timing and DIR/driver, and stops. `cd DIR && ngspice -b lane.cir` then runs the lane by hand and writes lane.txt. With `--reuse` as well, the include files are written from the codes, pin charges and waveforms of an earlier run in DIR, with no simulation.

On 2026-12-21 the timing and Thevenin decks were run at tt_25c from the schematic netlists, once as built in Python and once from benches/, and gave waveform files identical byte for byte. The lane deck was compared line for line with the deck built in Python, but its transient was not rerun. A 20 ps start of it, in a folder written by `--write-only --reuse`, read every include and ran without an error. Its .param lines can move the lane's waveforms by rounding in the last place, as they did by 17 nV in the divider bench (Receiver divide-by-four and demux, section Divider bench).

## Figures

| figure | meaning |
|---|---|
| bit_errors | errors between the data bits sent and the words captured after the lead, at the best alignment within 16 bits |
| bits_compared | bits compared, 128 |
| bit_shift | that alignment, in bits |
| eye_height_mv | inner eye height at the slicer input, over 144 bits (the data words, the last lead word and the first tail word), at the best phase |
| eye_width_ui | widest run of phases at which every bit is on its side of the reference |
| energy_pj_per_bit | energy from vdd of the transmitter and receiver data lane, plus an eighth of the energy from the strobe supplies of both ends, over 14 data words, per bit |
| delay_code | the chosen delay code |
| sample_offset_ui | mean phase of slicer a's sampling instants from the eye centre |
| slicer_a_parity | parity of the bits that slicer a samples, 0 for even (bit 0 of a word), from its instants at its clock's rising crossings plus the aperture (b likewise) |
| slicer_a_eye_height_mv, slicer_a_eye_width_ui | height and width of the eye folded from the bits of that parity alone |
| slicer_a_from_centre_ui | mean phase of slicer a's instants from the centre of that eye |
| slicer_a_model_height_mv | the model's eye height over the same bits of the same parity (model.agreement) |
| slicer_a_eye_error_pct | their difference, of the transistors' height |
| slicer_eye_error_pct | the larger of the two slicers' errors, judged by the project's row slicer_model_agreement |
| reference_mv | mean reference voltage of the data lane |
| lane_cpu_seconds | CPU time of the lane transient alone |
| lane_time_points | time points that the lane transient kept |
| cpu_seconds | CPU time of all the bench's simulations, model and training included |

The eye is folded from the transistor waveform at the data lane's input node, against the bits sent, so inter-symbol interference and crosstalk count. 128 bits prove no low error rate, and ngspice's devices are silent in transient.

## Results

All figures are from the schematic netlists, from `signoff sim signoff/petrel.toml lane --corner C` on 2026-12-22, one corner at a time with PETREL_JOBS=3 on an 8-core machine shared with other benches. Each corner simulated 25 words and compared 128 bits.

| figure | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| bit errors / bits compared | 0 / 128 | 0 / 128 | 0 / 128 |
| bit alignment, bits | 7 | 6 | 8 |
| first decisions of slicer a and slicer b, ps | 2848.7, 2926.4 | 2963.4, 3036.0 | 2743.0, 2822.6 |
| first compared bit after the later first decision, ps | 2500.7 | 2420.8 | 2585.9 |
| the same in 16-bit words | 1.876 | 1.816 | 1.939 |
| compared bits sampled before the later first decision | 0 | 0 | 0 |
| eye height at the best phase, mV | 227.4 | 224.5 | 219.8 |
| eye height at slicer a's and b's own instants, mV | 225.8, 221.7 | 207.9, 208.8 | 210.9, 210.9 |
| eye width, UI | 0.922 | 0.845 | 0.930 |
| model eye over the same bits, mV, and its error | 237.5, 4.47% | 233.6, 4.06% | 230.6, 4.92% |
| larger of the two slicer eye errors, % | 4.20 | 3.22 | 3.84 |
| trained trim a, trim b, delay, duty, slip | 3, 4, 29, 35, 1 | 3, 3, 25, 28, 2 | 3, 4, 20, 39, 0 |
| training failure bits | 0 | 0 | 0 |
| sampling phase of slicer a from the eye centre, UI | -0.004 | -0.066 | -0.010 |
| spacing error at the slicer pins, mean and worst, ps | 1.93, 2.71 | 2.39, 2.82 | 1.09, 2.20 |
| slowest clock edge at the slicer pins, ps | 8.7 | 12.1 | 7.2 |
| driver current under reset, uA | 5.85 | 16.86 | 2.80 |
| energy per bit, pJ | 0.232 | 0.191 | 0.289 |
| CPU time of the lane transient, s | 545 | 489 | 665 |
| time points of the lane transient | 9782 | 8412 | 10,816 |
| CPU and wall time of the whole bench, s | 2385, 1109 | 1988, 933 | 2913, 1422 |

The lead adds 4 words to the 21 simulated before. Against the runs of 2026-12-21 in Run cost below, the transient kept 18% more time points at tt_25c, ss_125c and ff_m40c alike, and the eye height at the best phase moved by 0.2, 0.1 and 0.4 mV.

The transient uses Gear integration and the KLU solver, and keeps only the vectors that the bench reads. With trapezoidal steps the lane deck at ff_m40c stopped at 6.4 ns with a time step too small on the wire ladder, after singular-matrix warnings at a slicer's trim capacitor. The same deck with Gear integration ran through and gave the figures above.

An earlier lane lost 31 of 128 bits at ss_125c, because rx_div4 skipped a strobe edge after reset and every demux sample came one edge early (design failure note: divide-by-four skipped an edge at the slow corner). The spacing error at the slicer pins was over 3 ps at tt_25c and ss_125c while the model left out the duty error of the transmitter's serialiser. The model now measures it and the trained duty code removes it (Lane model, section Front end).

![eye at tt_25c](eye_typical.png)

## Run cost

On 2026-12-21 the lane transient was run with the trained codes of that day at each corner, once as committed before (PWL and pulse V sources, the sparse solver, every vector kept, 23 words simulated) and once as now (B sources, KLU, the bench's vectors only, 21 words), on the same 8-core machine under a load of about eight.

| corner | CPU s before | CPU s now | time points before | time points now | Newton iterations before | Newton iterations now |
|---|---|---|---|---|---|---|
| tt_25c | 1319 | 844 | 11,395 | 8274 | 45,962 | 36,741 |
| ss_125c | 1107 | 798 | 10,020 | 7146 | 38,018 | 29,976 |
| ff_m40c | 1399 | 1012 | 12,367 | 9120 | 53,519 | 42,714 |

Both runs at each corner had no bit errors in 128 and the same bit alignment. The other figures moved as follows (before, then now).

| figure | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| eye height at the best phase, mV | 228.35, 227.61 | 224.83, 224.56 | 221.01, 219.41 |
| eye height at slicer a's and b's instants, mV | 221.73 and 225.70, 222.26 and 225.82 | 204.24 and 205.77, 205.32 and 206.75 | 210.80 and 210.72, 210.49 and 210.92 |
| eye width, UI | 0.9201, 0.9219 | 0.8418, 0.8455 | 0.9303, 0.9291 |
| model eye error, % | 4.05, 4.39 | 3.85, 3.97 | 4.31, 5.07 |
| energy per bit, pJ | 0.2312, 0.2311 | 0.1911, 0.1910 | 0.2884, 0.2882 |
| spacing error, mean and worst, ps | 1.92 and 3.04, 2.15 and 2.98 | 1.20 and 2.24, 1.64 and 2.44 | 0.10 and 1.14, 0.26 and 1.22 |
| slowest clock edge, ps | 9.07, 9.07 | 12.70, 12.95 | 7.31, 7.31 |
| driver current under reset, uA | 6.25, 6.17 | 17.40, 17.18 | 2.99, 2.95 |
| sampling phase of slicer a, UI | -0.0211, -0.0169 | -0.1112, -0.1025 | -0.0055, -0.0008 |

The shorter tail alone, read from the earlier waveforms cut at the new stop, changes only the figures taken over every clock edge to the end, by at most 0.08 ps and 0.0015 UI. KLU alone left the eyes at tt_25c unchanged and the clock figures within 0.03 ps. The rest comes from the larger time steps between the former source corners. At tt_25c it is smaller than the error of the 2.5 ps maximum step itself: the same deck at a 1 ps maximum step gave a spacing error of 1.51 ps, a clock edge of 8.04 ps, an eye of 229.3 mV and a driver current of 6.70 uA at tt_25c (design failure note: lane figures depend on the maximum step). With the clock alone kept as a pulse V source, ss_125c took 864 CPU s, the clock edge and driver current came back to their earlier values, and the spacing error was 1.49 ps.

## Other bit rates

Every bench takes the bit rate from PETREL_RATE_GBPS (12 Gb/s when it is unset) and derives from it, when its module is imported, the unit interval, the bench clock and clk_1g5, the strobe periods of the delay, slicer and divider runs and the word of the logic link that training runs on. The decks take their clock, reset and stop lines from include files that the benches write, and at 12 Gb/s those lines are the text that the decks held before, which the deck comparisons in the tests check. Absolute times stay as they are at every rate, among them the logic's 150 ps clock-to-output, the 15 ps clock edges, the supply ramps and the settling windows of the strobe path's sweeps.

`make lane14` runs this bench at 14 Gb/s at tt_25c for the stretch row prbs_14g: a 7 GHz bench clock, a UI of 71.4 ps, clk_1g5 at 1.75 GHz and a word clock of 875 MHz, with the model's block runs and the training at the same rate. Sign-off runs every [[bench]] at every corner, so a lane14 entry would add three lanes at 14 Gb/s to every CI run. The target therefore calls the bench itself, prints its figures as lane14.NAME, and writes the run's record, a failed run too, to doc/lane14.md (tools/lane14_record.py).
