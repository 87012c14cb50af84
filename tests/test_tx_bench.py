import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import tx  # noqa: E402
from petrel import measure, spice  # noqa: E402

PS = 1e-12
VDD = 0.7
UI = tx.UI
PERIOD = tx.CLOCK_PERIOD


def logic_wave(changes, stop, edge=2 * PS, initial=0):
    """Points of a 0/VDD wave that crosses VDD/2 at each (time, level) change."""
    points, level = [(0.0, initial * VDD)], initial
    for time, new in changes:
        if new != level:
            points += [(time - edge / 2, level * VDD), (time + edge / 2, new * VDD)]
            level = new
    points.append((stop, level * VDD))
    return [np.array(column) for column in zip(*points)]


def on_grid(points, grid):
    return np.interp(grid, *points)


def bit_wave(bits, first, grid, edge=4 * PS):
    changes = [(first + k * UI, int(b)) for k, b in enumerate(bits)]
    return on_grid(logic_wave(changes, grid[-1], edge, initial=0), grid)


def handoff_waves(serialiser, setups, holds, stop):
    """Waves of every hand-off: clock rises every period, data change setup before and hold after."""
    grid = np.arange(0, stop, 0.25 * PS)
    waves = {"time": grid}
    for index, (name, (nets, clock, period)) in enumerate(tx.HANDOFFS.items()):
        edges = np.arange(2 * period, stop - period, period)
        clock_changes = [(t, 1) for t in edges] + [(t + period / 2, 0) for t in edges]
        waves[f"s{serialiser}.{clock}"] = on_grid(logic_wave(sorted(clock_changes), stop), grid)
        changes, level = [], 0
        for t in edges:
            level = 1 - level
            changes += [(t - setups[index], level), (t + holds[index], 1 - level)]
        waves[f"s{serialiser}.{nets[0]}"] = on_grid(logic_wave(changes, stop), grid)
        for net in nets[1:]:
            waves[f"s{serialiser}.{net}"] = np.zeros_like(grid)
    return grid, waves


def test_handoff_margins_of_known_spacings():
    setups, holds = (100 * PS, 60 * PS, 45 * PS), (40 * PS, 70 * PS, 35 * PS)
    time, waves = handoff_waves(3, setups, holds, 12 * 4 * PERIOD)
    found = tx.handoff_margins(time, waves, 3, VDD, 0.0)
    for index, name in enumerate(tx.HANDOFFS):
        setup, hold = found[name]
        assert setup == pytest.approx(setups[index], abs=0.3 * PS)
        assert hold == pytest.approx(holds[index], abs=0.3 * PS)


def test_handoff_margins_take_the_worst_edge_in_either_order():
    time, waves = handoff_waves(0, (100 * PS,) * 3, (40 * PS,) * 3, 12 * 4 * PERIOD)
    name = "3g_to_6g"
    nets, clock, period = tx.HANDOFFS[name]
    edges = np.arange(2 * period, time[-1] - period, period)
    for late_first in (True, False):
        first, second = (edges[3] - 25 * PS, edges[6] + 15 * PS) if late_first else (edges[3] + 15 * PS, edges[6] - 25 * PS)
        extra = on_grid(logic_wave([(first, 1), (second, 0)], time[-1]), time)
        changed = dict(waves)
        changed[f"s0.{nets[1]}"] = extra
        setup, hold = tx.handoff_margins(time, changed, 0, VDD, 0.0)[name]
        assert setup == pytest.approx(25 * PS, abs=0.3 * PS)
        assert hold == pytest.approx(15 * PS, abs=0.3 * PS)


def test_handoff_margins_fail_without_data_changes():
    time, waves = handoff_waves(1, (100 * PS,) * 3, (40 * PS,) * 3, 12 * 4 * PERIOD)
    nets = tx.HANDOFFS["1g5_to_3g"][0]
    for net in nets:
        waves[f"s1.{net}"] = np.zeros_like(time)
    with pytest.raises(spice.SimulationError):
        tx.handoff_margins(time, waves, 1, VDD, 0.0)


def test_word_bits_follow_the_strobe_pattern_and_distinct_prbs():
    strobe = tx.word_bits(tx.STROBE, 3)
    assert list(strobe) == [1, 0, 1, 0, 1, 0, 1, 0] * 3
    first = tx.word_bits(0, 4)
    assert list(first) == list(measure.prbs7(32))
    second = tx.word_bits(1, 4)
    assert list(second) == list(np.roll(measure.prbs7(127), -tx.PRBS_SHIFT)[:32])
    assert list(first) != list(second)


def test_errors_at_counts_flipped_bits_and_a_one_ui_shift():
    bits = np.array(measure.prbs7(64))
    first = 200 * PS
    grid = np.arange(0, first + 70 * UI, 0.5 * PS)
    wave = bit_wave(bits, first, grid)
    centre = first + UI / 2
    assert tx.errors_at(grid, wave, bits, VDD / 2, centre) == 0
    flipped = bits.copy()
    flipped[[5, 40]] ^= 1
    assert tx.errors_at(grid, wave, flipped, VDD / 2, centre) == 2
    late = bit_wave(bits, first + UI, grid)
    assert tx.errors_at(grid, late, bits, VDD / 2, centre) == int(np.sum(bits[1:] != bits[:-1]))


def test_errors_at_fails_when_the_wave_ends_early():
    bits = np.array(measure.prbs7(64))
    grid = np.arange(0, 30 * UI, 0.5 * PS)
    with pytest.raises(spice.SimulationError):
        tx.errors_at(grid, bit_wave(bits, 0.0, grid), bits, VDD / 2, UI / 2)


def driver_outputs(words, shifts, first, grid):
    waves = {"time": grid}
    for k in range(tx.SERIALISERS):
        bits = tx.word_bits(k, words)
        waves[f"out{k}"] = 0.25 / VDD * bit_wave(bits, first + shifts.get(k, 0.0), grid)
    return waves


def test_compare_of_nine_clean_outputs():
    words, first = 4, 1.5e-9
    launches = [0.2e-9 + w * tx.WORD for w in range(words)]
    grid = np.arange(0, first + (8 * words + 4) * UI, 0.5 * PS)
    figures = tx.compare(grid, driver_outputs(words, {}, first, grid), launches, 0.1e-9)
    assert figures["word_errors"] == 0
    assert figures["bits_compared"] == 9 * 8 * words
    assert figures["latency_ps"] == pytest.approx((first - 0.1e-9) / PS, abs=1.0)
    assert figures["latency_spread_ps"] == pytest.approx(0.0, abs=1.0)


def test_compare_counts_a_serialiser_one_ui_late():
    words, first = 4, 1.5e-9
    launches = [0.2e-9 + w * tx.WORD for w in range(words)]
    grid = np.arange(0, first + (8 * words + 4) * UI, 0.5 * PS)
    figures = tx.compare(grid, driver_outputs(words, {2: UI}, first, grid), launches, 0.1e-9)
    late = tx.word_bits(2, words)
    assert figures["word_errors"] == int(np.sum(late[1:] != late[:-1])) + int(late[0] != 0)
    assert figures["latency_spread_ps"] == pytest.approx(UI / PS, abs=1.0)


@pytest.mark.parametrize("late", [0, 2])
def test_compare_fails_when_the_run_ends_inside_a_last_bit(late):
    words, first = 4, 1.5e-9
    launches = [0.2e-9 + w * tx.WORD for w in range(words)]
    end = first + (8 * words - 0.4) * UI
    grid = np.arange(0, end + 2 * UI, 0.5 * PS)
    waves = driver_outputs(words, {late: 0.6 * UI}, first, grid)
    keep = grid <= end + (0.6 * UI if late else 0.0) + 0.7 * UI
    with pytest.raises(spice.SimulationError, match=f"serialiser {late}'s last bit"):
        tx.compare(grid[keep], {name: wave[keep] for name, wave in waves.items()}, launches, 0.1e-9)


def test_compare_counts_the_errors_of_an_output_with_no_clean_phase():
    words, first = 4, 1.5e-9
    launches = [0.2e-9 + w * tx.WORD for w in range(words)]
    grid = np.arange(0, first + (8 * words + 4) * UI, 0.5 * PS)
    waves = driver_outputs(words, {}, first, grid)
    waves["out5"] = 0.25 - waves["out5"]
    figures = tx.compare(grid, waves, launches, 0.1e-9)
    assert figures["word_errors"] == 8 * words
    assert figures["clean_window_min_ps"] == 0.0


def test_main_run_leaves_the_last_word_time_to_arrive():
    launches, stop = tx.word_times(1.0e-9, tx.WORDS)
    assert launches[1] - launches[0] == pytest.approx(tx.WORD)
    assert stop - launches[-1] - tx.WORD == pytest.approx(tx.TAIL)

    # a word's last bit reached the driver outputs 0.40 ns after its slot at tt_25c
    assert tx.TAIL > 0.40e-9 + 3 * UI


def test_switching_charge_of_known_pulses():
    period = 4 * PERIOD
    grid = np.arange(0, 5 * period, 0.1 * PS)
    # 20 ps triangles of 100 uA peak into the pin on each rise, and out of it on each fall
    current = np.zeros_like(grid)
    for k in range(5):
        for centre, sign in ((k * period + 30 * PS, 1), (k * period + period / 2 + 30 * PS, -1)):
            current += sign * 100e-6 * np.clip(1 - np.abs(grid - centre) / (10 * PS), 0, None)
    charge = tx.switching_charge(grid, current, period, 4 * period, period)
    assert charge == pytest.approx(100e-6 * 10 * PS, rel=1e-3)


def test_switching_charge_fails_without_a_whole_period():
    grid = np.arange(0, 1e-9, 1 * PS)
    with pytest.raises(spice.SimulationError):
        tx.switching_charge(grid, np.ones_like(grid), 0.0, 0.5e-9, 0.4e-9)
    with pytest.raises(spice.SimulationError):
        tx.switching_charge(grid, np.ones_like(grid), 0.2e-9, 1.4e-9, 0.4e-9)


def test_average_current_of_a_supply():
    grid = np.arange(0, 1e-9, 1 * PS)
    current = np.where(grid < 0.5e-9, -2e-3, -7e-6)
    assert tx.average_current(grid, current, 0.6e-9, 0.9e-9) == pytest.approx(7e-6, rel=1e-6)
    assert tx.average_current(grid, current, 0.25e-9, 0.75e-9) == pytest.approx(1.0035e-3, rel=1e-2)
    with pytest.raises(spice.SimulationError):
        tx.average_current(grid, current, 0.6e-9, 1.2e-9)


def test_pin_params_need_every_phase():
    charges = {phase: (k + 1) * 1e-15 for k, phase in enumerate(tx.PHASES)}
    text = tx.pin_params(charges)
    assert ".param ser_pin_c15b=6.0000e-15" in text
    assert text.count(".param") == 6
    for broken in ({**charges, "c3": 0.0}, {k: v for k, v in charges.items() if k != "c6b"}):
        with pytest.raises(spice.SimulationError):
            tx.pin_params(broken)


def test_levels_give_every_serialiser_a_phase_buffer_and_the_spine_wire():
    levels = tx.levels_text()
    lane = levels[levels.index(".subckt tx_lane"):]
    lane = lane[:lane.index(".ends")]
    assert lane.count(" tx_ser\n") == 2
    assert lane.count(" tx_ser_load\n") == 7
    clock = levels[levels.index(".subckt tx_clock"):]
    clock = clock[:clock.index(".ends")]
    assert clock.count("{spine_c*cscale}") == 6


# decks against the decks that the bench built as strings

CASES = ROOT / "tests" / "cases" / "decks"
CORNER = "ss_125c"
CHARGES = {"c6": 6.1e-16, "c6b": 5.2e-16, "c3": 1.01e-15, "c3b": 1.07e-15, "c15": 1.93e-15, "c15b": 2.11e-15}


def expanded(path):
    """A deck's lines with every .include replaced by the lines of its file."""
    path = pathlib.Path(path)
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            lines += expanded(path.parent / words[1])
        else:
            lines.append(line)
    return lines


def statements(lines):
    """Element lines sorted and control lines in order, after the title, with continuations joined
    and without comments, blank lines and spacing."""
    joined = []
    for line in lines[1:]:
        text = " ".join(line.split())
        if text.startswith("+") and joined:
            joined[-1] += " " + text[1:].strip()
        elif text and not text.startswith("*"):
            joined.append(text)
    elements, control, inside = [], [], False
    for text in joined:
        word = text.split()[0].lower()
        if word in (".control", ".endc"):
            inside = word == ".control"
        else:
            (control if inside else elements).append(text)
    return sorted(elements), control


def reference(name, folder):
    """A deck as the string-building bench wrote it for the same inputs, with this repository's path.

    The references hold the levels in spice/ as .include lines where those decks held their text,
    and the wrdata files without the run folder's path.
    """
    path = pathlib.Path(folder) / f"{name}.sp"
    path.write_text((CASES / f"{name}.sp").read_text().replace("@ROOT@", str(ROOT)))
    return statements(expanded(path))


@pytest.fixture
def fixed_views(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "cells.spice"))
    monkeypatch.delenv("PETREL_WIRE_SCALE", raising=False)


def test_pin_deck_equals_the_built_deck(fixed_views, tmp_path):
    spice.write_deck("tx_pins", tmp_path / "new", tx.deck_includes(CORNER))
    assert statements(expanded(tmp_path / "new" / "tx_pins.cir")) == reference("tx_pins", tmp_path)


def test_edge_deck_equals_the_built_deck(fixed_views, tmp_path):
    spice.write_deck("tx_edges", tmp_path / "new", tx.deck_includes(CORNER, CHARGES))
    assert statements(expanded(tmp_path / "new" / "tx_edges.cir")) == reference("tx_edges", tmp_path)


def test_main_deck_equals_the_built_deck(fixed_views, tmp_path):
    launches, stop = tx.word_times(1.2345e-9, 3)
    spice.write_deck("tx", tmp_path / "new", tx.main_includes(CORNER, CHARGES, launches, stop))
    assert statements(expanded(tmp_path / "new" / "tx.cir")) == reference("tx_main", tmp_path)


def test_deck_comparison_sees_a_changed_value_and_a_moved_control_line(fixed_views, tmp_path):
    spice.write_deck("tx_edges", tmp_path / "new", tx.deck_includes(CORNER, {**CHARGES, "c3": 1.02e-15}))
    assert statements(expanded(tmp_path / "new" / "tx_edges.cir")) != reference("tx_edges", tmp_path)

    moved = tmp_path / "moved.cir"
    moved.write_text((ROOT / "benches" / "tx_pins.cir").read_text().replace("run\nwrdata", "wrdata").replace(
        "quit\n", "run\nquit\n"))
    spice.write_deck("tx_pins", tmp_path, tx.deck_includes(CORNER))
    assert statements(expanded(moved)) != reference("tx_pins", tmp_path)


def test_deck_with_a_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.cir"
    deck.write_text("title\n.include absent.inc\n.end\n")
    with pytest.raises(FileNotFoundError):
        expanded(deck)


def test_decks_take_clock_reset_and_stops_from_the_bench():
    decks = {name: (ROOT / "benches" / f"{name}.cir").read_text() for name in ("tx_pins", "tx_edges", "tx")}
    includes = tx.deck_includes("tt_25c")
    assert includes["clock.inc"] == tx.tx_unit.clock_source() + tx.tx_unit.reset_source(tx.RESET_RELEASE)
    stop = tx.RESET_RELEASE + 8 * tx.CLOCK_PERIOD
    for deck in decks.values():
        assert ".include clock.inc\n" in deck
        assert "Vclk" not in deck and "Vrst" not in deck
        assert f"Vvdd vdd 0 pwl(0 0 {tx.SUPPLY_RAMP:.4g} {{vdd}})\n" in deck
    assert includes["pins_tran.inc"] == f".tran 0.5p {stop:.6g} 0 1p uic\n"
    assert includes["edges_tran.inc"] == f".tran 0.25p {tx.EDGE_STOP:.6g} 0 0.5p uic\n"
    assert ".include pins_tran.inc\n" in decks["tx_pins"] and ".include edges_tran.inc\n" in decks["tx_edges"]
    for name, deck in decks.items():
        assert ".tran" not in deck.replace("* the logic's 72 outputs, and the .tran", ""), name
    assert spice.written_vectors(decks["tx"], "tx.txt") == tx.probes()[1]


def test_written_vectors_join_continuation_lines():
    deck = "t\n.control\nrun\nwrdata a.txt v(x) v(y)\n+ i(vz)\nwrdata b.txt v(w)\n.endc\n"
    assert spice.written_vectors(deck, "a.txt") == ["v(x)", "v(y)", "i(vz)"]
    assert spice.written_vectors(deck, "b.txt") == ["v(w)"]
    with pytest.raises(spice.SimulationError, match="0 wrdata"):
        spice.written_vectors(deck, "c.txt")
    with pytest.raises(spice.SimulationError, match="2 wrdata"):
        spice.written_vectors(deck + "wrdata a.txt v(q)\n", "a.txt")


def test_run_deck_refuses_probes_that_the_bench_does_not_read(fixed_views, monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(spice, "run", lambda deck, folder, name, shared=False, background=False: runs.append(name))
    vectors = ["v(c15)", "v(pin_c6)"] + [f"i(vsense_{phase})" for phase in tx.PHASES]
    with pytest.raises(spice.SimulationError, match="other vectors"):
        tx.run_deck("tx_pins", tmp_path, tx.deck_includes(CORNER), vectors[::-1], "pins")
    assert runs == []
    tx.run_deck("tx_pins", tmp_path, tx.deck_includes(CORNER), vectors, "pins")
    assert runs == ["pins"]


def test_pin_run_is_shared_with_the_benches_that_take_the_same_charges(fixed_views, monkeypatch, tmp_path):
    calls = []

    def run(deck, folder, name="deck", shared=False, background=False):
        calls.append((name, shared))
        raise spice.SimulationError("stop after the run")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError, match="stop after the run"):
        tx.clock_pin_params(CORNER, tmp_path)
    assert calls == [("pins", True)]
