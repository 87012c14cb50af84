"""Running ngspice decks for the project's benches."""
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNER_MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
CORNERS = {
    "tt_25c": dict(process="tt", vdd=0.70, temp=25, rscale=1.0, cscale=1.0),
    "ss_125c": dict(process="ss", vdd=0.665, temp=125, rscale=1.2, cscale=1.2),
    "ff_m40c": dict(process="ff", vdd=0.735, temp=-40, rscale=0.8, cscale=0.8),
}

# crossings of the specification's ranges, run once by hand outside the locked corners
CROSSED = {
    "x_ss_m40c": dict(process="ss", vdd=0.665, temp=-40, rscale=1.2, cscale=1.2),
    "x_ff_125c_low": dict(process="ff", vdd=0.665, temp=125, rscale=0.8, cscale=0.8),
    "x_ss_passive_low": dict(process="ss", vdd=0.665, temp=125, rscale=0.8, cscale=0.8),
    "x_ff_passive_high": dict(process="ff", vdd=0.735, temp=-40, rscale=1.2, cscale=1.2),
}
CORNERS.update(CROSSED)


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    return pathlib.Path(root)


def spiceinit_text():
    osdi = pdk_root() / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.exists():
        raise SimulationError(f"missing OSDI model {osdi}")
    return f"set num_threads=1\nosdi {osdi}\n"


def header_text(corner="tt_25c"):
    """The corner header: $SIGNOFF_HEADER under signoff, else built here for design runs."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return pathlib.Path(given).read_text()
    values = CORNERS[corner]
    models = pdk_root() / "asap7/models/ngspice" / CORNER_MODELS[values["process"]]
    return (f"* {corner}\n.include {models}\n.option seed=1\n.temp {values['temp']}\n"
            f".param vdd={values['vdd']}\n.param rscale={values['rscale']}\n"
            f".param cscale={values['cscale']}\n")


def netlist_text(cells=None):
    """Leaf subcircuits: $SIGNOFF_NETLIST under signoff, else the built netlists."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return pathlib.Path(given).read_text()
    folder = ROOT / "netlist"
    names = cells or sorted(p.stem for p in folder.glob("*.spice"))
    return "\n".join((folder / f"{name}.spice").read_text() for name in names)


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt_25c")


def run_folder(name):
    base = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs")
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(deck, folder, name="deck"):
    """Run one deck in batch mode in its own folder and return its log text.

    A run fails on any ngspice error or failed measure. ngspice can abort a transient
    and still exit 0, so callers also check the end time of what it wrote (check_end).
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    problems = []
    if result.returncode != 0:
        problems.append(f"ngspice exited {result.returncode}")
    for line in text.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or "aborted" in low or "timestep too small" in low:
            problems.append(line.strip())
        if re.search(r"\bmeas\w*.*failed", low) or "failed!" in low:
            problems.append(line.strip())
        if "non-increasing pwl" in low or ("warning" in low and re.search(r"\b(pwl|source)\b", low)):
            problems.append(line.strip())
    if "simulation interrupted" in text.lower():
        problems.append("transient interrupted")
    if problems:
        raise SimulationError(f"{deck_path}: " + "; ".join(problems[:5]))
    return text


def measures(log_text):
    """Values of .meas and print lines, as name -> float."""
    found = {}
    for line in log_text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return found


def read_wrdata(path, names):
    """Columns of a wrdata file (time, value pairs) as arrays keyed by the given names."""
    import numpy as np

    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"missing waveform file {path}")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise SimulationError(f"garbled waveform file {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise SimulationError(f"waveform file {path} has shape {data.shape}, "
                              f"expected {2 * len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"waveform file {path} holds values that are not finite")
    waves = {"time": data[:, 0]}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves


def check_end(waves, stop_time, tolerance=1e-12):
    """Fail unless a transient reached its stop time."""
    end = float(waves["time"][-1])
    if end < stop_time - tolerance:
        raise SimulationError(f"transient stopped at {end:.4g} s of {stop_time:.4g} s")
