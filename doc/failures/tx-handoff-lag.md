# Serialiser 1.5-to-3 GHz hand-off sampled just after its data changed

m5 and m6 sampled on the rising edge of c3b, half a c3 period after the rising edge of c3 that moves c15 and with it m1 to m4. At ss_125c, with tx_div loaded by nine serialisers, c15b followed the rising edge of c3 by 95 ps and m1 to m4 changed only 12 ps before m5 and m6 sampled, so the word 10010110 came out as 11101101. A one-lane bench with two serialisers on the divider passed. m5 and m6 now sample on the rising edge of c3, a whole c3 period after that edge, so the change of m1 to m4 falls inside their window with its own lag as the hold. The wire order is unchanged and the latency grows by one 6 GHz cycle. Each serialiser also takes its phases through its own phase buffer, so the divider drives nine buffer inputs and the spine wire instead of every clock pin.
