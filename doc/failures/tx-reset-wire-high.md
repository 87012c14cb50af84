# Wires driven high under reset

The serialiser's latches held whatever state they powered up in, and under reset the last multiplexer kept showing it at 6 GHz, so the data and strobe wires were driven high at about 5 mA each. Every latch of ser_mux2 now has a NOR in its loop that clears it while rst is high, and each serialiser takes rst through its phase buffer. The wire stays low under reset whether the clock runs or not, and after reset the cleared tree sends zeros until the first word from the logic arrives, so no stray strobe edges reach the receiver. ser_retime needs no reset, because its first capture after reset comes before the first stage samples it.
