# Strobe receiver without gain

The first strobe receiver was a five-transistor amplifier (PMOS pair, NMOS mirror) followed by two inverters. A DC sweep at tt_25c moved its output only from 0.35 V to 0.61 V for an input from 0 to 0.26 V, because the tail and load devices of this kit have little output resistance. The first inverter never switched and the delay line output stopped after one edge.

The amplifier now uses diode loads with a smaller cross-coupled pair across them and a push-pull mirror output. The same sweep swings the output from 0.05 V to 0.70 V, with the trip point within 5 mV of the reference.
