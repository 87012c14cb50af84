# Delay limit test lost to rounding

The test that a code whose delay equals MAX_DELAY fails did not raise. Its edge times of 1000 ps and 1520 ps differ by slightly less than 520 ps in binary floating point, so the strict comparison in `code_row` let the row through. The limit itself is right, and a delay that lands on it exactly cannot be told apart from one a rounding step below it. The test now places the clock edge 0.5 ps and 30 ps beyond the limit.
