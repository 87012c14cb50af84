"""Statistical eye of the lane: inter-symbol and crosstalk cursors, residual slicer offset and strobe jitter."""
from dataclasses import dataclass

import numpy as np
from scipy import special

from model import params as parameter_set

TARGET = 1e-12
VOLTAGE_BIN_MV = 0.05
PHASE_STEP_PS = 0.5
JITTER_SIGMAS = 8.0


@dataclass(frozen=True)
class StatEye:
    phase_ps: np.ndarray
    ber: np.ndarray
    heights_mv: np.ndarray
    height_mv: float
    height_phase_ps: float
    width_ps: float
    left_ps: float
    right_ps: float
    centre_ps: float
    ui_ps: float
    uncalibrated: float
    parity: int = 0

    @property
    def width_ui(self):
        return self.width_ps / self.ui_ps


@dataclass(frozen=True)
class Instant:
    """A sampling instant in the eye of the bits it samples, times in ps from the eye's own axis."""
    parity: int
    phase_ps: float
    from_centre_ps: float
    left_ps: float
    right_ps: float
    height_mv: float
    ber: float

    @property
    def nearer_ps(self):
        return min(self.left_ps, self.right_ps)


def cursors(response_mv, step_ps, start_ps, times_ps, ui_ps):
    """h_k(t) = p(t + k T) for every k that reaches the pulse window, shape (times, cursors)."""
    response = np.asarray(response_mv, dtype=float)
    grid = start_ps + step_ps * np.arange(response.size)
    times = np.asarray(times_ps, dtype=float)
    first = int(np.floor((grid[0] - times.max()) / ui_ps)) - 1
    last = int(np.ceil((grid[-1] - times.min()) / ui_ps)) + 1
    shifts = np.arange(first, last + 1) * ui_ps
    return np.interp(times[:, None] + shifts[None, :], grid, response, left=0.0, right=0.0), shifts


def two_point_distribution(values_mv, low_mv, bins, bin_mv):
    """pdf of sum_k b_k h_k with independent fair bits b_k in {0, 1}, on a voltage grid."""
    pdf = np.zeros(bins)
    pdf[int(round(-low_mv / bin_mv))] = 1.0
    for value in values_mv:
        shift = int(round(value / bin_mv))
        if shift == 0:
            continue
        moved = np.zeros(bins)
        if shift > 0:
            moved[shift:] = pdf[:-shift]
        else:
            moved[:shift] = pdf[-shift:]
        pdf = 0.5 * (pdf + moved)
    return pdf


def residual_offset_pdf(trim_mv, sigma_mv, bin_mv):
    """pdf of r = x + trim[c(x)], x ~ N(0, sigma), c(x) the first code with x + trim > 0.

    Each step of the DAC holds r uniform over (0, step], weighted by the chance that -x falls in
    it, so the measured steps and their nonlinearity set the spread. Offsets beyond the DAC's range
    end at an end code with the calibration failure flag and are left out; their share is returned.
    """
    trim = np.asarray(trim_mv, dtype=float)
    if np.any(np.diff(trim) <= 0):
        raise ValueError("the trim DAC is not monotonic")
    if sigma_mv == 0:
        return np.array([1.0]), 0.0
    steps = np.diff(trim)
    bins = int(np.ceil(steps.max() / bin_mv)) + 1
    pdf = np.zeros(bins)
    # -x lies in [trim[c-1], trim[c]) and leaves r = trim[c] + x
    for lower, upper in zip(trim[:-1], trim[1:]):
        edges = upper - np.minimum(np.arange(bins + 1) * bin_mv, upper - lower)
        weights = 0.5 * (special.erf(edges[:-1] / (sigma_mv * np.sqrt(2)))
                         - special.erf(edges[1:] / (sigma_mv * np.sqrt(2))))
        pdf += weights
    outside = 1.0 - pdf.sum()
    return pdf / pdf.sum(), float(outside)


def gaussian_weights(sigma_ps, step_ps):
    if sigma_ps == 0:
        return np.array([1.0])
    reach = int(np.ceil(JITTER_SIGMAS * sigma_ps / step_ps))
    edges = (np.arange(-reach, reach + 2) - 0.5) * step_ps / (sigma_ps * np.sqrt(2))
    weights = 0.5 * np.diff(special.erf(edges))
    return weights / weights.sum()


def _run_edges(good, values, index):
    """The open run of phases around index, with its ends placed where log BER crosses the target."""
    left = index
    while left > 0 and good[left - 1]:
        left -= 1
    right = index
    while right < good.size - 1 and good[right + 1]:
        right += 1
    if left == 0 or right == good.size - 1:
        raise ValueError("the eye is open to the end of the phase window; widen it")
    logs = np.log10(np.maximum(values, 1e-300))
    target = np.log10(TARGET)
    left_edge = left - (target - logs[left]) / (logs[left - 1] - logs[left])
    right_edge = right + (target - logs[right]) / (logs[right + 1] - logs[right])
    return left_edge, right_edge


def statistical_eye(params, parity=0, jitter_rms_ps=None, offset_sigma_mv=None, target=TARGET,
                    phase_step_ps=PHASE_STEP_PS, bin_mv=VOLTAGE_BIN_MV, aggressors=True):
    """BER(theta, t) = (P(v1 - r < theta) + P(v0 - r > theta)) / 2 around the main cursor, jitter mixed in t.

    The main cursor is a bit of the given parity (0 even, 1 odd), and the other cursors are the
    responses of both parities every two UI, as the serialiser sends them. Bits and aggressor bits
    are independent and fair, r is the residual slicer offset, and the strobe jitter is Gaussian.
    Height is the widest threshold range with BER at most the target at the best phase; width is
    the phase range at theta = ref with BER at most the target.
    """
    params = parameter_set.validate(params)
    if parity not in (0, 1):
        raise ValueError(f"parity must be 0 or 1, not {parity!r}")
    ui = params["ui_ps"]
    jitter = params["jitter_rms_ps"] if jitter_rms_ps is None else jitter_rms_ps
    sigma = params["offset_sigma_mv"] if offset_sigma_mv is None else offset_sigma_mv
    pulse = params["pulse"]
    step, start = pulse["step_ps"], pulse["start_ps"]
    victims = [np.asarray(pulse["victim_mv"]), np.asarray(pulse["victim_odd_mv"])]
    peak = start + step * int(np.argmax(victims[parity]))

    # phases cover the main cursor's UI with a UI to spare either side, so the bathtub closes
    reach = 1.5 * ui + JITTER_SIGMAS * jitter
    phase = peak + np.arange(-reach, reach + phase_step_ps / 2, phase_step_ps)
    main, shifts = cursors(victims[parity], step, start, phase, 2 * ui)
    own = np.isclose(shifts, 0.0)
    others = [main[:, ~own], cursors(victims[1 - parity], step, start, phase, 2 * ui)[0]]
    if aggressors:
        for responses in (pulse["aggressor_mv"], pulse["aggressor_odd_mv"]):
            others += [cursors(a, step, start, phase, 2 * ui)[0] for a in responses]
    spread = np.concatenate(others, axis=1)
    main = main[:, own][:, 0]

    offset_pdf, outside = residual_offset_pdf(params["trim_mv"], sigma, bin_mv)
    low = min(0.0, spread.clip(max=0).sum(axis=1).min()) - offset_pdf.size * bin_mv - 5 * bin_mv
    high = max(main.max(), 0) + spread.clip(min=0).sum(axis=1).max() + 5 * bin_mv
    bins = int(np.ceil((high - low) / bin_mv)) + 1
    levels = low + bin_mv * np.arange(bins)

    ones_below = np.empty((phase.size, bins))
    zeros_above = np.empty((phase.size, bins))
    for index in range(phase.size):
        pdf = two_point_distribution(spread[index], low, bins, bin_mv)
        # the decision sees v - r, so r moves the pdf down by 0 .. one step
        pdf = np.convolve(pdf, offset_pdf[::-1])[offset_pdf.size - 1:]
        shift = int(round(main[index] / bin_mv))
        ones = np.zeros(bins)
        if shift >= 0:
            ones[shift:] = pdf[:bins - shift]
        else:
            ones[:shift] = pdf[-shift:]
        # P(v1 - r < theta) and P(v0 - r > theta) for theta at each level, summed from the tails
        ones_below[index] = np.concatenate(([0.0], np.cumsum(ones)[:-1]))
        zeros_above[index] = np.cumsum(pdf[::-1])[::-1] - pdf

    weights = gaussian_weights(jitter, phase_step_ps)
    if weights.size > 1:
        pad = weights.size // 2
        ones_below = _mix(ones_below, weights, pad)
        zeros_above = _mix(zeros_above, weights, pad)
        phase = phase[pad:phase.size - pad]
    ber = 0.5 * (ones_below + zeros_above)

    # height: the longest run of good thresholds at each phase
    good = ber <= target
    heights = np.array([_longest_run(row) for row in good]) * bin_mv
    best = int(np.argmax(heights))

    # width at the reference level
    reference = int(round((params["ref_mv"] - low) / bin_mv))
    if not 0 <= reference < bins:
        raise ValueError("the reference lies outside the eye's voltage range")
    tub = ber[:, reference]
    centre = int(np.argmin(tub))
    if tub[centre] > target:
        width = 0.0
        left_ps = right_ps = middle = float(phase[centre])
    else:
        left, right = _run_edges(tub <= target, tub, centre)
        width = (right - left) * phase_step_ps
        left_ps = float(phase[0] + left * phase_step_ps)
        right_ps = float(phase[0] + right * phase_step_ps)
        middle = (left_ps + right_ps) / 2
    return StatEye(phase_ps=phase, ber=tub, heights_mv=heights, height_mv=float(heights[best]),
                   height_phase_ps=float(phase[best]), width_ps=float(width), left_ps=left_ps,
                   right_ps=right_ps, centre_ps=middle, ui_ps=ui, uncalibrated=outside, parity=parity)


def parity_eyes(params, **options):
    """The eyes of the even and the odd bits."""
    return [statistical_eye(params, parity, **options) for parity in (0, 1)]


def at_instant(eyes, instant_ps):
    """The instant moved by whole periods to the eye centre it lies nearest, and its place there.

    Each parity's bits repeat every two UI, so an instant samples the parity whose eye centre it
    lies within half a UI of. Margins are to the eye's 1e-12 ends at the reference, negative
    outside, and a closed eye leaves half a UI of negative margin each side. The height is that of
    the 1e-12 eye at the phase grid point nearest the instant.
    """
    if len(eyes) != 2 or [eye.parity for eye in eyes] != [0, 1]:
        raise ValueError("the even and the odd eye are needed, in that order")
    period = 2 * eyes[0].ui_ps
    placed = []
    for eye in eyes:
        offset = (instant_ps - eye.centre_ps + period / 2) % period - period / 2
        placed.append((abs(offset), eye, eye.centre_ps + offset))
    _, eye, phase = min(placed, key=lambda item: item[0])
    if eye.width_ps <= 0:
        left = right = -eye.ui_ps / 2
    else:
        left, right = phase - eye.left_ps, eye.right_ps - phase
    if not eye.phase_ps[0] <= phase <= eye.phase_ps[-1]:
        raise ValueError(f"the instant at {phase:.1f} ps lies outside the eye's phases")
    index = int(np.argmin(np.abs(eye.phase_ps - phase)))
    ber = float(np.exp(np.interp(phase, eye.phase_ps, np.log(np.maximum(eye.ber, 1e-300)))))
    return Instant(parity=eye.parity, phase_ps=phase, from_centre_ps=phase - eye.centre_ps, left_ps=left,
                   right_ps=right, height_mv=float(eye.heights_mv[index]), ber=ber)


def _mix(array, weights, pad):
    """Rows mixed by the jitter weights: row i of the result is sum_j w_j row(i + j)."""
    count = array.shape[0] - 2 * pad
    mixed = np.zeros((count, array.shape[1]))
    for offset, weight in enumerate(weights):
        mixed += weight * array[offset:offset + count]
    return mixed


def _longest_run(flags):
    best = run = 0
    for flag in flags:
        run = run + 1 if flag else 0
        best = max(best, run)
    return best


def timing_margin_ui(eye, duty_error_ps, delay_step_ps):
    """M = (W_1e-12 - |duty error| - step / 2) / UI, the jitter already inside W."""
    return (eye.width_ps - abs(duty_error_ps) - delay_step_ps / 2) / eye.ui_ps
