# Transmitter decks without an operating point at ff_m40c

The first run that measures a serialiser's clock pin charge asked ngspice for an operating point with the supplies at zero and rst at the supply level. At ff_m40c gmin and source stepping both failed, and the run stopped at the start. Every transmitter deck now starts with uic, since the supplies ramp from zero and all nodes start consistent at zero.
