# Slicer input capacitance measured unpowered

The first capacitance run reported 0.037 fF on `in` in both clock states, less than the input switch's drain junction alone. The AC runs shared the transient deck's supply, which ramps from 0 V, and an AC analysis takes its operating point at time zero, so the whole slicer was measured with no supply and the input switch open. The AC runs now use a constant supply.
