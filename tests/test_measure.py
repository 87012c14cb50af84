import math

import numpy as np
import pytest

from petrel import measure, spice

UI = 1 / 12e9
LOW = 0.02
HIGH = 0.26
POINTS_PER_UI = 256
FEMTO = 1e-15


def levels(bits, low=LOW, high=HIGH):
    return np.where(np.asarray(bits) == 1, high, low)


def bit_time_grid(count, margin_ui=1):
    steps = np.arange(-margin_ui * POINTS_PER_UI, (count + margin_ui) * POINTS_PER_UI + 1)
    return steps / POINTS_PER_UI


def edge_waveform(bits, shape, delay_ui=0.0, values=None):
    """Bits with edges centred on the bit boundaries; shape maps -0.5..0.5 UI to 0..1."""
    values = levels(bits) if values is None else np.asarray(values, dtype=float)
    position = bit_time_grid(len(bits)) - delay_ui
    boundary = np.clip(np.round(position).astype(int), 0, len(bits))
    before = values[np.clip(boundary - 1, 0, len(bits) - 1)]
    after = values[np.clip(boundary, 0, len(bits) - 1)]
    voltage = before + (after - before) * shape(position - boundary)
    return (position + delay_ui) * UI, voltage


def linear_edge(rise_ui):
    return lambda x: np.clip(x / rise_ui + 0.5, 0.0, 1.0)


def raised_cosine_edge(x):
    return (1 + np.sin(np.pi * x)) / 2


# prbs7

def test_prbs7_period_is_127():
    bits = measure.prbs7(3 * 127)
    assert np.array_equal(bits[:254], bits[127:381])
    for shift in range(1, 127):
        assert not np.array_equal(bits[:127], bits[shift:shift + 127])


def test_prbs7_window_has_64_ones():
    bits = measure.prbs7(300)
    for start in (0, 1, 50, 126, 173):
        assert int(bits[start:start + 127].sum()) == 64


def test_prbs7_follows_its_polynomial():
    bits = measure.prbs7(200)
    n = np.arange(7, 200)
    assert np.array_equal(bits[n], bits[n - 6] ^ bits[n - 7])


def test_prbs7_seed_shifts_the_sequence():
    reference = measure.prbs7(254)
    other = measure.prbs7(127, seed=0x15)
    assert any(np.array_equal(other, reference[s:s + 127]) for s in range(127))
    assert not np.array_equal(other, reference[:127])


@pytest.mark.parametrize("seed", [0, 128, -1])
def test_prbs7_rejects_a_bad_seed(seed):
    with pytest.raises(ValueError):
        measure.prbs7(10, seed=seed)


# sampling

def test_sample_interpolates_linearly():
    time = np.array([0.0, 1e-12, 3e-12])
    voltage = np.array([0.0, 0.1, 0.5])
    got = measure.sample(time, voltage, [0.5e-12, 2e-12, 3e-12])
    assert np.allclose(got, [0.05, 0.3, 0.5], rtol=0, atol=1e-15)


@pytest.mark.parametrize("times", [[-1e-12], [4e-12], []])
def test_sample_rejects_times_outside_or_none(times):
    with pytest.raises(ValueError):
        measure.sample([0.0, 1e-12, 3e-12], [0.0, 0.1, 0.5], times)


def test_sample_rejects_garbled_waveforms():
    with pytest.raises(ValueError):
        measure.sample([0.0, 1e-12], [0.0, np.nan], [0.5e-12])
    with pytest.raises(ValueError):
        measure.sample([1e-12, 0.0], [0.0, 0.1], [0.5e-12])
    with pytest.raises(ValueError):
        measure.sample([0.0, 1e-12, 2e-12], [0.0, 0.1], [0.5e-12])
    with pytest.raises(ValueError):
        measure.sample(None, None, [0.0])


# bit comparison

def test_compare_finds_a_known_shift():
    sent = measure.prbs7(127)
    received = np.concatenate(([1, 0, 1], sent))
    assert tuple(measure.compare_bits(sent, received, max_shift=10)) == (0, 120, 3)


def test_compare_counts_planted_errors():
    sent = measure.prbs7(127)
    received = np.concatenate(([0, 0, 0, 0, 0], sent))
    for position in (0, 17, 60, 99, 121):
        received[5 + position] ^= 1
    errors, compared, shift = measure.compare_bits(sent, received, max_shift=5)
    assert (errors, compared, shift) == (5, 127, 5)


def test_compare_resolves_ties_to_the_smallest_shift():
    sent = np.tile([0, 1], 40)
    received = np.tile([0, 1], 45)
    assert tuple(measure.compare_bits(sent, received, max_shift=8)) == (0, 80, 0)
    errors, compared, shift = measure.compare_bits(sent, np.tile([1, 0], 45), max_shift=8)
    assert (errors, shift) == (0, 1)


def test_compare_counts_only_the_bits_every_shift_sees():
    sent = measure.prbs7(100)
    received = sent.copy()
    received[[10, 40, 70, 90]] ^= 1
    assert tuple(measure.compare_bits(sent, received, max_shift=30)) == (2, 70, 0)


@pytest.mark.parametrize("sent_length, received_length", [(127, 150), (150, 130)])
def test_compare_with_unequal_lengths_both_ways(sent_length, received_length):
    sequence = measure.prbs7(300)
    sent = sequence[:sent_length]
    received = np.concatenate(([1, 1, 0, 1], sequence))[:received_length]
    errors, compared, shift = measure.compare_bits(sent, received, max_shift=6)
    assert (errors, shift) == (0, 4)
    assert compared == min(sent_length, received_length - 6)


def test_compare_with_the_inputs_swapped_finds_no_clean_alignment():
    sequence = measure.prbs7(140)
    received = np.concatenate(([1, 1, 0, 1], sequence))
    assert measure.compare_bits(sequence, received, max_shift=6).errors == 0
    assert measure.compare_bits(received, sequence, max_shift=6).errors > 20


def test_compare_allows_inversion_only_when_asked():
    sent = measure.prbs7(127)
    received = 1 - np.concatenate(([0, 1], sent))
    plain = measure.compare_bits(sent, received, max_shift=4)
    assert plain.errors > 20 and not plain.inverted
    inverted = measure.compare_bits(sent, received, max_shift=4, allow_inversion=True)
    assert (inverted.errors, inverted.shift, inverted.inverted) == (0, 2, True)


def test_compare_prefers_the_smaller_shift_then_true_polarity():
    sent = np.tile([0, 0, 1, 1], 10)
    result = measure.compare_bits(sent, np.tile([0, 0, 1, 1], 12), 2, allow_inversion=True)
    assert (result.errors, result.shift, result.inverted) == (0, 0, False)
    result = measure.compare_bits(np.tile([0, 1], 20), np.zeros(44), 4, allow_inversion=True)
    assert (result.errors, result.compared, result.shift, result.inverted) == (20, 40, 0, False)


@pytest.mark.parametrize("sent, received, max_shift", [
    ([], [0, 1, 0], 0),
    ([0, 1, 0], [], 0),
    (measure.prbs7(40), measure.prbs7(40), 30),
    (measure.prbs7(40), measure.prbs7(10), 0),
    (measure.prbs7(40), measure.prbs7(40), -1),
    ([0, 2, 1] * 10, [0, 1, 1] * 10, 0),
])
def test_compare_rejects_too_few_or_bad_bits(sent, received, max_shift):
    with pytest.raises(ValueError):
        measure.compare_bits(sent, received, max_shift)


# eye

@pytest.mark.parametrize("fraction", [0.02, 0.25, 0.5, 0.75])
def test_eye_of_linear_edges(fraction):
    bits = measure.prbs7(127)
    rise = 0.25
    time, voltage = edge_waveform(bits, linear_edge(rise))
    threshold = LOW + fraction * (HIGH - LOW)
    eye = measure.eye_opening(time, voltage, bits, 0.0, UI, threshold)
    assert eye.height_v == pytest.approx(HIGH - LOW, abs=1e-12)
    assert eye.width_ui == pytest.approx(1 - abs(1 - 2 * fraction) * rise, abs=1e-9)
    assert eye.centre_phase_ui == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("fraction", [0.1, 0.25, 0.6])
def test_eye_of_raised_cosine_edges(fraction):
    bits = measure.prbs7(127)
    time, voltage = edge_waveform(bits, raised_cosine_edge)
    eye = measure.eye_opening(time, voltage, bits, 0.0, UI, LOW + fraction * (HIGH - LOW))
    crossing = math.asin(abs(1 - 2 * fraction)) / math.pi
    assert eye.width_ui == pytest.approx(1 - 2 * crossing, abs=1 / 64)
    assert eye.height_v == pytest.approx(HIGH - LOW, abs=1e-12)
    assert eye.height_phase_ui == pytest.approx(0.5)


@pytest.mark.parametrize("tail", [0.01, 0.04])
def test_eye_height_loses_exactly_the_tail(tail):
    bits = measure.prbs7(127)
    previous = np.concatenate(([0], bits[:-1]))
    values = levels(bits) + tail * previous
    time, voltage = edge_waveform(bits, linear_edge(0.1), values=values)
    eye = measure.eye_opening(time, voltage, bits, 0.0, UI, (LOW + HIGH + tail) / 2)
    assert eye.height_v == pytest.approx(HIGH - LOW - tail, abs=1e-12)


@pytest.mark.parametrize("position", [3, 120])
@pytest.mark.parametrize("on_one, size", [(True, 0.03), (False, 0.05)])
def test_eye_height_takes_the_worst_of_ones_and_zeros(position, on_one, size):
    bits = measure.prbs7(127)
    index = np.flatnonzero(bits == (1 if on_one else 0))
    index = index[np.argmin(abs(index - position))]
    values = levels(bits)
    values[index] += -size if on_one else size
    time, voltage = edge_waveform(bits, linear_edge(0.1), values=values)
    eye = measure.eye_opening(time, voltage, bits, 0.0, UI, (LOW + HIGH) / 2)
    assert eye.height_v == pytest.approx(HIGH - LOW - size, abs=1e-12)


@pytest.mark.parametrize("bad", [0, 1])
def test_selected_bits_leave_out_the_others(bad):
    bits = measure.prbs7(127)
    index = np.flatnonzero(bits == 1)
    index = index[index % 2 == bad][5]
    values = levels(bits)
    values[index] -= 0.08
    time, voltage = edge_waveform(bits, linear_edge(0.1), values=values)
    threshold = (LOW + HIGH) / 2
    parity = np.arange(bits.size) % 2
    hit = measure.eye_opening(time, voltage, bits, 0.0, UI, threshold, select=parity == bad)
    clean = measure.eye_opening(time, voltage, bits, 0.0, UI, threshold, select=parity != bad)
    assert hit.height_v == pytest.approx(HIGH - LOW - 0.08, abs=1e-12)
    assert clean.height_v == pytest.approx(HIGH - LOW, abs=1e-12)


def test_a_garbled_selection_fails():
    bits = measure.prbs7(127)
    time, voltage = edge_waveform(bits, linear_edge(0.1))
    for select in (np.ones(126, bool), np.arange(127) % 2, np.arange(127) == 0):
        with pytest.raises(ValueError):
            measure.eye_opening(time, voltage, bits, 0.0, UI, 0.1, select=select)


@pytest.mark.parametrize("delay", [0.25, -0.25])
def test_eye_moves_with_the_waveform(delay):
    bits = measure.prbs7(127)
    threshold = LOW + 0.1 * (HIGH - LOW)
    time, voltage = edge_waveform(bits, raised_cosine_edge)
    early = measure.eye_opening(time, voltage, bits, 0.0, UI, threshold)
    time, voltage = edge_waveform(bits, raised_cosine_edge, delay_ui=delay)
    late = measure.eye_opening(time, voltage, bits, 0.0, UI, threshold)
    assert early.centre_phase_ui == pytest.approx(0.5, abs=1e-9)
    assert late.centre_phase_ui - early.centre_phase_ui == pytest.approx(delay, abs=1e-9)
    assert late.height_phase_ui - early.height_phase_ui == pytest.approx(delay)
    assert late.width_ui == pytest.approx(early.width_ui, abs=1e-9)


def test_eye_split_by_the_bit_window_comes_out_short():
    bits = measure.prbs7(127)
    time, voltage = edge_waveform(bits, linear_edge(0.25), delay_ui=-0.4)
    threshold = LOW + 0.25 * (HIGH - LOW)
    split = measure.eye_opening(time, voltage, bits, 0.0, UI, threshold)
    assert split.width_ui == pytest.approx(0.6 - 0.0625, abs=1 / 64)

    boundary = measure.bit_boundary(time, voltage, (LOW + HIGH) / 2, UI, near=0.0)
    assert boundary / UI == pytest.approx(-0.4, abs=1e-6)
    whole = measure.eye_opening(time, voltage, bits, boundary, UI, threshold)
    assert whole.width_ui == pytest.approx(0.875, abs=1e-6)
    assert whole.centre_phase_ui == pytest.approx(0.5, abs=1e-6)


def test_wide_eye_delayed_a_quarter_ui_needs_the_bit_boundary():
    bits = measure.prbs7(127)
    threshold = LOW + 0.25 * (HIGH - LOW)
    time, voltage = edge_waveform(bits, raised_cosine_edge, delay_ui=0.25)
    split = measure.eye_opening(time, voltage, bits, 0.0, UI, threshold)
    assert split.width_ui == pytest.approx(1 - (0.25 + 1 / 6), abs=1 / 64)
    assert split.centre_phase_ui == pytest.approx((0.25 + 1 / 6 + 1) / 2, abs=1 / 128)

    boundary = measure.bit_boundary(time, voltage, (LOW + HIGH) / 2, UI, near=0.0)
    whole = measure.eye_opening(time, voltage, bits, boundary, UI, threshold)
    assert whole.width_ui == pytest.approx(2 / 3, abs=1 / 64)
    assert (boundary / UI + whole.centre_phase_ui) == pytest.approx(0.75, abs=1e-6)


def test_bit_boundary_picks_the_nearest_and_keeps_the_sign():
    bits = measure.prbs7(127)
    time, voltage = edge_waveform(bits, raised_cosine_edge, delay_ui=0.3)
    level = (LOW + HIGH) / 2
    for near, boundary in ((0.0, 0.3), (5.9, 6.3), (5.7, 5.3), (-0.1, 0.3), (-0.3, -0.7)):
        found = measure.bit_boundary(time, voltage, level, UI, near=near * UI)
        assert found / UI == pytest.approx(boundary, abs=1e-6)
    with pytest.raises(ValueError):
        measure.bit_boundary(time, np.full(time.size, LOW), level, UI, near=0.0)


def test_eye_of_inverted_bits_is_closed():
    bits = measure.prbs7(127)
    time, voltage = edge_waveform(bits, linear_edge(0.25))
    eye = measure.eye_opening(time, voltage, 1 - bits, 0.0, UI, (LOW + HIGH) / 2)
    assert eye.height_v == pytest.approx(-(HIGH - LOW), abs=1e-12)
    assert eye.width_ui == 0.0
    assert math.isnan(eye.centre_phase_ui)


def test_eye_rejects_missing_or_short_input():
    bits = measure.prbs7(127)
    time, voltage = edge_waveform(bits, linear_edge(0.25))
    threshold = (LOW + HIGH) / 2
    with pytest.raises(ValueError):
        measure.eye_opening(time, voltage, [], 0.0, UI, threshold)
    with pytest.raises(ValueError):
        measure.eye_opening([], [], bits, 0.0, UI, threshold)
    with pytest.raises(ValueError):
        measure.eye_opening(None, None, bits, 0.0, UI, threshold)
    with pytest.raises(ValueError):
        measure.eye_opening(time, voltage, np.ones(127, dtype=int), 0.0, UI, threshold)
    with pytest.raises(ValueError):
        measure.eye_opening(time, voltage, np.concatenate((bits, bits)), 0.0, UI, threshold)
    with pytest.raises(ValueError):
        measure.eye_opening(time, voltage, bits, 0.0, 0.0, threshold)


def test_eye_from_a_waveform_file(tmp_path):
    bits = measure.prbs7(127)
    time, voltage = edge_waveform(bits, linear_edge(0.25))
    path = tmp_path / "slicer_in.txt"
    np.savetxt(path, np.column_stack((time, voltage)))
    waves = spice.read_wrdata(path, ["slicer_in"])
    eye = measure.eye_opening(waves["time"], waves["slicer_in"], bits, 0.0, UI, (LOW + HIGH) / 2)
    assert eye.height_v == pytest.approx(HIGH - LOW, abs=1e-9)

    garbled = tmp_path / "garbled.txt"
    voltage[300] = np.nan
    np.savetxt(garbled, np.column_stack((time, voltage)))
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(garbled, ["slicer_in"])
    with pytest.raises(ValueError):
        measure.eye_opening(time, voltage, bits, 0.0, UI, 0.14)

    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "missing.txt", ["slicer_in"])


# energy

def test_energy_of_a_constant_current():
    time = np.linspace(0, 1e-9, 11)
    energy = measure.energy_per_bit(time, np.full(11, 1e-3), 0.7, 0.0, 1e-9, 12)
    assert energy / FEMTO == pytest.approx(0.7 * 1e3 / 12, rel=1e-12, abs=0)
    assert energy / FEMTO == pytest.approx(58.333, abs=0.001)


def test_energy_scales_by_two():
    time = np.linspace(0, 1e-9, 11)
    current = np.full(11, 1e-3)
    base = measure.energy_per_bit(time, current, 0.7, 0.0, 1e-9, 12)
    assert measure.energy_per_bit(time, 2 * current, 0.7, 0.0, 1e-9, 12) / base == pytest.approx(2)
    assert measure.energy_per_bit(time, current, 1.4, 0.0, 1e-9, 12) / base == pytest.approx(2)
    assert measure.energy_per_bit(time, current, 0.7, 0.0, 1e-9, 24) / base == pytest.approx(0.5)
    assert measure.energy_per_bit(time, current, 0.7, 0.0, 0.5e-9, 12) / base == pytest.approx(0.5)


def test_energy_interpolates_at_the_window_ends():
    time = np.linspace(0, 2e-9, 9)
    current = 1e-3 * time / 1e-9
    supply = np.full(9, 0.7)
    start, stop = 0.3e-9, 1.7e-9
    expected = 0.7 * 1e-3 / 1e-9 * (stop ** 2 - start ** 2) / 2 / 10
    energy = measure.energy_per_bit(time, current, supply, start, stop, 10)
    assert energy / expected == pytest.approx(1, rel=1e-12)


def test_energy_rejects_the_source_sign_of_current():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.energy_per_bit(time, np.full(11, -1e-3), 0.7, 0.0, 1e-9, 12)


@pytest.mark.parametrize("start, stop, bits", [
    (-0.1e-9, 1e-9, 12),
    (0.0, 1.1e-9, 12),
    (2e-9, 3e-9, 12),
    (0.5e-9, 0.5e-9, 12),
    (0.0, 1e-9, 0),
])
def test_energy_rejects_a_window_outside_the_data(start, stop, bits):
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.energy_per_bit(time, np.full(11, 1e-3), 0.7, start, stop, bits)


# crossings

def triangle():
    time = np.arange(0, 9) * 0.5e-9
    voltage = np.tile([0.0, 1.0], 5)[:9]
    return time, voltage


def test_crossings_keep_rise_and_fall_apart():
    time, voltage = triangle()
    rises = measure.crossing_times(time, voltage, 0.25, "rise")
    falls = measure.crossing_times(time, voltage, 0.25, "fall")
    assert np.allclose(rises, np.array([0.125, 1.125, 2.125, 3.125]) * 1e-9, rtol=0, atol=1e-18)
    assert np.allclose(falls, np.array([0.875, 1.875, 2.875, 3.875]) * 1e-9, rtol=0, atol=1e-18)
    both = measure.crossing_times(time, voltage, 0.25)
    assert np.allclose(both, np.sort(np.concatenate((rises, falls))), rtol=0, atol=1e-18)


def test_crossing_on_a_sample_counts_once():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    voltage = np.array([0.0, 0.5, 1.0, 0.5])
    assert np.array_equal(measure.crossing_times(time, voltage, 0.5, "rise"), [1.0])
    assert measure.crossing_times(time, voltage, 0.5, "fall").size == 0


def test_crossings_reject_a_bad_edge_name():
    time, voltage = triangle()
    with pytest.raises(ValueError):
        measure.crossing_times(time, voltage, 0.25, "up")


def test_duty_cycle_of_a_pulse_train():
    period = 1 / 6e9
    high_fraction = 0.4
    edges = []
    for k in range(6):
        start = k * period
        edges += [(start, 0.0), (start + 2e-12, 0.7),
                  (start + high_fraction * period, 0.7),
                  (start + high_fraction * period + 2e-12, 0.0)]
    time, voltage = np.array(edges).T
    assert measure.duty_cycle(time, voltage, 0.35) == pytest.approx(high_fraction, abs=1e-9)
    assert measure.duty_cycle(time, 0.7 - voltage, 0.35) == pytest.approx(
        1 - high_fraction, abs=1e-9)
    with pytest.raises(ValueError):
        measure.duty_cycle(time[:4], voltage[:4], 0.35)
