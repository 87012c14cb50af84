"""The record of one lane run at 14 Gb/s (make lane14) as doc/lane14.md, a failed run too."""
import argparse
import datetime
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
NAME = "lane14"
LINE = re.compile(rf"^{NAME}\.([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+|nan|inf|-inf)\s*$")
CODES = (("delay_code", "delay code"), ("duty_code", "duty code"), ("trim_a", "trim a"), ("trim_b", "trim b"),
         ("slip", "slip"), ("training_failures", "training failure bits"))
EYES = (("eye_height_mv", "eye height at the slicer input", "mV"),
        ("eye_width_ui", "eye width at the slicer input", "UI"),
        ("slicer_a_eye_height_mv", "slicer a, height of its own bits' eye", "mV"),
        ("slicer_a_eye_width_ui", "slicer a, width of its own bits' eye", "UI"),
        ("slicer_a_from_centre_ui", "slicer a, instants from that eye's centre", "UI"),
        ("slicer_b_eye_height_mv", "slicer b, height of its own bits' eye", "mV"),
        ("slicer_b_eye_width_ui", "slicer b, width of its own bits' eye", "UI"),
        ("slicer_b_from_centre_ui", "slicer b, instants from that eye's centre", "UI"),
        ("model_eye_height_mv", "model eye height over the same bits", "mV"),
        ("slicer_eye_error_pct", "model against transistors, worse slicer", "%"),
        ("sample_offset_ui", "sampling offset", "UI"),
        ("spacing_error_ps", "clk to clkb spacing error", "ps"),
        ("clock_edge_ps", "slowest slicer clock edge", "ps"),
        ("energy_pj_per_bit", "energy per bit", "pJ"))
COST = (("cpu_seconds", "CPU time of the bench with its simulations", "s"),
        ("wall_seconds", "wall time of the bench", "s"),
        ("lane_cpu_seconds", "CPU time of the lane transient alone", "s"),
        ("lane_time_points", "time points of the lane transient", ""))


class RecordError(RuntimeError):
    pass


def read_status(run):
    path = pathlib.Path(run) / "status"
    if not path.is_file():
        raise RecordError(f"no exit status of the bench in {run}: the bench did not run")
    text = path.read_text().strip()
    if not re.fullmatch(r"\d+", text):
        raise RecordError(f"garbled exit status {text!r} in {path}")
    return int(text)


def read_figures(run):
    """The `lane14.NAME = number` lines of the bench's output; a garbled one is an error."""
    path = pathlib.Path(run) / "figures.txt"
    if not path.is_file():
        raise RecordError(f"no output of the bench in {run}")
    found = {}
    for line in path.read_text().splitlines():
        if not line.startswith(f"{NAME}."):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise RecordError(f"{path}: a line that is no {NAME} figure: {line.strip()!r}")
        if match.group(1) in found:
            raise RecordError(f"{path}: {match.group(1)} printed twice")
        found[match.group(1)] = float(match.group(2))
    return found


def read_time(run):
    """(wall, CPU) seconds from the `/usr/bin/time -f "%e %U %S"` line of time.txt, None if it has none."""
    path = pathlib.Path(run) / "time.txt"
    if not path.is_file():
        return None
    lines = path.read_text().strip().splitlines()
    match = re.fullmatch(r"([0-9.]+) ([0-9.]+) ([0-9.]+)", lines[-1].strip()) if lines else None
    if not match:
        raise RecordError(f"garbled time line in {path}")
    wall, user, system = (float(value) for value in match.groups())
    return wall, user + system


def failure_text(run):
    path = pathlib.Path(run) / "errors.txt"
    lines = path.read_text(errors="replace").strip().splitlines() if path.is_file() else []
    return [line for line in lines if line.strip()][-3:]


def verdict(status, figures):
    if "bit_errors" not in figures or "bits_compared" not in figures:
        return "not measured"
    if figures["bits_compared"] < 1:
        raise RecordError("the bench compared no bits")
    if status:
        return "bench failed"
    return "met" if figures["bit_errors"] == 0 else "not met"


def number(value, unit=""):
    text = f"{int(value)}" if float(value).is_integer() else f"{value:.4g}"
    return f"{text} {unit}".strip()


def source(run):
    """The commit that the bench ran from, as make lane14 wrote it before the run, else the present one."""
    path = pathlib.Path(run) / "source"
    if path.is_file():
        lines = path.read_text().strip().splitlines()
        if not lines or not re.fullmatch(r"[0-9a-f]{7,40}", lines[0].strip()):
            raise RecordError(f"garbled commit in {path}")
        return "commit " + " ".join(line.strip() for line in lines)
    return f"commit {commit()} (read after the run)"


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with local changes" if dirty else "")


def markdown(run, command, date, origin, cores, notes=()):
    status = read_status(run)
    figures = read_figures(run)
    outcome = verdict(status, figures)
    timed = read_time(run)
    lines = [f"<!-- generated by `{command}` (tools/lane14_record.py) from the lane bench at 14 Gb/s; do not edit -->",
             "# Lane at 14 Gb/s", "",
             "The lane bench (benches/lane.py) runs here at 14 Gb/s, with PETREL_RATE_GBPS=14: the bench clock is "
             "7 GHz, the UI 71.4 ps, clk_1g5 1.75 GHz and the logic's word clock 875 MHz. The model's block runs and "
             "the training of petrel_rx run at the same rate, so the codes come from the model at 14 Gb/s. The lane "
             "runs on transistors from the schematic netlists, with estimated wire loads, at tt_25c only. The "
             "stretch row prbs_14g (at most 0 bit errors) reads the figure lane14.bit_errors, which no sign-off run "
             "prints, because the bench stays out of CI. The bits compared are one PRBS7 period and prove no low "
             "error rate.", "",
             "## Result", "",
             "| row | bits compared | bit errors | result | bench exit status |", "|---|---|---|---|---|",
             f"| prbs_14g | {number(figures['bits_compared']) if 'bits_compared' in figures else 'none'} | "
             f"{number(figures['bit_errors']) if 'bit_errors' in figures else 'none'} | {outcome} | {status} |", ""]
    failure = failure_text(run)
    if status != 0:
        lines += ["The bench ended with a failure:", "", "```", *failure, "```", ""]
    lines += ["## Run", "", "| item | value |", "|---|---|",
              f"| date | {date} |", f"| command | `{command}` |", f"| source | {origin} |",
              f"| corner | tt_25c, schematic, mismatch seed {number(figures.get('mismatch_seed', 1))} |",
              f"| cores | {cores} |"]
    for key, label, unit in COST:
        if key in figures:
            lines.append(f"| {label} | {number(figures[key], unit)} |")
    if timed:
        lines.append(f"| wall and CPU time of the whole command | {timed[0]:.0f} s, {timed[1]:.0f} s |")
    lines.append("")
    codes = [(label, figures[key]) for key, label in CODES if key in figures]
    if codes:
        lines += ["## Trained codes", "", "| code | value |", "|---|---|"]
        lines += [f"| {label} | {number(value)} |" for label, value in codes] + [""]
    eyes = [(label, figures[key], unit) for key, label, unit in EYES if key in figures]
    if eyes:
        lines += ["## Eye and clocks", "",
                  f"Over the data words with one word either side ({number(figures.get('eye_bits', 0))} bits).", "",
                  "| figure | value |", "|---|---|"]
        lines += [f"| {label} | {number(value, unit)} |" for label, value, unit in eyes] + [""]
    if notes:
        lines += ["## Design failure notes", ""] + [f"- {note}" for note in notes] + [""]
    return "\n".join(lines), status, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, type=pathlib.Path, help="folder that make lane14 ran the bench in")
    parser.add_argument("--command", default="make lane14")
    parser.add_argument("--out", required=True, type=pathlib.Path)
    args = parser.parse_args(argv)
    date = datetime.date.today().isoformat()
    cores = f"{len(os.sched_getaffinity(0))}, PETREL_JOBS={os.environ.get('PETREL_JOBS', 'unset')}"
    notes = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "doc" / "failures").glob("lane14-*.md"))
    try:
        text, status, figures = markdown(args.run, args.command, date, source(args.run), cores, notes)
    except RecordError as error:
        print(f"lane14 record failed: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    if "bit_errors" in figures:
        print(f"{NAME}.bit_errors = {number(figures['bit_errors'])}")
    else:
        print(f"{NAME}.bit_errors: not measured, the bench exited {status}")
    return 1 if status else 0


if __name__ == "__main__":
    sys.exit(main())
