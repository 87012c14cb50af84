import copy
import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import params as parameter_set  # noqa: E402
from model.frontend import FrontEnd, superpose  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
UI = 1000 / 12


def lone_bits(time, start, level, excess=0.0):
    """Rectangular responses of an even bit from start lasting UI + excess and the odd bit after it."""
    even = np.where((time >= start) & (time < start + UI + excess), level, 0.0)
    odd = np.where((time >= start + UI + excess) & (time < start + 2 * UI), level, 0.0)
    return even, odd


def simple_params(**changes):
    """A set with a rectangular one-UI pulse of 200 mV, linear curves and known timing."""
    step = 1.0
    time = np.arange(0, 400, step)
    victim, victim_odd = lone_bits(time, 50, 200.0)
    aggressor, aggressor_odd = lone_bits(time, 50, 10.0)
    codes = np.arange(64)
    values = {
        "generated_by": "tests/test_model_frontend.py (hand-made)",
        "corner": "tt_25c",
        "seed": None,
        "ui_ps": UI,
        "vdd": 0.7,
        "ref_mv": 100.0,
        "pulse": {"step_ps": step, "start_ps": 0.0, "victim_mv": victim.tolist(),
                  "aggressor_mv": [aggressor.tolist(), (-aggressor).tolist()],
                  "victim_odd_mv": victim_odd.tolist(),
                  "aggressor_odd_mv": [aggressor_odd.tolist(), (-aggressor_odd).tolist()]},
        "strobe_ps": 40.0,
        "tx_duty_ps": 0.0,
        "data_duty_ps": 0.0,
        "data_stretch_ps": 0.0,
        "delay_ps": (100.0 + 3.0 * codes).tolist(),
        "aperture_ps": 10.0,
        "spacing_ps": (0.5 * (codes - 30)).tolist(),
        "spacing_vs_delay_ps": (0.1 * (codes - 32)).tolist(),
        "trim_mv": (1.5 * (codes - 32)).tolist(),
        "offset_mv": [0.0, 0.0],
        "detector_offset_ps": 0.0,
        "latency_words": 1.6,
        "jitter_rms_ps": 1.5,
        "offset_sigma_mv": 11.0,
    }
    values.update(changes)
    return values


# parameter set

@pytest.mark.parametrize("corner", ["tt_25c", "ss_125c", "ff_m40c"])
def test_case_sets_load(corner):
    checked = parameter_set.load(CASES / f"model_{corner}.json")
    assert checked["corner"] == corner
    assert "model.bench" in checked["generated_by"]
    assert len(checked["delay_ps"]) == 64
    assert len(checked["pulse"]["aggressor_mv"]) == 2


def test_save_then_load_gives_the_same_set(tmp_path):
    saved = parameter_set.save(simple_params(), tmp_path / "set.json")
    assert parameter_set.load(tmp_path / "set.json") == saved
    assert json.loads((tmp_path / "set.json").read_text())["generated_by"].startswith("tests/")


@pytest.mark.parametrize("field", parameter_set.FIELDS)
def test_missing_field_fails(field):
    values = simple_params()
    del values[field]
    with pytest.raises(parameter_set.ParameterError):
        parameter_set.validate(values)


@pytest.mark.parametrize("field, value", [
    ("delay_ps", [1.0] * 63), ("trim_mv", "1, 2"), ("ui_ps", -83.3), ("ui_ps", "83.3"),
    ("ref_mv", float("nan")), ("offset_mv", [0.0]), ("seed", -1), ("seed", 1.5),
    ("generated_by", ""), ("latency_words", True), ("jitter_rms_ps", -1.0), ("unknown", 1),
])
def test_garbled_field_fails(field, value):
    values = simple_params()
    values[field] = value
    with pytest.raises(parameter_set.ParameterError):
        parameter_set.validate(values)


@pytest.mark.parametrize("change", [
    lambda p: p.pop("step_ps"), lambda p: p.update(step_ps=0.0),
    lambda p: p.update(aggressor_mv=p["aggressor_mv"][:1]),
    lambda p: p["aggressor_mv"][1].pop(), lambda p: p.update(victim_mv=[1.0]),
    lambda p: p.pop("victim_odd_mv"), lambda p: p["victim_odd_mv"].pop(),
    lambda p: p.update(aggressor_odd_mv=p["aggressor_odd_mv"][:1]),
    lambda p: p["aggressor_odd_mv"][0].__setitem__(3, "x"),
])
def test_garbled_pulse_fails(change):
    values = simple_params()
    change(values["pulse"])
    with pytest.raises(parameter_set.ParameterError):
        parameter_set.validate(values)


def test_unreadable_files_fail(tmp_path):
    with pytest.raises(parameter_set.ParameterError):
        parameter_set.load(tmp_path / "absent.json")
    (tmp_path / "bad.json").write_text('{"corner": ')
    with pytest.raises(parameter_set.ParameterError):
        parameter_set.load(tmp_path / "bad.json")


# superposition

def test_superpose_adds_shifted_pulses():
    pulse = [0.0, 1.0, 2.0, 0.0]
    value = superpose(pulse, 10.0, 0.0, [1, 0, 1], [10.0, 20.0, 30.0, 50.0, 60.0], 20.0)
    # bit 0 gives p(10) and p(20), then nothing; bit 2 starts at 40 and gives p(10), p(20)
    assert value.tolist() == pytest.approx([1.0, 2.0, 0.0, 1.0, 2.0])
    longer = superpose([1.0, 1.0, 1.0, 1.0], 10.0, 0.0, [1, 1], [25.0, 35.0], 20.0)
    assert longer.tolist() == pytest.approx([2.0, 1.0])


def test_waveform_of_a_rectangular_pulse():
    front = FrontEnd(simple_params())
    bits = [1, 0, 1, 1]
    times = 50 + UI * (np.arange(4) + 0.5)
    assert front.waveform_mv(bits, times).tolist() == pytest.approx([200, 0, 200, 200])
    with_aggressors = front.waveform_mv(bits, times, [[1, 1, 0, 0], [0, 1, 1, 0]])
    assert with_aggressors.tolist() == pytest.approx([210, 0, 190, 200])


def parity_params(excess, odd_level=200.0):
    values = simple_params()
    time = np.arange(0, 400, 1.0)
    even, odd = lone_bits(time, 50, 200.0, excess)
    values["pulse"]["victim_mv"] = even.tolist()
    values["pulse"]["victim_odd_mv"] = (odd * odd_level / 200.0).tolist()
    values["data_duty_ps"] = excess
    return values


@pytest.mark.parametrize("excess", [6.0, -6.0])
def test_even_bits_last_one_ui_and_the_excess(excess):
    front = FrontEnd(parity_params(excess))
    # a lone even bit, then a lone odd bit, ends where the serialiser ends each
    ends = [50 + UI + excess, 50 + 2 * UI]
    for bits, end in zip(([1, 0, 0, 0], [0, 1, 0, 0]), ends):
        wave = front.waveform_mv(bits, [end - 2.5, end + 2.5])
        assert wave.tolist() == pytest.approx([200.0, 0.0])
    # the pattern repeats every two UI
    wave = front.waveform_mv([0, 0, 1, 0], [ends[0] + 2 * UI - 2.5, ends[0] + 2 * UI + 2.5])
    assert wave.tolist() == pytest.approx([200.0, 0.0])


def test_odd_bits_take_their_own_response():
    front = FrontEnd(parity_params(0.0, odd_level=120.0))
    times = 50 + UI * (np.arange(4) + 0.5)
    assert front.waveform_mv([1, 1, 1, 1], times).tolist() == pytest.approx([200, 120, 200, 120])
    assert front.waveform_mv([1, 0, 0, 1], times).tolist() == pytest.approx([200, 0, 0, 120])


# timing

def test_sample_times_and_spacing():
    front = FrontEnd(simple_params())
    ta, tb = front.sample_times_ps(10, 32)
    assert ta == pytest.approx(40 + 130 + 10)
    # spacing: duty curve at 32 plus the delay curve's change from the mid code
    assert tb - ta - UI == pytest.approx(1.0 + 0.1 * (10 - 32))
    assert front.latency_bits(10) == 3
    assert front.latency_bits(0) == 2


def test_transmitter_duty_moves_spacing_and_duty_decision():
    plain, longer = FrontEnd(simple_params()), FrontEnd(simple_params(tx_duty_ps=1.5))
    assert longer.spacing_ps(10, 32) - plain.spacing_ps(10, 32) == pytest.approx(1.5)
    ta, _ = longer.sample_times_ps(10, 32)
    assert ta == pytest.approx(plain.sample_times_ps(10, 32)[0])
    # the duty decision now flips 3 codes lower, where 0.5 (duty - 30) = -1.5
    assert [longer.duty_decision(32, code, 0) for code in (26, 28)] == [0, 1]


def test_codes_out_of_range_fail():
    front = FrontEnd(simple_params())
    for call in (lambda: front.sample_times_ps(64, 32), lambda: front.sample_times_ps(0, -1),
                 lambda: front.slice([1, 0], 0, 32, 32, 0, 0), lambda: front.duty_decision(0, 32, 2)):
        with pytest.raises(ValueError):
            call()


# decisions

def test_slice_takes_the_bit_at_each_sampling_instant():
    front = FrontEnd(simple_params())
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 0])
    # code 0: ta = 150 ps, bit k spans 50 + k UI, so r[j] holds bit j + 1
    decisions = front.slice(bits, 0, 30, 0, 0, 0)
    assert decisions[:-1].tolist() == bits[1:].tolist()


def test_trim_and_offset_raise_the_threshold():
    bits = np.array([1, 0] * 8)
    front = FrontEnd(simple_params(ref_mv=100.0))
    margins = front.margins_mv(bits, 0, 30, 0, 0, 0)
    assert margins[0] == pytest.approx(-100.0)
    assert margins[1] == pytest.approx(100.0)

    shifted = FrontEnd(simple_params(offset_mv=[7.0, -4.0]))
    margins = shifted.margins_mv(bits, 0, 30, 3, -2, 0)
    assert margins[0] == pytest.approx(-100.0 - 7.0 - 4.5)
    assert margins[1] == pytest.approx(100.0 + 4.0 + 3.0)


def test_calibration_gives_the_sign_of_offset_and_trim():
    bits = np.array([1] * 8)
    front = FrontEnd(simple_params(offset_mv=[5.0, -5.0]))
    # trim 1.5 mV a code: a needs a code below -3 to go high, b goes low above +3
    assert front.slice(bits, 0, 32, -4, 3, 1)[:2].tolist() == [1, 1]
    assert front.slice(bits, 0, 32, -3, 4, 1)[:2].tolist() == [0, 0]


def test_duty_decision_follows_spacing_offset_and_chop():
    front = FrontEnd(simple_params())
    # spacing at delay code 32 is 0.5 (duty - 30) ps
    assert [front.duty_decision(32, code, 0) for code in (29, 31)] == [0, 1]
    assert [front.duty_decision(32, code, 1) for code in (29, 31)] == [1, 0]
    biased = FrontEnd(simple_params(detector_offset_ps=2.0))
    # raw dec with chop 0 flips at spacing -2 (code 26), with chop 1 at +2 (code 34)
    assert [biased.duty_decision(32, code, 0) for code in (25, 27)] == [0, 1]
    assert [biased.duty_decision(32, code, 1) for code in (33, 35)] == [1, 0]


def test_frontend_refuses_a_garbled_set():
    values = simple_params()
    values["delay_ps"] = values["delay_ps"][:10]
    with pytest.raises(parameter_set.ParameterError):
        FrontEnd(values)
    with pytest.raises(ValueError):
        FrontEnd(simple_params()).slice([1, 2, 0], 0, 32, 0, 0, 0)
    with pytest.raises(ValueError):
        FrontEnd(simple_params()).slice([1, 0, 1], 0, 32, 0, 0, 0, aggressors=[[1, 0, 1]])


def test_copy_is_not_shared():
    values = simple_params()
    front = FrontEnd(values)
    changed = copy.deepcopy(values)
    changed["ref_mv"] = 0.0
    assert front.params["ref_mv"] == 100.0
