# Slicer

The slicer is a StrongARM latch with a PMOS input pair, because the ground-referenced input sits near 0.12 V. An inverter inside the cell turns the CMOS clock into the tail and reset drive, so the latch resets while clk is low and decides on its rising edge. The input pair takes `in` and `ref` through a changeover of lvt NMOS switches, which work well at this low common mode. The latch outputs are both low in reset. Two inverters and four drivers write the decision into a set-reset latch, and a keeper of two minimum inverters holds it through the next reset, so q and qb change once per clock period and only after a decision. The pull-down of each output is driven directly by a latch output and its pull-up through one inverter, so q changes one or two stages after the latch resolves, and no slower NAND latch sits in the path.

The input pair, the cross-coupled pair and the clock inverter are sized for speed at ss_125c, and the cross-coupled pair uses slvt devices so that regeneration starts early in the low supply. The cell has 43 transistors and no capacitors.

## Ports

| pin | direction | function |
|---|---|---|
| in | in | data wire, ground-referenced, 0 to about 290 mV |
| ref | in | reference from the divider, about 0.13 V |
| clk | in | CMOS strobe phase, decision on the rising edge |
| cal | in | 1 ties the input pair to ref for offset trim, 0 for data |
| t0 to t5 | in | trim code, two's complement, t5 the sign bit |
| q | out | 1 when in is above ref plus the offset, CMOS |
| qb | out | complement of q |
| vdd, vss | supply | |

The symbol adds six mismatch parameters, all 0 by default. Each is the delvtrand of one device and shifts the input-referred threshold as the table shows at tt_25c. A positive delvtrand makes an ASAP7 device stronger for both polarities: +30 mV raised a pmos_rvt's current 1.9 times at a gate-source voltage of -0.3 V.

| parameter | device | nfin | threshold shift for +10 mV |
|---|---|---|---|
| dvt_in | input transistor on `in` | 10 | +9.7 mV |
| dvt_ref | input transistor on `ref` | 10 | -9.7 mV |
| dvt_pa | cross-coupled pmos on the `in` side | 8 | +3.9 mV |
| dvt_pb | cross-coupled pmos on the `ref` side | 8 | -3.9 mV |
| dvt_na | cross-coupled nmos on the `in` side | 6 | -1.6 mV |
| dvt_nb | cross-coupled nmos on the `ref` side | 6 | +1.5 mV |

## Offset trim

The trim DAC is a set of binary-weighted PMOS varactors on the two integrating nodes, the drains of the input pair. Each varactor's gate is on the node and its source and drain are a trim bit. With the bit high the channel is inverted while the node is low, which is the integration phase, and the varactor adds its full gate capacitance. With the bit low it adds only its overlap. Bits t0 to t4 load the `ref` side with 1, 2, 4, 8 and 16 fins, which slows that side and raises the threshold. The sign bit t5 loads the `in` side with 32 fins, which lowers it by 32 steps, so the two's complement code needs no decoder. Every varactor has a dummy of the same size on the other node, with its source and drain at vss, so the two nodes match at code 0.

Varactors were chosen over the alternatives for two reasons. A weighted current or differential pair cannot be made finer than one fin, and one fin beside the 10-fin input pair would be a step of several millivolts. A switched capacitor has its own inner net, which carries the 0.15 fF wire estimate and would swamp a unit of a few tens of attofarads. A varactor has no inner net, and its weights are exact fin counts.

The DAC is not linear, and its largest step is over 2 mV at every corner. A varactor's effect falls as the capacitance already on its node grows, so the step is largest from code -32 to -31, where the `in` side carries the sign varactor and the `ref` side nothing, and from 0 to 1, where both sides are lightest. It is smallest near code 31. A DAC that drives the two nodes in complement, each bit's varactor on the `ref` side paired with one of the same size on the `in` side driven by the inverted bit, would keep the total capacitance the same at every code, at the cost of six inverters. It has not been tried. The residual offset after trim is positive and about one step at most, because the trained code is the first code whose threshold lies above zero.

## Timing and loads

All figures below come from the transistor schematic, simulated by the unit bench (`python3 benches/slicer_unit.py --corner C`) at each corner. The clock-to-q delay runs from clk at half the supply to q or qb at half the supply, with a 2 mV input of alternating sign. The aperture is the time after clk's rising edge at half the supply at which a 10 mV input step, 4 ps long, has half its effect on the decision. Capacitances are small-signal values at 1 GHz with clk held low (reset) or high (evaluate), and the clock's switching charge per rising edge divided by the supply.

| figure | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| wrong decisions at plus or minus 2 mV, of 12 | 0 | 0 | 0 |
| clock-to-q delay, ps | 38.6 | 55.6 | 27.1 |
| latch outputs apart by half the supply, ps | 32.1 | 43.6 | 24.1 |
| aperture after the clock edge, ps | 10.5 | 12.8 | 8.2 |
| largest disturbance of a held q, mV | 27 | 21 | 34 |
| kickback on ref, peak, mV | 0.73 | 0.60 | 0.99 |
| kickback on ref half a period after the edge, mV | 0.49 | 0.46 | 0.54 |
| threshold at code 0, mV | 0.14 | 0.19 | 0.14 |
| trim range above code 0 (code 31), mV | 45.7 | 43.3 | 51.8 |
| trim range below code 0 (code -32), mV | 53.3 | 49.6 | 62.4 |
| average step, mV | 1.57 | 1.47 | 1.81 |
| largest measured step, mV | 2.20 | 2.03 | 2.71 |
| smallest measured step, mV | 1.12 | 1.06 | 1.19 |
| in capacitance, reset, fF | 0.66 | 0.63 | 0.72 |
| in capacitance, evaluate, fF | 1.11 | 0.98 | 1.33 |
| clk capacitance, reset, fF | 0.87 | 0.74 | 1.07 |
| clk capacitance, evaluate, fF | 0.78 | 0.66 | 0.94 |
| clk switching charge over the supply, fF | 1.07 | 0.95 | 1.26 |

The largest steps sit at the carries and ends below.

| step | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| -32 to -31 | 2.20 | 2.03 | 2.71 |
| -17 to -16 | 1.64 | 1.53 | 1.93 |
| -1 to 0 | 1.25 | 1.53 | 1.38 |
| 0 to 1 | 1.96 | 1.84 | 2.30 |
| 7 to 8 | 1.68 | 1.56 | 1.97 |
| 15 to 16 | 1.46 | 1.39 | 1.63 |
| 30 to 31 | 1.12 | 1.06 | 1.19 |

In the lane, the strobe should be placed so that the eye centre arrives 8 to 13 ps after the strobe's rising edge at the slicer's clk pin. The decision holds from the clock-to-q delay after one edge to the same delay after the next, so a demux sample placed 80 to 130 ps after the edge sees a settled q at every corner for a 2 mV input. A larger input resolves sooner, and the earliest change of q was not measured. The receiver input adds the `in` capacitance above to the wire, and the strobe delay line sees the clk capacitance once for each of its 8 slicers on a phase.

## Bench

The unit bench drives clk from a 6 GHz pulse with 15 ps edges (10 to 90%) through 50 ohm, `in` through 25 ohm, and `ref` from a 0.13 V source through 600 ohm with 200 fF of decoupling, which is less than the divider gives each slicer in the lane. q and qb each carry 1 fF and the wire estimate. Each run ramps the supply from zero over 10 ps and reads the second decision, so the first decision also sets the latch's history.

A threshold is the input offset at which the decision turns from 0 to 1, found by parallel bisection over slicers in one deck. The trim curve is measured at 13 codes around the major carries and both ends, to 0.03 mV. The trim search runs with cal = 1 and finds the code at which the decision changes sign, as the trainer does, and the trained code is the first code, counting up, whose decision is 0. The residual offset is that code's threshold with cal = 0, known to 0.1 mV.

Mismatch is drawn with delvtrand on the six devices of the table, with a sigma of 17.2 mV divided by the square root of the device's fin count and seeds 1 to 20. The constant was set from the threshold shifts above so that these 20 seeds give 11 mV at tt_25c.

| figure, 20 seeds | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| raw offset sigma, mV | 11.00 | not run | not run |
| raw offset mean, mV | 1.58 | not run | not run |
| largest raw offset, mV | 27.3 | not run | not run |
| trained codes, lowest and highest | -19, 7 | -20, 9 | -17, 6 |
| largest residual offset after trim, mV | 1.89 | 1.67 | 2.11 |
| seeds with the largest residual | 10, 15 | 11, 16 | 8 |
| seeds whose search ended at an end code | 0 | 0 | 0 |

The trained codes and residual offsets come from `python3 benches/slicer_unit.py --corner C --parts mismatch` at each corner, which took 22 simulations at tt_25c and ss_125c and 21 at ff_m40c. The raw offsets come from the same bench with `--parts mismatch,raw` at tt_25c, and that run trained every seed to the code it has here. Every residual is positive. Seeds 3 and 13, with raw offsets of +27 mV at tt_25c, train to the lowest codes at every corner, and at ff_m40c they leave 0.11 and 1.00 mV.

## Not done

The raw offset was measured at tt_25c only. The residual offsets are for 20 seeds and noise-free decisions, because ngspice adds no device noise in a transient, so a trainer that sees noise near the flip was not modelled. The complementary trim DAC described under Offset trim has not been tried.
