#!/usr/bin/env python3
import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from petrel import measure, spice

UI = spice.unit_interval()
CLOCK_PERIOD = 2 * UI
WORD = 8 * UI
CLOCK_RAMP = 15e-12 / 0.8
DATA_RAMP = 10e-12 / 0.8
RESET_RELEASE = 4 * CLOCK_PERIOD + 125e-12
SUPPLY_RAMP = 100e-12
LAUNCH_DELAY = 100e-12
FIRST_WORD_EDGE = 2
LINE_SECTIONS = 40
LINE_LENGTH_MM = 4.0
LINE_DC_RESISTANCE = 6 * LINE_LENGTH_MM
LOGIC_CLOCK_LOAD = "10f"
STROBE_PATTERN = (1, 0, 1, 0, 1, 0, 1, 0)
DATA_CELLS = ["tx_div", "ser_clkbuf", "ser_mux2", "tx_predriver", "tx_driver"]


def run_folder(name):
    base = os.environ.get("SIGNOFF_DIR")
    folder = pathlib.Path(base) / name if base else ROOT / "build" / "tx" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def deck_start(corner, cells=DATA_CELLS):
    return (spice.header_text(corner) + spice.wire_text() + "\n.option method=gear\n"
            + spice.netlist_text(cells) + "\n")


def line_text(name, near, far):
    """4 mm line stand-in: 40 RLC sections, ground termination and the receiver's 5 fF."""
    per_section = LINE_LENGTH_MM / LINE_SECTIONS
    lines = []
    for i in range(LINE_SECTIONS):
        a = near if i == 0 else f"{name}{i}"
        b = far if i == LINE_SECTIONS - 1 else f"{name}{i + 1}"
        lines.append(f"R{name}{i} {a} {name}{i}r {6 * per_section:.4g}")
        lines.append(f"L{name}{i} {name}{i}r {b} {0.38 * per_section:.4g}n")
        lines.append(f"C{name}{i} {b} 0 {150 * per_section:.4g}f")
    lines.append(f"R{name}_term {far} 0 {{50*rscale}}")
    lines.append(f"C{name}_rx {far} 0 {{5f*cscale}}")
    return "\n".join(lines) + "\n"


def supplies(names):
    """Supplies ramp up from zero, because the lane's operating point does not converge."""
    return "".join(f"V{name} {name} 0 pwl(0 0 {SUPPLY_RAMP:.4g} {{vdd}})\n" for name in names)


def clock_source(period=CLOCK_PERIOD):
    ramp = CLOCK_RAMP
    width = period / 2 - ramp
    return (f"Vclk clk_src 0 pulse(0 {{vdd}} 0 {ramp:.4g} {ramp:.4g} {width:.4g} {period:.6g})\n"
            "Rclk clk_src clk 50\n")


def reset_source(release=RESET_RELEASE):
    return (f"Vrst rst_src 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + DATA_RAMP:.6g} 0)\n"
            "Rrst rst_src rst 50\n")


def pwl_source(name, node, changes, final_time):
    """A logic output stand-in: PWL with 10 ps edges behind 50 ohm."""
    points = ["0 0"]
    level = 0
    for time, value in changes:
        if value == level:
            continue
        points.append(f"{time:.6g} {'{vdd}' if level else 0}")
        points.append(f"{time + DATA_RAMP:.6g} {'{vdd}' if value else 0}")
        level = value
    points.append(f"{final_time:.6g} {'{vdd}' if level else 0}")
    return f"V{name} {node}_src 0 pwl({' '.join(points)})\nR{name} {node}_src {node} 50\n"


def wrdata(folder, name, vectors, deck):
    path = folder / f"{name}.txt"
    control = f".control\nset noaskquit\nset wr_singlescale\nrun\nwrdata {path} {' '.join(vectors)}\nquit\n.endc\n.end\n"
    return deck + control, path


def read_columns(path, names):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != len(names) + 1:
        raise spice.SimulationError(f"waveform file {path} has shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise spice.SimulationError(f"waveform file {path} holds values that are not finite")
    waves = {"time": data[:, 0]}
    for index, name in enumerate(names):
        waves[name] = data[:, index + 1]
    return waves


def crossings(time, values, level, rising):
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_times(time, values, low, high, start, rising, low_fraction=0.1, high_fraction=0.9):
    """10-90% (or other) transition times of every full edge after start, however slow."""
    first = low + low_fraction * (high - low)
    second = low + high_fraction * (high - low)
    keep = time >= start
    time, values = time[keep], values[keep]
    a = crossings(time, values, first if rising else second, rising)
    b = crossings(time, values, second if rising else first, rising)

    # an edge that turns back across its starting level before reaching the far one is a runt
    back = crossings(time, values, first if rising else second, not rising)
    durations = []
    for t in a:
        later = b[b > t]
        returns = back[back > t]
        if later.size and not (returns.size and returns[0] < later[0]):
            durations.append(later[0] - t)
    if not durations:
        raise spice.SimulationError(f"no full {'rising' if rising else 'falling'} edge after {start:.4g} s")
    return np.array(durations)


def recover(time, values, sent, threshold, search_start, search_span):
    """Sampling phases at which every bit sent is seen; returns errors, best phase and window."""
    phases = search_start + np.arange(0, search_span, 0.5e-12)
    errors = []
    for phase in phases:
        times = phase + np.arange(len(sent)) * UI
        if times[-1] > time[-1]:
            errors.append(len(sent))
            continue
        bits = (np.interp(times, time, values) > threshold).astype(int)
        errors.append(int(np.sum(bits != sent)))
    errors = np.array(errors)
    clean = errors == 0
    if not clean.any():
        best = int(np.argmin(errors))
        return int(errors[best]), phases[best], 0.0
    runs, start = [], None
    for i, ok in enumerate(list(clean) + [False]):
        if ok and start is None:
            start = i
        if not ok and start is not None:
            runs.append((i - start, start, i - 1))
            start = None
    length, first, last = max(runs)
    return 0, (phases[first] + phases[last]) / 2, phases[last] - phases[first]


def lane(corner, words, reuse=False):
    import tx

    folder = run_folder(f"lane_{corner}")
    bits = measure.prbs7(8 * words)
    charges, edge = tx.pin_charges(corner, folder)
    launches = [edge + LAUNCH_DELAY + (FIRST_WORD_EDGE + w) * WORD for w in range(words)]
    stop = launches[-1] + WORD + 2.5e-9

    deck = deck_start(corner)
    deck += f".include {ROOT / 'spice/ser8.sp'}\n.include {ROOT / 'spice/tx_lane.sp'}\n"
    deck += tx.pin_params(charges)
    deck += supplies(["vdd", "vdds"])
    # the clk_1g5 edge comes from the pin run, so reset is released as in that run
    deck += clock_source() + reset_source(tx.RESET_RELEASE)
    for i in range(8):
        changes = [(launches[w], int(bits[8 * w + i])) for w in range(words)]
        deck += pwl_source(f"d{i}", f"d{i}", changes, stop)
        strobe = [(launches[w], STROBE_PATTERN[i]) for w in range(words)]
        deck += pwl_source(f"s{i}", f"s{i}", strobe, stop)
    pins = " ".join(f"d{i}" for i in range(8)) + " " + " ".join(f"s{i}" for i in range(8))
    deck += f"Xlane clk rst {pins} clk_1g5 data strobe vdd vdds 0 tx_lane\n"
    deck += f"Clogic clk_1g5 0 {{{LOGIC_CLOCK_LOAD}*cscale}}\n"
    deck += line_text("ld", "data", "data_far") + line_text("ls", "strobe", "strobe_far")
    deck += f".tran 0.5p {stop:.6g} 0 1p uic\n"
    energy_start = launches[2]
    energy_stop = energy_start + 20 * WORD
    deck += f".meas tran i_vdd avg i(Vvdd) from={energy_start:.6g} to={energy_stop:.6g}\n"
    deck += f".meas tran i_vdds avg i(Vvdds) from={energy_start:.6g} to={energy_stop:.6g}\n"
    names = ["clk_1g5", "xlane.dser", "xlane.dup", "xlane.ddn", "data", "data_far", "strobe", "strobe_far",
             "xlane.c6", "xlane.c6b", "d0"]
    deck, path = wrdata(folder, "lane", [f"v({n})" for n in names], deck)
    if reuse and path.exists():
        log = (folder / "lane.log").read_text(errors="replace")
    else:
        log = spice.run(deck, folder, "lane")
    values = spice.measures(log)
    waves = read_columns(path, names)
    spice.check_end(waves, stop, 2e-12)
    time = waves["time"]
    vdd = spice.CORNERS[corner]["vdd"] if not os.environ.get("SIGNOFF_HEADER") else None
    vdd = vdd or float(np.percentile(waves["clk_1g5"], 99))
    figures = {}

    clock_rises = crossings(time, waves["clk_1g5"], vdd / 2, True)
    reference = clock_rises[clock_rises < launches[0]][-1]
    figures["launch_after_clk_1g5_ps"] = (launches[0] + DATA_RAMP / 2 - reference) * 1e12
    figures["clk_1g5_period_ps"] = float(np.median(np.diff(clock_rises[2:]))) * 1e12

    sent = np.array(bits, dtype=int)
    nodes = {"ser": ("xlane.dser", vdd / 2), "near": ("data", None), "far": ("data_far", None)}
    for label, (node, threshold) in nodes.items():
        values_node = waves[node]
        if threshold is None:
            settled = values_node[time > launches[0]]
            threshold = (np.percentile(settled, 98) + np.percentile(settled, 2)) / 2
        errors, phase, window = recover(time, values_node, sent, threshold, launches[0], 3e-9)
        figures[f"{label}_bit_errors"] = errors
        figures[f"{label}_clean_window_ps"] = window * 1e12
        figures[f"{label}_latency_ps"] = (phase - UI / 2 - reference) * 1e12
        if label == "far":
            centres = phase + np.arange(len(sent)) * UI
            levels = np.interp(centres, time, values_node)
            figures["far_high_min_mv"] = float(levels[sent == 1].min()) * 1e3
            figures["far_low_max_mv"] = float(levels[sent == 0].max()) * 1e3
            runs = [k for k in range(6, len(sent)) if sent[k - 6:k + 1].all()]
            figures["far_high_after_7_ones_mv"] = float(np.interp(centres[runs], time, values_node).mean()) * 1e3
    figures["bits_compared"] = len(sent)

    strobe_sent = np.tile(STROBE_PATTERN, words)
    settled = waves["strobe_far"][time > launches[0]]
    threshold = (np.percentile(settled, 98) + np.percentile(settled, 2)) / 2
    errors, phase, window = recover(time, waves["strobe_far"], strobe_sent, threshold, launches[0], 3e-9)
    figures["strobe_far_bit_errors"] = errors
    offset = phase - (figures["far_latency_ps"] * 1e-12 + reference + UI / 2)
    figures["strobe_minus_data_far_ps"] = ((offset + UI) % (2 * UI) - UI) * 1e12

    start = launches[1]
    for node, label in (("xlane.dup", "up"), ("xlane.ddn", "dn")):
        for rising, sense in ((True, "rise"), (False, "fall")):
            edges = edge_times(time, waves[node], 0, vdd, start, rising)
            figures[f"{label}_{sense}_max_ps"] = float(edges.max()) * 1e12
    for node, label, fractions in (("data", "near", (0.1, 0.9)), ("data_far", "far", (0.2, 0.8))):
        settled = waves[node][time > start]
        low, high = np.percentile(settled, 2), np.percentile(settled, 98)
        for rising, sense in ((True, "rise"), (False, "fall")):
            edges = edge_times(time, waves[node], low, high, start, rising, *fractions)
            figures[f"{label}_{sense}_median_ps"] = float(np.median(edges)) * 1e12
    figures["near_high_mv"] = float(np.percentile(waves["data"][time > start], 98)) * 1e3

    bit_rate = 1 / UI
    figures["energy_vdd_fj_per_bit"] = -values["i_vdd"] * vdd / bit_rate * 1e15
    figures["energy_vdds_fj_per_bit"] = -values["i_vdds"] * vdd / bit_rate * 1e15
    figures["energy_lane_fj_per_bit"] = figures["energy_vdd_fj_per_bit"] + figures["energy_vdds_fj_per_bit"] / 8
    failed = figures["ser_bit_errors"] or figures["near_bit_errors"] or figures["far_bit_errors"]
    return figures, bool(failed or figures["strobe_far_bit_errors"])


def driver(corner):
    """DC high level at the far end and output resistance of predriver and driver on the line."""
    folder = run_folder(f"driver_{corner}")
    figures = {}
    for state, level in (("high", "{vdd}"), ("low", "0")):
        results = []
        for scale in (1.0, 1.1):
            deck = deck_start(corner, ["tx_predriver", "tx_driver"])
            deck += f"Vvdd vdd 0 {{vdd}}\nVin in 0 {level}\n"
            deck += "Xpre in up dn vdd 0 tx_predriver\nXdrv up dn out vdd 0 tx_driver\n"
            deck += line_text("ln", "out", "far").replace("{50*rscale}", f"{{{50 * scale}*rscale}}")
            if state == "low":
                deck += "Ipush 0 out dc 1m\n"
            deck += (".control\nop\nlet near_v = v(out)\nlet far_v = v(far)\nlet supply_i = -i(Vvdd)\n"
                     "print near_v far_v supply_i\n.endc\n.end\n")
            log = spice.run(deck, folder, f"{state}_{scale}")
            found = spice.measures(log)
            results.append((found["near_v"], found["far_v"], found["supply_i"]))
        (near1, far1, supply1), (near2, far2, _) = results
        line1, line2 = (near1 - far1) / LINE_DC_RESISTANCE, (near2 - far2) / LINE_DC_RESISTANCE
        if state == "high":
            figures["far_high_dc_mv"] = far1 * 1e3
            figures["near_high_dc_mv"] = near1 * 1e3
            figures["high_current_ma"] = supply1 * 1e3
            figures["rout_high_ohm"] = -(near2 - near1) / (line2 - line1)
        else:
            figures["rout_low_ohm"] = near1 / (1e-3 - line1)
    return figures, figures["far_high_dc_mv"] < 240


def div(corner, period_scale):
    """tx_div on its spine with nine phase buffers and their serialisers' pins, checked by counting c15 cycles."""
    import tx

    folder = run_folder(f"div_{corner}_{period_scale}")
    charges, _ = tx.pin_charges(corner, folder)
    period = CLOCK_PERIOD / period_scale
    stop = RESET_RELEASE + 28 * period
    deck = deck_start(corner, ["tx_div", "ser_clkbuf"])
    deck += f".include {ROOT / 'spice/ser8.sp'}\n.include {ROOT / 'spice/tx_lane.sp'}\n"
    deck += tx.pin_params(charges)
    deck += "Vvdd vdd 0 {vdd}\n" + clock_source(period) + reset_source()
    deck += "Xclock clk rst c6 c6b c3 c3b c15 c15b vdd 0 tx_clock\n"
    deck += f"Clogic c15 0 {{{LOGIC_CLOCK_LOAD}*cscale}}\n"
    deck += "".join(f"Xload{k} c6 c6b c3 c3b c15 c15b rst vdd 0 tx_ser_load\n" for k in range(9))
    deck += f".tran 0.5p {stop:.6g} 0 1p\n"
    names = ["clk", "c6", "c6b", "c3", "c3b", "c15", "c15b"]
    deck, path = wrdata(folder, "div", [f"v({n})" for n in names], deck)
    spice.run(deck, folder, "div")
    waves = read_columns(path, names)
    spice.check_end(waves, stop, 2e-12)
    time = waves["time"]
    vdd = float(np.percentile(waves["c6"], 99))
    start = RESET_RELEASE + 8 * period
    figures = {}
    source = crossings(time, waves["clk"], vdd / 2, True)
    source = source[source > start]
    for name, divide in (("c6", 1), ("c3", 2), ("c15", 4)):
        rises = crossings(time, waves[name], vdd / 2, True)
        rises = rises[rises > start]
        cycles = np.diff(rises)
        figures[f"{name}_period_error_ps"] = float(np.abs(cycles - divide * period).max()) * 1e12
        for node in (name, name + "b"):
            for rising, sense in ((True, "rise"), (False, "fall")):
                edges = edge_times(time, waves[node], 0, vdd, start, rising)
                figures[f"{node}_{sense}_ps"] = float(edges.max()) * 1e12
        falls_b = crossings(time, waves[name + "b"], vdd / 2, False)
        skew = [falls_b[np.argmin(np.abs(falls_b - t))] - t for t in rises]
        figures[f"{name}_skew_ps"] = float(np.max(np.abs(skew))) * 1e12
        first = crossings(time, waves[name], vdd / 2, True)
        first = first[first > RESET_RELEASE][0]
        figures[f"{name}_first_rise_after_release_ps"] = (first - RESET_RELEASE) * 1e12
    failed = figures["c15_period_error_ps"] > 0.1 * 4 * period * 1e12
    return figures, failed


def print_figures(prefix, figures):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["lane", "driver", "div"])
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--words", type=int, default=25)
    parser.add_argument("--reuse", action="store_true", help="analyse the waveforms of the last lane run")
    args = parser.parse_args(argv)
    failed = False
    if args.mode == "lane":
        figures, failed = lane(args.corner, args.words, args.reuse)
        print_figures("", figures)
    elif args.mode == "driver":
        figures, failed = driver(args.corner)
        print_figures("", figures)
    else:
        for scale, prefix in ((1.0, "nominal_"), (1.3, "fast_clock_")):
            figures, bad = div(args.corner, scale)
            print_figures(prefix, figures)
            failed |= bad and scale == 1.0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
