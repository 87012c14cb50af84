# Transmitter

The transmitter lane (tx_lane) divides the 6 GHz bench clock by 2 and 4, retimes an 8-bit word from the logic on the 1.5 GHz clock, serialises it through a tree of seven latched 2:1 multiplexers and drives the 4 mm wire with an NMOS-over-NMOS driver into the ground termination at the receiver. The strobe path is a second serialiser, predriver and driver of the same cells, fed with 10101010, so a 6 GHz strobe leaves the transmitter through the same circuits as the data. The data path runs from vdd. The strobe path and the divider run from vdds, because the divider is shared by all nine serialisers of the product.

All cells are static CMOS on nmos_rvt and pmos_rvt, except the driver. Every latch is a clocked-inverter latch with a clocked keeper, and it takes both clock phases from the divider.

## Ports

| subcircuit | pins, in order |
|---|---|
| tx_div | clk rst c6 c6b c3 c3b c15 c15b vdd vss |
| ser_retime | d clk clkb q vdd vss |
| ser_mux2 | a b clk clkb y vdd vss |
| tx_predriver | in up dn vdd vss |
| tx_driver | up dn out vdd vss |
| ser8 | d0 d1 d2 d3 d4 d5 d6 d7 c6 c6b c3 c3b c15 c15b y vdd vss |
| tx_lane | clk rst d0 ... d7 s0 ... s7 clk_1g5 data strobe vdd vdds vss |

| pin | cell | function |
|---|---|---|
| clk | tx_div, tx_lane | 6 GHz clock at CMOS levels |
| rst | tx_div, tx_lane | reset, active high, asynchronous |
| c6, c6b | tx_div | 6 GHz clock and its complement, buffered |
| c3, c3b | tx_div | 3 GHz clock, rises on a rising edge of c6 |
| c15, c15b | tx_div | 1.5 GHz clock, rises on a rising edge of c3; c15 is clk_1g5 |
| d, q | ser_retime | logic bit in, retimed bit out, q changes after the rising edge of clk |
| a, b, y | ser_mux2 | y is a while clk is high and b while clk is low, both sampled at the rising edge of clk |
| in, up, dn | tx_predriver | up follows in, dn is its complement |
| up, dn, out | tx_driver | gate of the pull-up, gate of the pull-down, line output |
| d0 ... d7 | ser8, tx_lane | data word, d0 first on the wire |
| s0 ... s7 | tx_lane | strobe word, 10101010 (s0 = 1) for a 6 GHz strobe |
| clk_1g5 | tx_lane | 1.5 GHz clock to the logic |
| data, strobe | tx_lane | driver outputs to the data and strobe wires |
| vdd, vdds | tx_lane | data path supply, strobe path and divider supply |

## Clocks and reset

The divider buffers clk to c6 and c6b through four and three inverters and aligns the two with a cross-coupled pair of inverters on the outputs. Each divide-by-2 is a master-slave flip-flop of two clocked-inverter latches with its inverted output fed back. Each latch has a NOR gate in its loop, so rst clears both latches of both dividers while it is high. After rst falls, c3 rises at the first rising edge of c6 and c15 rises with it, so c15 has a fixed phase to the bench clock. Reset is asynchronous. Its release must fall in the low half of c6, because a release near a rising edge of c6 can shift c3 and c15 by one 6 GHz cycle.

The output drivers of tx_div are sized for the clock pins of nine serialisers and the logic. The design load is the gate capacitance of the clock pins at 0.055 fF per fin with 0.15 fF of wire per pin: 8.8 fF on c6 and c6b (9 ser_mux2), 17.6 fF on c3 and c3b (18 ser_mux2), and 69.7 fF on c15b and 79.7 fF on c15 (36 ser_mux2, 72 ser_retime and 10 fF for the logic clock). The clock route between the serialisers is not included.

## Serialiser

ser8 retimes d0 to d7 on the rising edge of c15 and feeds them to the multiplexer tree below. A ser_mux2 samples a and b at the rising edge of its clk pin. It shows a while clk is high and b, held by a second latch, while clk is low.

| stage | instances | clk pin | a, b |
|---|---|---|---|
| 1.5 GHz | m1, m2, m3, m4 | c15b | (d0, d4), (d2, d6), (d1, d5), (d3, d7) |
| 3 GHz | m5, m6 | c3b | (m1, m2), (m3, m4) |
| 6 GHz | m7 | c6 | (m5, m6) |

The first stage runs on c15b, so it samples the retimed bits half a cycle after they change. The 3 GHz stage samples on c3b, half a 3 GHz cycle after the rising edge of c3 that the first stage follows. The last stage samples on the rising edge of c6, after the 3 GHz stage has changed on the preceding rising edge of c6, so its hold margin is the delay of the divider and one multiplexer. The order d0, d1, ..., d7 on the wire follows from the wiring of the tree alone.

The logic presents a word after a rising edge of clk_1g5, and the word is taken at the next rising edge. The capture window is the clk_1g5 period less the setup and hold of ser_retime, given under Measured figures.

## Predriver and driver

The driver is a source follower from vdd (nmos_slvt, 640 fins) over a pull-down to vss (nmos_lvt, 110 fins). The pull-up is sized for the high level at the far end at ss_125c, where 4.2 mA flows through the 24 ohm of the wire into 60 ohm of termination. nmos_rvt would need about six times the fins at the 0.3 V of gate drive that remains in the high state. The pull-down is about 50 ohm at tt_25c, to match the line. The high-state output resistance of the follower is lower than the line's, which leaves a small re-reflection of the far end's residual reflection.

The predriver drives up through two inverters (10 and 64 fins) and dn through three (10, 8 and 24 fins), so the heavy pull-up gate and the light pull-down gate switch at about the same time.

## Measured figures

All figures are from the schematic netlists (netlist/*.spice with estimated wire load), through `benches/tx_unit.py`. The lane runs carry 25 words of PRBS7 (200 bits, seed 0x7F) with 10101010 on the strobe, and load data and strobe with a 4 mm RLC ladder of 40 sections (0.38 nH, 150 fF and 6 ohm per mm) into 50 ohm times rscale and 5 fF.

| figure | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| PRBS7 bits compared, serialiser output, driver output and far end | 200 | 200 | 200 |
| bit errors at each of the three points | 0 | 0 | 0 |
| strobe bits compared at the far end, errors | 200, 0 | 200, 0 | 200, 0 |
| strobe bit timing minus data bit timing at the far end, modulo 2 UI (ps) | -0.2 | -1.4 | 0.2 |
| sampling phases with no error at the driver output (ps of 83.3) | 77.0 | 76.0 | 78.5 |
| latency, clk_1g5 rising edge to start of d0 at the driver output (ps) | 1251 | 1224 | 1270 |
| word change after the clk_1g5 rising edge in the run (ps) | 109 | 112 | 63 |
| far-end level, lowest sampled one (mV) | 259.1 | 252.6 | 258.6 |
| far-end level, highest sampled zero (mV) | 0.7 | 8.3 | 0.4 |
| far-end DC high level (mV) | 259.1 | 252.7 | 260.7 |
| near-end DC high level (mV) | 383.4 | 353.8 | 417.2 |
| driver current in the high state (mA) | 5.18 | 4.21 | 6.52 |
| output resistance, high state, low state (ohm) | 18.1, 49.1 | 25.7, 70.3 | 12.9, 36.8 |
| up and dn, slowest 10-90% edge (ps) | 10.9 | 15.7 | 8.0 |
| far end, median 20-80% rise and fall (ps) | 7.1, 6.4 | 9.9, 10.6 | 6.2, 4.7 |
| driver output, median 10-90% rise and fall (ps) | 11.0, 24.8 | 30.9, 51.2 | 8.4, 14.0 |
| energy per bit from vdd, data path (fJ) | 158.5 | 128.3 | 198.3 |
| energy per bit from vdds, strobe path and divider (fJ) | 206.1 | 173.4 | 249.9 |
| vdd plus an eighth of vdds (fJ/bit) | 184.3 | 150.0 | 229.5 |

The lane figures come from `python3 benches/tx_unit.py lane --corner <corner>`, the DC levels and output resistances from `python3 benches/tx_unit.py driver --corner <corner>`. The ff_m40c lane was run before the bench found the clk_1g5 edge from a run of the divider. Its words were placed 200 ps after a rising edge of the bench clock, which put them 63 ps after the rising edge of clk_1g5. The ff_m40c strobe offset is the printed offset taken modulo 2 UI. Energy is averaged over 20 words of PRBS7 and excludes the bench clock and the logic stand-in. The driver output edges are longer than the far-end edges, because the 24 ohm of the wire leaves a tail on the near-end step that settles over a round trip of the line.

The divider was measured at ss_125c with the design load of nine serialisers as capacitors (`python3 benches/tx_unit.py div --corner ss_125c`). ser_retime was measured at ss_125c on the divider's c15 and c15b, with 20 fF on c15 and a ser_mux2 after q (`python3 benches/tx_unit.py retime --corner ss_125c`).

| figure at ss_125c | value |
|---|---|
| largest c15 period error after reset, clk at 6 GHz and at 7.8 GHz (ps) | 0.001, 0.001 |
| first rising edge of c6, c3, c15 after rst falls (ps) | 92, 171, 287 |
| slowest 10-90% edge, c6 and c6b (ps) | 17.6 |
| slowest 10-90% edge, c3 and c3b (ps) | 36.5 |
| slowest 10-90% edge, c15 and c15b (ps) | 61.3 |
| largest skew between c6, c3, c15 and their complements (ps) | 1.2, 10.3, 20.1 |
| ser_retime setup, hold, on c15 (ps) | 55, 0 or less |
| capture window for the logic, period less setup and hold (ps) | 612 |

The divider still divides correctly with clk at 7.8 GHz, 30% above its rate. The setup of ser_retime is measured to the rising edge of c15 as the shortest lead of the data that delays q by no more than 5 ps. The setup is long, and the clock-to-q delay is 21 ps for a rising q and about 0 ps for a falling q, because c15b leads c15 in that bench and closes the master and opens the slave early. Hold was checked down to 0 ps of lag only.

## Not yet covered

The lane has been run at 12 Gb/s only, with 200 bits at each corner and the stand-in line, not the project's channel ladder, and without aggressors. ngspice adds no device noise in a transient, so these runs show no bit error rate. The divider's load of nine serialisers is a capacitor per clock pin, and the retime setup and hold were measured at ss_125c alone. The 20 ps skew and the 61 ps edge of c15b under the full load come from the slow rise of the latch node that drives the complement buffer. The far-end high level at ff_m40c is 261 mV, because the termination falls to 40 ohm there.
