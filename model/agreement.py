"""The model's eye over the lane's own bits, for the comparison with the transistors' eye."""
import numpy as np

from model import params as parameter_set
from model.frontend import FrontEnd
from petrel import measure

GRID_PS = 0.5


def agreement_eye(params, bits, aggressor_bits=None, first=0, count=None, threshold_mv=None,
                  phases=measure.EYE_PHASES, parity=None):
    """Eye of v(t) = sum_k b_k p(t - kT) + crosstalk over bits[first:first + count], as petrel.measure.eye_opening.

    bits and aggressor_bits are the whole sequences on the wires from the first bit launched, on
    one bit grid. The eye is folded from the bit boundary that the waveform's own crossings give,
    at the reference unless threshold_mv is given, and its height is in volts like the lane's.
    With parity 0 or 1 only the even or the odd bits of the whole sequence are folded, the bits
    that one slicer samples.
    """
    params = parameter_set.validate(params)
    front = FrontEnd(params)
    bits = np.asarray(bits)
    count = bits.size - first if count is None else count
    if first < 0 or count < 2 or first + count > bits.size:
        raise ValueError(f"bits {first} to {first + count} lie outside the {bits.size} bits given")
    ui = params["ui_ps"]
    pulse = params["pulse"]
    length = pulse["start_ps"] + pulse["step_ps"] * len(pulse["victim_mv"])
    time_ps = np.arange(0.0, bits.size * ui + length, GRID_PS)
    voltage = front.waveform_mv(bits, time_ps, aggressor_bits) * 1e-3
    threshold = (params["ref_mv"] if threshold_mv is None else threshold_mv) * 1e-3

    peak = pulse["start_ps"] + pulse["step_ps"] * int(np.argmax(pulse["victim_mv"]))
    near = (first * ui + peak - ui / 2) * 1e-12
    time = time_ps * 1e-12
    inside = (time > near) & (time < near + count * ui * 1e-12)
    boundary = measure.bit_boundary(time[inside], voltage[inside], threshold, ui * 1e-12, near)
    select = None
    if parity is not None:
        if parity not in (0, 1):
            raise ValueError(f"parity must be 0, 1 or None, not {parity!r}")
        select = (first + np.arange(count)) % 2 == parity
    return measure.eye_opening(time, voltage, bits[first:first + count], boundary, ui * 1e-12,
                               threshold, phases, select)
