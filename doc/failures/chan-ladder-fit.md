# Channel ladder fit too coarse

A leaner ladder with four skin branches from 10 MHz to 100 GHz and two dielectric branches read 3.050 dB at 6 GHz and differed from scikit-rf by 0.186 dB below 24 GHz, close to the 0.2 dB limit. The skin branches were spaced 1.3 decades apart, which left a ripple in the fitted resistance, and two dielectric branches gave only 23% of the wanted dielectric conductance at 6 GHz. Five skin branches from 50 MHz to 100 GHz and three dielectric branches from 0.1 to 100 GHz bring the difference to 0.038 dB with 40 sections.
