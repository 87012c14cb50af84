# Operating point of the strobe path

The operating point of the strobe path failed for some delay codes (singular matrix on the internal drain and source nodes of the gate-load devices, then NaN on every node). KLU, shunt resistors and larger gmin each rescued some codes and lost others, and with the real slicers as load no setting converged at ff_m40c code 0.

The delay bench now starts the transient from rest (uic) and sets the reference and supply nodes from a separate operating point of the reference divider alone. Edges are counted from 300 ps, after the chain has settled. A first try set only the reference, which left the decoupling capacitor to the supply uncharged; it kicked the reference at the start and showed 8.3 mV of reference ripple in the measured cycles. The supply is now set as well, and the ripple is below 0.1 mV.
