# petrel-link

petrel-link is a source-synchronous global-bus PHY for a large accelerator die, designed pre-layout on the ASAP7 0.7 V FinFET predictive models. Eight repeaterless 4 mm data wires run at 12 Gb/s each beside a forwarded 6 GHz strobe. The transmitter serialises with a tree of latched 2:1 muxes and drives each wire with an NMOS-over-NMOS low-swing driver into a ground termination. The receiver samples each wire with two PMOS-input StrongARM slicers on opposite edges of the delayed strobe, demultiplexes on clocks divided from that strobe, and hands the words to a skew-insensitive FIFO retimer, so every word arrives exactly n word cycles after launch for any clock phase within two word cycles either way.

```
  transmitter (tx_lane)                      4 mm wires          receiver

  d[7:0] --> ser8 --> predriver --> driver ==== data ====> rx_lane: rx_term, slicer a, slicer b
                                             aggressor x 2            |          |
  6 GHz  --> tx_div (6, 3, 1.5 GHz)                                   v          v
                                                               demux4 (a)   demux4 (b) --> q[7:0]
  s[7:0] --> ser8 --> predriver --> driver === strobe ===> rx_strobe: rx_term, strobe_rx,
  (10101010)                                                   strobe_dly --> clk, clkb --> rx_div4
                                                               (shared by the eight lanes)   |
                                                                                         clk_1g5
  q[7:0] on clk_1g5 --> 8:16 deserialiser --> petrel_retimer (8 words) --> local word clock
```

## Results

All figures come from simulation of the schematic netlists (pre-layout), with the estimated wire load of 0.15 fF on every local net. A short transient run proves no low error rate: the bit counts below are the bits simulated, and ngspice's devices are silent in transient.

| figure | limit | tt_25c | ss_125c | ff_m40c | run |
|---|---|---|---|---|---|
| PRBS7 bit errors at 12 Gb/s (bits compared) | 0, at least 127 bits | 0 (128) | 0 (128) | 0 (128) | lane bench |
| eye height at the slicer input, mV | at least 100 at ss_125c | 229.8 | 228.2 | 223.2 | lane bench |
| eye width at the slicer input, UI | at least 0.55 at ss_125c | 0.927 | 0.884 | 0.936 | lane bench |
| energy per data wire with an eighth of the strobe path, pJ/bit | at most 1.2 at tt_25c | 0.208 | 0.169 | 0.260 | lane bench |
| strobe delay range, ps | at least 90 at ss_125c, 142 at ff_m40c | 186.9 | 228.5 | 157.0 | delay bench |
| largest strobe delay step, ps | at most 5 at ss_125c | 3.47 | 4.69 | 2.83 | delay bench |
| strobe duty-cycle error, ps | at most 3 | 3.04 (not met) | 2.22 | 2.99 | delay bench |
| victim insertion loss at 6 GHz, dB | 2.9 to 3.1 | 2.991 | | | channel bench (ladder .ac) |
| coupling to each neighbour, share of the victim's capacitance | at least 0.15 | 0.150 | | | channel bench |
| retimer latency cases (n 5 to 7, 33 skews) that are not exactly n | 0 | 0 of 99 | | | retimer bench (Icarus, RTL) |

The lane and delay figures come from one `signoff run signoff/petrel.toml` in `.ci/run` on a clean clone. The whole CI run took 1717 s of wall time on 8 cores. Each lane corner simulated 128 compared bits in 22 words (about 16 ns), and the tt_25c lane took 1315 CPU seconds including its delay sweep. The delay bench covers all 64 codes at each corner. The slicer, model and logic rows of the specification are not built yet.

![eye at tt_25c](doc/eye_typical.png)

Rows of the specification that are not met or not built yet are listed in signoff/pending, which CI prints.

## Set-up

The project needs the tools on this machine's PATH (ngspice 45, xschem, Icarus Verilog, Python 3 with the packages in requirements.txt) and the ASAP7 kit under $PDK_ROOT. It also needs `signoff`, the sign-off command that judges the benches against the specification's limits. Only a last line of `SIGNOFF PASS` from `signoff run signoff/petrel.toml` is signed off. A run that ends `SIGNOFF OPEN` has every failing item on the pending list.

Run the lane at the typical corner and write its eye plot to doc/eye_typical.png:

    make lane

Run the tests (pytest and the retimer bench):

    make test

`bash .ci/run` does what CI does: it installs the Python packages, rebuilds the netlists and the channel ladder from source, runs the tests, and runs `signoff run` on the configuration in signoff/.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | xschem leaf cells, and the project's ASAP7 device symbols in cells/sym |
| netlist/ | SPICE netlists written from the cells by tools/netlist.py (generated) |
| spice/ | hand-written SPICE levels (ser8, tx_lane, rx_strobe, rx_lane) and the generated channel ladder |
| petrel/ | Python: simulation runner, channel model and measurement code |
| benches/ | the channel, delay and lane benches run by signoff, and the unit benches of the blocks |
| rtl/, tb/ | the FIFO retimer in SystemVerilog and its Icarus bench |
| doc/ | block datasheets, the design review table and notes on design failures |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
