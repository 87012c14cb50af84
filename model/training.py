"""The trainer's searches run on the front end: offset trim, deskew sweep and the chopped duty trim."""
import numpy as np

from model import params as parameter_set
from petrel import measure

SWEEP_BITS = 256
MAX_SHIFT = 12
MIDDLE = parameter_set.MID_CODE


def trim_code(front, slicer):
    """c = the lowest code with offset + trim[c] > 0, where the calibrated decision turns to 0."""
    params = front.params
    offset = params["offset_mv"][slicer]
    codes = range(parameter_set.TRIM_LOW, -parameter_set.TRIM_LOW)
    for code in codes:
        if offset + params["trim_mv"][code - parameter_set.TRIM_LOW] > 0:
            # no sign change when even the lowest code leaves the threshold above zero
            return code, code == codes[0]
    return codes[-1], True


def error_free(front, code, duty, trims, bits, aggressors):
    """True when both slicers' decisions equal the sent bits at one shift within MAX_SHIFT."""
    decisions = front.slice(bits, code, duty, trims[0], trims[1], 0, aggressors)
    compared = bits.size - MAX_SHIFT
    return any(np.array_equal(decisions[:compared], bits[shift:shift + compared])
               for shift in range(MAX_SHIFT + 1))


def sweep(front, duty, trims, bits=None, aggressors=None):
    """Pass or fail of every delay code, and the centre of the window that choose_window takes."""
    if bits is None:
        bits = measure.prbs7(SWEEP_BITS)
        aggressors = [np.roll(bits, 31), np.roll(bits, 77)]
    passing = [error_free(front, code, duty, trims, bits, aggressors)
               for code in range(parameter_set.CODES)]
    return passing, choose_window(passing)


def interior_windows(passing):
    """(start, length) of every passing run that touches neither end, earliest first."""
    windows = []
    start = None
    for code, good in enumerate(list(passing) + [False]):
        if good and start is None:
            start = code
        elif not good and start is not None:
            if start != 0 and code != len(passing):
                windows.append((start, code - start))
            start = None
    return windows


def choose_window(passing):
    """c = start + (length - 1) // 2 of the earliest interior run with 4 length >= 3 longest, or None."""
    windows = interior_windows(passing)
    if not windows:
        return None
    longest = max(length for _, length in windows)
    start, length = next(window for window in windows if 4 * window[1] >= 3 * longest)
    return start + (length - 1) // 2


def duty_search(front, delay_code, chop, start):
    """Code where dec xor chop changes sign, walking from start in the direction the first vote
    gives, and that direction (1 walking down)."""
    first = front.duty_decision(delay_code, start, chop) ^ chop
    step = -1 if first else 1
    code = start
    while 0 <= code + step < parameter_set.CODES:
        code += step
        if front.duty_decision(delay_code, code, chop) ^ chop != first:
            return code, first, False
    return code, first, True


def duty_trim(front, delay_code, start=MIDDLE):
    """d = (t0 + t1 + 2) >> 2 with t = 2c - 1 walking up and 2c + 1 walking down: the mean of the
    two searches' thresholds, half a code behind where each ended, so the detector offset cancels."""
    low, down_low, failed_low = duty_search(front, delay_code, 0, start)
    high, down_high, failed_high = duty_search(front, delay_code, 1, low)
    total = sum(2 * code + (1 if down else -1) for code, down in ((low, down_low), (high, down_high)))
    return min((total + 2) >> 2, parameter_set.CODES - 1), failed_low or failed_high


def duty_headroom(front, delay_code, duty_code):
    """h = min(s(63) - s(d), s(d) - s(0)): spacing the trim can still add or remove at its code."""
    trained = front.spacing_ps(delay_code, duty_code)
    up = front.spacing_ps(delay_code, parameter_set.CODES - 1) - trained
    down = trained - front.spacing_ps(delay_code, 0)
    return min(up, down)


def train(front):
    """Trim, sweep at the middle duty code, duty trim at the chosen code, and the second sweep with its map."""
    trims = [trim_code(front, slicer) for slicer in (0, 1)]
    codes = [code for code, _ in trims]
    passing, first = sweep(front, MIDDLE, codes)
    if first is None:
        return dict(trim_a=codes[0], trim_b=codes[1], dly=None, duty=MIDDLE, failures=["deskew"],
                    passing=passing)
    duty, duty_failed = duty_trim(front, first)
    passing, final = sweep(front, duty, codes)
    failures = [name for name, failed in (("trim_a", trims[0][1]), ("trim_b", trims[1][1]),
                                          ("duty", duty_failed), ("deskew", final is None)) if failed]
    return dict(trim_a=codes[0], trim_b=codes[1], dly=final if final is not None else first,
                first_dly=first, duty=duty, failures=failures, passing=passing)
