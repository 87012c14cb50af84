import pathlib
import sys

import numpy as np
import pytest
from scipy import special

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from model import stateye  # noqa: E402
from test_model_frontend import UI, simple_params  # noqa: E402

START = 100.0


def pulse_params(main=200.0, post=0.0, aggressor=0.0, trim_step=1.5, excess=0.0, odd_main=None, **changes):
    """Rectangular main cursors, an even bit of UI + excess and the odd bit after it of UI - excess,
    an optional postcursor UI after each and rectangular aggressor pulses."""
    time = np.arange(0, 600, 0.25)

    def lone(start, length, level):
        first = (time >= start) & (time < start + length)
        second = (time >= start + length) & (time < start + length + UI)
        return np.where(first, level, 0.0) + np.where(second, post, 0.0)

    odd_start = START + UI + excess
    victim = lone(START, UI + excess, main)
    victim_odd = lone(odd_start, UI - excess, main if odd_main is None else odd_main)
    crosstalk = np.where((time >= START) & (time < odd_start), aggressor, 0.0).tolist()
    crosstalk_odd = np.where((time >= odd_start) & (time < START + 2 * UI), aggressor, 0.0).tolist()
    settings = dict(ref_mv=main / 2, jitter_rms_ps=0.0, offset_sigma_mv=0.0,
                    trim_mv=(trim_step * (np.arange(64) - 32)).tolist(), data_duty_ps=excess)
    settings.update(changes)
    values = simple_params(**settings)
    values["pulse"] = {"step_ps": 0.25, "start_ps": 0.0, "victim_mv": victim.tolist(),
                       "aggressor_mv": [crosstalk, crosstalk], "victim_odd_mv": victim_odd.tolist(),
                       "aggressor_odd_mv": [crosstalk_odd, crosstalk_odd]}
    return values


def test_single_cursor_gives_its_own_eye():
    eye = stateye.statistical_eye(pulse_params())
    assert eye.height_mv == pytest.approx(200.0, abs=0.2)
    assert eye.width_ui == pytest.approx(1.0, abs=0.02)
    assert eye.centre_ps == pytest.approx(100 + UI / 2, abs=1.0)
    assert eye.left_ps == pytest.approx(100, abs=0.5)
    assert eye.right_ps == pytest.approx(100 + UI, abs=0.5)
    assert eye.uncalibrated == 0.0


@pytest.mark.parametrize("excess", [5.0, -5.0])
def test_each_parity_has_the_eye_of_its_bit_length(excess):
    even, odd = stateye.parity_eyes(pulse_params(excess=excess))
    assert even.width_ps == pytest.approx(UI + excess, abs=1.0)
    assert odd.width_ps == pytest.approx(UI - excess, abs=1.0)
    assert even.centre_ps == pytest.approx(START + (UI + excess) / 2, abs=0.6)
    assert odd.centre_ps == pytest.approx(START + UI + excess + (UI - excess) / 2, abs=0.6)
    assert (even.parity, odd.parity) == (0, 1)


def test_odd_bits_set_the_odd_eye_alone():
    even, odd = stateye.parity_eyes(pulse_params(odd_main=150.0, ref_mv=60.0))
    # the odd eye's ones are 150 mV; the even eye's ones 200 mV, both over zeros at 0
    assert even.height_mv == pytest.approx(200.0, abs=0.2)
    assert odd.height_mv == pytest.approx(150.0, abs=0.2)


def test_an_instant_is_read_in_the_eye_of_the_bits_it_samples():
    excess = 6.0
    eyes = stateye.parity_eyes(pulse_params(excess=excess))
    even_centre = START + (UI + excess) / 2
    for shift in (0.0, 2 * UI, -4 * UI):
        placed = stateye.at_instant(eyes, even_centre + 10.0 + shift)
        assert placed.parity == 0
        assert placed.from_centre_ps == pytest.approx(10.0, abs=0.6)
        assert placed.left_ps == pytest.approx((UI + excess) / 2 + 10.0, abs=0.6)
        assert placed.right_ps == pytest.approx((UI + excess) / 2 - 10.0, abs=0.6)
        assert placed.nearer_ps == pytest.approx(placed.right_ps)
        assert placed.height_mv == pytest.approx(200.0, abs=0.2)
    # one UI and the excess later lies in the odd eye, left of its centre
    odd = stateye.at_instant(eyes, START + UI + excess + 20.0)
    assert odd.parity == 1
    assert odd.left_ps == pytest.approx(20.0, abs=0.6)
    assert odd.right_ps == pytest.approx(UI - excess - 20.0, abs=0.6)
    assert odd.nearer_ps == pytest.approx(odd.left_ps)


def test_an_instant_at_a_bit_boundary_has_negative_margin():
    excess = 6.0
    eyes = stateye.parity_eyes(pulse_params(excess=excess, jitter_rms_ps=2.0))
    placed = stateye.at_instant(eyes, START + UI + excess + 0.5)
    assert placed.nearer_ps < -5.0
    assert placed.ber > 1e-3


def test_an_instant_needs_both_eyes_in_order():
    eyes = stateye.parity_eyes(pulse_params())
    for wrong in (eyes[::-1], eyes[:1], []):
        with pytest.raises(ValueError):
            stateye.at_instant(wrong, 150.0)
    with pytest.raises(ValueError):
        stateye.statistical_eye(pulse_params(), parity=2)


@pytest.mark.parametrize("post", [30.0, -30.0])
def test_postcursor_closes_the_eye_by_its_size(post):
    eye = stateye.statistical_eye(pulse_params(post=post))
    assert eye.height_mv == pytest.approx(170.0, abs=0.2)


@pytest.mark.parametrize("aggressor", [10.0, -10.0])
def test_two_aggressors_close_the_eye_by_their_sum(aggressor):
    eye = stateye.statistical_eye(pulse_params(aggressor=aggressor))
    assert eye.height_mv == pytest.approx(180.0, abs=0.2)
    alone = stateye.statistical_eye(pulse_params(aggressor=aggressor), aggressors=False)
    assert alone.height_mv == pytest.approx(200.0, abs=0.2)


def test_jitter_closes_the_width_by_the_gaussian_tail():
    sigma = 2.0
    eye = stateye.statistical_eye(pulse_params(jitter_rms_ps=sigma))
    # near an edge BER = Q(d / sigma) / 2: half the bits there have a neighbour that differs
    reach = np.sqrt(2) * special.erfcinv(4 * stateye.TARGET) * sigma
    assert eye.width_ps == pytest.approx(UI - 2 * reach, abs=0.5)
    doubled = stateye.statistical_eye(pulse_params(jitter_rms_ps=2 * sigma))
    assert doubled.width_ps == pytest.approx(UI - 4 * reach, abs=0.5)
    assert eye.height_mv == pytest.approx(200.0, abs=0.2)


@pytest.mark.parametrize("step", [2.0, 4.0])
def test_residual_offset_closes_the_height_by_one_step(step):
    eye = stateye.statistical_eye(pulse_params(trim_step=step), offset_sigma_mv=11.0)
    assert eye.height_mv == pytest.approx(200.0 - step, abs=0.15)


def test_residual_offset_is_uniform_over_each_step():
    trim = 2.0 * (np.arange(64) - 32)
    pdf, outside = stateye.residual_offset_pdf(trim, 11.0, 0.05)
    assert pdf.sum() == pytest.approx(1.0)
    assert pdf.size * 0.05 == pytest.approx(2.0, abs=0.06)
    assert pdf[:39].max() / pdf[:39].min() == pytest.approx(1.0, abs=0.01)
    # offsets beyond the range: -x above 62 mV or below -64 mV
    expected = 0.5 * special.erfc(62 / 11 / np.sqrt(2)) + 0.5 * special.erfc(64 / 11 / np.sqrt(2))
    assert outside == pytest.approx(expected, rel=0.02)


def test_residual_offset_follows_an_uneven_dac():
    trim = np.concatenate([np.arange(32) * 1.0 - 32.0, np.arange(32) * 3.0])
    pdf, _ = stateye.residual_offset_pdf(trim, 11.0, 0.05)
    assert pdf.size * 0.05 == pytest.approx(3.0, abs=0.06)
    # only the 3 mV steps, half the parts, reach above 1.25 mV, and then for 1.75 mV of their 3
    assert pdf[25:].sum() == pytest.approx(0.5 * 1.75 / 3, abs=0.02)
    assert pdf[:20].sum() / 20 == pytest.approx(0.5 / 20 + 0.5 / 60, rel=0.1)


def test_non_monotonic_dac_fails():
    trim = np.arange(64) * 1.0
    trim[10] = trim[9]
    with pytest.raises(ValueError):
        stateye.residual_offset_pdf(trim, 11.0, 0.05)


def test_timing_margin_subtracts_duty_error_and_half_a_step():
    eye = stateye.statistical_eye(pulse_params())
    margin = stateye.timing_margin_ui(eye, -3.0, 4.0)
    assert margin == pytest.approx((eye.width_ps - 3.0 - 2.0) / UI)


def test_closed_eye_has_no_width():
    eye = stateye.statistical_eye(pulse_params(ref_mv=250.0))
    assert eye.width_ps == 0.0
