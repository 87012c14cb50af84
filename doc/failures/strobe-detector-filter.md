# Duty detector filter that settled too slowly

The first filter of the duty detector had two 20 kohm and 15 fF sections followed by 6 kohm and 50 fF at the comparator input, chosen to absorb the comparator's kickback. The large last capacitor charges through all three resistors, so the filter's difference still moved by 9 mV (about 1 ps of spacing) 5 ns after the start at tt_25c. The sections now rise in impedance towards the comparator (5 kohm and 40 fF, 15 kohm and 13 fF, 45 kohm and 4.5 fF), which settles to within 2 mV in about 3 ns from the start and leaves a ripple of 3.1 mV peak to peak at 6 GHz (about 0.2 ps of spacing).
