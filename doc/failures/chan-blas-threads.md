# Channel reference slowed by BLAS threads

The inverse FFT reference solves the telegrapher system at 8001 frequencies. It first did so with one scipy matrix exponential of a 6 by 6 matrix per frequency, and on a loaded machine that step took 107 s instead of about 3 s, because each small exponential started OpenBLAS threads that competed with the other simulations for the shared cores. The admittance matrix now comes from the line's modes, with one batched eigenvalue solve over all frequencies. It agrees with the matrix exponential within 1e-14 from DC to 1 THz and takes 0.5 s for 8001 frequencies.
