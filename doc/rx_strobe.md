# Receiver strobe path

The strobe path turns the forwarded 6 GHz strobe into the two sampling clocks of the receiver. The strobe wire ends in a resistor to ground, a PMOS-input receiver compares it with a reference from a supply divider, a switched-load delay line sets its phase with a 6-bit code, and a duty trim sets the spacing of the two output phases with a second 6-bit code. The trim drives clk and its complement clkb onto the spine that crosses the eight lanes. In every lane a clock buffer takes both phases from the spine and drives that lane's two slicers. A duty detector at one lane's slicer clock pins tells the trainer whether the spacing from a rising edge of clk to the next rising edge of clkb is longer or shorter than half a strobe period.

The subcircuit `rx_strobe` (spice/rx_strobe.sp) joins the termination, reference, receiver, delay line and trim, and adds the stub capacitor and the wire load of the nets between them. The lane buffer is part of `rx_lane` (spice/rx_lane.sp), and the detector is the subcircuit `duty_det` (spice/duty_det.sp).

## Ports

| subcircuit | pins in order |
|---|---|
| rx_term | in vss |
| vref_div | ref vdd vss |
| strobe_rx | in ref out vdd vss |
| strobe_dly | in d0 d1 d2 d3 d4 d5 out outb vdd vss |
| duty_trim | a ab d0 d1 d2 d3 d4 d5 clk clkb vdd vss |
| rx_strobe | strobe dly0 dly1 dly2 dly3 dly4 dly5 duty0 duty1 duty2 duty3 duty4 duty5 clk clkb vdd vss |
| lane_clkbuf | clk clkb sclk sclkb vdd vss |
| duty_pd | sclk sclkb chop up dn vdd vss |
| duty_det | sclk sclkb chop cmpclk dec vdd vss |

| pin | meaning |
|---|---|
| strobe, in (rx_term, strobe_rx) | received strobe, about 0 to 240 mV at ss_125c and 0 to 290 mV at ff_m40c |
| ref | slicing level of the strobe receiver |
| out (strobe_rx) | CMOS strobe in phase with the input |
| d0 to d5, dly0 to dly5 | delay code, d0 the least significant bit, static during data |
| out, outb (strobe_dly) | delayed strobe and its complement, into the duty trim |
| duty0 to duty5 (d0 to d5 of duty_trim) | duty code, unsigned, 32 the middle; a higher code makes the spacing from a rising edge of clk to the next rising edge of clkb longer |
| clk, clkb | the trim's outputs onto the spine |
| sclk, sclkb | one lane's buffered clocks at its slicer clock pins |
| chop | detector chop state; at 1 the detector's two clock inputs are swapped |
| cmpclk | detector comparator clock, rx_div4's clk_1g5 |
| dec | detector decision; with chop at 0, dec is 1 when the spacing is longer than half a period, and with chop at 1 the sense is inverted, so the logic uses dec XOR chop |

## Termination and reference

The termination is one resistor of 51 ohm times rscale. The line is about 50.3 ohm (0.38 nH and 150 fF per mm), and 51 ohm centres the resistor spread on it, so the resistive reflection is 10.5% at ff_m40c (40.8 ohm) and 9.7% at ss_125c (61.2 ohm). These two figures are arithmetic on the resistor alone and were not simulated. The stub capacitor in rx_strobe is 3.1 fF times cscale, chosen so that it makes 5 fF at tt_25c with the receiver's 24-fin input gate (estimated at 1.8 fF) and 0.15 fF of wire. The receiver's input capacitance has not been measured.

The reference divider is 3.4 kohm over 750 ohm, which gives 0.181 of the supply (127 mV at tt_25c, 120 mV at ss_125c, 133 mV at ff_m40c). A 1 pF capacitor to ground holds the reference, and a 221 fF capacitor to the supply keeps the divider ratio the same at high frequency.

## Strobe receiver

The input pair is PMOS because the strobe common mode is near 0.12 V. Its drains have diode loads with a smaller cross-coupled pair across them for gain without hysteresis. Two NMOS mirrors and a PMOS mirror turn the difference into a push-pull output, and two inverters restore full swing. The tail device has its gate at ground and needs no bias. Every device of the amplifier is four times its first size (24-fin input pair, 12-fin loads and mirrors), which halves the input-referred offset. Over the 20 mismatch seeds of the project (delvtrand on every strobe_rx device, 17.2 mV over the square root of the fin count) a slow input ramp gave an offset sigma of 9.2 mV at tt_25c and 10.1 mV at ss_125c, against 18.0 and 19.7 mV before, with a systematic offset of 8.4 and 10.5 mV that the trim takes out with the rest.

## Delay line

The line has sixteen inverter stages of slvt devices with 3 NMOS and 4 PMOS fins. Each delay code bit k switches 2 to the power k unit cells, spread over the stages: two units of bit 5 and one of bit 4 on every stage, bit 3 on stages 1 to 4 and 9 to 12, bit 2 on stages 5 to 8, bit 1 on stages 13 and 14, and bit 0 on stage 15. A unit cell is a transmission gate of a 2-fin slvt NMOS and a 2-fin slvt PMOS from the stage node to a private node, and an NMOS gate load of 13 fins from that node to ground. The code bit drives the NMOS gate of the pass pair, and its inverse drives the PMOS gate, from an inverter sized with the bit (16 fins for bit 5). With the pass pair on, the private node follows the stage and the stage sees the load. With it off, the stage sees only the pass pair's own junctions, and whatever charge is left on the private node stays there, so the line keeps no memory of its earlier codes (design failure note: delay line units remember their last state). A unit that turns on shares its stale charge with the stage within the first edge after the change.

A unit's weight comes mostly from its pass pair's junctions and the private node's wire load, not from the fins of its load, so the bits are weighted by counting units. Bit 0 is one unit on an odd stage, and its load is split into a 5-fin NMOS and a 5-fin PMOS so that it slows a rising and a falling strobe edge alike. Every other bit sits on pairs of adjacent stages, whose mirrored edges cancel an NMOS load's preference for one edge direction. One of the two bit-5 units on every stage, and the bit-4 units on stages 1, 2, 5, 6, 9, 10, 13 and 14, have 12 fins instead of 13. Without that trim the units of bits 4 and 5, which load every stage, outweighed the fifteen units below them, and the steps from code 15 to 16, 31 to 32 and 47 to 48 were about 1 ps larger than their neighbours.

The range at ff_m40c and the largest step at ss_125c pull the unit size in opposite directions, so the ratio of the two corners' ranges sets the margin of both. With rvt stages and pass pairs that ratio was about 0.54, which left no unit size meeting 142 ps at ff_m40c with a step under 5 ps at ss_125c. Slvt stages and pass pairs lose less drive from ff_m40c to ss_125c and raised the ratio to 0.58 for the same loads in runs of the line alone, and larger loads raised it further, to 0.62 with 8 fins and 0.63 with 13 fins. The delay bench gives 0.64 for the present line.

The figures below are from the delay bench at each corner on 2026-12-21 (`signoff sim signoff/petrel.toml delay`, eight-lane load, wire_scale 1) and the delay_carry bench at each corner on the same day. The bench prints its figures on the first edge pair after each code change. The line's settled figures were read from the same transients on the last edge pair of each code's hold (four strobe periods for codes 0 to 31 and five for codes 32 to 63), which is where the delay bench is moving to read them. The first-edge excess is the first edge pair's delay less the last's.

| figure | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| code 0 delay, strobe crossing to sclk0, ps | 204.07 | 280.76 | 154.99 |
| delay range, ps | 186.17 | 239.24 | 151.98 |
| largest settled step, ps, and its codes | 3.41, 41 to 42 | 4.40, 41 to 42 | 2.88, 43 to 44 |
| smallest settled step, ps, and its codes | 2.08, 3 to 4 | 2.99, 4 to 5 | 1.49, 7 to 8 |
| largest step and smallest step as the bench prints them, ps | 3.43, 2.08 | 4.42, 2.98 | 3.03, 1.47 |
| first-edge excess over the 64 codes, ps | -0.07 to 0.12 | -0.10 to 0.13 | -0.06 to 0.12 |
| spacing change over the delay codes, ps (bench, first edge) | 1.51 | 1.48 | 1.39 |
| carry walk, smallest and largest step of codes 47 to 49, ps | 2.65, 3.09 | 3.43, 3.60 | 2.20, 2.47 |
| CPU seconds of the delay bench | 991 | 801 | 1013 |

Against the line of attempt 1 of the design failure note (the figures in section Results), the code 0 delay is 62, 101 and 37 ps shorter at tt_25c, ss_125c and ff_m40c, the range at tt_25c is within 1 ps of it, and the range at ff_m40c is 1.82 UI.

The line settles inside the hold. Transients held at one code from the start with the bench's 40-period warm-up (settled starts, quick runs of the delay bench's deck at ss_125c, 2026-12-21) gave delays within 0.11 ps of the sweep's last edge pair at codes 4, 8, 12, 16, 24, 32, 40 and 48, and 0.22 ps at code 56. A settled start of code 56 aligned with the sweep's 12-period replay cycle (a warm-up of 48 periods) read 492.85 and 492.93 ps on its two edge pairs against the sweep's 492.88 and 492.75 ps, so the first edge pairs agree within 0.03 ps and the last within 0.18 ps. Consecutive edge pairs of one code differ by up to about 0.1 ps in both kinds of run, and the settled starts read on average 0.09 ps above the sweep, which includes the received strobe's own settling after the start.

With the test bug tests/faults/fault_circuit_delay.patch on a copy of the tree (the pass pair of one bit-4 unit on the first stage gated by d3 and e3), the delay_carry bench at tt_25c gave a smallest step of -4.19 ps, from code 47 to 48, against 2.65 ps on the clean tree.

With every wire load doubled (delay bench at ss_125c with wire_scale 2, 2026-12-21) the path is not clean. The bench ran to the end without its pairing check failing, but the spine's slowest edge was 13.3 ns and its lowest peak 438 mV, the sclkb edges pair one period off over codes 0 to 31, and the steps from code 55 to 63 are irregular (7.31 ps from 55 to 56, then 0.75 ps). Pulses are therefore lost or left as runts at the top codes, where the line's edges are slowest. The range was 269.6 ps and the code 0 delay 326.2 ps. The earlier line gave no figures at all in the same study (the wire load study's table). Whether the stronger spine driver that is being added to the duty trim clears this has not been run.

The last stage feeds two branches. The out branch is a transmission gate, which is always on, followed by two inverters, and the outb branch is three inverters. A weak cross-coupled inverter pair between the branches aligns the two phases.

## Duty trim

The trim acts on the CMOS edges after the delay line, so no duty code can move the strobe receiver's threshold or stop it from toggling. Each phase passes through four loaded inverter stages (12 PMOS and 10 NMOS fins), a 24 by 20 fin predriver and a 70 by 56 fin driver onto the spine. These inverters are slvt devices, and the trim capacitors and their code inverters are rvt. The path from the received strobe to the slicer pins is not tracked through idle, so its share that moves with the supply sets how far the kept codes drift after a wake (design failure note: kept codes leave the eye after a supply droop or a hot wake). With rvt inverters the trim, spine and lane buffer took 147.5 ps at ss_125c and moved by 11% from 0.665 to 0.735 V. With slvt inverters they take 95.7 ps and move by 5.4%, and the trim range falls from 52.9 to 35.8 ps, because the same capacitors now load a stronger stage. The first and third loaded stages of the clkb branch carry six NMOS capacitors each, of 4, 8, 16, 32, 64 and 128 fins, and the second and fourth six PMOS capacitors of the same sizes. A capacitor's gate is on the stage node, and its source and drain are driven from its code bit by a local inverter pair sized with the bit. An NMOS capacitor whose channel is held low inverts over most of the swing and loads the node, one whose channel is held high stays off, and the PMOS capacitors work the other way round. A higher code therefore delays clkb and lengthens the spacing from clk to the next clkb. Alternating NMOS and PMOS capacitors load rising and falling edges alike. The clk branch carries the same capacitors with their channels tied to the levels of code 36, so the two branches match near the middle of the range at every corner and the trim reaches further towards a shorter spacing, which the slow corner needs. Binary capacitors without a floating node keep the trim monotonic.

## Spine and lane clock buffer

The spine is estimated at 0.2 fF per micrometre over the 80 um of the eight lanes, 16 fF for each phase, and carries the eight lane buffers' inputs and rx_div4's clock inputs. The lane buffer is two slvt inverters for each phase, 4 by 3 fins on the spine and 10 by 8 fins driving the lane's slicer clock pin (about 1.1 fF), the detector on the lane that carries it, and the wire.

The trim's 70 by 56 fin driver is sized for the spine at twice its estimated load. A change of the delay code while a strobe pulse is inside the line shortens that pulse for one or two periods, to 65 ps high at lineb at ss_125c with doubled loads, and the loaded trim stages shorten it further. The driver must carry that pulse onto the spine at full swing, so that every lane buffer passes it. Its 24 by 20 fin predriver is the load of the last trim node, which is why it is kept at about a third of the driver. Figures are given under Results (section Spine driver).

The benches lump the spine into one capacitor on each phase. They show the driver's edge on the whole load but not the wire's resistance, nor the later and slower edge at the far lanes, so they cannot tell a driver at one end of the spine from one at its centre. The driver stays beside the trim, and where the trim sits along the spine is a choice for the layout that these benches cannot judge.

## Duty detector

The phase detector (duty_pd) takes sclk and sclkb through two pairs of tristate inverters, which swap them when chop is 1. The input device of each tristate inverter sits on the rail side, so each clock sees the same gate load in either chop state. A rising edge of the first selected input makes a short low pulse (a NAND of the edge and its three-inverter delay), which pulls q up and qb down at once, and a rising edge of the second input pulls qb up and q down. A weak keeper holds q between pulses. q is therefore high from a rising edge of sclk to the next rising edge of sclkb. The outputs up (high while q is) and dn (the complement) drive two identical three-section RC filters (5 kohm and 40 fF, 15 kohm and 13 fF, 45 kohm and 4.5 fF), and a slicer cell with calibration off and trim code 0 compares their ends on each rising edge of cmpclk. The filter's ripple at 6 GHz is about 3 mV peak to peak at tt_25c, against 8 mV of signal for each picosecond of spacing, and the filter settles to a new code within about 2 ns. The trainer must hold a duty code that long before it reads dec.

The swap moves everything behind it into the chop: the phase detector's own asymmetry, the filters and the comparator's offset all enter with opposite signs in the two chop states, and the average of the two searched codes cancels them. What remains is the mismatch of the four tristate inverters and the filter ripple at the sampling instant.

## Delay and duty benches

The strobe path has two command benches, run at every corner. The delay bench (benches/delay.py) sweeps the delay code under the eight-lane load. The duty bench (benches/duty.py) sweeps the duty code, reads the detector's decisions and runs the mismatch seeds.

Both benches drive the path from the transmitter's strobe driver: a 10101010 pattern (a 6 GHz square wave at the supply levels with 15 ps edges, 10 to 90%) through 200 ohm into tx_predriver and tx_driver, and `channel1` of spice/channel.spice as the wire. The design load hangs on the trim's outputs: 16 fF of spine on each phase, the eight lanes' clock buffers, each with one slicer clock pin on each phase, the phase detector on lane 0, and rx_div4 with the demux clock pins of eight lanes and 16 fF of spine on each of its phases. The slicer and demux4 clock pins are capacitors of their switching charge per volt, measured at the same corner by a short run of one slicer and one demux4 at the start of each bench. An operating point of the reference divider gives the receiver's reference its starting level, because the path's own operating point does not converge.

The codes come from PWL sources through 1 kohm. Each transient first runs 40 strobe periods, because the received strobe's mean level settles slowly on the wire. A delay code is measured on the last edge pair of its hold whose falling half has left the line 10 ps before the next change. The trainer waits 16 ns after a code change before it counts errors, so the delay that it and the data see is the settled one, and the last pair is the nearest the sweep comes to it. The bench also reads the first edge pair at least 100 ps after the change, and fails unless that pair's falling half has left the line before the next change. The pattern stops before the end of each transient, and edges are paired counting back from the last one, because the first pulses off the quiet wire can be lost in the path. Either bench fails when the delay jumps by more than half a period from one edge to the next, which is what a lost or added edge looks like. The delay of a code is the time from the received strobe's rising crossing of the receiver's reference to the rising edge of sclk at lane 0's slicer pin, at half supply. The spacing error is the time from that edge to the next rising edge of sclkb, less half a period.

### Delay bench

The sweep steps the delay code from 0 to 63 at duty code 32. Codes 0 to 31 are held four strobe periods and codes 32 to 63 five. At ss_125c the first edge pair after 100 ps leaves the line 3.0 strobe periods after the change at code 0, 3.7 at code 31 and 4.3 at code 63 (run sim_ss below), so the smallest margin before the next change is 57 ps, at code 31. At ss_125c the hold therefore has room for at most one whole pair after the first, and codes near the end of each hold length have none.

The sweep runs as two transients side by side, codes 0 to 31 and codes 32 to 63 (SWEEP_PARTS in benches/delay.py). Each part replays the whole sweep of codes 0 to 63 from at least 40 strobe periods before its first code, and from a whole number of 12-period cycles, so the part of codes 32 to 63 starts at code 20 and walks codes 20 to 31 over 48 periods while the received strobe settles. The cycle is four periods of rx_div4, whose state moves the delay by a few hundredths of a picosecond, and three strobe periods (500 ps, a whole number of 2 ps steps), without which single codes moved by up to 0.23 ps at ss_125c (section Results). The first part is therefore the start of the whole sweep. The split is placed at the carry into bit 5 because of the line's memory (design failure note: delay line units remember their last state). At code 32 the units of bits 0 to 4 have just been switched off, in the part as in the whole sweep, and the units of bit 5 have never been on in either, so the second part meets the line in the state that the whole sweep leaves. A split at a code where a unit is off after being on long before the part's replay would not be exact.

The bench also walks the delay code down at the trainer's pace, one code every eight strobe periods (one word cycle, 1.333 ns), from 63 to 0 at duty code 32, on the same deck and load. The walk runs as two transients, walk_63_32 and walk_32_0 (WALK_PARTS in benches/delay.py). Each holds its first code, 63 or 32, from the start for the sweep's 40 periods of warm-up and then steps down one code at a time to 32 or 0, so the two make every one-code step down from 63 to 0 once. The trainer's own walks start in the same two ways, from code 32 down to 0 before its sweep and from 63 down to its chosen code after it. The walk reads no delays. It fails as the sweep does when an edge at lane 0's slicer pins is lost or added, and for every change it takes the narrowest high or low pulse of clk and of clkb on the spine that ends after that change and before the next. A pulse is counted by its end, because the pulse that a change shortens can begin before the change.

Every code change of the sweep and of the walk comes 120 ps (CODE_LEAD) before a rising edge of the pattern at the serialiser. At the receiver that is 157, 151 and 161 ps after a rising crossing of the received strobe through the reference at tt_25c, ss_125c and ff_m40c, so the change comes 6 to 16 ps before the next crossing. The walk keeps the sweep's place in the period so that the two differ only in direction and pace, and its changes are eight periods apart, so each falls at the same state of rx_div4, as the trainer's do. In the receiver the trainer's register changes the code a clock-to-output delay after an edge of the logic's clock, which rx_div4 divides from the spine, so the change follows the spine and not the received strobe. The benches have no figure for that delay. With the change tied to the received strobe, its place in the spine's period moves by one delay step a code. Over the walk its place after the spine's rising clk edges covers the whole period with no gap wider than 3.4 ps at tt_25c and 4.4 ps at ss_125c, and leaves a gap of 16.6 ps at ff_m40c, where the line's range is shorter than a period. Each change is still seen at one place only, so a change whose pulse depends on where in the period it falls may leave a narrower pulse at the trainer's place than in the walk.

Each part is the plain ngspice deck benches/delay_sweep.cir with its own stimulus. The deck holds the strobe driver, the wire, rx_strobe, the spine, the eight lane buffers with their slicer pins, the phase detector on lane 0, and rx_div4 with the demux pins, and it writes its probes with wrdata. The bench writes the deck's include files beside a copy of it in one folder for each part (codes_0_31, codes_32_63, walk_63_32 and walk_32_0), runs the four PETREL_JOBS at a time (four unless set), the walk's parts first because they are the longest, reads their wave.txt files and joins the rows. The delay, clock and spine figures other than the narrowest pulses come from the sweep alone and are the worst of its two parts, each taken from its first measured code on. The deck runs with the KLU solver and a 2 ps step, which is also its largest internal step.

| include | contents |
|---|---|
| corner.inc | corner header ($SIGNOFF_HEADER, or the corner's models, temperature, vdd, rscale and cscale) |
| wires.inc | wire_c and spine_c, scaled by PETREL_WIRE_SCALE |
| cells.inc | leaf subcircuits ($SIGNOFF_NETLIST, or netlist/*.spice) |
| levels.inc | channel1, rx_strobe and duty_det |
| pin_charges.inc | switching charge per volt of the slicer and demux4 clock pins, as .param pin_slicer, pin_clk0 and so on |
| stimulus.inc | stop time, the reference's starting level, and the PWL sources of the pattern, the codes and rx_div4's reset |

The decks can be run by hand at any corner. `make deck BENCH=delay CORNER=ss_125c` (or `python3 benches/delay.py --write-only --corner ss_125c --out DIR`) runs the two short runs in the folder, writes each part's deck, its include files and ngspice's start-up file (.spiceinit) in its own folder there, for the sweep's two parts and the walk's two, and stops. The parts then run by hand, and the bench takes the figures from their wave files:

```
make deck BENCH=delay CORNER=ss_125c
cd build/decks/delay_ss_125c/codes_0_31 && ngspice -b delay_sweep.cir
cd build/decks/delay_ss_125c/codes_32_63 && ngspice -b delay_sweep.cir
cd build/decks/delay_ss_125c/walk_63_32 && ngspice -b delay_sweep.cir
cd build/decks/delay_ss_125c/walk_32_0 && ngspice -b delay_sweep.cir
python3 benches/delay.py --read-only --corner ss_125c --out build/decks/delay_ss_125c
```

| figure | meaning |
|---|---|
| range_ps | delay of code 63 less that of code 0 |
| max_step_ps, min_step_ps | largest and smallest increase from one delay code to the next (a negative min_step_ps is a line that goes back) |
| code0_delay_ps | delay at code 0 |
| spacing_change_ps | largest less smallest spacing error over the 64 delay codes at duty code 32 |
| clock_edge_ps | slowest 10 to 90% edge at any lane's slicer clock pins |
| clock_low_mv, clock_high_mv | highest low level and lowest high level there |
| spine_edge_ps, spine_lowest_peak_mv | slowest 10 to 90% edge of clk and clkb on the spine, and their lowest peak |
| spine_narrowest_pulse_ps | narrowest high or low pulse of clk or clkb on the spine, at half supply, the narrower of the sweep's and the walk's |
| spine_narrowest_clk_ps, spine_narrowest_clkb_ps | the same for each phase |
| spine_sweep_narrowest_pulse_ps, spine_sweep_narrowest_clk_ps, spine_sweep_narrowest_clkb_ps | the same over the sweep alone, from the first measured code on |
| spine_walk_narrowest_pulse_ps, spine_walk_narrowest_clk_ps, spine_walk_narrowest_clkb_ps | the same over the downward walk alone, from the first change on |
| spine_walk_narrowest_code | the code that the walk's narrowest pulse follows the change to |
| first_edge_excess_ps | largest delay of the first edge pair less that of the last, over the 64 codes (signed) |
| first_edge_excess_code | the code where it occurs |
| codes_read_on_first_pair | codes whose hold has no whole pair after the first, so that both readings are one |
| cpu_seconds | CPU time of the bench's simulations |

The row spine_pulse requires the narrowest spine pulse of the sweep and the walk to be at least 50 ps at every corner. The bench writes delay_codes.csv to its folder, with both readings of each code and the count of pairs between them (later_pairs), and walk_codes.csv, with the narrowest clk and clkb pulse after the change to each code of the walk.

### Lane buffer under single pulses

The bound of spine_pulse comes from one short transient at ss_125c (`make clkbuf-pulse`, or `python3 benches/delay.py --pulse --corner ss_125c`). It holds one lane_clkbuf for each width from 30 to 80 ps in 5 ps steps. Each buffer's clk input gets one high pulse and its clkb input one low pulse of that width at half supply, from ideal sources with 40 ps edges (10 to 90%), the spine's slowest edge at ss_125c. A pulse narrower than 50 ps stops short of the rail, as a shrunk spine pulse does. Each buffer carries lane 0's load: a slicer clock pin and twice the local wire on each output, and the phase detector with its filters' first poles. A width passes when the output swings from 10 to 90% of the supply and back, and the run prints the narrowest width from which every wider one passes, for each polarity.

### Settled starts

`benches/delay.py --settled` checks the sweep's reading against codes held from the start. It runs one transient of the sweep deck for each carry into bit 2 or higher (codes 4, 8 and so on to 60), with the code held from the start and read on the last pair of the hold that the sweep gives it. The hold begins after at least the sweep's 40 periods of warm-up, at the same place in the 12-period replay cycle as in the sweep. The runs go PETREL_JOBS at a time. The mode compares them with the codes of a delay run (`--sweep` with its delay_codes.csv and `--sweep-run` naming the run), or runs the sweep itself first, and prints each code's sweep less settled-start delay and spacing error and the largest magnitude of each (settled_difference_ps and settled_spacing_difference_ps). It refuses a codes file without the first pair's column, which a sweep that read only the first pair wrote.

`make delay-settled CORNER=ss_125c` runs every carry code at the corner and puts that corner's section into the generated table Strobe delay sweep against settled starts, leaving the other corners' sections as they were. SETTLED_CODES narrows the codes, and SWEEP and SWEEP_RUN compare with an earlier delay run instead of running the sweep again. The comparison is recorded outside CI, because the 15 settled starts at one corner cost about 1.8 times the sweep's CPU time.

### Carry walk

The bench delay_carry (`benches/delay.py --carry`) is a short check of the line at every corner. It runs the same deck from code 41 to code 49, one code at a time and each held five strobe periods as in the sweep, and measures codes 47, 48 and 49 after a warm-up of 27 periods. The step from code 47 to 48 is the carry where bit 4's sixteen units take over from the fifteen units of bits 0 to 3 with bit 5 set, so a unit switched by the wrong bit shows there as a step below zero. The row delay_carry_monotonic requires its smallest step to be at least 0. The walk costs about an eighth of the sweep's Newton iterations.

| figure | meaning |
|---|---|
| min_step_ps, max_step_ps | smallest and largest increase over codes 47 to 49 |
| min_step_code | the code that the smallest step leaves |
| cpu_seconds | CPU time of the bench's simulations |

The walk starts from rest with every node at 0 V, so at code 47 bit 4's units have never been on. In the whole sweep they were switched off at code 32, 75 periods before code 47, and still hold part of their load. Code 47 is therefore faster in the walk than in the sweep, by 1.05, 1.22 and 0.84 ps at tt_25c, ss_125c and ff_m40c, and the walk's step from 47 to 48 is larger than the sweep's by about as much. Codes 48 and 49 lie within 0.07, 0.27 and 0.16 ps of the sweep's, and the step from 48 to 49 within 0.06 ps. The bench writes carry_codes.csv to its folder.

### Duty bench

The duty bench's transients start from a settled wire rather than from rest. Two slow parts set the 40 periods that the delay sweep runs first. The reference divider's 221 fF to the supply lifts the reference by up to 0.13 V when the supply steps up at the start of a run, and the lift decays with the divider's time constant (0.75 ns at tt_25c). The first two skin-effect branches of each wire section (L/R of 3.2 and 0.48 ns) take several of their own time constants to carry the wire's mean current. A 30-period run of the strobe driver, the wire and the path's front end (termination, stub and one receiver) gives that mean current at the corner, and every duty bench transient starts with those inductors carrying it and with the supply at its level. The spacing at duty code 32, held from the start, is then within 0.02 ps of its settled value from the eighth period on at tt_25c, where a run from rest is 0.2 ps off after 20 periods and 0.03 ps after 40.

The duty sweep runs as four transients side by side, for duty codes 0 to 15, 16 to 31, 32 to 47 and 48 to 63, at delay code 32, six periods a code. Each holds its first code from the start for twelve strobe periods before measuring it. A duty code is the mean over four consecutive edge pairs, one cycle of rx_div4, whose state moves the spacing by a few tenths of a picosecond from cycle to cycle. The code switches capacitors on the trim's clkb branch only, so the first pair counted is the first whose lineb edge reaches the trim 30 ps after the code change, and the bench fails unless the fourth pair's sclkb edge reaches the slicer pin before the next change. Five periods a code left too little room for the fourth pair at ss_125c once the faster delay line moved lineb's phase against the code changes (design failure note: duty codes outlast a five-period hold). Only lane 0's clocks and the spine are probed in this sweep.

Two further transients run the full detector at delay code 32 on the duty codes around the one where the spacing changes sign, one with chop at 0 and one with chop at 1, side by side. Each code is held twelve strobe periods (three comparator clocks), and the first code is held one decision longer, because the filters start far from their level after the phase detector's first edges. The trainer's sign-change search runs on these decisions, from the decided code nearest 32, and the duty code is the one nearest the mean of the two searches' thresholds, as petrel_trainer sets it. The spacing at that code is the nominal duty error.

The mismatch runs take the 20 seeds of petrel.mismatch.SEEDS. Seed s draws delvtrand on every strobe_rx device with seed s, on every phase detector device with seed 100 + s, and on every device of the detector's comparator (a slicer copy) with seed 200 + s, at the shared per-device sigma. Each part that a seed moves is measured against an unseeded copy in the same deck. The seed deck holds the nominal strobe_rx and the 20 seeded copies, each with its own strobe driver, wire, termination, stub and reference divider and loaded by an inverter like the delay line's first stage, so that every receiver sees its wire as the path does. It gives each seed's change of high time over the deck's last twelve periods, which the CMOS path after it carries unchanged to the spacing. The same deck holds an unseeded and 20 seeded phase detectors, each on its own lane buffer with a slicer pin and its filters' first poles. Their spine is a pair of sources that repeat four periods (one cycle of rx_div4) of clk and clkb recorded in the duty sweep's transient at duty code 32, so every detector sees the spine of the path under its design load and none loads it. The deck gives each seed's change of phase detector offset in each chop state from the mean difference of up and dn over one period, after ten periods in each state. The comparator runs clock the 21 comparators at 1.5 GHz while each one's input steps up through a staircase of 4 mV around the filters' common mode. A first run steps 16 mV at a time over the whole grid of plus or minus 72 mV and brackets each comparator's turn. A second run gives each comparator its own staircase of every 4 mV step from two steps below its bracket to one above it, and the offset is the step at which the decision first turns to 1, less half a step, as on a full staircase. Each seed's thresholds are the nominal detector's thresholds from its decisions, moved by its own phase detector and comparator offsets, which enter the two chop states with opposite signs. The chopped search is then run on the decisions these thresholds give over the nominal spacing curve moved by the seed's shift. The worst trimmed spacing over the 20 seeds is duty_error_worst_ps.

The bench keeps up to four simulations going at once (PETREL_JOBS sets another count). The four duty parts start first and the comparator runs next, and the two detector transients and the seed deck start once the sweep is in, because they need its spacing and its spine.

| figure | meaning |
|---|---|
| duty_trim_range_ps | spacing error at duty code 63 less that at code 0 |
| duty_trim_max_step_ps, duty_trim_min_step_ps | largest and smallest duty step |
| untrimmed_spacing_error_ps | spacing error at duty code 32 |
| duty_code | nominal duty code from the chopped search |
| duty_error_ps | magnitude of the nominal spacing error at that code |
| detector_offset_ps | half the difference of the spacing errors where the two chop states change sign (the part that chopping cancels) |
| detector_residual_ps | their mean (the part it does not) |
| duty_error_worst_ps | worst magnitude of the trimmed spacing error over the 20 seeds |
| untrimmed_error_worst_ps | worst magnitude of a seed's spacing error at duty code 32 |
| receiver_low_mv, receiver_high_mv | highest low level and lowest high level of the nominal and seeded receivers' outputs |
| clock_edge_ps, clock_low_mv, clock_high_mv | as in the delay bench, at lane 0 over the duty sweep |
| cpu_seconds | CPU time of the bench's simulations |

The bench writes duty_codes.csv, detector_decisions.csv and seeds.csv to its folder. `block_figures(corner, folder, seed)` in benches/delay.py runs both sweeps and the detector and gives the model the 64 delays and the spacing over the delay code at duty code 32, both read on the last pair as above, the spacing over the duty code at delay code 32 and the detector's offset, for the nominal part or for one seed. Its delays start at the received strobe's rising crossing of the strobe receiver's reference.

## Results

### Strobe path in the sign-off run

The present strobe path (the line of transmission-gated unit loads, the 70 by 56 fin spine driver) gave these figures in the sign-off run of `.ci/run` on a clean clone of 0069733 (2026-12-21), from the schematic netlists with the eight-lane load at the estimated wire loads. Delays and steps are read on the last whole edge pair of each code's hold. No bits are compared in these benches.

| figure | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| code 0 delay, strobe crossing to sclk0, ps | 198.9 | 270.5 | 152.7 |
| delay range, ps | 186.2 | 239.2 | 152.0 |
| largest and smallest step, ps | 3.43, 2.07 | 4.38, 2.97 | 2.94, 1.46 |
| largest excess of a first edge pair over the settled delay, ps | 0.084 | 0.119 | 0.101 |
| codes with no later pair than the first in their hold | 0 | 4 | 0 |
| spacing change over the delay codes, ps | 1.55 | 1.58 | 1.45 |
| slowest spine edge, ps, and narrowest spine pulse, ps | 10.6, 64.1 | 17.8, 58.9 | 7.1, 62.0 |
| carry walk, smallest step of codes 47 to 49, ps | 2.78 | 3.36 | 2.11 |
| duty trim range, ps, and largest step, ps | 44.1, 0.785 | 53.1, 0.938 | 40.1, 0.762 |
| detector residual, ps | 0.37 | 1.33 | 0.04 |
| spacing error after trim, nominal part and worst of 20 seeds, ps | 0.74, 0.85 | 1.75, 2.40 | 0.04, 0.56 |

The delay bench at ss_125c reads some codes on their first edge pair, because a hold of four or five periods leaves no later whole pair there. The comparison with codes started settled is recorded in the document Strobe delay sweep against settled starts, for the corners it names.

### Slvt trim stages and lane buffers

The table above was made with rvt inverters in the duty trim and the lane buffers. The figures below compare the sign-off run of `.ci/run` on a clean clone of d016ff0 (2026-12-22, rvt) with the delay and duty benches run by `signoff sim signoff/petrel.toml delay --corner ss_125c` and `duty --corner ss_125c` on the slvt inverters (2026-12-22), both on the schematic netlists with the eight-lane load at the estimated wire loads.

| figure at ss_125c | rvt | slvt |
|---|---|---|
| code 0 delay, strobe crossing to sclk0, ps | 270.5 | 219.0 |
| delay range, ps, and largest and smallest step, ps | 239.2, 4.38, 2.97 | 239.4, 4.39, 2.96 |
| spacing change over the delay codes, ps | 1.58 | 1.29 |
| slowest spine edge and slicer pin edge, ps | 17.8, 11.5 | 13.7, 9.0 |
| narrowest spine pulse, ps | 53.3 | 58.0 |
| duty trim range, ps, and largest and smallest step, ps | 53.1, 0.938, 0.757 | 35.9, 0.616, 0.503 |
| nominal duty code and spacing error after trim, ps | 33, 1.75 | 31, 0.72 |
| detector residual, ps | 1.33 | 0.43 |
| worst spacing error after trim over 20 seeds, ps | 2.81 | 1.58 |

The line itself is unchanged, so its range and steps agree within 0.2 ps. The delay bench took 1058 CPU seconds and the duty bench 976. The delay and duty benches were not run again at tt_25c and ff_m40c, and the doubled wire loads were not run on the slvt inverters.

The lane bench (`signoff sim signoff/petrel.toml lane --corner C`, 2026-12-22, transistor lane on the schematic netlists, 128 bits compared at each corner) met every row it prints at the three corners, with the model's block runs taken from the drift run of the same corner through the run store. The figures that the trim and the lane buffers move are below, beside those of the sign-off run of d016ff0.

| lane figure | tt_25c | before | ss_125c | before | ff_m40c | before |
|---|---|---|---|---|---|---|
| trained codes (delay, duty) | 40, 33 | 29, 35 | 17, 25 | 25, 28 | 30, 41 | 20, 39 |
| bit errors | 0 | 0 | 0 | 0 | 0 | 0 |
| spacing error at the slicer pins, ps (row strobe_duty_lane, at most 3) | 2.06 | 1.93 | 2.94 | 2.39 | 1.21 | 1.09 |
| slicer clock edge, ps | 7.66 | 8.72 | 9.77 | 12.13 | 6.36 | 7.17 |
| energy, pJ/bit | 0.233 | 0.232 | 0.192 | 0.191 | 0.290 | 0.289 |

The lane's spacing error at ss_125c is 0.06 ps inside its row. The logic's duty code there lies 7 codes (about 4 ps of spacing) above the model trainer's code 18, as it lay 5 codes above before the change.

### Downward walk

The delay bench with the downward walk was run by `signoff sim signoff/petrel.toml delay --corner C` at each corner on 2026-12-22, one corner at a time, on the schematic netlists at the estimated wire loads, with PETREL_JOBS=3 on a machine shared with other simulations (load average 3 to 11 on 8 cores). Every figure of the bench that the table of the sign-off run above lists came out as there to its printed digits, the sweep's narrowest spine pulse included.

| figure | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| narrowest spine pulse of the sweep, ps (phase) | 64.09 (clk) | 58.92 (clkb) | 61.95 (clk) |
| narrowest spine pulse of the walk, ps (phase, code stepped to) | 62.98 (clk, 31) | 53.30 (clkb, 55) | 65.11 (clk, 31) |
| narrowest clk and clkb pulse of the walk, ps | 62.98, 64.87 | 60.82, 53.30 | 65.11, 68.14 |
| spine_narrowest_pulse_ps, the figure of the row spine_pulse, ps | 62.98 | 53.30 | 61.95 |
| next four codes of the walk by narrowest pulse, ps | 59 (63.62), 19 (64.87), 55 (65.05), 27 (66.43) | 39 (55.12), 31 (57.29), 23 (58.43), 3 (59.83) | 35 (68.14), 27 (68.27), 43 (68.66), 53 (69.64) |
| CPU seconds of walk_63_32 and walk_32_0 | 422, 421 | 355, 343 | 460, 478 |
| CPU seconds of codes_0_31 and codes_32_63 | 254, 303 | 218, 239 | 256, 354 |
| CPU seconds and wall minutes of the bench | 1413, 9.5 | 1168, 7.8 | 1560, 10.3 |

No edge was lost or added in the walk at any corner. Walking down leaves narrower pulses than the ascending sweep at tt_25c and ss_125c, by 1.1 and 5.6 ps, and a wider one at ff_m40c, by 3.2 ps. The row's figure at ss_125c falls from 58.92 to 53.30 ps, 3.3 ps above its bound. The narrowest pulses follow changes to a code one below a multiple of four, where bit 2 or a higher bit turns off and every bit below it turns on. Every pulse under 71 ps at tt_25c, under 65 ps at ss_125c and under 69 ps at ff_m40c follows such a change, but not every such change leaves a narrow pulse (the changes to codes 47, 7 and 15 leave 71.8, 72.0 and 73.0 ps at ss_125c). The median over the walk's changes of the narrowest clk and clkb pulse is 75.8 and 74.8 ps at tt_25c, 78.2 and 71.1 ps at ss_125c, and 72.8 and 76.9 ps at ff_m40c. The CPU seconds of each part were read from the running ngspice processes every 2 s. The walk costs about 1.5 times the sweep's CPU, and with three transients at a time the sweep's first part waited for a free slot, so the bench's wall time is that of the second sweep part and the first one after it. With four at a time it would be that of the longer walk part. The narrowest pulses of the walk were not run with doubled wire loads.

### Delay bench, earlier line

The figures of this section are of the earlier delay line with floating unit nodes (attempt 1 of the design failure note on the delay line's memory) and the earlier 28 by 22 fin spine driver. The present line's figures are in section Delay line, and the bench's figures with the present spine driver in section Spine driver.

The delay figures are from the schematic netlists through the delay bench as split above, run by `signoff sim signoff/petrel.toml delay --corner C` on 2026-12-21 (runs sim_tt, sim_ss and sim_ff), with the strobe driver and `channel1` as the wire, the eight-lane load and wire_scale 1. No bits are compared in this bench. Each run is one transient over the 64 codes, 55.7 ns long. The column "before" gives the figures of the earlier bench at the same corner, which held the codes four to seven periods in a 66.4 ns transient, as last recorded for it on the same schematic netlists.

| figure | tt_25c | before | ss_125c | before | ff_m40c | before |
|---|---|---|---|---|---|---|
| code 0 delay, ps | 266.27 | 266.27 | 381.40 | 381.40 | 192.23 | 192.23 |
| delay range, ps | 187.05 | 187.10 | 224.02 | 223.94 | 157.25 | 157.35 |
| largest delay step, ps | 7.43 (over 5) | 7.46 | 7.58 (over 5) | 7.38 | 4.81 | 4.91 |
| smallest delay step, ps | 2.14 | 2.04 | 2.13 | 2.08 | 1.99 | 1.97 |
| spacing change over the delay codes, ps | 3.20 (over 1) | 3.15 | 5.74 (over 1) | 5.90 | 2.97 (over 1) | 2.92 |
| slowest 10 to 90% edge at a slicer pin, ps | 8.3 | | 12.3 | | 6.3 | |
| slowest edge on the spine, ps, and its lowest peak, mV | 21.7, 700 | | 38.1, 646 | | 13.7, 735 | |
| CPU seconds | 1065 | | 955 | | 1252 | |
| wall minutes | 26.0 | | 23.0 | | 28.8 | |

The shorter hold moves no figure by more than 0.2 ps. The largest change is in the largest step at ss_125c, from code 31 to 32, which grows by 0.20 ps because the units switched off at the previous codes have had less time to lose their charge (design failure note: delay line units remember their last state). The time step is unchanged. The transient has 32563 time points at ss_125c against 38707 before, 16% fewer. The wall times were taken on a machine running about 13 other single-threaded simulations on 8 cores, so they are longer than the CPU times, and the aim of 10 minutes at ss_125c is not met under that load. A partial run with a 3 ps maximum step at ss_125c reached 28.9 ns in the time that the 2 ps run reached 24.2 ns, and was stopped before its figures could be compared.

The largest step is over the specification's 5 ps at ss_125c, at the step from code 31 to 32, and the spacing moves by 3.0 to 5.7 ps over the delay codes against the 1 ps that deskew after the duty trim needs. The step comes from the delay line's unit cells, whose floating private nodes keep a memory of the last code for several nanoseconds; the attempts at it are recorded in the design failure note on the delay line's memory. The smallest step stays above 1.9 ps at every corner, so the line is monotonic.

With the test bug tests/faults/fault_circuit_delay.patch applied to a copy of the tree (one unit cell of bit 4 switched by d3), the same bench gave a smallest step of -1.99, -2.10 and -2.39 ps at tt_25c, ss_125c and ff_m40c, at the step from code 47 to 48, and a second negative step from code 15 to 16 (-1.09, -0.52 and -1.86 ps). The range moved by at most 0.01 ps (187.05, 224.02 and 157.26 ps), and the largest step became 7.44, 9.11 and 6.21 ps (runs fsim_tt, fsim_ss and fsim_ff, 2026-12-21). A smallest step below zero therefore finds a unit wired to the wrong bit. The range does not change with such a slip, and the largest step at ss_125c is over its limit with or without it.

The runs sim_* and fsim_* used the deck before two of its include files took their present names (wires.inc and pin_charges.inc), with the same elements. With its includes expanded, the deck as written for tt_25c holds the same 5227 element lines as the deck that the earlier bench built in Python for the same inputs, apart from its `.tran` and `run` lines. The deck built in Python from the inputs of run sim_tt was also run in full at tt_25c (run gen_tt). It gave the same figures to the last printed digit and the same 64 delays, and its wave file differed from that of sim_tt by at most 0.13 uV over 35196 time points. It took 15.7 minutes of wall time and 910 CPU seconds, on a less loaded machine than sim_tt.

#### Split sweep and solver

The sweep took its present form, two parts with the KLU solver, on 2026-12-21. The whole sweep in one transient (with the default solver) and the two parts were run by hand at the three corners from the decks that `make deck BENCH=delay` writes, with at most two of these runs at a time on a machine shared with other simulations. With the KLU solver the whole sweep at tt_25c took the same 139132 Newton iterations over 35197 time points as with the default solver, and gave every delay and spacing error to within 0.0001 ps.

| figure | tt_25c, whole | tt_25c, parts | ss_125c, whole | ss_125c, parts | ff_m40c, whole | ff_m40c, parts |
|---|---|---|---|---|---|---|
| code 0 delay, ps | 266.274 | 266.274 | 381.401 | 381.401 | 192.229 | 192.229 |
| delay range, ps | 187.048 | 187.048 | 224.017 | 223.999 | 157.255 | 157.272 |
| largest delay step, ps | 7.428 | 7.423 | 7.576 | 7.586 | 4.813 | 4.699 |
| smallest delay step, ps | 2.137 | 2.144 | 2.130 | 2.065 | 1.992 | 1.992 |
| spacing change over the delay codes, ps | 3.201 | 3.201 | 5.743 | 5.900 | 2.969 | 2.926 |
| slowest edge at a slicer pin, ps | 8.308 | 8.308 | 12.269 | 12.269 | 6.273 | 6.274 |
| highest low and lowest high level there, mV | 0.0, 700.0 | 0.0, 700.0 | 0.0, 665.0 | 0.0, 665.0 | 0.0, 735.0 | 0.0, 735.0 |
| slowest edge on the spine, ps | 21.687 | 21.687 | 38.125 | 38.134 | 13.679 | 13.670 |
| lowest peak on the spine, mV | 700.0 | 700.0 | 645.6 | 643.2 | 735.0 | 735.0 |
| largest change of one code's delay, ps | | 0.004 | | 0.104 | | 0.114 |
| largest change of one code's spacing error, ps | | 0.057 | | 0.088 | | 0.147 |
| Newton iterations | 139132 | 72114 + 89156 | 122355 | 63491 + 78452 | 158802 | 82098 + 101658 |
| CPU seconds | 1014 (985 with KLU) | 448 + 525 | 886 | 396 + 492 | 1009 | 509 + 620 |

No figure moves by more than 0.16 ps. The first part is the start of the whole sweep and gives its rows to 0.0002 ps at tt_25c and ff_m40c. At ss_125c its last code, 31, differs by 0.04 ps: in the whole sweep the change to code 32 comes 13 ps before that code's measured sclk edge reaches the slicer pin, and the part, which ends there, has no such change. At tt_25c and ss_125c the second part's differences alternate in sign from code to code and do not fall away from the split. At ff_m40c the largest differences lie next to the split (code 32's delay 0.114 ps lower, which lowers the largest step from 31 to 32 by as much, and code 35's spacing error 0.147 ps lower) and fall to 0.03 and 0.09 ps from code 40 on. There the received path is still settling after the second part's 48 periods: in the whole sweep the delay at code 0 rose by about 0.1 ps from period 26 to period 40. The codes next to the split, 31 to 33, move by at most 0.114 ps in delay and 0.082 ps in spacing error at any corner. The lowest peak on the spine is 2.4 mV lower at ss_125c, at the same event (clkb after the change to code 60).

A first version of the second part started 128 periods into the sweep, two periods off the 12-period cycle. At ss_125c it moved single codes by up to 0.20 ps in delay and 0.23 ps in spacing error, at codes 59 and 62 far from the split, and the spacing change by 0.18 ps; started at 120 periods, by at most 0.104 and 0.088 ps.

The parts cost 16% more Newton iterations than the whole sweep at every corner, for the second part's warm-up and end, and the KLU solver saves about 3% of the CPU time, so the sweep costs about 12% more CPU than one transient. Its wall time is that of the second part, 64% of the whole sweep's iterations. The CPU seconds of the runs vary with the machine's load by more than these differences, so the iteration counts are the fairer comparison.

The delay bench itself, run by `signoff sim signoff/petrel.toml delay --corner tt_25c` on the same day, gave the figures of the tt_25c parts column to the last printed digit and printed cpu_seconds = 1102, with both parts running side by side in 9.6 minutes of wall time.

A larger internal step was tried at tt_25c with the KLU solver and not taken. A maximum step of 3 ps (print step 2 ps) cut the Newton iterations by 13% and a maximum step of 4 ps by 16%, but they moved the code 0 delay by 0.75 and 1.72 ps, the spacing change by 0.50 and 1.09 ps and the slowest slicer pin edge by 0.62 and 1.29 ps. The warm-up of 40 periods stays too: at ss_125c the spacing error at code 0 still rose by 0.28 ps from period 31 to period 40 of the whole sweep.

#### Carry walk

The carry walk was run by hand at the three corners on 2026-12-21, on the schematic netlists and on a copy of the tree with the test bug tests/faults/fault_circuit_delay.patch applied.

| figure | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| smallest step, ps (code it leaves) | 2.48 (48) | 2.51 (48) | 2.31 (48) |
| step from code 47 to 48, ps | 5.13 | 6.68 | 3.86 |
| smallest step with the test bug, ps (code it leaves) | -1.05 (47) | -0.60 (47) | -1.89 (47) |
| Newton iterations | 19531 | 17281 | 22135 |
| CPU seconds, clean and with the test bug | 146, 119 | 106, 107 | 149, 136 |

The walk's smallest step on the clean tree is its step from 48 to 49, within 0.06 ps of the sweep's. With the test bug the step from 47 to 48 falls below zero at every corner, by less than in the whole sweep (-1.99, -2.10 and -2.39 ps) because the walk's code 47 is faster, as described above. The fault is aimed at this row: a [[fault]] reruns its row's bench at every corner, and the walk costs about an eighth of the sweep. The walk's deck reaches strobe_dly, so the patched netlist gives it a new key in the shared run store and it is simulated again, while the pin and reference runs, which do not reach the line, are shared.

The bench run by `signoff sim signoff/petrel.toml delay_carry --corner tt_25c` gave the same smallest step, 2.484 ps, and printed cpu_seconds = 110 for the walk and its pin and reference runs.

With the settled reading (below) the walk at tt_25c gave a smallest step of 2.55 ps at code 48 and a largest of 5.09 ps, and with the test bug -1.13 ps at code 47 (runs carry_tt and carry_fault_tt, 2026-12-21, by hand), so the fault is still caught.

#### Settled reading

The bench has read each code on the last whole edge pair of its hold since 2026-12-21. Before, it read the first pair at least 100 ps after the change, which the design review found up to 3 ps slower than the settled delay at ss_125c. The table compares both readings of one run of the delay bench at each corner (`signoff sim signoff/petrel.toml delay --corner C`, runs sim_tt, sim_ss and sim_ff of 2026-12-21, on the line of that date). Their first-pair figures agree with the parts columns above to 0.001 ps.

| figure | tt_25c, first pair | tt_25c, last pair | ss_125c, first pair | ss_125c, last pair | ff_m40c, first pair | ff_m40c, last pair |
|---|---|---|---|---|---|---|
| code 0 delay, ps | 266.27 | 266.30 | 381.40 | 381.40 | 192.23 | 192.25 |
| delay range, ps | 187.05 | 187.07 | 224.00 | 224.00 | 157.27 | 157.19 |
| largest delay step, ps (31 to 32) | 7.42 | 7.19 | 7.59 | 7.16 | 4.70 | 4.47 |
| smallest delay step, ps | 2.14 | 2.26 | 2.07 | 2.34 | 1.99 | 2.02 |
| spacing change over the delay codes, ps | 3.20 | 3.19 | 5.90 | 5.85 | 2.93 | 3.02 |
| largest excess of the first pair, ps (code) | | 0.23 (32) | | 0.43 (32) | | 0.28 (32) |
| codes with no whole pair after the first | | 5 (27 to 31) | | 51 (0 to 31, 45 to 63) | | 0 |
| narrowest spine pulse on clk and clkb, ps | | 69.95, 70.05 | | 69.80, 58.45 | | 66.31, 73.93 |
| lowest peak on the spine, mV | | 700 | | 643 | | 735 |
| CPU seconds, wall minutes | | 1085, 10.2 | | 946, 8.7 | | 1297, 11.9 |

At ss_125c the hold leaves room for a second pair only at codes 32 to 44, so most codes there are read on the only pair they have, 100 to 270 ps after their change. At ff_m40c every code has one or two pairs after the first. The bench runs no further transient, and both readings and the pulse widths come from the same wave files. It printed 1085 CPU seconds at tt_25c against 1102 for the first-pair bench on the same day, on a machine shared with other simulations.

One period later is far from settled on this line. The settled-start runs (table Strobe delay sweep against settled starts) held codes 4, 32 and 48 from the start at tt_25c. They were faster than the sweep's last pair by 0.31, 3.75 and 1.77 ps, with spacing errors within 0.21 ps, so the settled step from 31 to 32 at tt_25c is about 3.4 ps plus the difference at code 31, which was not run. These three runs took 386 CPU seconds with their pin and reference runs, two at a time, so the 15 carry codes at one corner cost about 1.8 times the sweep. The other 12 codes and the corners ss_125c and ff_m40c were not run.

#### Lane buffer under single pulses

The pulse run at ss_125c (`python3 benches/delay.py --pulse --corner ss_125c`, 2026-12-21) gave these output pulse widths at half supply.

| input width, ps | 30 | 35 | 40 | 45 | 50 | 60 | 80 |
|---|---|---|---|---|---|---|---|
| sclk (high pulse), ps | lost | 31.7 | 38.8 | 44.4 | 49.5 | 59.6 | 79.6 |
| sclkb (low pulse), ps | 24.9 | 33.7 | 39.9 | 45.3 | 50.3 | 60.4 | 80.4 |

Every high pulse from 35 ps and every low pulse from 30 ps swung the output from 10 to 90% of the supply and back. The row spine_pulse adds 15 ps to the 35 ps, which covers the 5 ps grid, the lower peak of a spine pulse shrunk by a slow driver (the sources have the full edge rate up to the peak) and the buffers' mismatch. The same run at tt_25c and ff_m40c passed every width from 30 ps, so ss_125c sets the bound. Each run starts from rest (design failure note: lane buffer pulse run operating point at ff_m40c) and took about 50 CPU seconds with its pin run.

### Duty bench

The duty figures below are from the duty bench as described above, run by `signoff sim signoff/petrel.toml duty --corner C` on the schematic netlists on 2026-12-21 with the 20 seeds (duty bench runs at tt_25c, ss_125c and ff_m40c). They were made with the earlier 28 by 22 fin spine driver (section Spine driver). The columns "before" give the same bench before its sweep was split and its seed decks were merged, run the same way on the same day.

| figure | tt_25c | before | ss_125c | before | ff_m40c |
|---|---|---|---|---|---|
| duty trim range, ps | 44.11 | 44.13 | 52.15 | 52.23 | 40.18 |
| largest and smallest duty step, ps | 0.764, 0.634 | 0.762, 0.640 | 0.908, 0.745 | 0.972, 0.639 | 0.764, 0.528 |
| spacing error at duty code 32, ps | -4.01 | -3.97 | -0.06 | -0.29 | -5.64 |
| nominal duty code and spacing error after trim, ps | 38, 0.19 | 38, 0.18 | 33, 0.77 | 33, 0.55 | 41, 0.06 |
| detector offset and residual, ps | 0.00, -0.15 | 0.00, -0.16 | 0.00, 0.35 | -0.45, -0.32 | 0.00, -0.23 |
| worst spacing error after trim over 20 seeds, ps | 0.68 | 0.65 | 1.40 | 1.19 | 0.41 |
| worst spacing error at duty code 32 over 20 seeds, ps | 7.43 | 7.55 | 5.80 | 6.22 | 7.85 |
| receivers' highest low and lowest high level, mV | -39.2, 740.5 | -32.3, 739.1 | -28.5, 695.6 | -26.7, 696.8 | -32.4, 776.1 |
| slowest edge at lane 0's slicer pins, ps | 8.31 | 8.31 | 12.28 | 12.29 | 6.28 |

At tt_25c no duty code moved by more than 0.07 ps. The codes on either side of the three splits (15 and 16, 31 and 32, 47 and 48) moved by -0.01 and -0.04, +0.03 and -0.04, and +0.03 and -0.06 ps. The detector's eight decisions and all 20 comparator offsets are unchanged. The receiver shifts moved by up to 0.16 ps (seed 6) and the phase detector offsets by up to 0.13 ps, which moved the seeds' thresholds by up to 0.12 ps. The earlier deck hung all 21 receivers on one wire and one reference divider. A check deck that gave each receiver its own complete front end and nothing else agreed with the new shifts to within 0.02 ps, against 0.17 ps for the earlier deck. The receivers' levels are the peaks of the output's overshoot and undershoot, which move by several millivolts with the time steps that happen to fall on them. Seeds 4 and 11 now end on duty code 34 instead of 35, because the mean of their two searched thresholds lies close to a half code, which moves their trimmed errors from 0.11 to -0.49 ps and from -0.07 to -0.63 ps.

At ss_125c three changes moved the nominal figures, and each is the reason for a more correct figure:

- The earlier pair rule started a code's four pairs from the first line edge 30 ps after the change. At ss_125c that edge came 191 ps after the change, one period after an edge at 24 ps, and the fourth pair's sclkb edge reached the slicer pin 70 to 125 ps after the next change, while its clkb edge was still in the trim. That pair read up to 1.26 ps below the other three (0.54 ps in the median code), most at the carries into codes 32 and 48. Counting from the lineb edge, the earlier transient's own waves give a smallest step of 0.737 ps instead of 0.639 and -0.17 ps at code 32 instead of -0.29. At tt_25c both rules choose the same pairs.
- The earlier detector transient went from chop 0 at code 34 straight to chop 1 at code 31 and decided twelve periods later, before the filters had followed the swap, so its chop 1 decisions over codes 31 to 34 did not change sign only once (0, 1, 0, 0 where the settled answer is 1, 1, 0, 0). With each chop state in its own transient, which holds its first code one decision longer, the offset goes from -0.45 to 0.00 ps and the residual from -0.32 to 0.35 ps.
- At ss_125c the path keeps moving for tens of nanoseconds after a start from rest (the delay from the strobe to sclk moved by 1.1 ps over 12 ns at duty code 32), most likely as the delay line's switched-off units drift (design failure note: delay line units remember their last state). The parts measure their codes 2 to 15 ns into their transient, where the single transient measured them 7 to 60 ns in, so the parts read up to 0.15 ps higher, 0.10 ps on average above code 16. The codes on either side of the splits moved by +0.05 and +0.06, +0.08 and +0.11, and +0.07 and +0.11 ps against the single transient with the same pair rule. Holding code 32 for 200 periods before part 32 to 47 brings that part to within 0.03 ps of the single transient, so the remaining difference is the line's own memory and not the split.

The receiver shifts moved by up to 0.19 ps and the phase detector offsets by up to 0.10 ps at ss_125c, and the comparator offsets are unchanged. The seeds' thresholds follow the nominal detector's, so the chop 1 thresholds moved by about 1.1 ps and eight seeds end on another duty code. The worst trimmed spacing grows from 1.19 ps (seed 16) to 1.40 ps (seed 8).

The receiver's mismatch moves the spacing by 1.65 ps rms at tt_25c (worst 3.42 ps), 2.88 ps rms at ss_125c (worst 5.74 ps) and 1.07 ps rms at ff_m40c (worst 2.21 ps) over the 20 seeds, and every seed's receiver toggled with full swing. The comparator seeds give about 7 mV rms of offset at the filters' common mode, which the chopped search cancels. No duty code stopped the clocks at any corner: the sweep pairs every strobe edge with a clock edge and fails on a lost one.

The bench took 1994 CPU seconds at tt_25c against 2527 before, the two run side by side on the same day with one ngspice process each, and 1725 at ss_125c (2179 before, on a more loaded machine) and 2438 at ff_m40c with two. At tt_25c the four duty parts took 258 to 293 CPU seconds each, 1130 in all against 1042 for the single transient, whose 39045 time points became four of 10306. The two detector transients took 188 and 207 (415 before), the seed deck 270 (55 for the receivers and 638 for the phase detectors before) and the two comparator runs 96 and 85 (363 before). With four simulations at once, the duty sweep and the detector decisions, which the model, lane and drift benches wait for, take the time of one part and one detector transient, about 500 CPU seconds at tt_25c against about 1460 before.

### Spine driver

The figures below are from the present cell, with the 70 by 56 fin driver and the 24 by 20 fin predriver in both branches, on the schematic netlists. The delay and duty benches were run by `signoff sim signoff/petrel.toml delay --corner C` and `signoff sim signoff/petrel.toml duty --corner C` on 2026-12-21, the delay bench at ss_125c also with `-D wire_scale=2`, and the duty bench with PETREL_JOBS=2. The columns "before" repeat the figures of the earlier 28 by 22 fin driver from the tables above. The narrowest pulses were read from the delay bench's waves over every code change of both parts, as the shortest high or low time at half supply, with its peak or trough. For the earlier driver they come from the split sweep runs, at tt_25c and ss_125c from their part of codes 32 to 63 alone.

| figure | tt_25c | before | ss_125c | before | ss_125c, doubled loads | ff_m40c | before |
|---|---|---|---|---|---|---|---|
| code 0 delay, ps | 261.09 | 266.27 | 371.10 | 381.40 | | 189.84 | 192.23 |
| delay range, ps | 187.09 | 187.05 | 223.93 | 224.02 | | 157.35 | 157.25 |
| largest and smallest delay step, ps | 7.44, 2.13 | 7.43, 2.14 | 7.53, 2.11 | 7.58, 2.13 | | 4.67, 2.03 | 4.81, 1.99 |
| spacing change over the delay codes, ps | 3.30 | 3.20 | 5.94 | 5.74 | | 3.05 | 2.97 |
| slowest edge at a slicer pin, ps | 8.0 | 8.3 | 11.5 | 12.3 | 13.6 | 6.1 | 6.3 |
| slowest edge on the spine, ps | 10.6 | 21.7 | 17.8 | 38.1 | 29.3 | 7.1 | 13.7 |
| narrowest clk pulse on the spine, ps, mV | 69.7 high, 719 | 70.0 high, 712 | 69.3 low, -10 | 69.8 low, -2 | 58.6 low, -3 | 66.1 high, 757 | 66.3 high, 751 |
| narrowest clkb pulse on the spine, ps, mV | 69.9 high, 717 | 70.8 high, 712 | 59.4 high, 678 | 58.4 high, 643 | 48.7 high, 645 | 73.7 high, 758 | 73.9 high, 751 |
| narrowest sclkb pulse at lane 0, ps, mV | 69.7 high, 727 | 70.7 high, 725 | 59.1 high, 689 | 57.3 high, 683 | 47.6 high, 682 | 73.8 high, 772 | 74.1 high, 765 |
| CPU seconds | 955 | | 902 | | not printed | 891 | |

In every delay bench run, each rising edge of line and of lineb from the first measured code on was followed by exactly one rising edge of clk or clkb on the spine and of sclk or sclkb at every lane's slicer clock pins. At ss_125c with doubled loads the narrowest clkb pulse, after the change to code 60, still peaks at 97% of the supply. That bench then stops at the hold of code 31 without printing its figures (design failure note: code 31 outlasts its hold with doubled wire loads), so its column was read from the waves with the bench's own edge rule. The code 0 delay fell by 5.2, 10.3 and 2.4 ps at tt_25c, ss_125c and ff_m40c. The spacing change over the delay codes grew by 0.10, 0.19 and 0.08 ps, and the row spacing_flat is missed at every corner, as before.

| duty bench figure | tt_25c | before | ss_125c | before |
|---|---|---|---|---|
| duty trim range, ps | 44.18 | 44.11 | 52.44 | 52.15 |
| largest and smallest duty step, ps | 0.771, 0.616 | 0.764, 0.634 | 0.913, 0.747 | 0.908, 0.745 |
| spacing error at duty code 32, ps | -4.03 | -4.01 | 0.04 | -0.06 |
| nominal duty code and spacing error after trim, ps | 38, 0.23 | 38, 0.19 | 33, 0.88 | 33, 0.77 |
| detector offset and residual, ps | 0.00, -0.14 | 0.00, -0.15 | 0.00, 0.46 | 0.00, 0.35 |
| worst spacing error after trim over 20 seeds, ps | 0.68 | 0.68 | 1.52 | 1.40 |
| worst spacing error at duty code 32 over 20 seeds, ps | 7.45 | 7.43 | 5.70 | 5.80 |
| receivers' highest low and lowest high level, mV | -39.2, 740.4 | -39.2, 740.5 | -28.5, 695.6 | -28.5, 695.6 |
| slowest edge at lane 0's slicer pins, ps | 8.00 | 8.31 | 11.52 | 12.28 |
| CPU seconds | 2023 | 1994 | 1771 | 1725 |

The trim keeps its range and its steps to within 0.3 ps and 0.02 ps, and stays monotonic. At ss_125c the whole spacing curve moved up by about 0.1 ps, so code 33, which the detector still chooses, lies 0.11 ps further from the ideal spacing, and the worst seed (seed 8, which ends on duty code 30) by 0.12 ps. At tt_25c the error at the chosen code 38 rose by 0.03 ps and the worst seed did not move. The model bench, which gives the rows strobe_duty and duty_headroom, was not run with the new driver.

In a short run of the delay deck at ss_125c (the sweep's codes 48 to 57), the mean supply current of the whole bench circuit rose from 3696 to 3745 uA at the estimated loads, so the larger drivers cost about 50 uA there, 1.3% of the circuit's current.
