# Lost clkb pulses at a delay code change with doubled wire loads

With every estimated wire load doubled, the delay sweep at ss_125c stopped with "sclkb edge 0 lies -31.3 ps after its strobe edge; an edge was lost or added", and so did the duty, model and lane benches, which take the strobe path's curves from the same sweep. In the sweep's waveforms the code change from 55 to 56 (a carry through bits 0 to 3, at 55.98 ns) left clkb on the spine with two pulses that peaked at 0.596 V against a 0.665 V supply, and lane 0's clock buffer passed neither of them, so sclkb0 missed two rising edges while clk, sclk0, line and lineb kept every edge. At the estimated loads the same change loses no edge at any corner, and with doubled loads tt_25c and ff_m40c lose none.

The change of the line's delay while a strobe pulse is inside it shortens that pulse for one or two periods, and the duty trim's clkb branch, slower than the clk branch with the doubled spine at the slow corner, reduces the short pulses to runts. The trainer steps the delay code while the strobe runs, so the same runts reach the slicers and rx_div4 during deskew. The errors that follow a change fall inside the 12 word cycles that the trainer lets pass before it counts, and rx_div4 returns to its count within one cycle of four, but clk and clkb no longer carry the same count of edges for that time. The benches fail on it, as they must.

The pulse that reaches the trim is already short. In the sweep at ss_125c with doubled loads, lineb's narrowest high pulse is 65 ps wide, after the change to code 60. In the short run below, the loaded trim stages shortened a 66 ps lineb pulse to 52 ps at the last trim node b4, which peaked at only 570 to 581 mV. The 28 by 22 fin driver, with 38 ps edges at the estimated loads, did not bring the doubled spine to 90% of the supply even on whole pulses, and reduced the short one to a runt. The fix is a stronger driver in both branches: a 70 by 56 fin driver behind a 24 by 20 fin predriver. The predriver is kept at about a third of the driver because it is the load of the last trim node, and a larger one (28 by 22 fins) lowered that node's peak on the short pulse by another 11 mV.

The attempts were first compared on a short run of the delay sweep deck at ss_125c, run by hand on 2026-12-21. It replays the sweep's schedule from code 48, 31 periods before the change from 55 to 56, to the end of code 57 (8.7 ns), and the figures are taken from 3 ns on. It reproduces the runt, more deeply than the whole sweep, because its line starts with bit 5's units in another state. The code 0 delay comes from the full delay bench. The narrowest pulse is the shortest high or low time at half supply of clk or clkb on the spine, with its peak or trough.

| attempt | predriver, driver (P by N fins) | run | slowest spine edge, ps | narrowest clkb pulse | narrowest clk pulse | code 0 delay, ps |
|---|---|---|---|---|---|---|
| before | 14 by 12, 28 by 22 | short run, 1x | 38.1 | 62.1 ps, 653 mV | 73.5 ps low, -3 mV | |
| before | 14 by 12, 28 by 22 | short run, 2x | no full swing | 35.9 ps, 460 mV (29 ps and 613 mV at sclkb0) | 56.0 ps low, 106 mV | |
| before | 14 by 12, 28 by 22 | delay bench, ss_125c, 1x | 38.1 | 58.4 ps, 643 mV (codes 32 to 63) | 69.8 ps low, -2 mV (codes 32 to 63) | 381.40 |
| before | 14 by 12, 28 by 22 | delay bench, ss_125c, 2x | | two pulses lost at sclkb0 | | bench stopped |
| 1 | 20 by 16, 42 by 34 | short run, 1x | 26.4 | 61.9 ps, 673 mV | 74.3 ps low, -8 mV | |
| 1 | 20 by 16, 42 by 34 | short run, 2x | no full swing | 45.7 ps, 567 mV | 61.8 ps low, 22 mV | |
| 2 | 24 by 20, 56 by 44 | short run, 2x | 35.3 | 50.1 ps, 628 mV | 61.0 ps low, 3 mV | |
| 3 | 28 by 22, 70 by 56 | short run, 2x | 29.0 | 49.8 ps, 651 mV | 61.8 ps low, -5 mV | |
| 4 | 24 by 20, 70 by 56 | short run, 1x | 17.8 | 62.8 ps, 679 mV | 73.0 ps low, -11 mV | |
| 4 | 24 by 20, 70 by 56 | short run, 2x | 29.2 | 51.3 ps, 652 mV | 61.0 ps low, -4 mV | |
| 4 | 24 by 20, 70 by 56 | delay bench, ss_125c, 1x | 17.8 | 59.4 ps, 678 mV | 69.3 ps low, -10 mV | 371.10 |
| 4 | 24 by 20, 70 by 56 | delay bench, ss_125c, 2x | 29.3 | 48.7 ps, 645 mV | 58.6 ps low, -3 mV | bench stopped at code 31 |
| before | 14 by 12, 28 by 22 | delay bench, tt_25c, 1x | 21.7 | 70.8 ps, 712 mV (codes 32 to 63) | 70.0 ps high, 712 mV (codes 32 to 63) | 266.27 |
| 4 | 24 by 20, 70 by 56 | delay bench, tt_25c, 1x | 10.6 | 69.9 ps, 717 mV | 69.7 ps high, 719 mV | 261.09 |
| before | 14 by 12, 28 by 22 | delay bench, ff_m40c, 1x | 13.7 | 73.9 ps, 751 mV | 66.3 ps high, 751 mV | 192.23 |
| 4 | 24 by 20, 70 by 56 | delay bench, ff_m40c, 1x | 7.1 | 73.7 ps, 758 mV | 66.1 ps high, 757 mV | 189.84 |

Attempt 1 met the edge at the estimated loads but left a runt of 567 mV with doubled loads, which lane 0's buffer still passed. Attempt 2 kept every pulse above 90% of the supply, with 35 ps edges with doubled loads. Attempt 3 gained nothing on attempt 4 and lowered b4's peak by 11 mV. Attempt 4 is the cell. In both delay bench runs at ss_125c every strobe edge has its sclk and sclkb edge at every lane, and the narrowest pulse at lane 0's slicer pins is 59.1 ps high at the estimated loads and 47.6 ps with doubled loads, both at full swing, after the change to code 60. In the short run, the whole circuit's mean supply current at ss_125c rose from 3696 to 3745 uA at the estimated loads, 50 uA more for the larger drivers.

With doubled loads the delay bench now gets past the pairing check and stops at the hold of code 31 instead (design failure note: code 31 outlasts its hold with doubled wire loads), so the bench prints no figures there. The duty bench with doubled loads keeps every edge but stops at the hold of its duty codes from 52 on (same note). The model and lane benches were not run with doubled loads.

The bench lumps the spine into one capacitor on each phase. It can show the driver's edge on that lumped load, but not the wire's resistance or the later edge at the far lanes, so it cannot tell a driver at the end of the spine from one at its centre, and the driver stays at the trim.

