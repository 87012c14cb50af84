# petrel-link datasheet

petrel-link is a source-synchronous PHY for global wires on a large accelerator die. One link carries eight data wires of 4 mm at 12 Gb/s each and a forwarded 6 GHz strobe on a ninth wire, with no repeaters. It is designed on the ASAP7 predictive FinFET models at 0.7 V, pre-layout. The transmitter serialises each 16-bit word onto its wire through latched 2:1 multiplexers and drives the wire with an NMOS-over-NMOS low-swing driver into a ground termination. The receiver samples each wire with two PMOS-input StrongARM slicers on opposite edges of the delayed strobe, divides the strobe by four for its 1:4 demultiplexers, and hands the words to a FIFO retimer that delivers every word exactly n word cycles after its launch, for any phase of the local word clock within two word cycles of the transmitter's. The receiver trains its own slicer offsets, strobe delay, strobe duty and word framing, and the link stops and restarts its strobe for idle without retraining.

## Pins

The link is two hard blocks 4 mm apart, each an analog lane beside its logic. The logic's ports are listed in full in the Logic datasheet.

| pin | block | direction | function |
|---|---|---|---|
| data0 to data7 | transmitter to receiver | wire | data wires, ground-referenced, 0 to about 0.26 V at the receiver |
| strobe | transmitter to receiver | wire | forwarded 6 GHz strobe, low in reset and idle |
| clk (6 GHz) | transmitter | in | bench clock at CMOS levels, divided by tx_div to 3 and 1.5 GHz |
| word, ready, word_clk | transmitter | in, out, out | 16-bit word taken at a rising edge of the 750 MHz word clock while ready is high |
| clk (750 MHz) | receiver | in | the receiver's local word clock, same frequency as the transmitter's, any phase within two word cycles |
| n | receiver | in | latency in word cycles, 5 to 7 |
| word, valid | receiver | out | received word and its valid flag on the local word clock |
| address, write, wdata, rdata | both | in, out | register port on each block's word clock |
| rst_n | both | in | reset, active low, applied with the clocks stopped |
| vdd, vdds, vss | both | supply | data lane supply, strobe path and clock supply, ground; 0.665 to 0.735 V |

## Modes

The pattern register (CONTROL) of each end selects what the transmitter sends: data, PRBS7, the 16-bit training word, or idle. Reset leaves both ends in idle with both wires low, so only leakage flows in the drivers.

| mode | transmitter | receiver |
|---|---|---|
| idle | strobe and data low after a flush frame | detects the stopped strobe, clears rx_div4, the demux and the retimer's write side, keeps the trained codes |
| training | PRBS7, then the training word, as the receiver's steps need | offset trim, deskew with the duty trim inside it, a wake, word framing, each with a time-out and a failure bit |
| data | the words presented at the word port, in bursts of frames | delivers each word exactly n word cycles after its launch |
| PRBS7 | PRBS7 in every word | counts bit errors in the ERRORS register |

The system sequences the two ends through their register ports. A wake needs no retraining, because the trained codes are held through idle, and the drift that they tolerate is given under Drift after training.

## Results

Every transistor figure below is from the schematic netlists, pre-layout, because ASAP7 has no analog layout. The layout study of this kit runs the benches with each estimated wire load doubled: 0.3 fF on every local net instead of 0.15 fF, and 32 fF of spine a phase instead of 16 fF on the transmitter's clock spine, the strobe spine and rx_div4's phases. Nothing else changes. The column 1x is the sign-off run of `.ci/run` of 2026-12-22 on a clean clone of d016ff0, at the estimated loads. The column 2x is the study `make wire2x WIRE2X_CORNERS=ss_125c` of 2026-12-21 on the same circuits at ss_125c only, run before the model took the data's even and odd lone ones and before the per-fin sigma became 22.7 mV, so its slicer, duty and strobe path seed figures are of the earlier 16.3 mV. The study was not run at tt_25c and ff_m40c on the present strobe path. doc/wire2x.md holds its full table, written by tools/wire_table.py from those runs.

The lane figures come from 128 bits of PRBS7 simulated at each corner after training, on codes that petrel_rx found in Icarus on the model of that corner, led by the strobe and two 16-bit words of the fill frame as petrel_tx starts a burst. A short transient proves no low error rate, and ngspice's devices are silent in transient. The model figures are estimates at a bit error ratio of 1e-12, with the specification's 1.5 ps rms strobe jitter and 11 mV raw slicer offset sigma and no other noise, and no bit is simulated for them. The slicer figures cover 240 mismatch seeds (1 to 20 and 2001 to 2220), the strobe path's seed figures seeds 1 to 20, and the transmitter's 288 bits through nine serialisers on one divider.

| figure | source | tt_25c 1x | ss_125c 1x, 2x | ff_m40c 1x |
|---|---|---|---|---|
| bit errors, trained codes, bits | lane, schematic | 0 | 0, no figure | 0 |
| bits compared, bits | lane, schematic | 128 | 128, no figure | 128 |
| first compared bit after the later slicer's first decision, ps | lane, schematic | 2500.7 | 2420.8, no figure | 2585.9 |
| the same, 16-bit words | lane, schematic | 1.876 | 1.816, no figure | 1.939 |
| eye height at the slicer input, mV | lane, schematic | 227.4 | 224.5, no figure | 219.8 |
| eye width at the slicer input, UI | lane, schematic | 0.922 | 0.845, no figure | 0.930 |
| sampling phase from the eye centre, UI | lane, schematic | -0.004 | -0.066, no figure | -0.010 |
| model agreement error, % | lane, schematic | 4.467 | 4.064, no figure | 4.916 |
| eye of the bits that slicer a and b sample, height, mV | lane, schematic | 229.4, 230.1 | 227.3, 227.7; no figure | 223.1, 223.8 |
| slicer a's and b's instants from their own bits' eye centre, UI | lane, schematic | -0.002, -0.028 | -0.070, -0.095; no figure | -0.011, -0.029 |
| model agreement error on each slicer's bits, the worse, % | lane, schematic | 4.195 | 3.224, no figure | 3.844 |
| clock spacing error at the slicer pins, ps | lane, schematic | 1.934 | 2.389, no figure | 1.092 |
| slowest clock edge at the slicer pins, ps | lane, schematic | 8.722 | 12.128, no figure | 7.165 |
| energy per bit, pJ | lane, schematic | 0.232 | 0.191, no figure | 0.289 |
| model eye height at 1e-12, mV | model | 222.7 | 212.3, no figure | 205.4 |
| model eye width at 1e-12, UI | model | 0.688 | 0.681, no figure | 0.693 |
| model timing margin at 1e-12, UI | model | 0.662 | 0.651, no figure | 0.673 |
| model margin at the trained instants, nearer side, UI | model | 0.338 | 0.319, no figure | 0.312 |
| model eye height at slicer a's and b's trained instants, mV | model | 210.7, 211.8 | 189.3, 188.1; no figure | 202.9, 202.8 |
| model slicer a's and b's instants from their eyes' centres, UI | model | -0.006, -0.001 | -0.026, -0.021; no figure | -0.037, -0.035 |
| data serialiser's slot excess e and one stretch x, ps | model, schematic runs | 0.56, 0.51 | 1.37, 1.27; no figure | 0.17, 0.25 |
| trained delay code | model | 29 | 25, no figure | 20 |
| trained duty code | model | 32 | 23, no figure | 36 |
| model duty error after trim, ps | model | 0.420 | 0.366, no figure | 0.132 |
| duty trim headroom, ps | model | 21.2 | 20.1, no figure | 16.8 |
| path latency d, word cycles | model | 1.838 | 1.889, no figure | 1.781 |
| retimer latency cases failed, cases | model | 0 | 0, no figure | 0 |
| retimer wake cases failed, cases | model | 0 | 0, no figure | 0 |
| delay range, ps | delay, schematic | 186.2 | 239.2, 274.4 | 152.0 |
| largest delay step, ps | delay, schematic | 3.433 | 4.377, 5.869 | 2.938 |
| smallest delay step, ps | delay, schematic | 2.073 | 2.973, 2.215 | 1.462 |
| spacing change over the delay codes, ps | delay, schematic | 1.550 | 1.577, 15.9 | 1.452 |
| narrowest spine pulse, ascending sweep and downward walk, ps | delay, schematic | 62.98 | 53.30, 47.7 (sweep only) | 61.95 |
| duty error after trim, nominal part, ps | duty, schematic | 0.738 | 1.746, 0.616 | 0.040 |
| duty error after trim, worst seed, ps | duty, schematic | 1.212 | 2.811, 1.499 | 0.589 |
| slicer trim range, smaller side, mV | slicer, schematic | 45.5 | 43.0, 38.9 | 51.0 |
| residual offset after trim, mV | slicer, schematic | 2.777 | 2.696, 1.396 | 3.613 |
| transmitter bit errors, nine serialisers, bits | tx, schematic | 0 | 0, no figure | 0 |
| shortest serialiser hand-off setup, ps | tx, schematic | 88.0 | 55.1, no figure | 108.8 |
| shortest serialiser hand-off hold, ps | tx, schematic | 67.5 | 95.7, no figure | 49.1 |
| rx_div4 illegal states not recovered, states | divider, schematic | 0 | 0, no figure | 0 |

The delay bench reads every code on the last whole edge pair of its hold, as the trainer sees the settled delay (Receiver strobe path datasheet, section Results). The model has one statistical eye for the even bits and one for the odd bits, because the serialiser's two slots differ in length, and slicer a samples the bits of one parity and slicer b the other. The timing margin of the stretch row is the width of the narrower of the two 1e-12 eyes, less the duty error after trim and half the largest delay step, in UI, which is the architecture's budget. The margin at the trained instants is the distance of each slicer's trained sampling instant from the nearer end of its own 1e-12 eye, the smaller of the two slicers', in UI. It is about half the first, because it is taken on one side of the eye and from where the trainer put the instant rather than from the eye's centre. The eye height at a slicer's instant is the 1e-12 eye's height at that instant, and the model's eye height is the best phase's. In the lane at ss_125c slicers a and b sample 0.069 and 0.096 UI before the centres of their own bits' eyes, while the model puts them 0.026 and 0.021 UI before. The data's lone ones differ by less than 3 ps between the parities, so the early sampling in the lane is not the data's duty error, and its cause is not found yet. The lane bench compares only the 128 data bits, which the retimer writes, and not the lead's; it fails if a compared bit was sampled before the later of the two slicers' first decisions or if the first compared bit follows that decision by less than one 16-bit word (Lane datasheet). An earlier version that compared from the first captured word got one bit wrong at ss_125c, a place that no strobe edge samples at slip 2 (design failure note: a stale slicer decision in the first word after the strobe starts). The narrowest spine pulse is the narrower of the ascending delay sweep's and of a walk from code 63 down to 0 at the trainer's pace of one code a word cycle; at ss_125c the walk gives 53.30 ps against the sweep's 58.92 ps. The sampling phase is slicer a's mean instant from the centre of the eye at the slicer input. The margin of d to the retimer window is the distance of the path latency d from the nearer bound of the window of 1.15 to 2.0 word cycles that the retimer is designed for.

Channel figures (channel bench, RLGC ladder, no corners): victim loss at 6 GHz 2.991 dB against 2.9 to 3.1 dB, coupling to each neighbour 0.150 of the victim's capacitance, and 0.038 dB between the ladder's and the scikit-rf model's loss up to 24 GHz. The wire is the same at both loads.

### With doubled wire loads

With doubled loads at ss_125c the strobe path keeps every clk and clkb pulse through every delay code change, with the 70 by 56 fin spine driver, so the delay, duty and slicer benches give figures there again. Three strobe path figures miss their limits with doubled loads: the largest delay step is 5.87 ps against 5, the spacing moves 15.9 ps over the delay codes, and the narrowest spine pulse is 47.7 ps against the 50 ps of the project's row spine_pulse. The model and lane benches stop at the transmitter, whose word sent after reset reaches neither wire, which is the hand-off failure of the serialiser with doubled loads (design failure note: serialiser hand-off fails with doubled wire loads). The transmitter and divider benches ran past their time-outs in that study, on a machine shared with a CI run. The study therefore has no model or lane figure at ss_125c, and both items stand in the pending list (wire2x_strobe_path, wire2x_tx_handoff).

## Logic layout

petrel_tx and petrel_rx are each hardened apart on the ASAP7 standard cells (RVT) by the stock asap7 platform of OpenROAD-flow-scripts, through `flow/run.sh` (the flow bench, or `make flow` by hand). Synthesis reads the SystemVerilog with read_slang on the slow (WC) libraries. Placement, the clock tree and repair work on the slow and fast (BC) libraries together, with 10 ps of setup and hold margin. The routed blocks are then timed one corner at a time on the flow's extracted parasitics, with a 5% derate (0.95 early, 1.05 late) and 20 ps of clock uncertainty, against the constraints in flow/petrel_tx.sdc and flow/petrel_rx.sdc (Logic datasheet, section Timing exceptions). The bench fails when any register has no clock in the constraints, checked on the floorplan before placement and again on the routed block.

| figure | petrel_tx | petrel_rx |
|---|---|---|
| clocks | clk 1.5 GHz, word_clk generated from it | clk_1g5 1.5 GHz (strobe), clk 750 MHz (local) |
| standard cells, with taps and ties | 391 | 4510 |
| cell area, um2 | 43.1 | 562 |
| die area, um2 | 170 | 1401 |
| worst setup slack, WC / BC, ps | 25.4 / 161.4 | 36.2 / 124.6 |
| worst hold slack, WC / BC, ps | 50.7 / 13.0 | 16.8 / 13.0 |
| router violations (DRC and antenna) | 0 | 0 |

The figures are from the flow bench (`signoff sim signoff/petrel.toml flow`, 2026-12-22), a routed layout of the logic with the flow's extracted parasitics. The rows flow_setup and flow_hold take the worst of both blocks and both corners, 25.4 ps and 13.0 ps. The tightest setup path of petrel_tx is its half-words to tx_lane: at the slow libraries d and s reach the block's pins 255 ps after the rising edge of clk at its pin, against the 300 ps that m1 to m4 leave the logic before the falling edge. The transmitter bench drives the serialisers' inputs 150 ps after that edge (Transmitter datasheet), so the hand-off of the routed logic to m1 to m4 has not been simulated. The tightest setup path of petrel_rx is the retimer's write enable from its fill count to the 248 slot registers, on clk_1g5 (36.2 ps at WC), then the register port's read from address to rdata in one word cycle (46.8 ps). Its tightest hold path is q into the deserialiser's history registers (16.8 ps at WC), on the demux's 300 ps window.

![petrel_tx routed](flow_petrel_tx.png)
![petrel_rx routed](flow_petrel_rx.png)

## Drift after training

The trained codes are kept through idle. The drift bench trains the model at a corner, wakes it at other supplies and temperatures with the codes kept, and places the sampling instants in the model's 1e-12 eye at the wake, with every block that moves the instants simulated at the wake condition (Lane model, section Drift after training). The figures are estimates from the model with 1.5 ps rms strobe jitter and 11 mV raw offset sigma, from the runs drift_tt_25c, drift_ss_125c and drift_ff_m40c of 2026-12-21 on the schematic netlists.

| trained at | supply step tolerated, down, up | temperature change tolerated, down, up | supplies of 0.665, 0.700, 0.735 V that lose the eye |
|---|---|---|---|
| tt_25c | 4.35%, 5% (none lost) | 65 C (none lost), 78.3 C | 0.665 V (margin -3.9 ps) |
| ss_125c | no step in the range, 4.24% | 83.1 C, no step in the range | 0.700 V and 0.735 V (-6.3 and -34.6 ps) |
| ff_m40c | 5% (none lost), no step in the range | no step in the range, 81.9 C | 0.665 V (-11.5 ps) |

About 360 ps of strobe path from the strobe receiver to the slicer pins is not tracked by anything, and it moves the sampling instants by 4 to 7 ps for each 1% of supply and by 0.3 to 0.46 ps for each degree, while the data eye moves by a twentieth of that. A part trained at one end of the supply range and woken at the other therefore loses the eye. Trained at tt_25c, a wake at -40 C and 0.735 V or at 125 C and 0.665 V loses it by 16.7 and 32.8 ps (Drift grid, which holds tt_25c only). The project's row drift_supply judges in CI the one wake of each corner at the supply farthest from training (0.665 V at tt_25c and ff_m40c, 0.735 V at ss_125c), and the whole grid of wakes is run outside CI (Drift grid). The table above and the grid are from runs before the slvt inverters of the duty trim and the lane clock buffers, which shortened the untracked part of the path after the delay line from about 148 to 96 ps at ss_125c and let the deskew train on the eye one UI earlier there. In the sign-off run of fc9ab65 (2026-12-22) the CI wakes keep the eye at every corner, with margins of 19.0, 5.9 and 15.5 ps at tt_25c, ss_125c and ff_m40c, and the row drift_supply is met (design failure note: kept codes leave the eye after a supply droop or a hot wake). The grid of temperature and combined wakes has not been run on the present path, so a system should still retrain the deskew after a wake whose supply or temperature differs from training by more than the steps tolerated above.

## Plots

The channel's loss, from the ladder and the reference model:

![channel loss](channel_loss.png)

The eye at the slicer input in the transistor lane at tt_25c, ss_125c and ff_m40c, over the 144 bits around the data words, at the estimated loads (schematic, 128 bits compared each). The typical eye is from `make lane` of 2026-12-22 with the fill lead; the eyes at ss_125c and ff_m40c are from the lane runs of 2026-12-20, before the lead and the present mismatch sigma:

![eye at tt_25c](eye_typical.png)
![eye at ss_125c](eye_ss_125c.png)
![eye at ff_m40c](eye_ff_m40c.png)

The model's bathtub at tt_25c (model, 1.5 ps rms jitter, 11 mV raw offset sigma):

![bathtub at tt_25c](bathtub.png)

The trainer's codes and the PRBS7 errors over a training run of petrel_rx in Icarus against the model's tt_25c parameter set, from the logic bench (`python3 tb/logic_bench.py --plot`, logic bench run of 2026-12-22, 4720 checks, none failed):

![training trace](training_trace.png)

## Open items

The pending list in signoff/ holds every row that is not met, each with its best figure and its design failure note. Among them are the spacing change over the delay codes and the slicer trim step, each recorded as out of reach after three or more attempts, the two failures with doubled wire loads, and the findings at the crossed corners. The logic meets its setup, hold and routing rows on the routed layout (Logic layout). The lane at 14 Gb/s (stretch row prbs_14g) runs outside CI by `make lane14` at tt_25c alone: its run of 2026-12-22 compared 128 bits of PRBS7 on the schematic netlists with no error, on codes trained on the model at 14 Gb/s (Lane at 14 Gb/s), and ss_125c and ff_m40c were not run. That run predates the slvt inverters of the duty trim and the lane clock buffers, and the lane at 14 Gb/s has not been run on them.
