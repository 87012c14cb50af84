# Trim range short at the slow cold crossing

At x_ss_m40c (slow devices, 0.665 V, -40 C), a crossing of the specification's ranges run once outside sign-off, the trim range was +28.7 and -32.6 mV against 35 mV, while the residual offset after trim was 1.29 mV with no calibration failure (run `sb_x_ss_m40c`, schematic). A capacitive trim shifts the threshold by its capacitance ratio times the input pair's overdrive, and the overdrive is smallest with slow devices at low temperature and low supply. The ratio from ff_m40c, 51.0 mV, to x_ss_m40c is 1.78.

Two changes were simulated at the end codes only. Slvt varactors gave +34.1 and -39.4 mV at x_ss_m40c and +57.6 and -70.8 mV at ff_m40c. Removing the six dummy varactors, which leaves the two nodes one fin apart at code 0, gave +38.1 and -44.2 mV at x_ss_m40c (code 0 at -1.33 mV) and +66.1 and -82.1 mV at ff_m40c, an average step of about 2.3 mV there. The second change meets the range at the crossing but moves the largest step further from 2 mV and changes the raw offset that sets the mismatch sigma, so the cell was left as it is and the shortfall stands.
