# DELAY write jumped the strobe delay code

A write to the DELAY register loaded dly and duty at once, while the trainer walks its codes one step a word cycle. A jump of many codes downward drops one or two edges of clk, clkb and every lane clock (design review, F7), and each lost pulse moves rx_div4's phase by two bits until the next wake, so an override while data flows misframes every later word.

A DELAY write now sets the targets of the trainer's walk only, and dly and duty reach their values one code a word cycle. The logic bench writes DELAY during data (dly 29 to 20 and duty 32 to 30 at tt_25c, then back), checks every word after it, and counts over every run the word cycles in which either code moved by more than one. The override case alone, run against the earlier trainer, counted 3 such cycles (the overrides of 32 to 29 at its start, 29 to 20 and 20 to 29) and delivered every word, because the link model does not drop the pulses of a jump. The count is therefore the check that holds the walk.
