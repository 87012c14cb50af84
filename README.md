# petrel-link

petrel-link is a source-synchronous global-bus PHY for a large accelerator die, designed pre-layout on the ASAP7 0.7 V FinFET predictive models. Eight repeaterless 4 mm data wires run at 12 Gb/s each beside a forwarded 6 GHz strobe. The transmitter serialises with a tree of latched 2:1 muxes and drives each wire with an NMOS-over-NMOS low-swing driver into a ground termination. The receiver samples each wire with two PMOS-input StrongARM slicers on opposite edges of the delayed strobe, demultiplexes on clocks divided from that strobe, and hands the words to a skew-insensitive FIFO retimer, so every word arrives exactly n word cycles after launch for any clock phase within two word cycles either way. The receiver trains itself: it trims each slicer's offset, sets the strobe delay and its duty trim, and frames the words, and it stops and wakes the strobe for idle without retraining.

```
  transmitter                                 4 mm wires          receiver

  petrel_tx --> d[7:0] --> ser8 --> predriver --> driver === data ===> rx_lane: rx_term, slicer a, slicer b,
     |                         ^                          aggressor x 2         lane_clkbuf (sclk, sclkb)
     |          tx_div (6, 3, 1.5 GHz) on a spine,                                 |         |
     |          ser_clkbuf at each of nine serialisers                          demux4 (a) demux4 (b) --> q[7:0]
     +-----> s[7:0] --> ser8 --> predriver --> driver === strobe ===> rx_strobe: rx_term, strobe_rx,
             (10101010 in a burst, 0 in idle)                          strobe_dly (dly), duty_trim (duty)
                                                                       --> clk, clkb on the spine --> rx_div4
                                                                       duty_det at lane 0's slicer pins --> dec

  q[7:0] on clk_1g5 --> petrel_rx: 8:16 deserialiser with slip, petrel_retimer (8 words), PRBS7 checker,
                        petrel_trainer (trim_a, trim_b, cal, dly, duty, chop), petrel_idle (div_rst) --> word clock
```

## Results

The datasheet (doc/datasheet.md) gives the pins, the modes and every margin at the three corners with the estimated and with doubled wire loads, which is the layout study of this kit, the drift that the kept codes tolerate after an idle wake, and the plots. Every figure of a transistor bench comes from the schematic netlists (pre-layout), with the estimated wire load of 0.15 fF on every local net and 16 fF a phase of spine. No layout exists: ASAP7 has no analog layout. A short transient proves no low error rate: the bit counts below are the bits simulated, and ngspice's devices are silent in transient. The model's eye figures are estimates at 1e-12 with the specification's stated 1.5 ps rms strobe jitter and 11 mV raw slicer offset. The runs are those of the sign-off run described under the table.

| row | limit | tt_25c | ss_125c | ff_m40c | run, source |
|---|---|---|---|---|---|
| PRBS7 bit errors at 12 Gb/s, trained codes (bits compared) | 0, at least 127 bits | 0 (128) | 0 (128) | 0 (128) | lane, schematic |
| first compared bit after the later slicer's first decision, ps (16-bit words) (printed; the lane bench fails under one word) | at least one word | 2500.7 (1.88) | 2420.8 (1.82) | 2585.9 (1.94) | lane, schematic |
| eye height at the slicer input, best phase / at slicer a and b, mV | at least 100 at ss_125c | 227.4 / 225.8, 221.0 | 224.4 / 211.3, 206.1 | 219.3 / 210.0, 210.2 | lane, schematic |
| eye of the bits that slicer a and b sample, height, mV (printed) | | 229.4, 230.1 | 227.3, 227.7 | 223.1, 223.8 | lane, schematic |
| slicer a and b instants from the centre of their own bits' eye, UI (printed) | | -0.002, -0.028 | -0.070, -0.095 | -0.011, -0.029 | lane, schematic |
| eye width at the slicer input, UI | at least 0.55 at ss_125c | 0.922 | 0.845 | 0.929 | lane, schematic |
| energy per data wire with an eighth of the strobe path, pJ/bit | at most 1.2 at tt_25c | 0.233 | 0.192 | 0.290 | lane, schematic |
| model eye against the transistors' eye over the same bits, height error % | at most 20 | 4.47 | 4.06 | 4.92 | lane, model and schematic |
| the same on the bits that each slicer samples, the worse slicer, % (own) | at most 20 | 4.36 | 3.24 | 4.21 | lane, model and schematic |
| residual slicer offset after trim, worst of 240 seeds, mV | at most 12 | 2.78 | 2.70 | 3.61 | slicer, schematic |
| trim range, smaller side, mV | at least 35 | 45.5 | 43.0 | 51.0 | slicer, schematic |
| raw slicer offset sigma, 240 seeds, mV | 10 to 12 at tt_25c | 11.48 | 12.50 | 11.21 | slicer, schematic |
| strobe delay range, ps | at least 90 at ss_125c; 142 at ff_m40c (own row) | 186.2 | 239.2 | 152.0 | delay, schematic |
| largest strobe delay step, settled, ps | at most 5 at ss_125c | 3.47 | 4.39 | 2.83 | delay, schematic |
| smallest strobe delay step, settled, ps (own) | at least 0 | 2.08 | 2.96 | 1.40 | delay, schematic |
| smallest strobe delay step over the walk of codes 47 to 49, ps (own) | at least 0 | 2.76 | 3.46 | 2.08 | delay_carry, schematic |
| largest excess of a code's first edge over its settled delay, ps (printed) | | 0.08 | 0.12 | 0.10 | delay, schematic |
| narrowest clk or clkb pulse on the spine over the ascending sweep's code changes and a walk from code 63 down to 0 at the trainer's pace, ps (own) | at least 50 | 61.94 | 57.98 | 60.26 | delay, schematic |
| the same, ascending sweep / downward walk, ps (printed) | | 64.09 / 62.98 | 58.92 / 53.30 | 61.95 / 65.11 | delay, schematic |
| slowest spine edge, 10 to 90%, ps (printed) | | 10.6 | 17.8 | 7.1 | delay, schematic |
| victim loss at 6 GHz, dB | 2.9 to 3.1 | 2.991 | | | channel, RLGC ladder |
| coupling to each neighbour, share | at least 0.15 | 0.150 | | | channel, RLGC ladder |
| latency cases not exactly n (of 99) | 0 | 0 | 0 | 0 | model |
| words in error after a wake | 0 | 0 | 0 | 0 | model |
| logic bench failed checks (of 4720) / latency cases / wake errors | 0 | 0 / 0 / 0 | | | logic, RTL against the model |
| idle requests of 1 to 20 word cycles (3952): words delivered not sent / words lost; word cycles in which a code moved by more than one, over every run of the bench (printed; each is a failed check) | 0 | 0 / 0; 0 | | | logic, RTL against the model |
| unknown outputs during and after reset | 0 | 0 | | | reset, RTL |
| registers of the routed logic that no clock reaches (own) | 0 | 0 | | | flow, routed layout of the logic |
| largest step of the slicer trim DAC, mV (own) | at most 2 | **2.17** | 1.95 | **2.65** | slicer, schematic, not met, out of reach after three attempts |
| routed logic, worst setup / hold slack of petrel_tx and petrel_rx at the WC and BC libraries, ps; router violations | at least 0 / 0; 0 | 25.4 / 13.0; 0 | | | flow, routed layout of the logic |
| timing margin at 1e-12, eye width less budget, UI (stretch) | at least 0.3 | 0.664 | 0.653 | 0.671 | model |
| margin at 1e-12 at the trained instants, nearer side, UI (printed) | | 0.338 | 0.319 | 0.312 | model |
| PRBS7 bit errors at 14 Gb/s, trained codes (bits compared) (stretch) | 0 at tt_25c | 0 (128) | | | lane14 (make lane14), schematic |
| spacing error after the duty trim, nominal, with the transmitter's strobe, ps (own) | at most 3 | 0.20 | 0.14 | 0.38 | model, from schematic blocks |
| duty trim headroom at the trained code, ps (own) | at least 10 | 14.8 | 10.6 | 12.2 | model, from schematic blocks |
| spacing error after trim, worst of 20 seeds, ps (own) | at most 3 | 1.27 | 1.58 | 0.77 | duty, schematic |
| spacing error at the slicer pins, lane seed 1, ps (own) | at most 3 | 2.06 | 2.94 | 1.21 | lane, schematic |
| spacing change over the delay codes, ps (own) | at most 1 | **1.62** | **1.29** | **1.46** | delay, schematic, not met, out of reach after four attempts |
| kept codes that lose the 1e-12 eye after a wake at the supply farthest from training (0.665, 0.735, 0.665 V); margin, ps (own) | 0 | 0; 19.0 | 0; 5.9 | 0; 15.5 | drift, model from schematic blocks |
| path latency d, word cycles (own) | 1.15 to 2.0 | 1.837 | 1.826 | 1.783 | model |
| slowest clock edge at the slicer pins, ps (own) | at most 30 at ss_125c | 7.7 | 9.8 | 6.4 | lane, schematic |
| training failure bits, lane seed 1 (own) | 0 | 0 | 0 | 0 | lane (petrel_rx in Icarus on the model) |
| calibration failures, 240 seeds (own) | 0 | 0 | 0 | 0 | slicer, schematic |
| transmitter: wrong bits of 288 / hand-off setup, hold, ps (own) | 0 / at least 30, 30 | 0 / 88.0, 67.5 | 0 / 55.1, 95.7 | 0 / 108.8, 49.1 | tx, schematic |
| driver current under reset, nine drivers, uA (own) | at most 200 | 7.09 | 68.78 | 0.69 | tx, schematic |
| rx_div4 illegal states not recovered (own) | 0 | 0 of 8 | 0 of 8 | 0 of 8 | divider, schematic |

Every figure of the table but the channel's and the lane's at 14 Gb/s comes from the sign-off run of `.ci/run` on a clean clone of fc9ab65 (2026-12-22), and the channel figures from the channel bench of the same run. The logic's figures are those of the flow bench in that run, from the routed layout of both blocks with the flow's extracted parasitics. The lane at 14 Gb/s comes from `make lane14` of 5942fed (2026-12-22, tt_25c only), whose record is doc/lane14.md. Each lane corner compared 128 bits of PRBS7 (16 words) after training, on the codes that petrel_rx found in Icarus on the model of that corner with the lane's mismatch seed 1 on both slicers, strobe_rx and the duty detector, with nine serialisers on tx_div and eight lanes on the strobe path. The lane bench starts a burst as petrel_tx does: the strobe starts with petrel_tx's first strobe word two bits ahead of a lead of two 16-bit words, the tail of the fill frame, with the data wire low, and the 128 data bits follow. It compares only the data bits, which are the bits that the retimer writes, and fails if any compared bit was sampled before the later of the two slicers' first decisions or if the first compared bit follows that decision by less than one 16-bit word. An earlier version of the bench compared from the first captured word, whose places no strobe edge samples at slip 2, and got one bit wrong at ss_125c (design failure note: a stale slicer decision in the first word after the strobe starts). The model reads each slicer in the 1e-12 eye of the bits it samples (even or odd), and the slicer bench judges 240 mismatch seeds at a per-fin threshold sigma of 22.7 mV. The logic bench now holds idle requests of 1 to 20 word cycles at every position of the frame plan, at skews of -2 and +2 word cycles and d of 1.15 and 2.0, and runs every latency case at least 80 word cycles past its wake. The datasheets give the rest: Transmitter, Receiver strobe path, Slicer, Demultiplexer, Logic, Lane model, and the design review tables.

Rows that are not met or not built stand in signoff/pending, which CI prints. The design is not released. `signoff run signoff/petrel.toml --release` was tried once, on a clean clone of 4947dac (2026-12-22), and ended `SIGNOFF FAIL`: the spec check could not run, because the out_of_reach entries of spacing_flat and slicer_trim_step were written as sentences where sign-off reads the names of record files, and all four faults then failed with it. The entries now name the records in doc/attempts, and the release run has not been tried again. It cannot pass while the pending list still holds items that are not rows with recorded attempts: the findings at the crossed corners and with doubled wire loads, the CI cost and the design review's open findings, the deskew range and the delay settling at ff_m40c, and the lane at 14 Gb/s, which sign-off prints with no figure. Each design failure has a short note in doc/failures/.

![eye at tt_25c](doc/eye_typical.png)

## Set-up

The project needs the tools on this machine's PATH (Python 3.11 with its venv module, ngspice 45, xschem, Icarus Verilog, OpenROAD and Yosys with read_slang), the ASAP7 kit under $PDK_ROOT and OpenROAD-flow-scripts with its asap7 platform in $FLOW_HOME. It also needs `signoff`, the sign-off command that judges the benches against the specification's limits. Only a last line of `SIGNOFF PASS` from `signoff run signoff/petrel.toml` is signed off. A run that ends `SIGNOFF OPEN` has every failing item on the pending list.

Two commands do all the set-up and the work on a fresh machine. Each first makes a virtual environment in build/venv and installs requirements.txt into it from the package registry (`make venv`, about 30 s the first time, and nothing after that), and runs every Python step on that environment.

Run the lane at the typical corner (the model, training on the RTL, then the transistor lane) and write its eye plot to doc/eye_typical.png:

    make lane

Run the tests (pytest, the retimer bench):

    make test

`bash .ci/run` does what CI does: it installs the Python packages by the same rule (`make venv`) and puts build/venv first on PATH, rebuilds the netlists and the channel ladder from source, runs the tests beside `signoff run` on the configuration in signoff/, and ends with a table of the CPU and wall seconds of every bench at every corner, the faults' benches among them, and the total CPU and wall time of the whole script. Every bench prints its own cpu_seconds and wall_seconds, and the lane bench also the CPU seconds and time points of its transient alone (lane_cpu_seconds, lane_time_points). The benches of one corner share identical simulations (the strobe path's code sweeps, above all) through a store inside that sign-off run's folder, keyed by each deck's full text and the files it includes, so a sign-off run simulates each such deck once. `.ci/run` sets PETREL_SIM_CACHE to build/petrel_shared_runs, emptied at its start, so that the faults' sign-off runs share the store too and simulate again only the decks that reach a cell their patch changes. Because the sign-off starts every bench at every corner at once, the runs that the lane transient does not wait for (the duty bench's 20 seeds, the drift bench's wakes, the transmitter bench's own decks and the divider bench) run niced.

`.ci/run` on a clean clone of fc9ab65 (2026-12-22, 8 cores, empty HOME, alone on the machine) ended its spec check `OPEN`, 43 of 45 items passed, with spacing_flat and slicer_trim_step failing as recorded out of reach; its faults, tests and cost table had not ended when this paragraph was written.

The run of 5d799be, the commit before, ended `SIGNOFF OPEN` with every figure above, 4 of 4 faults caught and 1060 tests passed, in 2301 s and 16,890 CPU seconds, but `.ci/run` failed, because the flow bench printed no CPU time for the cost table; fc9ab65 adds it. The flow bench took 584 s of wall time and about 1140 CPU seconds in a run by hand, with both blocks side by side on two cores each.

`.ci/run` on a clean clone of d016ff0 (2026-12-22, 8 cores, empty HOME, alone on a machine started minutes before) passed, with a last line of `SIGNOFF OPEN` (spec 38 of 43, every failing row on the pending list), 1021 tests passed (817 pytest with one listed expected failure, 204 retimer cases) and 3 of 3 faults caught, in 2398 s of wall time and 17,480 CPU seconds, of which the benches of the sign-off run took 16,441 and the three faults' reruns 813. The largest benches were the lane (1444, 1954 and 2859 CPU seconds at tt_25c, ss_125c and ff_m40c with their children, of which the lane transients took 616, 500 and 709), the slicer (1106 to 1208 a corner, 30 minutes of wall time each, niced), the delay bench (820 to 1026) and the model bench at tt_25c (1103). Because of the shared store described above, a deck's cost falls on whichever bench of its corner reaches it first, so the model benches at ss_125c and ff_m40c took 7 CPU seconds each. An earlier clean-clone run of the same commit on the same day, also alone on 8 cores, printed the same figures in 1929 s and 14,163 CPU seconds, with the lane benches at 1051, 1456 and 2409 CPU seconds and the slicer at about 950 a corner; the cause of the difference was not traced. The clean clones of 6b63aa0 and 98e00f6 (2026-12-21) took 3701 s and 26,843 CPU seconds and 3551 s and 25,798; no change since then was aimed at cost, and that difference was not traced either. Every one of these runs misses the bounds of 30 minutes and 3 CPU hours; the run of d016ff0 above misses them by 598 s of wall time and 6680 CPU seconds. Earlier, `.ci/run` on a clean clone of 0069733 (2026-12-21) passed, with a last line of `SIGNOFF OPEN`, 783 tests passed and 3 of 3 faults caught, in 3609 s of wall time and 19,974 CPU seconds. That run shared the machine with the layout study at ss_125c and the settled-start runs, about 20 more simulations at once for most of its length, so both figures are longer than the run alone would give. The lane benches took 3041 to 4331 CPU seconds with their children, of which the lane transients themselves took 830, 739 and 899 at tt_25c, ss_125c and ff_m40c (lane_cpu_seconds), against 970, 786 and 1091 in the clean clone of 5be29ee, which ran alone in 3241 s and 19,918 CPU seconds. Both runs miss the bounds of 30 minutes and 3 CPU hours, so CI cannot yet finish on a machine with two cores inside the two hours that a landing may take. Before that, the clean clone of 7762243 had taken 4741 s and 22,440 CPU seconds. In the run of 5be29ee the benches of the sign-off run took 18,767 CPU seconds and the three faults' reruns 948 (faults in 303 s of wall time, against 1287 before). What was done: the drift bench keeps one wake a corner in CI and its grid became `make drift-grid`; fault_circuit_delay is caught by a walk of nine codes (row delay_carry_monotonic) rather than three whole delay sweeps; the duty sweep runs in four parts and the detector decisions in two, side by side, from a wire that starts at its mean current; the duty seeds share one deck and the comparator offsets take a coarse and a fine staircase; the delay sweep runs in two replayed parts; the lane deck sets no source breakpoints, uses KLU and saves only the vectors it reads; the transmitter, slicer and divider benches simulate less; the tests run beside the sign-off. What remains: the strobe path's decks under the eight-lane load cost about 3000 CPU seconds at tt_25c in runs by hand (two delay sweep parts of about 450 and 525, four duty parts of about 280, two detector transients of about 200, the seed deck 270 and the comparator decks 180), mostly device evaluation at a 2 ps step, and a 3 ps step moved the delay figures by 0.75 ps. The lane transients took 786 to 1091 CPU seconds in the sign-off run, near their aim of 900, but the chain before them (the second delay part and the detector decisions) only ended 26 to 30 minutes into the sign-off, because about 20 strobe path runs share the 8 cores at its start. A simulation also costs more processor time under that load: the lane transient at tt_25c took 970 CPU seconds in CI against 844 in a run by hand under a lighter load. The item stands in signoff/pending as ci_cost.

`make flow` takes petrel_tx and petrel_rx through the asap7 flow into build/flow, as the flow bench does in CI, and redraws the routed pictures doc/flow_petrel_tx.png and doc/flow_petrel_rx.png.

Four longer jobs are make targets whose results are committed rather than run in CI. `make wire2x` runs the whole sign-off with every estimated wire load doubled (`-D wire_scale=2`) beside the run at the estimate that `signoff run signoff/petrel.toml` leaves in build/signoff/petrel, and writes doc/wire2x.md. `make drift-grid` runs the drift bench's whole grid of wakes (`-D drift_form=grid`), of which CI keeps one wake a corner, and writes doc/drift_grid.md (`DRIFT_CORNERS=tt_25c` for one corner). `make deck BENCH=lane CORNER=ss_125c` writes a bench's deck with its include files to build/decks, where `ngspice -b NAME.cir` runs it by hand. `make lane14` runs the lane bench at 14 Gb/s at tt_25c for the stretch row prbs_14g, with the model's block runs and the training at that rate, and writes doc/lane14.md, a failed run too. Every bench takes its bit rate from PETREL_RATE_GBPS (12 when unset), and the target sets it to 14. The lane at 14 Gb/s has no [[bench]] entry, because `signoff run` starts every [[bench]] at every corner, a bench that only a stretch row reads among them, and CI is already over its time bound (ci_cost), so sign-off prints row prbs_14g with no figure.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | xschem leaf cells, and the project's ASAP7 device symbols in cells/sym |
| netlist/ | SPICE netlists written from the cells by tools/netlist.py (generated) |
| spice/ | hand-written SPICE levels (ser8, tx_lane, rx_strobe, rx_lane, duty_det) and the generated channel ladder |
| petrel/ | Python: simulation runner, channel model, mismatch seeds, measurement code and the training entry point |
| model/ | the lane's model: pulse responses, front end, training emulation, statistical eye, latency, retimer and drift after training |
| benches/ | the benches run by signoff (channel, delay, duty, tx, divider, slicer, drift, lane) and the unit benches of the blocks; the circuits of the channel, delay sweep, transmitter, divider, slicer and lane benches are plain ngspice decks (*.cir) beside the Python that writes their include files and reads their results, while the duty bench and the model's block runs still build their decks in Python |
| tools/ | the netlister and the generator of the wire-load table |
| rtl/, tb/ | petrel_tx, petrel_rx and their modules in SystemVerilog; the logic bench, the reset test and the retimer bench |
| flow/ | the flow script, configuration and constraints of both logic blocks for the asap7 platform of OpenROAD-flow-scripts, and the reader of their timing |
| doc/ | block datasheets, the design review tables, plots and notes on design failures |
| tests/ | pytest tests, test inputs (tests/cases) and deliberate test bugs (tests/faults) |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
