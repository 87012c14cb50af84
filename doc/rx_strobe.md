# Receiver strobe path

The strobe path turns the forwarded 6 GHz strobe into the two sampling clocks of the receiver. The strobe wire ends in a resistor to ground, a PMOS-input receiver compares it with a reference from a supply divider, and a switched-load delay line sets its phase with a 6-bit code. The delay line drives clk and its complement clkb, which clock the 16 slicers of the eight lanes and the divide-by-four. The subcircuit `rx_strobe` (spice/rx_strobe.sp) joins the four leaf cells and adds the stub capacitor and the wire load of the nets between them.

## Ports

| subcircuit | pins in order |
|---|---|
| rx_term | in vss |
| vref_div | ref vdd vss |
| strobe_rx | in ref out vdd vss |
| strobe_dly | in d0 d1 d2 d3 d4 d5 out outb vdd vss |
| rx_strobe | strobe dly0 dly1 dly2 dly3 dly4 dly5 clk clkb vdd vss |

| pin | meaning |
|---|---|
| strobe, in (rx_term, strobe_rx) | received strobe, about 0 to 240 mV at ss_125c and 0 to 290 mV at ff_m40c |
| ref | slicing level of the strobe receiver |
| out (strobe_rx) | CMOS strobe in phase with the input |
| d0 to d5, dly0 to dly5 | delay code, d0 the least significant bit, static during data |
| out (strobe_dly), clk | delayed strobe in phase with the input |
| outb (strobe_dly), clkb | complement of clk with the same delay |

## Termination and reference

The termination is one resistor of 51 ohm times rscale. The line is about 50.3 ohm (0.38 nH and 150 fF per mm), and 51 ohm centres the resistor spread on it, so the resistive reflection is 10.5% at ff_m40c (40.8 ohm) and 9.7% at ss_125c (61.2 ohm). These two figures are arithmetic on the resistor alone and were not simulated. The 5 fF of receiver, stub and wire load also reflects at high frequency. The stub capacitor in rx_strobe is 4.4 fF times cscale, chosen so that it makes 5 fF at tt_25c with the receiver's input gate (estimated at 0.45 fF for six PMOS fins) and 0.15 fF of wire. The receiver's input capacitance has not been measured.

The reference divider is 3.4 kohm over 750 ohm, which gives 0.181 of the supply (127 mV at tt_25c, 120 mV at ss_125c, 133 mV at ff_m40c). It draws 169 uA at tt_25c, 9.8 fJ per bit at 12 Gb/s. A 1 pF capacitor to ground holds the reference, and a 221 fF capacitor to the supply keeps the divider ratio the same at high frequency. The ratio puts the reference at mid-eye of a 265 mV high level at tt_25c. At ff_m40c it sits 12 mV below the middle of the 290 mV strobe, which lengthens the high time of the received strobe at the slicing level.

## Strobe receiver

The input pair is PMOS because the strobe common mode is near 0.12 V. Its drains have diode loads with a smaller cross-coupled pair across them for gain without hysteresis. Two NMOS mirrors and a PMOS mirror turn the difference into a push-pull output, and two inverters restore full swing. The tail device has its gate at ground and needs no bias.

## Delay line

The line has sixteen inverter stages with 3 NMOS and 4 PMOS fins. Each delay code bit k switches 2 to the power k identical unit cells, spread over the stages. A unit cell is a 15-fin gate load with its source and drain on a private node and an 8-fin switch from that node to the rail. With the switch on, the load's channel charge flows to the rail and the stage sees the full gate capacitance. With the switch off, the private node floats and the load adds little. The first two stages of every group of four carry NMOS units switched to ground by the code, and the next two carry PMOS units switched to the supply by the inverted code. Rise and fall therefore see mirrored loads, which keeps the high time of clk independent of the code. Each stage carries three or four units, which keeps the edges short enough at ss_125c.

The last stage feeds two branches. The clk branch is a transmission gate, which is always on, followed by two inverters, and the clkb branch is three inverters. A weak cross-coupled inverter pair between the branches aligns the two phases. The output inverters have 8 NMOS and 10 PMOS fins.

## Delay bench

benches/delay.py drives the path from a 50 ohm source with a 6 GHz square wave whose edges take 20 ps from 0 to 100%. The wire is `channel1` from spice/channel.spice. The drive level is set so that the static high level at the receiver is 265, 240 and 290 mV at tt_25c, ss_125c and ff_m40c. clk and clkb each drive one real slicer (input tied to a reference, trims at 0), the switching charge per volt of seven more slicer clock pins with their wire load, and the real divide-by-four. Each code is a separate ngspice run, three at a time.

The delay of a code is the time from the fourth rising crossing of the strobe through the reference to the fourth rising edge of clk at half supply. The duty error is the largest deviation, over all codes, of the spacing from a rising edge of clk to the next rising edge of clkb from half a period, which is the error in the spacing of the two slicers' sampling instants. It includes the effect of the reference position on the received strobe. The bench fails when a delay changes by more than 1 ps between the third and the fourth cycle, and it writes every code's figures to delay_codes.csv.

| figure | meaning |
|---|---|
| range_ps | delay of code 63 less that of code 0 |
| max_step_ps | largest increase from one code to the next |
| min_step_ps | smallest increase, negative if the line is not monotonic |
| duty_error_ps | largest deviation of the clk to clkb spacing from 83.3 ps |
| code0_delay_ps | delay at code 0 |

## Results

All figures below come from the schematic netlists through benches/delay.py over all 64 codes, with `channel1` as the wire and the eight-lane clock load described above. The ss_125c and ff_m40c runs are `signoff sim signoff/petrel.toml delay --corner ss_125c` and `--corner ff_m40c`, the tt_25c run is `python3 benches/delay.py` with SIGNOFF_CORNER=tt_25c.

| corner | code 0 delay, ps | range, ps | largest step, ps | smallest step, ps | duty error, ps |
|---|---|---|---|---|---|
| tt_25c | 172.4 | 186.9 | 3.47 | 2.56 | 3.04 |
| ss_125c | 254.0 | 228.5 | 4.69 | 2.75 | 2.22 |
| ff_m40c | 120.9 | 157.0 | 2.83 | 2.19 | 2.99 |

The line is monotonic at every corner. The duty error at tt_25c is 0.04 ps over the 3 ps budget, and ff_m40c is at the budget. Both come from the spacing of the two output branches, which have not been trimmed against each other yet. An earlier sweep at ss_125c with eight real slicers on each phase gave a range of 228.5 ps, a largest step of 4.67 ps and a duty error of 2.09 ps, so the stand-in for seven slicers moved the duty error by 0.13 ps and the step by 0.02 ps.
