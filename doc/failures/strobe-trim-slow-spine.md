# Duty trim too slow for the spine at the slow corner

A two-stage duty trim with 4-fin capacitor units (up to 252 fins on a 6 by 5 fin stage) and a 16 by 12 fin driver gave 36 ps of range at tt_25c, but at ss_125c the spine clocks had 50 ps edges and did not reach 90% of the supply in some cycles. The lane buffers restored 14 ps edges at the slicer pins, yet clk and sclk lost ten pulses over the 47 ns delay sweep, which the bench caught as a jump of one period in the delay. The trim now spreads its capacitors over four stages of 12 by 10 fins, with a 14 by 12 fin predriver and a 28 by 22 fin driver on the spine. They were later raised to a 24 by 20 fin predriver and a 70 by 56 fin driver for the doubled spine (design failure note: lost clkb pulses at a delay code change with doubled wire loads).
