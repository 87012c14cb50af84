# Wire source ending before its last transition

The first sign-off run of the slicer bench stopped in the trim search: the wire's PWL source ended at a fixed time after the stop time, and the last PRBS transition, which can lie one UI past the stop, gave non-increasing time points. The source now ends one UI after its last point.
