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


def pulse_params(main=200.0, post=0.0, aggressor=0.0, trim_step=1.5, **changes):
    """A rectangular main cursor of one UI, an optional postcursor UI and rectangular aggressor pulses."""
    time = np.arange(0, 500, 0.25)
    first = (time >= 100) & (time < 100 + UI)
    second = (time >= 100 + UI) & (time < 100 + 2 * UI)
    victim = np.where(first, main, 0.0) + np.where(second, post, 0.0)
    crosstalk = np.where(first, aggressor, 0.0).tolist()
    settings = dict(ref_mv=main / 2, jitter_rms_ps=0.0, offset_sigma_mv=0.0,
                    trim_mv=(trim_step * (np.arange(64) - 32)).tolist())
    settings.update(changes)
    values = simple_params(**settings)
    values["pulse"] = {"step_ps": 0.25, "start_ps": 0.0, "victim_mv": victim.tolist(),
                       "aggressor_mv": [crosstalk, crosstalk]}
    return values


def test_single_cursor_gives_its_own_eye():
    eye = stateye.statistical_eye(pulse_params())
    assert eye.height_mv == pytest.approx(200.0, abs=0.2)
    assert eye.width_ui == pytest.approx(1.0, abs=0.02)
    assert eye.centre_ps == pytest.approx(100 + UI / 2, abs=1.0)
    assert eye.uncalibrated == 0.0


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
