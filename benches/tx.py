#!/usr/bin/env python3
"""Transmitter bench: tx_div on its spine with nine serialisers, each behind its phase buffer."""
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from petrel import measure, spice  # noqa: E402
import tx_unit  # noqa: E402

UI = tx_unit.UI
WORD = tx_unit.WORD
CLOCK_PERIOD = tx_unit.CLOCK_PERIOD
RESET_RELEASE = 3 * tx_unit.CLOCK_PERIOD + 125e-12
# two whole cycles of c15 after the divider has settled, so an edge that straddles the start of
# the window still leaves one full edge of each kind (tx_edges.cir's .tran stops at EDGE_STOP)
EDGE_START = RESET_RELEASE + 4 * CLOCK_PERIOD
EDGE_STOP = EDGE_START + 8 * CLOCK_PERIOD
# the pin run measures the four clock periods before this
PIN_STOP = RESET_RELEASE + 8 * CLOCK_PERIOD
SUPPLY_RAMP = tx_unit.SUPPLY_RAMP
LOGIC_SOURCE = 200
LOGIC_EDGE = 10e-12 / 0.8
LOGIC_DELAY = 150e-12
SERIALISERS = 9
STROBE = SERIALISERS - 1
WORDS = 4
PRBS_SHIFT = 37
LATENCY_SPAN = 3e-9

# the main run ends this long after the last word's slot, because a word's last bit reaches the
# driver outputs about 0.4 ns after its slot at every corner (compare() fails a run that ends
# within one UI of a last bit)
TAIL = 0.7e-9
STEP = "1p"
MAX_STEP = "2.5p"
PHASES = ["c6", "c6b", "c3", "c3b", "c15", "c15b"]
LOCAL = {"c6": "l6", "c6b": "l6b", "c3": "l3", "c3b": "l3b", "c15": "l15", "c15b": "l15b"}
CELLS = ["tx_div", "ser_clkbuf", "ser_mux2", "tx_predriver", "tx_driver"]
LEVELS = ("ser8.sp", "tx_lane.sp")
HANDOFF_BUDGET = 30e-12

# hand-offs inside ser8: launching nets, the capturing clock (rising edge) and its period
HANDOFFS = {
    "1g5_to_3g": ([f"xser.m{i}" for i in range(1, 5)], "l3b", 2 * CLOCK_PERIOD),
    "3g_to_6g": (["xser.m5", "xser.m6"], "l6", CLOCK_PERIOD),
}


def levels_text():
    return "\n".join((ROOT / "spice" / name).read_text() for name in LEVELS)


def deck_includes(corner, charges=None):
    """Corner header, wire loads, cells, levels, clock and reset of every transmitter deck, the .tran lines of
    the pin and edge runs, and the pin charges."""
    files = {"corner.inc": spice.header_text(corner), "wires.inc": spice.wire_text(),
             "cells.inc": spice.netlist_text(CELLS),
             "levels.inc": "".join(f".include {ROOT / 'spice' / name}\n" for name in LEVELS),
             "clock.inc": tx_unit.clock_source() + tx_unit.reset_source(RESET_RELEASE),
             "pins_tran.inc": f".tran 0.5p {PIN_STOP:.6g} 0 1p uic\n",
             "edges_tran.inc": f".tran 0.25p {EDGE_STOP:.6g} 0 0.5p uic\n"}
    if charges is not None:
        files["pin_charges.inc"] = pin_params(charges)
    return files


def run_deck(name, folder, includes, vectors, output, shared=False, background=False):
    """Run a deck and read its probes, which must be the vectors that the bench expects."""
    deck = spice.write_deck(name, folder, includes)
    if spice.written_vectors(deck, f"{output}.txt") != vectors:
        raise spice.SimulationError(f"{name}.cir writes other vectors than the bench reads")
    spice.run(deck, folder, output, shared=shared, background=background)
    return deck


def pin_charges(corner, folder):
    """Switching charge per volt of one serialiser's clock pins, and the first clk_1g5 edge after reset.

    The charge is the current into each pin integrated over its rising half-cycles, over whole
    cycles of c15 after the divider has settled, divided by the supply. The model and lane
    benches take the same run at the same corner.
    """
    start = RESET_RELEASE + 4 * CLOCK_PERIOD
    stop = PIN_STOP
    vectors = ["v(c15)", "v(pin_c6)"] + [f"i(vsense_{phase})" for phase in PHASES]
    names = ["c15", "pin_c6"] + [f"i_{phase}" for phase in PHASES]
    run_deck("tx_pins", folder, deck_includes(corner), vectors, "pins", shared=True)
    waves = tx_unit.read_columns(folder / "pins.txt", names)
    spice.check_end(waves, stop, 2e-12)
    time = waves["time"]
    vdd = float(np.percentile(waves["pin_c6"][time > start], 99))
    charges = {}
    for phase in PHASES:
        period = CLOCK_PERIOD * {"6": 1, "3": 2, "15": 4}[phase[1:].rstrip("b")]
        charges[phase] = switching_charge(time, waves[f"i_{phase}"], start, stop, period) / vdd
    rises = tx_unit.crossings(time, waves["c15"], vdd / 2, True)
    rises = rises[rises > RESET_RELEASE]
    if rises.size == 0:
        raise spice.SimulationError("no clk_1g5 edge after reset in the pin run")
    return charges, float(rises[0])


def switching_charge(time, current, start, stop, period):
    """Charge into a pin per rising edge: the positive current over whole periods, per period."""
    cycles = (stop - start) / period
    whole = round(cycles) >= 1 and abs(cycles - round(cycles)) < 1e-6
    if not whole or time[0] > start or time[-1] < stop - 1e-12:
        raise spice.SimulationError("the charge window holds no whole clock period")
    keep = (time >= start) & (time <= stop)
    return float(np.trapezoid(np.clip(current[keep], 0, None), time[keep])) / round(cycles)


def average_current(time, current, start, stop):
    """Mean current drawn from a supply source (ngspice gives it negative) over a window."""
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2 or time[0] > start or time[-1] < stop:
        raise spice.SimulationError("the current window lies outside the transient")
    return -float(np.trapezoid(current[keep], time[keep])) / (stop - start)


def pin_params(charges):
    """Deck lines that give tx_ser_load the measured pin charge of a serialiser."""
    missing = [phase for phase in PHASES if not charges.get(phase, 0) > 0]
    if missing:
        raise spice.SimulationError(f"no pin charge measured for {missing}")
    return "".join(f".param ser_pin_{phase}={charges[phase]:.4e}\n" for phase in PHASES)


def clock_pin_params(corner, folder):
    """The .param lines for tx_lane's seven serialisers that a deck does not simulate."""
    charges, _ = pin_charges(corner, pathlib.Path(folder))
    return pin_params(charges)


def clock_edges(corner, folder, charges):
    """Slowest 10-90% edges of the spine phases and of the phase buffers' outputs."""
    start, stop = EDGE_START, EDGE_STOP
    local = {phase: f"xload4.{LOCAL[phase]}" for phase in PHASES}
    names = PHASES + [f"pin_{phase}" for phase in PHASES]
    vectors = [f"v({phase})" for phase in PHASES] + [f"v({local[phase]})" for phase in PHASES]
    run_deck("tx_edges", folder, deck_includes(corner, charges), vectors, "edges", background=True)
    waves = tx_unit.read_columns(folder / "edges.txt", names)
    spice.check_end(waves, stop, 2e-12)
    time = waves["time"]
    vdd = float(np.percentile(waves["c6"][time > start], 99))
    figures = {}
    for group in ("c6", "c3", "c15"):
        pair = [group, group + "b"]
        figures[f"spine_edge_{group}_ps"] = edge_figures(time, waves, vdd, start, pair) * 1e12
        figures[f"pin_edge_{group}_ps"] = edge_figures(time, waves, vdd, start, [f"pin_{p}" for p in pair]) * 1e12
    figures["spine_edge_max_ps"] = max(figures[f"spine_edge_{g}_ps"] for g in ("c6", "c3", "c15"))
    figures["pin_edge_max_ps"] = max(figures[f"pin_edge_{g}_ps"] for g in ("c6", "c3", "c15"))
    return figures


def word_bits(serialiser, words):
    if serialiser == STROBE:
        return np.tile(tx_unit.STROBE_PATTERN, words)
    return np.roll(measure.prbs7(127), -PRBS_SHIFT * serialiser)[np.arange(8 * words) % 127]


def logic_sources(launches, stop):
    lines = []
    for k in range(SERIALISERS):
        bits = word_bits(k, len(launches))
        for i in range(8):
            changes = [(t, int(bits[8 * w + i])) for w, t in enumerate(launches)]
            lines.append(logic_source(f"d{k}_{i}", changes, stop))
    return "".join(lines)


def logic_source(node, changes, stop):
    """A logic output: PWL with 10 ps edges (10 to 90%) behind the output resistance of a gate."""
    points, level = ["0 0"], 0
    for time, value in changes:
        if value != level:
            points += [f"{time:.6g} {'{vdd}' if level else 0}", f"{time + LOGIC_EDGE:.6g} {'{vdd}' if value else 0}"]
            level = value
    points.append(f"{stop:.6g} {'{vdd}' if level else 0}")
    return f"V{node} {node}_src 0 pwl({' '.join(points)})\nR{node} {node}_src {node} {LOGIC_SOURCE}\n"


def main_includes(corner, charges, launches, stop):
    """Includes of the main deck: the logic's 72 outputs over the words, and the .tran line that ends at stop."""
    words = logic_sources(launches, stop) + f".tran {STEP} {stop:.6g} 0 {MAX_STEP} uic\n"
    return {**deck_includes(corner, charges), "words.inc": words}


def probes():
    names = ["clk", "rst"] + PHASES + ["i_drv", "i_vdd"]
    vectors = ["v(clk)", "v(rst)"] + [f"v({p})" for p in PHASES] + ["i(vdrv)", "i(vvdd)"]
    for k in range(SERIALISERS):
        for node in [f"y{k}", f"out{k}"]:
            names.append(node)
            vectors.append(f"v({node})")
        inner = sorted({n for nets, clock, _ in HANDOFFS.values() for n in nets + [clock]})
        for node in inner:
            names.append(f"s{k}.{node}")
            vectors.append(f"v(xs{k}.{node})")
    return names, vectors


def handoff_margins(time, waves, serialiser, vdd, start):
    """Setup and hold of each hand-off: clock edge less the last change, next change less the edge.

    Both are spacings at half the supply between the capturing cell's clock pin and its data
    pins, so they include neither cell's own setup nor hold.
    """
    figures = {}
    for name, (nets, clock, period) in HANDOFFS.items():
        edges = tx_unit.crossings(time, waves[f"s{serialiser}.{clock}"], vdd / 2, True)
        edges = edges[(edges > start) & (edges < time[-1] - period)]
        changes = np.sort(np.concatenate([tx_unit.crossings(time, waves[f"s{serialiser}.{n}"], vdd / 2, None)
                                          for n in nets]))
        setups, holds = [], []
        for edge in edges:
            before = changes[(changes < edge) & (changes > edge - period)]
            after = changes[(changes >= edge) & (changes < edge + period)]
            if before.size:
                setups.append(edge - before[-1])
            if after.size:
                holds.append(after[0] - edge)
        if not setups or not holds:
            raise spice.SimulationError(f"hand-off {name} of serialiser {serialiser} saw no data change")
        figures[name] = (min(setups), min(holds))
    return figures


def errors_at(time, values, sent, threshold, phase):
    times = phase + np.arange(len(sent)) * UI
    if times[-1] > time[-1]:
        raise spice.SimulationError("the transient ends before the last bit")
    return int(np.sum((np.interp(times, time, values) > threshold).astype(int) != sent))


def compare(time, waves, launches, clock_edge):
    """Bits at every driver output against the bits sent, at one sampling phase for all nine."""
    words = len(launches)
    found = []
    for k in range(SERIALISERS):
        values = waves[f"out{k}"]
        settled = values[time > launches[0]]
        threshold = (np.percentile(settled, 98) + np.percentile(settled, 2)) / 2
        sent = word_bits(k, words)
        errors, phase, window = tx_unit.recover(time, values, sent, threshold, launches[0], LATENCY_SPAN)

        # a run that ends inside the last bit would cut its clean window short
        if errors == 0 and phase + len(sent) * UI > time[-1]:
            raise spice.SimulationError(f"the transient ends less than one UI after serialiser {k}'s last bit")
        found.append((threshold, sent, phase, window, errors))
    data_phases = [f[2] for f in found[:STROBE]]
    common = float(np.median(data_phases))
    errors = sum(errors_at(time, waves[f"out{k}"], f[1], f[0], common) for k, f in enumerate(found))
    return {
        "word_errors": errors,
        "bits_compared": SERIALISERS * 8 * words,
        "words_per_serialiser": words,
        "latency_ps": (common - UI / 2 - clock_edge) * 1e12,
        "latency_spread_ps": (max(data_phases) - min(data_phases)) * 1e12,
        "clean_window_min_ps": min(f[3] for f in found) * 1e12,
    }


def edge_figures(time, waves, vdd, start, names):
    slowest = 0.0
    for name in names:
        for rising in (True, False):
            slowest = max(slowest, float(tx_unit.edge_times(time, waves[name], 0, vdd, start, rising).max()))
    return slowest


def word_times(clock_edge, words):
    """Launch times of the words after the first clk_1g5 edge, and the end of the main run."""
    launches = [clock_edge + LOGIC_DELAY + w * WORD for w in range(words)]
    return launches, launches[-1] + WORD + TAIL


def write_only(corner, folder, words=WORDS):
    """Write the three decks and their includes into a folder, and run only the pin deck.

    The edge and main decks take the pin run's charges, and the main deck times its words from the
    pin run's clk_1g5 edge.
    """
    folder = pathlib.Path(folder)
    charges, clock_edge = pin_charges(corner, folder)
    launches, stop = word_times(clock_edge, words)
    spice.write_deck("tx_edges", folder, deck_includes(corner, charges))
    spice.write_deck("tx", folder, main_includes(corner, charges, launches, stop))
    (folder / ".spiceinit").write_text(spice.spiceinit_text())


def run(corner, words=WORDS):
    folder = spice.run_folder(f"tx_{corner}")
    charges, clock_edge = pin_charges(corner, folder)
    launches, stop = word_times(clock_edge, words)
    names, vectors = probes()
    run_deck("tx", folder, main_includes(corner, charges, launches, stop), vectors, "tx", background=True)
    waves = tx_unit.read_columns(folder / "tx.txt", names)
    spice.check_end(waves, stop, 2e-12)
    time = waves["time"]
    vdd = float(np.percentile(waves["c6"][time > RESET_RELEASE], 99))

    figures = compare(time, waves, launches, clock_edge)

    # hand-offs of the eight data serialisers, over the data words
    margins = {name: [np.inf, np.inf] for name in HANDOFFS}
    for k in range(STROBE):
        for name, (setup, hold) in handoff_margins(time, waves, k, vdd, launches[0]).items():
            margins[name][0] = min(margins[name][0], setup)
            margins[name][1] = min(margins[name][1], hold)
    for name, (setup, hold) in margins.items():
        figures[f"{name}_setup_ps"] = setup * 1e12
        figures[f"{name}_hold_ps"] = hold * 1e12
    figures["handoff_setup_min_ps"] = min(m[0] for m in margins.values()) * 1e12
    figures["handoff_hold_min_ps"] = min(m[1] for m in margins.values()) * 1e12

    # driver current and wire levels under reset, over whole clock cycles after the supply ramp
    reset_stop = RESET_RELEASE - CLOCK_PERIOD / 4
    reset_start = reset_stop - 2 * CLOCK_PERIOD
    if reset_start < 1.5 * SUPPLY_RAMP:
        raise spice.SimulationError("the reset window starts during the supply ramp")
    inside = (time >= reset_start) & (time <= reset_stop)
    figures["reset_current_ua"] = average_current(time, waves["i_drv"], reset_start, reset_stop) * 1e6
    figures["reset_wire_max_mv"] = max(float(waves[f"out{k}"][inside].max()) for k in range(SERIALISERS)) * 1e3

    # clock edges on the spine and at the serialisers' pins
    figures.update(clock_edges(corner, folder, charges))
    for phase in PHASES:
        figures[f"pin_charge_{phase}_ff"] = charges[phase] * 1e15

    # energy from vdd (divider, phase buffers, serialisers, predrivers) per bit of the eight data wires
    inside = (time >= launches[1]) & (time <= launches[-1])
    energy = -vdd * np.trapezoid(waves["i_vdd"][inside], time[inside])
    figures["clock_and_serialiser_fj_per_bit"] = energy / (8 * (launches[-1] - launches[1]) / UI) * 1e15

    failed = (figures["word_errors"] > 0 or figures["latency_spread_ps"] > UI / 2 * 1e12
              or figures["handoff_setup_min_ps"] < HANDOFF_BUDGET * 1e12
              or figures["handoff_hold_min_ps"] < HANDOFF_BUDGET * 1e12)
    return figures, failed


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--words", type=int, default=WORDS)
    parser.add_argument("--write-only", action="store_true", help="write the decks, running only the pin deck")
    parser.add_argument("--out", help="folder for --write-only")
    args = parser.parse_args(argv)
    if args.write_only:
        if not args.out:
            parser.error("--write-only needs --out")
        write_only(args.corner, args.out, args.words)
        return 0
    figures, failed = run(args.corner, args.words)
    spice.print_figures({name: float(value) for name, value in figures.items()})
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
