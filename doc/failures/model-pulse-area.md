# Model pulse area short of the static high level

The first pulse responses at tt_25c summed to 249.6 mV while the operating point gave a static high level of 261.4 mV, so a long run of ones would sit 12 mV low in the model. A 4 ns step on the same deck reached 255.2 mV 700 ps after launch and 259.9 mV after 4 ns, so about 5 mV is the wire's slow approach to its DC level, which carries on past any window the CPU budget allows, and the rest is the driver's pulse coming out narrower than a UI. The window stays at 1.2 ns, and the bench prints the pulse area beside the static high level so that the gap is visible at every corner. It moves both symbol levels alike and leaves the eye height within a millivolt or two.
