# Lost clkb pulses at a delay code change with doubled wire loads

With every estimated wire load doubled, the delay sweep at ss_125c stopped with "sclkb edge 0 lies -31.3 ps after its strobe edge; an edge was lost or added", and so did the duty, model and lane benches, which take the strobe path's curves from the same sweep. In the sweep's waveforms the code change from 55 to 56 (a carry through bits 0 to 3, at 55.98 ns) left clkb on the spine with two pulses that peaked at 0.596 V against a 0.665 V supply, and lane 0's clock buffer passed neither of them, so sclkb0 missed two rising edges while clk, sclk0, line and lineb kept every edge. At the estimated loads the same change loses no edge at any corner, and with doubled loads tt_25c and ff_m40c lose none.

The change of the line's delay while a strobe pulse is inside it shortens that pulse for one or two periods, and the duty trim's clkb branch, slower than the clk branch with the doubled spine at the slow corner, reduces the short pulses to runts. The trainer steps the delay code while the strobe runs, so the same runts reach the slicers and rx_div4 during deskew. The errors that follow a change fall inside the 12 word cycles that the trainer lets pass before it counts, and rx_div4 returns to its count within one cycle of four, but clk and clkb no longer carry the same count of edges for that time. The benches fail on it, as they must.

No attempt at a fix has been made yet. Candidates are a stronger trim output stage on the clkb branch, so that a short pulse keeps its full swing on the doubled spine, or a code that takes effect only while the line is low.
