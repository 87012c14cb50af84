# Divide-by-four locked in illegal states

rx_div4 was a plain twisted ring. Started in one of its eight illegal states, for example 1010, it cycled through illegal states for as long as the strobe ran, and every word was wrong until the next idle cleared it. The inverter that feeds the first stage is now an AOI21, so the first stage takes not(q3 or (not q0 and q2)) instead of not(q3). The two agree on every legal state, so the count and the phases are unchanged, and every illegal state reaches the legal sequence within five strobe edges. The term uses not(q0) from the inverter that starts the clk_1g5 buffer, which keeps the extra load off the ring's multiplexer nodes.
