# Unit bench of the demux without an operating point

The first run of the demux unit bench stopped before the transient, because ngspice found no operating point for the deck (gmin and source stepping both failed, with NaN on the clock nodes). The divider ring and the sixteen flip-flops are bistable, and the solver had no way to choose a state. The bench now starts the transient with `uic` and ramps the three supplies from zero over 50 ps while reset is asserted, so every latch is driven into its cleared state before reset is released at 200 ps.

The pin-charge deck then failed the same way at ff_m40c, with trouble at the driven clock pin. It now uses the same supply ramp with `uic`, and holds rst high so that the flip-flops start cleared, and the clock ramps start after the supply has settled.
