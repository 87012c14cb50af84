#!/usr/bin/env python3
"""rx_div4 bench: recovery from every illegal ring state, and the phase edges on the spine."""
import argparse
import itertools
import pathlib
import shutil
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from petrel import spice  # noqa: E402
import demux_unit  # noqa: E402

DECK = ROOT / "benches" / "divider.cir"
ILLEGAL_DECK = ROOT / "benches" / "divider_illegal.cir"
PIN_DECK = ROOT / "benches" / "divider_pin.cir"
CELLS = ["rx_div4", "demux4"]
HALF = demux_unit.HALF
LANES = 8
PHASES = demux_unit.PHASES
PINS = {"ph0": 2, "ph1": 2, "ph2": 1, "ph3": 1, "ph0b": 1, "ph1b": 1, "ph2b": 1, "ph3b": 1}
RESET_FALL = 150e-12
FIRST_EDGE = 250e-12
RECOVERY_EDGES = 8
SETTLE = 0.9
LEGAL = [(0, 0, 0, 0), (1, 0, 0, 0), (1, 1, 0, 0), (1, 1, 1, 0),
         (1, 1, 1, 1), (0, 1, 1, 1), (0, 0, 1, 1), (0, 0, 0, 1)]

# a ring recovered by the last allowed edge must still walk one whole legal cycle after it
EDGES = RECOVERY_EDGES + len(LEGAL)
STOP = FIRST_EDGE + (EDGES + 1) * HALF
ILLEGAL = [state for state in itertools.product((0, 1), repeat=4) if state not in LEGAL]


def successor(state):
    return LEGAL[(LEGAL.index(state) + 1) % len(LEGAL)]


def recovery_edge(states):
    """First edge from which every state is legal and follows its predecessor; None if never."""
    for start in range(len(states)):
        tail = states[start:]
        if all(s in LEGAL for s in tail) and all(successor(a) == b for a, b in zip(tail, tail[1:])):
            return start if len(tail) > 1 else None
    return None


def pin_clock(corner):
    """The pin run's clock step, at the corner's supply."""
    vdd = spice.CORNERS[corner]["vdd"]
    ramp = demux_unit.RAMP
    points = [(0, 0), (200e-12, 0), (200e-12 + ramp, vdd), (500e-12, vdd), (500e-12 + ramp, 0)]
    return f"Vclk src 0 {demux_unit.pwl(points)}\n"


def pin_capacitance(corner, folder):
    """Switching charge per volt of one demux4 clock pin, from the pin deck."""
    (folder / "pin_clock.sp").write_text(pin_clock(corner))
    found = spice.measures(spice.run(PIN_DECK.read_text(), folder, "pin", background=True))
    rise, fall = found.get("charge_rise"), found.get("charge_fall")
    if rise is None or fall is None:
        raise spice.SimulationError("pin charge not measured")
    return (abs(rise) + abs(fall)) / 2 / spice.CORNERS[corner]["vdd"]


def real_pins():
    """Clock pins of the two simulated demux4 on each phase of the cleared divider."""
    real = dict.fromkeys(PHASES, 0)
    for wiring in demux_unit.WIRING.values():
        for phase in wiring:
            real[phase] += 1
    return real


def pin_params(pin):
    """Loads of eight lanes' demux4 clock pins on a phase, less the simulated ones where they sit."""
    real = real_pins()
    counts = {LANES * PINS[phase] - taken for phase in PHASES for taken in (0, real[phase])}
    return "".join(f".param demux_pins_{count}={count * pin:.4e}\n" for count in sorted(counts, reverse=True))


def strobe_sources(corner, edges):
    vdd = spice.CORNERS[corner]["vdd"]
    clock = demux_unit.clock_changes(edges)
    return "\n".join([
        f"Vclk clk_src 0 {demux_unit.pwl(demux_unit.step_points(0, clock, vdd))}",
        f"Vclkb clkb_src 0 {demux_unit.pwl(demux_unit.step_points(1, [(t, 1 - v) for t, v in clock], vdd))}",
        f"Vrst rst 0 {demux_unit.pwl(demux_unit.step_points(1, [(RESET_FALL, 0)], vdd))}",
        f".param divider_stop={STOP:.4e}", ""])


def prepare(corner, folder):
    """Include files of both decks, with the pin run in between, in the run folder."""
    (folder / "header.sp").write_text(spice.header_text(corner))
    (folder / "cells.sp").write_text(spice.netlist_text(CELLS))
    (folder / "wire.sp").write_text(spice.wire_text() + "\n")
    pin = pin_capacitance(corner, folder)
    edges = demux_unit.edge_times(FIRST_EDGE, EDGES)
    (folder / "demux_pins.sp").write_text(pin_params(pin))
    (folder / "strobe.sp").write_text(strobe_sources(corner, edges))
    return pin, edges


def write_decks(corner, out):
    out.mkdir(parents=True, exist_ok=True)
    prepare(corner, out)
    (out / ".spiceinit").write_text(spice.spiceinit_text())
    for deck in (PIN_DECK, DECK, ILLEGAL_DECK):
        shutil.copyfile(deck, out / deck.name)


def ring_probes(instances):
    names, vectors = [], []
    for instance in instances:
        for stage in range(4):
            names.append(f"{instance}.q{stage}")
            vectors.append(f"v({instance}.stage{stage}_q)")
    return names, vectors


def probes():
    """Waves of the cleared divider's run: the clock, the phases and the ring."""
    names, vectors = ring_probes(["xr"])
    return ["clk"] + [f"r_{p}" for p in PHASES] + names, ["v(clk_r)"] + [f"v(r_{p})" for p in PHASES] + vectors


def illegal_probes():
    """Waves of the illegal states' run: the ring of each divider."""
    return ring_probes([f"xi{n}" for n in range(len(ILLEGAL))])


def run_waves(deck, folder, name, probes):
    """Run a deck that writes NAME.txt and read its waves, which must be the probes' vectors."""
    names, vectors = probes
    text = deck.read_text()
    if spice.written_vectors(text, f"{name}.txt") != vectors:
        raise spice.SimulationError(f"{deck.name} writes other vectors than the bench reads")
    spice.run(text, folder, name, background=True)
    data = np.loadtxt(folder / f"{name}.txt")
    if data.ndim != 2 or data.shape[1] != len(names) + 1 or not np.all(np.isfinite(data)):
        raise spice.SimulationError(f"{name} waveform file is garbled")
    waves = {"time": data[:, 0], **{probe: data[:, k + 1] for k, probe in enumerate(names)}}
    spice.check_end(waves, STOP)
    return waves


def states_after_edges(waves, instance, edges, vdd):
    """Ring state before the first edge and settled after each edge."""
    times = [edges[0] - (1 - SETTLE) * HALF] + [t + SETTLE * HALF for t in edges]
    bits = [np.interp(times, waves["time"], waves[f"{instance}.q{stage}"]) > vdd / 2 for stage in range(4)]
    return [tuple(int(b[k]) for b in bits) for k in range(len(times))]


def phase_edges(waves, vdd, start):
    slowest = 0.0
    time = waves["time"]
    for phase in PHASES:
        for rising in (True, False):
            first, second = (0.1, 0.9) if rising else (0.9, 0.1)
            a = demux_unit.crossings(time, waves[f"r_{phase}"], first * vdd, rising)
            b = demux_unit.crossings(time, waves[f"r_{phase}"], second * vdd, rising)
            a = a[a > start]
            if a.size == 0:
                raise spice.SimulationError(f"{phase} has no edge after reset")
            for t in a:
                later = b[b > t]
                if later.size == 0:
                    raise spice.SimulationError(f"{phase} edge at {t:.4g} s never completes")
                slowest = max(slowest, float(later[0] - t))
    return slowest


def run(corner):
    folder = spice.run_folder(f"divider_{corner}")
    pin, edges = prepare(corner, folder)
    waves = run_waves(DECK, folder, "divider", probes())
    illegal = run_waves(ILLEGAL_DECK, folder, "illegal", illegal_probes())
    vdd = spice.CORNERS[corner]["vdd"]

    figures = {}
    cleared = states_after_edges(waves, "xr", edges, vdd)
    figures["reset_state_errors"] = int(cleared[0] != LEGAL[0])
    figures["reset_sequence_errors"] = sum(state != LEGAL[k % len(LEGAL)] for k, state in enumerate(cleared))
    worst, unrecovered, not_set = 0, 0, 0
    for number, state in enumerate(ILLEGAL):
        states = states_after_edges(illegal, f"xi{number}", edges, vdd)
        not_set += states[0] != state
        edge = recovery_edge(states)
        if edge is None or edge > RECOVERY_EDGES:
            unrecovered += 1
        worst = max(worst, edge if edge is not None else len(states))
    figures["illegal_states"] = len(ILLEGAL)
    figures["illegal_not_set"] = not_set
    figures["illegal_unrecovered"] = unrecovered
    figures["recovery_edges_max"] = worst
    figures["phase_edge_max_ps"] = phase_edges(waves, vdd, edges[1]) * 1e12
    figures["demux_pin_ff"] = pin * 1e15
    failed = (unrecovered or not_set or figures["reset_state_errors"] or figures["reset_sequence_errors"])
    return figures, bool(failed)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--write-only", action="store_true",
                        help="run the pin deck, write the other decks and their include files to --out, and stop")
    parser.add_argument("--out", type=pathlib.Path, help="folder for --write-only")
    args = parser.parse_args(argv)
    if args.write_only:
        if args.out is None:
            parser.error("--write-only needs --out")
        write_decks(args.corner, args.out)
        print(f"cd {args.out} && ngspice -b {DECK.name} && ngspice -b {ILLEGAL_DECK.name}")
        return 0
    figures, failed = run(args.corner)
    spice.print_figures(figures)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
