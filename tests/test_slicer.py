import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import slicer  # noqa: E402
import slicer_unit  # noqa: E402
from petrel import measure, mismatch, spice  # noqa: E402

PS = 1e-12
MV = 1e-3


# majority and search

def test_majority_of_odd_counts():
    assert slicer.majority([1, 0, 1])
    assert not slicer.majority([0, 0, 1])
    assert slicer.majority([True, True, False, False, True])


@pytest.mark.parametrize("decisions", [[], [1, 0], [1, 1, 0, 0]])
def test_majority_needs_an_odd_count(decisions):
    with pytest.raises(ValueError):
        slicer.majority(decisions)


def test_walk_codes_step_from_zero_and_stop_at_the_end():
    assert slicer.walk_codes(1, 4) == [0, 1, 2, 3]
    assert slicer.walk_codes(-1, 3) == [0, -1, -2]
    assert slicer.walk_codes(1, 40) == list(range(32))
    assert slicer.walk_codes(-1, 40) == list(range(0, -33, -1))
    with pytest.raises(ValueError):
        slicer.walk_codes(0, 4)


def test_search_stops_at_the_first_change_upwards():
    assert slicer.trained_code([0, 1, 2, 3], [1, 1, 0, 0]) == (2, False)
    assert slicer.trained_code([0, 1, 2, 3], [1, 1, 0, 1]) == (2, False)
    assert slicer.trained_code([0, 1], [1, 0]) == (1, False)


def test_search_stops_at_the_first_change_downwards():
    assert slicer.trained_code([0, -1, -2, -3], [0, 0, 0, 1]) == (-3, False)
    assert slicer.trained_code([0, -1, -2, -3], [0, 1, 1, 1]) == (-1, False)


def test_search_without_a_change_fails_at_the_end_code():
    assert slicer.trained_code(slicer.walk_codes(1, 32), [1] * 32) == (31, True)
    assert slicer.trained_code(slicer.walk_codes(-1, 33), [0] * 33) == (-32, True)


def test_search_short_of_the_end_is_undecided():
    assert slicer.trained_code([0, 1, 2], [1, 1, 1]) is None
    assert slicer.trained_code([0, -1, -2], [0, 0, 0]) is None


@pytest.mark.parametrize("codes, majorities", [([0, 1, 2], [0, 0, 1]), ([0, -1], [1, 0]), ([1, 2], [1, 0]),
                                               ([0, 1, 2], [1, 0]), ([], [])])
def test_search_rejects_codes_that_do_not_follow_the_decisions(codes, majorities):
    with pytest.raises(ValueError):
        slicer.trained_code(codes, majorities)


def linear_curve(positive=1.5 * MV, negative=1.7 * MV, zero=0.3 * MV):
    return {c: zero + c * (positive if c > 0 else negative) for c in slicer.CODES}


@pytest.mark.parametrize("offset, code", [(-10 * MV, 7), (10 * MV, -6), (-1 * MV, 1), (0.5 * MV, -1),
                                          (-60 * MV, 31), (60 * MV, -32)])
def test_predicted_code_of_a_linear_trim(offset, code):
    # thresholds of the seed are offset + 1.5 mV a code above 0 and 1.7 mV below
    assert slicer.predicted_code(offset, linear_curve()) == code


# trim figures

def test_step_figures_of_a_known_curve():
    curve = linear_curve()
    curve = {c: v + (0.6 * MV if c >= 9 else 0.0) for c, v in curve.items()}
    figures = slicer.step_figures(curve)
    assert figures["trim_positive_mv"] == pytest.approx(31 * 1.5 + 0.6)
    assert figures["trim_negative_mv"] == pytest.approx(32 * 1.7)
    assert figures["trim_range_mv"] == pytest.approx(31 * 1.5 + 0.6)
    assert figures["trim_step_mv"] == pytest.approx((31 * 1.5 + 0.6 + 32 * 1.7) / 63)
    assert figures["trim_step_max_mv"] == pytest.approx(2.1)
    assert figures["trim_step_max_code"] == 8
    assert figures["trim_step_min_mv"] == pytest.approx(1.5)


def test_step_figures_take_the_smaller_side_and_the_largest_step_either_way():
    curve = linear_curve(positive=1.9 * MV, negative=1.2 * MV)
    curve = {c: v - (0.5 * MV if c <= -20 else 0.0) for c, v in curve.items()}
    figures = slicer.step_figures(curve)
    assert figures["trim_range_mv"] == pytest.approx(32 * 1.2 + 0.5)
    assert figures["trim_step_max_mv"] == pytest.approx(1.9)
    assert figures["trim_step_min_mv"] == pytest.approx(1.2)

    curve[-19] -= 1.5 * MV
    figures = slicer.step_figures(curve)
    assert figures["trim_step_max_mv"] == pytest.approx(1.2 + 1.5)
    assert figures["trim_step_max_code"] == -19


def test_step_figures_fail_without_every_code():
    curve = linear_curve()
    del curve[13]
    with pytest.raises(ValueError):
        slicer.step_figures(curve)


# wire stimulus

def test_wire_carries_prbs7_with_transitions_at_the_sampling_instant():
    stop = slicer_unit.edge_time(40)
    time, value = (np.array(column) for column in zip(*slicer.wire_points(stop)))
    assert np.all(np.diff(time) > 0)
    assert time[-1] >= stop
    bits = measure.prbs7(100)
    first = slicer_unit.edge_time(0) + slicer.WIRE_DELAY
    for m in range(1, 70):
        centre = first + (m + 0.5) * slicer.UI
        if centre > stop:
            break
        expected = slicer.WIRE_HIGH if bits[m] else slicer.WIRE_LOW
        assert np.interp(centre, time, value) == pytest.approx(expected)
    crossings = time[:-1][np.diff(np.sign(value - (slicer.WIRE_LOW + slicer.WIRE_HIGH) / 2)) != 0]
    assert len(crossings) > 10


# search against a model slicer

class WalkBench:
    """Stands in for ngspice: q - qb of each instance from its threshold at the code it holds."""

    def __init__(self, thresholds, history=False):
        self.thresholds = thresholds
        self.history = history
        self.runs = 0

    def transient(self, name, body, cycles, probes, step=None):
        self.runs += 1
        grid = np.arange(0.0, slicer_unit.edge_time(cycles), 1 * PS)
        waves = {"time": grid}
        for k, probe in enumerate(probes):
            cell = next(line.split()[-1] for line in body if line.startswith(f"x{k} "))
            sources = [line for line in body if line.startswith(f"vt{k}_")]
            wave = np.zeros_like(grid)
            for n in range(cycles):
                edge = slicer_unit.edge_time(n)
                code = 0
                for bit, line in enumerate(sources):
                    time, value = source(line)
                    code += int(np.interp(edge, time, value) > 0.3) << bit
                code = code - 64 if code >= 32 else code
                decided = self.thresholds[cell](code) < 0
                after = (grid >= edge + 40 * PS) & (grid < slicer_unit.edge_time(n + 1) + 40 * PS)
                wave[after] = 0.7 if decided else -0.7
            waves[probe] = wave
        return waves


def source(line):
    values = line.split("pwl(")[1].rstrip(")").replace("{vdd}", "0.7").split()
    return np.array(values[0::2], dtype=float), np.array(values[1::2], dtype=float)


def seed_model(offsets, step=1.5 * MV):
    return {slicer.cell_name(seed): (lambda code, o=offset: o + step * code) for seed, offset in offsets.items()}


def test_walk_decisions_read_each_window_of_the_right_code():
    bench = WalkBench(seed_model({1: -4.0 * MV, 2: 2.0 * MV}))
    walks = [("slicer_s1", [0, 1, 2, 3, 4]), ("slicer_s2", [0, -1, -2])]
    found = slicer.walk_decisions(bench, "w", walks)

    # seed 1 crosses zero between codes 2 and 3, seed 2 between -1 and -2
    assert found[0] == [True, True, True, False, False]
    assert found[1] == [False, False, True]


def test_search_finds_the_code_and_extends_a_short_walk():
    offsets = {1: -4.0 * MV, 2: 2.0 * MV, 3: -20.0 * MV, 4: 0.7 * MV}
    bench = WalkBench(seed_model(offsets))

    # the predicting curve is 2.5 times too steep, so seed 3's first walk ends too soon
    trim = {c: 3.75 * MV * c for c in slicer.CODES}
    outcomes, decisions = slicer.search(bench, list(offsets), [offsets[s] for s in offsets], trim)
    assert outcomes == [(3, False), (-2, False), (14, False), (-1, False)]
    assert decisions > 0


def test_search_turns_a_walk_that_starts_the_wrong_way():
    offsets = {5: 0.4 * MV}
    bench = WalkBench(seed_model(offsets))
    trim = {c: 1.5 * MV * c for c in slicer.CODES}

    # predicted from -0.4 mV the walk goes up, the slicer itself decides 0 at code 0
    outcomes, _ = slicer.search(bench, [5], [-0.4 * MV], trim)
    assert outcomes == [(-1, False)]


def test_search_fails_a_seed_beyond_the_range():
    offsets = {6: -80.0 * MV, 7: 90.0 * MV}
    bench = WalkBench(seed_model(offsets))
    trim = {c: 1.5 * MV * c for c in slicer.CODES}
    outcomes, _ = slicer.search(bench, [6, 7], [-80.0 * MV, 90.0 * MV], trim)
    assert outcomes == [(31, True), (-32, True)]


def test_search_fails_when_a_seed_never_settles():
    # the decision at code 0 changes sign from one run to the next
    bench = WalkBench({})
    bench.thresholds = {"slicer_s8": lambda code: 1.0 if bench.runs % 2 else -1.0}
    trim = {c: 1.5 * MV * c for c in slicer.CODES}
    with pytest.raises(spice.SimulationError):
        slicer.search(bench, [8], [-0.3 * MV], trim)


# seed parts

def test_seed_parts_keep_every_seed_in_order():
    seeds = list(range(1, 21)) + list(range(2001, 2221))
    parts = slicer.seed_parts(seeds, 4)
    assert [len(part) for part in parts] == [60, 60, 60, 60]
    assert [seed for part in parts for seed in part] == seeds
    assert [len(part) for part in slicer.seed_parts(list(range(10)), 4)] == [3, 3, 2, 2]
    assert slicer.seed_parts([7, 8], 4) == [[7], [8]]
    with pytest.raises(ValueError):
        slicer.seed_parts([], 4)


def test_seed_jobs_come_from_the_environment(monkeypatch):
    monkeypatch.delenv("PETREL_JOBS", raising=False)
    assert slicer.jobs() == slicer.JOBS
    monkeypatch.setenv("PETREL_JOBS", "2")
    assert slicer.jobs() == 2
    for text in ("0", "two", "-1"):
        monkeypatch.setenv("PETREL_JOBS", text)
        with pytest.raises(ValueError):
            slicer.jobs()


# mismatch on the slicer

def test_every_slicer_transistor_gets_its_own_draw():
    netlist = (ROOT / "netlist" / "slicer.spice").read_text()
    assert "dvt_" not in netlist
    lines = mismatch.subckt_text(netlist, "slicer")
    transistors = [line for line in lines if re.match(r"^N", line)]
    copy, shifts = mismatch.mismatched(netlist, "slicer", "slicer_s3", 3)
    assert copy.splitlines()[0].split()[:2] == [".subckt", "slicer_s3"]
    drawn = [line for line in copy.splitlines() if line.startswith("N")]
    assert len(drawn) == len(transistors) == len(shifts)
    for line in drawn:
        name = line.split()[0]
        value = float(re.search(r"delvtrand=(\S+)", line).group(1))
        assert value == pytest.approx(shifts[name], rel=1e-5)
    assert slicer.seed_cells(netlist, [3, 4]).count(".subckt") == 2
    assert mismatch.mismatched(netlist, "slicer", "x", 3)[1] == shifts
    assert mismatch.mismatched(netlist, "slicer", "x", 4)[1] != shifts


def test_slicer_draws_scale_with_the_fins():
    netlist = (ROOT / "netlist" / "slicer.spice").read_text()
    fins = dict(mismatch.devices(mismatch.subckt_text(netlist, "slicer")))
    draws = [mismatch.mismatched(netlist, "slicer", "x", seed)[1] for seed in range(1, 801)]
    for name in ("NMPin", "NMNa", "NMCb4"):
        sigma = np.std([draw[name] for draw in draws], ddof=1)
        assert sigma / (mismatch.SIGMA_FIN / np.sqrt(fins[name])) == pytest.approx(1.0, abs=0.08)


def test_stated_sigma_is_in_volts():
    # one fin's sigma between 5 and 50 mV: a value in millivolts would be 1000 times larger
    assert 0.005 < mismatch.SIGMA_FIN < 0.05


# decks against the decks that the bench built as strings

from test_tx_bench import CASES, expanded, fixed_views, reference, statements  # noqa: E402, F401

CORNER = "ss_125c"
SEED_CELLS = ("\n".join(f".subckt slicer_s{seed} in ref clk cal t0 t1 t2 t3 t4 t5 q qb vdd vss\n.ends"
                        for seed in (1, 2)) + "\n")


def written(call):
    """Folder of the first deck that a step writes with write_only set."""
    try:
        call()
    except slicer_unit.DeckWritten as deck:
        return pathlib.Path(deck.args[0])
    raise AssertionError("no deck written")


def bench(folder, **options):
    made = slicer_unit.Bench(CORNER, folder, **options)
    made.write_only = True
    return made


@pytest.mark.parametrize("name, step", [
    ("slicer_decision", lambda b: b.decision_test()),
    ("slicer_aperture", lambda b: b.aperture()),
    ("slicer_ends", lambda b: slicer_unit.trim_figures(b)),
])
def test_unit_decks_equal_the_built_decks(fixed_views, tmp_path, name, step):
    folder = written(lambda: step(bench(tmp_path / "new")))
    assert statements(expanded(folder / "slicer.cir")) == reference(name, tmp_path)


def test_capacitance_decks_equal_the_built_decks(fixed_views, tmp_path):
    assert bench(tmp_path / "new", wire_c="0.3f").capacitance() == {}
    for state in ("reset", "evaluate"):
        found = statements(expanded(tmp_path / "new" / f"cap_{state}" / "slicer_cap.cir"))
        assert found == reference(f"slicer_cap_{state}", tmp_path)
    assert (statements(expanded(tmp_path / "new" / "cap_reset" / "slicer_cap.cir"))
            != reference("slicer_cap_evaluate", tmp_path))


def test_seed_decks_equal_the_built_decks(fixed_views, tmp_path):
    seeded = bench(tmp_path / "new", cells=SEED_CELLS)
    folder = written(lambda: slicer.raw_offsets(seeded, [1, 2]))
    assert statements(expanded(folder / "slicer.cir")) == reference("slicer_raw", tmp_path)
    walks = [("slicer_s1", [0, 1, 2, 3]), ("slicer_s2", [0, -1, -2])]
    folder = written(lambda: slicer.walk_decisions(seeded, "walk", walks))
    assert statements(expanded(folder / "slicer.cir")) == reference("slicer_walk", tmp_path)


def test_decks_follow_the_bench_constants():
    unit = slicer_unit
    timing = f"{unit.START} {unit.EDGE} {unit.EDGE} {unit.PERIOD / 2 - unit.EDGE} {unit.PERIOD}"
    assert unit.clock_line() == f"vclk clks 0 pulse(0 {{vdd}} {timing})"
    assert unit.clock_line(3) == f"vclk3 clks3 0 pulse(0 {{vdd}} {timing})"
    for name in ("slicer", "slicer_cap"):
        deck = (ROOT / "benches" / f"{name}.cir").read_text().splitlines()
        assert ".include clock.inc" in deck
        assert not any(line.startswith("vclk") for line in deck)
        assert f"vref refs 0 {unit.REF}" in deck


def test_trim_curve_decks_do_not_depend_on_the_seed_cells(fixed_views, monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "spiceinit_text", lambda: "set num_threads=1\n")
    keys = []
    for name, cells in (("seeded", SEED_CELLS), ("plain", "")):
        made = bench(tmp_path / name, cells=cells)
        folder = written(lambda: slicer.trim_curve(made))
        keys.append(spice.deck_key((folder / "slicer.cir").read_text(), folder))
    assert keys[0] == keys[1]

    seeded = bench(tmp_path / "raw", cells=SEED_CELLS)
    folder = written(lambda: slicer.raw_offsets(seeded, [1, 2]))
    assert spice.deck_key((folder / "slicer.cir").read_text(), folder) != keys[0]


def test_decision_runs_go_through_the_shared_store(fixed_views, monkeypatch, tmp_path):
    calls = []

    def run(deck, folder, name="deck", shared=False):
        calls.append(shared)
        raise spice.SimulationError("stop after the run")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError, match="stop after the run"):
        slicer_unit.Bench(CORNER, tmp_path).aperture()
    assert calls == [True]
