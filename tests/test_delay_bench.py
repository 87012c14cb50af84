import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import delay  # noqa: E402
from petrel import spice  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PS = 1e-12


def edge_times(delay_ps=250.0, earlier_ps=249.6, spacing_ps=None, fall_ps=255.0, start_ps=800.0):
    """Edge times of one strobe cycle, with clkb rising half a period after clk unless told."""
    half = delay.PERIOD / 2 / PS
    spacing_ps = half if spacing_ps is None else spacing_ps
    tin_r = start_ps
    tclk_r = tin_r + delay_ps
    tin_f = tin_r + half
    tclk_f = tin_f + fall_ps
    times = {
        "tin_r": tin_r, "tin_f": tin_f, "tclk_r": tclk_r, "tclk_f": tclk_f,
        "tclkb_r": tclk_r + spacing_ps, "tclkb_f": tclk_f + spacing_ps,
        "tin_early": tin_r - 2 * half, "tclk_early": tin_r - 2 * half + earlier_ps,
    }
    times = {name: value * PS for name, value in times.items()}
    times["ref_ripple"] = 20e-6
    return times


def row_line(code, times):
    return f"row {code} " + " ".join(f"{times[name]:.6e}" for name in delay.MEASURES)


def rows_of(delays_ps, spacing_errors_ps=None):
    spacing_errors_ps = spacing_errors_ps or [0.0] * len(delays_ps)
    return [{"code": code, "delay_ps": value, "spacing_error_ps": error}
            for code, (value, error) in enumerate(zip(delays_ps, spacing_errors_ps))]


# log rows

def test_parse_reads_a_logged_row():
    log = (CASES / "delay_code5.log").read_text()
    rows = delay.parse_rows(log, [5])
    assert list(rows) == [5]
    assert rows[5]["tin_r"] / PS == pytest.approx(814.025, abs=1e-6)
    assert rows[5]["tclk_r"] / PS == pytest.approx(1078.39, abs=1e-6)
    assert rows[5]["tclk_early"] / PS == pytest.approx(911.593, abs=1e-6)
    assert rows[5]["ref_ripple"] == pytest.approx(15.3e-6, rel=1e-9, abs=0)


def test_parse_keeps_each_measure_in_its_place():
    times = {name: (index + 1) * 100 * PS for index, name in enumerate(delay.MEASURES)}
    rows = delay.parse_rows("noise\n" + row_line(3, times) + "\n", [3])
    for name, value in times.items():
        assert rows[3][name] == pytest.approx(value, rel=1e-9, abs=0)


def test_parse_reads_rows_of_several_codes():
    log = row_line(7, edge_times(300.0)) + "\n" + row_line(2, edge_times(200.0))
    rows = delay.parse_rows(log, [2, 7])
    assert (rows[7]["tclk_r"] - rows[7]["tin_r"]) / PS == pytest.approx(300.0, abs=1e-6)
    assert (rows[2]["tclk_r"] - rows[2]["tin_r"]) / PS == pytest.approx(200.0, abs=1e-6)


def test_parse_rejects_a_garbled_row():
    line = row_line(4, edge_times()).replace("e-10", "e-1O", 1)
    with pytest.raises(spice.SimulationError, match="garbled"):
        delay.parse_rows(line, [4])


def test_parse_rejects_a_missing_code():
    log = (CASES / "delay_code5.log").read_text()
    with pytest.raises(spice.SimulationError, match=r"\[6\]"):
        delay.parse_rows(log, [5, 6])


def test_parse_does_not_take_a_short_row():
    line = " ".join(row_line(4, edge_times()).split()[:-1])
    with pytest.raises(spice.SimulationError):
        delay.parse_rows(line, [4])


# one code

def test_code_row_gives_the_known_delay_and_settling():
    row = delay.code_row(9, edge_times(delay_ps=250.0, earlier_ps=249.6, fall_ps=255.0))
    assert row["code"] == 9
    assert row["delay_ps"] == pytest.approx(250.0, abs=1e-6)
    assert row["settling_ps"] == pytest.approx(0.4, abs=1e-6)
    assert row["fall_delay_ps"] == pytest.approx(255.0, abs=1e-6)
    assert row["ref_ripple_mv"] == pytest.approx(0.02, abs=1e-9)


def test_code_row_settling_has_the_sign_of_the_change():
    assert delay.code_row(0, edge_times(250.0, earlier_ps=252.0))["settling_ps"] == pytest.approx(-2.0, abs=1e-6)


def test_code_row_spacing_error_from_half_a_period():
    half = delay.PERIOD / 2 / PS
    late = delay.code_row(0, edge_times(spacing_ps=half + 1.5))
    early = delay.code_row(0, edge_times(spacing_ps=half - 2.5))
    assert late["spacing_error_ps"] == pytest.approx(1.5, abs=1e-6)
    assert early["spacing_error_ps"] == pytest.approx(-2.5, abs=1e-6)


def test_code_row_complement_skew():
    half = delay.PERIOD / 2 / PS
    times = edge_times(delay_ps=250.0, fall_ps=253.0, spacing_ps=half)
    assert delay.code_row(0, times)["complement_skew_ps"] == pytest.approx(-3.0, abs=1e-6)


@pytest.mark.parametrize("name, value", [("tin_r", -1e-12), ("tclkb_f", float("nan")),
                                         ("tclk_early", float("inf")), ("ref_ripple", -1e-6)])
def test_code_row_rejects_a_bad_time(name, value):
    times = edge_times()
    times[name] = value
    with pytest.raises(spice.SimulationError, match="bad edge times"):
        delay.code_row(0, times)


@pytest.mark.parametrize("delay_ps", [delay.MAX_DELAY / PS + 0.5, delay.MAX_DELAY / PS + 30.0, 0.0, -20.0])
def test_code_row_rejects_a_delay_out_of_reach(delay_ps):
    with pytest.raises(spice.SimulationError, match="out of reach"):
        delay.code_row(0, edge_times(delay_ps=delay_ps, start_ps=1000.0))


def test_code_row_accepts_a_delay_just_inside_reach():
    row = delay.code_row(0, edge_times(delay_ps=delay.MAX_DELAY / PS - 1.0))
    assert row["delay_ps"] == pytest.approx(delay.MAX_DELAY / PS - 1.0, abs=1e-6)


def test_code_row_needs_every_measure():
    times = edge_times()
    del times["tclkb_r"]
    with pytest.raises(KeyError):
        delay.code_row(0, times)


# sweep summary

def test_summary_of_a_monotonic_sweep():
    result = delay.summary(rows_of([120.0, 123.0, 127.5, 129.0, 134.0]))
    assert result["range_ps"] == pytest.approx(14.0, abs=1e-9)
    assert result["max_step_ps"] == pytest.approx(5.0, abs=1e-9)
    assert result["min_step_ps"] == pytest.approx(1.5, abs=1e-9)
    assert result["code0_delay_ps"] == pytest.approx(120.0, abs=1e-9)


def test_summary_of_a_sweep_that_goes_back():
    result = delay.summary(rows_of([120.0, 124.0, 122.5, 128.0]))
    assert result["min_step_ps"] == pytest.approx(-1.5, abs=1e-9)
    assert result["max_step_ps"] == pytest.approx(5.5, abs=1e-9)
    assert result["range_ps"] == pytest.approx(8.0, abs=1e-9)


def test_summary_range_is_negative_for_a_falling_sweep():
    result = delay.summary(rows_of([140.0, 130.0, 125.0]))
    assert result["range_ps"] == pytest.approx(-15.0, abs=1e-9)
    assert result["max_step_ps"] == pytest.approx(-5.0, abs=1e-9)


@pytest.mark.parametrize("errors, worst", [([0.5, -2.0, 1.2], 2.0), ([0.5, 2.0, -1.2], 2.0),
                                           ([-3.1, 0.2, 2.9], 3.1), ([2.9, 0.2, -3.1], 3.1)])
def test_summary_duty_error_is_the_largest_magnitude(errors, worst):
    result = delay.summary(rows_of([100.0, 103.0, 106.0], errors))
    assert result["duty_error_ps"] == pytest.approx(worst, abs=1e-9)


def test_summary_needs_two_codes():
    with pytest.raises(ValueError):
        delay.summary(rows_of([100.0]))


def test_summary_of_rows_made_by_code_row():
    half = delay.PERIOD / 2 / PS
    rows = [delay.code_row(code, edge_times(delay_ps=value, spacing_ps=half + error))
            for code, (value, error) in enumerate([(200.0, 0.4), (203.5, -1.1), (206.0, 0.7)])]
    result = delay.summary(rows)
    assert result["range_ps"] == pytest.approx(6.0, abs=1e-6)
    assert result["min_step_ps"] == pytest.approx(2.5, abs=1e-6)
    assert result["duty_error_ps"] == pytest.approx(1.1, abs=1e-6)
    assert math.isfinite(result["code0_delay_ps"])
