import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from model import agreement, bench, training  # noqa: E402
from model import params as parameter_set  # noqa: E402
from model.frontend import FrontEnd  # noqa: E402
from petrel import measure  # noqa: E402
from test_model_frontend import UI, simple_params  # noqa: E402
from test_model_stateye import pulse_params  # noqa: E402

CASES = ROOT / "tests" / "cases"


# offset trim

@pytest.mark.parametrize("offset, code", [(5.0, -3), (-5.0, 4), (0.0, 1)])
def test_trim_takes_the_first_code_above_zero(offset, code):
    front = FrontEnd(simple_params(offset_mv=[offset, -offset]))
    assert training.trim_code(front, 0) == (code, False)


def test_trim_beyond_the_range_is_flagged():
    front = FrontEnd(simple_params(offset_mv=[-60.0, 60.0]))
    assert training.trim_code(front, 0) == (31, True)
    assert training.trim_code(front, 1) == (-32, True)


# deskew

def spans(*runs, count=64):
    passing = [False] * count
    for first, last in runs:
        passing[first:last + 1] = [True] * (last - first + 1)
    return passing


@pytest.mark.parametrize("passing, centre", [
    ([0, 1, 1, 0, 1, 1, 1, 0], 5),
    ([1, 1, 1, 1, 0, 1, 1, 0], 5),
    ([0, 1, 1, 0, 1, 1, 0, 0], 1),
    ([0, 1, 1, 0, 1, 1, 1, 1], 1),
    ([0, 1, 1, 1, 1, 0, 0, 0], 2),
    (spans((7, 26), (29, 49)), 16),
    (spans((10, 29), (32, 54)), 19),
    (spans((5, 19), (30, 49)), 12),
    (spans((5, 18), (30, 49)), 39),
    (spans((2, 4), (10, 40)), 25),
    (spans((0, 30), (33, 62)), 47),
    (spans((5, 7), (40, 63)), 6),
])
def test_window_is_the_earliest_of_three_quarters_the_longest_touching_neither_end(passing, centre):
    assert training.choose_window([bool(p) for p in passing]) == centre


def test_window_touching_both_ends_fails():
    assert training.choose_window([True] * 8) is None
    assert training.choose_window([False] * 8) is None
    assert training.choose_window(spans((0, 30), (33, 63))) is None


def test_sweep_finds_the_narrow_eye():
    # a 40 ps wide pulse: codes pass where both slicers sample inside it
    values = pulse_params()
    time = np.arange(0, 600, 0.25)
    values["pulse"]["victim_mv"] = np.where((time >= 120) & (time < 160), 200.0, 0.0).tolist()
    values["pulse"]["victim_odd_mv"] = np.where((time >= 120 + UI) & (time < 160 + UI), 200.0, 0.0).tolist()
    values["spacing_vs_delay_ps"] = [0.0] * 64
    values["spacing_ps"] = [0.0] * 64
    front = FrontEnd(values)
    passing, centre = training.sweep(front, 32, [0, 0])
    phases = [(front.sample_times_ps(code, 32)[0] - 120) % UI for code in range(64)]
    assert passing == [phase < 40 for phase in phases]
    assert centre is not None and passing[centre]


# deskew over one UI of data phase

# listed miss: on the present line (152 ps at ff_m40c) 9 phases have no interior window
FAST_BLIND = pytest.mark.xfail(strict=True, reason="pending deskew_range_fast: no interior window at 9 of 84 phases")


@pytest.mark.parametrize("corner, blind, longest_misses", [
    ("tt_25c", 0, False), ("ss_125c", 0, True), pytest.param("ff_m40c", 4, False, marks=FAST_BLIND)])
def test_deskew_takes_the_earliest_interior_eye_at_every_data_phase(corner, blind, longest_misses):
    # The earliest longest window, the rule before, misses the earliest eye at 6 of these 84
    # phases at ss_125c and at none at tt_25c and ff_m40c. At ff_m40c the line may hold no interior
    # window at up to 4 phases, which must set the deskew failure bit.
    values = parameter_set.load(CASES / f"model_{corner}.json")
    no_window = []
    missed_by_longest = []
    for shift in range(int(values["ui_ps"]) + 1):
        trained = training.train(FrontEnd(dict(values, strobe_ps=values["strobe_ps"] + shift)))
        windows = training.interior_windows(trained["passing"])
        if not windows:
            assert "deskew" in trained["failures"], f"{corner}, {shift} ps"
            no_window.append(shift)
            continue
        start, length = windows[0]
        assert "deskew" not in trained["failures"], f"{corner}, {shift} ps"
        assert trained["dly"] == start + (length - 1) // 2, f"{corner}, {shift} ps: {windows}"
        if max(windows, key=lambda window: window[1]) != windows[0]:
            missed_by_longest.append(shift)
    assert len(no_window) <= blind, no_window
    assert bool(missed_by_longest) == longest_misses, missed_by_longest


# duty trim

@pytest.mark.parametrize("offset", [-2.0, 0.0, 2.0])
def test_chopped_duty_trim_cancels_the_detector_offset(offset):
    front = FrontEnd(simple_params(detector_offset_ps=offset))
    duty, failed = training.duty_trim(front, 32)
    assert not failed
    assert abs(front.spacing_ps(32, duty)) <= 0.5
    # one search alone stops where spacing + offset changes sign
    single, _, _ = training.duty_search(front, 32, 0, 32)
    assert front.spacing_ps(32, single) == pytest.approx(-offset, abs=0.5)


@pytest.mark.parametrize("start", [32, 50])
def test_duty_trim_takes_the_code_nearest_the_sign_change_from_either_side(start):
    spacing = [0.7 * (code - 39.6) for code in range(64)]
    front = FrontEnd(simple_params(spacing_ps=spacing, detector_offset_ps=0.3))
    duty, failed = training.duty_trim(front, 32, start)
    assert not failed
    assert duty == 40


def test_duty_search_reaching_an_end_is_flagged():
    front = FrontEnd(simple_params(spacing_ps=[10.0 + 0.1 * c for c in range(64)]))
    assert training.duty_trim(front, 32)[1]


@pytest.mark.parametrize("duty, headroom", [(32, 15.5), (20, 10.0), (44, 9.5), (63, 0.0), (0, 0.0)])
def test_duty_headroom_is_the_smaller_side(duty, headroom):
    # spacing 0.5 (duty - 30) ps at delay code 32: 16.5 ps at code 63, -15 ps at code 0
    front = FrontEnd(simple_params())
    assert training.duty_headroom(front, 32, duty) == pytest.approx(headroom)


def test_duty_headroom_follows_the_delay_code_and_refuses_a_bad_code():
    front = FrontEnd(simple_params())
    # the delay curve moves every duty code alike, so the headroom stays
    assert training.duty_headroom(front, 10, 20) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        training.duty_headroom(front, 32, 64)


# agreement eye

def test_agreement_eye_of_a_single_cursor():
    bits = measure.prbs7(127)
    eye = agreement.agreement_eye(pulse_params(), bits)
    assert eye.height_v == pytest.approx(0.200, abs=1e-4)
    assert eye.width_ui == pytest.approx(1.0, abs=0.03)


@pytest.mark.parametrize("post, height", [(30.0, 0.170), (-30.0, 0.170), (0.0, 0.200)])
def test_agreement_eye_sees_the_postcursor(post, height):
    bits = measure.prbs7(127)
    eye = agreement.agreement_eye(pulse_params(post=post), bits, first=8, count=100)
    assert eye.height_v == pytest.approx(height, abs=1e-4)


def test_agreement_eye_adds_the_aggressor_patterns():
    bits = measure.prbs7(127)
    aggressors = [np.roll(bits, 31), np.roll(bits, 77)]
    eye = agreement.agreement_eye(pulse_params(aggressor=10.0), bits, aggressors)
    assert eye.height_v == pytest.approx(0.180, abs=1e-4)
    quiet = agreement.agreement_eye(pulse_params(aggressor=10.0), bits, [np.zeros(127, int)] * 2)
    assert quiet.height_v == pytest.approx(0.200, abs=1e-4)


def test_agreement_eye_of_each_parity():
    bits = measure.prbs7(127)
    values = pulse_params(odd_main=150.0)
    whole = agreement.agreement_eye(values, bits, first=8, count=100)
    even = agreement.agreement_eye(values, bits, first=8, count=100, parity=0)
    odd = agreement.agreement_eye(values, bits, first=8, count=100, parity=1)
    assert whole.height_v == pytest.approx(0.150, abs=1e-4)
    assert even.height_v == pytest.approx(0.200, abs=1e-4)
    assert odd.height_v == pytest.approx(0.150, abs=1e-4)
    # the parity counts from the first bit sent, not from the first bit folded
    shifted = agreement.agreement_eye(values, bits, first=9, count=100, parity=1)
    assert shifted.height_v == pytest.approx(0.150, abs=1e-4)
    with pytest.raises(ValueError):
        agreement.agreement_eye(values, bits, parity=2)


def test_agreement_eye_refuses_bad_input():
    with pytest.raises(ValueError):
        agreement.agreement_eye(pulse_params(), [0, 1, 2, 1])
    with pytest.raises(ValueError):
        agreement.agreement_eye(pulse_params(), measure.prbs7(20), first=10, count=20)


# block figures

def test_missing_block_provider_fails():
    with pytest.raises(bench.BenchError):
        bench.block_provider("no_such_bench")
    with pytest.raises(bench.BenchError):
        bench.block_provider("lane")


def test_block_figures_must_be_complete(tmp_path):
    def stand_in(corner, folder, seed=None):
        return {"delay_ps": [1.0] * 64, "spacing_ps": [0.0] * 64, "spacing_vs_delay_ps": [0.0] * 64}

    with pytest.raises(bench.BenchError):
        bench.block_figures("delay", stand_in, "tt_25c", tmp_path, None)

    def complete(corner, folder, seed=None):
        return dict(stand_in(corner, folder), detector_offset_ps=1.5, extra=3)

    figures = bench.block_figures("delay", complete, "tt_25c", tmp_path, 4)
    assert sorted(figures) == sorted(bench.BLOCKS["delay"])
