import argparse
import concurrent.futures
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from petrel import measure, mismatch, spice  # noqa: E402
import slicer_unit as unit  # noqa: E402

CODES = tuple(range(-32, 32))
ANCHORS = (-32, -24, -16, -8, 0, 8, 16, 24, 31)
UI = unit.PERIOD / 2
WIRE_LOW = 0.02
WIRE_HIGH = 0.26
WIRE_RAMP = 25e-12 / 0.8
MAJORITY = 3
GROUP = 5
PASSES = 4
JOBS = 4

# the other benches' seeds and 220 more, so that 240 seeds put the raw sigma within about 1 mV
# at 95%; seeds 101 to 120 are kept for outside checks and 1001 to 1400 for the fit of SIGMA_FIN
SEEDS = mismatch.SEEDS + tuple(range(2001, 2221))

# the delay code is not trained during offset trim, so the wire may change at any phase:
# the bench puts every second transition at the slicer's sampling instant
WIRE_DELAY = 10e-12


def cell_name(seed):
    if seed is None:
        return "slicer"
    parts = seed if isinstance(seed, tuple) else (seed,)
    return "slicer_s" + "_".join(str(part) for part in parts)


def seed_cells(netlist, seeds, sigma_fin=mismatch.SIGMA_FIN):
    """Mismatched copies of the slicer, one for each seed, as one text."""
    return "".join(mismatch.mismatched(netlist, "slicer", cell_name(seed), seed, sigma_fin)[0] for seed in seeds)


def majority(decisions):
    if len(decisions) == 0 or len(decisions) % 2 == 0:
        raise ValueError("a majority needs an odd number of decisions")
    return sum(bool(d) for d in decisions) * 2 > len(decisions)


def walk_codes(direction, length):
    """Codes of a search from code 0, one step at a time, stopping at the end code."""
    if direction not in (1, -1) or length < 1:
        raise ValueError("direction must be 1 or -1 and length at least 1")
    end = 31 if direction > 0 else -32
    return [direction * j for j in range(length) if abs(direction * j) <= abs(end)]


def trained_code(codes, majorities):
    """Result of the trainer's search over the given codes and their majority decisions.

    A majority of 1 means the threshold lies below the input, so the search steps up. It
    stops at the first code whose majority differs from that of code 0. Returns
    (code, failed), or None when the codes end before a change and before the end code.
    """
    if len(codes) != len(majorities) or not codes or codes[0] != 0:
        raise ValueError("the search must start at code 0 with one majority for each code")
    direction = 1 if majorities[0] else -1
    if codes != walk_codes(direction, len(codes)):
        raise ValueError(f"codes {codes[:4]}... do not step {'up' if direction > 0 else 'down'} from 0")
    for code, decided in zip(codes[1:], majorities[1:]):
        if decided != majorities[0]:
            return code, False
    end = 31 if direction > 0 else -32
    if codes[-1] == end:
        return end, True
    return None


def predicted_code(offset, trim):
    """Code at which the search should stop, from an offset and a trim curve (code -> shift)."""
    if offset < 0:
        steps = [c for c in CODES if c > 0 and offset + trim[c] - trim[0] > 0]
        return min(steps) if steps else 31
    steps = [c for c in CODES if c < 0 and offset + trim[c] - trim[0] < 0]
    return max(steps) if steps else -32


def step_figures(curve):
    """Range and steps of a trim curve given as thresholds (V) for every code."""
    missing = [c for c in CODES if c not in curve]
    if missing:
        raise ValueError(f"no threshold for codes {missing[:4]}")
    mv = np.array([curve[c] for c in CODES]) * 1e3
    steps = np.diff(mv)
    zero = CODES.index(0)
    positive = mv[-1] - mv[zero]
    negative = mv[zero] - mv[0]
    return dict(trim_positive_mv=positive, trim_negative_mv=negative, trim_range_mv=min(positive, negative),
                trim_step_mv=(mv[-1] - mv[0]) / (len(CODES) - 1), trim_step_max_mv=float(steps.max()),
                trim_step_min_mv=float(steps.min()), trim_step_max_code=CODES[int(np.argmax(steps))])


def wire_points(stop, seed=0x7F):
    """PRBS7 on the data wire, with its transitions WIRE_DELAY after the edges of clk and clkb."""
    count = int((stop - unit.edge_time(0)) / UI) + 2
    bits = measure.prbs7(count, seed)
    level = [WIRE_LOW, WIRE_HIGH]
    points = [(0.0, level[bits[0]])]
    for m in range(1, count):
        if bits[m] != bits[m - 1]:
            boundary = unit.edge_time(0) + WIRE_DELAY + m * UI
            points += [(boundary - WIRE_RAMP / 2, level[bits[m - 1]]), (boundary + WIRE_RAMP / 2, level[bits[m]])]
    points.append((max(points[-1][0], stop) + UI, level[bits[-1]]))
    return points


def trim_curve(bench, cell="slicer"):
    """Threshold (V) of every code: anchors over a wide window, then each code near its prediction."""
    anchors = bench.thresholds("anchors", [dict(code=c, cell=cell) for c in ANCHORS], low=-0.1, high=0.1,
                               points=1, rounds=10)
    guesses = np.interp(CODES, ANCHORS, anchors)
    rest = [c for c in CODES if c not in ANCHORS]
    levels = bench.thresholds("trim", [dict(code=c, cell=cell) for c in rest], low=-0.0015, high=0.0015,
                              points=1, rounds=5, centres=[float(guesses[CODES.index(c)]) for c in rest])
    curve = dict(zip(ANCHORS, anchors))
    curve.update(zip(rest, levels))
    return curve


def raw_offsets(bench, seeds):
    return bench.thresholds("raw", [dict(cell=cell_name(s)) for s in seeds], low=-0.05, high=0.05,
                            points=1, rounds=8)


def walk_decisions(bench, name, walks):
    """Majority decisions with cal = 1 and the wire toggling, for each walk (cell, codes)."""
    cycles = 1 + MAJORITY * max(len(codes) for _, codes in walks)
    stop = unit.edge_time(cycles)
    body = [f"vwire wires 0 {unit.pwl_text(wire_points(stop))}"]
    for k, (cell, codes) in enumerate(walks):
        changes = [(0.0, 0)] + [(unit.edge_time(1 + j * MAJORITY) - unit.PERIOD / 4, code)
                                for j, code in enumerate(codes) if j]
        body += unit.instance_lines(k, "wires", code=changes, cal=1, cell=cell)
    probes = [f"v(q{k},qb{k})" for k in range(len(walks))]
    waves = bench.transient(name, body, cycles, probes, unit.DECISION_STEP)
    found = []
    for k, (_, codes) in enumerate(walks):
        ones = [np.interp(unit.edge_time(n + 1) - 4e-12, waves["time"], waves[probes[k]]) > 0
                for n in range(1, cycles)]
        found.append([majority(ones[j * MAJORITY:(j + 1) * MAJORITY]) for j in range(len(codes))])
    return found


def search(bench, seeds, offsets, trim):
    """The trainer's search for each seed, run as walks of predicted length and checked after."""
    plans = {}
    for seed, offset in zip(seeds, offsets):
        code = predicted_code(offset, trim)
        direction = 1 if code > 0 else -1
        plans[seed] = (direction, abs(code) + 2)
    results, decisions = {}, 0
    for attempt in range(PASSES):
        pending = sorted((s for s in seeds if s not in results), key=lambda s: plans[s][1])
        if not pending:
            break
        for start in range(0, len(pending), GROUP):
            group = pending[start:start + GROUP]
            walks = [(cell_name(s), walk_codes(*plans[s])) for s in group]
            found = walk_decisions(bench, f"search_p{attempt}_{start // GROUP}", walks)
            for seed, (_, codes), majorities in zip(group, walks, found):
                decisions += MAJORITY * len(codes)
                direction = 1 if majorities[0] else -1
                if direction != plans[seed][0]:
                    plans[seed] = (direction, 4)
                    continue
                outcome = trained_code(codes, majorities)
                if outcome is None:
                    plans[seed] = (direction, plans[seed][1] + 6)
                else:
                    results[seed] = outcome
    unresolved = [s for s in seeds if s not in results]
    if unresolved:
        raise spice.SimulationError(f"trim search of seeds {unresolved} undecided after {PASSES} passes")
    return [results[s] for s in seeds], decisions


def block_figures(corner, folder, seed=None):
    """Slicer figures for the model: aperture, trim curve, and the raw offsets of a lane's two slicers.

    seed is the lane's own mismatch seed; slicers a and b draw apart from it (petrel.mismatch.lane_seed).
    """
    netlist = spice.netlist_text(["slicer"])
    seeds = [mismatch.lane_seed(seed, name) for name in ("slicer_a", "slicer_b")] if seed is not None else []
    bench = unit.Bench(corner, folder, cells=seed_cells(netlist, seeds))
    aperture = bench.aperture()
    curve = trim_curve(bench)
    offsets = [value * 1e3 for value in raw_offsets(bench, seeds)] if seeds else [0.0, 0.0]
    return dict(aperture_ps=aperture, trim_mv=[(curve[c] - curve[0]) * 1e3 for c in CODES], offset_mv=offsets)


def jobs():
    """Seed parts that the bench runs at once: PETREL_JOBS, else JOBS."""
    return spice.job_count(JOBS)


def seed_parts(seeds, count):
    """The seeds split into count runs of nearly equal length, in order."""
    if not seeds or count < 1:
        raise ValueError("a split needs seeds and a positive count")
    size, extra = divmod(len(seeds), min(count, len(seeds)))
    parts, start = [], 0
    for index in range(min(count, len(seeds))):
        end = start + size + (index < extra)
        parts.append(list(seeds[start:end]))
        start = end
    return parts


def seed_figures(job):
    """Raw offset, trained code and residual of each seed of one part, in its own folder."""
    corner, folder, seeds, curve = job

    # no other bench waits for the seeds, so their runs yield to the lane's chain in a sign-off run
    os.environ["PETREL_BACKGROUND"] = "1"
    bench = unit.Bench(corner, folder, cells=seed_cells(spice.netlist_text(["slicer"]), seeds))
    raw = raw_offsets(bench, seeds)

    # trainer's search with cal = 1 and the wire toggling, then the offset left at that code
    outcomes, decisions = search(bench, seeds, raw, curve)
    codes = [code for code, _ in outcomes]
    guesses = [offset + curve[code] - curve[0] for offset, code in zip(raw, codes)]
    after = bench.thresholds("residual", [dict(code=c, cell=cell_name(s)) for s, c in zip(seeds, codes)],
                             low=-0.002, high=0.002, points=1, rounds=5, centres=guesses)
    return raw, outcomes, after, decisions, bench.runs


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--work")
    parser.add_argument("--write-only", action="store_true",
                        help="write the first decks of the trim curve and of the raw offsets, run nothing")
    parser.add_argument("--out", help="folder for --write-only")
    args = parser.parse_args()
    if args.write_only and not args.out:
        parser.error("--write-only needs --out")
    work = pathlib.Path(args.out or args.work or spice.run_folder(f"slicer_{args.corner}"))
    seeds = list(SEEDS)
    bench = unit.Bench(args.corner, work)
    parts = seed_parts(seeds, jobs())

    # the search and the residual decks follow from these runs' results
    if args.write_only:
        seeded = unit.Bench(args.corner, work / "seeds_0", cells=seed_cells(spice.netlist_text(["slicer"]), parts[0]))
        written = unit.write_first_decks(bench, [lambda: trim_curve(bench)])
        written += unit.write_first_decks(seeded, [lambda: raw_offsets(seeded, parts[0])])
        for folder in written:
            print(f"wrote {folder}")
        return

    figures = {}

    # nominal trim curve
    curve = trim_curve(bench)
    figures.update(step_figures(curve))

    # seeds in parallel parts
    tasks = [(args.corner, work / f"seeds_{k}", part, curve) for k, part in enumerate(parts)]
    with concurrent.futures.ProcessPoolExecutor(max_workers=len(tasks)) as pool:
        results = list(pool.map(seed_figures, tasks))
    raw = np.array([value for result in results for value in result[0]])
    outcomes = [outcome for result in results for outcome in result[1]]
    after = np.array([value for result in results for value in result[2]])
    codes = [code for code, _ in outcomes]

    figures["mismatch_seeds"] = len(seeds)
    figures["raw_offset_sigma_mv"] = float(np.std(raw, ddof=1) * 1e3)
    figures["raw_offset_mean_mv"] = float(np.mean(raw) * 1e3)
    figures["raw_offset_worst_mv"] = float(np.max(np.abs(raw)) * 1e3)
    figures["residual_offset_mv"] = float(np.max(np.abs(after)) * 1e3)
    figures["calibration_failures"] = sum(failed for _, failed in outcomes)
    figures["trained_code_lowest"] = min(codes)
    figures["trained_code_highest"] = max(codes)
    figures["search_decisions"] = sum(result[3] for result in results)

    for seed, offset, code, left in zip(seeds, raw, codes, after):
        print(f"# seed {seed}: raw offset {offset * 1e3:.2f} mV, trained code {code}, residual {left * 1e3:.2f} mV")
    figures["simulations"] = bench.runs + sum(result[4] for result in results)
    spice.print_figures({name: float(value) for name, value in figures.items()})


if __name__ == "__main__":
    main()
