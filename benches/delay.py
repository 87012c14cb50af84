#!/usr/bin/env python3
import concurrent.futures
import csv
import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from petrel import spice

PERIOD = 1 / 6e9
CODES = 64
RECEIVED_HIGH = {"tt_25c": 0.265, "ss_125c": 0.240, "ff_m40c": 0.290}
TERMINATION = 51.0
LINE_DC_RESISTANCE = 24.0
EDGE = 4
START = 300e-12
STEADY_PS = 1.0
MAX_DELAY = 520e-12
SLICERS_PER_PHASE = 8
STEP = "1p"
PARALLEL = 3

MEASURES = ("tin_r", "tin_f", "tclk_r", "tclk_f", "tclkb_r", "tclkb_f", "tin_early", "tclk_early", "ref_ripple")


def source_level(corner):
    """Open-circuit drive that gives the corner's received high level through the line's DC drop."""
    if corner not in RECEIVED_HIGH:
        raise spice.SimulationError(f"no received strobe level for corner {corner}")
    termination = TERMINATION * spice.CORNERS[corner]["rscale"]
    return RECEIVED_HIGH[corner] * (50 + LINE_DC_RESISTANCE + termination) / termination


def reference_level(corner, header, netlist, folder):
    """Static reference of the strobe receiver, which starts the transient because the path's
    operating point does not converge."""
    deck = "\n".join([
        "* strobe reference level", header, ".param wire_c=0.15f", netlist,
        "Vdd vdd 0 {vdd}", "Xref ref vdd 0 vref_div",
        ".control", "op", "let level = v(ref)", "let supply = v(vdd)", "echo level $&level $&supply",
        "quit", ".endc", ".end", ""])
    log = spice.run(deck, folder / "reference", "reference")
    found = re.search(r"^level\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$", log, re.M)
    if not found:
        raise spice.SimulationError("no reference level in the operating point run")
    return float(found.group(1)), float(found.group(2))


def line_text():
    """The strobe wire, the project's channel model."""
    text = (ROOT / "spice" / "channel.spice").read_text()
    if not re.search(r"^\s*\.subckt\s+channel1\s+in\s+out\b", text, re.M):
        raise spice.SimulationError("spice/channel.spice has no channel1 subcircuit")
    return text + "\nXline line0 strobe channel1"


def subckt_ports(netlist, name):
    found = re.search(rf"^\s*\.subckt\s+{name}\s+([^\n]*)", netlist, re.I | re.M)
    if not found:
        return None
    return [p for p in found.group(1).split() if "=" not in p]


def load_text(netlist, corner):
    """Clock loads of eight lanes: one real slicer on each phase, the other seven as their pins'
    switching charge, and the real divide-by-four."""
    slicer = subckt_ports(netlist, "slicer")
    divider = subckt_ports(netlist, "rx_div4")
    if slicer is None or divider is None:
        raise spice.SimulationError("the netlist lacks the slicer or rx_div4 that load the delay line")
    lines = ["Xslicer_ref slicer_ref vdd 0 vref_div"]
    for phase in ("clk", "clkb"):
        nets = []
        for port in slicer:
            if port in ("in", "ref"):
                nets.append("slicer_ref")
            elif port == "clk":
                nets.append(phase)
            elif port == "vdd":
                nets.append("vdd")
            elif port in ("vss", "cal") or re.fullmatch(r"t\d+", port):
                nets.append("0")
            else:
                nets.append(f"{port}_{phase}")
        lines.append(f"Xslicer_{phase} {' '.join(nets)} slicer")
        lines += [f"Cw_{n} {n} 0 {{wire_c*cscale}}" for n in nets if n.endswith(f"_{phase}")]
        others = SLICERS_PER_PHASE - 1
        lines.append(f"Cpins_{phase} {phase} 0 {others * spice.SLICER_CLOCK_PIN[corner]:.4e}")
        lines.append(f"Cw_pins_{phase} {phase} 0 {{{others}*wire_c*cscale}}")

    nets = []
    for index, port in enumerate(divider):
        if index < 3:
            nets.append(("clk", "clkb", "0")[index])
        elif port in ("vdd", "vss"):
            nets.append("vdd" if port == "vdd" else "0")
        else:
            nets.append(f"div_{port}")
    lines.append(f"Xdivider {' '.join(nets)} rx_div4")
    lines += [f"Cw_{n} {n} 0 {{wire_c*cscale}}" for n in nets if n.startswith("div_")]
    return "\n".join(lines)


def deck_text(corner, codes, header, netlist, reference):
    stop = START + EDGE * PERIOD + MAX_DELAY
    rise = 20e-12
    lines = [
        f"* strobe delay bench, codes {codes[0]} to {codes[-1]}",
        header,
        ".param wire_c=0.15f",
        f".param vopen={source_level(corner):.5g}",
        "".join(f".param b{k}=0\n" for k in range(6)),
        netlist,
        (ROOT / "spice" / "rx_strobe.sp").read_text(),
        ".option method=gear",
        "",
        "* the path starts from rest because its operating point does not converge, so the",
        "* reference and its decoupling start charged and edges are counted after START",
        f".ic v(xpath.ref)={reference[0]:.6g} v(vdd)={reference[1]:.6g}",
        "",
        "* supply and mid-supply level",
        "Vdd vdd 0 {vdd}",
        "Rhalf_top vdd half 10k",
        "Rhalf_bottom half 0 10k",
        "",
        "* strobe driver and line",
        f"Vstrobe drive 0 pulse(0 {{vopen}} {START * 1e12:g}p {rise * 1e12:g}p {rise * 1e12:g}p "
        f"{(PERIOD / 2 - rise) * 1e12:.4f}p {PERIOD * 1e12:.4f}p)",
        "Rsource drive line0 50",
        line_text(),
        "",
        "* delay code through the logic's output resistance",
    ]
    for k in range(6):
        lines.append(f"Vcode{k} code{k} 0 {{b{k}*vdd}}")
        lines.append(f"Rcode{k} code{k} dly{k} 1k")
    lines += [
        "",
        "Xpath strobe dly0 dly1 dly2 dly3 dly4 dly5 clk clkb vdd 0 rx_strobe",
        "",
        "* clock loads",
        load_text(netlist, corner),
        "",
        ".control",
        "set noaskquit",
    ]
    for code in codes:
        for k in range(6):
            lines.append(f"alterparam b{k}={(code >> k) & 1}")
        lines += [
            "reset",
            f"tran {STEP} {stop * 1e12:.1f}p uic",
            f"meas tran tin_r when v(strobe)=v(xpath.ref) rise={EDGE} td={START:.4g}",
            f"meas tran tin_f when v(strobe)=v(xpath.ref) fall={EDGE} td={START:.4g}",
            f"meas tran tclk_r when v(clk)=v(half) rise={EDGE} td={START:.4g}",
            f"meas tran tclk_f when v(clk)=v(half) fall={EDGE} td={START:.4g}",
            f"meas tran tclkb_r when v(clkb)=v(half) rise={EDGE} td={START:.4g}",
            f"meas tran tclkb_f when v(clkb)=v(half) fall={EDGE} td={START:.4g}",
            f"meas tran tin_early when v(strobe)=v(xpath.ref) rise={EDGE - 1} td={START:.4g}",
            f"meas tran tclk_early when v(clk)=v(half) rise={EDGE - 1} td={START:.4g}",
            f"meas tran ref_ripple pp v(xpath.ref) from={START + (EDGE - 2) * PERIOD:.4g} "
            f"to={START + EDGE * PERIOD:.4g}",
            f"meas tran end_level find v(clk) at={stop - 1e-12:.4g}",
            f"echo row {code} " + " ".join(f"$&{name}" for name in MEASURES),
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_rows(log, codes):
    rows = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 2 + len(MEASURES) and fields[0] == "row":
            try:
                rows[int(fields[1])] = dict(zip(MEASURES, map(float, fields[2:])))
            except ValueError:
                raise spice.SimulationError(f"garbled measure row: {line}") from None
    missing = [c for c in codes if c not in rows]
    if missing:
        raise spice.SimulationError(f"no measures for codes {missing}")
    return rows


def code_row(code, times):
    """Delay and clock timing of one code, in ps, from the edge times of the same strobe cycle."""
    values = [times[name] for name in MEASURES]
    if not all(math.isfinite(v) and v >= 0 for v in values):
        raise spice.SimulationError(f"code {code}: bad edge times {values}")
    delay = times["tclk_r"] - times["tin_r"]
    if not 0 < delay < MAX_DELAY:
        raise spice.SimulationError(f"code {code}: delay {delay * 1e12:.1f} ps is out of reach")
    earlier = times["tclk_early"] - times["tin_early"]
    return {
        "code": code,
        "delay_ps": delay * 1e12,
        "settling_ps": (delay - earlier) * 1e12,
        "spacing_error_ps": (times["tclkb_r"] - times["tclk_r"] - PERIOD / 2) * 1e12,
        "fall_delay_ps": (times["tclk_f"] - times["tin_f"]) * 1e12,
        "complement_skew_ps": (times["tclkb_r"] - times["tclk_f"]) * 1e12,
        "ref_ripple_mv": times["ref_ripple"] * 1e3,
    }


def measure(corner=None, folder=None, codes=range(CODES)):
    """Run the strobe path at one corner and return one timing row per delay code."""
    corner = corner or spice.corner_name()
    if folder is None:
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "delay")
    folder = pathlib.Path(folder)
    header = spice.header_text(corner)
    netlist = spice.netlist_text()

    reference = reference_level(corner, header, netlist, folder)

    def run_code(code):
        log = spice.run(deck_text(corner, [code], header, netlist, reference), folder / f"code{code:02d}", "delay")
        return parse_rows(log, [code])

    times = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        for rows in pool.map(run_code, codes):
            times.update(rows)
    rows = [code_row(code, times[code]) for code in codes]
    unsteady = [r["code"] for r in rows if abs(r["settling_ps"]) > STEADY_PS]
    if unsteady:
        raise spice.SimulationError(f"delay still moving at edge {EDGE} for codes {unsteady}")
    return rows


def code_delays(corner=None, folder=None):
    """Delay from the strobe at the receiver input to clk, in ps, for codes 0 to 63."""
    return [row["delay_ps"] for row in measure(corner, folder)]


def summary(rows):
    delays = [row["delay_ps"] for row in rows]
    steps = [b - a for a, b in zip(delays, delays[1:])]
    return {
        "range_ps": delays[-1] - delays[0],
        "max_step_ps": max(steps),
        "min_step_ps": min(steps),
        "duty_error_ps": max(abs(row["spacing_error_ps"]) for row in rows),
        "code0_delay_ps": delays[0],
    }


def write_csv(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{v:.3f}" if isinstance(v, float) else v) for k, v in row.items()})


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "delay")
    try:
        rows = measure(spice.corner_name(), folder)
    except spice.SimulationError as error:
        print(f"delay bench failed: {error}", file=sys.stderr)
        return 1
    write_csv(rows, folder / "delay_codes.csv")
    for name, value in summary(rows).items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
