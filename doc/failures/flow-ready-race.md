# ready and rdata of petrel_tx raced word_clk

word_clk leaves petrel_tx from the register that divides clk by two, so it reaches the system later than clk reaches the registers of petrel_tx. ready and rdata changed on the word edge itself, about 160 ps after the edge at the slow corner, while the system's word_clk edge came 258 ps after it. Timed against the generated word_clk on its output port, the routed transmitter had a hold slack of -128 ps at WC and -67 ps at BC on ready, and a system on word_clk would have caught the new value of ready in place of the old one.

ready and rdata are now registers that change on the clk edges between words, and the system reads them at the next rising edge of word_clk, half a word cycle later. Their values at that edge are those that the combinational outputs had, because nothing they depend on changes between a word edge and the next word edge. The logic bench reads ready where the system does, at the edge between words, for the word presented half a word cycle earlier, and passes with no failure.
