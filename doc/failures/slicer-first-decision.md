# First decision after the supply ramp

Threshold searches that read the first decision after the supply ramp found a trim range of +33 and -36 mV at tt_25c where the second decision gives +45 and -53 mV. The varactors and the set-reset latch are still settling at the first clock edge. The benches read the second decision of every run, with the first at the same input and code.
