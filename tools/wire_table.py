"""Every margin of two sign-off runs side by side: the estimated wire loads and the doubled ones."""
import argparse
import datetime
import json
import pathlib
import re
import sys

CORNERS = ("tt_25c", "ss_125c", "ff_m40c")

# bench, figure, what it is, unit
FIGURES = [
    ("lane", "bit_errors", "bit errors, trained codes", "bits"),
    ("lane", "bits_compared", "bits compared", "bits"),
    ("lane", "eye_height_mv", "eye height at the slicer input", "mV"),
    ("lane", "eye_width_ui", "eye width at the slicer input", "UI"),
    ("lane", "sample_offset_ui", "sampling phase from the eye centre", "UI"),
    ("lane", "eye_height_error_pct", "model agreement error", "%"),
    ("lane", "spacing_error_ps", "clock spacing error at the slicer pins", "ps"),
    ("lane", "clock_edge_ps", "slowest clock edge at the slicer pins", "ps"),
    ("lane", "energy_pj_per_bit", "energy per bit", "pJ"),
    ("model", "eye_height_1e12_mv", "model eye height at 1e-12", "mV"),
    ("model", "eye_width_1e12_ui", "model eye width at 1e-12", "UI"),
    ("model", "timing_margin_ui", "model timing margin at 1e-12", "UI"),
    ("model", "delay_code", "trained delay code", ""),
    ("model", "duty_code", "trained duty code", ""),
    ("model", "duty_error_ps", "model duty error after trim", "ps"),
    ("model", "duty_headroom_ps", "duty trim headroom", "ps"),
    ("model", "latency_words", "path latency d", "word cycles"),
    ("model", "latency_errors", "retimer latency cases failed", "cases"),
    ("model", "wake_errors", "retimer wake cases failed", "cases"),
    ("delay", "range_ps", "delay range", "ps"),
    ("delay", "max_step_ps", "largest delay step", "ps"),
    ("delay", "min_step_ps", "smallest delay step", "ps"),
    ("delay", "spacing_change_ps", "spacing change over the delay codes", "ps"),
    ("duty|delay", "duty_error_ps", "duty error after trim, nominal part", "ps"),
    ("duty|delay", "duty_error_worst_ps", "duty error after trim, worst seed", "ps"),
    ("slicer", "trim_range_mv", "slicer trim range, smaller side", "mV"),
    ("slicer", "residual_offset_mv", "residual offset after trim", "mV"),
    ("tx", "word_errors", "transmitter bit errors, nine serialisers", "bits"),
    ("tx", "handoff_setup_min_ps", "shortest serialiser hand-off setup", "ps"),
    ("tx", "handoff_hold_min_ps", "shortest serialiser hand-off hold", "ps"),
    ("divider", "illegal_unrecovered", "rx_div4 illegal states not recovered", "states"),
]

# "a|b": from bench a, or from bench b in runs made before the duty parts left the delay bench

# the path latency window of the retimer, in word cycles (row path_latency)
LATENCY_WINDOW = (1.15, 2.0)

LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+|nan|inf)\s*$")


class TableError(RuntimeError):
    pass


def bench_figures(run, bench, corner):
    """Every `name = number` line that a bench printed at a corner of a sign-off run."""
    log = pathlib.Path(run) / "spec" / bench / corner / "command.log"
    if not log.is_file():
        raise TableError(f"no log of bench {bench} at {corner}: {log}")
    found = {}
    for line in log.read_text().splitlines():
        match = LINE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


SIM_LOG = "signoff.log"
SIM_ROW = re.compile(r"^row (\w+), ([^:]+):")


def verdict(run):
    """Verdict, failed spec rows and the date of a sign-off run's report, or of a `signoff sim`
    run whose printed rows were kept in signoff.log beside its spec folder."""
    report = pathlib.Path(run) / "report.json"
    if report.is_file():
        data = json.loads(report.read_text())
        failed = [item["name"] for item in data["checks"]["spec"]["items"] if item["status"] != "pass"]
        return data["verdict"], failed, datetime.date.fromtimestamp(report.stat().st_mtime).isoformat()
    log = pathlib.Path(run) / SIM_LOG
    if not log.is_file():
        raise TableError(f"neither a sign-off report nor a kept signoff sim log in {run}")
    states = [SIM_ROW.match(line) for line in log.read_text().splitlines()]
    states = [match.groups() for match in states if match]
    if not states:
        raise TableError(f"no row in the signoff sim log {log}")
    # signoff sim prints "met" or "met on the schematic" for a row it passes
    failed = sorted({name for name, state in states if state.split()[0] != "met"})
    return "not a sign-off (signoff sim)", failed, datetime.date.fromtimestamp(log.stat().st_mtime).isoformat()


def collect(run, benches, reruns=None, corners=CORNERS):
    """Figures of every bench at every corner; reruns maps a bench to a later run that replaces it."""
    table = {}
    for choice in benches:
        names = choice.split("|")
        for corner in corners:
            for bench in names:
                source = (reruns or {}).get(bench, run)
                log = pathlib.Path(source) / "spec" / bench / corner / "command.log"
                if log.is_file() or bench == names[-1]:
                    table[choice, corner] = bench_figures(source, bench, corner)
                    break
    return table


def number(value, unit):
    if unit in ("bits", "cases", "states", ""):
        return f"{value:.0f}"
    return f"{value:.3f}" if abs(value) < 10 else f"{value:.1f}"


def rows(base, doubled, corners=CORNERS):
    """(what, unit, corner, 1x, 2x), with None where a run printed no such figure."""
    out = []
    for bench, name, what, unit in FIGURES:
        for corner in corners:
            out.append((what, unit, corner, base[bench, corner].get(name), doubled[bench, corner].get(name)))
    low, high = LATENCY_WINDOW
    for corner in corners:
        margins = []
        for table in (base, doubled):
            words = table["model", corner].get("latency_words")
            margins.append(None if words is None else min(words - low, high - words))
        out.append(("margin of d to the retimer window", "word cycles", corner, *margins))
    return out


def markdown(base_run, doubled_run, command, date, reruns=None, corners=CORNERS):
    """The table as markdown, and the count of missing figures. reruns: {bench: run} of the
    doubled loads, for a bench whose figures come from a later run than doubled_run."""
    benches = sorted({bench for bench, *_ in FIGURES})
    base = collect(base_run, benches, corners=corners)
    doubled = collect(doubled_run, benches, reruns, corners)
    base_verdict, base_failed, base_date = verdict(base_run)
    doubled_verdict, doubled_failed, doubled_date = verdict(doubled_run)
    scope = "" if tuple(corners) == CORNERS else f" The doubled loads were run at {', '.join(corners)} only."
    lines = [
        f"<!-- generated by tools/wire_table.py on {date} from the runs at the estimated wire loads "
        f"({base_date}) and at doubled loads ({doubled_date}); do not edit -->",
        "# Margins at the estimated and the doubled wire loads",
        "",
        "Schematic figures from two runs, one at the estimated wire loads "
        "(0.15 fF on every local net, 16 fF of spine a phase) and one with every estimated wire load "
        f"doubled (0.3 fF and 32 fF). Command: `{command}`.{scope} Lane figures come from 128 simulated bits "
        "at each corner, model figures are estimates from the statistical eye.",
        "",
        *[f"The doubled loads' {bench} figures come from a later run of that bench alone, "
          "after a change to the bench." for bench in sorted(reruns or {})],
        "",
        "| run | date | verdict | rows failed |",
        "|---|---|---|---|",
        f"| 1x | {base_date} | {base_verdict} | {', '.join(base_failed) or 'none'} |",
        f"| 2x | {doubled_date} | {doubled_verdict} | {', '.join(doubled_failed) or 'none'} |",
        "",
        "| figure | unit | corner | 1x | 2x | change |",
        "|---|---|---|---|---|---|",
    ]
    missing = 0
    for what, unit, corner, one, two in rows(base, doubled, corners):
        if one is None or two is None:
            missing += 1
        cells = [number(value, unit) if value is not None else "missing" for value in (one, two)]
        change = number(two - one, unit) if one is not None and two is not None else "none"
        lines.append(f"| {what} | {unit} | {corner} | {cells[0]} | {cells[1]} | {change} |")
    if missing:
        lines += ["", f"{missing} figures are missing, because their bench printed none in that run."]
    return "\n".join(lines) + "\n", missing


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--base", default="build/signoff/petrel")
    parser.add_argument("--doubled", default="build/signoff/petrel-wire2x")
    parser.add_argument("--out", default="doc/wire2x.md")
    parser.add_argument("--command", default="make wire2x")
    parser.add_argument("--rerun", action="append", default=[], metavar="BENCH=RUN",
                        help="take a bench's doubled-load figures from a later run of it")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of the doubled run, with commas")
    args = parser.parse_args(argv)
    try:
        reruns = dict(item.split("=", 1) for item in args.rerun)
        corners = tuple(args.corners.split(","))
        unknown = [corner for corner in corners if corner not in CORNERS]
        if unknown or not corners:
            raise ValueError(f"unknown corners {unknown}")
        text, missing = markdown(args.base, args.doubled, args.command, datetime.date.today().isoformat(),
                                 reruns, corners)
    except (TableError, KeyError, ValueError) as error:
        print(f"wire table failed: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.out).write_text(text)
    if missing:
        print(f"wire table: {missing} figures missing", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
