# Lane transient too slow

The first whole-lane transient at tt_25c, with a 0.5 ps maximum time step, had simulated 2.9 ns after 8 minutes, which put one corner near an hour. A run of the transmitter alone showed that the device evaluations set the cost, about 40 ms per time point for its thousand transistors, and that the linear solver did not (KLU and the default solver took the same time). The lane now runs with a 2 ps step and a 2.5 ps maximum step, which halved the time points of the transmitter run, and simulates two idle words and four tail words around the 16 data words instead of three and eight. The seven lanes that share the strobe path are represented by the switching charge of their clock pins rather than by seven more receivers, which would have added about 3000 transistors.
