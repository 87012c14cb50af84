# Lane model

The lane model (package `model/`) stands for the wire, the two slicers, the strobe path, the duty detector and the FIFO retimer of one lane. It is built from short transistor runs of the blocks at one corner, so that training, long runs and error rates at 1e-12 can use it where a transistor simulation cannot. The trainer's SystemVerilog closes its loops around the model's front end, the lane bench compares the model's eye with the transistors' eye over the same bits, and the statistical eye gives the margins at 1e-12.

## Parameter set

One JSON object holds the model of one corner and mismatch seed. `model.params` loads, checks and writes it. A missing field, an unknown field, a wrong count of values, a value that is not a finite number, or a negative step fails. Generated sets name the command that wrote them in `generated_by`.

| field | meaning |
|---|---|
| generated_by | the command that wrote the set |
| corner, seed | the corner, and the mismatch seed or null for the nominal part |
| ui_ps, vdd | unit interval (83.333 ps) and supply |
| ref_mv | the slicers' reference, from the operating point of vref_div |
| pulse.step_ps, pulse.start_ps | grid of the responses, from the launch reference |
| pulse.victim_mv | victim's response at the slicer input to a one-UI pulse launched at 0, above the static low level |
| pulse.aggressor_mv | each aggressor's response at the victim's far end to its own one-UI pulse |
| strobe_ps | launch of a rising strobe edge to its crossing of the strobe receiver's reference |
| tx_duty_ps | high time of petrel_tx's strobe at the far end less that of the delay bench's strobe, both at the reference |
| delay_ps | 64 values, that crossing to the rising edge of sclk at the slicer pins |
| aperture_ps | the slicer's sampling instant after its clock edge |
| spacing_ps | 64 values over the duty code: rising edge of sclkb less rising edge of sclk less half a strobe period, at delay code 32 |
| spacing_vs_delay_ps | 64 values over the delay code, the same spacing at duty code 32 |
| trim_mv | 64 values for trim codes -32 to 31, the threshold shift of the trim DAC |
| offset_mv | raw input-referred offsets of slicers a and b |
| detector_offset_ps | the duty detector's own offset, in ps of spacing |
| latency_words | path latency d, in word cycles |
| jitter_rms_ps, offset_sigma_mv | the specification's 1.5 ps rms strobe jitter and 11 mV raw offset sigma |

The launch reference is the instant at which the serialiser's last stage is driven across half the supply. Data and strobe leave the transmitter through identical serialisers, predrivers and drivers, so one reference serves both.

## Front end

`model.frontend.FrontEnd(params)` gives the decisions that the logic receives. The wire voltage at the slicer input is

v(t) = sum_k b_k p(t - kT) + sum_a sum_k a_k q_a(t - kT)

where p is the victim's pulse response, q_a the response of aggressor a, T the unit interval, and b_k, a_k the bits on the wires (zero outside the sequences and p zero outside its window). The strobe edge launched at bit boundary 2m clocks slicer a at t_a + 2mT and slicer b at t_b + 2mT, with

t_a = strobe_ps + delay_ps[dly] + aperture_ps, t_b = t_a + T + s(duty, dly)

s(duty, dly) = spacing_ps[duty] + spacing_vs_delay_ps[dly] - spacing_vs_delay_ps[32] + tx_duty_ps

The delay bench drives the strobe path with a pattern whose high time is exactly half a period, so the duty error of the transmitter's serialiser enters through tx_duty_ps. It is measured at the corner in the model's transmitter run (tx_lane with petrel_tx's strobe, channel1 and rx_term) against the model's strobe run, each over its last whole periods. A longer high time of the strobe lengthens the spacing from sclk to sclkb by the same amount.

A decision is 1 when v(t) - ref - offset - trim_mv[code] > 0, where v = ref when cal = 1. The duty detector's raw decision is 1 when (1 - 2 chop) s + detector_offset_ps > 0.

| method | result |
|---|---|
| slice(bits, delay_code, duty_code, trim_a, trim_b, cal, aggressors) | r[j], with r[2m] from slicer a and r[2m+1] from slicer b |
| duty_decision(delay_code, duty_code, chop) | the comparator's raw dec |
| sample_times_ps(delay_code, duty_code) | (t_a, t_b) for the edge launched at 0 |
| latency_bits(delay_code) | L = ceil(max(t_a, t_b - T) / T): decision r[j] is taken before bit boundary j + L |
| waveform_mv(bits, times, aggressors) | v(t) at the given times |

## Measurements

The model bench (`python3 -m model.bench --corner C`) measures the wire and the path latency itself and takes the strobe path's and the slicer's figures from the delay bench's and the slicer bench's `block_figures(corner, folder, seed)`.

| figure | run |
|---|---|
| pulse responses | four transients of 1.7 ns (700 ps for the aggressors): a one-UI pulse on the victim, on each aggressor, and on none. Each wire has a source through 100 ohm with a 15 ps edge, a 5-fin inverter (the serialiser's last stage), tx_predriver and tx_driver, then channel3. The victim ends in rx_lane with 6 GHz clocks on its slicers, the aggressors in rx_term and 5 fF. The run with no pulse is subtracted, which removes the slicers' kickback. |
| strobe_ps | the strobe's own source, predriver and driver, channel1 and rx_strobe, toggling at 6 GHz; the fifth and sixth rising crossings of the receiver's reference, which must agree within 1 ps |
| static levels | operating point of the victim held high and of vref_div |
| divider start | rx_div4 with its eight lanes' demux pins and the spine wire, cleared, then clocked; the clk edge j0 after which clk_1g5 first rises, and the delay T_div |
| serialiser latency | tx_lane from reset with one word after idle words (data 1 at bit 0, strobe 10101010 starting two bits ahead of the word, as petrel_tx starts a burst); the time T_ser from the clk_1g5 edge that launched the word to the launch of its first strobe edge, found from that edge's crossing at the far end less strobe_ps. The word's first data edge must follow that launch by two to three UI |

The path latency is

d = (T_ser + strobe_ps + delay_ps[dly] + T_div) / T_word + (j0 + 8 F) / 8 - 8

where F is FILL_EDGES of petrel_rx, read from the RTL, and T_ser runs to the strobe's first edge, two UI ahead of the fill frame's first bit: the retimer writes on every second rising edge of rx_div4's clk_1g5, four strobe periods apart, and its tick F stores the first data word, launched 8 words after the fill frame's first. The delay code is the one that the trainer's searches, run on the front end, choose. The lane clock buffer between the spine and the slicer pins is counted in delay_ps, although rx_div4 sits on the spine, so d comes out late by that buffer's delay (about 0.01 word cycle).

## Training emulation

`model.training` runs the trainer's searches on the front end. The trim code is the lowest code whose threshold lies above zero. The deskew sweep slices 256 bits of PRBS7 with aggressors shifted by 31 and 77 bits at every delay code, and a code passes when both slicers' decisions equal the bits sent at one shift. The chosen code is the centre, rounded down, of the earliest passing run that touches neither end and is at least three quarters as long as the longest such run (4 length >= 3 longest). The earliest whole eye gives the shortest path latency, and an eye spans more codes where the line's step is finer, so the longest run is often a later eye. The three-quarter bound keeps a short run of marginal codes from being taken. A test trains on each corner's committed set with the strobe moved later in 1 ps steps over one UI (84 phases) and requires the centre of the earliest interior window of the second sweep at every phase. Only at ff_m40c may up to four phases have no interior window, and then with the deskew failure bit (design failure note: no interior window at four data phases at the fast corner). The duty search walks from code 32 in the direction of the first vote of dec XOR chop until the vote changes, first with chop low and then with chop high from where the first ended. Each search ends one code past its sign change, so its threshold is taken half a code back, t = 2c - 1 after a walk up and 2c + 1 after a walk down, and the duty code is (t0 + t1 + 2) / 4 rounded down, the code nearest the mean of the two thresholds, as petrel_trainer sets it. Deskew runs at duty code 32, the duty search at the code it chose, and deskew again at the trimmed duty code. The duty error is |s(duty, dly)| at the result. A search that ends without a sign change, or a second sweep with no window, sets its failure bit, and the bench goes on with the code it ended on, as petrel_rx does, and prints the count as training_failures. The duty headroom min(s(63, dly) - s(duty, dly), s(duty, dly) - s(0, dly)) is the spacing that the trim can still add or remove at the trained code. The row duty_headroom asks for at least 10 ps of it, which holds the worst strobe receiver seed of the delay bench (the 20 seeds move the spacing by up to 5.9 ps at ss_125c) with room for the detector's thresholds.

## Statistical eye

`model.stateye.statistical_eye` computes the bit error ratio at each sampling phase t and threshold theta around the main cursor:

BER(theta, t) = (P(v1 - r < theta) + P(v0 - r > theta)) / 2

v1 and v0 are the voltages for a sent 1 and 0, the main cursor plus every other victim cursor and every aggressor cursor, each bit fair and independent, convolved exactly on a 0.05 mV grid. r is the residual slicer offset after trim. A raw offset x drawn from a Gaussian of the stated 11 mV sigma trims to the first code c with x + trim[c] > 0, which leaves r = x + trim[c] uniform over (0, step] within each step of the measured DAC, weighted by the Gaussian. The spread of r is therefore the measured steps with their nonlinearity, at most the largest step. Parts beyond the DAC's range end at an end code with the calibration failure bit set and are left out, and their share is reported. The strobe jitter, 1.5 ps rms and Gaussian to 8 sigma, is mixed into the phase on a 0.5 ps grid.

| figure | definition |
|---|---|
| eye_height_1e12_mv | the longest range of thresholds with BER at most 1e-12, at the best phase |
| eye_width_1e12_ui | the range of phases with BER at most 1e-12 at theta = ref, ends interpolated in log BER |
| timing_margin_ui | (eye width at 1e-12 - duty error - half the largest delay step) / T |

The jitter is inside the width, so the margin follows the timing budget of the architecture. The bathtub below is from the tt_25c run listed under Results.

![bathtub at tt_25c](bathtub.png)

## Agreement eye

`model.agreement.agreement_eye(params, bits, aggressor_bits, first, count, threshold_mv)` superposes the pulse responses over the lane's own bit sequence and aggressor patterns, on a 0.5 ps grid, and folds bits[first:first + count] with `petrel.measure.eye_opening`, the function that the lane bench applies to the transistors' waveform. The bit boundary comes from the waveform's own crossings of the reference (`petrel.measure.bit_boundary`). The height is in volts, like the lane's.

## Retimer

`model.retimer` follows the retimer word by word. The transmitter's edge c launches word c, and write edges come at c + d. After reset or wake the write side counts the fill frame's 8 edges, then writes the first data word to slot 0 and each next word to the next slot with its toggle flag, and stops at the first flush word. Receiver edge j, at j + s, reads slot (j - n) mod 8 and takes the word when its flag differs from the one last seen there. A read finds the slot's last write that came at least the setup window u before it. A write to the slot being read from u before the read to the hold window h after it leaves the read undecided, which counts as an error. Both windows are 0.15 word cycle (200 ps), the architecture's allowance, so the window for d is 1.15 < d < 2.85.

| figure | definition |
|---|---|
| latency_errors | of the 99 cases (n from 5 to 7, skew from -2 to +2 word cycles in eighths), those in which a data word of a burst of 64 is not delivered exactly n word cycles after its launch, or a fill, flush or repeated word is delivered |
| wake_errors | words in error at receiver cycles later than 64 word cycles after a wake, summed over the 99 cases, with a burst of 64 words, two idle frames and a second burst of 64 words that starts on a frame boundary |

A d outside the window, a write enable one edge early or late, a wake that does not re-enumerate the write side and a burst that does not start on a frame boundary each give errors in the tests.

## Results

The figures below come from the model bench, `python3 -m model.bench --corner C` with SIGNOFF_CORNER set, run on 2026-12-20 on the schematic netlists with rx_div4's lightened phase buffers (runs model_tt_25c, model_ss_125c and model_ff_m40c, every simulation run afresh). Every block figure was simulated at the corner: the pulse responses, strobe crossing, levels, divider start and serialiser latency by the model bench itself, the strobe path's 64 delays, the spacing over the duty and delay codes and the detector offset by the delay bench's `block_figures`, and the aperture and the trim DAC's 64 thresholds by the slicer bench's. The part is the nominal one (no mismatch seed). The eye figures are estimates from the model with the stated 1.5 ps rms jitter and 11 mV raw offset, at 1e-12; no bit was simulated for them. The parameter sets are committed as tests/cases/model_*.json, which the logic bench reads. The duty headroom in the table was computed with model.training.duty_headroom from those sets at the trained codes after the runs, which predate the bench's duty_headroom_ps figure.

| figure | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| latency errors, cases of 99 | 0 | 0 | 0 |
| wake errors, words | 0 | 0 | 0 |
| timing margin at 1e-12, UI | 0.635 | 0.631 | 0.649 |
| eye height at 1e-12, mV | 223.0 | 213.2 | 205.7 |
| eye width at 1e-12, UI | 0.688 | 0.683 | 0.692 |
| path latency d, word cycles | 1.903 | 2.014 (over 2) | 1.846 |
| trained delay code, duty code | 32, 34 | 39, 23 | 35, 39 |
| trained trim codes a, b | 1, 1 | 1, 1 | 1, 1 |
| transmitter's strobe duty error tx_duty_ps, ps | 3.24 | 6.61 | 1.68 |
| spacing error after the duty trim, ps | 0.69 | 0.66 | 1.06 |
| duty headroom, ps | 19.8 | 20.0 | 15.0 |
| strobe_ps | 61.3 | 70.0 | 55.5 |
| serialiser latency T_ser, to the first strobe launch, ps | 396.4 | 353.1 | 423.8 |
| rx_div4 start: clk edge, delay in ps | 2, 47.7 | 2, 69.3 | 2, 34.6 |
| static high level, mV | 261.4 | 255.0 | 263.2 |
| reference, mV | 126.5 | 120.2 | 132.8 |
| pulse peak, mV | 247.7 | 246.8 | 243.2 |
| pulse area, mV | 249.6 | 250.5 | 244.5 |
| aggressor peak at the victim, mV | 12.4 | 13.9 | 11.5 |
| slicer aperture, ps | 10.5 | 12.8 | 8.2 |
| strobe delay range, largest step, ps | 187.1, 7.46 | 223.9, 7.38 | 157.3, 4.91 |
| largest trim step, mV | 2.17 | 1.95 | 2.65 |
| detector offset, ps | 0.00 | -0.45 | 0.00 |
| share of parts beyond the trim range | 1.8e-5 | 5.1e-5 | 1.8e-6 |

The pulse area (the sum of the victim's cursors) falls about 12 mV short of the static high level at tt_25c. About 5 mV of that is the wire's slow approach to its DC level, which goes on beyond the 1.2 ns window, and the rest is the pulse coming out narrower than a UI through the driver. A long run of ones therefore sits a few millivolts lower in the model than on the wire, which lowers the model's levels of both symbols alike and leaves the eye height nearly unchanged.

d lies inside the retimer's window (1.15 to 2.85 word cycles) at every corner, so no latency case fails, but at ss_125c it is 0.014 word cycle over the two word cycles that the specification allows for serialiser, wire and deserialiser. Those runs trained to the longest interior window, the later of two eyes there (codes 29 to 49 against 7 to 26). With the present rule, model.training chooses code 16 (duty 22) on the committed ss_125c set and leaves the codes at tt_25c and ff_m40c as they were. d then becomes 1.952 word cycles at ss_125c, the set's latency_words moved by the 82.0 ps less strobe delay (design failure note: path latency above two word cycles). The model bench has not been run with the rule.

The model and the transistors are compared on the same bits in the lane bench, which prints both eyes (see the lane's results in the README).

| eye over the lane's 144 bits, lane seed 1 | model, mV | transistors, mV | error |
|---|---|---|---|
| height at tt_25c | 237.6 | 228.3 | 4.05% |
| height at ss_125c | 233.5 | 224.8 | 3.85% |
| height at ff_m40c | 230.5 | 221.0 | 4.30% |

The transistor column is the lane bench's eye at the slicer input at the best phase over the same 144 bits (one idle word, 16 words of PRBS7 and one idle word, aggressors shifted by 31 and 77 bits), from the lane runs of 2026-12-20 with Gear integration, which the sign-off run of .ci/run on that tree repeated with the same figures. The model's eye is 9 to 10 mV higher than the transistors' at every corner, and the cause has not been traced. With trapezoidal integration the transistors' eye came out about 1 mV higher at tt_25c and ss_125c.

## Drift after training

The trained codes are kept through idle, so a part that wakes at another supply or temperature samples with the delay, duty and trim codes found at the trained condition, and nothing retrains them. `model.drift` places the sampling instants of those kept codes in the eye at 1e-12 at the wake condition. The drift bench (`benches/drift.py`) runs the model bench's measurement and training at the corner, sharing its simulations through the run store, and then the wakes, so neither the model bench nor the lane bench repeats them.

Each wake condition is simulated on the corner header with its `.param vdd=` and `.temp` lines rewritten, in a child process whose $SIGNOFF_HEADER names the rewritten header, so that the model bench's own block decks are built and run at that supply and temperature. The process and the resistor and capacitor spread stay those of the corner.

| figure | run at the wake condition |
|---|---|
| strobe path at the kept codes | the delay bench's deck (strobe driver and channel1, rx_strobe, the spine, eight lane buffers with their slicer pins, the phase detector on lane 0, rx_div4 with eight lanes' demux pins), with the delay and duty codes held from the start; the delay from the received strobe's crossing of the receiver's reference to sclk at lane 0's slicer pins and the spacing error there, each the mean of four edge pairs after 40 warm-up periods |
| strobe_ps | the model bench's strobe run |
| victim pulse response | the model bench's pulse runs with a pulse on the victim and with none |
| ref_mv, static high level | the model bench's operating point |
| aperture_ps | the slicer bench's aperture search |

The strobe path's change is taken from the same deck run at the trained condition, because the delay bench's figure at a code comes from a sweep in which the line still remembers the codes before it (design failure note: delay line units remember their last state). The sampling instants at the wake condition are then

t_a = strobe_ps + delay_ps[dly] + (D - D_0) + aperture_ps, t_b = t_a + T + s(duty, dly) + (S - S_0)

where D and S are the held-code delay and spacing error at the wake and D_0 and S_0 those at the trained condition, and strobe_ps and aperture_ps are measured at the wake. The eye at 1e-12 is computed at the wake from the victim's response and the reference measured there. Data and strobe leave the transmitter through identical stages, so a change of the driver's delay appears in both strobe_ps and the eye's position and cancels between them.

Each slicer keeps the bit that it sampled at the trained condition, because the framing is kept too, so its instant is placed the same whole number of unit intervals from the eye centre as after training. The margin on each side is the distance of the nearer of the two instants from that end of the eye, and an instant outside the eye (a negative margin) is lost. A shift of exactly the margin is kept.

The following are held at the trained condition. The aggressors' responses are held because crosstalk sets the eye's depth more than its position. The trim DAC's curve and the residual offset's spread are held because the trim codes are kept and the spread is set by the step. The slicers' raw offsets are the stated 11 mV sigma at every condition, so the drift of a trimmed offset with temperature is not modelled. The transmitter's strobe duty error tx_duty_ps is held because its run (tx_lane from reset with petrel_tx's strobe) is the longest block run of the model bench. The stated 1.5 ps rms strobe jitter (JITTER_RMS_PS in model/bench.py) and 11 mV raw offset sigma (OFFSET_SIGMA_MV) are assumed at every condition, as in the eye after training.

The bench has two forms, chosen by its `--form` argument, which signoff/petrel.toml passes from its variable drift_form (ci unless set otherwise). Both run the held-code strobe path at the trained condition first, because every shift is taken from that run.

The CI form wakes once, at the corner's temperature and at whichever of 0.665, 0.700 and 0.735 V lies farthest from the corner's own supply. That is 0.735 V at ss_125c and 0.665 V at ff_m40c. At tt_25c both ends are 35 mV away, and the lower one (0.665 V) is taken because its path is slower. A row that is met therefore still fails CI when a change makes the kept codes lose the eye at the far end of the supply range.

The grid form (`make drift-grid`, outside CI) wakes at the corner's supply stepped by -5, -2.5, +2.5 and +5%, clipped to the specification's 0.665 to 0.735 V, and at the two ends of the specification's -40 to 125 C at the corner's supply. The supplies 0.665, 0.700 and 0.735 V at the corner's temperature are measured as well where they are not among the steps. Two combined wakes follow, cold at the highest supply (-40 C, 0.735 V) and hot at the lowest (125 C, 0.665 V), leaving out the one that is the corner's own condition (ss_125c and ff_m40c each have one). A temperature end that loses the eye is measured again halfway, so that the loss is interpolated over the nearer half. `make drift-grid` writes every wake and the grid's figures of each corner to the table Drift grid. `DRIFT_CORNERS=tt_25c` limits it to one corner.

| figure | form | definition |
|---|---|---|
| drift_errors | ci | 1 when an instant of the kept codes leaves the eye at the one wake, else 0 (row drift_supply) |
| drift_errors | grid | the supplies of 0.665, 0.700 and 0.735 V at the corner's temperature at which an instant of the kept codes leaves the eye, the corner's own supply judged at the trained condition |
| drift_margin_ps | ci | the smaller margin of the trained condition and the wake |
| drift_margin_ps | grid | the smallest margin over the trained condition and every supply measured at the corner's temperature |
| drift_supply_down_pct, drift_supply_up_pct | grid | the supply step each way, in % of the corner's supply, at which the margin reaches zero, interpolated linearly between the measured steps; the largest step measured when none is lost; 0 where the range leaves no step (down at ss_125c, up at ff_m40c) |
| drift_temp_down_c, drift_temp_up_c | grid | the same for the temperature, in C |
| drift_combined_errors | grid | the combined wakes at which an instant leaves the eye |
| drift_V_T_shift_ps, drift_V_T_margin_ps | both | for each wake (V the supply in 0.1 mV, T the temperature), the move of slicer a's instant from the trained one and the margin left |
| drift_wakes | both | wake conditions measured, the trained condition's path run not counted |
| drift_cpu_seconds | both | CPU time of the trained path run and the wakes |

The table of every wake (instants, eye centre and width, margins) is written to drift/wakes/drift.csv in the bench's folder.

### Drift results

The figures below come from `model.drift.run` on the parameter set of each corner, at the codes that `model.training` trains on it, as the drift bench calls it, on 2026-12-21 (runs drift_tt_25c, drift_ss_125c and drift_ff_m40c). The tt_25c set is that of a model bench run of the same day (run base_tt_25c, every block simulated at the corner), which equals tests/cases/model_tt_25c.json in every field. The ss_125c and ff_m40c sets are tests/cases/model_ss_125c.json and model_ff_m40c.json, from the model bench runs of 2026-12-20 on the same circuits. Every wake condition was simulated on the schematic netlists. The drift bench itself was not run whole for this table. The figures are estimates from the model with the stated 1.5 ps rms jitter and 11 mV raw offset at 1e-12, and no bit was simulated for them.

| corner | trained codes (delay, duty) | supply step tolerated down, up | temperature change tolerated down, up | drift_errors | smallest margin in the supply range | source |
|---|---|---|---|---|---|---|
| tt_25c | 32, 34 | 4.35%, 5% (none lost) | 65 C (none lost), 78.3 C | 1 | -3.9 ps at 0.665 V | model |
| ss_125c | 39, 23 | no step in the range, 4.24% | 83.1 C, no step in the range | 2 | -34.6 ps at 0.735 V | model |
| ff_m40c | 35, 39 | 5% (none lost), no step in the range | no step in the range, 81.9 C | 1 | -11.5 ps at 0.665 V | model |

The kept codes lose the eye inside the specification's supply range at every corner, so the model case drift_errors fails at all three (design failure note: kept codes leave the eye after a supply droop or a hot wake). The trained instants sit 24.5 to 28.1 ps from the nearer end of the eye, and the untracked strobe path moves them by 4 to 7 ps for each 1% of supply and 0.3 to 0.46 ps for each degree, while the eye centre moves by a twentieth of that. A lower supply or a higher temperature makes the path slower and moves the instants later.

| corner | wake | move of the sampling instant, ps | eye centre move, ps | margin left, ps |
|---|---|---|---|---|
| tt_25c | 0.665 V | 30.4 | 1.8 | -3.9 |
| tt_25c | 0.6825 V | 14.2 | 0.9 | 11.3 |
| tt_25c | 0.7175 V | -12.8 | -0.8 | 20.3 |
| tt_25c | 0.735 V | -24.1 | -1.5 | 9.9 |
| tt_25c | -40 C | -29.2 | -1.6 | 4.5 |
| tt_25c | 75 C | 17.3 | 0.9 | 7.9 |
| tt_25c | 125 C | 32.0 | 1.7 | -6.0 |
| tt_25c | -40 C, 0.735 V | -52.2 | -3.1 | -16.7 |
| tt_25c | 125 C, 0.665 V | 60.8 | 3.6 | -32.8 |
| ss_125c | 0.6816 V | -18.5 | -1.0 | 10.8 |
| ss_125c | 0.6983 V | -35.3 | -2.1 | -4.8 |
| ss_125c | 0.700 V | -37.0 | -2.2 | -6.3 |
| ss_125c | 0.735 V | -67.6 | -4.0 | -34.6 |
| ss_125c | 42.5 C | -28.1 | -1.5 | 0.3 |
| ss_125c | -40 C | -75.3 | -4.2 | -45.6 |
| ff_m40c | 0.665 V | 42.6 | 2.8 | -11.5 |
| ff_m40c | 0.69825 V | 19.6 | 1.3 | 9.8 |
| ff_m40c | 0.700 V | 18.7 | 1.2 | 10.7 |
| ff_m40c | 0.7166 V | 9.1 | 0.6 | 19.6 |
| ff_m40c | 42.5 C | 29.2 | 1.5 | -0.2 |
| ff_m40c | 125 C | 51.9 | 2.7 | -21.8 |

The drift part took 2464, 1487 and 1790 CPU seconds at tt_25c, ss_125c and ff_m40c, with up to two simulations at a time, for eight, seven and seven conditions. The held-code strobe path run is about half of each condition's time.

The drift bench itself was run at tt_25c on 2026-12-21 under `signoff sim`, with the model bench's runs of the corner shared through the run store. Its grid form repeated every tt_25c figure above to the rounding shown and gave the two combined rows of the table, both lost (Drift grid). The combined wakes have not been run at ss_125c and ff_m40c. The grid took 2499 CPU seconds for the trained condition's path run and nine wakes. The CI form gave drift_errors = 1 at 0.665 V with a move of 30.39 ps and a margin of -3.95 ps, the grid's own figures, in 415 CPU seconds for the trained condition's path run and the one wake.
