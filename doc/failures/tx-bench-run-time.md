# Transmitter bench run time and step

The first run of the transmitter bench with nine serialisers (about 4500 devices) took 12 CPU minutes at tt_25c for four words at a maximum step of 2 ps, because each Newton iteration costs about 60 ms and the step was held by its maximum. A maximum step of 5 ps brought tt_25c to 7.5 minutes with the hand-off and latency figures within 2 ps of the 2 ps run, but at ff_m40c the transient then stopped at 0.81 ns with "timestep too small" at the clock input, with gear or trapezoidal integration, a larger iteration limit, shunt resistors or an added wire capacitance alike. With a maximum step of 3 ps it ran on. The bench now uses 3 ps, holds reset for three clock cycles instead of four, and stops 100 ps after the last bit. The 10-90% edges, which came out up to 3 ps long in the 5 ps run, are measured in a short run of the divider with its nine phase buffers at a 0.5 ps maximum step.
