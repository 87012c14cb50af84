# Divide-by-four skipped an edge at the slow corner

In the transistor lane at ss_125c, 31 of 128 bits were wrong, each equal to the same slicer's decision from two bits earlier. A rerun of that lane deck with rx_div4's phases and the demux sample clocks traced showed that the ring stayed at 1111 over the fifth strobe edge after rst fell and counted on one edge late from then on. Every sample phase then rose one strobe edge early, 44 to 67 ps after its slicer's clock edge, before the slicer's output had changed (36 to 43 ps after the edge at ss_125c).

The ring's loop from a strobe edge through the multiplexer, stage3_q and the correcting AOI21 into the first stage's latch took about 81 ps, against 77.9 ps between a clkb and the next clk edge on the spine, whose spacing is not trimmed (only the slicer pins are). stage3_qb settled 23.8 ps before the edge, and the latch needs about 25 ps. Both stage nodes carried an 8-fin inverter of the phase output buffers.

Fix: the buffers' first inverters are 4 fins, and the AOI21 is lvt. Driven with the same spine waveforms, stage3_qb now settles at least 39 ps before each edge, and the count has no skip. The phase outputs reach the spine with 10 to 90% edges of 35.1 ps instead of 33.3 ps.

A wiring with every sample phase one strobe edge later was tried first and withdrawn, since it only suits a divider that has skipped an edge.
