import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from petrel import spice

PERIOD = 2 * spice.unit_interval()
EDGE = 15e-12 / 0.8
START = 20e-12
REF = 0.13
STEP = 0.5e-12
CHUNK = 40
MOVES = 8

# decisions need no finer step than this, edge timing needs STEP
DECISION_STEP = 2e-12

# a decision is read this long after its clock edge, twice the clock-to-q delay at ss_125c
READ_AFTER = 110e-12


def edge_time(cycle):
    return START + EDGE / 2 + cycle * PERIOD


def clock_line(k=None):
    """The shared clock clks, or instance k's own."""
    name, node = ("vclk", "clks") if k is None else (f"vclk{k}", f"clks{k}")
    return f"{name} {node} 0 pulse(0 {{vdd}} {START} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})"


def code_bits(code):
    return [(code >> i) & 1 for i in range(6)]


def pwl_text(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"


def input_wave(values, ramp=10e-12):
    """Input held at values[k] around clock edge k, changed during the reset half before it."""
    points = [(0.0, values[0])]
    for k in range(1, len(values)):
        change = edge_time(k) - PERIOD / 2
        points += [(change, values[k - 1]), (change + ramp, values[k])]
    return points


def code_sources(k, changes, edge=20e-12):
    """Trim bit sources of instance k for a code that changes at the given (time, code) points."""
    lines, nets = [], []
    for bit in range(6):
        level = code_bits(changes[0][1])[bit]
        points = [(0.0, level)]
        for time, code in changes[1:]:
            after = code_bits(code)[bit]
            if after != level:
                points += [(time - edge / 2, level), (time + edge / 2, after)]
                level = after
        values = " ".join(f"{t:.6e} {'{vdd}' if v else '0'}" for t, v in points)
        lines.append(f"vt{k}_{bit} t{k}_{bit} 0 pwl({values})")
        nets.append(f"t{k}_{bit}")
    return lines, nets


def instance_lines(k, vin, code=0, cal=0, cell="slicer", own_clock=False):
    """One slicer with its sources and loads.

    vin is a level, a list of PWL points, or the name of a shared source node. code is a
    code or a list of (time, code) changes starting at time 0.
    """
    if isinstance(code, list):
        lines, bits = code_sources(k, code)
    else:
        lines, bits = [], ["vdd" if b else "0" for b in code_bits(code)]
    if isinstance(vin, str):
        source, node = [], vin
    else:
        source, node = [f"vin{k} ins{k} 0 {pwl_text(vin) if isinstance(vin, list) else f'{vin:.6f}'}"], f"ins{k}"
    clock = f"clks{k}" if own_clock else "clks"
    lines += source + [
        f"rin{k} {node} in{k} {{25*rscale}}",
        f"rref{k} refs ref{k} {{600*rscale}}",
        f"cref{k} ref{k} 0 {{200f*cscale}}",
        f"rclk{k} {clock} clk{k} {{50*rscale}}",
        f"x{k} in{k} ref{k} clk{k} {'vdd' if cal else '0'} {' '.join(bits)} q{k} qb{k} vdd 0 {cell}",
        f"cq{k} q{k} 0 {{1f*cscale}}",
        f"cqb{k} qb{k} 0 {{1f*cscale}}",
        f"cwq{k} q{k} 0 {{wire_c*cscale}}",
        f"cwqb{k} qb{k} 0 {{wire_c*cscale}}",

        # the run starts from zero, with the reference's decoupling already charged
        f".ic v(ref{k})={REF}",
    ]
    if own_clock:
        lines.insert(0, clock_line(k))
    return lines


class BracketError(ValueError):
    pass


def bracket_search(low, high, points, rounds, sure=(False, False), moves=0, done=0):
    """One case's search, as a generator: yields the offsets to decide next, is sent their
    decisions, and returns the threshold. Each round narrows the bracket to the interval between
    two points where the decisions turn from 0 to 1. A bracket whose points all decide alike
    moves by its width towards the threshold, so its edges are never trusted untried.
    """
    a, b = low, high
    while done < rounds:
        grid = np.linspace(a, b, points + 2)
        row = yield [float(v) for v in grid[1:-1]]

        # a threshold outside the bracket moves the bracket by its width
        if (not any(row) and not sure[1]) or (all(row) and not sure[0]):
            moves += 1
            if moves > MOVES:
                raise BracketError(f"after {MOVES} moves of the bracket, last {a * 1e3:.1f} to {b * 1e3:.1f} mV, "
                                   f"decisions all {int(row[0])}")
        if not any(row) and not sure[1]:
            a, b = grid[-2], grid[-2] + (b - a)
            sure = (True, False)
            continue
        if all(row) and not sure[0]:
            a, b = grid[1] - (b - a), grid[1]
            sure = (False, True)
            continue
        sure = (True, True)

        row = [False] + list(row) + [True]
        first = next(i for i, one in enumerate(row) if one)
        a, b = grid[first - 1], grid[first]
        done += 1
    return (a + b) / 2


def halving_search(low, high, rounds):
    """bracket_search with one point a round, one decision shorter.

    bracket_search moves the bracket after its first decision and then tries the far edge of the
    half that the decision kept. Here that edge is trusted and tried only if the halving ends
    against it, so the threshold comes out the same. A threshold beyond the edge goes on as
    bracket_search would have gone on.
    """
    grid = np.linspace(low, high, 3)
    (one,) = yield [float(grid[1])]
    if one:
        a, b = grid[1] - (high - low), grid[1]
    else:
        a, b = grid[-2], grid[-2] + (high - low)
    width = b - a
    edge = np.linspace(a, b, 3)[1]
    a, b = (edge, b) if one else (a, edge)

    against = True
    for _ in range(rounds - 1):
        grid = np.linspace(a, b, 3)
        (decided,) = yield [float(grid[1])]
        a, b = (grid[0], grid[1]) if decided else (grid[1], grid[2])
        against = against and decided == one
    if against:
        (decided,) = yield [float(edge)]
        if decided == one:
            moved = (edge - width, edge) if one else (edge, edge + width)
            sure = (False, True) if one else (True, False)
            return (yield from bracket_search(*moved, 1, rounds, sure=sure, moves=2))
    return (a + b) / 2


class DeckWritten(Exception):
    """A deck written with write_only set, at the point where its results would be read."""


class Bench:
    def __init__(self, corner, work, wire_c=None, cells=""):
        self.corner = corner
        self.work = pathlib.Path(work)
        self.vdd = spice.CORNERS[corner]["vdd"] if corner in spice.CORNERS else 0.7
        self.wire_c = wire_c
        self.cells = cells
        self.runs = 0
        self.write_only = False

    def includes(self):
        wires = spice.wire_text() if self.wire_c is None else f".param wire_c={self.wire_c}"
        return {"corner.inc": spice.header_text(self.corner), "cells.inc": spice.netlist_text(["slicer"]),
                "wires.inc": wires, "clock.inc": clock_line()}

    def prepare(self, deck, folder, includes):
        text = spice.write_deck(deck, folder, {**self.includes(), **includes})
        if self.write_only:
            (pathlib.Path(folder) / ".spiceinit").write_text(spice.spiceinit_text())
        return text

    def transient(self, name, body, cycles, probes, step=STEP, stop=None):
        """A run from zero supply, to just before edge `cycles` unless a stop time is given.

        The operating point is skipped (uic), because with many latches in one deck
        ngspice reaches it only after failed gmin and source stepping.
        """
        stop = stop or edge_time(cycles) - 2e-12
        folder = self.work / name
        transient = f"tran {STEP} {stop} 0 {step} uic\nwrdata waves.txt {' '.join(probes)}"
        deck = self.prepare("slicer", folder, {"seed_cells.inc": self.cells, "slicers.inc": "\n".join(body),
                                               "transient.inc": transient})
        if self.write_only:
            raise DeckWritten(folder)
        spice.run(deck, folder, shared=True)
        self.runs += 1
        waves = spice.read_wrdata(folder / "waves.txt", probes)
        spice.check_end(waves, stop)
        return waves

    def decisions(self, name, cases, cycles, step=DECISION_STEP):
        """Last decision of each case, each case a dict of instance_lines arguments."""
        found = []
        for start in range(0, len(cases), CHUNK):
            chunk = cases[start:start + CHUNK]
            body = [line for k, case in enumerate(chunk) for line in instance_lines(k, **case)]
            probes = [f"v(q{k},qb{k})" for k in range(len(chunk))]
            sample = edge_time(cycles - 1) + READ_AFTER
            waves = self.transient(f"{name}_{start // CHUNK}", body, cycles, probes, step, stop=sample + 2e-12)
            for k in range(len(chunk)):
                found.append(np.interp(sample, waves["time"], waves[f"v(q{k},qb{k})"]) > 0)
        return found

    def thresholds(self, name, cases, low=-0.1, high=0.1, points=6, rounds=3, centres=None, cycles=2,
                   step=DECISION_STEP):
        """Input offset (V) at which q turns from 0 to 1, found by parallel bisection."""
        centres = centres or [0.0 for _ in cases]
        searches = [halving_search(centre + low, centre + high, rounds) if points == 1
                    else bracket_search(centre + low, centre + high, points, rounds) for centre in centres]
        pending = {index: next(search) for index, search in enumerate(searches)}
        found = {}
        trial = 0
        while pending:
            trials, owners = [], []
            for index in sorted(pending):
                for offset in pending[index]:
                    trials.append(dict(cases[index], vin=REF + offset))
                    owners.append(index)
            ones = self.decisions(f"{name}_r{trial}", trials, cycles, step)
            trial += 1
            for index in sorted(pending):
                row = [one for owner, one in zip(owners, ones) if owner == index]
                try:
                    pending[index] = searches[index].send(row)
                except StopIteration as result:
                    found[index] = result.value
                    del pending[index]
                except BracketError as error:
                    raise spice.SimulationError(f"{name}: no threshold for case {index} {error}") from None
        return [found[index] for index in range(len(cases))]

    def decision_test(self, amplitude=2e-3):
        pattern = [1, 0, 1, 1, 0, 0, 1, 0, 0, 1, 1, 0]
        values = [REF + (amplitude if bit else -amplitude) for bit in pattern]
        body = instance_lines(0, input_wave(values), own_clock=True)
        probes = ["v(clk0)", "v(q0)", "v(qb0)", "v(x0.oa)", "v(x0.ob)", "v(ref0)", "v(in0)", "i(vclk0)"]
        waves = self.transient("decision", body, len(pattern), probes)
        t = waves["time"]
        half = self.vdd / 2
        errors, delays, resolves, glitch = 0, [], [], 0.0
        for k, bit in enumerate(pattern):
            edge = edge_time(k)
            window = (t > edge) & (t < edge + PERIOD)
            q = waves["v(q0)"][window]
            if (q[-1] > half) != bool(bit):
                errors += 1
            split = np.abs(waves["v(x0.oa)"] - waves["v(x0.ob)"])[window]
            if split.max() > half:
                resolves.append(t[window][np.argmax(split > half)] - edge)
            previous = pattern[k - 1] if k else None
            if previous is not None and previous != bit:
                crossing = np.nonzero(np.diff(np.sign(q - half)))[0]
                delays.append(t[window][crossing[0]] - edge if len(crossing) else PERIOD)
            elif previous is not None:
                level = self.vdd if bit else 0.0
                glitch = max(glitch, float(np.max(np.abs(q - level))))
        ref = waves["v(ref0)"]
        settle = []
        for k in range(2, len(pattern)):
            after = np.interp(edge_time(k) + PERIOD / 2, t, ref)
            settle.append(abs(after - REF))
        kick = float(np.max(np.abs(ref[t > edge_time(1)] - REF)))
        rising = (t > edge_time(4) - EDGE) & (t < edge_time(4) + PERIOD / 2 - EDGE)
        charge = -np.trapezoid(waves["i(vclk0)"][rising], t[rising])
        return dict(decision_bits=len(pattern), decision_errors=errors,
                    clk_to_q_ps=max(delays) * 1e12, sa_resolve_ps=max(resolves) * 1e12,
                    q_glitch_mv=glitch * 1e3, kickback_ref_mv=kick * 1e3,
                    kickback_after_ui_mv=max(settle) * 1e3, clk_charge_cap_ff=charge / self.vdd * 1e15)

    def aperture(self, amplitude=10e-3, ramp=4e-12):
        """Time, from the clock's rising 50%, of an input step that the slicer sees as half done."""
        low, high = -40e-12, 40e-12
        edge = edge_time(1)
        for round_ in range(3):
            grid = np.linspace(low, high, 8)
            cases = []
            for shift in grid:
                centre = edge + shift
                points = [(0.0, REF - amplitude), (centre - ramp / 2, REF - amplitude),
                          (centre + ramp / 2, REF + amplitude)]
                cases.append(dict(vin=points))
            ones = self.decisions(f"aperture_r{round_}", cases, cycles=2, step=STEP)
            row = list(ones)

            # the earliest step must decide 1 and the latest 0, else the aperture is outside the grid
            if not row[0] or row[-1]:
                raise spice.SimulationError(
                    f"aperture round {round_}: decisions {''.join(str(int(one)) for one in row)} "
                    f"from {low * 1e12:.1f} to {high * 1e12:.1f} ps do not turn from 1 to 0")
            last = max(i for i, one in enumerate(row) if one)
            low, high = grid[last], grid[last + 1]
        return (low + high) / 2 * 1e12

    def capacitance(self):
        """Small-signal capacitance of in and clk at 1 GHz, with the clock held low and high."""
        found = {}
        for state, level in (("reset", "0"), ("evaluate", "{vdd}")):
            folder = self.work / f"cap_{state}"
            clock = f"vck ck 0 dc {level}\nvck1 ck1 0 dc {level} ac 1"
            deck = self.prepare("slicer_cap", folder, {"clock_state.inc": clock})
            if self.write_only:
                continue
            values = spice.measures(spice.run(deck, folder))
            self.runs += 1
            for port in ("in", "clk"):
                if f"{port}_cap" not in values:
                    raise spice.SimulationError(f"no {port}_cap printed in the {state} run")
                found[f"{port}_cap_{state}_ff"] = values[f"{port}_cap"] * 1e15
        return found


def trim_figures(bench):
    ends = bench.thresholds("ends", [dict(code=-32), dict(code=31)], low=-0.12, high=0.12, points=7, rounds=2)
    codes = [-32, -31, -17, -16, -1, 0, 1, 7, 8, 15, 16, 30, 31]
    guesses = [code * (ends[1] / 31 if code > 0 else -ends[0] / 32) for code in codes]
    levels = bench.thresholds("trim", [dict(code=c) for c in codes], low=-0.006, high=0.006, points=5,
                              centres=guesses)
    mv = dict(zip(codes, np.array(levels) * 1e3))
    figures = {}
    for code in codes:
        figures[f"threshold_code_{code}_mv".replace("-", "m")] = mv[code]
    pairs = [(a, b) for a, b in zip(codes, codes[1:]) if b - a == 1]
    figures["trim_positive_mv"] = mv[31] - mv[0]
    figures["trim_negative_mv"] = mv[0] - mv[-32]
    figures["trim_range_mv"] = min(figures["trim_positive_mv"], figures["trim_negative_mv"])
    figures["trim_step_mv"] = (mv[31] - mv[-32]) / 63
    figures["trim_step_max_mv"] = max(mv[b] - mv[a] for a, b in pairs)
    figures["trim_step_min_mv"] = min(mv[b] - mv[a] for a, b in pairs)
    return figures


def write_first_decks(bench, steps):
    """Write the first deck of each step into the bench's folder, with write_only set, and run none."""
    bench.write_only = True
    for step in steps:
        try:
            step()
        except DeckWritten:
            pass
    return sorted(path.parent for path in bench.work.glob("*/*.cir"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--work")
    parser.add_argument("--parts", default="decision,aperture,trim,cap")
    parser.add_argument("--wire-c")
    parser.add_argument("--write-only", action="store_true", help="write the first deck of each part, run nothing")
    parser.add_argument("--out", help="folder for --write-only")
    args = parser.parse_args()
    if args.write_only and not args.out:
        parser.error("--write-only needs --out")
    work = args.out or args.work or (os.environ.get("SIGNOFF_DIR") or spice.run_folder(f"slicer_unit_{args.corner}"))
    bench = Bench(args.corner, work, args.wire_c)
    parts = args.parts.split(",")
    steps = {"decision": bench.decision_test, "aperture": bench.aperture, "trim": lambda: trim_figures(bench),
             "cap": bench.capacitance}
    unknown = [part for part in parts if part not in steps]
    if unknown:
        parser.error(f"unknown parts {unknown}")

    if args.write_only:
        for folder in write_first_decks(bench, [steps[part] for part in parts]):
            print(f"wrote {folder}")
        return

    figures = {}
    if "decision" in parts:
        figures.update(bench.decision_test())

    if "aperture" in parts:
        figures["aperture_ps"] = bench.aperture()

    if "trim" in parts:
        figures.update(trim_figures(bench))

    if "cap" in parts:
        figures.update(bench.capacitance())

    figures["simulations"] = bench.runs
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
