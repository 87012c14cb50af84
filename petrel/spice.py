"""Running ngspice decks for the project's benches."""
import fcntl
import hashlib
import os
import pathlib
import re
import shutil
import subprocess
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
STARTED = time.monotonic()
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


# estimated wire loads; the layout study of this kit runs with every one of them doubled
WIRE_C_FF = 0.15
SPINE_C_FF = 16.0


class SimulationError(RuntimeError):
    pass


def job_count(default):
    """Runs that a bench keeps going at once: PETREL_JOBS, else default."""
    text = os.environ.get("PETREL_JOBS", str(default))
    if not text.isdigit() or int(text) < 1:
        raise ValueError(f"PETREL_JOBS is not a positive count: {text!r}")
    return int(text)


def wire_scale():
    """Factor on every estimated wire load, from PETREL_WIRE_SCALE (1 when unset)."""
    text = os.environ.get("PETREL_WIRE_SCALE", "1")
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"PETREL_WIRE_SCALE is not a number: {text!r}") from None
    if not 0 < value < 10:
        raise SimulationError(f"PETREL_WIRE_SCALE out of range: {value}")
    return value


def bit_rate_gbps():
    """Bit rate of the lane in Gb/s, from PETREL_RATE_GBPS (12 when unset).

    Every bench takes its unit interval, clocks and periods from it when its module is imported.
    """
    text = os.environ.get("PETREL_RATE_GBPS", "12")
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"PETREL_RATE_GBPS is not a number: {text!r}") from None
    if not 4 <= value <= 20:
        raise SimulationError(f"PETREL_RATE_GBPS out of range: {value}")
    return value


def unit_interval():
    """One bit at the bit rate, in seconds."""
    return 1 / (bit_rate_gbps() * 1e9)


def wire_text():
    """Local net load wire_c and spine load spine_c for a deck."""
    scale = wire_scale()
    return f".param wire_c={WIRE_C_FF * scale:g}f\n.param spine_c={SPINE_C_FF * scale:g}f"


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


def write_deck(name, folder, includes=None):
    """Copy the deck benches/NAME.cir into a folder beside its include files, and return its text."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for file, content in (includes or {}).items():
        (folder / file).write_text(content if content.endswith("\n") or not content else content + "\n")
    text = (ROOT / "benches" / f"{name}.cir").read_text()
    (folder / f"{name}.cir").write_text(text)
    return text


def written_vectors(deck, path):
    """Vectors of the deck's wrdata line for a file, continuation lines joined."""
    joined = re.sub(r"\n[ \t]*\+", " ", deck)
    found = re.findall(rf"^wrdata\s+{re.escape(path)}\s+(.*)$", joined, re.M)
    if len(found) != 1:
        raise SimulationError(f"the deck has {len(found)} wrdata lines for {path}")
    return found[0].split()


def print_figures(figures, style=".6g", prefix=""):
    """A bench's figures as `name = number` lines, then its cost, each name after the prefix."""
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:{style}}" if isinstance(value, float) else f"{prefix}{name} = {value}")
    print_cost(prefix)


def cost():
    """CPU seconds of this process and of every child it has waited for, and wall seconds since
    this module was loaded. A run taken from the shared store costs the bench nothing."""
    spent = os.times()
    cpu = spent.user + spent.system + spent.children_user + spent.children_system
    return {"cpu_seconds": cpu, "wall_seconds": time.monotonic() - STARTED}


def print_cost(prefix=""):
    for name, value in cost().items():
        print(f"{prefix}{name} = {value:.1f}")


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt_25c")


def run_folder(name):
    base = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs")
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(deck, folder, name="deck", shared=False, background=False):
    """Run one deck in batch mode in its own folder and return its log text.

    A run fails on any ngspice error or failed measure. ngspice can abort a transient
    and still exit 0, so callers also check the end time of what it wrote (check_end).
    With shared, a deck whose key (deck_key) was already run in this sign-off run is not
    simulated again: its files are copied from the first run, which other benches wait for.
    A background run yields the processor to the runs that the lane transient waits for
    (launch_options).
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    store = cache_root() if shared else None
    if store is None:
        return simulate(deck, folder, name, background)
    key = deck_key(deck, folder)
    entry = store / key
    store.mkdir(parents=True, exist_ok=True)
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (entry / "done").exists():
            for item in entry.iterdir():
                if item.name != "done":
                    shutil.copy2(item, folder / item.name.replace("@", name, 1))
            return (folder / f"{name}.log").read_text(errors="replace")
        before = {p.name: p.stat().st_mtime_ns for p in folder.iterdir()}
        text = simulate(deck, folder, name, background)
        entry.mkdir(exist_ok=True)
        for item in folder.iterdir():
            if item.is_file() and before.get(item.name) != item.stat().st_mtime_ns:
                stored = "@" + item.name[len(name):] if item.name.startswith(name + ".") else item.name
                shutil.copy2(item, entry / stored)
        (entry / "done").write_text(key)
    return text


def cache_root():
    """Shared runs live in one sign-off run's folder, so a new sign-off run starts empty."""
    given = os.environ.get("PETREL_SIM_CACHE")
    if given:
        return pathlib.Path(given)
    run_dir = os.environ.get("SIGNOFF_DIR")
    if run_dir:
        return pathlib.Path(run_dir).resolve().parent.parent / "petrel_shared_runs"
    return None


def deck_key(deck, folder):
    """Hash of the deck, with the files it includes from the folder written in place, without the
    subcircuits it never instantiates, and of every input file of the folder that it reads
    (file=...) or includes by an absolute path, so benches with different cell lists share one
    run. Output files of an earlier run in the folder do not count."""
    folder = pathlib.Path(folder)
    whole = expanded_text(deck, folder)
    digest = hashlib.sha256(reachable_text(whole).encode())
    digest.update(spiceinit_text().encode())
    for name in sorted(set(re.findall(r"\bfile\s*=\s*['\"]?([^\s'\")]+)", whole, re.I))):
        path = folder / name
        digest.update(name.encode() + b"\0" + (path.read_bytes() if path.is_file() else b"missing"))
    for name in re.findall(INCLUDE, whole, re.I | re.M):
        path = pathlib.Path(name)
        digest.update(name.encode() + b"\0" + (path.read_bytes() if path.is_file() else b"missing"))
    return digest.hexdigest()[:32]


INCLUDE = r"^\s*\.inc(?:lude)?\s+['\"]?([^\s'\"]+)"


def expanded_text(deck, folder, seen=None):
    """The deck with every file that it includes by a relative path written in its place, nested
    ones too; a missing file leaves a line that names it."""
    seen = set() if seen is None else seen
    lines = []
    for line in deck.splitlines():
        found = re.match(INCLUDE, line, re.I)
        if not found or pathlib.Path(found.group(1)).is_absolute():
            lines.append(line)
            continue
        path = folder / found.group(1)
        if path in seen:
            continue
        seen.add(path)
        if path.is_file():
            lines.append(expanded_text(path.read_text(errors="replace"), path.parent, seen))
        else:
            lines.append(f".missing_include {found.group(1)}")
    return "\n".join(lines)


def reachable_text(deck):
    """The deck's top level and the subcircuits reached from its instances, with continuation
    lines joined, and without comments and blank lines, which differ between the benches'
    netlists but never change a simulation."""
    lines = []
    for line in deck.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    blocks, top, current = {}, [], None
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            current = line.split()[1].lower()
            blocks[current] = [line]
        elif current is not None:
            blocks[current].append(line)
            if word == ".ends":
                current = None
        else:
            top.append(line)

    def used(lines):
        names = set()
        for line in lines:
            fields = [f for f in line.split() if "=" not in f]
            if fields and fields[0][0] in "xX" and len(fields) > 1:
                names.add(fields[-1].lower())
        return names

    reached, todo = set(), used(top)
    while todo:
        cell = todo.pop()
        if cell in blocks and cell not in reached:
            reached.add(cell)
            todo |= used(blocks[cell][1:])
    return "\n".join(top + [line for cell in sorted(reached) for line in blocks[cell]])


BACKGROUND_NICE = 10


def launch_options(background=False):
    """Keyword arguments of subprocess.run for a simulation. A sign-off run starts every bench at
    every corner at once, more runs than cores, so runs off the lane's chain (mismatch seeds,
    wake conditions, the block benches' own decks) are niced. The same happens to every run of a
    process whose PETREL_BACKGROUND is 1."""
    if not (background or os.environ.get("PETREL_BACKGROUND") == "1"):
        return {}
    return {"preexec_fn": lambda: os.nice(BACKGROUND_NICE)}


def simulate(deck, folder, name, background=False):
    (folder / ".spiceinit").write_text(spiceinit_text())
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT, **launch_options(background))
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
