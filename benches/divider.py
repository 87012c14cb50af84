#!/usr/bin/env python3
"""rx_div4 bench: recovery from every illegal ring state, and the phase edges on the spine."""
import argparse
import itertools
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from petrel import spice  # noqa: E402
import demux_unit  # noqa: E402

HALF = demux_unit.HALF
SOURCE = 50
SPINE_WIRE = "spine_c"
LANES = 8
PHASES = demux_unit.PHASES
PINS = {"ph0": 2, "ph1": 2, "ph2": 1, "ph3": 1, "ph0b": 1, "ph1b": 1, "ph2b": 1, "ph3b": 1}
LOGIC_CLOCK = "5f"
RESET_FALL = 150e-12
FIRST_EDGE = 250e-12
EDGES = 24
RECOVERY_EDGES = 8
SETTLE = 0.9
LEGAL = [(0, 0, 0, 0), (1, 0, 0, 0), (1, 1, 0, 0), (1, 1, 1, 0),
         (1, 1, 1, 1), (0, 1, 1, 1), (0, 0, 1, 1), (0, 0, 0, 1)]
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


def initial_conditions(instance, state, clock, clockb):
    """Storage nodes of each stage for a ring state held by the high latches while clk is low.

    The run starts from these with uic, because the nine dividers give no operating point;
    the clock pins start settled too, so no transmission gate opens at the start.
    """
    nodes = [f"v({clock})=0", f"v({clockb})={{vdd}}"]
    for stage, value in enumerate(state):
        high = "{vdd}" if value else "0"
        low = "0" if value else "{vdd}"
        for node, level in (("high_x", high), ("high_y", low), ("mux", low), ("q", high)):
            nodes.append(f"v({instance}.stage{stage}_{node})={level}")
    return ".ic " + " ".join(nodes)


def loads(prefix, pin, real=None):
    """Spine wire and the clock pins of eight lanes' demuxes on each phase."""
    real = real or {}
    lines = []
    for phase in PHASES:
        net = f"{prefix}{phase}"
        pins = LANES * PINS[phase] - real.get(phase, 0)
        lines.append(f"Cspine_{net} {net} 0 {{{SPINE_WIRE}*cscale}}")
        lines.append(f"Cpins_{net} {net} 0 {pins * pin:.4e}")
        lines.append(f"Cw_pins_{net} {net} 0 {{{pins}*wire_c*cscale}}")
    lines.append(f"Clogic_{prefix} {prefix}clk_1g5 0 {{{LOGIC_CLOCK}*cscale}}")
    return lines


def deck(corner, pin, stop):
    vdd = spice.CORNERS[corner]["vdd"]
    edges = demux_unit.edge_times(FIRST_EDGE, EDGES)
    clock = demux_unit.clock_changes(edges)
    lines = ["rx_div4 recovery and edges", spice.header_text(corner),
             spice.netlist_text(["rx_div4", "demux4"]), spice.wire_text(), "Vdd vdd 0 {vdd}",
             f"Vclk clk_src 0 {demux_unit.pwl(demux_unit.step_points(0, clock, vdd))}",
             f"Vclkb clkb_src 0 {demux_unit.pwl(demux_unit.step_points(1, [(t, 1 - v) for t, v in clock], vdd))}",
             f"Vrst rst 0 {demux_unit.pwl(demux_unit.step_points(1, [(RESET_FALL, 0)], vdd))}",
             "Vlow low 0 0"]

    # divider cleared by rst, with the two demux4 of one lane on its phases
    lines += [f"Rclk_r clk_src clk_r {SOURCE}", f"Rclkb_r clkb_src clkb_r {SOURCE}"]
    phases = " ".join(f"r_{p}" for p in PHASES)
    lines.append(f"Xr clk_r clkb_r rst {phases} r_clk_1g5 vdd 0 rx_div4")
    real = {}
    for name, wiring in demux_unit.WIRING.items():
        pins = " ".join(f"r_{p}" for p in wiring)
        outputs = " ".join(f"q{name}{k}" for k in range(4))
        lines.append(f"Xdemux_{name} low rst {pins} {outputs} vdd 0 demux4")
        lines += [f"Cq{name}{k} q{name}{k} 0 {{2f*cscale}}" for k in range(4)]
        for phase in wiring:
            real[phase] = real.get(phase, 0) + 1
    lines += loads("r_", pin, real)

    # one divider started from each illegal state, no reset
    for number, state in enumerate(ILLEGAL):
        instance = f"xi{number}"
        lines += [f"Rclk_i{number} clk_src clk_i{number} {SOURCE}", f"Rclkb_i{number} clkb_src clkb_i{number} {SOURCE}"]
        phases = " ".join(f"i{number}_{p}" for p in PHASES)
        lines.append(f"Xi{number} clk_i{number} clkb_i{number} low {phases} i{number}_clk_1g5 vdd 0 rx_div4")
        lines += loads(f"i{number}_", pin)
        lines.append(initial_conditions(instance, state, f"clk_i{number}", f"clkb_i{number}"))
    lines.append(initial_conditions("xr", LEGAL[0], "clk_r", "clkb_r"))
    lines += [".option method=gear", f".tran 0.5p {stop:.4e} 0 1p uic", ""]
    return "\n".join(lines), edges


def probes():
    names = ["clk"] + [f"r_{p}" for p in PHASES]
    vectors = ["v(clk_r)"] + [f"v(r_{p})" for p in PHASES]
    for instance in ["xr"] + [f"xi{n}" for n in range(len(ILLEGAL))]:
        for stage in range(4):
            names.append(f"{instance}.q{stage}")
            vectors.append(f"v({instance}.stage{stage}_q)")
    return names, vectors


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
    header = spice.header_text(corner)
    pin = demux_unit.pin_capacitance(corner, header, spice.netlist_text(["rx_div4", "demux4"]), folder)
    stop = FIRST_EDGE + (EDGES + 1) * HALF
    text, edges = deck(corner, pin, stop)
    names, vectors = probes()
    control = (f".control\nset noaskquit\nset wr_singlescale\nrun\nwrdata {folder / 'divider.txt'} "
               f"{' '.join(vectors)}\nquit\n.endc\n.end\n")
    spice.run(text + control, folder, "divider")
    data = np.loadtxt(folder / "divider.txt")
    if data.ndim != 2 or data.shape[1] != len(names) + 1 or not np.all(np.isfinite(data)):
        raise spice.SimulationError("divider waveform file is garbled")
    waves = {"time": data[:, 0], **{name: data[:, k + 1] for k, name in enumerate(names)}}
    spice.check_end(waves, stop)
    vdd = spice.CORNERS[corner]["vdd"]

    figures = {}
    cleared = states_after_edges(waves, "xr", edges, vdd)
    figures["reset_state_errors"] = int(cleared[0] != LEGAL[0])
    figures["reset_sequence_errors"] = sum(state != LEGAL[k % len(LEGAL)] for k, state in enumerate(cleared))
    worst, unrecovered, not_set = 0, 0, 0
    for number, state in enumerate(ILLEGAL):
        states = states_after_edges(waves, f"xi{number}", edges, vdd)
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
    args = parser.parse_args(argv)
    figures, failed = run(args.corner)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
