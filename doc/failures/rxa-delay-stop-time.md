# Delay bench stopped before the last falling edge

The first full sweep at ss_125c failed at code 62 because the transient ended before the fourth falling edge of clk (delay about 477 ps). The stop time allowed for the rising edge only. The stop time now adds a whole period after the fourth input edge, and the check that the run reached its end measures 1 ps before the stop time. Codes 62 and 63 were rerun with the corrected bench, and codes 0 to 61 were kept from the first sweep.
