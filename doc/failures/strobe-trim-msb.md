# Duty trim step at the most significant bit

The first skew trim drove the channels of its MOS capacitors from 2-fin inverters for every bit. The 32-fin capacitor of bit 5 moved its channel node on every edge, so it took less charge than the 31 fins of bits 0 to 4 together, and the spacing went back by 0.7 ps at ss_125c and 0.8 ps at ff_m40c from code 31 to code 32. The channel drivers are now sized with the bit (half the capacitor's fins, at least 2), and the step from 31 to 32 is positive at both corners.
