# Logic bench decided words before their bits were sent

With three strobe pulses dropped during the duty search, the second deskew sweep of the logic bench chose delay code 46 instead of the centre, 36, of the model's window. Every demux word had been decided from a window of bits that reached 12 bits past its last strobe edge, and with the model's path latency of 1.6 word cycles the transmitter had not yet sent the last of those bits. They counted as zeros. The dropped pulses moved the divider by six bits, which left the last 4 to 5 bits that a decision needs unsent at the lowest codes, so those codes failed.

The bench now takes the window from the pulse response's reach at the sampling instants, reads the transmitter's half-word right after the edge that presents it, and decides each demux word just before the clk_1g5 edge that captures it. It counts every word decided with a bit not yet sent as a failed check. The same case then chose code 36.
