# Demux helper tests with wrong expectations

Three first expectations in the demux helper tests were wrong, not the helpers. The stand-in delay test started its window after the first change of slicer a, so the mean took 17 changes of a and 18 of b and came out 0.09 ps off. The sampling margin test forgot that a phase samples its slicer one half period after the change it follows. The energy integral test compared joules in femtojoules with a value a thousand times too small. Each expectation was worked out again by hand, and the stand-in delay test now also checks the 17 to 18 weighting on purpose.
