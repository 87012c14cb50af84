# Start-up edge in the drift bench's path run

With the delay line of transmission-gated unit loads, the drift bench at tt_25c stopped in the clean-clone CI run of 2026-12-21 with "the delay jumps by 286.4 ps after sclk edge 0; an edge was lost or added", in the run of the strobe path at the kept codes. That run holds the codes from the start and paired its edges from the first received strobe edge. In its waves sclk0 rose at 166 ps, 2 ps after the first strobe crossing, which no strobe edge can reach through a path of about 280 ps: the path's nodes settling from the simulator's initial state gave one extra edge. Every later edge paired at 278.7 ps.

The path run now pairs its edges from one period and the longest delay before the measured pairs, as the delay sweep pairs from before its first window, and still fails on a lost or added edge from there on. The measured pairs come after the 40-period warm-up, as before.
