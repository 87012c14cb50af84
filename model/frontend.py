"""The wire, the two slicers, the strobe path and the duty detector of one lane, from a parameter set."""
import math

import numpy as np

from model import params as parameter_set


def _bit_array(bits, name):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return bits.astype(np.int8)


def _code(value, low, high, name):
    if isinstance(value, bool) or int(value) != value or not low <= value <= high:
        raise ValueError(f"{name} must be an integer from {low} to {high}, not {value!r}")
    return int(value)


def superpose(response_mv, step_ps, start_ps, bits, times_ps, ui_ps):
    """v(t) = sum_k b_k p(t - k T), with p zero outside its window and b_k zero outside the sequence."""
    response = np.asarray(response_mv, dtype=float)
    bits = np.asarray(bits, dtype=float)
    times = np.atleast_1d(np.asarray(times_ps, dtype=float))
    grid = start_ps + step_ps * np.arange(response.size)
    span = int(math.ceil((grid[-1] - grid[0]) / ui_ps)) + 1
    latest = np.floor((times - start_ps) / ui_ps).astype(int)

    total = np.zeros_like(times)
    for back in range(span + 1):
        index = latest - back
        inside = (index >= 0) & (index < bits.size)
        weight = np.where(inside, bits[np.clip(index, 0, bits.size - 1)], 0.0)
        total += weight * np.interp(times - index * ui_ps, grid, response, left=0.0, right=0.0)
    return total


class FrontEnd:
    """The analog lane as the logic sees it: decisions of slicers a and b, and the duty detector."""

    def __init__(self, params):
        self.params = parameter_set.validate(params)
        p = self.params
        self.ui = p["ui_ps"]
        pulse = p["pulse"]
        self._pulse = (pulse["step_ps"], pulse["start_ps"])
        self._victim = [np.array(pulse["victim_mv"]), np.array(pulse["victim_odd_mv"])]
        self._aggressors = [[np.array(even), np.array(odd)]
                            for even, odd in zip(pulse["aggressor_mv"], pulse["aggressor_odd_mv"])]

    # waveform

    def _parities(self, responses, bits, times_ps):
        """sum_m b_2m p0(t - 2mT) + b_2m+1 p1(t - 2mT), p1 already placed after its even bit."""
        step, start = self._pulse
        total = np.zeros(np.atleast_1d(np.asarray(times_ps, dtype=float)).shape)
        for parity, response in enumerate(responses):
            if bits[parity::2].size:
                total += superpose(response, step, start, bits[parity::2], times_ps, 2 * self.ui)
        return total

    def waveform_mv(self, bits, times_ps, aggressors=None):
        """v(t) = sum_k b_k p_(k mod 2)(t - 2 floor(k/2) T) + crosstalk alike, above the static low level.

        Bit 0 is even, launched at 0 with the strobe's rising edge, and odd bits follow their even
        bit by the even bit's own length, as the serialiser sends them.
        """
        bits = _bit_array(bits, "bits")
        total = self._parities(self._victim, bits, times_ps)
        if aggressors is not None:
            if len(aggressors) != len(self._aggressors):
                raise ValueError(f"{len(self._aggressors)} aggressor patterns expected")
            for pattern, responses in zip(aggressors, self._aggressors):
                pattern = _bit_array(pattern, "aggressor bits")
                if pattern.size != bits.size:
                    raise ValueError("each aggressor pattern must be as long as the victim's bits")
                total += self._parities(responses, pattern, times_ps)
        return total

    # timing

    def spacing_ps(self, delay_code, duty_code):
        """s(duty, delay) = spacing[duty] + spacing_vs_delay[delay] - spacing_vs_delay[mid] + tx_duty."""
        delay_code = _code(delay_code, 0, parameter_set.CODES - 1, "delay code")
        duty_code = _code(duty_code, 0, parameter_set.CODES - 1, "duty code")
        p = self.params
        along = p["spacing_vs_delay_ps"]
        return (p["spacing_ps"][duty_code] + along[delay_code] - along[parameter_set.MID_CODE]
                + p["tx_duty_ps"])

    def sample_times_ps(self, delay_code, duty_code):
        """ta = strobe + delay[code] + aperture; tb = ta + UI + s(duty, delay), for the edge launched at 0."""
        delay_code = _code(delay_code, 0, parameter_set.CODES - 1, "delay code")
        p = self.params
        ta = p["strobe_ps"] + p["delay_ps"][delay_code] + p["aperture_ps"]
        return ta, ta + self.ui + self.spacing_ps(delay_code, duty_code)

    def latency_bits(self, delay_code, duty_code=parameter_set.MID_CODE):
        """L = ceil(max(ta, tb - UI) / UI): decision r[j] is taken before bit boundary j + L."""
        ta, tb = self.sample_times_ps(delay_code, duty_code)
        return int(math.ceil(max(ta, tb - self.ui) / self.ui))

    # decisions

    def thresholds_mv(self, trim_a, trim_b):
        """theta = ref + offset + trim[code], for slicers a and b."""
        p = self.params
        codes = [_code(trim_a, parameter_set.TRIM_LOW, -parameter_set.TRIM_LOW - 1, "trim_a"),
                 _code(trim_b, parameter_set.TRIM_LOW, -parameter_set.TRIM_LOW - 1, "trim_b")]
        return [p["ref_mv"] + offset + p["trim_mv"][code - parameter_set.TRIM_LOW]
                for offset, code in zip(p["offset_mv"], codes)]

    def margins_mv(self, bits, delay_code, duty_code, trim_a, trim_b, cal, aggressors=None):
        """m_j = v(t_j) - theta, with v = ref under cal; t_2m = 2mT + ta and t_2m+1 = 2mT + tb."""
        bits = _bit_array(bits, "bits")
        if cal not in (0, 1) or isinstance(cal, float):
            raise ValueError(f"cal must be 0 or 1, not {cal!r}")
        ta, tb = self.sample_times_ps(delay_code, duty_code)
        theta = np.array(self.thresholds_mv(trim_a, trim_b))
        index = np.arange(bits.size)
        edge = index // 2
        slicer = index % 2
        if cal:
            level = np.full(bits.size, self.params["ref_mv"])
        else:
            times = 2 * edge * self.ui + np.where(slicer == 0, ta, tb)
            level = self.waveform_mv(bits, times, aggressors)
        return level - theta[slicer]

    def slice(self, bits, delay_code, duty_code, trim_a, trim_b, cal, aggressors=None):
        """r_j = 1 when v(t_j) - ref - offset - trim > 0 (slicer a on even j, b on odd j)."""
        margins = self.margins_mv(bits, delay_code, duty_code, trim_a, trim_b, cal, aggressors)
        return (margins > 0).astype(np.int8)

    def duty_decision(self, delay_code, duty_code, chop):
        """dec = 1 when (1 - 2 chop) s(duty, delay) + detector offset > 0."""
        if chop not in (0, 1) or isinstance(chop, float):
            raise ValueError(f"chop must be 0 or 1, not {chop!r}")
        spacing = self.spacing_ps(delay_code, duty_code)
        sign = -1.0 if chop else 1.0
        return int(sign * spacing + self.params["detector_offset_ps"] > 0)
