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

## Offset trim

The trim DAC is a set of binary-weighted PMOS varactors on the two integrating nodes, the drains of the input pair. Each varactor's gate is on the node and its source and drain are a trim bit. With the bit high the channel is inverted while the node is low, which is the integration phase, and the varactor adds its full gate capacitance. With the bit low it adds only its overlap. Bits t0 to t4 load the `ref` side with 1, 2, 4, 8 and 16 fins, which slows that side and raises the threshold. The sign bit t5 loads the `in` side with 32 fins, which lowers it by 32 steps, so the two's complement code needs no decoder. Every varactor has a dummy of the same size on the other node, with its source and drain at vss, so the two nodes match at code 0.

Varactors were chosen over the alternatives for two reasons. A weighted current or differential pair cannot be made finer than one fin, and one fin beside the 10-fin input pair would be a step of several millivolts. A switched capacitor has its own inner net, which carries the 0.15 fF wire estimate and would swamp a unit of a few tens of attofarads. A varactor has no inner net, and its weights are exact fin counts.

The DAC is not linear, and its largest step is over 2 mV at tt_25c and ff_m40c. A varactor's effect falls as the capacitance already on its node grows, so the step is largest from code -32 to -31, where the `in` side carries the sign varactor and the `ref` side nothing, and from 0 to 1, where both sides are lightest. It is smallest near code 31. A DAC that drives the two nodes in complement keeps the total capacitance the same at every code, and three such variants were simulated (see the failure note "Trim step over 2 mV after three attempts"). The best of them reached 2.12 mV at tt_25c and 2.43 mV at ff_m40c, because the weight-1 varactor can only sit on one node and the threshold is also steeper below code 0 than above it. The cell keeps the single-sided DAC, which has more range.

The trim search stops at the first code whose decision differs from that of code 0, so the residual offset after trim is at most about one step, of either sign, plus the difference between the changeover's two states. It stays far inside 12 mV at every corner simulated, as the sign-off bench below shows.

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

## Mismatch

The kit has no mismatch models, so the benches draw a threshold shift for every transistor of the slicer (all 43, the varactors included) with `petrel.mismatch.mismatched`, which makes a renamed copy of the cell for each seed and gives each device its own `delvtrand`. The shift is a normal draw with a sigma of SIGMA_FIN divided by the square root of the device's fin count, and SIGMA_FIN is one constant, 22.7 mV, for every block. The slicer bench judges 240 fixed seeds: seeds 1 to 20, which the delay and duty benches also use, and seeds 2001 to 2220.

SIGMA_FIN is set so that the expected raw offset sigma at tt_25c is the specification's 11 mV, from seeds and sensitivities that no row judges. `make sigma-fit` runs `tools/sigma_fit.py` twice at tt_25c. The first run takes the raw offset of every seed from 1001 on (400 seeds unless SIGMA_COUNT is given) with the sign-off bench's own threshold search at code 0, at a trial SIGMA_FIN (the committed value unless SIGMA_TRIAL is given), and scales the trial by 11 mV over the measured sigma. The second moves each transistor's `delvtrand` by +10 and -10 mV in turn, finds the threshold of each copy to 0.01 mV, and adds the sensitivities in quadrature, each times the sigma that the draw gives that device. Seeds 101 to 120 are kept for outside checks and belong to neither set.

| figure | value |
|---|---|
| trial SIGMA_FIN, mV | 16.3 |
| raw offset sigma, seeds 1001 to 1400, mV | 7.50 |
| the same, 95% confidence interval, mV | 7.01 to 8.06 |
| SIGMA_FIN for 11 mV from the seeds, mV | 23.9 (22.3 to 25.6) |
| raw offset sigma from the sensitivities, mV | 7.91 |
| SIGMA_FIN for 11 mV from the sensitivities, mV | 22.67 |
| committed SIGMA_FIN, mV | 22.7 |
| seeds 1001 to 1040 at 22.7 mV, raw offset sigma, mV | 11.40 |
| the same seeds, offset at 22.7 mV over offset at 16.3 mV (least squares) | 1.397 |

The figures come from the sigma fit (`make sigma-fit SIGMA_TRIAL=0.0163`), tt_25c, 2026-12-21, on the schematic, one ngspice thread per simulation and four at once (869 CPU seconds for the seeds, 231 for the sensitivities). The committed value is taken from the sensitivities, because they carry no sampling error and the offset is linear in the shifts at these sizes. The sum of each seed's draws weighted by the sensitivities predicts its measured offset to 0.15 mV rms over the 400 seeds (largest difference 0.47 mV), which is about the resolution of the offset search. The seeds' 7.50 mV is therefore a sample of the sensitivities' 7.91 mV, 1.5 standard errors low, and the halves of the set gave 7.57 mV (1001 to 1200) and 7.44 mV (1201 to 1400). The offsets of seeds 1001 to 1040, run again at 22.7 mV, grew by a factor of 1.397 against 1.393 for the ratio of the two values of SIGMA_FIN.

The input pair carries most of the offset, with a sensitivity of 0.98 for each of NMPin and NMPref, followed by the cross-coupled PMOS pair (0.38) and NMOS pair (0.16) and the input switches (0.02). Every other transistor moves the offset by less than 0.005 mV for each mV of its own shift. The sensitivities are kept in tests/cases/slicer_sensitivity_tt_25c.csv, and a test requires the committed SIGMA_FIN to give 11.0 mV with them on the committed netlist, so a change of the cell's transistors calls for the fit again.

A positive `delvtrand` lowers the magnitude of the threshold voltage of both polarities. At tt_25c with 0.7 V across the channel, +30 mV raised the current of a 1-fin nmos_rvt 2.28 times at a gate-source voltage of 0.3 V and that of a 1-fin pmos_rvt 1.93 times at -0.3 V. The draws are symmetric, so the sign does not change the spread, only which seeds have a positive offset.

## Sign-off bench

The sign-off bench (`python3 benches/slicer.py`, corner from SIGNOFF_CORNER, or `--corner`) measures at one corner the trim curve of the nominal slicer, the raw offsets of the 240 mismatched copies, the trainer's offset search on each copy, and the offset left at the code it finds. After the trim curve, the copies run in four parts at once (PETREL_JOBS sets the count), each part in its own folder with its own decks and niced, because no other bench waits for them, and a copy's figures do not depend on the part or deck that holds it. Its sources and loads are those of the unit bench below. All decks hold many slicers, each with its own sources, and every deck starts from zero supply. Every run goes through the shared run store, so the model and lane benches, which take the same trim curve and aperture runs, simulate each of them once in a sign-off run at the corner.

A threshold is the input offset at which the decision turns from 0 to 1. It is found by halving an interval, with one trial slicer for each threshold in each round. The far edge of the half that the first decision keeps is trusted, and it is tried only if the halving ends against it. A threshold found beyond that edge moves the interval by its width until the decisions change inside it. A trial runs two clock cycles at a fixed input and code, and its decision is read 110 ps after the second rising edge. The trim curve is taken at every code: nine anchor codes (-32, -24 and so on to 24, and 31) over plus or minus 100 mV to 0.2 mV, then each other code within 1.5 mV of the line between its anchors to 0.09 mV. A step is therefore known to about 0.15 mV. The raw offsets are taken at code 0 to 0.4 mV.

The search runs as the trainer's does, with cal = 1 while the data wire toggles. The wire carries PRBS7 at 12 Gb/s from 0.02 to 0.26 V with 25 ps edges through 25 ohm, and every second transition falls 10 ps after the clock's rising edge, at the sampling instant, because the delay code is not yet trained during offset trim. Each code is held for three clock cycles and changes in the reset half of the clock. The majority of the three decisions is taken, and the code steps by one from code 0 towards the sign change. The trained code is the first code whose majority differs from that of code 0, and a search that reaches code 31 or -32 without a change counts as a calibration failure. Five copies share a deck, and each walk is simulated to the code predicted from its raw offset and the trim curve, plus one. The walk is then checked: a walk that started the wrong way or ended before a change short of an end code is simulated again from code 0 with more codes, up to four passes. The residual offset is each copy's threshold at its trained code with cal = 0, to 0.13 mV, and the bench prints the largest magnitude.

| figure | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| trim range, smaller side, mV | 45.5 | 43.0 | 51.0 |
| trim range above code 0 (code 31), mV | 45.5 | 43.0 | 51.0 |
| trim range below code 0 (code -32), mV | 52.7 | 49.0 | 60.5 |
| average step, mV | 1.56 | 1.46 | 1.77 |
| largest step, mV | 2.17 | 1.95 | 2.65 |
| code below the largest step | -32 | -30 | -32 |
| smallest step, mV | 1.08 | 1.02 | 1.19 |
| raw offset sigma, 240 seeds, mV | 11.48 | 12.50 | 11.21 |
| raw offset sigma, seeds 1 to 20, mV | 15.41 | 16.47 | 15.08 |
| raw offset sigma, seeds 2001 to 2220, mV | 11.02 | 12.07 | 10.75 |
| raw offset mean, mV | -1.36 | -1.15 | -1.46 |
| largest raw offset, mV | 34.2 | 38.5 | 33.0 |
| trained codes, lowest and highest | -23, 20 | -27, 25 | -21, 16 |
| calibration failures | 0 | 0 | 0 |
| largest residual offset after trim, mV | 2.78 | 2.70 | 3.61 |
| seed with the largest residual | 2131 | 2118 | 2079 |
| largest residual of seeds 1 to 20, mV | 1.44 | 2.46 | 1.81 |
| decisions taken in the searches | 6012 | 6654 | 5535 |
| simulations | 181 | 193 | 199 |
| CPU time, s | 1996 | 2303 | 1431 |
| wall time with four parts at once, s | 633 | 750 | 441 |

The figures come from the slicer bench, tt_25c, 2026-12-21, the slicer bench, ss_125c, 2026-12-21, and the slicer bench, ff_m40c, 2026-12-21, each run alone with `signoff sim` on the transistor schematic, one ngspice thread per simulation and four at once, with SIGMA_FIN at 22.7 mV and 240 seeds. The raw_offset_sigma row is judged at tt_25c only, where 11.48 mV lies inside 10 to 12 mV, and its 95% confidence interval from 240 seeds is 10.53 to 12.61 mV. The seeds 1 to 20 alone give 15.41 mV there, outside the row, which is why the bench judges 220 more. Each of the first 20 seeds printed the same raw offset, trained code and residual as a run of the bench on those 20 seeds alone, before the seeds were split into parts. A second run at tt_25c, after the seed parts were niced, printed the same figures for every seed in 1783 CPU seconds and 529 s of wall time. The residuals have both signs because the search runs with the changeover in its calibration state and the threshold is then measured in the data state. The largest, at ff_m40c, belongs to a copy whose raw offset is -0.20 mV and whose search stopped at code -1, where the residual of -3.61 mV puts that copy's own step from 0 to -1 near 3.4 mV against 1.4 mV on the nominal curve, because the draws also move the varactors' thresholds. No search ended at an end code.

The crossings of the specification's ranges, run once outside sign-off with SIGNOFF_CORNER set to their names, gave the figures below (runs `sb_x_ss_m40c`, `sb_x_ff_125c_low`, `sb_x_ss_passive_low` and `sb_x_ff_passive_high`, schematic). They were run on seeds 1 to 20 with SIGMA_FIN at 16.3 mV, before the fit above, and were not run again, so their raw offsets and trained codes are those of the weaker mismatch. The trim curves do not depend on the mismatch.

| figure | x_ss_m40c | x_ff_125c_low | x_ss_passive_low | x_ff_passive_high |
|---|---|---|---|---|
| trim range above code 0 (code 31), mV | 28.7 | 56.3 | 44.5 | 49.6 |
| trim range below code 0 (code -32), mV | 32.6 | 66.2 | 51.0 | 58.8 |
| average step, mV | 0.97 | 1.94 | 1.52 | 1.72 |
| largest step, mV | 1.31 | 2.87 | 2.09 | 2.55 |
| raw offset sigma, 20 seeds, mV | 10.44 | 11.90 | 11.87 | 10.74 |
| trained codes, lowest and highest | -23, 21 | -14, 12 | -18, 16 | -15, 12 |
| calibration failures | 0 | 0 | 0 | 0 |
| largest residual offset after trim, mV | 1.29 | 2.70 | 2.25 | 1.83 |
| CPU time, s | 354 | 302 | 299 | 284 |

At x_ss_m40c the trim range is 28.7 mV, under the 35 mV of the specification, because a capacitive trim scales with the input pair's overdrive, which is smallest with slow devices in the cold at low supply. The search still found every seed there, with codes up to 23 from 0. The failure note "Trim range short at the slow cold crossing" gives two changes that were simulated at the end codes and why the cell was left as it is.

`block_figures(corner, folder, seed=None)` in the same script gives the model its slicer figures at a corner: the aperture as the unit bench measures it, the threshold shift of all 64 codes relative to code 0 from the same trim curve, and the raw offset of one seed (0 without a seed). At tt_25c with seed 3 it returned an aperture of 10.50 ps, shifts of -52.73 and +45.51 mV at codes -32 and 31, and an offset of 15.43 mV, in 162 CPU seconds. That run had SIGMA_FIN at 16.26 mV, and the run `sb_tt` at 16.3 mV gives seed 3 the same 15.43 mV. At 22.7 mV the slicer bench, tt_25c, 2026-12-21 gives seed 3 a raw offset of 21.29 mV, and `block_figures` was not run again.

## Unit bench

The unit bench (`python3 benches/slicer_unit.py --corner C`) drives clk from a 6 GHz pulse with 15 ps edges (10 to 90%) through 50 ohm, `in` through 25 ohm, and `ref` from a 0.13 V source through 600 ohm with 200 fF of decoupling, which is less than the divider gives each slicer in the lane. q and qb each carry 1 fF for the demux input and the wire estimate. Each run ramps the supply from zero over 10 ps with ngspice's operating point skipped and the reference's decoupling charged at the start, and reads the second decision, so the first decision also sets the latch's history. Decisions are simulated with a largest time step of 2 ps and edge timing with 0.5 ps.

The timing, load and trim figures in the tables above come from this bench before it started its runs from zero supply and before the cell lost its six mismatch parameters, with a threshold search of six or seven points a round. The cell's devices are unchanged. With runs from zero supply, a threshold search at tt_25c put codes 0, 31 and -32 at 0.00, +45.40 and -52.89 mV, and the sign-off bench's curve agrees with the trim rows to 0.6 mV.

## Decks

Every run of both slicer benches is one of two plain ngspice decks, `benches/slicer.cir` for the transients and `benches/slicer_cap.cir` for the capacitance, whose clock level is in clock_state.inc. Both include the corner header (corner.inc), the slicer cell (cells.inc) and the wire load (wires.inc) from the run folder. slicer.cir holds the supply ramp, the clock and the reference, and includes the mismatched copies of the cell (seed_cells.inc), the slicers of the run with their own sources and loads (slicers.inc), and its `tran` and `wrdata` lines (transient.inc), because the count of slicers and the length of the run change from run to run. Each run folder keeps its deck beside its includes, so any run can be repeated there by `ngspice -b` on its deck. `python3 benches/slicer_unit.py --write-only --corner ss_125c --out DIR` (or `benches/slicer.py`) writes the first deck of each part into a folder of DIR, with ngspice's start-up file, and runs nothing. Later rounds of a threshold search, the trainer's search and the residual offsets depend on earlier results, so only a full run writes their decks.

On 2026-12-21 the sign-off bench at tt_25c and the unit bench's decision, aperture and capacitance parts at tt_25c were each run once with their decks built as strings in Python and once with the decks in benches/, on the schematic netlists. Each pair printed the same figures to the last digit.

## Not done

The raw offset and the search are for 240 seeds and noise-free decisions, because ngspice adds no device noise in a transient, so a trainer that sees noise near the flip was not modelled. The largest trim step is over 2 mV at tt_25c and ff_m40c, and the trim range is under 35 mV at the crossing x_ss_m40c. The timing and capacitance figures of the unit bench were not rerun after the bench's change to runs from zero supply. `block_figures` was run at tt_25c only, and not after the change of SIGMA_FIN. The sensitivities behind SIGMA_FIN were taken at tt_25c only, and the raw sigma is about 9% higher at ss_125c.
