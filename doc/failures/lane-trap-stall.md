# Lane stalls at ff_m40c with trapezoidal steps

The lane deck at ff_m40c stopped at 6.4 ns of its transient with "timestep too small" at a node of the wire ladder, after singular-matrix warnings at a slicer's trim capacitor. The run still wrote its waveforms up to that point, and the bench's end-time check failed it. The cause inside ngspice's step control was not traced further. The lane deck now uses `.option method=gear`, and the same deck then ran through at all three corners.
