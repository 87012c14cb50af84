# Transmitter lane operating point

The first transient of the whole transmitter lane at tt_25c stopped before time zero, because the operating point did not converge (gmin stepping and source stepping both failed, with the trouble reported on node clk). The divider alone converged. The lane bench now starts the transient with `uic` and ramps vdd and vdds from 0 V over 100 ps. Reset is held until well after the ramp, so the divider starts from its reset state and the serialiser latches are flushed by the first words.
