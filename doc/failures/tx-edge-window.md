# Transmitter clock edges missed with doubled wire loads

With every estimated wire load doubled, the transmitter bench stopped at ss_125c with "no full falling edge" on a clk_1g5 spine phase. The clock edge deck looked at four 6 GHz periods after the divider settled, which hold exactly one cycle of c15. The heavier spine moved the c15 fall across the start of that window, so no whole falling edge was left inside it, although the phase swung rail to rail. The window is now eight periods, two cycles of c15. At the estimated loads the slowest spine edge at ss_125c stayed 40.4 ps, and the c3 edge moved from 38.90 to 39.04 ps over the longer window. With doubled loads the spine edges are 54.6 ps and the edges at the serialisers' pins 22.3 ps.
