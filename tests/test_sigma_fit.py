import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import sigma_fit  # noqa: E402
import slicer  # noqa: E402
from petrel import mismatch  # noqa: E402

SENSITIVITIES = ROOT / "tests" / "cases" / "slicer_sensitivity_tt_25c.csv"


# fit arithmetic

def test_fit_scales_the_trial_sigma_by_the_target():
    figures = sigma_fit.fit(0.01, [-5.0, 0.0, 5.0], target_mv=10.0)
    assert figures["raw_offset_sigma_mv"] == pytest.approx(5.0)
    assert figures["sigma_fin_mv"] == pytest.approx(20.0)
    assert sigma_fit.fit(0.01, [-10.0, 0.0, 10.0], target_mv=10.0)["sigma_fin_mv"] == pytest.approx(10.0)


def test_fit_recovers_a_known_sigma():
    offsets = np.random.default_rng(5).normal(0.0, 7.5, 20000)
    figures = sigma_fit.fit(0.0163, offsets)
    assert figures["sigma_fin_mv"] == pytest.approx(16.3 * 11 / 7.5, rel=0.02)
    assert figures["sigma_fin_low_mv"] < figures["sigma_fin_mv"] < figures["sigma_fin_high_mv"]


def test_interval_of_200_offsets():
    offsets = np.random.default_rng(2).normal(0.0, 1.0, 201)
    sigma, low, high = sigma_fit.sigma_interval(offsets)
    assert low / sigma == pytest.approx(0.9109, abs=1e-3)
    assert high / sigma == pytest.approx(1.1086, abs=1e-3)


@pytest.mark.parametrize("offsets", [[], [1.0, 2.0], [1.0, float("nan"), 2.0], [3.0, 3.0, 3.0], [1.0, float("inf"), 0.0]])
def test_too_few_or_garbled_offsets_fail(offsets):
    with pytest.raises(sigma_fit.FitError):
        sigma_fit.fit(0.0163, offsets)


def test_fit_needs_a_positive_trial_and_target():
    with pytest.raises(sigma_fit.FitError):
        sigma_fit.fit(0.0, [-1.0, 0.0, 1.0])
    with pytest.raises(sigma_fit.FitError):
        sigma_fit.fit(0.0163, [-1.0, 0.0, 1.0], target_mv=-11.0)


def test_slope_between_two_sigmas():
    before = [-3.0, 1.0, 2.0, 5.0]
    assert sigma_fit.slope(before, [1.5 * v for v in before]) == pytest.approx(1.5)
    assert sigma_fit.slope(before, [-v for v in before]) == pytest.approx(-1.0)
    with pytest.raises(sigma_fit.FitError):
        sigma_fit.slope(before, before[:3])


# sensitivities

def test_central_difference_keeps_the_sign():
    assert sigma_fit.central_difference({"a": 0.01}, {"a": -0.01}, 0.01) == {"a": pytest.approx(1.0)}
    assert sigma_fit.central_difference({"a": -0.002}, {"a": 0.002}, 0.01) == {"a": pytest.approx(-0.2)}
    with pytest.raises(sigma_fit.FitError):
        sigma_fit.central_difference({"a": 0.01, "b": 0.0}, {"a": -0.01}, 0.01)


def test_propagated_sigma_adds_devices_in_quadrature():
    sigma = sigma_fit.propagated_sigma({"a": 1.0, "b": -0.5}, {"a": 4, "b": 1}, 0.02)
    assert sigma == pytest.approx(np.sqrt(0.01 ** 2 + 0.01 ** 2))
    with pytest.raises(sigma_fit.FitError):
        sigma_fit.propagated_sigma({"a": 1.0}, {"a": 4, "b": 1}, 0.02)
    with pytest.raises(sigma_fit.FitError):
        sigma_fit.propagated_sigma({"a": 1.0}, {"a": 0}, 0.02)


def test_propagated_sigma_agrees_with_the_draws():
    fins = {"pair": 10, "latch": 6, "switch": 1}
    gains = {"pair": 0.98, "latch": -0.16, "switch": 0.02}
    offsets = [sum(gains[name] * shift for name, shift in mismatch.draw(seed, fins.items(), 0.02).items())
               for seed in range(3000)]
    expected = sigma_fit.propagated_sigma(gains, fins, 0.02)
    assert np.std(offsets, ddof=1) == pytest.approx(expected, rel=0.04)


# files

def test_offsets_file_round_trip(tmp_path):
    path = tmp_path / "offsets.csv"
    sigma_fit.write_offsets(path, 0.0163, "tt_25c", {1001: -4.5, 1002: 2.25, 1003: 9.0})
    offsets, sigma_fin, corner = sigma_fit.read_offsets(path)
    assert offsets == {1001: -4.5, 1002: 2.25, 1003: 9.0}
    assert sigma_fin == pytest.approx(0.0163)
    assert corner == "tt_25c"


@pytest.mark.parametrize("text", [
    "",
    "seed,offset\n1001,2.0\n",
    "seed,offset_mv,sigma_fin_mv,corner\n1001,2.0,16.3,tt_25c\n1002,abc,16.3,tt_25c\n1003,1.0,16.3,tt_25c\n",
    "seed,offset_mv,sigma_fin_mv,corner\n1001,2.0,16.3,tt_25c\n1001,3.0,16.3,tt_25c\n1003,1.0,16.3,tt_25c\n",
    "seed,offset_mv,sigma_fin_mv,corner\n1001,2.0,16.3,tt_25c\n1002,3.0,22.7,tt_25c\n1003,1.0,16.3,tt_25c\n",
    "seed,offset_mv,sigma_fin_mv,corner\n1001,2.0,16.3,tt_25c\n1002,3.0\n1003,1.0,16.3,tt_25c\n",
    "seed,offset_mv,sigma_fin_mv,corner\n1001,2.0,16.3,tt_25c\n1002,nan,16.3,tt_25c\n1003,1.0,16.3,tt_25c\n",
])
def test_missing_or_garbled_offsets_file_fails(tmp_path, text):
    path = tmp_path / "offsets.csv"
    path.write_text(text)
    with pytest.raises(sigma_fit.FitError):
        sigma_fit.read_offsets(path)


def test_sensitivities_file_round_trip_and_garbled(tmp_path):
    path = tmp_path / "sensitivities.csv"
    sigma_fit.write_sensitivities(path, {"NMPin": 0.97, "NMPref": -0.97}, {"NMPin": 10, "NMPref": 10}, "tt_25c")
    assert sigma_fit.read_sensitivities(path) == ({"NMPin": 0.97, "NMPref": -0.97}, {"NMPin": 10, "NMPref": 10},
                                                  "tt_25c")
    path.write_text("device,nfin,sensitivity,corner\nNMPin,10,x,tt_25c\n")
    with pytest.raises(sigma_fit.FitError):
        sigma_fit.read_sensitivities(path)


# seeds

def test_seed_lists():
    assert sigma_fit.seed_list("1001-1003,7") == [1001, 1002, 1003, 7]
    for text in ("5-3", "a", "1-3,2", "1-2-3", "-4"):
        with pytest.raises(sigma_fit.FitError):
            sigma_fit.seed_list(text)


def test_fit_seeds_are_apart_from_the_judged_seeds():
    fitted = sigma_fit.seed_list("1001-1400")
    assert sigma_fit.judged_overlap(fitted) == []
    assert sigma_fit.judged_overlap(sigma_fit.seed_list("15-25")) == list(range(15, 21))
    assert sigma_fit.judged_overlap([2001]) == [2001]


def test_slicer_seeds_keep_the_judged_seeds_and_avoid_held_out_ones():
    seeds = slicer.SEEDS
    assert seeds[:len(mismatch.SEEDS)] == mismatch.SEEDS
    assert len(set(seeds)) == len(seeds) == 240
    assert not set(seeds) & (set(range(101, 121)) | set(range(1001, 1401)))


# the committed constant

def test_stated_sigma_fin_gives_the_specified_raw_offset():
    sensitivities, fins, corner = sigma_fit.read_sensitivities(SENSITIVITIES)
    netlist = (ROOT / "netlist" / "slicer.spice").read_text()
    assert fins == dict(mismatch.devices(mismatch.subckt_text(netlist, "slicer")))
    assert corner == "tt_25c"
    sigma = sigma_fit.propagated_sigma(sensitivities, fins, mismatch.SIGMA_FIN)
    assert sigma * 1e3 == pytest.approx(sigma_fit.TARGET_MV, abs=0.1)
