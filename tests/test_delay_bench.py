import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import delay  # noqa: E402
import duty  # noqa: E402
from petrel import spice  # noqa: E402

PS = 1e-12
T = delay.PERIOD


def square(period, high, start, stop, vdd=0.7, edge=10 * PS, step=0.5 * PS, first_high=True):
    """A clock with linear edges of `edge` from 0 to 100%, high for `high` of each period."""
    time = np.arange(0.0, stop, step)
    phase = (time - start) % period
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip(1 - (phase - high) / edge, 0, 1)
    wave = np.where(phase < high, rise, fall) * vdd
    wave[time < start] = 0.0 if first_high else vdd
    return time, wave


# schedules

def test_delay_schedule_holds_each_code_long_enough_for_its_period_count():
    schedule, windows, stop = delay.delay_schedule()
    assert [code for code, _, _ in windows] == list(range(64))
    lengths = [(end - begin) / T for _, begin, end in windows]
    assert lengths == pytest.approx([delay.delay_periods(code) for code in range(64)])
    assert delay.delay_periods(0) == 4 and delay.delay_periods(31) == 4 and delay.delay_periods(63) == 5
    assert [code for _, code in schedule["dly"]] == list(range(64))
    assert windows[-1][2] < stop


def test_duty_parts_cover_every_code_once_in_order():
    parts = delay.duty_parts()
    assert len(parts) == delay.DUTY_PARTS
    assert [code for part in parts for code in part] == list(range(64))
    assert any(part[0] == delay.MIDDLE for part in parts)
    assert delay.duty_parts(3)[-1] == list(range(44, 64))


def test_duty_schedule_holds_the_first_code_from_the_start_and_steps_the_rest():
    schedule, windows, stop = delay.duty_schedule(list(range(32, 48)))
    assert schedule["dly"] == [(0.0, 32)] and schedule["chop"] == [(0.0, 0)]
    assert schedule["duty"][0] == (0.0, 32)
    assert [code for _, code in schedule["duty"]] == list(range(32, 48))
    assert [time for time, _ in schedule["duty"][1:]] == pytest.approx([begin for _, begin, _ in windows[1:]])
    assert windows[0][1] == pytest.approx(delay.change_time(delay.SETTLED_PERIODS))
    assert all((end - begin) == pytest.approx(delay.DUTY_PERIODS * T) for _, begin, end in windows)
    assert stop == pytest.approx(windows[-1][2] + T + delay.MAX_DELAY)


def test_detector_schedule_holds_one_chop_state_and_the_first_code_one_decision_longer():
    for state in (0, 1):
        schedule, windows, _ = delay.detector_schedule([20, 21, 22], state)
        assert [(code, chop) for code, chop, _, _ in windows] == [(20, state), (21, state), (22, state)]
        assert schedule["chop"] == [(0.0, state)]
        assert [code for _, code in schedule["duty"]] == [20, 21, 22]
        assert schedule["duty"][1][0] == pytest.approx(windows[1][2])
        assert windows[0][2] == pytest.approx(delay.change_time(delay.SETTLED_PERIODS + delay.DECISION_PERIODS))
        assert all(end - begin == pytest.approx(delay.DECISION_PERIODS * T) for _, _, begin, end in windows)


CHANNEL = """.subckt channel1 in out
Rskin_wire_1_1 in a 0.05
Lskin_wire_1_1 in a 1.6e-10
Rskin_wire_1_2 a b 0.06
Lskin_wire_1_2 a b 2.8e-11
Rskin_wire_1_3 b out 0.2
Lskin_wire_1_3 b out 1.4e-11
.ends channel1
"""


def test_slow_branches_are_those_slower_than_a_period():
    assert delay.slow_branches(CHANNEL) == ["wire_1_1", "wire_1_2"]
    assert len(delay.slow_branches(delay.level_text())) == 80
    with pytest.raises(spice.SimulationError, match="slower"):
        delay.slow_branches(CHANNEL.replace("1.6e-10", "1e-12").replace("2.8e-11", "1e-12"))


def test_settled_starts_the_slow_inductors_and_the_supply():
    deck = delay.deck_text("t", "* header\n", "* cells\n", {name: 1e-16 for name in delay.PIN_NAMES},
                           (0.1265, 0.7), {"dly": [(0.0, 32)], "duty": [(0.0, 32)], "chop": [(0.0, 0)]}, 3e-9,
                           ["sclk0"], (("", "rx_strobe", "duty_pd"),))
    warm = delay.settled(deck, 2.5e-3, 0.7)
    assert len(re.findall(r"^Lskin_wire_\d+_[12] .* ic=2\.500000e-03$", warm, re.M)) == 80
    assert not re.search(r"^Lskin_wire_\d+_[345] .* ic=", warm, re.M)
    assert re.search(r"^\.ic v\(vdd\)=0\.7 v\(xpath\.ref\)=0\.1265", warm, re.M)
    with pytest.raises(spice.SimulationError, match="slow skin"):
        delay.settled(deck.replace("Lskin_wire_7_1 ", "Lother_7_1 "), 2.5e-3, 0.7)
    with pytest.raises(spice.SimulationError, match="initial"):
        delay.settled(deck.replace(".ic ", "* "), 2.5e-3, 0.7)


def test_mean_over_a_known_duty_on_uneven_samples():
    time = np.sort(np.concatenate([np.linspace(0, 2e-9, 3001), np.random.default_rng(3).uniform(0, 2e-9, 500)]))
    value = np.where((time % T) < 0.3 * T, 2e-3, 0.0)
    assert delay.mean_over(time, value, T, 9 * T) == pytest.approx(0.6e-3, rel=0.01)
    assert delay.mean_over(time, value, T, 1.3 * T) == pytest.approx(2e-3, rel=0.01)


def fake_wire_run(current):
    def run(deck, folder, name, shared=False, background=False):
        stop = float(re.search(r"^tran 2p (\S+)", deck, re.M).group(1))
        time = np.linspace(0, stop, 4001)
        wave = current * (1 + 0.3 * np.sin(2 * np.pi * time / T))
        pathlib.Path(folder).mkdir(parents=True, exist_ok=True)
        np.savetxt(pathlib.Path(folder) / "wave.txt", np.column_stack([time, wave]))
        return ""
    return run


def test_wire_current_of_a_known_wire_and_a_reversed_one(tmp_path, monkeypatch):
    monkeypatch.setattr(delay.spice, "run", fake_wire_run(2.5e-3))
    assert delay.wire_current("* header\n", "* cells\n", (0.1265, 0.7), tmp_path / "a") == pytest.approx(2.5e-3, rel=1e-3)
    monkeypatch.setattr(delay.spice, "run", fake_wire_run(-2.5e-3))
    with pytest.raises(spice.SimulationError, match="carries"):
        delay.wire_current("* header\n", "* cells\n", (0.1265, 0.7), tmp_path / "b")


def test_wire_current_fails_without_its_wave_file_or_with_a_garbled_one(tmp_path, monkeypatch):
    monkeypatch.setattr(delay.spice, "run", lambda deck, folder, name, shared=False: "")
    with pytest.raises(spice.SimulationError, match="missing"):
        delay.wire_current("* header\n", "* cells\n", (0.1265, 0.7), tmp_path)
    (tmp_path / "wave.txt").write_text("1e-12 2e-3\n2e-12 garbled\n")
    with pytest.raises(spice.SimulationError, match="garbled"):
        delay.wire_current("* header\n", "* cells\n", (0.1265, 0.7), tmp_path)


def test_wire_deck_saves_the_first_series_inductor_behind_the_path_front_end():
    deck, stop = delay.wire_deck("* header\n", "* cells\n", (0.1265, 0.7))
    assert spice.written_vectors(deck, "wave.txt") == ["l.xline.lwire_1#branch"]
    assert delay.series_inductor(CHANNEL.replace(".ends", "Lwire_1 out x 3.8e-11\n.ends")) == "lwire_1"
    with pytest.raises(spice.SimulationError, match="series"):
        delay.series_inductor(CHANNEL)
    assert "Xterm strobe 0 rx_term" in deck and "Xrx strobe ref rxout vdd 0 strobe_rx" in deck
    assert stop > delay.START + delay.WIRE_PERIODS * T


def test_submit_duty_joins_the_parts_in_code_order_and_feeds_the_detector_and_seeds(tmp_path, monkeypatch):
    import concurrent.futures
    calls = {}

    def part(corner, header, netlist, pins, reference, current, folder, codes):
        quality = {"clock_edge_ps": 8.0 + codes[0] / 100, "clock_low_mv": 1.0, "clock_high_mv": 699.0 - codes[0] / 10}
        return [code - 37.5 for code in codes], quality, ("spine" if codes[0] == delay.MIDDLE else None)

    def detector(corner, header, netlist, pins, reference, current, folder, codes, state):
        calls.setdefault("detector", []).append((tuple(codes), state, current))
        return [(code, state, int(code >= 38) ^ state) for code in codes]

    def seeds(corner, header, netlist, pins, reference, current, replay, folder, chosen):
        calls["replay"] = replay
        return ({seed: 0.0 for seed in chosen}, {"receiver_low_mv": 1.0, "receiver_high_mv": 699.0}), \
            {seed: {0: 0.0, 1: 0.0} for seed in chosen}

    monkeypatch.setattr(delay, "wire_current", lambda *args: 2.5e-3)
    monkeypatch.setattr(delay, "run_duty_part", part)
    monkeypatch.setattr(delay, "run_detector", detector)
    monkeypatch.setattr(delay, "run_seeds", seeds)
    monkeypatch.setattr(delay, "run_comparators", lambda corner, header, netlist, folder, chosen: {s: 0.0 for s in chosen})
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = delay.submit_duty(pool, "tt_25c", "", "", {}, (0.12, 0.7), tmp_path, (3, 4))()
    (spacing, quality, decided), receivers, comparators, detectors = results
    assert spacing == [code - 37.5 for code in range(64)]
    assert quality == {"clock_edge_ps": pytest.approx(8.48), "clock_low_mv": 1.0, "clock_high_mv": pytest.approx(694.2)}
    near = tuple(range(38 - delay.DETECTOR_SPAN, 38 + delay.DETECTOR_SPAN))
    assert sorted(calls["detector"]) == [(near, 0, 2.5e-3), (near, 1, 2.5e-3)]
    assert [state for _, state, _ in decided] == [0] * len(near) + [1] * len(near)
    assert calls["replay"] == "spine" and set(comparators) == {3, 4} and set(detectors) == {3, 4}
    figures = delay.duty_figures("tt_25c", results, (3, 4))[0]
    assert figures["duty_code"] == 38 and figures["duty_error_worst_ps"] == pytest.approx(0.5)


def test_jobs_from_the_environment(monkeypatch):
    monkeypatch.delenv("PETREL_JOBS", raising=False)
    assert delay.jobs() == delay.JOBS
    monkeypatch.setenv("PETREL_JOBS", "2")
    assert delay.jobs() == 2
    for text in ("0", "two", "-1"):
        monkeypatch.setenv("PETREL_JOBS", text)
        with pytest.raises(ValueError):
            delay.jobs()


def test_pwl_bits_switch_only_where_the_bit_changes():
    line = delay.pwl_bits("duty", [(0.0, 1), (1e-9, 3), (2e-9, 2)], 1)
    points = line.split("pwl(")[1].rstrip(")").split()
    assert line.startswith("Vduty1 duty1_src 0 pwl(")
    assert points[:2] == ["0", "{vdd*0}"]
    assert points[2:] == ["1.00000e-09", "{vdd*0}", "1.01000e-09", "{vdd*1}"]


def test_code_sources_reach_every_instance_through_a_resistance():
    schedule = {"dly": [(0.0, 32)], "duty": [(0.0, 5)], "chop": [(0.0, 0)]}
    lines = delay.code_sources(schedule, ["_1", "_2"])
    assert "Rduty0_1 duty0_src duty0_1 1000" in lines
    assert "Rchop_2 chop0_src chop_2 1000" in lines
    assert sum(line.startswith("V") for line in lines) == 13


# edges

def test_edge_durations_of_a_known_ramp():
    time, wave = square(T, T / 2, 100 * PS, 1e-9, edge=20 * PS)
    durations = delay.edge_durations(time, wave, 0.07, 0.63)
    assert durations.size >= 8
    assert durations == pytest.approx(16 * PS, abs=0.6 * PS)


def test_edge_durations_takes_the_slower_edge_in_either_order():
    time, wave = square(T, T / 2, 100 * PS, 1e-9, edge=10 * PS)
    slow_time, slow_wave = square(T, T / 2, 100 * PS, 1e-9, edge=40 * PS)
    assert delay.edge_durations(slow_time, slow_wave, 0.07, 0.63).max() > \
        3 * delay.edge_durations(time, wave, 0.07, 0.63).max()


def waves_of(delay_ps, spacing_ps, stop=3e-9, strobe_high_ps=None):
    """Strobe, reference, line and lane-0 clocks for a path of known delay and spacing."""
    strobe_high = (T / 2 / PS if strobe_high_ps is None else strobe_high_ps) * PS
    start, edge = 200 * PS, 20 * PS
    time, strobe = square(T, strobe_high, start, stop, vdd=0.24, edge=edge)
    _, sclk = square(T, T / 2, start + delay_ps * PS, stop, edge=edge)
    _, sclkb = square(T, T / 2, start + (delay_ps + spacing_ps) * PS, stop, edge=edge)
    sclkb[time < start + delay_ps * PS] = 0.7
    _, line = square(T, T / 2, start + delay_ps / 2 * PS, stop, edge=edge)
    _, lineb = square(T, T / 2, start + delay_ps / 2 * PS + T / 2, stop, edge=edge)
    lineb[time < start + delay_ps / 2 * PS] = 0.7
    last = start + np.floor((stop - 700 * PS - start) / T) * T
    strobe[time > last + strobe_high + edge] = 0.0
    sclk[time > last + delay_ps * PS + T / 2 + edge] = 0.0
    sclkb[time > last + (delay_ps + spacing_ps) * PS + edge] = 0.7
    line[time > last + delay_ps / 2 * PS + T / 2 + edge] = 0.0
    lineb[time > last + delay_ps / 2 * PS + T / 2 + edge] = 0.7
    return {"time": time, "strobe": strobe, "ref": np.full_like(time, 0.12), "sclk0": sclk, "sclkb0": sclkb,
            "line": line, "lineb": lineb}


def test_paired_edges_give_the_known_delay_and_spacing():
    waves = waves_of(300.0, T / 2 / PS + 2.0)
    edges = delay.paired_edges(waves, 0.7, 100 * PS)
    delay.check_pairing(edges)
    assert (edges["sclk0"] - edges["strobe"]) == pytest.approx(300 * PS, abs=0.5 * PS)
    assert (edges["sclkb0"] - edges["sclk0"] - T / 2) == pytest.approx(2 * PS, abs=0.5 * PS)


def test_delay_rows_report_delay_and_both_signs_of_spacing():
    for error in (-3.0, 4.0):
        waves = waves_of(250.0, T / 2 / PS + error)
        edges = delay.paired_edges(waves, 0.7, 100 * PS)
        begin = edges["strobe"][2] - 100 * PS
        rows = delay.delay_rows(edges, [(7, begin, begin + 5 * T)])
        assert rows[0]["code"] == 7
        assert rows[0]["delay_ps"] == pytest.approx(250.0, abs=0.5)
        assert rows[0]["spacing_error_ps"] == pytest.approx(error, abs=0.5)


def test_duty_spacing_is_the_mean_over_one_divider_cycle():
    waves = waves_of(250.0, T / 2 / PS - 2.5, stop=4e-9)
    edges = delay.paired_edges(waves, 0.7, 100 * PS)
    begin = edges["line"][3] - 50 * PS
    found = delay.duty_spacing(edges, [(9, begin, begin + 6 * T)])
    assert found == [pytest.approx(-2.5, abs=0.3)]
    edges["sclkb0"] = edges["sclkb0"] + np.where(np.arange(len(edges["sclkb0"])) % 2, 1e-12, -1e-12)
    assert delay.duty_spacing(edges, [(9, begin, begin + 6 * T)]) == [pytest.approx(-2.5, abs=0.3)]
    with pytest.raises(spice.SimulationError, match="fewer than 4"):
        delay.duty_spacing(edges, [(9, begin, begin + 3 * T)])


def test_duty_spacing_counts_pairs_by_the_trim_branch_that_the_code_switches():
    begin = 2e-9
    line = begin + 24 * PS + np.arange(-3, 9) * T
    error = np.full(line.size, -0.5 * PS)
    error[3 + 4] = -1.7 * PS
    edges = {"line": line, "lineb": line + T / 2, "sclk0": line + 130 * PS,
             "sclkb0": line + T / 2 + 130 * PS + error}
    assert delay.duty_spacing(edges, [(7, begin, begin + 5 * T)]) == [pytest.approx(-0.5)]
    edges["sclkb0"] = edges["sclkb0"] + 100 * PS
    with pytest.raises(spice.SimulationError, match="duty code 7"):
        delay.duty_spacing(edges, [(7, begin, begin + 5 * T)])


def test_window_edge_refuses_a_pair_that_overruns_the_next_code():
    waves = waves_of(250.0, T / 2 / PS)
    edges = delay.paired_edges(waves, 0.7, 100 * PS)
    begin = edges["strobe"][2] - 100 * PS
    with pytest.raises(spice.SimulationError, match="no whole edge pair"):
        delay.delay_rows(edges, [(0, begin, begin + T)])


def test_check_pairing_catches_a_lost_edge():
    waves = waves_of(300.0, T / 2 / PS)
    edges = delay.paired_edges(waves, 0.7, 100 * PS)
    edges["sclk0"] = np.concatenate([edges["sclk0"][:5], edges["sclk0"][6:], [edges["sclk0"][-1] + T]])
    with pytest.raises(spice.SimulationError, match="lost or added"):
        delay.check_pairing(edges)


def test_paired_edges_count_back_from_the_end_past_a_lost_first_pulse():
    waves = waves_of(300.0, T / 2 / PS + 1.0)
    first = delay.paired_edges(waves, 0.7, 100 * PS)["sclk0"][0]
    lost = waves["time"] < first + T / 2 + 20 * PS
    waves["sclk0"][lost] = 0.0
    edges = delay.paired_edges(waves, 0.7, 100 * PS)
    delay.check_pairing(edges)
    assert (edges["sclk0"] - edges["strobe"]) == pytest.approx(300 * PS, abs=0.5 * PS)


def test_paired_edges_fail_when_the_strobe_never_crosses():
    waves = waves_of(300.0, T / 2 / PS)
    waves["ref"] = np.full_like(waves["time"], 0.5)
    with pytest.raises(spice.SimulationError, match="never crosses"):
        delay.paired_edges(waves, 0.7, 100 * PS)


@pytest.mark.parametrize("slow_name, short_name", [("sclkb5", "sclk2"), ("sclk0", "sclkb7")])
def test_clock_quality_finds_the_worst_lane_and_its_levels(slow_name, short_name):
    time, fast = square(T, T / 2, 100 * PS, 1.5e-9, edge=10 * PS)
    _, slow = square(T, T / 2, 100 * PS, 1.5e-9, edge=35 * PS)
    waves = {"time": time}
    for lane in range(delay.LANES):
        waves[f"sclk{lane}"] = fast.copy()
        waves[f"sclkb{lane}"] = fast.copy()
    waves[slow_name] = slow
    waves[short_name] = fast * 0.97
    quality = delay.clock_quality(waves, 0.7, 0.0)
    assert quality["clock_edge_ps"] == pytest.approx(28.0, abs=0.6)
    assert quality["clock_high_mv"] == pytest.approx(679, abs=1)
    assert quality["clock_low_mv"] == pytest.approx(0, abs=1)


def test_spine_quality_reports_the_slow_edge_and_the_low_peak():
    time, fast = square(T, T / 2, 100 * PS, 1.5e-9, edge=10 * PS)
    _, slow = square(T, T / 2, 100 * PS, 1.5e-9, edge=40 * PS)
    for first, second in ((fast, slow * 0.95), (slow * 0.95, fast)):
        quality = delay.spine_quality({"time": time, "clk": first, "clkb": second}, 0.7, 0.0)
        assert quality["spine_edge_ps"] == pytest.approx(0.8 * 40 * 0.95 / 0.95, abs=4)
        assert quality["spine_lowest_peak_mv"] == pytest.approx(665, abs=1)


def test_clock_quality_fails_on_a_clock_short_of_swing():
    time, fast = square(T, T / 2, 100 * PS, 1.5e-9)
    waves = {"time": time, **{f"sclk{k}": fast for k in range(8)}, **{f"sclkb{k}": fast for k in range(8)}}
    waves["sclk3"] = fast * 0.5
    with pytest.raises(spice.SimulationError, match="sclk3"):
        delay.clock_quality(waves, 0.7, 0.0)


# pins

def test_pin_charges_per_volt():
    log = "\n".join(f"q_{pin}_r = {1.4e-15 * (k + 1):.4e}\nq_{pin}_f = {-1.4e-15 * (k + 1):.4e}"
                    for k, pin in enumerate(delay.PIN_NAMES))
    pins = delay.pin_charges(log, 0.7)
    assert pins["slicer"] == pytest.approx(2e-15)
    assert pins["clk_out"] == pytest.approx(12e-15)


def test_pin_charges_refuse_a_missing_or_reversed_charge():
    log = "\n".join(f"q_{pin}_r = 1e-15\nq_{pin}_f = -1e-15" for pin in delay.PIN_NAMES)
    with pytest.raises(spice.SimulationError, match="clk2"):
        delay.pin_charges(log.replace("q_clk2_f = -1e-15", ""), 0.7)
    with pytest.raises(spice.SimulationError, match="slicer"):
        delay.pin_charges(log.replace("q_slicer_r = 1e-15", "q_slicer_r = -1e-15"), 0.7)


# detector

def test_sign_change_walks_down_and_up():
    falling = {code: int(code >= 20) for code in range(64)}
    assert delay.sign_change(falling) == 20
    rising = {code: int(code >= 40) for code in range(64)}
    assert delay.sign_change(rising) == 39
    assert delay.sign_change({code: 1 for code in range(64)}) is None


def test_sign_change_needs_the_decisions_it_walks_over():
    with pytest.raises(ValueError):
        delay.sign_change({code: 1 for code in range(25, 40)}, 32)
    with pytest.raises(ValueError):
        delay.sign_change({code: 0 for code in range(40)}, 45)


def test_chopped_code_cancels_an_offset_of_either_sign():
    for offset in (3, -4):
        decided = []
        for code in range(64):
            decided.append((code, 0, int(code + offset >= 30)))
            decided.append((code, 1, int(code - offset < 30)))
        code, found = delay.chopped_code(decided)
        assert code in (29, 30)
        assert found[0] != found[1]


def test_chopped_code_starts_next_to_the_middle_inside_a_window():
    decided = [(code, 0, int(code >= 12)) for code in range(9, 15)] + \
              [(code, 1, int(code >= 11) ^ 1) for code in range(9, 15)]
    code, found = delay.chopped_code(decided)
    assert found == [12, 11] and code == 11


def test_detector_codes_surround_the_first_positive_spacing():
    spacing = np.linspace(-20, 10, 64)
    centre = int(np.flatnonzero(spacing > 0)[0])
    assert delay.detector_codes(spacing, span=2) == list(range(centre - 2, centre + 2))
    assert delay.detector_codes(spacing, span=4) == list(range(centre - 4, centre + 4))
    assert delay.detector_codes(np.linspace(1, 5, 64), span=2) == [0, 1]
    assert delay.detector_codes(spacing) == list(range(centre - delay.DETECTOR_SPAN, centre + delay.DETECTOR_SPAN))
    with pytest.raises(ValueError):
        delay.detector_codes([0.0] * 10)


def test_detector_thresholds_and_their_order():
    spacing = np.arange(64) - 30.0
    decided = [(code, 0, int(code >= 31)) for code in range(28, 34)] + \
              [(code, 1, int(code < 29)) for code in range(28, 34)]
    found = delay.detector_thresholds(decided, spacing)
    assert found[0] == pytest.approx(0.5) and found[1] == pytest.approx(-1.5)
    with pytest.raises(spice.SimulationError, match="chop 1"):
        delay.detector_thresholds([(c, s, v if s == 0 else 1) for c, s, v in decided], spacing)


def test_decisions_read_the_level_and_reject_an_undecided_one():
    time = np.arange(0, 4e-9, 1e-12)
    clock = 0.7 * (np.sin(2 * np.pi * 1.5e9 * time) > 0)
    dec = np.where(time < 2e-9, 0.7, 0.0)
    waves = {"time": time, "clk_1g5": clock, "dec": dec}
    found = delay.decisions(waves, 0.7, [(5, 0, 0.0, 1.9e-9), (6, 1, 2e-9, 3.9e-9)])
    assert found == [(5, 0, 1), (6, 1, 0)]
    waves["dec"] = np.full_like(time, 0.35)
    with pytest.raises(spice.SimulationError, match="undecided"):
        delay.decisions(waves, 0.7, [(5, 0, 0.0, 1.9e-9)])


def test_detector_average_of_a_known_duty():
    for high in (0.45, 0.56):
        time, up = square(T, high * T, 0.0, 2e-9, edge=1 * PS, step=0.1 * PS)
        _, dn = square(T, (1 - high) * T, 0.0, 2e-9, edge=1 * PS, step=0.1 * PS)
        dn = np.roll(dn, int(round(high * T / (0.1 * PS))))
        seen = delay.detector_average(time, up, dn, 3 * T, 0.7)
        assert seen == pytest.approx(high * T, abs=0.3 * PS)


def test_seed_trim_lands_midway_between_the_thresholds():
    nominal = np.linspace(-20, 20, 64)
    code, trimmed = delay.seed_trim(nominal, 3.0, {0: -1.5, 1: 1.5})
    assert abs(trimmed) < 0.7
    code, trimmed = delay.seed_trim(nominal, -3.0, {0: 1.2 - 2.0, 1: 1.2 + 2.0})
    assert trimmed == pytest.approx(1.2, abs=1.0)


def test_seed_thresholds_move_apart_with_the_comparator_and_together_with_the_detector():
    found = delay.seed_thresholds({0: 0.1, 1: 0.3}, 2.0, {0: 0.0, 1: 0.0})
    assert found == {0: pytest.approx(2.1), 1: pytest.approx(-1.7)}
    found = delay.seed_thresholds({0: 0.1, 1: 0.3}, 0.0, {0: -1.0, 1: 1.0})
    assert found == {0: pytest.approx(1.1), 1: pytest.approx(1.3)}


def test_seed_trim_reports_a_search_that_reaches_an_end():
    code, trimmed = delay.seed_trim(np.linspace(-20, 20, 64), 30.0, {0: 0.0, 1: 0.0})
    assert code is None and trimmed is None


def comparator_waves(count, flips, vdd=0.7):
    """Comparator clocks of a staircase of the given length and decisions that turn to 1 at the
    given clock of each seed."""
    period = delay.STAIR_PERIOD
    time = np.arange(0, delay.STAIR_START + (count - 0.5) * period, 1 * PS)
    waves = {"time": time,
             "cmpclk": vdd * ((time - delay.STAIR_START) % period < period / 2) * (time > delay.STAIR_START)}
    for seed, flip in flips.items():
        waves[f"q{seed}"] = np.where(time > delay.STAIR_START + flip * period + 10 * PS, vdd, 0.0)
    return waves


def test_stair_flips_find_the_clock_of_the_turn():
    waves = comparator_waves(11, {1: 5, 2: 2})
    assert delay.stair_flips(waves, 0.7, (1, 2), 11) == {1: 5, 2: 2}


def test_stair_flips_refuse_a_turn_at_the_first_read_a_fall_back_an_undecided_level_and_a_lost_clock():
    waves = comparator_waves(11, {1: 1})
    with pytest.raises(spice.SimulationError, match="seed 1"):
        delay.stair_flips(waves, 0.7, (1,), 11)
    waves = comparator_waves(11, {1: 4})
    waves["q1"][waves["time"] > delay.STAIR_START + 7 * delay.STAIR_PERIOD] = 0.0
    with pytest.raises(spice.SimulationError, match="single change"):
        delay.stair_flips(waves, 0.7, (1,), 11)
    waves = comparator_waves(11, {1: 4})
    waves["q1"][:] = 0.35
    with pytest.raises(spice.SimulationError, match="undecided"):
        delay.stair_flips(waves, 0.7, (1,), 11)
    with pytest.raises(spice.SimulationError, match="clocks"):
        delay.stair_flips(comparator_waves(11, {1: 4}), 0.7, (1,), 12)


def test_coarse_and_fine_steps_cover_the_grid_and_the_bracket():
    coarse = delay.coarse_steps()
    assert coarse[0] == coarse[1] == 0 and coarse[-1] == delay.STAIR_STEPS - 1
    assert np.all(np.diff(coarse[1:]) == delay.STAIR_COARSE)
    fine = delay.fine_steps((12, 16))
    assert fine == [10, 10, 11, 12, 13, 14, 15, 16, 17]
    assert delay.fine_steps((0, 4))[:2] == [0, 0] and delay.fine_steps((32, 36))[-1] == 36


def stair_levels(deck, seed, count, vdd=0.7):
    """Input level of one comparator at each clock, read from its PWL source."""
    line = next(line for line in deck.splitlines() if line.startswith(f"Vin{seed} "))
    values = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
    times, levels = values[0::2], values[1::2]
    clocks = delay.STAIR_START + np.arange(count) * delay.STAIR_PERIOD
    return np.interp(clocks, times, levels) - delay.COMMON_MODE * vdd


def test_comparator_deck_gives_each_seed_its_own_staircase():
    netlist = spice.netlist_text(["slicer"])
    steps = {0: [0, 0, 1, 2], 5: [7, 8, 9], 6: [20, 20, 21, 22]}
    deck, stop = delay.comparator_deck(spice.header_text("tt_25c"), netlist, (5, 6), 0.7, steps)
    assert ".subckt slicer_s5 " in deck and ".subckt slicer_s0 " in deck
    grid = -delay.STAIR_SPAN + np.arange(delay.STAIR_STEPS) * delay.STAIR_STEP
    assert stair_levels(deck, 0, 4) == pytest.approx(grid[[0, 0, 1, 2]], abs=1e-6)
    assert stair_levels(deck, 5, 4) == pytest.approx(grid[[7, 7, 8, 9]], abs=1e-6)
    assert stair_levels(deck, 6, 4) == pytest.approx(grid[[20, 20, 21, 22]], abs=1e-6)
    assert stop == pytest.approx(delay.STAIR_START + 3.5 * delay.STAIR_PERIOD)


def test_comparator_offsets_of_known_thresholds_through_both_staircases(tmp_path, monkeypatch):
    thresholds = {0: 0.0021, 3: -0.0107, 4: 0.0303, 9: -0.0598}

    def fake_run(deck, folder, name, shared=False, background=False):
        count = int(round((float(re.search(r"^tran 2p (\S+)", deck, re.M).group(1)) - delay.STAIR_START)
                          / delay.STAIR_PERIOD + 0.5))
        flips = {}
        for seed, threshold in thresholds.items():
            levels = stair_levels(deck, seed, count)
            flips[seed] = int(np.flatnonzero(levels > threshold)[0])
        waves = comparator_waves(count, flips)
        names = ["cmpclk"] + [f"q{seed}" for seed in thresholds]
        columns = []
        for key in names:
            columns += [waves["time"], waves[key]]
        pathlib.Path(folder).mkdir(parents=True, exist_ok=True)
        np.savetxt(pathlib.Path(folder) / "wave.txt", np.column_stack(columns))
        return ""

    monkeypatch.setattr(delay.spice, "run", fake_run)
    found = delay.run_comparators("tt_25c", "* header\n", spice.netlist_text(["slicer"]), tmp_path, (3, 4, 9))
    grid = -delay.STAIR_SPAN + (np.arange(delay.STAIR_STEPS) - 0.5) * delay.STAIR_STEP
    expected = {seed: grid[np.flatnonzero(grid + delay.STAIR_STEP / 2 > value)[0]] for seed, value in thresholds.items()}
    for seed in (3, 4, 9):
        assert found[seed] == pytest.approx(expected[seed] - expected[0], abs=1e-9)
        assert abs(found[seed] - (thresholds[seed] - thresholds[0])) < delay.STAIR_STEP


# figures

def test_summary_of_known_sweeps():
    rows = [{"delay_ps": d, "spacing_error_ps": e} for d, e in [(100, 0.2), (104, -0.5), (107.5, 0.1)]]
    spacing = list(np.linspace(-12, 9, 64))
    quality = {"clock_edge_ps": 20.0, "clock_low_mv": 1.0, "clock_high_mv": 690.0}
    result = delay.summary(rows, spacing, quality)
    assert result["range_ps"] == pytest.approx(7.5)
    assert result["max_step_ps"] == pytest.approx(4.0)
    assert result["min_step_ps"] == pytest.approx(3.5)
    assert result["spacing_change_ps"] == pytest.approx(0.7)
    assert result["duty_trim_range_ps"] == pytest.approx(21.0)
    assert result["clock_edge_ps"] == 20.0


def test_summary_of_a_line_that_goes_back():
    rows = [{"delay_ps": d, "spacing_error_ps": 0.0} for d in (100, 104, 102.5)]
    result = delay.summary(rows, list(range(64)), {})
    assert result["min_step_ps"] == pytest.approx(-1.5)


def replay_of(vdd=0.7):
    time = np.linspace(0, delay.REPLAY_PERIODS * T, 201)
    phase = (time % T) / T
    return {"time": time, "clk": vdd * (phase < 0.5), "clkb": vdd * (phase >= 0.5)}


def test_seed_deck_gives_every_receiver_its_own_wire_and_every_detector_its_own_lane_buffer():
    netlist = spice.netlist_text(["strobe_rx", "duty_pd", "vref_div", "lane_clkbuf", "rx_term"])
    pins = {name: 1e-16 for name in delay.PIN_NAMES}
    deck, windows, stop = delay.seed_deck(spice.header_text("tt_25c"), netlist, pins, (0.127, 0.7), 2.5e-3,
                                          replay_of(), (3, 7))
    assert ".subckt strobe_rx_s3 " in deck and ".subckt duty_pd_s7 " in deck and ".subckt duty_pd_s0 " in deck
    for tag, cell in (("0", "strobe_rx"), ("s3", "strobe_rx_s3"), ("s7", "strobe_rx_s7")):
        assert f"Xline{tag} near{tag} strobe{tag} channel1" in deck
        assert f"Xterm{tag} strobe{tag} 0 rx_term" in deck
        assert f"Xrx{tag} strobe{tag} ref{tag} rxout{tag} vdd 0 {cell}" in deck
        assert f"Xref{tag} ref{tag} vdd 0 vref_div" in deck
    for seed in (0, 3, 7):
        assert f"Xbuf_s{seed} clk clkb sclk_s{seed} sclkb_s{seed} vdd 0 lane_clkbuf" in deck
        assert f"Xpd_s{seed} sclk_s{seed} sclkb_s{seed} chop up_s{seed} dn_s{seed} vdd 0 duty_pd_s{seed}" in deck
    for name in delay.REPLAYED:
        assert re.search(rf"^B{name} {name} 0 V = pwl\(time - 6\.666667e-10\*floor", deck, re.M), name
    assert "strobe_dly" not in spice.reachable_text(deck) and "duty_trim" not in spice.reachable_text(deck)
    assert re.search(r"^\.ic v\(vdd\)=0\.7 v\(ref0\)=0\.127", deck, re.M)
    assert len(re.findall(r"^Lskin_wire_\d+_[12] .* ic=2\.500000e-03$", deck, re.M)) == 80
    assert [state for _, state, _, _ in windows] == [0, 1]
    assert windows[0][2] == pytest.approx(delay.SEED_SETTLE * T) and stop == pytest.approx(windows[1][3])
    chop = next(line for line in deck.splitlines() if line.startswith("Vchop0 "))
    assert f"{windows[1][2]:.5e}" in chop
    pattern = next(line for line in deck.splitlines() if line.startswith("Vpatterns7 "))
    assert float(pattern.split("pwl(")[1].split()[-2]) > stop
    assert set(spice.written_vectors(deck, "wave.txt")) >= {"v(rxout0)", "v(rxouts7)", "v(up_s0)", "v(sclkb_s7)"}


def test_repeated_source_follows_its_segment_and_closes_on_its_first_value():
    source = delay.repeated_source("clk", [0.0, 1e-10, 2e-10], [0.1, 0.7, 0.2])
    joined = source.replace("\n+ ", " ")
    assert joined.startswith("Bclk clk 0 V = pwl(time - 2.000000e-10*floor(time/2.000000e-10),")
    values = [float(v) for v in joined.split("floor(time/2.000000e-10),")[1].rstrip(")").split(",")]
    assert values == pytest.approx([0.0, 0.1, 1e-10, 0.7, 2e-10, 0.1])


def test_replay_segment_spans_whole_periods_from_the_instant():
    time = np.arange(0, 3e-9, 0.7 * PS)
    waves = {"time": time, "clk": np.cos(2 * np.pi * time / T), "clkb": -np.cos(2 * np.pi * time / T)}
    segment = delay.replay_segment(waves, 1e-9)
    assert segment["time"][0] == 0.0 and segment["time"][-1] == pytest.approx(delay.REPLAY_PERIODS * T)
    assert segment["clk"][0] == pytest.approx(np.cos(2 * np.pi * 1e-9 / T), abs=1e-3)
    assert segment["clkb"][-1] == pytest.approx(-np.cos(2 * np.pi * (1e-9 + 4 * T) / T), abs=1e-3)
    with pytest.raises(spice.SimulationError, match="replay"):
        delay.replay_segment(waves, 2.5e-9)


def test_receiver_shifts_and_the_worst_levels_in_either_order():
    vdd = 0.7
    time, nominal = square(T, 80 * PS, 100 * PS, 3e-9, edge=10 * PS)
    _, longer = square(T, 81.5 * PS, 100 * PS, 3e-9, edge=10 * PS)
    _, shorter = square(T, 78 * PS, 100 * PS, 3e-9, edge=10 * PS)
    waves = {"time": time, "rxout0": nominal, "rxouts1": longer, "rxouts2": shorter}
    shifts, _ = delay.receiver_shifts(waves, vdd, (1, 2), 0.5e-9)
    assert shifts[1] == pytest.approx(1.5, abs=0.05) and shifts[2] == pytest.approx(-2.0, abs=0.05)
    raised, lowered = nominal * 0.95 + 0.03, nominal * 0.95
    for first, second in ((raised, lowered), (lowered, raised)):
        waves = {"time": time, "rxout0": nominal, "rxouts1": first, "rxouts2": second}
        _, levels = delay.receiver_shifts(waves, vdd, (1, 2), 0.5e-9)
        assert levels["receiver_low_mv"] == pytest.approx(30.0, abs=1e-6)
        assert levels["receiver_high_mv"] == pytest.approx(0.95 * vdd * 1e3, abs=1e-6)


def pd_waves(offsets, spacing_ps=-3.0, vdd=0.7):
    """Lane clocks with a known spacing and phase detector outputs that read it off by a known
    amount in each chop state (chop 1 reads the complement)."""
    windows, stop = delay.seed_schedule()
    time = np.arange(0, stop, 0.25 * PS)
    waves = {"time": time}
    for seed, (chop0, chop1) in offsets.items():
        _, sclk = square(T, T / 2, 30 * PS, stop, vdd=vdd, edge=2 * PS, step=0.25 * PS)
        _, sclkb = square(T, T / 2, 30 * PS + T / 2 + spacing_ps * PS, stop, vdd=vdd, edge=2 * PS, step=0.25 * PS)
        up = np.zeros_like(time)
        for _, state, begin, end in windows:
            seen = (spacing_ps + chop0 if state == 0 else -spacing_ps + chop1) * PS
            high = T / 2 + seen
            _, wave = square(T, high, 30 * PS, stop, vdd=vdd, edge=1 * PS, step=0.25 * PS)
            inside = (time >= begin) & (time < end)
            up[inside] = wave[inside]
        waves.update({f"sclk_s{seed}": sclk, f"sclkb_s{seed}": sclkb, f"up_s{seed}": up, f"dn_s{seed}": vdd - up})
    return waves, windows


def test_detector_offsets_of_known_readings_in_both_chop_states():
    waves, windows = pd_waves({0: (0.2, -0.1), 4: (0.7, -0.5), 5: (-0.4, 0.3)})
    found = delay.detector_offsets(waves, 0.7, (4, 5), windows)
    assert found[4][0] == pytest.approx(0.5, abs=0.05) and found[4][1] == pytest.approx(-0.4, abs=0.05)
    assert found[5][0] == pytest.approx(-0.6, abs=0.05) and found[5][1] == pytest.approx(0.4, abs=0.05)


def test_detector_offsets_fail_without_a_clock_edge_in_a_window():
    waves, windows = pd_waves({0: (0.0, 0.0), 4: (0.0, 0.0)})
    waves["sclk_s4"][:] = 0.0
    with pytest.raises(spice.SimulationError, match="seed 4"):
        delay.detector_offsets(waves, 0.7, (4,), windows)


def test_high_time_of_a_known_pulse_and_a_stopped_receiver():
    time, wave = square(T, 90 * PS, 100 * PS, 2e-9, edge=10 * PS)
    value, low, high = delay.high_time(time, wave, 0.7, 0.3e-9)
    assert value == pytest.approx(90 * PS, abs=0.2 * PS)
    assert low == pytest.approx(0.0) and high == pytest.approx(0.7)
    with pytest.raises(spice.SimulationError, match="does not toggle"):
        delay.high_time(time, np.full_like(time, 0.7), 0.7, 0.3e-9)


def test_worse_quality_takes_the_worst_of_each():
    first = {"clock_edge_ps": 20.0, "clock_low_mv": 5.0, "clock_high_mv": 690.0}
    second = {"clock_edge_ps": 25.0, "clock_low_mv": 2.0, "clock_high_mv": 695.0}
    for a, b in ((first, second), (second, first)):
        assert delay.worse_quality(a, b) == {"clock_edge_ps": 25.0, "clock_low_mv": 5.0, "clock_high_mv": 690.0}


def test_worse_quality_takes_the_spine_from_the_run_that_measured_it_or_the_worse_of_two():
    lane = {"clock_edge_ps": 20.0, "clock_low_mv": 5.0, "clock_high_mv": 690.0}
    spine = dict(lane, spine_edge_ps=30.0, spine_lowest_peak_mv=650.0)
    other = dict(lane, spine_edge_ps=35.0, spine_lowest_peak_mv=660.0)
    for a, b in ((lane, spine), (spine, lane)):
        assert delay.worse_quality(a, b) == spine
    for a, b in ((spine, other), (other, spine)):
        found = delay.worse_quality(a, b)
        assert found["spine_edge_ps"] == 35.0 and found["spine_lowest_peak_mv"] == 650.0
    with pytest.raises(ValueError, match="clock_low_mv"):
        delay.worse_quality(lane, {"clock_edge_ps": 20.0, "clock_high_mv": 690.0})


def test_seeded_levels_use_the_seed_copies_of_their_cells():
    netlist = spice.netlist_text(["strobe_rx", "duty_pd", "slicer"])
    cells = delay.seed_cells(netlist, 4)
    assert ".subckt strobe_rx_s4 " in cells and ".subckt duty_pd_s4 " in cells and ".subckt duty_cmp_s4 " in cells
    path = delay.seeded_path(4)
    assert ".subckt rx_strobe_s4 " in path and " strobe_rx_s4\n" in path and ".ends rx_strobe_s4" in path
    detector = delay.seeded_detector(4)
    assert ".subckt duty_det_s4 " in detector and " duty_pd_s4\n" in detector and " duty_cmp_s4\n" in detector
    assert delay.seeded_path_name(None) == "rx_strobe" and delay.seeded_detector(None) == ""


def test_seed_cells_draw_the_same_devices_as_the_mismatch_decks():
    netlist = spice.netlist_text(["strobe_rx", "duty_pd", "slicer"])
    from petrel import mismatch
    receiver, _ = mismatch.mismatched(netlist, "strobe_rx", "strobe_rx_s7", 7)
    assert receiver in delay.seed_cells(netlist, 7)


def test_renamed_level_refuses_a_missing_cell():
    with pytest.raises(spice.SimulationError, match="nocell"):
        delay.renamed_level("rx_strobe.sp", "rx_strobe", "copy", {"nocell": "other"})


# sweep deck

def deck_lines():
    return delay.SWEEP_DECK.read_text().splitlines()


def test_sweep_deck_has_a_title_and_includes_every_written_file():
    lines = deck_lines()
    assert lines[0].strip() and not lines[0].startswith((".", "*", "+"))
    included = [line.split()[1] for line in lines if line.lower().startswith(".include")]
    assert "stimulus.inc" in included
    assert sorted(included) == sorted(delay.INCLUDES)
    assert lines[-1].strip().lower() == ".end"


def test_sweep_deck_writes_the_probes_the_bench_reads():
    written = [line for line in deck_lines() if line.startswith("wrdata ")]
    assert len(written) == 1
    fields = written[0].split()
    assert fields[1] == "wave.txt"
    assert fields[2:] == [f"v({probe})" for probe in delay.main_probes()]


def test_sweep_deck_loads_eight_lanes_and_the_demux_pins_of_each_phase():
    text = delay.SWEEP_DECK.read_text()
    assert sorted(re.findall(r"^Xbuf(\d) clk clkb sclk\1 sclkb\1 vdd 0 lane_clkbuf$", text, re.M)) == \
        [str(lane) for lane in range(delay.LANES)]
    for phase, names in delay.DEMUX_PINS.items():
        found = re.search(rf"^Cpins_{phase} {phase} 0 \{{(\d+)\*\(?([a-z_0-9+]+)\)?\}}$", text, re.M)
        assert found, phase
        assert int(found.group(1)) == delay.LANES
        assert sorted(found.group(2).split("+")) == sorted(f"pin_{name}" for name in names)
        wires = re.search(rf"^Cw_{phase} {phase} 0 \{{(\d+)\*wire_c\*cscale\}}$", text, re.M)
        assert int(wires.group(1)) == delay.LANES * len(names)
    assert "Xline near strobe channel1" in text and "vdd 0 rx_strobe" in text and "vdd 0 duty_pd" in text


def test_stimulus_sets_the_schedule_stop_and_every_code_bit():
    schedule, _, stop = delay.delay_schedule()
    text = delay.stimulus_text(schedule, stop, (0.1234, 0.7))
    assert f".param sweep_stop={stop:.5e}" in text.splitlines()
    assert ".ic v(xpath.ref)=0.1234" in text
    for name in [f"dly{k}" for k in range(6)] + [f"duty{k}" for k in range(6)] + ["chop0"]:
        assert re.search(rf"^V{name} {name}_src 0 pwl\(", text, re.M), name
    assert re.search(r"^Vpattern pattern 0 pwl\(", text, re.M)
    assert re.search(r"^Vdivrst divrst_src 0 pwl\(", text, re.M)


def test_write_sweep_puts_the_deck_and_its_includes_in_the_folder(tmp_path):
    pins = {name: (k + 1) * 1e-16 for k, name in enumerate(delay.PIN_NAMES)}
    header = "* corner\n.param vdd=0.7\n"
    deck, windows, stop = delay.write_sweep(tmp_path / "delay", header, "* cells\n", pins, (0.12, 0.7))
    for name in delay.INCLUDES + (delay.SWEEP_DECK.name,):
        assert (tmp_path / "delay" / name).is_file(), name
    assert (tmp_path / "delay" / delay.SWEEP_DECK.name).read_text() == deck
    assert ".param pin_clk_out=6.0000e-16" in (tmp_path / "delay" / "pin_charges.inc").read_text()
    assert delay.supply_of(tmp_path / "delay") == pytest.approx(0.7)
    assert len(windows) == delay.CODES and windows[-1][2] < stop


def test_supply_of_refuses_a_missing_or_supply_free_corner(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        delay.supply_of(tmp_path)
    (tmp_path / "corner.inc").write_text("* corner\n.temp 25\n")
    with pytest.raises(spice.SimulationError, match="no supply"):
        delay.supply_of(tmp_path)


# split figures

DELAY_FIGURES = {"range_ps", "max_step_ps", "min_step_ps", "code0_delay_ps", "spacing_change_ps"}
DUTY_FIGURES = {"duty_trim_range_ps", "duty_trim_max_step_ps", "duty_trim_min_step_ps", "untrimmed_spacing_error_ps"}


def test_the_delay_and_duty_figures_are_split_between_the_benches():
    rows = [{"delay_ps": 100.0 + 3 * k, "spacing_error_ps": 0.0} for k in range(64)]
    spacing = list(np.linspace(-20, 20, 64))
    assert set(delay.delay_summary(rows)) == DELAY_FIGURES
    assert set(delay.duty_summary(spacing)) == DUTY_FIGURES
    assert set(delay.summary(rows, spacing, {"clock_edge_ps": 9.0})) == DELAY_FIGURES | DUTY_FIGURES | {"clock_edge_ps"}


def test_duty_figures_of_known_decisions_and_seeds():
    spacing = list(np.arange(64) * 0.5 - 17.2)
    decided = [(code, 0, int(spacing[code] > 0.2)) for code in range(30, 38)] + \
              [(code, 1, 1 - int(spacing[code] > -0.6)) for code in range(30, 38)]
    quality = {"clock_edge_ps": 8.0, "clock_low_mv": 0.0, "clock_high_mv": 700.0}
    figures, found, _, _, table = delay.duty_figures("tt_25c", [(spacing, quality, decided)], ())
    assert set(figures) == DUTY_FIGURES | {"duty_code", "duty_error_ps", "detector_offset_ps", "detector_residual_ps"}
    assert figures["duty_code"] == 34 and figures["duty_error_ps"] == pytest.approx(0.2)
    assert figures["detector_offset_ps"] == pytest.approx(-0.25)
    assert figures["detector_residual_ps"] == pytest.approx(-0.2)
    assert table == [] and found == spacing
    seeds = ({5: 1.5, 6: -2.5}, {"receiver_low_mv": 1.0, "receiver_high_mv": 690.0})
    comparators = {5: 0.0, 6: 0.0}
    detectors = {5: {0: 0.0, 1: 0.0}, 6: {0: 0.0, 1: 0.0}}
    figures, _, _, _, table = delay.duty_figures("tt_25c", [(spacing, quality, decided), seeds, comparators, detectors],
                                                 (5, 6))
    assert [row["seed"] for row in table] == [5, 6]
    assert figures["untrimmed_error_worst_ps"] == pytest.approx(abs(spacing[32] - 2.5))
    assert figures["duty_error_worst_ps"] == pytest.approx(max(abs(row["trimmed_ps"]) for row in table))
    assert figures["duty_error_worst_ps"] < 1.0 and figures["receiver_high_mv"] == 690.0


# smallest step

def staircase_edges(delays_ps, windows):
    """Paired edges of a path whose delay follows the code held at each strobe edge."""
    strobe = delay.START + 60 * PS + np.arange(int(windows[-1][2] / T) + 8) * T
    codes = np.zeros(strobe.size, dtype=int)
    for code, begin, _ in windows:
        codes[strobe >= begin] = code
    late = np.asarray(delays_ps, dtype=float)[codes] * PS
    return {"strobe": strobe, "strobe_fall": strobe + T / 2, "line": strobe + 0.6 * late,
            "lineb": strobe + T / 2 + 0.6 * late, "sclk0": strobe + late, "sclkb0": strobe + late + T / 2}


@pytest.mark.parametrize("down", [None, 47, 16])
def test_min_step_of_a_staircase_with_and_without_a_step_down(down):
    _, windows, _ = delay.delay_schedule()
    delays = 250.0 + 3.0 * np.arange(64)
    if down is not None:
        delays[down:] -= 4.5
    rows = delay.delay_rows(staircase_edges(delays, windows), windows)
    figures = delay.delay_summary(rows)
    if down is None:
        assert figures["min_step_ps"] == pytest.approx(3.0, abs=0.01)
        assert figures["range_ps"] == pytest.approx(189.0, abs=0.01)
    else:
        assert figures["min_step_ps"] == pytest.approx(-1.5, abs=0.01)
        assert int(np.argmin(np.diff([row["delay_ps"] for row in rows]))) == down - 1
        assert figures["range_ps"] == pytest.approx(184.5, abs=0.01)
    assert figures["max_step_ps"] == pytest.approx(3.0, abs=0.01)
    assert figures["code0_delay_ps"] == pytest.approx(250.0, abs=0.01)


# missing or garbled results

def written_sweep(tmp_path):
    folder = tmp_path / "delay"
    folder.mkdir()
    (folder / "corner.inc").write_text("* tt_25c\n.param vdd=0.7\n")
    return folder


def test_sweep_results_fail_on_a_missing_wave_file(tmp_path):
    _, windows, stop = delay.delay_schedule()
    with pytest.raises(spice.SimulationError, match="missing"):
        delay.sweep_results(written_sweep(tmp_path), windows, stop, 0.7)


def test_sweep_results_fail_on_a_garbled_or_short_wave_file(tmp_path):
    _, windows, stop = delay.delay_schedule()
    folder = written_sweep(tmp_path)
    (folder / "wave.txt").write_text("1e-12 0.1 garbled\n")
    with pytest.raises(spice.SimulationError, match="garbled"):
        delay.sweep_results(folder, windows, stop, 0.7)
    columns = 2 * len(delay.main_probes())
    (folder / "wave.txt").write_text("\n".join(" ".join(["1e-12"] * columns) for _ in range(3)) + "\n")
    with pytest.raises(spice.SimulationError, match="stopped"):
        delay.sweep_results(folder, windows, stop, 0.7)
    (folder / "wave.txt").write_text("\n".join(" ".join(["1e-12"] * (columns - 2)) for _ in range(3)) + "\n")
    with pytest.raises(spice.SimulationError, match="columns"):
        delay.sweep_results(folder, windows, stop, 0.7)


def test_reading_a_hand_run_without_results_fails(tmp_path, capsys):
    for codes in delay.SWEEP_PARTS:
        delay.part_folder(tmp_path, codes).mkdir()
        (delay.part_folder(tmp_path, codes) / "corner.inc").write_text("* tt_25c\n.param vdd=0.7\n")
    assert delay.main(["--read-only", "--out", str(tmp_path), "--corner", "tt_25c"]) == 1
    assert "missing waveform file" in capsys.readouterr().err
    assert delay.main(["--read-only", "--out", str(tmp_path / "elsewhere"), "--corner", "tt_25c"]) == 1
    assert "corner.inc" in capsys.readouterr().err
    assert delay.main(["--read-only", "--out", str(tmp_path), "--corner", "nokit_25c"]) == 1


def test_duty_bench_refuses_an_unknown_corner(tmp_path, capsys):
    assert duty.main(["--corner", "nokit_25c", "--out", str(tmp_path)]) == 1
    assert "unknown corner" in capsys.readouterr().err


def test_a_shared_sweep_is_keyed_on_every_included_file(tmp_path):
    pins = {name: 1e-16 for name in delay.PIN_NAMES}
    keys = []
    for name, pin_slicer in (("first", 1e-16), ("second", 2e-16)):
        pins["slicer"] = pin_slicer
        deck, _, _ = delay.write_sweep(tmp_path / name, "* corner\n.param vdd=0.7\n", "* cells\n", pins, (0.12, 0.7))
        keys.append(spice.deck_key(deck, tmp_path / name))
    assert keys[0] != keys[1]
    deck, _, _ = delay.write_sweep(tmp_path / "third", "* corner\n.param vdd=0.7\n", "* cells\n", pins, (0.12, 0.7))
    assert spice.deck_key(deck, tmp_path / "third") == keys[1]
    (tmp_path / "third" / "corner.inc").write_text("* corner\n.param vdd=0.665\n")
    assert spice.deck_key(deck, tmp_path / "third") != keys[1]


# split sweep and carry walk

def test_a_part_replays_the_whole_sweep_from_a_whole_replay_cycle_before_its_warm_up():
    whole, windows, _ = delay.delay_schedule()
    changes = dict((code, time) for time, code in whole["dly"])
    measured = {code: (begin, end) for code, begin, end in windows}
    for first, last, warm in ((0, 31, 40), (32, 63, 40), (47, 49, 24), (45, 46, 24)):
        schedule, part, stop = delay.delay_schedule(first, last, warm)
        assert [code for code, _, _ in part] == list(range(first, last + 1))
        shift = measured[first][0] - part[0][1]
        assert shift / T == pytest.approx(round(shift / T))
        assert round(shift / T) % 12 == 0
        assert part[0][1] >= delay.change_time(warm)
        held = schedule["dly"][0][1]
        assert changes.get(held, 0.0) <= shift < changes.get(held + 1, 1.0)
        for time, code in schedule["dly"][1:]:
            assert time + shift == pytest.approx(changes[code])
        for code, begin, end in part:
            assert (begin + shift, end + shift) == pytest.approx(measured[code])
        assert part[-1][2] < stop
    assert delay.delay_schedule(32, 63)[0]["dly"][0] == (0.0, 20)
    assert delay.delay_schedule(32, 63)[1][0][1] == pytest.approx(delay.change_time(48))
    assert delay.delay_schedule(47, 49, 24)[1][0][1] == pytest.approx(delay.change_time(27))


def test_the_parts_cover_every_code_once():
    codes = [code for first, last in delay.SWEEP_PARTS for code in range(first, last + 1)]
    assert codes == list(range(delay.CODES))


def part_result(codes, edge_ps, low_mv, high_mv, spine_ps, peak_mv):
    rows = [{"code": code, "delay_ps": 250.0 + 3 * code, "spacing_error_ps": 0.0} for code in codes]
    return rows, {"clock_edge_ps": edge_ps, "clock_low_mv": low_mv, "clock_high_mv": high_mv,
                  "spine_edge_ps": spine_ps, "spine_lowest_peak_mv": peak_mv}


def test_joined_parts_keep_code_order_and_the_worst_quality_in_either_order():
    first = part_result(range(0, 32), 8.0, 1.0, 699.0, 25.0, 700.0)
    second = part_result(range(32, 64), 9.5, 0.0, 700.0, 21.0, 690.0)
    for results in ([first, second], [second, first]):
        rows, quality = delay.joined_parts(results)
        assert [row["code"] for row in rows] == list(range(64))
        assert quality == {"clock_edge_ps": 9.5, "clock_low_mv": 1.0, "clock_high_mv": 699.0,
                           "spine_edge_ps": 25.0, "spine_lowest_peak_mv": 690.0}


def test_joined_parts_refuse_a_missing_or_repeated_code():
    for low, high in (((0, 32), (33, 64)), ((0, 33), (32, 64))):
        with pytest.raises(spice.SimulationError, match="cover"):
            delay.joined_parts([part_result(range(*low), 8, 0, 700, 20, 700),
                                part_result(range(*high), 8, 0, 700, 20, 700)])


@pytest.mark.parametrize("down, code", [(48, 47), (49, 48)])
def test_carry_summary_finds_the_step_down_where_it_is(down, code):
    rows = [{"code": c, "delay_ps": 400.0 + 3.0 * (c - 47) - (2.5 if c >= down else 0.0)} for c in (47, 48, 49)]
    figures = delay.carry_summary(rows)
    assert figures["min_step_ps"] == pytest.approx(0.5)
    assert figures["max_step_ps"] == pytest.approx(3.0)
    assert figures["min_step_code"] == code
    rows[code - 46]["delay_ps"] -= 1.5
    assert delay.carry_summary(rows)["min_step_ps"] == pytest.approx(-1.0)


def test_carry_summary_needs_two_finite_delays():
    with pytest.raises(ValueError):
        delay.carry_summary([{"code": 47, "delay_ps": 400.0}])
    with pytest.raises(ValueError):
        delay.carry_summary([{"code": 47, "delay_ps": 400.0}, {"code": 48, "delay_ps": float("nan")}])


def pulses(time, rises, width, high, edge):
    """Pulses of linear edges (0 to 100% in `edge`) starting at the given times."""
    points, levels = [0.0], [0.0]
    for rise in rises:
        points += [rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2]
        levels += [0.0, high, high, 0.0]
    return np.interp(time, points + [time[-1] + 1e-9], levels + [0.0])


def write_sweep_waves(folder, codes, warm, delays_ps, spacing_ps=1.5, vdd=0.7, step=1 * PS, plan=None):
    """The probes of a written part of the sweep, or of the plan of a part that holds codes[0]
    first, for a path whose delay follows the code held at each strobe edge, as wrdata writes them."""
    _, windows, stop = plan or delay.delay_schedule(codes[0], codes[1], warm)
    time = np.arange(0.0, stop + 2 * step, step)
    count = int((stop - delay.MAX_DELAY - delay.START) / T)
    strobe = delay.START + 20 * PS + np.arange(count) * T
    held = np.full(count, codes[0])
    for code, begin, _ in windows:
        held[strobe >= begin] = code
    late = np.array([delays_ps[code] for code in held]) * PS
    edge = 12 * PS
    waves = {"strobe": pulses(time, strobe, T / 2, 0.24, 20 * PS), "ref": np.full_like(time, 0.12),
             "line": pulses(time, strobe + late / 2, T / 2, vdd, edge),
             "lineb": pulses(time, strobe + late / 2 + T / 2, T / 2, vdd, edge),
             "clk": pulses(time, strobe + late - 30 * PS, T / 2, vdd, edge),
             "clkb": pulses(time, strobe + late - 30 * PS + T / 2, T / 2, vdd, edge)}
    for lane in range(delay.LANES):
        waves[f"sclk{lane}"] = pulses(time, strobe + late, T / 2, vdd, edge)
        waves[f"sclkb{lane}"] = pulses(time, strobe + late + T / 2 + spacing_ps * PS, T / 2, vdd, edge)
    columns = []
    for name in delay.probe_names(delay.main_probes()):
        columns += [time, waves[name]]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.inc").write_text(f"* tt_25c\n.param vdd={vdd}\n")
    np.savetxt(folder / "wave.txt", np.column_stack(columns), fmt="%.6e")


def test_hand_run_of_the_carry_walk_gives_its_known_steps_and_the_cpu_time(tmp_path, capsys):
    delays = {46: 396.0, 47: 400.0, 48: 398.8, 49: 402.5}
    write_sweep_waves(delay.part_folder(tmp_path, delay.CARRY_CODES), delay.CARRY_CODES, delay.CARRY_WARM_PERIODS,
                      delays)
    assert delay.main(["--read-only", "--carry", "--out", str(tmp_path), "--corner", "tt_25c"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["min_step_ps"]) == pytest.approx(-1.2, abs=0.01)
    assert float(printed["max_step_ps"]) == pytest.approx(3.7, abs=0.01)
    assert printed["min_step_code"] == "47"
    assert re.fullmatch(r"\d+\.\d", printed["cpu_seconds"])
    assert re.fullmatch(r"\d+\.\d", printed["wall_seconds"])
    assert (tmp_path / "carry_codes.csv").is_file()


def write_walk_waves(folder, delays):
    for part in delay.WALK_PARTS:
        write_sweep_waves(delay.walk_folder(folder, part), part, delay.WARM_PERIODS, delays, step=2 * PS,
                          plan=delay.walk_schedule(*part))


def test_hand_run_of_the_split_sweep_joins_its_parts(tmp_path, capsys):
    delays = {code: 260.0 + 3.0 * code - (4.5 if code >= 40 else 0.0) for code in range(64)}
    for codes in delay.SWEEP_PARTS:
        write_sweep_waves(delay.part_folder(tmp_path, codes), codes, delay.WARM_PERIODS, delays, step=2 * PS)
    write_walk_waves(tmp_path, delays)
    assert delay.main(["--read-only", "--out", str(tmp_path), "--corner", "tt_25c"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["code0_delay_ps"]) == pytest.approx(260.0, abs=0.01)
    assert float(printed["range_ps"]) == pytest.approx(184.5, abs=0.01)
    assert float(printed["min_step_ps"]) == pytest.approx(-1.5, abs=0.01)
    assert float(printed["max_step_ps"]) == pytest.approx(3.0, abs=0.01)
    assert float(printed["spacing_change_ps"]) == pytest.approx(0.0, abs=0.01)
    assert float(printed["clock_edge_ps"]) == pytest.approx(9.6, abs=0.1)
    assert float(printed["first_edge_excess_ps"]) == pytest.approx(0.0, abs=0.01)
    # the step back at code 40 shortens one low pulse of the spine by 1.5 ps, and each step of the
    # walk one by 3 ps
    assert float(printed["spine_sweep_narrowest_pulse_ps"]) == pytest.approx(T / 2 / PS - 1.5, abs=0.2)
    assert float(printed["spine_walk_narrowest_pulse_ps"]) == pytest.approx(T / 2 / PS - 3.0, abs=0.2)
    assert float(printed["spine_narrowest_pulse_ps"]) == pytest.approx(T / 2 / PS - 3.0, abs=0.2)
    assert "cpu_seconds" in printed
    (delay.part_folder(tmp_path, delay.SWEEP_PARTS[-1]) / "wave.txt").write_text("garbled\n")
    assert delay.main(["--read-only", "--out", str(tmp_path), "--corner", "tt_25c"]) == 1
    assert "garbled" in capsys.readouterr().err


def test_the_carry_walk_is_simulated_again_when_the_delay_line_changes(tmp_path):
    pins = {name: 1e-16 for name in delay.PIN_NAMES}
    header = "* corner\n.param vdd=0.7\n"
    line = (".subckt strobe_dly in d0 d1 d2 d3 d4 d5 out outb vdd vss\n"
            "NMS1_4_0 c1_4_0 {gate} vss vss nmos_rvt l=21n nfin=8\n.ends\n")
    unused = ".subckt tx_div a y vdd vss\nNM1 y a vss vss nmos_rvt l=21n nfin={fins}\n.ends\n"
    keys = {}
    for name, gate, fins in (("clean", "d4", 2), ("faulty", "d3", 2), ("other", "d4", 3)):
        folder = tmp_path / name
        deck, _, _ = delay.write_sweep(folder, header, line.format(gate=gate) + unused.format(fins=fins), pins,
                                       (0.12, 0.7), delay.CARRY_CODES, delay.CARRY_WARM_PERIODS)
        keys[name] = spice.deck_key(deck, folder)
    assert keys["faulty"] != keys["clean"]
    assert keys["other"] == keys["clean"]


# settled reading

def settling_edges(windows, settled_ps, excess_ps, spacing_ps=1.0, decay=T):
    """Paired edges of a path whose delay after each code change starts at the settled delay plus
    the excess and decays towards it, with the spacing error doing the same."""
    strobe = delay.START + 60 * PS + np.arange(int(windows[-1][2] / T) + 8) * T
    late = np.zeros(strobe.size)
    spacing = np.zeros(strobe.size)
    for code, begin, _ in windows:
        after = strobe >= begin
        since = strobe[after] - begin
        late[after] = (settled_ps[code] + excess_ps[code] * np.exp(-since / decay)) * PS
        spacing[after] = (spacing_ps + excess_ps[code] / 2 * np.exp(-since / decay)) * PS
    return {"strobe": strobe, "strobe_fall": strobe + T / 2, "line": strobe + 0.6 * late,
            "lineb": strobe + T / 2 + 0.6 * late, "sclk0": strobe + late, "sclkb0": strobe + late + T / 2 + spacing}


def test_delay_rows_read_the_last_pair_of_the_hold_and_keep_the_first():
    _, windows, _ = delay.delay_schedule(0, 5)
    settled = {code: 250.0 + 3.0 * code for code in range(6)}
    excess = {code: 4.0 for code in range(6)}
    edges = settling_edges(windows, settled, excess)
    rows = delay.delay_rows(edges, windows)
    for row in rows:
        code, begin, end = windows[row["code"]]
        last = delay.last_window_edge(edges, end, 0, delay.LINE_CLEAR)
        first = delay.window_edge(edges, begin, end, "strobe", delay.DELAY_SETTLE, delay.LINE_CLEAR)
        assert last > first
        assert edges["lineb"][last] + delay.LINE_CLEAR <= end < edges["lineb"][last + 1] + delay.LINE_CLEAR
        for key, index in (("delay_ps", last), ("first_delay_ps", first)):
            since = edges["strobe"][index] - begin
            assert row[key] == pytest.approx(settled[code] + 4.0 * np.exp(-since / T), abs=1e-6)
        assert row["first_delay_ps"] - row["delay_ps"] > 0.8
        assert row["spacing_error_ps"] < row["first_spacing_error_ps"] - 0.4
    assert delay.delay_summary(rows)["max_step_ps"] == pytest.approx(3.0, abs=1e-6)


def test_last_window_edge_stops_before_the_next_change():
    edges = {"lineb": np.array([1.0, 2.0, 3.0, 4.0]) * 1e-10}
    assert delay.last_window_edge(edges, 3.5e-10, 0, 0.0) == 2
    assert delay.last_window_edge(edges, 3.5e-10, 0, 0.6e-10) == 1
    assert delay.last_window_edge(edges, 4.0e-10, 0, 0.0) == 3
    with pytest.raises(spice.SimulationError, match="no whole edge pair"):
        delay.last_window_edge(edges, 3.5e-10, 3, 0.0)


def test_settled_delay_shows_a_doubled_delay_and_swapped_clocks():
    _, windows, _ = delay.delay_schedule(0, 2)
    settled = {0: 250.0, 1: 253.0, 2: 256.0}
    edges = settling_edges(windows, settled, {code: 0.0 for code in settled}, spacing_ps=2.0)
    assert [row["delay_ps"] for row in delay.delay_rows(edges, windows)] == pytest.approx([250.0, 253.0, 256.0])
    doubled = dict(edges, sclk0=edges["strobe"] + 2 * (edges["sclk0"] - edges["strobe"]))
    assert [row["delay_ps"] for row in delay.delay_rows(doubled, windows)] == pytest.approx([500.0, 506.0, 512.0])
    swapped = dict(edges, sclk0=edges["sclkb0"] - T, sclkb0=edges["sclk0"])
    assert [row["spacing_error_ps"] for row in delay.delay_rows(swapped, windows)] == pytest.approx([-2.0] * 3)


@pytest.mark.parametrize("worst", [2, 4])
def test_first_edge_excess_is_the_largest_first_minus_settled_and_its_code(worst):
    _, windows, _ = delay.delay_schedule(0, 5)
    settled = {code: 250.0 + 3.0 * code for code in range(6)}
    excess = {code: 1.0 for code in range(6)}
    excess[worst] = 3.0
    excess[6 - worst] = -5.0
    rows = delay.delay_rows(settling_edges(windows, settled, excess), windows)
    figures = delay.first_edge_excess(rows)
    assert figures["first_edge_excess_code"] == worst
    ratio = (rows[0]["first_delay_ps"] - rows[0]["delay_ps"]) / 1.0
    assert ratio > 0.2
    assert figures["first_edge_excess_ps"] == pytest.approx(3.0 * ratio, abs=1e-6)
    assert figures["codes_read_on_first_pair"] == 0
    rows = [{"code": 0, "delay_ps": 250.0, "first_delay_ps": 248.0, "later_pairs": 0},
            {"code": 1, "delay_ps": 253.0, "first_delay_ps": 252.5, "later_pairs": 1}]
    assert delay.first_edge_excess(rows) == {"first_edge_excess_ps": -0.5, "first_edge_excess_code": 1,
                                             "codes_read_on_first_pair": 1}
    with pytest.raises(ValueError):
        delay.first_edge_excess([])
    with pytest.raises(ValueError):
        delay.first_edge_excess([{"code": 0, "delay_ps": 250.0, "first_delay_ps": float("nan"), "later_pairs": 1}])


# pulse widths

def pulse_train(widths, vdd=0.7, edge=20 * PS, step=0.5 * PS):
    """Alternate high and low pulses of the given widths at half supply, starting low."""
    level, points, levels, now = 0.0, [0.0], [0.0], 100 * PS
    for width in widths:
        target = vdd - level
        points += [now - edge / 2, now + edge / 2]
        levels += [level, target]
        level, now = target, now + width
    points += [now - edge / 2, now + edge / 2, now + 200 * PS]
    levels += [level, vdd - level, vdd - level]
    time = np.arange(0.0, points[-1], step)
    return time, np.interp(time, points, levels)


@pytest.mark.parametrize("high_ps, low_ps", [(50.0, 70.0), (70.0, 50.0)])
def test_pulse_widths_of_known_high_and_low_pulses(high_ps, low_ps):
    widths = [T / 2 / PS, T / 2 / PS, high_ps, low_ps, T / 2 / PS, T / 2 / PS]
    time, wave = pulse_train([w * PS for w in widths])
    highs, lows = delay.pulse_widths(time, wave, 0.35)
    assert highs.min() == pytest.approx(min(high_ps, T / 2 / PS) * PS, abs=0.1 * PS)
    assert lows.min() == pytest.approx(min(low_ps, T / 2 / PS) * PS, abs=0.1 * PS)
    assert highs.size == 3 and lows.size == 3


def test_pulse_widths_refuse_a_garbled_waveform():
    time, wave = pulse_train([80 * PS] * 4)
    wave[40] = np.nan
    with pytest.raises(ValueError):
        delay.pulse_widths(time, wave, 0.35)
    with pytest.raises(ValueError):
        delay.pulse_widths(time[:1], wave[:1], 0.35)


@pytest.mark.parametrize("short_name", ["clk", "clkb"])
def test_spine_quality_finds_the_narrowest_pulse_on_either_phase(short_name):
    half = T / 2
    regular = [half] * 12
    time, wave = pulse_train(regular)
    _, short = pulse_train(regular[:5] + [half - 25 * PS, half + 25 * PS] + regular[7:])
    waves = {"time": time, "clk": wave, "clkb": wave}
    waves[short_name] = short
    other = "clkb" if short_name == "clk" else "clk"
    quality = delay.spine_quality(waves, 0.7, 0.0)
    assert quality["spine_narrowest_pulse_ps"] == pytest.approx(half / PS - 25, abs=0.2)
    assert quality[f"spine_narrowest_{short_name}_ps"] == pytest.approx(half / PS - 25, abs=0.2)
    assert quality[f"spine_narrowest_{other}_ps"] == pytest.approx(half / PS, abs=0.2)


def test_spine_quality_fails_without_whole_pulses():
    time, wave = pulse_train([T / 2] * 6)
    with pytest.raises(spice.SimulationError, match="clkb"):
        delay.spine_quality({"time": time, "clk": wave, "clkb": np.full_like(wave, 0.7)}, 0.7, 0.0)


def test_worse_quality_takes_the_narrower_spine_pulse_in_either_order():
    lane = {"clock_edge_ps": 20.0, "clock_low_mv": 5.0, "clock_high_mv": 690.0}
    first = dict(lane, spine_narrowest_pulse_ps=60.0, spine_narrowest_clk_ps=60.0, spine_narrowest_clkb_ps=75.0)
    second = dict(lane, spine_narrowest_pulse_ps=70.0, spine_narrowest_clk_ps=80.0, spine_narrowest_clkb_ps=70.0)
    for a, b in ((first, second), (second, first)):
        found = delay.worse_quality(a, b)
        assert (found["spine_narrowest_pulse_ps"], found["spine_narrowest_clk_ps"],
                found["spine_narrowest_clkb_ps"]) == (60.0, 60.0, 70.0)


# lane buffer pulses

def pwl_wave(text, vdd=0.7, step=0.25 * PS):
    values = text.replace("{vdd}", str(vdd)).split()
    points = [float(values[k]) for k in range(0, len(values), 2)]
    levels = [float(eval(values[k].strip("{}"), {"vdd": vdd})) for k in range(1, len(values), 2)]
    time = np.arange(0.0, delay.PULSE_STOP, step)
    return time, np.interp(time, points, levels)


@pytest.mark.parametrize("width_ps", [30, 50, 80])
def test_pulse_points_give_the_width_at_half_supply_and_the_edge(width_ps):
    for high_first in (True, False):
        time, wave = pwl_wave(delay.pulse_points(width_ps * PS, 40 * PS, delay.PULSE_START, high_first))
        highs, lows = delay.pulse_widths(time, wave, 0.35)
        found = highs if high_first else lows
        assert found.size == 1 and found[0] == pytest.approx(width_ps * PS, abs=0.3 * PS)
        if width_ps >= 50:
            assert delay.edge_durations(time, wave, 0.07, 0.63) == pytest.approx(40 * PS, abs=0.5 * PS)
        else:
            assert (wave.max() if high_first else 0.7 - wave.min()) < 0.7 * 0.85


def buffer_waves(lost_high=(), lost_low=(), vdd=0.7):
    """Lane buffer outputs that copy each input pulse, except the widths given as lost, which
    only reach 60% of the swing."""
    time = np.arange(0.0, delay.PULSE_STOP, 0.5 * PS)
    waves = {"time": time}
    for width in delay.PULSE_WIDTHS:
        _, high = pwl_wave(delay.pulse_points(width * PS, 20 * PS, delay.PULSE_START + 20 * PS, True), vdd, 0.5 * PS)
        _, low = pwl_wave(delay.pulse_points(width * PS, 20 * PS, delay.PULSE_START + 20 * PS, False), vdd, 0.5 * PS)
        waves[f"sclk_w{width}"] = high * (0.6 if width in lost_high else 1.0)
        waves[f"sclkb_w{width}"] = vdd - (vdd - low) * (0.6 if width in lost_low else 1.0)
    return waves


def test_narrowest_passing_width_of_each_polarity_in_either_order():
    for lost_high, lost_low, high, low in (((30, 35), (30,), 40, 35), ((30,), (30, 35, 40), 35, 45)):
        found = delay.pulse_passes(buffer_waves(lost_high, lost_low), 0.7)
        assert found[60]["high"] == pytest.approx(60.0, abs=0.3) and found[60]["low"] == pytest.approx(60.0, abs=0.3)
        assert found[lost_high[-1]]["high"] is None
        assert delay.narrowest_passing(found) == {"clkbuf_narrowest_high_ps": high, "clkbuf_narrowest_low_ps": low}


def test_narrowest_passing_starts_above_a_lost_width_and_fails_when_all_are_lost():
    found = delay.pulse_passes(buffer_waves((30, 50)), 0.7)
    assert delay.narrowest_passing(found)["clkbuf_narrowest_high_ps"] == 55
    with pytest.raises(spice.SimulationError, match="high"):
        delay.narrowest_passing(delay.pulse_passes(buffer_waves(delay.PULSE_WIDTHS), 0.7))


def test_pulse_passes_refuse_an_output_off_its_rail():
    waves = buffer_waves()
    waves["sclkb_w45"] = np.full_like(waves["time"], 0.3)
    with pytest.raises(spice.SimulationError, match="sclkb_w45"):
        delay.pulse_passes(waves, 0.7)


def test_pulse_deck_loads_each_buffer_as_lane_0():
    pins = {name: 1e-16 for name in delay.PIN_NAMES}
    deck, probes = delay.pulse_deck("* corner\n", "* cells\n", pins, (30, 40))
    assert re.search(r"^Xbuf_w30 clk_w30 clkb_w30 sclk_w30 sclkb_w30 vdd 0 lane_clkbuf$", deck, re.M)
    assert re.search(r"^Xpd_w40 sclk_w40 sclkb_w40 chop up_w40 dn_w40 vdd 0 duty_pd$", deck, re.M)
    assert "Cpin_sclkb_w40 sclkb_w40 0 1.0000e-16" in deck and "Cw_sclk_w30 sclk_w30 0 {2*wire_c*cscale}" in deck
    assert spice.written_vectors(deck, "wave.txt") == [f"v({probe})" for probe in probes]
    assert len(probes) == 8


# settled starts

@pytest.mark.parametrize("code", [4, 32, 60])
def test_settled_schedule_holds_the_code_and_reads_it_where_the_sweep_does(code):
    schedule, windows, stop = delay.settled_schedule(code)
    assert schedule == {"dly": [(0.0, code)], "duty": [(0.0, delay.MIDDLE)], "chop": [(0.0, 0)]}
    (found, begin, end), = windows
    period = (begin - delay.change_time(0)) / T
    assert found == code and period == pytest.approx(round(period))
    assert round(period) >= delay.WARM_PERIODS
    assert (round(period) - delay.code_start(code)) % delay.REPLAY_CYCLE == 0
    assert (end - begin) / T == pytest.approx(delay.delay_periods(code))
    assert stop == pytest.approx(end + T + delay.MAX_DELAY)


def test_settled_codes_are_the_carries_into_bit_2_and_above():
    assert delay.SETTLED_CODES == tuple(code for code in range(1, 64) if code % 4 == 0)


def codes_file(path, rows):
    delay.write_csv([{"code": code, "delay_ps": value, "spacing_error_ps": spacing, "strobe_high_ps": 83.0,
                      "first_delay_ps": value + 1.0, "first_spacing_error_ps": spacing}
                     for code, value, spacing in rows], path)
    return path


def test_read_codes_of_a_written_file_and_a_missing_garbled_or_short_one(tmp_path):
    path = codes_file(tmp_path / "delay_codes.csv", [(4, 262.5, 0.25), (8, 275.0, -0.5)])
    assert delay.read_codes(path) == {4: {"delay_ps": 262.5, "spacing_error_ps": 0.25},
                                      8: {"delay_ps": 275.0, "spacing_error_ps": -0.5}}
    with pytest.raises(spice.SimulationError, match="missing"):
        delay.read_codes(tmp_path / "none.csv")
    (tmp_path / "garbled.csv").write_text("code,delay_ps,spacing_error_ps,first_delay_ps\n4,abc,0.1,1.0\n")
    with pytest.raises(spice.SimulationError, match="garbled"):
        delay.read_codes(tmp_path / "garbled.csv")
    (tmp_path / "short.csv").write_text("code,delay_ps\n4,250.0\n")
    with pytest.raises(spice.SimulationError, match="spacing_error_ps"):
        delay.read_codes(tmp_path / "short.csv")
    (tmp_path / "first.csv").write_text("code,delay_ps,spacing_error_ps,strobe_high_ps\n4,250.0,0.1,83.0\n")
    with pytest.raises(spice.SimulationError, match="first_delay_ps"):
        delay.read_codes(tmp_path / "first.csv")


def test_settled_comparison_is_sweep_minus_settled_and_takes_the_largest_of_either_sign():
    sweep = {4: {"delay_ps": 262.0, "spacing_error_ps": 0.5}, 8: {"delay_ps": 275.0, "spacing_error_ps": -0.25},
             12: {"delay_ps": 280.0, "spacing_error_ps": 0.0}}
    settled = [{"code": 4, "delay_ps": 261.0, "spacing_error_ps": 0.75},
               {"code": 8, "delay_ps": 276.5, "spacing_error_ps": -0.5}]
    table, figures = delay.settled_comparison(sweep, settled)
    assert [row["delay_difference_ps"] for row in table] == pytest.approx([1.0, -1.5])
    assert [row["spacing_difference_ps"] for row in table] == pytest.approx([-0.25, 0.25])
    assert figures == {"settled_difference_ps": pytest.approx(1.5), "settled_spacing_difference_ps": pytest.approx(0.25)}
    settled[1]["delay_ps"] = 274.5
    assert delay.settled_comparison(sweep, settled)[1]["settled_difference_ps"] == pytest.approx(1.0)
    with pytest.raises(spice.SimulationError, match="no code 16"):
        delay.settled_comparison(sweep, settled + [{"code": 16, "delay_ps": 1.0, "spacing_error_ps": 0.0}])
    with pytest.raises(ValueError):
        delay.settled_comparison(sweep, [])


def test_settled_table_replaces_its_corner_and_keeps_the_others():
    table, figures = delay.settled_comparison({4: {"delay_ps": 262.0, "spacing_error_ps": 0.5}},
                                              [{"code": 4, "delay_ps": 261.0, "spacing_error_ps": 0.75}])
    first = delay.corner_section("ss_125c", table, figures, "sweep A", "starts A")
    text = delay.settled_table("", "ss_125c", first)
    assert text.splitlines()[0] == delay.SETTLED_SOURCE
    assert "| 4 | 262.00 | 261.00 | +1.00 | 0.50 | 0.75 | -0.25 |" in text
    second = delay.corner_section("tt_25c", table, figures, "sweep B", "starts B")
    text = delay.settled_table(text, "tt_25c", second)
    assert text.index("## tt_25c") < text.index("## ss_125c") and "sweep A" in text
    again = delay.settled_table(text, "ss_125c", first.replace("sweep A", "sweep C"))
    assert "sweep A" not in again and "sweep C" in again and "sweep B" in again
    assert again.count("## ss_125c") == 1


def test_settled_mode_compares_with_a_given_sweep_and_writes_the_table(tmp_path, monkeypatch, capsys):
    path = codes_file(tmp_path / "delay_codes.csv", [(4, 262.5, 0.25), (8, 275.0, -0.5)])
    monkeypatch.setattr(delay, "prepare", lambda corner, folder: ("", "", (0.12, 0.7), {}))
    monkeypatch.setattr(delay, "run_settled", lambda header, netlist, pins, reference, folder, codes: [
        {"code": code, "delay_ps": 260.0 + 3 * code, "spacing_error_ps": 0.0} for code in codes])
    table = tmp_path / "delay_settled.md"
    assert delay.main(["--settled", "--codes", "4,8", "--sweep", str(path), "--sweep-run", "delay bench, tt_25c",
                       "--table", str(table), "--out", str(tmp_path / "run"), "--corner", "tt_25c"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["settled_difference_ps"]) == pytest.approx(9.5)
    assert float(printed["settled_spacing_difference_ps"]) == pytest.approx(0.5)
    assert "## tt_25c" in table.read_text() and "delay bench, tt_25c" in table.read_text()
    assert delay.main(["--settled", "--codes", "4,12", "--sweep", str(path), "--sweep-run", "x",
                       "--out", str(tmp_path / "run"), "--corner", "tt_25c"]) == 1
    assert "no code 12" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        delay.main(["--settled", "--sweep", str(path), "--corner", "tt_25c"])
    with pytest.raises(SystemExit):
        delay.main(["--codes", "4", "--corner", "tt_25c"])


# downward walk

@pytest.mark.parametrize("first, last", [(63, 32), (32, 0), (5, 4)])
def test_walk_schedule_steps_down_one_code_a_word_cycle_from_the_held_code(first, last):
    schedule, windows, stop = delay.walk_schedule(first, last)
    assert schedule["dly"][0] == (0.0, first)
    assert [code for _, code in schedule["dly"]] == list(range(first, last - 1, -1))
    assert [code for code, _, _ in windows] == list(range(first - 1, last - 1, -1))
    changes = [time for time, _ in schedule["dly"][1:]]
    assert [begin for _, begin, _ in windows] == changes
    assert changes[0] == pytest.approx(delay.change_time(delay.WARM_PERIODS))
    assert np.diff([begin for _, begin, _ in windows] + [windows[-1][2]]) == pytest.approx(4 / 3 * 1e-9, rel=1e-9)
    for time in changes:
        periods = (time + delay.CODE_LEAD - delay.START) / T
        assert periods == pytest.approx(round(periods), abs=1e-9)
        assert (round(periods) - delay.WARM_PERIODS) % 8 == 0
    assert schedule["duty"] == [(0.0, delay.MIDDLE)] and schedule["chop"] == [(0.0, 0)]
    assert stop - windows[-1][2] >= delay.MAX_DELAY


def test_walk_pace_is_one_word_of_sixteen_bits_at_twelve_gigabits():
    assert delay.WALK_PERIODS * T == pytest.approx(16 / 12e9)


@pytest.mark.parametrize("first, last", [(32, 32), (10, 20), (64, 0), (5, -1)])
def test_walk_schedule_refuses_a_walk_that_is_not_down(first, last):
    with pytest.raises(ValueError):
        delay.walk_schedule(first, last)


def test_the_walk_parts_cover_every_step_down_from_63_once():
    steps = []
    for first, last in delay.WALK_PARTS:
        _, windows, _ = delay.walk_schedule(first, last)
        steps += [(code + 1, code) for code, _, _ in windows]
    assert sorted(steps, reverse=True) == [(code, code - 1) for code in range(63, 0, -1)]
    assert len(steps) == 63


def edge_wave(time, edges, vdd=0.7, edge=10 * PS):
    """A clock starting low that toggles at each of the edges, with linear edges at half supply."""
    points, levels, level = [0.0], [0.0], 0.0
    for at in edges:
        points += [at - edge / 2, at + edge / 2]
        levels += [level, vdd - level]
        level = vdd - level
    return np.interp(time, points + [time[-1] + 1e-9], levels + [level])


def walk_waves(shifts, step=0.5 * PS):
    """clk toggling every half period from 0.2 ns and clkb half a period later, 54 edges each, every
    edge in shifts moved earlier by the given time, and three walk windows at 1, 2 and 3 ns."""
    time = np.arange(0.0, 5e-9, step)
    base = 0.2e-9 + np.arange(54) * T / 2
    waves = {"time": time}
    for name, offset in (("clk", 0.0), ("clkb", T / 2)):
        edges = base + offset
        for index, shift in shifts.get(name, {}).items():
            edges[index] -= shift
        waves[name] = edge_wave(time, edges)
    return waves, [(5, 1.0e-9, 2.0e-9), (4, 2.0e-9, 3.0e-9), (3, 3.0e-9, 4.0e-9)]


@pytest.mark.parametrize("clk_ps, clkb_ps", [(20.0, 12.0), (12.0, 20.0)])
def test_walk_pulses_take_each_change_its_own_narrowest_pulse_on_either_phase(clk_ps, clkb_ps):
    # clk edge 28 lies at 2.53 ns, after the change to code 4, and clkb edge 34 at 3.12 ns, after
    # the change to code 3
    waves, windows = walk_waves({"clk": {28: clk_ps * PS}, "clkb": {34: clkb_ps * PS}})
    rows = delay.walk_pulses(waves, 0.7, windows)
    half = T / 2 / PS
    assert [row["code"] for row in rows] == [5, 4, 3]
    assert [row["clk_narrowest_ps"] for row in rows] == pytest.approx([half, half - clk_ps, half], abs=0.1)
    assert [row["clkb_narrowest_ps"] for row in rows] == pytest.approx([half, half, half - clkb_ps], abs=0.1)
    figures = delay.walk_summary(rows)
    assert figures["spine_walk_narrowest_pulse_ps"] == pytest.approx(half - max(clk_ps, clkb_ps), abs=0.1)
    assert figures["spine_walk_narrowest_clk_ps"] == pytest.approx(half - clk_ps, abs=0.1)
    assert figures["spine_walk_narrowest_clkb_ps"] == pytest.approx(half - clkb_ps, abs=0.1)
    assert figures["spine_walk_narrowest_code"] == (4 if clk_ps > clkb_ps else 3)


def test_walk_pulses_count_a_pulse_that_straddles_a_change_and_the_pulses_after_the_last():
    # clk edge 10 lies at 1.03 ns, just after the first change, and its pulse begins before it;
    # clkb edge 45 lies at 4.03 ns, after the end of the last window
    waves, windows = walk_waves({"clk": {10: 25 * PS}, "clkb": {45: 15 * PS}})
    rows = delay.walk_pulses(waves, 0.7, windows)
    assert rows[0]["clk_narrowest_ps"] == pytest.approx(T / 2 / PS - 25, abs=0.1)
    assert rows[2]["clkb_narrowest_ps"] == pytest.approx(T / 2 / PS - 15, abs=0.1)


def test_walk_pulses_fail_when_a_change_is_followed_by_no_whole_pulse():
    waves, windows = walk_waves({})
    waves["clkb"][(waves["time"] > 1.9e-9) & (waves["time"] < 3.1e-9)] = 0.7
    with pytest.raises(spice.SimulationError, match="clkb .* code 4"):
        delay.walk_pulses(waves, 0.7, windows)


def test_walk_summary_needs_finite_pulses_of_at_least_one_change():
    with pytest.raises(ValueError):
        delay.walk_summary([])
    with pytest.raises(ValueError):
        delay.walk_summary([{"code": 4, "clk_narrowest_ps": 60.0, "clkb_narrowest_ps": float("nan")}])


def sweep_quality(pulse, clk, clkb):
    return {"clock_edge_ps": 11.5, "clock_low_mv": 0.0, "clock_high_mv": 665.0, "spine_edge_ps": 17.8,
            "spine_lowest_peak_mv": 643.0, "spine_narrowest_pulse_ps": pulse, "spine_narrowest_clk_ps": clk,
            "spine_narrowest_clkb_ps": clkb}


def walk_figures(pulse, clk, clkb, code):
    return {"spine_walk_narrowest_pulse_ps": pulse, "spine_walk_narrowest_clk_ps": clk,
            "spine_walk_narrowest_clkb_ps": clkb, "spine_walk_narrowest_code": code}


@pytest.mark.parametrize("walk_first", [True, False])
def test_the_narrowest_spine_pulse_is_the_narrower_of_the_sweep_and_the_walk_in_either_order(walk_first):
    narrow, wide = (53.3, 53.3, 61.0), (58.9, 69.3, 58.9)
    sweep, walked = (wide, narrow) if walk_first else (narrow, wide)
    quality = sweep_quality(*sweep)
    found = delay.narrowest_spine(quality, walk_figures(*walked, 31))
    assert (found["spine_narrowest_pulse_ps"], found["spine_narrowest_clk_ps"],
            found["spine_narrowest_clkb_ps"]) == (53.3, 53.3, 58.9)
    assert (found["spine_sweep_narrowest_pulse_ps"], found["spine_sweep_narrowest_clk_ps"],
            found["spine_sweep_narrowest_clkb_ps"]) == sweep
    assert (found["spine_walk_narrowest_pulse_ps"], found["spine_walk_narrowest_clk_ps"],
            found["spine_walk_narrowest_clkb_ps"], found["spine_walk_narrowest_code"]) == walked + (31,)
    for name in ("clock_edge_ps", "clock_low_mv", "clock_high_mv", "spine_edge_ps", "spine_lowest_peak_mv"):
        assert found[name] == quality[name]
    assert list(found)[:len(quality)] == list(quality)


def test_the_narrowest_spine_pulse_fails_without_the_walk_or_the_sweep():
    quality = sweep_quality(58.9, 69.3, 58.9)
    walked = walk_figures(53.3, 53.3, 61.0, 31)
    for walk in (None, {}, {key: value for key, value in walked.items() if "clkb" not in key}):
        with pytest.raises(ValueError, match="walk"):
            delay.narrowest_spine(quality, walk)
    with pytest.raises(ValueError, match="spine_narrowest_pulse_ps"):
        delay.narrowest_spine({key: value for key, value in quality.items() if "pulse" not in key}, walked)


def walk_rows(codes, width=70.0):
    return [{"code": code, "clk_narrowest_ps": width, "clkb_narrowest_ps": width} for code in codes]


def test_joined_walk_orders_the_codes_down_and_refuses_a_missing_or_repeated_step():
    for results in ([walk_rows(range(62, 31, -1)), walk_rows(range(31, -1, -1))],
                    [walk_rows(range(31, -1, -1)), walk_rows(range(62, 31, -1))]):
        assert [row["code"] for row in delay.joined_walk(results)] == list(range(62, -1, -1))
    for results in ([walk_rows(range(62, 31, -1))], [walk_rows(range(62, 30, -1)), walk_rows(range(31, -1, -1))],
                    [walk_rows(range(63, 31, -1)), walk_rows(range(31, -1, -1))]):
        with pytest.raises(spice.SimulationError, match="walk"):
            delay.joined_walk(results)


def test_a_hand_run_without_the_walk_or_with_a_garbled_walk_fails(tmp_path, capsys):
    delays = {code: 260.0 + 3.0 * code for code in range(64)}
    for codes in delay.SWEEP_PARTS:
        write_sweep_waves(delay.part_folder(tmp_path, codes), codes, delay.WARM_PERIODS, delays, step=2 * PS)
    assert delay.main(["--read-only", "--out", str(tmp_path), "--corner", "tt_25c"]) == 1
    assert "walk_63_32" in capsys.readouterr().err
    write_walk_waves(tmp_path, delays)
    (delay.walk_folder(tmp_path, delay.WALK_PARTS[-1]) / "wave.txt").write_text("garbled\n")
    assert delay.main(["--read-only", "--out", str(tmp_path), "--corner", "tt_25c"]) == 1
    assert "garbled" in capsys.readouterr().err
    assert not (tmp_path / "walk_codes.csv").exists()


def test_the_bench_fails_when_a_walk_part_fails_and_takes_the_narrower_pulse_when_it_runs(tmp_path, monkeypatch,
                                                                                            capsys):
    def sweep_part(folder, header, netlist, pins, reference, codes):
        rows = [{"code": code, "delay_ps": 250.0 + 3 * code, "spacing_error_ps": 0.0,
                 "first_delay_ps": 250.0 + 3 * code, "later_pairs": 1} for code in range(codes[0], codes[1] + 1)]
        return rows, sweep_quality(60.0, 60.0, 65.0)

    def failing_walk_part(folder, header, netlist, pins, reference, part):
        if part == delay.WALK_PARTS[0]:
            raise spice.SimulationError(f"missing waveform file {folder}/wave.txt")
        return walk_rows(range(part[0] - 1, part[1] - 1, -1))

    def narrow_walk_part(folder, header, netlist, pins, reference, part):
        rows = walk_rows(range(part[0] - 1, part[1] - 1, -1))
        if part == delay.WALK_PARTS[0]:
            rows[1]["clkb_narrowest_ps"] = 54.0
        return rows

    monkeypatch.setattr(delay, "prepare", lambda corner, folder: ("* corner", "* cells", (0.12, 0.7), {}))
    monkeypatch.setattr(delay, "run_part", sweep_part)
    monkeypatch.setattr(delay, "run_walk_part", failing_walk_part)
    assert delay.main(["--out", str(tmp_path), "--corner", "tt_25c"]) == 1
    assert "walk_63_32" in capsys.readouterr().err
    monkeypatch.setattr(delay, "run_walk_part", narrow_walk_part)
    assert delay.main(["--out", str(tmp_path), "--corner", "tt_25c"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["spine_narrowest_pulse_ps"]) == 54.0
    assert float(printed["spine_narrowest_clk_ps"]) == 60.0
    assert float(printed["spine_sweep_narrowest_pulse_ps"]) == 60.0
    assert float(printed["spine_walk_narrowest_clkb_ps"]) == 54.0
    assert printed["spine_walk_narrowest_code"] == "61"
    assert float(printed["range_ps"]) == 189.0
    assert (tmp_path / "walk_codes.csv").read_text().splitlines()[0] == "code,clk_narrowest_ps,clkb_narrowest_ps"
