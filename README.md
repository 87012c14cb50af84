# petrel-link

petrel-link is a source-synchronous global-bus PHY for a large accelerator die, designed pre-layout on the ASAP7 0.7 V FinFET predictive models. Eight repeaterless 4 mm data wires run at 12 Gb/s each beside a forwarded 6 GHz strobe. The transmitter serialises with a tree of latched 2:1 muxes and drives each wire with an NMOS-over-NMOS low-swing driver into a ground termination. The receiver samples each wire with two PMOS-input StrongARM slicers on opposite edges of the delayed strobe, demultiplexes on clocks divided from that strobe, and hands the words to a skew-insensitive FIFO retimer, so every word arrives exactly n word cycles after launch for any clock phase within two word cycles either way.

```
            transmitter (tx_lane)                  4 mm wires               receiver
 d[7:0] --> ser8 (8:1) --> predriver --> driver ===== data  =====+--> rx_term, stub
            8 x ser_retime, 7 x ser_mux2     (NMOS/NMOS)          |    slicer a (clk)  --> demux4 --+
 6 GHz  --> tx_div (6, 3, 1.5 GHz)                                |    slicer b (clkb) --> demux4 --+--> q[7:0]
 s[7:0] --> ser8 (10101010) --> predriver --> driver == strobe ==+--> rx_term, strobe_rx          |
                                                   aggressor  ==|     --> strobe_dly (6-bit) ----+  rx_div4
                                                   aggressor  ==|         clk, clkb to 8 lanes       (clk_1g5)
                                                                                                      |
 word clock domain: petrel_retimer (8 words, write counter 0, read counter -n mod 8) <----------------+
```

## Results

All figures come from simulation of the schematic netlists (pre-layout), with the estimated wire load of 0.15 fF on every local net. A short transient run proves no low error rate: the bit counts below are the bits simulated, and ngspice's devices are silent in transient.

RESULTS_TABLE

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
