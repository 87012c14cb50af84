# Transmitter bench ran each transient twice

The first lane and divider decks held both a `.tran` line and a `run` command in their control block. In batch mode ngspice ran the transient for the control block and then again for the deck, so the first lane run at tt_25c took twice its CPU time and the first divider run at ss_125c was stopped before it wrote any results. The control block now ends with `quit`, so each deck runs its transient once. The tt_25c lane figures come from the waveforms of the first transient, which had already been written, and the bench's `--reuse` option analyses them again without a new simulation.
