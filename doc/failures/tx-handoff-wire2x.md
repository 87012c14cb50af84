# Serialiser hand-off fails with doubled wire loads

With every estimated wire load doubled, the transmitter bench at ss_125c got 75 of 288 bits wrong (transmitter bench alone, `signoff sim signoff/petrel.toml tx -D wire_scale=2`, 2026-12-21). The hand-off from m5 and m6 to m7 kept 2.3 ps of setup and 6.2 ps of hold, against 55.1 and 95.7 ps at the estimated loads, and the slowest spine edge grew from 40.4 to 54.6 ps. The hand-off samples on the rising l6 edge after the one that moved its inputs, so its setup is a 6 GHz period less the lag through c3 and m5, m6, and its hold is that lag. Both figures near zero show a lag of nearly a whole period on some words, which puts the inputs' change on the sampling edge. tt_25c and ff_m40c kept over 56 ps of each.

Attempt 1 (not in the design): every spine driver of tx_div and its predrivers doubled (c6, c3 and c15 drivers of 80, 96 and 96 fins). The spine edges at ss_125c with doubled loads came back to 26.8, 41.5 and 42.7 ps, and the m5, m6 to m7 hand-off to 27.5 ps of setup and 103.7 ps of hold, but 84 of 288 bits were wrong, and the serialisers' latencies spread over 1500 ps, so some serialisers took their words a whole word late or early. The larger c3 and c15 predrivers load the divider's own latches, which was not looked at further. The run is that of a copy of the tree with only netlist/tx_div.spice changed, `SIGNOFF_CORNER=ss_125c PETREL_WIRE_SCALE=2 python3 benches/tx.py`.
