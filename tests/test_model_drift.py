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
            "victim_odd_mv": list(values["pulse"]["victim_odd_mv"]),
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
    assert row["instant_b_ps"] - row["instant_a_ps"] == pytest.approx(UI - 40.0)
    assert row["lost"] and row["left_ps"] == pytest.approx(LEFT - 40.0, abs=0.6)


def test_a_moved_eye_counts_against_the_instants():
    values = made_up()
    found = measured(values)
    # the data arrive 20 ps later: the instant is 20 ps nearer the left end
    found["victim_mv"] = [0.0] * 80 + found["victim_mv"][:-80]
    found["victim_odd_mv"] = [0.0] * 80 + found["victim_odd_mv"][:-80]
    wake = drift.Wake("temperature", 0.7, 125.0, 100.0)
    row = drift.evaluate(values, 0, 0, TRAINED_PATH, {wake: found})[1]
    assert row["shift_ps"] == pytest.approx(0.0)
    assert row["left_ps"] == pytest.approx(LEFT - 20.0, abs=0.6)


@pytest.mark.parametrize("excess, left, right", [(6.0, LEFT - 6.0, UI - LEFT), (-6.0, LEFT, UI - LEFT - 6.0)])
def test_each_slicer_is_read_in_its_own_parity_eye(excess, left, right):
    values = pulse_params(excess=excess)
    values.update(strobe_ps=0.0, aperture_ps=0.0, delay_ps=[130.0 + code for code in range(64)],
                  spacing_ps=[0.0] * 64, spacing_vs_delay_ps=[0.0] * 64, tx_duty_ps=0.0)
    # slicer a sits 30 ps into the even eye, b one UI later, 30 ps less the excess into the odd eye
    trained = rows_for(values)[0]
    assert trained["left_ps"] == pytest.approx(left, abs=0.6)
    assert trained["right_ps"] == pytest.approx(right, abs=0.6)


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


def figure_row(kind, vdd, temp, step, margin):
    return {"kind": kind, "vdd": vdd, "temp": temp, "step": step, "margin_ps": margin, "lost": margin < 0}


def test_grid_figures_count_the_range_supplies_lost():
    rows = [figure_row("trained", 0.665, None, 0.0, 12.0), figure_row("supply", 0.681625, 125.0, 2.5, 8.0),
            figure_row("supply", 0.69825, 125.0, 5.0, 2.0), figure_row("range", 0.7, 125.0, 5.26, -1.0),
            figure_row("range", 0.735, 125.0, 10.53, -9.0), figure_row("temperature", 0.665, -40.0, -165.0, 4.0)]
    found = drift.grid_figures(rows, 0.665, 125.0)
    assert found["drift_errors"] == 2
    assert found["drift_supply_down_pct"] == 0.0
    assert found["drift_supply_up_pct"] == pytest.approx(5.0)
    assert found["drift_temp_down_c"] == 165.0
    assert found["drift_temp_up_c"] == 0.0
    assert found["drift_margin_ps"] == -9.0
    assert found["drift_combined_errors"] == 0
    with pytest.raises(drift.DriftError):
        drift.grid_figures(rows[:3], 0.665, 125.0)


def test_grid_figures_count_the_combined_wakes_apart():
    rows = [figure_row("trained", 0.7, None, 0.0, 12.0), figure_row("range", 0.665, 25.0, -5.0, 3.0),
            figure_row("range", 0.735, 25.0, 5.0, 4.0), figure_row("combined", 0.735, -40.0, 5.0, -20.0),
            figure_row("combined", 0.665, 125.0, -5.0, 1.0)]
    found = drift.grid_figures(rows, 0.7, 25.0)
    assert found["drift_errors"] == 0
    assert found["drift_combined_errors"] == 1
    # the combined wakes are off the corner's temperature, so they set no supply margin
    assert found["drift_margin_ps"] == 3.0
    rows[4] = figure_row("combined", 0.665, 125.0, -5.0, -2.0)
    assert drift.grid_figures(rows, 0.7, 25.0)["drift_combined_errors"] == 2


@pytest.mark.parametrize("trained, wake, errors, margin", [
    (12.0, -3.0, 1, -3.0), (12.0, 5.0, 0, 5.0), (4.0, 9.0, 0, 4.0), (-1.0, 9.0, 0, -1.0),
])
def test_ci_figures_judge_the_one_wake(trained, wake, errors, margin):
    rows = [figure_row("trained", 0.7, None, 0.0, trained), figure_row("range", 0.665, 25.0, -5.0, wake)]
    assert drift.ci_figures(rows, 0.7, 25.0) == {"drift_errors": errors, "drift_margin_ps": margin}


@pytest.mark.parametrize("rows", [
    [figure_row("trained", 0.7, None, 0.0, 12.0)],
    [figure_row("trained", 0.7, None, 0.0, 12.0), figure_row("range", 0.735, 25.0, 5.0, -3.0)],
    [figure_row("trained", 0.7, None, 0.0, 12.0), figure_row("range", 0.665, 125.0, -5.0, -3.0)],
    [figure_row("trained", 0.7, None, 0.0, 12.0), figure_row("range", 0.665, 25.0, -5.0, 3.0),
     figure_row("supply", 0.6825, 25.0, -2.5, 6.0)],
])
def test_ci_figures_need_exactly_the_farthest_wake(rows):
    with pytest.raises(drift.DriftError):
        drift.ci_figures(rows, 0.7, 25.0)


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


@pytest.mark.parametrize("vdd, farthest", [
    (0.665, 0.735), (0.735, 0.665), (0.69, 0.735), (0.71, 0.665), (0.699, 0.735), (0.701, 0.665),
    # equally far within SAME_SUPPLY: the lower supply, whichever side rounding falls on
    (0.7, 0.665), (0.70004, 0.665), (0.69996, 0.665),
    # a supply outside the range still wakes inside it
    (0.76, 0.665), (0.60, 0.735),
])
def test_ci_wake_is_the_farthest_supply(vdd, farthest):
    assert drift.farthest_supply(vdd) == farthest
    wake, = drift.ci_wakes(vdd, 25.0)
    assert (wake.kind, wake.vdd, wake.temp) == ("range", farthest, 25.0)
    assert wake.step == pytest.approx((farthest / vdd - 1) * 100)


def test_ci_wake_at_each_corner():
    assert [(w.vdd, w.temp) for w in drift.ci_wakes(0.7, 25.0)] == [(0.665, 25.0)]
    assert [(w.vdd, w.temp) for w in drift.ci_wakes(0.665, 125.0)] == [(0.735, 125.0)]
    assert [(w.vdd, w.temp) for w in drift.ci_wakes(0.735, -40.0)] == [(0.665, -40.0)]


def test_grid_adds_the_combined_wakes():
    def conditions(wakes, kind):
        return [(w.vdd, w.temp) for w in wakes if w.kind == kind]

    tt = drift.grid_wakes(0.7, 25.0)
    assert conditions(tt, "combined") == [(0.735, -40.0), (0.665, 125.0)]
    assert conditions(tt, "supply") == [(0.665, 25.0), (0.6825, 25.0), (0.7175, 25.0), (0.735, 25.0)]
    assert conditions(tt, "temperature") == [(0.7, -40.0), (0.7, 125.0)]
    # each corner's own condition is one of the combined pair, and is not measured as a wake
    assert conditions(drift.grid_wakes(0.665, 125.0), "combined") == [(0.735, -40.0)]
    assert conditions(drift.grid_wakes(0.735, -40.0), "combined") == [(0.665, 125.0)]
    assert drift.combined_wakes(0.7, 25.0, [drift.Wake("range", 0.735, -40.0, 5.0)]) == [
        drift.Wake("combined", 0.665, 125.0, pytest.approx(-5.0))]
    for vdd, temp in ((0.7, 25.0), (0.665, 125.0), (0.735, -40.0)):
        names = [w.name for w in drift.grid_wakes(vdd, temp)]
        assert len(names) == len(set(names))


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
    {"ref_mv": True}, {"victim_odd_mv": None}, {"victim_odd_mv": [1.0, "x"]},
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


# the bench's runs, with the child process replaced by a made-up one

@pytest.fixture
def same_eyes(monkeypatch):
    """The statistical eye computed once for each distinct parameter set, because the made-up child
    moves only the strobe path and the eye is the slow part."""
    eyes = {}
    compute = drift.stateye.statistical_eye

    def cached(values, parity=0, **options):
        key = json.dumps([values, parity, options], sort_keys=True)
        if key not in eyes:
            eyes[key] = compute(values, parity, **options)
        return eyes[key]

    monkeypatch.setattr(drift.stateye, "statistical_eye", cached)
    return eyes


def fake_child(calls, supply_ps=60.0, heat_ps=0.0, write=None, returncode=0):
    """A child whose path is slower by supply_ps for each 0.035 V under 0.7 V and by heat_ps for
    each 100 C over 25 C."""
    values = made_up()

    def run(command, cwd, env, capture_output, text):
        option = dict(zip(command[3::2], command[4::2]))
        vdd, temp, full = float(option["--vdd"]), float(option["--temp"]), "--path-only" not in command
        calls.append((vdd, temp, full))
        shift = supply_ps * (0.7 - vdd) / 0.035 + heat_ps * (temp - 25.0) / 100.0
        found = measured(values, path_shift=shift) if full else dict(TRAINED_PATH)
        text_out = write(found) if write else json.dumps(found)
        if text_out is not None:
            pathlib.Path(option["--output"]).write_text(text_out)
        return type("Result", (), {"returncode": returncode, "stdout": "", "stderr": "made-up failure"})()

    return run


def test_ci_form_runs_the_trained_path_and_one_wake(tmp_path, monkeypatch, same_eyes):
    calls = []
    monkeypatch.setattr(drift.subprocess, "run", fake_child(calls))
    found, rows = drift.run(made_up(), 0, 0, tmp_path, header=HEADER)
    assert calls == [(0.7, 25.0, False), (0.665, 25.0, True)]
    assert found["drift_errors"] == 1 and found["drift_wakes"] == 1
    assert found["drift_margin_ps"] == pytest.approx(UI - LEFT - 60.0, abs=0.6)
    assert [row["kind"] for row in rows] == ["trained", "range"]
    assert (tmp_path / "drift.csv").read_text().count("\n") == 3

    calls.clear()
    monkeypatch.setattr(drift.subprocess, "run", fake_child(calls, supply_ps=30.0))
    found, _ = drift.run(made_up(), 0, 0, tmp_path, header=HEADER)
    assert found["drift_errors"] == 0
    assert found["drift_margin_ps"] == pytest.approx(UI - LEFT - 30.0, abs=0.6)


def test_ci_form_wakes_a_low_corner_at_the_top_supply(tmp_path, monkeypatch, same_eyes):
    calls = []
    monkeypatch.setattr(drift.subprocess, "run", fake_child(calls))
    header = drift.rewrite_header(HEADER, 0.665, 125.0)
    found, _ = drift.run(made_up(), 0, 0, tmp_path, header=header)
    assert calls == [(0.665, 125.0, False), (0.735, 125.0, True)]
    # the made-up path is 60 ps faster at 0.735 V than its trained run, past the 30 ps early side
    assert found["drift_errors"] == 1
    assert found["drift_margin_ps"] == pytest.approx(LEFT - 60.0, abs=0.6)


def test_grid_form_runs_every_wake_and_the_halfway_one(tmp_path, monkeypatch, same_eyes):
    # instants 30 ps from the late end: 0.665 V (+40 ps) and 125 C (+50 ps) lose the eye,
    # 0.735 V (-40 ps), -40 C (-32.5 ps) and 75 C (+25 ps) keep it
    values = made_up()
    values["delay_ps"] = [100.0 + UI - LEFT + code for code in range(64)]
    calls = []
    monkeypatch.setattr(drift.subprocess, "run", fake_child(calls, supply_ps=40.0, heat_ps=50.0))
    found, rows = drift.run(values, 0, 0, tmp_path, header=HEADER, form="grid")
    assert calls[0] == (0.7, 25.0, False)
    assert [(vdd, temp) for vdd, temp, _ in calls[1:]] == [
        (0.665, 25.0), (0.6825, 25.0), (0.7175, 25.0), (0.735, 25.0), (0.7, -40.0), (0.7, 125.0),
        (0.735, -40.0), (0.665, 125.0), (0.7, 75.0)]
    assert all(full for _, _, full in calls[1:])
    assert found["drift_wakes"] == 9 and len(rows) == 10
    assert found["drift_errors"] == 1
    assert found["drift_combined_errors"] == 2
    assert found["drift_temp_up_c"] == pytest.approx(50.0 + 50.0 * 5.0 / 25.0, abs=1.0)
    assert found["drift_temp_down_c"] == 65.0
    assert found["drift_supply_down_pct"] == pytest.approx(2.5 + 2.5 * 10.0 / 20.0, abs=0.2)
    assert found["drift_supply_up_pct"] == pytest.approx(5.0)
    assert found["drift_margin_ps"] == pytest.approx(LEFT - 40.0, abs=0.6)


def test_unknown_form_fails(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(drift.subprocess, "run", fake_child(calls))
    with pytest.raises(drift.DriftError):
        drift.run(made_up(), 0, 0, tmp_path, header=HEADER, form="full")
    assert calls == []


@pytest.mark.parametrize("write, returncode", [
    (lambda found: None, 0),
    (lambda found: json.dumps(found)[:-5], 0),
    (lambda found: json.dumps({k: v for k, v in found.items() if k != "victim_mv"}), 0),
    (lambda found: json.dumps(found).replace('"strobe_ps": 0.0', '"strobe_ps": NaN'), 0),
    (None, 1),
])
def test_a_missing_or_garbled_wake_measurement_fails_the_run(tmp_path, monkeypatch, write, returncode):
    def wake_only(found):
        # the trained path reads back, so the failure is the wake's
        return json.dumps(found) if "victim_mv" not in found else write(found)

    calls = []
    monkeypatch.setattr(drift.subprocess, "run", fake_child(calls, write=wake_only if write else None,
                                                            returncode=returncode))
    with pytest.raises(drift.DriftError):
        drift.run(made_up(), 0, 0, tmp_path, header=HEADER)
    assert len(calls) == (1 if returncode else 2)
