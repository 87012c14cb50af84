# Delay line edges too slow at the slow corner

Two intermediate versions of the delay line failed at ss_125c. With 63 fins of NMOS and 63 fins of PMOS gate load on each of twelve stages driven by 3-fin inverters, the edges took about 70 ps and the pulse shrank from stage to stage until the output stopped toggling at code 63. A version with the load channels driven from the code (no floating node) needed so much load for the range that its code 0 delay reached 246 ps at ff_m40c, and it also stopped toggling at ss_125c.

The line now has sixteen stages, and each stage carries only its share of the 63 unit cells (three or four). The off state leaves the load behind a floating node, which gives the larger change of capacitance per fin.
