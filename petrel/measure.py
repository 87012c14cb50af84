from dataclasses import dataclass

import numpy as np

EYE_PHASES = 64


def _waveform(time, values, name="values"):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("time must be a 1-D array of at least two points")
    if values.shape != time.shape:
        raise ValueError(f"{name} has shape {values.shape}, time has {time.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not in increasing order")
    return time, values


def _bits(bits, name="bits"):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return bits.astype(np.int8)


def prbs7(count, seed=0x7F):
    """Bits of the PRBS7 sequence x^7 + x^6 + 1, period 127.

    Each new bit is the feedback s[n] = s[n-6] xor s[n-7]. The seed gives the seven
    register bits before the first output, the most recent one in bit 0.
    """
    if count < 0:
        raise ValueError("count must not be negative")
    if not 0 < seed < 128:
        raise ValueError("seed must be a non-zero 7-bit value")
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for n in range(count):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits[n] = feedback
    return bits


def sample(time, voltage, times):
    """Voltage at the given times, by linear interpolation inside the waveform."""
    time, voltage = _waveform(time, voltage, "voltage")
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise ValueError("no sample times given")
    if not np.all(np.isfinite(times)):
        raise ValueError("a sample time is not finite")
    if times.min() < time[0] or times.max() > time[-1]:
        raise ValueError(f"sample times {times.min():.6g} to {times.max():.6g} s lie outside "
                         f"the waveform, {time[0]:.6g} to {time[-1]:.6g} s")
    return np.interp(times, time, voltage)


@dataclass(frozen=True)
class Alignment:
    errors: int
    compared: int
    shift: int
    inverted: bool = False

    def __iter__(self):
        return iter((self.errors, self.compared, self.shift))


def compare_bits(sent, received, max_shift, allow_inversion=False, min_compared=16):
    """Best alignment of received against sent, as (errors, compared, shift).

    received[shift + k] is compared with sent[k] for shift in 0..max_shift. Every shift is
    judged over the same first `compared` bits of sent, so that a large shift cannot win
    by comparing fewer bits, and fewer than min_compared bits is an error. Ties go to
    the smallest shift, then to the true polarity. The result also carries `inverted`,
    set only when allow_inversion is given.
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    if max_shift < 0:
        raise ValueError("max_shift must not be negative")
    compared = min(sent.size, received.size - max_shift)
    if compared < max(min_compared, 1):
        raise ValueError(f"only {max(compared, 0)} bits overlap at a shift of {max_shift}, "
                         f"{min_compared} needed")

    best = None
    for shift in range(max_shift + 1):
        errors = int(np.count_nonzero(sent[:compared] != received[shift:shift + compared]))
        candidates = [Alignment(errors, compared, shift)]
        if allow_inversion:
            candidates.append(Alignment(compared - errors, compared, shift, True))
        for candidate in candidates:
            if best is None or candidate.errors < best.errors:
                best = candidate
    return best


@dataclass(frozen=True)
class Eye:
    height_v: float
    height_phase_ui: float
    width_ui: float
    centre_phase_ui: float


def fold(time, voltage, bits, first_bit_time, ui, phases=EYE_PHASES):
    """Samples of each bit at `phases` even phases of its UI, shape (bits, phases).

    Bit k occupies [first_bit_time + k*ui, first_bit_time + (k+1)*ui).
    """
    bits = _bits(bits)
    if not ui > 0:
        raise ValueError("ui must be positive")
    if phases < 2:
        raise ValueError("at least two phases are needed")
    offsets = np.arange(bits.size)[:, None] + np.arange(phases)[None, :] / phases
    return sample(time, voltage, first_bit_time + offsets * ui)


def _open_edge(margin, inside, outside):
    """Phase, in phase steps from `inside`, where the margin crosses zero towards `outside`."""
    return margin[inside] / (margin[inside] - margin[outside])


def eye_opening(time, voltage, bits, first_bit_time, ui, threshold, phases=EYE_PHASES, select=None):
    """Eye of a waveform answering known bits, folded into one UI.

    select, a boolean per bit, keeps only those bits in the eye (for example every second bit, the
    ones that one slicer of a pair samples); every bit is kept when it is None.

    Height is the largest over phases of the lowest 1-sample less the highest 0-sample,
    negative when the eye is closed, and its phase is the earliest one that gives it. Width is the widest run of phases, wrapping round
    the UI, where every 1-sample lies above the threshold and every 0-sample below it.
    Its ends are placed where the threshold margin crosses zero between phases.

    Put first_bit_time at a crossing, the bit boundary as the slicer sees it, which
    bit_boundary finds. If a window boundary falls inside the eye, part of the eye is
    judged against the neighbouring bit and the width comes out short.

    A closed eye has width 0 and no centre (nan). An eye open at every phase has width 1
    and its centre half a UI from its least margin.
    """
    bits = _bits(bits)
    samples = fold(time, voltage, bits, first_bit_time, ui, phases)
    if select is not None:
        select = np.asarray(select)
        if select.dtype != bool or select.shape != bits.shape:
            raise ValueError("select must hold one boolean for each bit")
        bits, samples = bits[select], samples[select]
    ones = bits == 1
    if ones.all() or not ones.any():
        raise ValueError("the bits need both ones and zeros to form an eye")

    lowest_one = samples[ones].min(axis=0)
    highest_zero = samples[~ones].max(axis=0)
    height = lowest_one - highest_zero
    peak = int(np.argmax(height))

    margin = np.minimum(lowest_one - threshold, threshold - highest_zero)
    is_open = margin > 0
    if is_open.all():
        centre = (int(np.argmin(margin)) / phases + 0.5) % 1.0
        return Eye(float(height[peak]), peak / phases, 1.0, centre)
    if not is_open.any():
        return Eye(float(height[peak]), peak / phases, 0.0, float("nan"))

    # runs start after a closed phase, so rolling to one keeps every run whole
    first_closed = int(np.argmin(is_open))
    order = (first_closed + np.arange(phases)) % phases
    best_left = best_right = None
    run_start = None
    for position in range(1, phases + 1):
        index = order[position % phases]
        if position < phases and is_open[index]:
            if run_start is None:
                run_start = position
            continue
        if run_start is not None:
            before = order[run_start - 1]
            start = order[run_start]
            end = order[position - 1]
            left = run_start - _open_edge(margin, start, before)
            right = position - 1 + _open_edge(margin, end, index)
            if best_left is None or right - left > best_right - best_left:
                best_left, best_right = left, right
            run_start = None

    width = (best_right - best_left) / phases
    centre = ((first_closed + (best_left + best_right) / 2) / phases) % 1.0
    return Eye(float(height[peak]), peak / phases, float(width), float(centre))


def energy_per_bit(time, current, voltage, start, stop, bits):
    """Energy delivered over [start, stop] divided by the bits sent, in joules.

    `current` is the current the supply delivers. ngspice reports the current through a
    voltage source as negative when the source delivers power, so callers negate it.
    `voltage` is the supply's waveform or a constant.
    """
    time, current = _waveform(time, current, "current")
    voltage = np.broadcast_to(np.asarray(voltage, dtype=float), time.shape)
    time, power = _waveform(time, current * voltage, "power")
    if not start < stop:
        raise ValueError("start must come before stop")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s lies outside the waveform, "
                         f"{time[0]:.6g} to {time[-1]:.6g} s")
    if bits <= 0:
        raise ValueError("bits must be positive")

    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_power = np.concatenate(([np.interp(start, time, power)], power[inside],
                                   [np.interp(stop, time, power)]))
    energy = float(np.sum((window_power[1:] + window_power[:-1]) / 2 * np.diff(window_time)))
    if energy <= 0:
        raise ValueError(f"the supply delivers {energy:.4g} J, not a positive energy; "
                         "check the sign of the current")
    return energy / bits


def crossing_times(time, voltage, level, edge="both"):
    """Times where the voltage crosses the level, by linear interpolation.

    A sample at or above the level counts as high. A rising crossing goes from low to
    high, a falling one from high to low.
    """
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")
    time, voltage = _waveform(time, voltage, "voltage")
    high = voltage >= level
    change = np.flatnonzero(high[1:] != high[:-1])
    if edge == "rise":
        change = change[high[change + 1]]
    elif edge == "fall":
        change = change[~high[change + 1]]
    fraction = (level - voltage[change]) / (voltage[change + 1] - voltage[change])
    return time[change] + fraction * (time[change + 1] - time[change])


def duty_cycle(time, voltage, level):
    """High time over period, averaged over the whole periods between rising crossings."""
    rises = crossing_times(time, voltage, level, "rise")
    falls = crossing_times(time, voltage, level, "fall")
    if rises.size < 2:
        raise ValueError("fewer than two rising crossings, no whole period")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1:
        raise ValueError(f"{falls.size} falling crossings between {rises.size} rising ones")
    return float(np.sum(falls - rises[:-1]) / (rises[-1] - rises[0]))


def bit_boundary(time, voltage, level, ui, near):
    """The bit boundary nearest `near`, from the circular mean phase of all crossings."""
    if not ui > 0:
        raise ValueError("ui must be positive")
    crossings = crossing_times(time, voltage, level)
    if crossings.size == 0:
        raise ValueError("the waveform never crosses the level")
    angle = np.angle(np.mean(np.exp(2j * np.pi * (crossings - near) / ui)))
    return near + angle / (2 * np.pi) * ui
