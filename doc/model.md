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
| pulse.victim_mv | victim's response at the slicer input to a lone even one launched at 0, above the static low level |
| pulse.victim_odd_mv | the same for the lone odd one after it, on the same time axis |
| pulse.aggressor_mv, pulse.aggressor_odd_mv | each aggressor's response at the victim's far end to its own lone even and odd one |
| strobe_ps | launch of a rising strobe edge to its crossing of the strobe receiver's reference |
| tx_duty_ps | high time of petrel_tx's strobe at the far end less that of the delay bench's strobe, both at the reference |
| data_duty_ps | e, half the width of a lone even one less that of a lone odd one from tx_lane's data serialiser |
| data_stretch_ps | the mean width of those two lone ones less that of the stand-in source's lone one of a UI |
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

The serialiser sends even bits in one half of its 6 GHz clock and odd bits in the other, so the two slots differ in length, and its last stage makes a one longer than the bench's stand-in source (a 5-fin inverter) does. The pulse runs therefore drive lone ones with the serialiser's own lengths rather than one UI. An even one rises at the launch and lasts UI + e + x, and the odd one after it rises at UI + e and lasts UI - e + x, where e is data_duty_ps and x is data_stretch_ps. Rising edges of data and strobe stay aligned with the stand-in's, so the stretch moves only falling edges, as tx_duty_ps does for the strobe.

## Front end

`model.frontend.FrontEnd(params)` gives the decisions that the logic receives. The wire voltage at the slicer input is

v(t) = sum_m [b_2m p0(t - 2mT) + b_2m+1 p1(t - 2mT)] + the same sum over each aggressor's bits and responses

where p0 and p1 are the victim's responses to a lone even and odd one, T the unit interval, and b_k the bits on the wire (zero outside the sequence and p0, p1 zero outside their window). Bit 0 is even and is launched with a rising strobe edge. The strobe edge launched at bit boundary 2m clocks slicer a at t_a + 2mT and slicer b at t_b + 2mT, with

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
| pulse responses | seven transients of 1.87 ns (870 ps for the aggressors): a lone even one and a lone odd one on the victim and on each aggressor, and no pulse. Each wire has a source through 100 ohm with a 15 ps edge, a 5-fin inverter (the serialiser's last stage), tx_predriver and tx_driver, then channel3. The victim ends in rx_lane with 6 GHz clocks on its slicers, the aggressors in rx_term and 5 fF. The run with no pulse is subtracted, which removes the slicers' kickback. |
| data_duty_ps, data_stretch_ps | the serialiser latency run's word carries lone ones at bits 0 and 3, whose widths at half their height on the data wire (51 ohm) give w_even and w_odd; a run of the stand-in source, predriver and driver into the same load gives the width of its lone one of a UI, w_s. e = (w_even - w_odd) / 2 and x = (w_even + w_odd) / 2 - w_s |
| strobe_ps | the strobe's own source, predriver and driver, channel1 and rx_strobe, toggling at 6 GHz; the fifth and sixth rising crossings of the receiver's reference, which must agree within 1 ps |
| static levels | operating point of the victim held high and of vref_div |
| divider start | rx_div4 with its eight lanes' demux pins and the spine wire, cleared, then clocked; the clk edge j0 after which clk_1g5 first rises, and the delay T_div |
| serialiser latency | tx_lane from reset with one word after idle words (data 1 at bits 0 and 3, strobe 10101010 starting two bits ahead of the word, as petrel_tx starts a burst); the time T_ser from the clk_1g5 edge that launched the word to the launch of its first strobe edge, found from that edge's crossing at the far end less strobe_ps. The word's first data edge must follow that launch by two to three UI |

The path latency is

d = (T_ser + strobe_ps + delay_ps[dly] + T_div) / T_word + (j0 + 8 F) / 8 - 8

where F is FILL_EDGES of petrel_rx, read from the RTL, and T_ser runs to the strobe's first edge, two UI ahead of the fill frame's first bit: the retimer writes on every second rising edge of rx_div4's clk_1g5, four strobe periods apart, and its tick F stores the first data word, launched 8 words after the fill frame's first. The delay code is the one that the trainer's searches, run on the front end, choose. The lane clock buffer between the spine and the slicer pins is counted in delay_ps, although rx_div4 sits on the spine, so d comes out late by that buffer's delay (about 0.01 word cycle).

## Training emulation

`model.training` runs the trainer's searches on the front end. The trim code is the lowest code whose threshold lies above zero. The deskew sweep slices 256 bits of PRBS7 with aggressors shifted by 31 and 77 bits at every delay code, and a code passes when both slicers' decisions equal the bits sent at one shift. The chosen code is the centre, rounded down, of the earliest passing run that touches neither end and is at least three quarters as long as the longest such run (4 length >= 3 longest). The earliest whole eye gives the shortest path latency, and an eye spans more codes where the line's step is finer, so the longest run is often a later eye. The three-quarter bound keeps a short run of marginal codes from being taken. A test trains on each corner's committed set with the strobe moved later in 1 ps steps over one UI (84 phases) and requires the centre of the earliest interior window of the second sweep at every phase. At ff_m40c up to four phases may have no interior window, and then with the deskew failure bit. On the present line and parameter set nine phases have none, so that case stands as a listed miss (pending item deskew_range_fast, design failure note: no interior window at four data phases at the fast corner). The duty search walks from code 32 in the direction of the first vote of dec XOR chop until the vote changes, first with chop low and then with chop high from where the first ended. Each search ends one code past its sign change, so its threshold is taken half a code back, t = 2c - 1 after a walk up and 2c + 1 after a walk down, and the duty code is (t0 + t1 + 2) / 4 rounded down, the code nearest the mean of the two thresholds, as petrel_trainer sets it. Deskew runs at duty code 32, the duty search at the code it chose, and deskew again at the trimmed duty code. The duty error is |s(duty, dly)| at the result. A search that ends without a sign change, or a second sweep with no window, sets its failure bit, and the bench goes on with the code it ended on, as petrel_rx does, and prints the count as training_failures. The duty headroom min(s(63, dly) - s(duty, dly), s(duty, dly) - s(0, dly)) is the spacing that the trim can still add or remove at the trained code. The row duty_headroom asks for at least 10 ps of it, which holds the worst strobe receiver seed of the delay bench (the 20 seeds move the spacing by up to 5.9 ps at ss_125c) with room for the detector's thresholds.

## Statistical eye

`model.stateye.statistical_eye` computes the bit error ratio at each sampling phase t and threshold theta around the main cursor:

BER(theta, t) = (P(v1 - r < theta) + P(v0 - r > theta)) / 2

v1 and v0 are the voltages for a sent 1 and 0, the main cursor plus every other victim cursor and every aggressor cursor, each bit fair and independent, convolved exactly on a 0.05 mV grid. The main cursor is a bit of one parity, and the other cursors are the even and odd responses every two UI, so the model has one eye for the even bits and one for the odd bits. Slicer a samples the bits of one parity and slicer b the other, and which one depends on the trained code. r is the residual slicer offset after trim. A raw offset x drawn from a Gaussian of the stated 11 mV sigma trims to the first code c with x + trim[c] > 0, which leaves r = x + trim[c] uniform over (0, step] within each step of the measured DAC, weighted by the Gaussian. The spread of r is therefore the measured steps with their nonlinearity, at most the largest step. Parts beyond the DAC's range end at an end code with the calibration failure bit set and are left out, and their share is reported. The strobe jitter, 1.5 ps rms and Gaussian to 8 sigma, is mixed into the phase on a 0.5 ps grid.

| figure | definition |
|---|---|
| eye_height_1e12_mv | the longest range of thresholds with BER at most 1e-12, at the best phase, the lower of the two eyes |
| eye_width_1e12_ui | the range of phases with BER at most 1e-12 at theta = ref, ends interpolated in log BER, the narrower of the two eyes |
| eye_height_e_mv, eye_width_e_ui, eye_centre_e_ps | the same for the even bits' eye alone, and its centre on the launch axis (suffix o for the odd bits) |
| timing_margin_ui | (eye width at 1e-12 - duty error - half the largest delay step) / T, on the narrower eye |
| slicer_a_parity | the parity of the bits that slicer a samples at the trained codes: its instant t_a lies within half a UI, modulo two UI, of that parity's eye centre (b likewise) |
| slicer_a_from_centre_ui | t_a less the centre of its own eye, in UI |
| slicer_a_left_ui, slicer_a_right_ui | t_a less the eye's left end at 1e-12, and its right end less t_a, in UI |
| slicer_a_margin_ui | the nearer of the two |
| slicer_a_height_mv | the height of the 1e-12 eye at t_a, on the 0.5 ps phase grid |
| trained_margin_ui | the smallest of slicer_a_margin_ui and slicer_b_margin_ui |

The row timing_margin is judged on timing_margin_ui, the eye width less the budget of the architecture (the duty error and half a delay step), with the jitter already inside the width. trained_margin_ui is the margin that the trained lane has at 1e-12 on its nearer side. It is smaller, because it is half an eye, and because the trained instants are not at the eyes' centres. Both are printed at every corner. The bathtub below is from the tt_25c parameter set listed under Results, with the trained instants marked.

![bathtub at tt_25c](bathtub.png)

## Agreement eye

`model.agreement.agreement_eye(params, bits, aggressor_bits, first, count, threshold_mv, parity)` superposes the pulse responses over the lane's own bit sequence and aggressor patterns, on a 0.5 ps grid, and folds bits[first:first + count] with `petrel.measure.eye_opening`, the function that the lane bench applies to the transistors' waveform. The bit boundary comes from the waveform's own crossings of the reference (`petrel.measure.bit_boundary`). The height is in volts, like the lane's. With parity 0 or 1 only the even or odd bits of the whole sequence are folded, which the lane bench compares with the eye of the bits that each slicer samples (project row slicer_model_agreement).

## Retimer

`model.retimer` follows the retimer word by word. The transmitter's edge c launches word c, and write edges come at c + d. After reset or wake the write side counts the fill frame's 8 edges, then writes the first data word to slot 0 and each next word to the next slot with its toggle flag, and stops at the first flush word. Receiver edge j, at j + s, reads slot (j - n) mod 8 and takes the word when its flag differs from the one last seen there. A read finds the slot's last write that came at least the setup window u before it. A write to the slot being read from u before the read to the hold window h after it leaves the read undecided, which counts as an error. Both windows are 0.15 word cycle (200 ps), the architecture's allowance, so the window for d is 1.15 < d < 2.85.

| figure | definition |
|---|---|
| latency_errors | of the 99 cases (n from 5 to 7, skew from -2 to +2 word cycles in eighths), those in which a data word of a burst of 64 is not delivered exactly n word cycles after its launch, or a fill, flush or repeated word is delivered |
| wake_errors | words in error at receiver cycles later than 64 word cycles after a wake, summed over the 99 cases, with a burst of 64 words, two idle frames and a second burst of 64 words that starts on a frame boundary |

A d outside the window, a write enable one edge early or late, a wake that does not re-enumerate the write side and a burst that does not start on a frame boundary each give errors in the tests.

## Results

The figures below come from the model bench, `signoff sim signoff/petrel.toml model --corner C` at each corner on 2026-12-21, on the schematic netlists of the present strobe path. The strobe path's and the slicer's block runs were found unchanged in the store of shared runs of the clean-clone CI run of 0069733 and were not simulated again; the pulse runs, the transmitter run with its lone ones and the stand-in's lone one were simulated afresh. Every block figure was simulated at its corner. The part is the nominal one (no mismatch seed). The eye figures are estimates from the model with the stated 1.5 ps rms jitter and 11 mV raw offset, at 1e-12, and no bit was simulated for them. The parameter sets are committed as tests/cases/model_*.json, which the logic bench reads.

| figure | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| latency errors, cases of 99 | 0 | 0 | 0 |
| wake errors, words | 0 | 0 | 0 |
| timing margin at 1e-12 (eye width less budget), UI | 0.662 | 0.651 | 0.673 |
| nearer-side margin at the trained instants, UI | 0.338 | 0.319 | 0.312 |
| eye height at 1e-12, best phase, lower eye, mV | 222.7 | 212.3 | 205.4 |
| eye width at 1e-12, narrower eye, UI | 0.688 | 0.681 | 0.693 |
| even bits' eye: height mV, width UI | 223.0, 0.700 | 214.5, 0.714 | 205.5, 0.697 |
| odd bits' eye: height mV, width UI | 222.6, 0.688 | 212.3, 0.681 | 205.4, 0.693 |
| bits that slicer a samples | odd | even | even |
| slicer a: left, right margin, UI | 0.3, 0.349 | 0.331, 0.383 | 0.3, 0.385 |
| slicer a: instant from its eye's centre, UI | -0.006 | -0.026 | -0.037 |
| slicer a: eye height at its instant, mV | 210.7 | 189.3 | 202.9 |
| slicer b: left, right margin, UI | 0.3, 0.351 | 0.319, 0.362 | 0.3, 0.381 |
| slicer b: instant from its eye's centre, UI | -0.001 | -0.021 | -0.035 |
| slicer b: eye height at its instant, mV | 211.8 | 188.1 | 202.8 |
| path latency d, word cycles | 1.838 | 1.889 | 1.781 |
| trained delay code, duty code | 29, 32 | 25, 23 | 20, 36 |
| trained trim codes a, b | 1, 1 | 1, 1 | 1, 1 |
| strobe high time excess tx_duty_ps, ps | 3.27 | 6.61 | 1.70 |
| data slot excess e (data_duty_ps), ps | 0.56 | 1.37 | 0.17 |
| data one stretch x (data_stretch_ps), ps | 0.51 | 1.27 | 0.25 |
| spacing error after the duty trim, ps | 0.42 | 0.37 | 0.13 |
| duty headroom, ps | 21.2 | 20.1 | 16.8 |
| strobe_ps | 61.3 | 70.0 | 55.5 |
| serialiser latency T_ser, to the first strobe launch, ps | 396.4 | 353.1 | 423.8 |
| rx_div4 start: clk edge, delay in ps | 2.0, 47.7 | 2.0, 69.3 | 2.0, 34.6 |
| static high level, mV | 261.4 | 255.0 | 263.2 |
| reference, mV | 126.5 | 120.2 | 132.8 |
| even pulse peak, mV | 248.2 | 247.0 | 243.3 |
| aggressor peak at the victim, mV | 12.4 | 13.9 | 11.6 |
| slicer aperture, ps | 10.5 | 12.8 | 8.2 |
| strobe delay range, largest step, ps | 186.19, 3.43 | 239.19, 4.38 | 151.96, 2.94 |
| largest trim step, mV | 2.17 | 1.95 | 2.65 |
| detector offset, ps | 0.00 | 0.00 | 0.31 |
| share of parts beyond the trim range | 1.8e-05 | 5.1e-05 | 1.8e-06 |
| CPU seconds of the bench, most block runs found in the store of an earlier run | 307 | 309 | 321 |

The data's own distortion is small beside the strobe's. The serialiser's slots differ by 2e = 1.1, 2.7 and 0.3 ps, and its ones are 0.5, 1.3 and 0.2 ps longer than the stand-in's, at the far end and the reference. A 1010 pattern through the same serialiser (the strobe) has a high time 3.3, 6.6 and 1.7 ps longer than the stand-in's 1010, which lone ones do not show. The model's pulse responses are linear, so the data eyes carry the lone ones' lengths and not that pattern's. The transistor lane, which sends PRBS7 through the real serialiser, is the check (project row slicer_model_agreement). The eyes therefore move by about e/2 + x/2 later, not by half the strobe's excess as an estimate from tx_duty_ps gave.

## Drift after training

The trained codes are kept through idle, so a part that wakes at another supply or temperature samples with the delay, duty and trim codes found at the trained condition, and nothing retrains them. `model.drift` places the sampling instants of those kept codes in the eye at 1e-12 at the wake condition. The drift bench (`benches/drift.py`) runs the model bench's measurement and training at the corner, sharing its simulations through the run store, and then the wakes, so neither the model bench nor the lane bench repeats them.

Each wake condition is simulated on the corner header with its `.param vdd=` and `.temp` lines rewritten, in a child process whose $SIGNOFF_HEADER names the rewritten header, so that the model bench's own block decks are built and run at that supply and temperature. The process and the resistor and capacitor spread stay those of the corner.

| figure | run at the wake condition |
|---|---|
| strobe path at the kept codes | the delay bench's deck (strobe driver and channel1, rx_strobe, the spine, eight lane buffers with their slicer pins, the phase detector on lane 0, rx_div4 with eight lanes' demux pins), with the delay and duty codes held from the start; the delay from the received strobe's crossing of the receiver's reference to sclk at lane 0's slicer pins and the spacing error there, each the mean of four edge pairs after 40 warm-up periods |
| strobe_ps | the model bench's strobe run |
| victim pulse responses | the model bench's pulse runs with a lone even one, a lone odd one on the victim and with none, the lone ones at the lengths measured at training |
| ref_mv, static high level | the model bench's operating point |
| aperture_ps | the slicer bench's aperture search |

The strobe path's change is taken from the same deck run at the trained condition, because the delay bench's figure at a code comes from a sweep in which the line still remembers the codes before it (design failure note: delay line units remember their last state). The sampling instants at the wake condition are then

t_a = strobe_ps + delay_ps[dly] + (D - D_0) + aperture_ps, t_b = t_a + T + s(duty, dly) + (S - S_0)

where D and S are the held-code delay and spacing error at the wake and D_0 and S_0 those at the trained condition, and strobe_ps and aperture_ps are measured at the wake. The eye at 1e-12 is computed at the wake from the victim's response and the reference measured there. Data and strobe leave the transmitter through identical stages, so a change of the driver's delay appears in both strobe_ps and the eye's position and cancels between them.

Each slicer keeps the bits that it sampled at the trained condition, because the framing is kept too, so its instant is placed in the eye of those bits' parity, the same whole number of periods from that eye's centre as after training. The margin on each side is the smaller of the two slicers' distances from that end of their own eyes, and an instant outside its eye (a negative margin) is lost. A shift of exactly the margin is kept.

The following are held at the trained condition. The aggressors' responses are held because crosstalk sets the eye's depth more than its position. The trim DAC's curve and the residual offset's spread are held because the trim codes are kept and the spread is set by the step. The slicers' raw offsets are the stated 11 mV sigma at every condition, so the drift of a trimmed offset with temperature is not modelled. The transmitter's strobe duty error tx_duty_ps and the data's slot excess and stretch are held because their run (tx_lane from reset with petrel_tx's strobe) is the longest block run of the model bench. The stated 1.5 ps rms strobe jitter (JITTER_RMS_PS in model/bench.py) and 11 mV raw offset sigma (OFFSET_SIGMA_MV) are assumed at every condition, as in the eye after training.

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

The tables above come from the strobe path with rvt inverters in the duty trim and the lane buffers. With slvt inverters there, the CI form of the drift bench (`signoff sim signoff/petrel.toml drift`, 2026-12-22) keeps the eye at every corner: the move and margin are +12.9 and +19.0 ps at tt_25c (0.665 V), -25.8 and +5.9 ps at ss_125c (0.735 V) and +16.5 and +15.5 ps at ff_m40c (0.665 V), on trained codes of (40, 29), (17, 18) and (30, 37). The figures before and after the change are in the design failure note (kept codes leave the eye after a supply droop or a hot wake). The grid form has not been run on that path.
