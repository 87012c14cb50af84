# Divider bench gave no operating point with its initial states

The first divider bench held the eight illegal states with .ic and asked for an operating point of nine dividers. After five minutes of stepping it failed with "timestep too small". The bench now starts with uic from the .ic values, and it also sets the clock pins of each divider at zero and clkb at the supply, so no transmission gate opens before the clocks settle. It checks the state before the first edge and counts a divider that does not start in its illegal state as a failure.
