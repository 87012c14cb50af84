# Duty trim on a starved inverter

The first duty trim was an inverter after strobe_rx whose pull-up and pull-down currents passed through binary banks of switches between the output and the drivers, so that a higher code strengthened the pull-down and weakened the pull-up. At ss_125c it gave 27 ps of range, but the step was 0.2 ps over the middle 30 codes and up to 2 ps near the ends, and it went back by 0.7 to 0.95 ps at codes 32, 48 and 56. The drivers' shared nodes charge through the banks between edges, so the current each code sets is not what the edge sees.

The trim is now a skew of clkb against clk after the delay line, made with binary MOS capacitors on two stages of the clkb branch, driven from the code through local inverters so that no capacitor sits on a floating node. The clk branch carries the same capacitors fixed at code 32. It is monotonic at every corner.
