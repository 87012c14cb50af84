# Transmitter deck without the serialisers' pin charges

The model's transmitter run stopped with "Cannot compute substitute" after tx_lane gained stand-in loads for the seven serialisers it does not simulate, because those loads take their capacitance from ser_pin_* parameters that a deck must set. The model bench now takes them from the transmitter bench's clock_pin_params at the same corner whenever the levels use them. At ff_m40c that pin run did not converge in the working tree of the time (timestep too small at 0.98 ns), so the design-time ff_m40c set below used the pin charges measured at tt_25c, and says so.
