# Transmitter lane words launched near the clock edge

The first lane bench placed each word a fixed 200 ps after a rising edge of the bench clock, on the assumption that clk_1g5 follows that edge by less than 200 ps. At ss_125c clk_1g5 follows it by about 220 ps, so the words changed about 20 ps before the rising edge of clk_1g5 that retimes them. The run had no bit errors, but it tested ser_retime at its setup limit instead of in the middle of the capture window, and its latency was referred to the wrong edge. The bench now finds the first rising edge of clk_1g5 after reset in a short run of the divider under the lane's clock load, and launches every word 100 ps after a rising edge of clk_1g5. The ss_125c lane was run again with this bench.
