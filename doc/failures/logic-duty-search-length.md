# Logic bench cases broken by a shorter duty search

When the model took the transmitter's strobe duty error in, the trained duty codes moved, and two checks of the logic bench failed. The per-corner check compared each corner's duty code with the sign change at the final delay code, although the duty step runs at the first pass's delay code, where the sign change can sit one code away. The lost-pulse case dropped its three strobe pulses at fixed word cycles, and the last of them now fell after the duty search had ended, so the case tested nothing. Every corner's duty code is now checked at the delay code of its duty step, and the lost-pulse case drops its pulses 20 word cycles apart, inside the search.
