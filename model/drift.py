"""Sampling instants of the kept codes after a wake at another supply or temperature, and their place in the 1e-12 eye."""
import argparse
import concurrent.futures
import csv
import json
import math
import os
import pathlib
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import blocks, stateye  # noqa: E402
from model import params as parameter_set  # noqa: E402
from model.frontend import FrontEnd  # noqa: E402
from petrel import spice  # noqa: E402

SUPPLY_STEPS = (-0.05, -0.025, 0.025, 0.05)
SUPPLY_RANGE = (0.665, 0.735)
TEMPERATURE_RANGE = (-40.0, 125.0)
RANGE_SUPPLIES = (0.665, 0.700, 0.735)
# cold at the highest supply, hot at the lowest
COMBINED_WAKES = ((0.735, -40.0), (0.665, 125.0))
FORMS = ("ci", "grid")
SAME_SUPPLY = 1e-4
SAME_TEMPERATURE = 0.5
ROUNDING_PS = 1e-6
PARALLEL = 2
MEASURED_PAIRS = 4
MEASURED_PERIODS = 6
PATH_PROBES = ("strobe", "xpath.ref", "xpath.line", "xpath.lineb", "sclk0", "sclkb0")
FULL_FIGURES = ("ref_mv", "high_mv", "strobe_ps", "aperture_ps", "victim_mv", "victim_odd_mv", "path_delay_ps",
                "path_spacing_ps")
RESPONSES = ("victim_mv", "victim_odd_mv")
PATH_FIGURES = ("path_delay_ps", "path_spacing_ps")


class DriftError(RuntimeError):
    pass


@dataclass(frozen=True)
class Wake:
    kind: str
    vdd: float
    temp: float
    step: float

    @property
    def name(self):
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"v{round(self.vdd * 1e4)}_t{temp}".replace(".", "p")


# corner header

def header_condition(header):
    """(vdd, temperature) of a corner header."""
    supply = re.findall(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", header, re.M | re.I)
    temperature = re.findall(r"^\s*\.temp\s+([-+0-9.eE]+)\s*$", header, re.M | re.I)
    if len(supply) != 1 or len(temperature) != 1:
        raise DriftError(f"the corner header has {len(supply)} '.param vdd=' and {len(temperature)} "
                         "'.temp' lines, one of each expected")
    return float(supply[0]), float(temperature[0])


def rewrite_header(header, vdd, temp):
    """The corner header with its supply and temperature lines replaced."""
    header_condition(header)
    text = re.sub(r"^(\s*\.param\s+vdd\s*=\s*)[-+0-9.eE]+(\s*)$", rf"\g<1>{vdd:.6g}\g<2>", header,
                  flags=re.M | re.I)
    return re.sub(r"^(\s*\.temp\s+)[-+0-9.eE]+(\s*)$", rf"\g<1>{temp:g}\g<2>", text, flags=re.M | re.I)


# wake conditions

def supply_wakes(vdd, temp):
    """The corner's supply stepped by SUPPLY_STEPS and clipped to the specification's range."""
    wakes = {}
    for step in SUPPLY_STEPS:
        supply = min(max(vdd * (1 + step), SUPPLY_RANGE[0]), SUPPLY_RANGE[1])
        if abs(supply - vdd) > SAME_SUPPLY:
            wakes[round(supply, 6)] = Wake("supply", round(supply, 6), temp, (supply / vdd - 1) * 100)
    return list(wakes.values())


def range_wakes(vdd, temp, others=()):
    """The specification's three supplies at the corner's temperature, less the corner's own and those measured anyway."""
    taken = [vdd] + [wake.vdd for wake in others if wake.temp == temp]
    return [Wake("range", supply, temp, (supply / vdd - 1) * 100) for supply in RANGE_SUPPLIES
            if all(abs(supply - other) > SAME_SUPPLY for other in taken)]


def temperature_wakes(vdd, temp, ends=TEMPERATURE_RANGE):
    return [Wake("temperature", vdd, end, end - temp) for end in ends if abs(end - temp) > SAME_TEMPERATURE]


def combined_wakes(vdd, temp, others=()):
    """COMBINED_WAKES less the trained condition and those measured anyway; the step is the supply's, in %."""
    taken = [(vdd, temp)] + [(wake.vdd, wake.temp) for wake in others]
    return [Wake("combined", supply, hot, (supply / vdd - 1) * 100) for supply, hot in COMBINED_WAKES
            if all(abs(supply - other) > SAME_SUPPLY or abs(hot - warm) > SAME_TEMPERATURE
                   for other, warm in taken)]


def farthest_supply(vdd):
    """The specification's supply farthest from vdd, the lower of two equally far (the slower path)."""
    distances = [abs(supply - vdd) for supply in RANGE_SUPPLIES]
    return min(supply for supply, distance in zip(RANGE_SUPPLIES, distances)
               if distance >= max(distances) - SAME_SUPPLY)


def ci_wakes(vdd, temp):
    """CI's one wake: the farthest of the specification's supplies at the corner's temperature."""
    supply = farthest_supply(vdd)
    return [Wake("range", supply, temp, (supply / vdd - 1) * 100)]


def grid_wakes(vdd, temp):
    """Every first-pass wake of the grid; a lost temperature end adds its halfway wake later."""
    wakes = supply_wakes(vdd, temp) + temperature_wakes(vdd, temp)
    wakes += range_wakes(vdd, temp, wakes)
    return wakes + combined_wakes(vdd, temp, wakes)


def nearer_wake(wake, temp):
    """Halfway between the corner's temperature and a temperature wake."""
    middle = (wake.temp + temp) / 2
    return Wake("temperature", wake.vdd, middle, middle - temp)


# arithmetic

def eye_edges(eye):
    """(left, right) ends of the 1e-12 eye at the reference, in ps from the launch; a closed eye
    has both at its best phase."""
    return eye.left_ps, eye.right_ps


def instants(values, delay_code, duty_code, delay_change=0.0, spacing_change=0.0):
    """t_a = strobe + delay[dly] + change + aperture, t_b = t_a + T + s(duty, dly) + its change."""
    front = FrontEnd(values)
    ta, tb = front.sample_times_ps(delay_code, duty_code)
    return ta + delay_change, tb + delay_change + spacing_change


def periods_back(instant, centre, ui):
    """Whole periods of two UI between a sampling instant and the centre of its own parity's eye,
    which the kept framing fixes."""
    return int(round((instant - centre) / (2 * ui)))


def margins(edges, placed):
    """(left, right): the smallest distance of any placed instant from each end of the eye."""
    left, right = edges
    if right <= left:
        # a closed eye leaves no margin, and every instant counts as lost by half a UI
        return -math.inf, -math.inf
    return min(x - left for x in placed), min(right - x for x in placed)


def lost(left, right):
    """True when an instant lies outside the eye; a shift of exactly the margin is the limit, kept."""
    return min(left, right) < -ROUNDING_PS


def tolerated(points):
    """The step reached before the margin falls below zero, from (step, margin) points of one
    direction that start at the trained condition: interpolated linearly at the first loss, else
    the largest step measured. 0 when the trained condition itself is lost or no step was measured."""
    points = sorted(points, key=lambda point: abs(point[0]))
    if not points or points[0][0] != 0:
        raise DriftError("the steps must start at the trained condition")
    if points[0][1] < -ROUNDING_PS:
        return 0.0
    for (step0, margin0), (step1, margin1) in zip(points, points[1:]):
        if margin1 < -ROUNDING_PS:
            if math.isinf(margin1):
                return abs(step0)
            return abs(step0 + (step1 - step0) * margin0 / (margin0 - margin1))
    return abs(points[-1][0])


# measurement at one condition

def path_timing(corner, folder, delay_code, duty_code):
    """Delay from the received strobe's crossing to sclk at the slicer pins of lane 0 and the
    spacing error there, at codes held from the start, under the eight-lane load."""
    import delay

    folder = pathlib.Path(folder)
    header = spice.header_text(corner)
    netlist = spice.netlist_text()
    reference = delay.reference_level(corner, header, netlist, folder)
    pins = delay.measure_pins(corner, header, netlist, folder / "pins")
    warm = delay.START + delay.WARM_PERIODS * delay.PERIOD
    stop = warm + MEASURED_PERIODS * delay.PERIOD + delay.MAX_DELAY
    schedule = {"dly": [(0.0, delay_code)], "duty": [(0.0, duty_code)], "chop": [(0.0, 0)]}
    deck = delay.deck_text("strobe path at the kept codes", header, netlist, pins, reference, schedule, stop,
                           list(PATH_PROBES), (("", "rx_strobe", "duty_pd"),))
    spice.run(deck, folder / "path", "path", shared=True)
    waves = spice.read_wrdata(folder / "path" / "wave.txt", delay.probe_names(list(PATH_PROBES)))
    spice.check_end(waves, stop)
    # the path's first edges after the start are the simulator's, not a wake's, so pairing begins
    # as in the delay sweep, one period and the longest delay before the measured pairs
    edges = delay.paired_edges(waves, float(reference[1]), warm - delay.PERIOD - delay.MAX_DELAY)
    delay.check_pairing(edges)

    # the last pair may meet the pattern's end, so the pairs before it are taken
    late = np.flatnonzero(edges["strobe"] > warm)[-MEASURED_PAIRS - 1:-1]
    if late.size < MEASURED_PAIRS:
        raise spice.SimulationError(f"{late.size} edge pairs after the warm-up, {MEASURED_PAIRS} needed")
    delays = edges["sclk0"][late] - edges["strobe"][late]
    spacing = edges["sclkb0"][late] - edges["sclk0"][late] - delay.PERIOD / 2
    return float(np.mean(delays) * 1e12), float(np.mean(spacing) * 1e12)


def victim_run(corner, folder, name, driven, parity, lengths):
    """The far end of one of the model bench's victim runs, with the trained bit lengths."""
    where = pathlib.Path(folder) / f"pulse_{name}"
    window = blocks.WINDOW + blocks.PERIOD
    spice.run(blocks.pulse_deck(corner, driven, window, parity, *lengths), where, "pulse", shared=True)
    return blocks.far_end(where, window)


def victim_response(victim, none):
    """The victim's pulse response above the run with no pulse, in mV, as the model bench takes it."""
    return ((np.asarray(victim) - np.asarray(none)) * 1e3).round(4).tolist()


def aperture(corner, folder):
    import slicer_unit
    return slicer_unit.Bench(corner, pathlib.Path(folder) / "aperture").aperture()


def measure(corner, folder, delay_code, duty_code, lengths, full=True):
    """Every figure that the sampling instants and the eyes take from the condition of the header.

    The lone ones keep the serialiser's slot excess and stretch of training, lengths.
    """
    folder = pathlib.Path(folder)
    # every job runs one simulation at a time
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        path = pool.submit(path_timing, corner, folder, delay_code, duty_code)
        if full:
            victim = pool.submit(victim_run, corner, folder, "v", "v", 0, lengths)
            odd = pool.submit(victim_run, corner, folder, "v_odd", "v", 1, lengths)
            none = pool.submit(victim_run, corner, folder, "none", None, 0, lengths)
            levels = pool.submit(blocks.static_levels, corner, folder)
            strobe = pool.submit(blocks.strobe_crossing, corner, folder)
            opening = pool.submit(aperture, corner, folder)
        found = dict(zip(PATH_FIGURES, path.result()))
        if full:
            levels = levels.result()
            none = none.result()
            found.update(ref_mv=levels["ref_mv"], high_mv=levels["high_mv"], strobe_ps=strobe.result(),
                         aperture_ps=opening.result(), victim_mv=victim_response(victim.result(), none),
                         victim_odd_mv=victim_response(odd.result(), none))
    return found


def check_measurement(found, full=True):
    """A measurement with every figure present and finite; anything else raises DriftError."""
    if not isinstance(found, dict):
        raise DriftError("a measurement must be an object")
    names = FULL_FIGURES if full else PATH_FIGURES
    missing = [name for name in names if name not in found]
    if missing:
        raise DriftError(f"the measurement lacks {missing}")
    for name in names:
        values = found[name] if name in RESPONSES else [found[name]]
        if not isinstance(values, list) or len(values) < (2 if name in RESPONSES else 1):
            raise DriftError(f"{name} is not a list of values")
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DriftError(f"{name} holds {value!r}, not a finite number")
    return found


def read_measurement(path, full=True):
    path = pathlib.Path(path)
    try:
        found = json.loads(path.read_text())
    except OSError as error:
        raise DriftError(f"cannot read {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise DriftError(f"{path} is not JSON: {error}") from None
    return check_measurement(found, full)


def run_condition(corner, folder, header, wake_vdd, wake_temp, delay_code, duty_code, lengths, full=True):
    """Measure one condition in a child process whose corner header is rewritten to it, so that every
    block deck of the model bench is built at that supply and temperature."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / "header.spice"
    header_path.write_text(rewrite_header(header, wake_vdd, wake_temp))
    output = folder / "measured.json"
    output.unlink(missing_ok=True)
    command = [sys.executable, "-m", "model.drift", "--corner", corner, "--vdd", f"{wake_vdd:.6g}",
               "--temp", f"{wake_temp:g}", "--delay-code", str(delay_code), "--duty-code", str(duty_code),
               "--data-duty", f"{lengths[0]:.6g}", "--data-stretch", f"{lengths[1]:.6g}",
               "--folder", str(folder), "--output", str(output)] + ([] if full else ["--path-only"])
    # no wake run is on the lane's chain
    environment = dict(os.environ, SIGNOFF_HEADER=str(header_path.resolve()), PETREL_BACKGROUND="1")
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    (folder / "measure.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stderr.strip().splitlines() or ["no message"])[-1]
        raise DriftError(f"the measurement at {wake_vdd:g} V and {wake_temp:g} C failed: {tail}")
    return read_measurement(output, full)


# evaluation

def wake_values(values, found, wake):
    """The parameter set at a wake: the victim's response, reference, strobe crossing and aperture
    measured there, everything else as trained."""
    changed = dict(values)
    changed["pulse"] = dict(values["pulse"], victim_mv=found["victim_mv"], victim_odd_mv=found["victim_odd_mv"])
    changed.update(vdd=wake.vdd, ref_mv=found["ref_mv"], strobe_ps=found["strobe_ps"],
                   aperture_ps=found["aperture_ps"])
    return parameter_set.validate(changed)


def place(values, delay_code, duty_code, trained_path, found=None, wake=None):
    """Sampling instants of both slicers at a condition (the trained one when found is None) and
    the even and odd bits' eyes at 1e-12 there."""
    if found is None:
        current, delay_change, spacing_change = values, 0.0, 0.0
    else:
        current = wake_values(values, found, wake)
        delay_change = found["path_delay_ps"] - trained_path["path_delay_ps"]
        spacing_change = found["path_spacing_ps"] - trained_path["path_spacing_ps"]
    eyes = stateye.parity_eyes(current)
    placed = instants(current, delay_code, duty_code, delay_change, spacing_change)
    return eyes, placed


def evaluate(values, delay_code, duty_code, trained_path, measured):
    """One row per condition: instant shift, eye centre shift and margins, the trained condition first.

    measured maps each Wake to its measurement. Each slicer's instant is read in the eye of the
    bits it sampled when trained, and keeps those bits, because the kept framing holds them.
    """
    ui = values["ui_ps"]
    eyes, placed = place(values, delay_code, duty_code, trained_path)
    parities = [stateye.at_instant(eyes, x).parity for x in placed]
    backs = [periods_back(x, eyes[parity].centre_ps, ui) for x, parity in zip(placed, parities)]
    trained = (eyes, placed)
    rows = []
    for wake, found in [(None, None)] + list(measured.items()):
        eyes, placed = trained if wake is None else place(values, delay_code, duty_code, trained_path, found, wake)
        kept = [x - back * 2 * ui for x, back in zip(placed, backs)]
        sides = [margins(eye_edges(eyes[parity]), [x]) for x, parity in zip(kept, parities)]
        left, right = min(side[0] for side in sides), min(side[1] for side in sides)
        eye = eyes[parities[0]]
        rows.append({
            "kind": "trained" if wake is None else wake.kind,
            "vdd": values["vdd"] if wake is None else wake.vdd,
            "temp": None if wake is None else wake.temp,
            "step": 0.0 if wake is None else wake.step,
            "instant_a_ps": kept[0], "instant_b_ps": kept[1],
            "shift_ps": kept[0] - (trained[1][0] - backs[0] * 2 * ui),
            "centre_ps": eye.centre_ps, "width_ps": min(eyes[parity].width_ps for parity in parities),
            "left_ps": left, "right_ps": right, "margin_ps": min(left, right),
            "lost": lost(left, right),
        })
    return rows


def grid_figures(rows, vdd, temp):
    """Tolerated steps each way, the count of the specification's supplies where the eye is lost, and
    that of the combined wakes."""
    trained = rows[0]
    supply = [row for row in rows if row["kind"] in ("supply", "range") and row["temp"] == temp]
    heat = [row for row in rows if row["kind"] == "temperature"]

    def side(rows, sign):
        return tolerated([(0.0, trained["margin_ps"])] + [(row["step"], row["margin_ps"]) for row in rows
                                                          if row["step"] * sign > 0])

    errors = 0
    for target in RANGE_SUPPLIES:
        if abs(target - vdd) <= SAME_SUPPLY:
            errors += trained["lost"]
            continue
        found = [row for row in supply if abs(row["vdd"] - target) <= SAME_SUPPLY]
        if not found:
            raise DriftError(f"no wake measured at {target} V")
        errors += found[0]["lost"]
    inside = [trained] + [row for row in supply if SUPPLY_RANGE[0] - SAME_SUPPLY <= row["vdd"] <= SUPPLY_RANGE[1] + SAME_SUPPLY]
    return {
        "drift_supply_down_pct": side([row for row in supply if row["kind"] == "supply"], -1),
        "drift_supply_up_pct": side([row for row in supply if row["kind"] == "supply"], 1),
        "drift_temp_down_c": side(heat, -1),
        "drift_temp_up_c": side(heat, 1),
        "drift_errors": int(errors),
        "drift_margin_ps": min(row["margin_ps"] for row in inside),
        "drift_combined_errors": sum(int(row["lost"]) for row in rows if row["kind"] == "combined"),
    }


def ci_figures(rows, vdd, temp):
    """CI's figures over its one wake: 1 when the eye is lost there, and the smaller margin of the
    wake and the trained condition."""
    target = farthest_supply(vdd)
    wakes = [row for row in rows[1:] if row["kind"] == "range" and abs(row["vdd"] - target) <= SAME_SUPPLY
             and abs(row["temp"] - temp) <= SAME_TEMPERATURE]
    if len(rows) != 2 or len(wakes) != 1:
        raise DriftError(f"CI takes one wake at {target} V and {temp:g} C, and {len(rows) - 1} rows "
                         f"hold {len(wakes)} of it")
    wake = wakes[0]
    return {"drift_errors": int(wake["lost"]), "drift_margin_ps": min(rows[0]["margin_ps"], wake["margin_ps"])}


def run(values, delay_code, duty_code, folder, header=None, form="ci"):
    """Measure the kept codes at the wakes of the form (FORMS) and return (figures, rows)."""
    if form not in FORMS:
        raise DriftError(f"unknown drift form {form!r}, one of {FORMS} expected")
    folder = pathlib.Path(folder)
    corner = values["corner"]
    header = header or spice.header_text(corner)
    vdd, temp = header_condition(header)
    before = os.times()

    def condition(wake, full=True):
        return run_condition(corner, folder / wake.name, header, wake.vdd, wake.temp, delay_code, duty_code,
                             lengths, full)

    # every shift is taken from the same held-code path run at the trained condition
    lengths = (values["data_duty_ps"], values["data_stretch_ps"])
    trained_path = run_condition(corner, folder / "trained", header, vdd, temp, delay_code, duty_code,
                                 lengths, full=False)
    wakes = grid_wakes(vdd, temp) if form == "grid" else ci_wakes(vdd, temp)
    measured = {wake: condition(wake) for wake in wakes}
    rows = evaluate(values, delay_code, duty_code, trained_path, measured)

    if form == "grid":
        # a lost end of the temperature range is measured again halfway, so the loss is interpolated nearer
        ends = [wake for wake, row in zip(measured, rows[1:]) if wake.kind == "temperature" and row["lost"]]
        for wake in ends:
            middle = nearer_wake(wake, temp)
            measured[middle] = condition(middle)
        if ends:
            rows = evaluate(values, delay_code, duty_code, trained_path, measured)
        found = grid_figures(rows, vdd, temp)
    else:
        found = ci_figures(rows, vdd, temp)

    after = os.times()
    found["drift_wakes"] = len(measured)
    found["drift_cpu_seconds"] = round(after.children_user + after.children_system
                                       - before.children_user - before.children_system)
    write_rows(rows, folder / "drift.csv")
    return found, rows


def write_rows(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({k: cell(k, v) for k, v in row.items()})


def cell(name, value):
    if not isinstance(value, float):
        return value
    return f"{value:.6g}" if name in ("vdd", "temp") else f"{value:.3f}"


def row_figures(rows):
    """Each wake's shift of the sampling instant and the margin left, named by its condition."""
    found = {}
    for row in rows[1:]:
        name = Wake(row["kind"], row["vdd"], row["temp"], row["step"]).name
        found[f"drift_{name}_shift_ps"] = row["shift_ps"]
        found[f"drift_{name}_margin_ps"] = row["margin_ps"]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="measure one wake condition in this process")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--delay-code", type=int, required=True)
    parser.add_argument("--duty-code", type=int, required=True)
    parser.add_argument("--folder", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--data-duty", type=float, required=True, help="slot excess of training, ps")
    parser.add_argument("--data-stretch", type=float, required=True, help="stretch of a one at training, ps")
    parser.add_argument("--path-only", action="store_true")
    args = parser.parse_args(argv)

    # the block benches look up the supply by corner name, so the wake gets its own
    name = f"{args.corner}_wake"
    base = spice.CORNERS.get(args.corner)
    if base is None:
        print(f"unknown corner {args.corner}", file=sys.stderr)
        return 1
    spice.CORNERS[name] = dict(base, vdd=args.vdd, temp=args.temp)
    try:
        header_vdd, header_temp = header_condition(spice.header_text(name))
        if abs(header_vdd - args.vdd) > 1e-9 or abs(header_temp - args.temp) > 1e-9:
            raise DriftError(f"the header is at {header_vdd} V and {header_temp} C, not the wake's")
        found = measure(name, args.folder, args.delay_code, args.duty_code, (args.data_duty, args.data_stretch),
                        full=not args.path_only)
    except (spice.SimulationError, DriftError, ValueError) as error:
        print(f"drift measurement failed: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.output).write_text(json.dumps(found) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
