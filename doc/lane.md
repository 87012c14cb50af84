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

The bench runs at the corner given by signoff (or `--corner`) in five steps.

1. A delay sweep of the strobe path at the same corner, with the delay bench's deck, at codes 0, 8, 16, ..., 56 and 63. The delays between these codes are interpolated.
2. A short run of tx_lane alone gives the first rising edge of clk_1g5 after reset and the bit grid on the wire.
3. A short run of the predriver and driver into 50 and 100 ohm gives the driver's open-circuit high level, output resistance and 10 to 90% edge, which the aggressor sources copy.
4. The delay code is the earliest one whose sampling instant (the strobe's delay plus the slicer's aperture) lies nearest the middle of the bit, taking the strobe as edge-aligned with the data. Trim codes are 0 and cal is low.
5. The lane runs for 2 idle words, 16 words of PRBS7 (x^7 + x^6 + 1, seed 0x7F, 128 bits) and 4 tail words.

The 6 GHz clock comes from a 50 ohm source with 15 ps edges (10 to 90%). The words reach d0 to d7 and s0 to s7 through 200 ohm with 10 ps edges, 150 ps after each rising edge of the transmitter's clk_1g5. The strobe serialiser gets zeros during the idle words and 10101010 after them, so the strobe starts low on a word boundary, and div_rst is released as the first strobe word is presented. Every supply ramps from zero over 100 ps under reset, and the transient starts from that state (`uic`), because the latches give the operating point no unique solution. Each aggressor carries its own PRBS7, shifted by 31 and 77 bits, from a PWL source with the driver's open-circuit level, output resistance and edge, on the same bit grid as the victim, into 51 ohm and 5 fF at the far end.

The strobe path is loaded as in the eight-lane receiver. The simulated lane's two slicers and two demuxes are real. The clock pins of the other seven lanes are capacitors of their switching charge per volt, measured in the unit benches (slicer clk 1.07, 0.95 and 1.26 fF at tt_25c, ss_125c and ff_m40c, demux4 clock pin 0.24 fF at tt_25c), with 0.15 fF of wire for each pin. Each demux output carries 2 fF for the logic's flip-flop, and each clk_1g5 5 fF for the root of the logic's clock tree.

## Figures

| figure | meaning |
|---|---|
| bit_errors | errors between the bits sent and the words captured, at the best alignment within 16 bits |
| bits_compared | bits compared, 128 |
| eye_height_mv | inner eye height at the slicer input, over 144 bits (the data words and one idle word either side), at the best phase |
| eye_width_ui | widest run of phases at which every bit is on its side of the reference |
| energy_pj_per_bit | energy from vdd of the transmitter and receiver data lane, plus an eighth of the energy from the strobe supplies of both ends, over 14 data words, per bit |
| delay_code | the chosen delay code |
| sample_offset_ui | mean phase of slicer a's sampling instants from the eye centre |
| reference_mv | mean reference voltage of the data lane |
| cpu_seconds | CPU time of the bench's simulations |

The eye is folded from the transistor waveform at the data lane's input node, against the bits sent, so inter-symbol interference and crosstalk count. 128 bits prove no low error rate, and ngspice's devices are silent in transient.

## Results

All figures are from the schematic netlists, in one `signoff run signoff/petrel.toml` of `.ci/run` on a clean clone, where the three corners ran at once on an 8-core machine beside the delay bench. Each corner simulated 22 words (about 16 ns) and compared 128 bits. The eye plot below is from `python3 benches/lane.py --corner tt_25c` on the same netlists, before the delay code choice was corrected to the nearest code of its window (it then chose code 8, the figures below code 9, with the same eye).

| figure | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| bit errors / bits compared | 0 / 128 | 0 / 128 | 0 / 128 |
| eye height, mV | 229.8 | 228.2 | 223.2 |
| eye width, UI | 0.927 | 0.884 | 0.936 |
| delay code | 9 | 7 | 32 |
| sampling phase from eye centre, UI | -0.006 | -0.065 | +0.007 |
| reference, mV | 126.5 | 120.2 | 132.8 |
| energy per bit, pJ | 0.208 | 0.169 | 0.260 |
| CPU time, s | 1315 | 1496 | 1460 |

| energy per bit, fJ | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| transmitter data path (vdd) | 162.8 | 131.4 | 203.3 |
| receiver data lane (vdd) | 16.2 | 13.3 | 20.9 |
| transmitter strobe path and divider (vdds), whole | 195.6 | 166.1 | 236.9 |
| receiver strobe path and divide-by-four (vdds), whole | 33.7 | 26.4 | 48.8 |

The energy per bit counts the two data supplies whole and the two strobe supplies divided by eight. Most of the transmitter's data energy is the driver's current into the termination. The CPU times were measured with other simulations sharing the machine.

![eye at tt_25c](eye_typical.png)
