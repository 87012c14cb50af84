"""Threshold mismatch drawn per device with fixed seeds, for the kit has no mismatch models."""
import re

import numpy as np

# per-device threshold sigma is SIGMA_FIN / sqrt(nfin); set for 11 mV of expected raw slicer
# offset at tt_25c from each device's offset sensitivity (tools/sigma_fit.py), never from the judged seeds
SIGMA_FIN = 0.0227
SEEDS = tuple(range(1, 21))

_DEVICE = re.compile(r"^(N\S*)(\s.*)$", re.I)
_NFIN = re.compile(r"\bnfin\s*=\s*(\d+)", re.I)


def subckt_text(netlist, name):
    """The lines of one subcircuit, .subckt to .ends, from a netlist."""
    lines = netlist.splitlines()
    start = next((i for i, line in enumerate(lines)
                  if re.match(rf"^\s*\.subckt\s+{re.escape(name)}\s", line, re.I)), None)
    if start is None:
        raise ValueError(f"no subcircuit {name} in the netlist")
    end = next((i for i in range(start + 1, len(lines)) if re.match(r"^\s*\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise ValueError(f"subcircuit {name} has no .ends")
    return lines[start:end + 1]


LANE_CELLS = ("slicer_a", "slicer_b", "strobe_rx", "duty_det")


def lane_seed(seed, cell):
    """Seed of one mismatched cell of the lane whose own seed is given, so that each cell draws apart."""
    if cell not in LANE_CELLS:
        raise ValueError(f"no lane cell {cell}; the lane's mismatched cells are {LANE_CELLS}")
    return (seed, LANE_CELLS.index(cell) + 1)


def draw(seed, devices, sigma_fin=SIGMA_FIN):
    """Threshold shift of each device, in volts: a normal draw of sigma_fin / sqrt(nfin).

    seed is an integer, or a tuple of integers such as lane_seed() gives.
    """
    parts = seed if isinstance(seed, tuple) else (seed,)
    if not parts or any(int(part) != part or part < 0 for part in parts):
        raise ValueError("seed must be a non-negative integer or a tuple of them")
    generator = np.random.default_rng(list(parts) if len(parts) > 1 else parts[0])
    return {name: float(generator.standard_normal() * sigma_fin / np.sqrt(nfin)) for name, nfin in devices}


def devices(lines):
    """(instance name, nfin) of every transistor in the given subcircuit lines, in order."""
    found = []
    for line in lines:
        match = _DEVICE.match(line.strip())
        if not match:
            continue
        nfin = _NFIN.search(line)
        if not nfin:
            raise ValueError(f"transistor without nfin: {line.strip()}")
        found.append((match.group(1), int(nfin.group(1))))
    return found


def mismatched(netlist, cell, new_name, seed, sigma_fin=SIGMA_FIN):
    """A copy of a subcircuit, renamed, with every transistor given its own delvtrand.

    Returns the copy's text and the draw. A device that already carries delvtrand in the
    cell keeps its expression and gets the draw added to it.
    """
    shifts = draw(seed, devices(subckt_text(netlist, cell)), sigma_fin)
    return shifted(netlist, cell, new_name, shifts), shifts


def shifted(netlist, cell, new_name, shifts):
    """A copy of a subcircuit, renamed, with the given threshold shift (V) added to each named
    transistor; transistors that are not named keep their own threshold."""
    lines = subckt_text(netlist, cell)
    names = {name for name, _ in devices(lines)}
    unknown = sorted(set(shifts) - names)
    if unknown:
        raise ValueError(f"no transistor {unknown[0]} in {cell}")
    out = []
    for line in lines:
        stripped = line.strip()
        match = _DEVICE.match(stripped)
        if re.match(r"^\s*\.subckt\s", line, re.I):
            out.append(re.sub(rf"^(\s*\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{new_name}", line, flags=re.I))
        elif match and match.group(1) in shifts:
            shift = shifts[match.group(1)]
            given = re.search(r"\bdelvtrand\s*=\s*(\{[^}]*\}|\S+)", stripped, re.I)
            if given:
                value = given.group(1).strip("{}")
                out.append(stripped[:given.start()] + f"delvtrand={{{value}+{shift:.6e}}}" + stripped[given.end():])
            else:
                out.append(f"{stripped} delvtrand={shift:.6e}")
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def rename_instance(level, instance, cell, new_cell):
    """A SPICE level with one instance switched from cell to new_cell, for a mismatched copy."""
    pattern = re.compile(rf"^(\s*{re.escape(instance)}\s.*\s){re.escape(cell)}(\s|$)", re.I | re.M)
    renamed, count = pattern.subn(rf"\g<1>{new_cell}\g<2>", level)
    if count != 1:
        raise ValueError(f"instance {instance} of {cell} found {count} times")
    return renamed
