import json
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from model import drift  # noqa: E402
from test_model_frontend import UI  # noqa: E402
from test_model_stateye import pulse_params  # noqa: E402

HEADER = ("* tt_25c\n.include /models/7nm_TT.pm\n.option seed=1\n.temp 25\n"
          ".param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n")


# made-up part: a one-UI pulse from 100 ps with no jitter or offset, so the eye at 1e-12 runs from
# 100 to 100 + UI, and codes placing slicer a 30 ps into it (left 30 ps, right UI - 30 ps)

def made_up():
    values = pulse_params()
    values.update(strobe_ps=0.0, aperture_ps=0.0, delay_ps=[130.0 + code for code in range(64)],
                  spacing_ps=[0.0] * 64, spacing_vs_delay_ps=[0.0] * 64, tx_duty_ps=0.0)
    return values


LEFT = 30.0


def measured(values, strobe_shift=0.0, path_shift=0.0, spacing_shift=0.0):
    return {"ref_mv": values["ref_mv"], "high_mv": 200.0, "strobe_ps": values["strobe_ps"] + strobe_shift,
            "aperture_ps": values["aperture_ps"], "victim_mv": list(values["pulse"]["victim_mv"]),
            "path_delay_ps": 500.0 + path_shift, "path_spacing_ps": 1.0 + spacing_shift}


TRAINED_PATH = {"path_delay_ps": 500.0, "path_spacing_ps": 1.0}


def rows_for(values, **shifts):
    wake = drift.Wake("supply", 0.7175, 25.0, 2.5)
    return drift.evaluate(values, 0, 0, TRAINED_PATH, {wake: measured(values, **shifts)})


def test_trained_instants_sit_where_the_codes_put_them():
    trained = rows_for(made_up())[0]
    # slicer a samples bit 0 at 130 ps, slicer b bit 1 at 130 + UI, which folds onto the same place
    assert trained["left_ps"] == pytest.approx(LEFT, abs=0.6)
    assert trained["right_ps"] == pytest.approx(UI - LEFT, abs=0.6)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_shift_of_the_margin_is_the_limit_and_twice_it_is_lost(sign):
    values = made_up()
    trained = rows_for(values)[0]
    margin = trained["right_ps"] if sign > 0 else trained["left_ps"]
    edge = rows_for(values, path_shift=sign * margin)[1]
    assert not edge["lost"]
    assert edge["margin_ps"] == pytest.approx(0.0, abs=1e-9)
    assert edge["shift_ps"] == pytest.approx(sign * margin)
    beyond = rows_for(values, path_shift=2 * sign * margin)[1]
    assert beyond["lost"]
    assert beyond["margin_ps"] == pytest.approx(-margin, abs=1e-9)


def test_a_negative_shift_uses_the_left_side():
    values = made_up()
    # 40 ps earlier is lost on the 30 ps side, 40 ps later is kept on the 53 ps side
    early = rows_for(values, strobe_shift=-40.0)[1]
    late = rows_for(values, strobe_shift=40.0)[1]
    assert early["lost"] and early["left_ps"] == pytest.approx(LEFT - 40.0, abs=0.6)
    assert not late["lost"] and late["right_ps"] == pytest.approx(UI - LEFT - 40.0, abs=0.6)


def test_unequal_margins_in_the_other_order():
    values = made_up()
    values["delay_ps"] = [100.0 + UI - LEFT + code for code in range(64)]
    trained = rows_for(values)[0]
    assert trained["left_ps"] == pytest.approx(UI - LEFT, abs=0.6)
    assert trained["right_ps"] == pytest.approx(LEFT, abs=0.6)
    assert rows_for(values, path_shift=40.0)[1]["lost"]
    assert not rows_for(values, path_shift=-40.0)[1]["lost"]


def test_the_spacing_moves_only_slicer_b():
    values = made_up()
    row = rows_for(values, spacing_shift=-40.0)[1]
    assert row["shift_ps"] == pytest.approx(0.0)
    assert row["instant_b_ps"] - row["instant_a_ps"] == pytest.approx(-40.0)
    assert row["lost"] and row["left_ps"] == pytest.approx(LEFT - 40.0, abs=0.6)


def test_a_moved_eye_counts_against_the_instants():
    values = made_up()
    found = measured(values)
    # the data arrive 20 ps later: the instant is 20 ps nearer the left end
    found["victim_mv"] = [0.0] * 80 + found["victim_mv"][:-80]
    wake = drift.Wake("temperature", 0.7, 125.0, 100.0)
    row = drift.evaluate(values, 0, 0, TRAINED_PATH, {wake: found})[1]
    assert row["shift_ps"] == pytest.approx(0.0)
    assert row["left_ps"] == pytest.approx(LEFT - 20.0, abs=0.6)


def test_a_closed_eye_loses_every_instant():
    assert drift.margins((50.0, 50.0), [50.0]) == (-math.inf, -math.inf)


# tolerated steps

def test_tolerated_step_interpolates_the_first_loss():
    assert drift.tolerated([(0.0, 10.0), (-2.5, 6.0), (-5.0, -2.0)]) == pytest.approx(2.5 + 2.5 * 6 / 8)
    assert drift.tolerated([(0.0, 10.0), (2.5, -10.0), (5.0, 4.0)]) == pytest.approx(1.25)


def test_tolerated_step_is_the_largest_measured_when_nothing_is_lost():
    assert drift.tolerated([(5.0, 1.0), (0.0, 10.0), (2.5, 6.0)]) == 5.0
    assert drift.tolerated([(0.0, 10.0)]) == 0.0
    assert drift.tolerated([(0.0, -1.0), (2.5, 6.0)]) == 0.0


def test_tolerated_step_needs_the_trained_point():
    with pytest.raises(drift.DriftError):
        drift.tolerated([(2.5, 6.0)])


def test_figures_count_the_range_supplies_lost():
    def row(kind, vdd, temp, step, margin):
        return {"kind": kind, "vdd": vdd, "temp": temp, "step": step, "margin_ps": margin, "lost": margin < 0}

    rows = [row("trained", 0.665, None, 0.0, 12.0), row("supply", 0.681625, 125.0, 2.5, 8.0),
            row("supply", 0.69825, 125.0, 5.0, 2.0), row("range", 0.7, 125.0, 5.26, -1.0),
            row("range", 0.735, 125.0, 10.53, -9.0), row("temperature", 0.665, -40.0, -165.0, 4.0)]
    found = drift.figures(rows, 0.665, 125.0)
    assert found["drift_errors"] == 2
    assert found["drift_supply_down_pct"] == 0.0
    assert found["drift_supply_up_pct"] == 5.0
    assert found["drift_temp_down_c"] == 165.0
    assert found["drift_temp_up_c"] == 0.0
    assert found["drift_margin_ps"] == -9.0
    with pytest.raises(drift.DriftError):
        drift.figures(rows[:3], 0.665, 125.0)


# wake conditions

def test_wakes_are_clipped_to_the_supply_range():
    assert [w.vdd for w in drift.supply_wakes(0.7, 25.0)] == [0.665, 0.6825, 0.7175, 0.735]
    assert [w.vdd for w in drift.supply_wakes(0.665, 125.0)] == [0.681625, 0.69825]
    assert [w.vdd for w in drift.supply_wakes(0.735, -40.0)] == [0.69825, 0.716625]
    assert [w.temp for w in drift.temperature_wakes(0.7, 25.0)] == [-40.0, 125.0]
    assert [w.step for w in drift.temperature_wakes(0.665, 125.0)] == [-165.0]
    ss = drift.supply_wakes(0.665, 125.0)
    assert [w.vdd for w in drift.range_wakes(0.665, 125.0, ss)] == [0.7, 0.735]
    assert drift.range_wakes(0.7, 25.0, drift.supply_wakes(0.7, 25.0)) == []
    assert drift.nearer_wake(drift.Wake("temperature", 0.7, -40.0, -65.0), 25.0).temp == -7.5


# header

def test_header_rewrite_replaces_supply_and_temperature():
    text = drift.rewrite_header(HEADER, 0.6825, -40.0)
    assert drift.header_condition(text) == (0.6825, -40.0)
    assert ".param rscale=1.0" in text and ".include /models/7nm_TT.pm" in text
    assert text.count("\n") == HEADER.count("\n")
    assert drift.rewrite_header(HEADER, 0.7, 25.0) == HEADER


@pytest.mark.parametrize("broken", [
    HEADER.replace(".param vdd=0.7\n", ""),
    HEADER.replace(".temp 25\n", ""),
    HEADER + ".param vdd=0.735\n",
    HEADER.replace(".temp 25", ".temp hot"),
])
def test_header_without_one_supply_and_temperature_fails(broken):
    with pytest.raises(drift.DriftError):
        drift.rewrite_header(broken, 0.7, 25.0)


# measurements

def test_measurement_reads_back(tmp_path):
    path = tmp_path / "measured.json"
    path.write_text(json.dumps(measured(made_up())))
    assert drift.read_measurement(path)["path_delay_ps"] == 500.0


@pytest.mark.parametrize("change", [
    {"path_delay_ps": None}, {"strobe_ps": float("nan")}, {"victim_mv": [1.0]}, {"aperture_ps": "10"},
    {"ref_mv": True},
])
def test_garbled_measurement_fails(tmp_path, change):
    found = measured(made_up())
    found.update(change)
    path = tmp_path / "measured.json"
    path.write_text(json.dumps(found))
    with pytest.raises(drift.DriftError):
        drift.read_measurement(path)


def test_missing_figure_or_file_fails(tmp_path):
    found = measured(made_up())
    del found["path_spacing_ps"]
    path = tmp_path / "measured.json"
    path.write_text(json.dumps(found))
    with pytest.raises(drift.DriftError):
        drift.read_measurement(path)
    with pytest.raises(drift.DriftError):
        drift.read_measurement(tmp_path / "absent.json")
    path.write_text("{\"path_delay_ps\": 1.0,")
    with pytest.raises(drift.DriftError):
        drift.read_measurement(path, full=False)


def test_path_only_measurement_needs_the_path_figures(tmp_path):
    path = tmp_path / "measured.json"
    path.write_text(json.dumps(TRAINED_PATH))
    assert drift.read_measurement(path, full=False) == TRAINED_PATH
    with pytest.raises(drift.DriftError):
        drift.read_measurement(path, full=True)
