#!/usr/bin/env python3
"""Per-fin threshold sigma fitted to the slicer's raw offset over seeds that no row judges."""
import argparse
import concurrent.futures
import csv
import math
import pathlib
import sys

import numpy as np
from scipy import stats

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from petrel import mismatch, spice  # noqa: E402
import slicer  # noqa: E402
import slicer_unit as unit  # noqa: E402

TARGET_MV = 11.0
CONFIDENCE = 0.95
JOBS = 4

# each transistor is moved by plus and minus this much for its offset sensitivity
DELTA = 0.01


class FitError(ValueError):
    pass


def seed_list(text):
    """Seeds from a text such as 1001-1200 or 5,7,9-12."""
    seeds = []
    for part in text.split(","):
        ends = part.strip().split("-")
        try:
            if len(ends) == 1:
                seeds.append(int(ends[0]))
            elif len(ends) == 2 and int(ends[0]) <= int(ends[1]):
                seeds += range(int(ends[0]), int(ends[1]) + 1)
            else:
                raise ValueError
        except ValueError:
            raise FitError(f"not a seed or seed range: {part!r}") from None
    if len(set(seeds)) != len(seeds) or any(seed < 0 for seed in seeds):
        raise FitError("seeds must be distinct non-negative integers")
    return seeds


def judged_overlap(seeds):
    return sorted(set(seeds) & (set(mismatch.SEEDS) | set(slicer.SEEDS)))


def check_offsets(offsets_mv):
    values = np.asarray(list(offsets_mv), dtype=float)
    if values.ndim != 1 or len(values) < 3:
        raise FitError(f"a sigma needs at least 3 offsets, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise FitError("an offset is not a finite number")
    if np.ptp(values) == 0:
        raise FitError("every offset is the same")
    return values


def sigma_interval(offsets_mv, confidence=CONFIDENCE):
    """Sample sigma of the offsets (mV) and its two-sided chi-square confidence interval."""
    values = check_offsets(offsets_mv)
    dof = len(values) - 1
    sigma = float(np.std(values, ddof=1))
    tail = (1 - confidence) / 2
    low = sigma * math.sqrt(dof / stats.chi2.ppf(1 - tail, dof))
    high = sigma * math.sqrt(dof / stats.chi2.ppf(tail, dof))
    return sigma, low, high


def fit(trial_sigma_fin, offsets_mv, target_mv=TARGET_MV, confidence=CONFIDENCE):
    """SIGMA_FIN that gives target_mv of raw offset sigma, from offsets taken at trial_sigma_fin.

    The offset is linear in the threshold shifts at these sizes, so its sigma scales with the
    per-fin sigma.
    """
    if not trial_sigma_fin > 0 or not target_mv > 0:
        raise FitError("the trial sigma and the target must be positive")
    sigma, low, high = sigma_interval(offsets_mv, confidence)
    scale = target_mv / sigma
    return dict(seeds=len(offsets_mv), trial_sigma_fin_mv=trial_sigma_fin * 1e3, raw_offset_sigma_mv=sigma,
                raw_offset_sigma_low_mv=low, raw_offset_sigma_high_mv=high,
                raw_offset_mean_mv=float(np.mean(offsets_mv)), sigma_fin_mv=trial_sigma_fin * scale * 1e3,
                sigma_fin_low_mv=trial_sigma_fin * target_mv / high * 1e3,
                sigma_fin_high_mv=trial_sigma_fin * target_mv / low * 1e3)


def slope(before_mv, after_mv):
    """Least-squares slope through the origin of one set of offsets against another, seed by seed."""
    before, after = check_offsets(before_mv), check_offsets(after_mv)
    if len(before) != len(after):
        raise FitError(f"{len(before)} offsets against {len(after)}")
    return float(np.dot(before, after) / np.dot(before, before))


def propagated_sigma(sensitivities, fins, sigma_fin):
    """Raw offset sigma (V) of a linear sum of independent per-device shifts of sigma_fin / sqrt(nfin)."""
    if set(sensitivities) != set(fins) or not sensitivities:
        raise FitError("every device needs a sensitivity and a fin count")
    values = np.array([sensitivities[name] for name in fins], dtype=float)
    counts = np.array([fins[name] for name in fins], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(counts < 1):
        raise FitError("a sensitivity is not finite or a fin count is under 1")
    return float(sigma_fin * np.sqrt(np.sum(values ** 2 / counts)))


def central_difference(up, down, delta=DELTA):
    """Offset sensitivity of each device from its thresholds with the device moved by +delta and -delta."""
    if set(up) != set(down) or not up:
        raise FitError("each device needs a threshold in both directions")
    return {name: (up[name] - down[name]) / (2 * delta) for name in up}


def sensitivity_cell(name, sign):
    return f"slicer_{'up' if sign > 0 else 'down'}_{name.lower()}"


def group_thresholds(job):
    corner, folder, names, delta = job
    netlist = spice.netlist_text(["slicer"])
    cells = "".join(mismatch.shifted(netlist, "slicer", sensitivity_cell(name, sign), {name: sign * delta})
                    for name in names for sign in (1, -1))
    bench = unit.Bench(corner, folder, cells=cells)
    cases = [dict(cell=sensitivity_cell(name, sign)) for name in names for sign in (1, -1)]
    found = bench.thresholds("moved", cases, low=-0.02, high=0.02, points=1, rounds=12)
    up = dict(zip(names, found[0::2]))
    down = dict(zip(names, found[1::2]))
    return up, down, bench.runs


def sensitivity_figures(corner, folder, sigma_fin, count, target_mv=TARGET_MV, delta=DELTA):
    """Each transistor's offset sensitivity, and the raw offset sigma that they give at sigma_fin."""
    fins = dict(mismatch.devices(mismatch.subckt_text(spice.netlist_text(["slicer"]), "slicer")))
    names = list(fins)
    groups = [list(part) for part in np.array_split(names, min(count, len(names))) if len(part)]
    work = [(corner, pathlib.Path(folder) / f"group_{k}", [str(n) for n in group], delta)
            for k, group in enumerate(groups)]
    with concurrent.futures.ProcessPoolExecutor(max_workers=len(work)) as pool:
        results = list(pool.map(group_thresholds, work))
    up = {name: value for part, _, _ in results for name, value in part.items()}
    down = {name: value for _, part, _ in results for name, value in part.items()}
    sensitivities = central_difference(up, down, delta)
    write_sensitivities(pathlib.Path(folder) / "sensitivities.csv", sensitivities, fins, corner)
    print(f"# sensitivities in {pathlib.Path(folder) / 'sensitivities.csv'}")
    for name in sorted(names, key=lambda n: -abs(sensitivities[n]) / np.sqrt(fins[n])):
        share = sensitivities[name] * sigma_fin / np.sqrt(fins[name]) * 1e3
        print(f"# {name}: nfin {fins[name]}, sensitivity {sensitivities[name]:+.4f}, {share:+.3f} mV at sigma_fin")
    sigma = propagated_sigma(sensitivities, fins, sigma_fin) * 1e3
    return dict(devices=len(names), trial_sigma_fin_mv=sigma_fin * 1e3, propagated_sigma_mv=sigma,
                propagated_sigma_fin_mv=sigma_fin * target_mv / sigma * 1e3,
                simulations=sum(runs for _, _, runs in results))


def write_sensitivities(path, sensitivities, fins, corner):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["device", "nfin", "sensitivity", "corner"])
        for name in fins:
            writer.writerow([name, fins[name], f"{sensitivities[name]:.5f}", corner])


def read_sensitivities(path):
    """(device -> sensitivity, device -> nfin, corner) from a file that write_sensitivities wrote."""
    with open(path, newline="") as source:
        rows = list(csv.reader(source))
    if not rows or rows[0] != ["device", "nfin", "sensitivity", "corner"]:
        raise FitError(f"{path}: not a sensitivities file")
    sensitivities, fins, corners = {}, {}, set()
    for number, row in enumerate(rows[1:], 2):
        try:
            name, nfin, value, corner = row[0], int(row[1]), float(row[2]), row[3]
        except (ValueError, IndexError):
            raise FitError(f"{path}, line {number}: {row}") from None
        if name in fins:
            raise FitError(f"{path}, line {number}: device {name} repeated")
        sensitivities[name], fins[name] = value, nfin
        corners.add(corner)
    if len(corners) != 1:
        raise FitError(f"{path}: sensitivities of {len(corners)} corners")
    return sensitivities, fins, corners.pop()


def write_offsets(path, sigma_fin, corner, offsets_mv):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["seed", "offset_mv", "sigma_fin_mv", "corner"])
        for seed, value in offsets_mv.items():
            writer.writerow([seed, f"{value:.4f}", f"{sigma_fin * 1e3:.4f}", corner])


def read_offsets(path):
    """(seed -> offset mV, sigma_fin in V, corner) from a file that write_offsets wrote."""
    with open(path, newline="") as source:
        rows = list(csv.reader(source))
    if not rows or rows[0] != ["seed", "offset_mv", "sigma_fin_mv", "corner"]:
        raise FitError(f"{path}: not an offsets file")
    offsets, sigmas, corners = {}, set(), set()
    for number, row in enumerate(rows[1:], 2):
        try:
            seed, value, sigma, corner = int(row[0]), float(row[1]), float(row[2]), row[3]
        except (ValueError, IndexError):
            raise FitError(f"{path}, line {number}: {row}") from None
        if seed in offsets or not math.isfinite(value):
            raise FitError(f"{path}, line {number}: seed repeated or offset not finite")
        offsets[seed] = value
        sigmas.add(sigma)
        corners.add(corner)
    if len(sigmas) != 1 or len(corners) != 1:
        raise FitError(f"{path}: offsets of {len(sigmas)} sigmas and {len(corners)} corners")
    check_offsets(offsets.values())
    return offsets, sigmas.pop() * 1e-3, corners.pop()


def group_offsets(job):
    corner, folder, seeds, sigma_fin = job
    bench = unit.Bench(corner, folder, cells=slicer.seed_cells(spice.netlist_text(["slicer"]), seeds, sigma_fin))
    return [value * 1e3 for value in slicer.raw_offsets(bench, seeds)], bench.runs


def measure(corner, folder, seeds, sigma_fin, count):
    """Raw offset (mV) of every seed, the seeds split evenly over count processes."""
    groups = slicer.seed_parts([int(seed) for seed in seeds], count)
    work = [(corner, pathlib.Path(folder) / f"group_{k}", group, sigma_fin) for k, group in enumerate(groups)]
    with concurrent.futures.ProcessPoolExecutor(max_workers=len(work)) as pool:
        results = list(pool.map(group_offsets, work))
    offsets = {seed: value for group, (values, _) in zip(groups, results) for seed, value in zip(group, values)}
    return offsets, sum(runs for _, runs in results)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--seeds", default="1001-1200")
    parser.add_argument("--sigma-fin", type=float, default=mismatch.SIGMA_FIN, help="trial per-fin sigma, V")
    parser.add_argument("--target", type=float, default=TARGET_MV, help="raw offset sigma to fit, mV")
    parser.add_argument("--out", default=str(ROOT / "build" / "sigma-fit"))
    parser.add_argument("--offsets", help="fit from an offsets file of an earlier run, simulate nothing")
    parser.add_argument("--against", help="offsets file of these seeds and maybe more at another sigma, for the slope")
    parser.add_argument("--sensitivity", action="store_true",
                        help="sigma from each transistor's offset sensitivity instead of seeds")
    args = parser.parse_args()

    if args.sensitivity:
        folder = pathlib.Path(args.out) / f"{args.corner}_sensitivity"
        spice.print_figures(sensitivity_figures(args.corner, folder, args.sigma_fin, spice.job_count(JOBS), args.target))
        return

    if args.offsets:
        offsets, sigma_fin, corner = read_offsets(args.offsets)
        runs = 0
    else:
        seeds = seed_list(args.seeds)
        overlap = judged_overlap(seeds)
        if overlap:
            raise FitError(f"seeds {overlap[:5]} are judged by the slicer bench's rows")
        sigma_fin, corner = args.sigma_fin, args.corner
        folder = pathlib.Path(args.out) / f"{corner}_{sigma_fin * 1e3:.3f}mV"
        offsets, runs = measure(corner, folder, seeds, sigma_fin, spice.job_count(JOBS))
        write_offsets(folder / "offsets.csv", sigma_fin, corner, offsets)
        print(f"# offsets in {folder / 'offsets.csv'}")

    figures = fit(sigma_fin, list(offsets.values()), args.target)
    if args.against:
        earlier, earlier_sigma, earlier_corner = read_offsets(args.against)
        if not set(offsets) <= set(earlier) or earlier_corner != corner:
            raise FitError("the earlier offsets file must hold every seed of this one, at the same corner")
        seeds = sorted(offsets)
        figures["slope"] = slope([earlier[s] for s in seeds], [offsets[s] for s in seeds])
        figures["linear_slope"] = sigma_fin / earlier_sigma
    figures["simulations"] = runs
    spice.print_figures(figures)


if __name__ == "__main__":
    main()
