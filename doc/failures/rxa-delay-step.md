# Delay line step at the most significant bit

The first delay line had one gate load and one switch per bit on every stage, sized 1, 2, 4 up to 32 fins. At tt_25c the step from code 31 to 32 was 10.9 ps against an average of 1.4 ps. When a switch is off its load sits behind a floating node, and the fixed 0.15 fF wire load on that node takes a larger share of the small bits than of the large ones, so the bits were not binary.

Every bit is now built from identical unit cells (one gate load and one switch, each with its own node), 2 to the power k units for bit k, spread over the sixteen stages. The wire load then scales with the weight.
