import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from petrel import measure, spice  # noqa: E402
from test_divider_bench import differences, expanded, statements  # noqa: E402

UI = lane.UI
WORD = lane.WORD
PS = 1e-12
FEMTO = 1e-15
VDD = 0.7
LOW = 0.02
HIGH = 0.26


def nrz(bits, first_bit_time, rise_ui, low=LOW, high=HIGH, stop=None, start=0.0):
    """Piecewise-linear NRZ wave, bit k from first_bit_time + k UI, linear edges centred on the boundaries."""
    values = np.where(np.asarray(bits) == 1, high, low)
    times, levels = [start], [values[0]]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            boundary = first_bit_time + k * UI
            times += [boundary - rise_ui * UI / 2, boundary + rise_ui * UI / 2]
            levels += [values[k - 1], values[k]]
    end = stop if stop is not None else first_bit_time + (len(values) + 1) * UI
    times.append(end)
    levels.append(values[-1])
    return np.array(times), np.array(levels, dtype=float)


def square_clock(rises, period, edge, stop, high=VDD):
    """A clock whose rising crossings of high/2 fall on the given times."""
    times, levels = [0.0], [0.0]
    for rise in rises:
        times += [rise - edge / 2, rise + edge / 2, rise + period / 2 - edge / 2, rise + period / 2 + edge / 2]
        levels += [0.0, high, high, 0.0]
    times.append(stop)
    levels.append(0.0)
    return np.array(times), np.array(levels)


def pwl_points(text):
    assert text.startswith("V = pwl(time, ") and text.endswith(")")
    fields = [field.strip() for field in text[len("V = pwl(time, "):-1].split(",")]
    return [float(t) for t in fields[0::2]], fields[1::2]


# bit sources

def test_bit_pwl_levels_and_edges():
    times, levels = pwl_points(lane.bit_pwl([0, 1, 1, 0], 100 * PS, 10 * PS, 2 * PS, "vdd"))
    expected = [0.0, 109, 111, 129, 131, 140 + 1000]
    assert np.allclose(np.array(times) / PS, expected, rtol=0, atol=1e-3)
    assert levels == ["{vdd*0}", "{vdd*0}", "{vdd*1}", "{vdd*1}", "{vdd*0}", "{vdd*0}"]


def test_bit_pwl_starts_high_and_takes_numpy_bits():
    times, levels = pwl_points(lane.bit_pwl(np.array([1, 0], dtype=np.int8), 0.5e-9, UI, 20 * PS, "0.3100"))
    assert np.allclose(np.array(times) / PS, [0.0, 500 + UI / PS - 10, 500 + UI / PS + 10, 500 + 2 * UI / PS + 1000],
                       rtol=0, atol=0.05)
    assert levels == ["{0.3100*1}", "{0.3100*1}", "{0.3100*0}", "{0.3100*0}"]


def test_bit_pwl_edges_late_in_the_stimulus():
    stimulus = lane.Stimulus(1.0e-9)
    times, _ = pwl_points(lane.bit_pwl([0] * 21 + [1], stimulus.launch, WORD, lane.DATA_EDGE, "vdd"))

    # five significant digits round the edge to 1 ps steps beyond 10 ns
    edge = stimulus.launch + 21 * WORD
    assert times[1] > 10e-9
    assert np.allclose(np.array(times[1:3]) / PS, [(edge - lane.DATA_EDGE / 2) / PS, (edge + lane.DATA_EDGE / 2) / PS],
                       rtol=0, atol=0.5)


def test_bit_pwl_holds_a_constant_sequence():
    times, levels = pwl_points(lane.bit_pwl([1, 1, 1], 0.0, UI, 10 * PS, "vdd"))
    assert len(times) == 2 and levels == ["{vdd*1}", "{vdd*1}"]


def test_bit_pwl_rejects_no_bits():
    with pytest.raises(IndexError):
        lane.bit_pwl([], 0.0, UI, 10 * PS, "vdd")


# delay code choice


# received words

def received_waves(words, first_rise, change_after_rise=0.4 * WORD, stop_words=2):
    """clk_1g5 rising at first_rise + n words, with word n on q0..q7 from change_after_rise past rise n - 1."""
    count = len(words)
    rises = first_rise + np.arange(count) * WORD
    stop = first_rise + (count + stop_words) * WORD
    time, clock = square_clock(rises, WORD, 20 * PS, stop)
    waves = {"time": np.linspace(0.0, stop, 40001)}
    waves["clk_1g5"] = np.interp(waves["time"], time, clock)
    for i in range(8):
        times, levels, level = [0.0], [0.0], 0
        for n, word in enumerate(words):
            if word[i] != level:
                at = rises[n] - WORD + change_after_rise
                times += [at - 5 * PS, at + 5 * PS]
                levels += [level * VDD, word[i] * VDD]
                level = word[i]
        times.append(stop)
        levels.append(level * VDD)
        waves[f"q{i}"] = np.interp(waves["time"], times, levels)
    return waves


def word_list(count):
    words = [[1 if i == n % 8 else 0 for i in range(8)] for n in range(count)]
    for n in range(0, count, 3):
        words[n][7 - n % 8] = 1
    return words


def test_received_bits_in_wire_order():
    words = word_list(10)
    waves = received_waves(words, 2e-9)
    bits = lane.received_bits(waves, VDD, 2e-9 + WORD / 2)
    expected = np.array([bit for word in words[1:] for bit in word])
    assert bits.tolist() == expected.tolist()


@pytest.mark.parametrize("phase_words", [1.05, 1.5, 1.95])
def test_the_stop_holds_every_data_bit_at_the_largest_shift(phase_words):
    stimulus = lane.Stimulus(1.0e-9)
    first = stimulus.strobe_start + phase_words * WORD
    count = int(np.floor((stimulus.stop - first) / WORD)) + 1
    rng = np.random.default_rng(5)
    received = rng.integers(0, 2, 8 * count)
    lead = 8 * lane.LEAD_WORDS
    received[lead + lane.MAX_SHIFT:lead + lane.MAX_SHIFT + 128] = stimulus.data_bits
    found = measure.compare_bits(stimulus.data_bits, lane.compared_received(received), lane.MAX_SHIFT)
    assert (found.errors, found.compared, found.shift) == (0, 128, lane.MAX_SHIFT)


def test_the_stop_is_three_words_after_the_data():
    stimulus = lane.Stimulus(1.0e-9)
    words = lane.IDLE_WORDS + lane.LEAD_WORDS + lane.DATA_WORDS + 3
    assert stimulus.stop - stimulus.launch == pytest.approx(words * WORD, abs=1e-15)
    assert stimulus.total == 26 and len(stimulus.wire_bits) == 208


# burst start

def rtl_pattern(name):
    """A strobe word of petrel_tx, bit 0 first, from its localparam."""
    text = (ROOT / "rtl" / "petrel_tx.sv").read_text()
    found = re.findall(rf"localparam logic \[7:0\] {name} = 8'b([01_]+);", text)
    assert len(found) == 1
    digits = found[0].replace("_", "")
    return [int(digit) for digit in reversed(digits)]


def test_strobe_words_are_those_of_petrel_tx():
    assert lane.STROBE_FIRST == rtl_pattern("STROBE_FIRST")
    assert lane.STROBE == rtl_pattern("STROBE")
    assert lane.STROBE_FIRST == [0, 0, 0, 0, 0, 0, 1, 0]


def test_the_strobe_starts_two_bits_ahead_of_a_low_lead():
    stimulus = lane.Stimulus(1.0e-9)
    strobe = np.array([bit for word in stimulus.strobe for bit in word])
    lead = 8 * lane.IDLE_WORDS
    first_data = 8 * (lane.IDLE_WORDS + lane.LEAD_WORDS)
    assert np.flatnonzero(strobe)[0] == lead - 2
    assert strobe[lead - 2:].tolist() == [1, 0] * ((len(strobe) - lead + 2) // 2)
    assert not np.any(stimulus.wire_bits[:first_data])
    assert stimulus.wire_bits[first_data:first_data + 128].tolist() == stimulus.data_bits.tolist()
    assert stimulus.first_data == lane.IDLE_WORDS + lane.LEAD_WORDS
    assert stimulus.data_start - stimulus.strobe_start == pytest.approx(lane.LEAD_WORDS * WORD, abs=1e-15)
    assert stimulus.strobe_start - stimulus.strobe_sent == pytest.approx(WORD, abs=1e-15)


def test_the_lead_is_a_whole_number_of_logic_words():
    assert lane.LOGIC_WORD == pytest.approx(1333.333e-12, abs=1e-15)
    assert (lane.LEAD_WORDS * lane.WORD / lane.LOGIC_WORD) == pytest.approx(round(lane.LEAD_WORDS / 2), abs=1e-12)
    assert lane.LEAD_WORDS > 0


# compared bits

def test_compared_received_drops_the_lead():
    lead = 8 * lane.LEAD_WORDS
    received = np.arange(lead + 8 * lane.DATA_WORDS + 24) % 2
    received[lead] = 7
    kept = lane.compared_received(received)
    assert len(kept) == 8 * lane.DATA_WORDS + 24 and kept[0] == 7


def test_compared_received_finds_the_data_behind_the_lead():
    stimulus = lane.Stimulus(1.0e-9)
    lead = 8 * lane.LEAD_WORDS
    received = np.ones(lead + 5 + 128 + lane.MAX_SHIFT, dtype=int)
    received[lead + 5:lead + 5 + 128] = stimulus.data_bits
    found = measure.compare_bits(stimulus.data_bits, lane.compared_received(received), lane.MAX_SHIFT)
    assert (found.errors, found.compared, found.shift) == (0, 128, 5)


def test_compared_received_fails_on_too_few_bits():
    with pytest.raises(spice.SimulationError, match="fewer"):
        lane.compared_received(np.zeros(8 * (lane.LEAD_WORDS + lane.DATA_WORDS) - 1, dtype=int))


def test_first_decision_after_the_start_plus_the_aperture():
    rises = np.array([0.05e-9, 2.0e-9, 2.0e-9 + 2 * UI])
    time, clock = square_clock(rises, 2 * UI, 10 * PS, 3e-9)
    found = lane.first_decision(time, clock, VDD, 1.0e-9, 12 * PS)
    assert found == pytest.approx(2.0e-9 + 12 * PS, abs=0.01 * PS)
    assert lane.first_decision(time, clock, VDD, 2.1e-9, 0.0) == pytest.approx(2.0e-9 + 2 * UI, abs=0.01 * PS)


def test_first_decision_of_a_clock_that_idles_high():
    time = np.array([0.0, 0.1e-9, 2.0e-9, 2.01e-9, 2.0e-9 + UI, 2.01e-9 + UI, 3e-9])
    clock = np.array([0.0, VDD, VDD, 0.0, 0.0, VDD, VDD])
    found = lane.first_decision(time, clock, VDD, 1.0e-9, 0.0)
    assert found == pytest.approx(2.005e-9 + UI, abs=0.01 * PS)


@pytest.mark.parametrize("level", [0.0, VDD])
def test_first_decision_fails_without_a_rise_after_the_start(level):
    time = np.linspace(0, 3e-9, 301)
    clock = np.where(time < 0.1e-9, 0.0, level)
    with pytest.raises(spice.SimulationError):
        lane.first_decision(time, clock, VDD, 1.0e-9, 0.0)


def slicer_clocks(first, phase_a, phase_b, count, skip_a=0, skip_b=0, stop=None):
    """Clocks rising every 2 UI, a on even bits at phase_a and b on odd bits at phase_b, less skipped rises."""
    stop = stop or first + (2 * count + 4) * UI
    time = np.arange(0, stop, 0.1 * PS)
    clocks = []
    for parity, phase, skip in ((0, phase_a, skip_a), (1, phase_b, skip_b)):
        rises = first + (2 * np.arange(skip, count) + parity + phase) * UI
        clock_time, clock = square_clock(rises, 2 * UI, 5 * PS, stop)
        clocks.append(np.interp(time, clock_time, clock))
    return time, clocks


def test_compared_instants_interleave_both_slicers():
    first = 1.0e-9
    bits = [0] * 40
    time, clocks = slicer_clocks(first, 0.4, 0.6, 20)
    aperture = 3 * PS
    found = lane.compared_instants(time, clocks, VDD, bits, first, aperture, 8, 24)
    index = np.arange(8, 32)
    expected = first + (index + np.where(index % 2 == 0, 0.4, 0.6)) * UI + aperture
    assert np.allclose(found / PS, expected / PS, atol=0.01)


def test_compared_instants_fail_on_a_bit_that_no_slicer_samples():
    first = 1.0e-9
    time, clocks = slicer_clocks(first, 0.4, 0.6, 20, skip_b=5)
    with pytest.raises(spice.SimulationError, match="compared bit 1 "):
        lane.compared_instants(time, clocks, VDD, [0] * 40, first, 0.0, 8, 24)
    found = lane.compared_instants(time, clocks, VDD, [0] * 40, first, 0.0, 10, 24)
    assert found[0] == pytest.approx(first + 10.4 * UI, abs=0.01 * PS)


def test_compared_instants_fail_on_a_bit_sampled_twice():
    first = 1.0e-9
    time, clocks = slicer_clocks(first, 0.4, -0.8, 20)
    with pytest.raises(spice.SimulationError, match="twice"):
        lane.compared_instants(time, clocks, VDD, [0] * 40, first, 0.0, 8, 24)


@pytest.mark.parametrize("first, count", [(-1, 10), (8, 0), (30, 11)])
def test_compared_instants_refuse_bits_outside_the_eye(first, count):
    time, clocks = slicer_clocks(1.0e-9, 0.4, 0.6, 20)
    with pytest.raises(ValueError):
        lane.compared_instants(time, clocks, VDD, [0] * 40, 1.0e-9, 0.0, first, count)


@pytest.mark.parametrize("decisions", [(3.000e-9, 3.060e-9), (3.060e-9, 3.000e-9)])
def test_decision_distance_from_the_later_decision(decisions):
    instants = 3.060e-9 + np.array([1500, 1583.3, 1666.7]) * PS
    distance, early = lane.decision_distance(instants, decisions)
    assert distance == pytest.approx(1500 * PS, abs=1e-3 * PS)
    assert early == 0


@pytest.mark.parametrize("decisions", [(2.993e-9, 3.060e-9), (3.060e-9, 2.993e-9)])
def test_decision_distance_counts_bits_sampled_early(decisions):
    instants = np.array([2.993e-9, 3.040e-9, 3.070e-9, 3.140e-9])
    distance, early = lane.decision_distance(instants, decisions)
    assert distance == pytest.approx(-67 * PS, abs=1e-3 * PS)
    assert early == 2


@pytest.mark.parametrize("instants, decisions", [([], [1e-9]), ([1e-9], []), ([np.nan], [1e-9]),
                                                 ([2e-9], [1e-9, np.nan])])
def test_decision_distance_fails_on_missing_or_garbled_times(instants, decisions):
    with pytest.raises(ValueError):
        lane.decision_distance(instants, decisions)


def test_lead_failures_at_one_logic_word():
    assert lane.lead_failures(lane.LOGIC_WORD + 1 * PS, 0) == []
    short, = lane.lead_failures(lane.LOGIC_WORD - 1 * PS, 0)
    assert "1332.3 ps" in short
    early, = lane.lead_failures(2 * lane.LOGIC_WORD, 3)
    assert early.startswith("3 compared bits")
    assert len(lane.lead_failures(-67 * PS, 1)) == 2
    assert len(lane.lead_failures(float("nan"), 0)) == 1


def test_received_bits_from_the_first_rise_after_the_start():
    words = word_list(10)
    waves = received_waves(words, 2e-9)
    bits = lane.received_bits(waves, VDD, 2e-9 + 4.5 * WORD)
    assert bits.tolist() == [bit for word in words[5:] for bit in word]


@pytest.mark.parametrize("level", [0.0, VDD])
def test_received_bits_fail_without_a_clock(level):
    waves = received_waves(word_list(10), 2e-9)
    waves["clk_1g5"] = np.full_like(waves["time"], level)
    with pytest.raises(spice.SimulationError, match="did not run"):
        lane.received_bits(waves, VDD, 0.0)


def test_received_bits_fail_with_three_rises():
    waves = received_waves(word_list(10), 2e-9)
    with pytest.raises(spice.SimulationError):
        lane.received_bits(waves, VDD, 2e-9 + 6.5 * WORD)


def test_received_bits_need_every_output():
    waves = received_waves(word_list(10), 2e-9)
    del waves["q5"]
    with pytest.raises(KeyError):
        lane.received_bits(waves, VDD, 0.0)


# eye at the slicer input

def far_end(stimulus, delay_ui, rise_ui):
    first = stimulus.launch + delay_ui * UI
    time, voltage = nrz(stimulus.wire_bits, first, rise_ui, stop=stimulus.stop)
    return {"time": time, "data_far": voltage}, first


@pytest.mark.parametrize("delay_ui", [3.37, 11.81])
@pytest.mark.parametrize("threshold", [LOW + 0.25 * (HIGH - LOW), LOW + 0.75 * (HIGH - LOW)])
def test_wire_eye_finds_the_known_alignment(delay_ui, threshold):
    stimulus = lane.Stimulus(1.0e-9)
    waves, first = far_end(stimulus, delay_ui, 0.4)
    eye, start, bits = lane.wire_eye(waves, stimulus, threshold)
    before = stimulus.first_data - 1
    assert len(bits) == 8 * (lane.DATA_WORDS + 2)
    assert bits.tolist() == stimulus.wire_bits[8 * before:8 * (before + lane.DATA_WORDS + 2)].tolist()
    assert not np.any(bits[:8]) and bits[8:136].tolist() == stimulus.data_bits.tolist()
    assert (start - (first + 8 * before * UI)) / UI == pytest.approx(0.0, abs=0.02)
    assert eye.height_v * 1e3 == pytest.approx((HIGH - LOW) * 1e3, abs=1e-6)

    # threshold a quarter of the swing from a rail, linear edges of 0.4 UI: 1 - 0.5 * 0.4
    assert eye.width_ui == pytest.approx(0.8, abs=0.02)


def test_wire_eye_width_follows_the_edge_time():
    stimulus = lane.Stimulus(1.0e-9)
    waves, _ = far_end(stimulus, 5.5, 0.8)
    eye, _, _ = lane.wire_eye(waves, stimulus, LOW + 0.25 * (HIGH - LOW))
    assert eye.width_ui == pytest.approx(0.6, abs=0.02)


def test_wire_eye_fails_on_a_waveform_cut_short():
    stimulus = lane.Stimulus(1.0e-9)
    waves, _ = far_end(stimulus, 3.0, 0.4)
    keep = waves["time"] < stimulus.data_start + 6 * WORD
    with pytest.raises(spice.SimulationError, match="no alignment"):
        lane.wire_eye({name: wave[keep] for name, wave in waves.items()}, stimulus, 0.14)


def test_wire_eye_fails_when_the_threshold_is_never_crossed():
    stimulus = lane.Stimulus(1.0e-9)
    waves, _ = far_end(stimulus, 3.0, 0.4)
    with pytest.raises(ValueError):
        lane.wire_eye(waves, stimulus, HIGH + 0.05)


# energy

def supply_waves(stimulus, currents):
    """ngspice's sign: a supply that delivers current reports it negative."""
    time = np.linspace(0.0, stimulus.stop, 2001)
    waves = {"time": time}
    for name, value in currents.items():
        waves[f"i_{name}"] = np.full_like(time, -value)
    return waves


def test_lane_energy_with_constant_currents():
    stimulus = lane.Stimulus(1.0e-9)
    currents = {"vdd_tx": 1.0e-3, "vdd_rx": 0.4e-3, "vdds_tx": 2.0e-3, "vdds_rx": 0.8e-3}
    total, parts = lane.lane_energy(supply_waves(stimulus, currents), stimulus, VDD)

    # a constant current over whole bits costs I * V * UI per bit
    for name, value in currents.items():
        assert parts[name] / FEMTO == pytest.approx(value * VDD * UI / FEMTO, rel=1e-9)
    expected = VDD * UI * (1.0e-3 + 0.4e-3 + (2.0e-3 + 0.8e-3) / 8)
    assert total / FEMTO == pytest.approx(expected / FEMTO, rel=1e-9)
    assert total / FEMTO == pytest.approx(102.083333, rel=1e-6)


def test_lane_energy_weighs_the_strobe_supplies_by_an_eighth():
    stimulus = lane.Stimulus(1.0e-9)
    data_heavy = {"vdd_tx": 2.0e-3, "vdd_rx": 0.5e-3, "vdds_tx": 1.0e-3, "vdds_rx": 0.5e-3}
    strobe_heavy = {"vdd_tx": 1.0e-3, "vdd_rx": 0.5e-3, "vdds_tx": 2.0e-3, "vdds_rx": 0.5e-3}
    first, _ = lane.lane_energy(supply_waves(stimulus, data_heavy), stimulus, VDD)
    second, _ = lane.lane_energy(supply_waves(stimulus, strobe_heavy), stimulus, VDD)
    assert first / (VDD * UI * 1e-3) == pytest.approx(2.6875, rel=1e-9)
    assert second / (VDD * UI * 1e-3) == pytest.approx(1.8125, rel=1e-9)

    receiver = {"vdd_tx": 0.5e-3, "vdd_rx": 2.0e-3, "vdds_tx": 0.5e-3, "vdds_rx": 1.0e-3}
    total, _ = lane.lane_energy(supply_waves(stimulus, receiver), stimulus, VDD)
    assert total / (VDD * UI * 1e-3) == pytest.approx(2.6875, rel=1e-9)


def test_lane_energy_counts_only_its_window():
    stimulus = lane.Stimulus(1.0e-9)
    currents = {name: 1.0e-3 for name in lane.SUPPLIES}
    waves = supply_waves(stimulus, currents)
    before = waves["time"] < stimulus.data_start + 2 * WORD
    waves["i_vdd_tx"] = np.where(before, -50e-3, waves["i_vdd_tx"])
    total, _ = lane.lane_energy(waves, stimulus, VDD)
    assert total / (VDD * UI * 1e-3) == pytest.approx(2.25, rel=1e-9)


def test_lane_energy_rejects_a_supply_that_takes_power():
    stimulus = lane.Stimulus(1.0e-9)
    waves = supply_waves(stimulus, {name: 1.0e-3 for name in lane.SUPPLIES})
    waves["i_vdd_rx"] = -waves["i_vdd_rx"]
    with pytest.raises(ValueError, match="sign"):
        lane.lane_energy(waves, stimulus, VDD)


def test_lane_energy_rejects_a_short_waveform():
    stimulus = lane.Stimulus(1.0e-9)
    waves = supply_waves(stimulus, {name: 1.0e-3 for name in lane.SUPPLIES})
    keep = waves["time"] < stimulus.data_start + 8 * WORD
    with pytest.raises(ValueError, match="outside"):
        lane.lane_energy({name: wave[keep] for name, wave in waves.items()}, stimulus, VDD)


def test_lane_energy_needs_every_supply():
    stimulus = lane.Stimulus(1.0e-9)
    waves = supply_waves(stimulus, {name: 1.0e-3 for name in lane.SUPPLIES[:3]})
    with pytest.raises(KeyError):
        lane.lane_energy(waves, stimulus, VDD)


# sampling phase

def clock_waves(first_rise, count=30):
    rises = first_rise + np.arange(count) * 2 * UI
    time, clock = square_clock(rises, 2 * UI, 15 * PS, rises[-1] + 4 * UI)
    return {"time": time, "sclk": clock}


def eye_at(centre):
    return measure.Eye(0.2, centre, 0.6, centre)


@pytest.mark.parametrize("centre, clock_phase, offset", [(0.45, 0.65, 0.2), (0.45, 0.25, -0.2),
                                                         (0.9, 0.1, 0.2), (0.1, 0.9, -0.2)])
def test_sampling_offset_from_the_eye_centre(centre, clock_phase, offset):
    first_bit = 1.0e-9
    aperture = 10 * PS
    waves = clock_waves(first_bit + 5 * UI + clock_phase * UI - aperture)
    found = lane.sampling_offset(waves, VDD, eye_at(centre), first_bit, aperture, 0.0)
    assert found == pytest.approx(offset, abs=1e-6)


def test_sampling_offset_moves_with_the_aperture():
    first_bit = 1.0e-9
    waves = clock_waves(first_bit + 5.5 * UI)
    early = lane.sampling_offset(waves, VDD, eye_at(0.5), first_bit, 0.0, 0.0)
    late = lane.sampling_offset(waves, VDD, eye_at(0.5), first_bit, 0.1 * UI, 0.0)
    assert early == pytest.approx(0.0, abs=1e-6)
    assert late == pytest.approx(0.1, abs=1e-6)


def test_sampling_offset_ignores_edges_before_the_start():
    first_bit = 1.0e-9
    rises = np.concatenate(([first_bit + 1.9 * UI, first_bit + 3.9 * UI],
                            first_bit + 9.7 * UI + np.arange(20) * 2 * UI))
    time, clock = square_clock(rises, 2 * UI, 15 * PS, rises[-1] + 4 * UI)
    waves = {"time": time, "sclk": clock}
    found = lane.sampling_offset(waves, VDD, eye_at(0.5), first_bit, 0.0, first_bit + 8 * UI)
    assert found == pytest.approx(0.2, abs=1e-6)
    everything = lane.sampling_offset(waves, VDD, eye_at(0.5), first_bit, 0.0, 0.0)
    assert everything == pytest.approx((20 * 0.2 + 2 * 0.4) / 22, abs=1e-6)


@pytest.mark.filterwarnings("ignore:Mean of empty slice", "ignore:invalid value encountered")
def test_sampling_offset_fails_without_a_clock():
    waves = clock_waves(1.0e-9)
    waves["sclk"] = np.zeros_like(waves["time"])
    with pytest.raises((spice.SimulationError, ValueError)):
        lane.sampling_offset(waves, VDD, eye_at(0.5), 1.0e-9, 0.0, 0.0)


# driver edge after a supply ramp

def ramped_driver(ramp_stop, edge_at, edge, high):
    """Output that bumps to 15% of high during the supply ramp, settles low, then rises linearly at edge_at."""
    time = np.array([0.0, ramp_stop, 2 * ramp_stop, edge_at, edge_at + edge / 0.8, 1.2e-9])
    levels = np.array([0.0, 0.15 * high, 0.0, 0.0, high, high])
    return time, levels


@pytest.mark.parametrize("edge", [10 * PS, 25 * PS])
def test_rise_time_ignores_the_supply_ramp(edge):
    time, levels = ramped_driver(100 * PS, lane.DRIVER_EDGE_AT, edge, 0.3)
    assert lane.rise_time(time, levels, 0.3, lane.DRIVER_EDGE_AT) == pytest.approx(edge, rel=1e-6)


def test_rise_time_counts_from_ten_percent_after_the_start():
    time = np.array([0.0, 400 * PS, 420 * PS, 1e-9])
    levels = np.array([0.0, 0.0, 0.3, 0.3])
    assert lane.rise_time(time, levels, 0.3, 100 * PS) == pytest.approx(16 * PS, rel=1e-6)


def test_rise_time_fails_without_an_edge_after_the_start():
    time = np.array([0.0, 50 * PS, 1e-9])
    levels = np.array([0.0, 0.3, 0.3])
    with pytest.raises(spice.SimulationError):
        lane.rise_time(time, levels, 0.3, 100 * PS)


def test_pwl_rejects_time_points_that_do_not_increase():
    with pytest.raises(ValueError):
        lane.pwl([0.0, 2e-12, 1e-12], ["0", "1", "0"])
    with pytest.raises(ValueError):
        lane.pwl([0.0, 1e-12, 1e-12], ["0", "1", "0"])


def test_a_non_increasing_pwl_fails_the_run(tmp_path):
    deck = "\n".join(["* non-increasing pwl", "V1 a 0 pwl(0 0 1n 1 0.5n 0.5 2n 0)", "R1 a 0 1k",
                      ".control", "tran 10p 3n", "quit", ".endc", ".end", ""])
    with pytest.raises(spice.SimulationError, match="(?i)pwl"):
        spice.run(deck, tmp_path, name="pwl")


def test_a_b_source_with_non_increasing_times_fails_the_run(tmp_path):
    deck = "\n".join(["* non-increasing b source", "B1 a 0 V = pwl(time, 0, 0, 1n, 1, 0.5n, 0.5, 2n, 0)", "R1 a 0 1k",
                      ".control", "tran 10p 3n", "quit", ".endc", ".end", ""])
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, name="pwl")


# clock source

def pulse_value(time, high, delay, rise, fall, width, period):
    """SPICE's pulse(0 high delay rise fall width period)."""
    phase = np.where(time < delay, -1.0, np.mod(time - delay, period))
    return np.select([phase < 0, phase < rise, phase < rise + width, phase < rise + width + fall],
                     [0.0, high * phase / rise, high, high * (1 - (phase - rise - width) / fall)], 0.0)


def test_clock_source_is_the_timing_deck_pulse():
    assert ".include clock.sp" in lane.TIMING_DECK.read_text().splitlines()
    line, = [line for line in lane.timing_clock_text().splitlines() if line.startswith("Vclk")]
    fields = line[line.index("pulse(") + 6:-1].split()
    assert fields[:2] == ["0", "{vdd}"]
    delay, rise, fall, width, period = (float(field) for field in fields[2:])
    stop = 16.2e-9
    source = lane.clock_source(stop)
    assert source.startswith("Bclk clksrc 0 ")
    times, levels = pwl_points(source[len("Bclk clksrc 0 "):])
    assert times[-1] >= stop
    values = np.array([0.7 if level == "{vdd}" else float(level) for level in levels])
    probe = np.linspace(0, stop, 200001)
    assert np.max(np.abs(np.interp(probe, times, values) - pulse_value(probe, 0.7, delay, rise, fall, width,
                                                                       period))) < 1e-6


def test_clock_source_stops_after_the_last_period_it_needs():
    short, _ = pwl_points(lane.clock_source(1e-9)[len("Bclk clksrc 0 "):])
    longer, _ = pwl_points(lane.clock_source(2e-9)[len("Bclk clksrc 0 "):])
    assert 1e-9 <= short[-1] < 1e-9 + 2 * UI
    assert len(longer) - len(short) == 4 * 6


def test_lane_deck_sets_no_breakpoints_beyond_supplies_and_resets(deck_folder):
    folder, _ = deck_folder
    stimulus = lane.Stimulus(1.2345e-9)
    codes = {"dly": 1, "duty": 2, "trim_a": 0, "trim_b": 0}
    lane.write_lane_inputs("tt_25c", folder, stimulus, codes, (0.3, 50.0, 14e-12), stimulus.launch, TX_PINS, RX_PINS)
    (folder / "lane.sp").write_text(lane.LANE_DECK.read_text())
    lines = statements(expanded(folder, "lane.sp"))
    timed = [line for line in lines if line[0] in "vViI" and ("pwl(" in line.lower() or "pulse(" in line.lower())]
    assert {line.split()[0].lower() for line in timed} == {"vvdd_tx", "vvdds_tx", "vvdd_rx", "vvdds_rx", "vvdd_others",
                                                           "vrst", "vdivrst"}
    assert all(len(line[line.index("(") + 1:-1].split()) <= 6 for line in timed)
    sources = [line.split()[0] for line in lines if line.startswith("B")]
    assert sorted(sources) == sorted(["Bclk", "Ba1", "Ba2"] + [f"B{group}{index}" for group in "ds" for index in range(8)])


def test_lane_deck_saves_exactly_the_vectors_it_writes():
    deck = lane.LANE_DECK.read_text()
    saved, = [line.split()[1:] for line in deck.splitlines() if line.startswith("save ")]
    written = spice.written_vectors(deck, "lane.txt")
    wanted = [vector[2:-1] if vector.startswith("v(") else vector[2:-1] + "#branch" for vector in written]
    assert saved == wanted
    assert len(written) == len(lane.TRACE) + len(lane.SUPPLIES)


# lane cost

def test_recorded_cpu_reads_the_lane_record(tmp_path):
    (tmp_path / "lane_cpu.txt").write_text("812.34\n")
    assert lane.recorded_cpu(tmp_path / "lane_cpu.txt") == pytest.approx(812.34)


@pytest.mark.parametrize("text", [None, "", "fast\n", "0\n", "-3.5\n"])
def test_recorded_cpu_fails_without_a_positive_record(tmp_path, text):
    if text is not None:
        (tmp_path / "lane_cpu.txt").write_text(text)
    with pytest.raises(spice.SimulationError):
        lane.recorded_cpu(tmp_path / "lane_cpu.txt")


def test_time_points_from_the_log():
    log = "Initial Transient Solution\n\nNo. of Data Rows : 11395\nngspice-45 done\n"
    assert lane.time_points(log) == 11395


@pytest.mark.parametrize("log", ["ngspice-45 done\n", "No. of Data Rows : 12\nNo. of Data Rows : 13\n",
                                 "No. of Data Rows : many\n"])
def test_time_points_fail_without_exactly_one_count(log):
    with pytest.raises(spice.SimulationError):
        lane.time_points(log)


# eye at a slicer's own instants

def sampled_wave(bits, first_bit_time, levels):
    """A wave that holds levels[k] over bit k, on a 0.1 ps grid."""
    time = np.arange(0, first_bit_time + (len(bits) + 1) * UI, 0.1 * PS)
    index = np.clip(np.floor((time - first_bit_time) / UI).astype(int), 0, len(levels) - 1)
    return time, np.asarray(levels, dtype=float)[index]


@pytest.mark.parametrize("low_one, high_zero", [(0.20, 0.05), (0.15, 0.09)])
def test_slicer_eye_is_the_lowest_one_less_the_highest_zero(low_one, high_zero):
    bits = [1, 0, 1, 1, 0, 0, 1, 0, 1, 0]
    levels = [0.3 if b else 0.0 for b in bits]
    levels[2], levels[5] = low_one, high_zero
    first = 1e-9
    time, voltage = sampled_wave(bits, first, levels)

    # a clock rising every UI in mid-bit, less the aperture
    aperture = 10 * PS
    rises = first + (np.arange(len(bits)) + 0.5) * UI - aperture
    clock_time, clock = square_clock(rises, UI, 5 * PS, time[-1])
    clock = np.interp(time, clock_time, clock)
    found = lane.slicer_eye(time, voltage, clock, VDD, bits, first, 0.1, aperture)
    assert found == pytest.approx((low_one - 0.1) - (high_zero - 0.1), abs=1e-9)


def test_slicer_eye_samples_only_its_own_instants():
    bits = [1, 0, 1, 0, 1, 0]
    levels = [0.3, 0.0, 0.3, 0.25, 0.3, 0.0]
    first = 1e-9
    time, voltage = sampled_wave(bits, first, levels)
    rises = first + (np.array([0, 2, 4]) + 0.5) * UI
    clock_time, clock = square_clock(rises, UI, 5 * PS, time[-1])
    clock = np.interp(time, clock_time, clock)

    # the bad zero at bit 3 lies between this slicer's instants, so only even bits count,
    # and those are all ones
    with pytest.raises(spice.SimulationError):
        lane.slicer_eye(time, voltage, clock, VDD, bits, first, 0.1, 0.0)


def test_slicer_eye_fails_when_no_instant_lands_on_the_bits():
    bits = [1, 0]
    time, voltage = sampled_wave(bits, 1e-9, [0.3, 0.0])
    clock = np.zeros_like(time)
    with pytest.raises(spice.SimulationError):
        lane.slicer_eye(time, voltage, clock, VDD, bits, 1e-9, 0.1, 0.0)


# eye of the bits that each slicer samples

def parity_wave(bits, first, long_ps):
    """NRZ with even bits long_ps over a UI and odd bits as much under, linear 10 ps edges."""
    starts = first + np.arange(len(bits)) * UI + np.where(np.arange(len(bits)) % 2 == 1, long_ps * PS, 0.0)
    time = np.arange(0, first + (len(bits) + 1) * UI, 0.1 * PS)
    index = np.clip(np.searchsorted(starts, time, side="right") - 1, 0, len(bits) - 1)
    voltage = np.where(np.asarray(bits)[index] == 1, HIGH, LOW)
    return time, np.convolve(voltage, np.ones(100) / 100, mode="same")


@pytest.mark.parametrize("long_ps", [8.0, -8.0])
def test_own_bits_eye_takes_the_parity_of_its_instants(long_ps):
    bits = measure.prbs7(127)
    first = 1e-9
    time, voltage = parity_wave(bits, first, long_ps)
    threshold = (LOW + HIGH) / 2
    for clock_phase, parity in ((0.4, 0), (1.6, 1)):
        rises = first + (np.arange(2, 60) * 2 + clock_phase) * UI
        clock_time, clock = square_clock(rises, 2 * UI, 5 * PS, time[-1])
        clock = np.interp(time, clock_time, clock)
        found, eye, phase = lane.own_bits_eye(time, voltage, clock, VDD, bits, first, threshold, 0.0)
        assert found == parity
        # the longer parity fills the folded UI; the shorter one loses the excess at one end
        short = 1 if long_ps > 0 else 0
        if parity != short:
            assert eye.width_ui == pytest.approx(1.0, abs=0.01)
            continue
        # its far end meets the fold's window end, which costs up to a phase step there
        excess = abs(long_ps) * PS / UI
        assert eye.width_ui == pytest.approx(1 - excess, abs=1.5 / 64)
        centre = (1 + excess) / 2 if parity == 1 else (1 - excess) / 2
        assert eye.centre_phase_ui == pytest.approx(centre, abs=1 / 64)
        assert phase == pytest.approx((clock_phase % 1.0) - centre, abs=1 / 64)


def test_own_bits_eye_fails_on_instants_of_both_parities():
    bits = measure.prbs7(127)
    first = 1e-9
    time, voltage = parity_wave(bits, first, 0.0)
    rises = first + (np.arange(4, 60) * 1.5 + 0.5) * UI
    clock_time, clock = square_clock(rises, 1.5 * UI, 5 * PS, time[-1])
    clock = np.interp(time, clock_time, clock)
    with pytest.raises(spice.SimulationError):
        lane.own_bits_eye(time, voltage, clock, VDD, bits, first, (LOW + HIGH) / 2, 0.0)


# clock edge and spacing

def trapezoid_clock(rises, period, rise_edge, fall_edge, stop, high=VDD):
    """Rises and falls as straight lines from 0 to high, each rise_edge or fall_edge long."""
    times, levels = [0.0], [0.0]
    for rise in rises:
        times += [rise, rise + rise_edge, rise + period / 2, rise + period / 2 + fall_edge]
        levels += [0.0, high, high, 0.0]
    times.append(stop)
    levels.append(0.0)
    return np.array(times), np.array(levels)


@pytest.mark.parametrize("rise_edge, fall_edge", [(20 * PS, 30 * PS), (30 * PS, 20 * PS)])
def test_clock_edge_takes_the_slower_of_rise_and_fall(rise_edge, fall_edge):
    rises = 1e-9 + np.arange(10) * 2 * UI
    time, clock = trapezoid_clock(rises, 2 * UI, rise_edge, fall_edge, rises[-1] + 4 * UI)
    assert lane.clock_edge(time, clock, VDD, 0.0) == pytest.approx(0.8 * 30 * PS, rel=1e-6)


def test_clock_edge_ignores_slow_edges_before_the_start():
    rises = 1e-9 + np.arange(10) * 2 * UI
    time, clock = trapezoid_clock(rises, 2 * UI, 20 * PS, 20 * PS, rises[-1] + 4 * UI)
    early_time, early = trapezoid_clock([0.2e-9], 2 * UI, 60 * PS, 60 * PS, 0.9e-9)
    time = np.concatenate([early_time[:-1], time[1:]])
    clock = np.concatenate([early[:-1], clock[1:]])
    assert lane.clock_edge(time, clock, VDD, 0.95e-9) == pytest.approx(16 * PS, rel=1e-6)
    assert lane.clock_edge(time, clock, VDD, 0.0) == pytest.approx(48 * PS, rel=1e-6)


def test_clock_edge_fails_for_a_clock_that_misses_the_rails():
    rises = 1e-9 + np.arange(10) * 2 * UI
    time, clock = trapezoid_clock(rises, 2 * UI, 20 * PS, 20 * PS, rises[-1] + 4 * UI, high=0.8 * VDD)
    with pytest.raises(spice.SimulationError):
        lane.clock_edge(time, clock, VDD, 0.0)


@pytest.mark.parametrize("lag", [3 * PS, -3 * PS])
def test_spacing_errors_keep_their_sign(lag):
    period = 2 * UI
    rises = 1e-9 + np.arange(10) * period
    stop = rises[-1] + 2 * period
    time = np.arange(0, stop, 0.1 * PS)
    first = np.interp(time, *square_clock(rises, period, 10 * PS, stop))
    second = np.interp(time, *square_clock(rises + period / 2 + lag, period, 10 * PS, stop))
    errors = lane.spacing_errors(time, first, second, VDD, period, 0.0)
    assert np.allclose(errors, lag, atol=0.05 * PS)


def test_spacing_errors_fail_without_pairs():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(spice.SimulationError):
        lane.spacing_errors(time, np.zeros_like(time), np.zeros_like(time), VDD, 2 * UI, 0.0)


# crosstalk alignment for the model

class FixedStimulus(lane.Stimulus):
    def __init__(self):
        super().__init__(0.5e-9)


@pytest.mark.parametrize("lag_bits", [3, 11])
def test_aggressor_offset_finds_the_driver_latency(lag_bits):
    stimulus = FixedStimulus()
    first_bit = stimulus.launch
    bits = np.concatenate([np.zeros(lag_bits, dtype=int), stimulus.wire_bits, np.zeros(16, dtype=int)])
    time, near = nrz(bits, first_bit, 0.2, low=0.0, high=0.3)
    found = lane.aggressor_offset(time, near, stimulus, first_bit)
    assert found == lag_bits


def test_aggressor_offset_fails_on_a_wire_without_the_data():
    stimulus = FixedStimulus()
    bits = np.tile([1, 1, 0], 200)
    time, near = nrz(bits, stimulus.launch, 0.2, low=0.0, high=0.3)
    with pytest.raises(spice.SimulationError):
        lane.aggressor_offset(time, near, stimulus, stimulus.launch)


@pytest.mark.parametrize("shift", lane.AGGRESSOR_SHIFTS)
def test_aggressor_bits_meet_the_data_as_without_the_lead(shift):
    stimulus = FixedStimulus()
    bits = lane.aggressor_bits(stimulus, shift)
    assert len(bits) == len(stimulus.wire_bits)
    former = np.roll(measure.prbs7(8 * (lane.IDLE_WORDS + lane.DATA_WORDS + lane.TAIL_WORDS)), shift)
    lead = 8 * lane.LEAD_WORDS
    assert bits[lead:].tolist() == former.tolist()
    assert bits[:lead].tolist() == former[-lead:].tolist()
    assert not np.array_equal(lane.aggressor_bits(stimulus, 31), lane.aggressor_bits(stimulus, 77))


def test_aggressor_patterns_follow_the_offset():
    stimulus = FixedStimulus()
    shifted = lane.aggressor_patterns(stimulus, 5)
    plain = lane.aggressor_patterns(stimulus, 0)
    assert len(shifted) == len(lane.AGGRESSOR_SHIFTS)
    assert np.array_equal(shifted[0][:-5], plain[0][5:])
    assert len(shifted[1]) == len(stimulus.wire_bits)


def test_training_runs_from_a_relative_folder(tmp_path, monkeypatch):
    from model import params as parameter_set
    from petrel import train

    params = parameter_set.load(ROOT / "tests" / "cases" / "model_tt_25c.json")
    monkeypatch.chdir(tmp_path)
    codes = train.train(params, "train")
    assert pathlib.Path(codes["trace_csv"]) == tmp_path / "train" / "training_trace.csv"
    assert pathlib.Path(codes["trace_csv"]).is_file()
    assert set(codes) >= {"trim_a", "trim_b", "dly", "duty", "slip", "failures"}


def test_signed_trim_bits():
    assert lane.signed_bits(0) == 0
    assert lane.signed_bits(-1) == 63
    assert lane.signed_bits(-32) == 32
    assert lane.signed_bits(31) == 31
    with pytest.raises(ValueError):
        lane.signed_bits(32)


def test_reset_current_from_both_wires():
    time = np.linspace(0, 1e-9, 1001)
    waves = {"time": time, "data_far": np.full_like(time, 0.0102), "strobe_far": np.full_like(time, 0.0051)}
    assert lane.reset_current(waves, "tt_25c") == pytest.approx(0.0153 / 51.0, rel=1e-9)
    assert lane.reset_current(waves, "ss_125c") == pytest.approx(0.0153 / 61.2, rel=1e-9)


# decks against the bench's former generated decks

def former_transient(title, corner, netlist, body, tran, output, probes, saved=None):
    save = [f"save {saved}"] if saved else []
    return "\n".join([title, spice.header_text(corner), netlist, spice.wire_text(), *body, tran,
                      ".control", *save, "run", f"wrdata {output} {probes}", "quit", ".endc", ".end", ""])


def former_levels(names):
    return "\n".join((ROOT / "spice" / name).read_text() for name in names)


SUPPLY = "pwl(0 0 1.0000e-10 {vdd})"
CLOCK = "\n".join([
    f"Vclk clksrc 0 pulse(0 {{vdd}} {100e-12:.4e} {15e-12 / 0.8:.4e} {15e-12 / 0.8:.4e} "
    f"{UI - 15e-12 / 0.8:.4e} {2 * UI:.4e})",
    "Rclk clksrc clkin 50",
    f"Vrst rst 0 pwl(0 {{vdd}} {lane.RESET_RELEASE:.4e} {{vdd}} {lane.RESET_RELEASE + 20e-12:.4e} 0)",
])


def former_timing_deck(corner, pins):
    netlist = "\n".join([spice.netlist_text(lane.tx.CELLS), former_levels(["ser8.sp", "tx_lane.sp"])])
    body = [
        pins,
        f"Vdd vdd 0 {SUPPLY}",
        CLOCK,
        "\n".join(f"Vs{i} s{i} 0 {{vdd*{1 - i % 2}}}" for i in range(8)),
        "\n".join(f"Vd{i} d{i} 0 0" for i in range(8)),
        "Xtx clkin rst " + " ".join(f"d{i}" for i in range(8)) + " " + " ".join(f"s{i}" for i in range(8))
        + " c15 data strobe vdd vdd 0 tx_lane",
        "Clogic c15 0 {5f*cscale}",
        "Rdata data 0 50",
        "Rstrobe strobe 0 50",
    ]
    return former_transient("transmitter timing after reset", corner, netlist, body,
                            f".tran 2p {lane.RESET_RELEASE + 3e-9:.4e} 0 2.5p uic", "timing.txt", "v(c15) v(strobe)")


def former_driver_deck(corner):
    body = [
        f"Vdd vdd 0 {SUPPLY}",
        f"Vin insrc 0 pwl(0 0 {lane.DRIVER_EDGE_AT:.4e} 0 {lane.DRIVER_EDGE_AT + lane.DATA_EDGE:.4e} {{vdd}})",
        "Rin insrc in 200",
        *(f"Xp{k} in up{k} dn{k} vdd 0 tx_predriver\nXd{k} up{k} dn{k} out{k} vdd 0 tx_driver" for k in (1, 2)),
        "Rl1 out1 0 50",
        "Rl2 out2 0 100",
    ]
    return former_transient("driver thevenin", corner, spice.netlist_text(["tx_predriver", "tx_driver"]), body,
                            ".tran 0.5p 1.2000e-09 uic", "driver.txt", "v(out1) v(out2)")


def former_receiver(pins, codes):
    phases = " ".join(lane.delay.PHASES)
    trims = " ".join(f"ta{i}" for i in range(6)) + " " + " ".join(f"tb{i}" for i in range(6))
    lines = [
        "Xrs strobe_far " + " ".join(f"dly{i}" for i in range(6)) + " " + " ".join(f"duty{i}" for i in range(6))
        + " clk clkb vdds_rx 0 " + lane.delay.seeded_path_name(lane.LANE_SEED),
        f"Xdiv clk clkb div_rst {phases} clk_1g5 vdds_rx 0 rx_div4",
        f"Xrx data_far clk clkb {phases} div_rst cal {trims} " + " ".join(f"q{i}" for i in range(8))
        + " sclk sclkb vdd_rx 0 rx_lane",
        "Xdet sclk sclkb chop clk_1g5 dec vdds_rx 0 " + lane.delay.seeded_detector_name(lane.LANE_SEED),
        "Cdec dec 0 {2f*cscale}",
        "Vchop chop 0 0",
        "Cspine_clk clk 0 {spine_c*cscale}",
        "Cspine_clkb clkb 0 {spine_c*cscale}",
    ]
    for other in range(1, lane.OTHER_LANES + 1):
        sclk, sclkb = f"sclk_other{other}", f"sclkb_other{other}"
        lines.append(f"Xbuf{other} clk clkb {sclk} {sclkb} vdd_others 0 lane_clkbuf")
        for net in (sclk, sclkb):
            lines.append(f"Cpin_{net} {net} 0 {pins['slicer']:.4e}")
            lines.append(f"Cw_{net} {net} 0 {{2*wire_c*cscale}}")
    for phase, names in lane.delay.DEMUX_PINS.items():
        charge = lane.OTHER_LANES * sum(pins[name] for name in names)
        lines.append(f"Cpins_{phase} {phase} 0 {charge:.4e}")
        lines.append(f"Cspine_{phase} {phase} 0 {{spine_c*cscale}}")
        lines.append(f"Cw_pins_{phase} {phase} 0 {{{lane.OTHER_LANES * len(names)}*wire_c*cscale}}")
    lines += [f"Cq{i} q{i} 0 {{2f*cscale}}" for i in range(8)]
    lines.append("Clogic clk_1g5 0 {5f*cscale}")
    lines.append("Clogic_tx clk_1g5_tx 0 {5f*cscale}")
    lines += [f"Cw_{net} {net} 0 {{wire_c*cscale}}" for net in
              ["clk_1g5", "clk_1g5_tx", "div_rst", "cal", "dec", "chop"] + [f"q{i}" for i in range(8)]]
    lines.append(lane.code_sources("dly", codes["dly"]))
    lines.append(lane.code_sources("duty", codes["duty"]))
    lines.append(lane.code_sources("ta", lane.signed_bits(codes["trim_a"])))
    lines.append(lane.code_sources("tb", lane.signed_bits(codes["trim_b"])))
    lines.append("Vcal cal 0 0")
    return "\n".join(lines)


def former_lane_deck(corner, stimulus, codes, thevenin, first_bit, tx_pins, rx_pins):
    supplies = "\n".join(f"V{name} {name} 0 {SUPPLY}" for name in lane.SUPPLIES + ["vdd_others"])
    release = stimulus.strobe_start
    probes = " ".join(f"v({net})" for net in lane.TRACE) + " " + " ".join(f"i(v{name})" for name in lane.SUPPLIES)
    saved = " ".join(lane.TRACE) + " " + " ".join(f"v{name}#branch" for name in lane.SUPPLIES)
    words = []
    for group, sent in (("d", stimulus.words), ("s", stimulus.strobe)):
        for index in range(8):
            bits = [word[index] for word in sent]
            words.append(f"B{group}{index} {group}src{index} 0 "
                         + lane.bit_pwl(bits, stimulus.launch, WORD, lane.DATA_EDGE, "vdd"))
            words.append(f"R{group}{index} {group}src{index} {group}{index} 200")
    open_high, resistance, edge = thevenin
    aggressors = []
    for number, shift in enumerate(lane.AGGRESSOR_SHIFTS, 1):
        bits = list(lane.aggressor_bits(stimulus, shift))
        aggressors.append(f"Ba{number} asrc{number} 0 " + lane.bit_pwl(bits, first_bit, UI, edge / 0.8, f"{open_high:.4f}"))
        aggressors.append(f"Ra{number} asrc{number} agg{number} {resistance:.2f}")
        aggressors.append(f"Rt{number} agg{number}_far 0 {{50*rscale}}")
        aggressors.append(f"Ct{number} agg{number}_far 0 {{5f*cscale}}")
    body = [
        ".option method=gear klu",
        tx_pins,
        supplies,
        lane.clock_source(stimulus.stop),
        "Rclk clksrc clkin 50",
        f"Vrst rst 0 pwl(0 {{vdd}} {lane.RESET_RELEASE:.4e} {{vdd}} {lane.RESET_RELEASE + 20e-12:.4e} 0)",
        f"Vdivrst div_rst 0 pwl(0 {{vdd}} {release:.4e} {{vdd}} {release + 20e-12:.4e} 0)",
        "\n".join(words),
        "Xtx clkin rst " + " ".join(f"d{i}" for i in range(8)) + " " + " ".join(f"s{i}" for i in range(8))
        + " clk_1g5_tx data_near strobe_near vdd_tx vdds_tx 0 tx_lane",
        "Xch agg1 data_near agg2 agg1_far data_far agg2_far channel3",
        "Xchs strobe_near strobe_far channel1",
        "\n".join(aggressors),
        former_receiver(rx_pins, codes),
    ]
    netlist = spice.netlist_text()
    levels = former_levels(("channel.spice", "ser8.sp", "tx_lane.sp", "rx_strobe.sp", "duty_det.sp"))
    text = "\n".join([netlist, levels, lane.seeded_levels(netlist, lane.LANE_SEED)])
    return former_transient("petrel lane", corner, text, body,
                            f".tran 2p {stimulus.stop:.4e} 0 2.5p uic", "lane.txt", probes, saved)


TX_PINS = "".join(f".param ser_pin_{phase}={charge:.4e}\n" for phase, charge in
                  zip(["c6", "c6b", "c3", "c3b", "c15", "c15b"], [0.61e-15, 0.63e-15, 0.42e-15, 0.44e-15, 0.3e-15, 0.31e-15]))
RX_PINS = {"slicer": 1.0712e-15, "clk0": 0.2371e-15, "clk1": 0.2382e-15, "clk2": 0.2393e-15, "clk3": 0.2404e-15,
           "clk_out": 0.2415e-15}


class Captured(Exception):
    pass


@pytest.fixture
def deck_folder(tmp_path, monkeypatch):
    """Corner header and cells as outside sign-off, and spice.run replaced by a recorder that stops the bench."""
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PETREL_WIRE_SCALE"):
        monkeypatch.delenv(name, raising=False)
    decks = []

    def run(deck, folder, name="deck", shared=False):
        decks.append((deck, pathlib.Path(folder), name))
        raise Captured

    monkeypatch.setattr(spice, "run", run)
    return tmp_path, decks


def run_deck(decks):
    """Expanded statements of the deck the bench handed to spice.run, from its run folder."""
    (deck, folder, name), = decks
    (folder / f"{name}.sp").write_text(deck)
    return statements(expanded(folder, f"{name}.sp"))


@pytest.mark.parametrize("corner", ["tt_25c", "ss_125c"])
def test_timing_deck_equals_the_generated_one(deck_folder, corner):
    folder, decks = deck_folder
    with pytest.raises(Captured):
        lane.tx_timing(corner, folder / "timing", TX_PINS)
    assert decks[0][0] == lane.TIMING_DECK.read_text() and decks[0][2] == "timing"
    former = statements(former_timing_deck(corner, TX_PINS).splitlines())
    assert differences(run_deck(decks), former) == []


@pytest.mark.parametrize("corner", ["tt_25c", "ff_m40c"])
def test_driver_deck_equals_the_generated_one(deck_folder, corner):
    folder, decks = deck_folder
    with pytest.raises(Captured):
        lane.driver_thevenin(corner, folder / "driver")
    assert decks[0][0] == lane.DRIVER_DECK.read_text() and decks[0][2] == "driver"
    assert differences(run_deck(decks), statements(former_driver_deck(corner).splitlines())) == []


@pytest.mark.parametrize("corner, codes", [
    ("tt_25c", {"dly": 32, "duty": 35, "trim_a": 3, "trim_b": -3}),
    ("ss_125c", {"dly": 39, "duty": 27, "trim_a": -32, "trim_b": 31}),
])
def test_lane_deck_equals_the_generated_one(deck_folder, corner, codes):
    folder, _ = deck_folder
    stimulus = lane.Stimulus(1.2345e-9)
    thevenin = (0.3312, 48.7149, 13.7e-12)
    first_bit = stimulus.launch + 0.31 * UI
    lane.write_lane_inputs(corner, folder, stimulus, codes, thevenin, first_bit, TX_PINS, RX_PINS)
    (folder / "lane.sp").write_text(lane.LANE_DECK.read_text())
    former = statements(former_lane_deck(corner, stimulus, codes, thevenin, first_bit, TX_PINS, RX_PINS).splitlines())
    assert differences(statements(expanded(folder, "lane.sp")), former) == []


def test_lane_deck_comparison_sees_a_code_and_a_load(deck_folder):
    folder, _ = deck_folder
    stimulus = lane.Stimulus(1.2345e-9)
    codes = {"dly": 32, "duty": 35, "trim_a": 3, "trim_b": -3}
    thevenin = (0.3312, 48.7149, 13.7e-12)
    lane.write_lane_inputs("tt_25c", folder, stimulus, codes, thevenin, stimulus.launch, TX_PINS, RX_PINS)
    (folder / "lane.sp").write_text(lane.LANE_DECK.read_text())
    other = dict(codes, dly=33)
    former = statements(former_lane_deck("tt_25c", stimulus, other, thevenin, stimulus.launch, TX_PINS,
                                         RX_PINS).splitlines())
    assert sorted(differences(statements(expanded(folder, "lane.sp")), former)) == [
        "deck only: Vdly0 dly0 0 {vdd*0}", "generated only: Vdly0 dly0 0 {vdd*1}"]

    heavier = dict(RX_PINS, clk2=0.25e-15)
    former = statements(former_lane_deck("tt_25c", stimulus, codes, thevenin, stimulus.launch, TX_PINS,
                                         heavier).splitlines())
    assert len(differences(statements(expanded(folder, "lane.sp")), former)) == 4


def test_lane_inputs_name_every_include_of_the_deck(deck_folder):
    folder, _ = deck_folder
    stimulus = lane.Stimulus(1.2345e-9)
    codes = {"dly": 1, "duty": 2, "trim_a": 0, "trim_b": 0}
    lane.write_lane_inputs("tt_25c", folder, stimulus, codes, (0.3, 50.0, 14e-12), stimulus.launch, TX_PINS, RX_PINS)
    included = [line.split()[1] for line in lane.LANE_DECK.read_text().splitlines() if line.startswith(".include")]
    assert all((folder / name).is_file() for name in included)
    written = {str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file()}
    assert written == set(included)
    assert f".param lane_stop={stimulus.stop:.4e}" in (folder / "stimulus.sp").read_text()
