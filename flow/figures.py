"""Slack, router violations, area and cells of the routed logic blocks, from one run of flow/run.sh."""
import json
import pathlib
import re
import sys

CORNERS = ("WC", "BC")
TIMING_LINE = re.compile(r"^timing (\w+) (\S+)$")


class FlowError(Exception):
    pass


def read_timing(path):
    """Worst setup and hold slack in ps and the endpoint count from one timing.tcl log."""
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = TIMING_LINE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FlowError(f"{path}: unreadable value in '{line.strip()}'") from None
    for key in ("registers", "unclocked", "endpoints", "setup_ps", "hold_ps"):
        if key not in found:
            raise FlowError(f"{path} has no {key}")
    if found["endpoints"] < 1 or found["registers"] < 1:
        raise FlowError(f"{path} times no endpoint or register")
    return found


def read_metrics(path, keys):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    values = {}
    for key in keys:
        if key not in metrics:
            raise FlowError(f"{path} has no {key}")
        values[key] = metrics[key]
    return values


def block_figures(out, block):
    logs = out / block / "logs" / "asap7" / block / "base"
    route = read_metrics(logs / "5_2_route.json", ["detailedroute__route__drc_errors",
                                                   "detailedroute__antenna__violating__nets"])
    final = read_metrics(logs / "6_report.json", ["finish__design__instance__area",
                                                  "finish__design__instance__count__stdcell",
                                                  "finish__design__die__area"])
    figures = {
        "route_violations": int(route["detailedroute__route__drc_errors"])
        + int(route["detailedroute__antenna__violating__nets"]),
        "area_um2": float(final["finish__design__instance__area"]),
        "die_um2": float(final["finish__design__die__area"]),
        "cells": int(final["finish__design__instance__count__stdcell"]),
    }
    for corner in CORNERS:
        timing = read_timing(out / f"{block}_{corner}.timing")
        figures[f"setup_{corner.lower()}_ns"] = timing["setup_ps"] / 1000
        figures[f"hold_{corner.lower()}_ns"] = timing["hold_ps"] / 1000
        figures["unclocked_registers"] = max(figures.get("unclocked_registers", 0), int(timing["unclocked"]))
    return figures


def worst(blocks):
    """Worst slack over every block and corner, and the router violations of all blocks."""
    if not blocks:
        raise FlowError("no block")
    setup = min(f[f"setup_{c.lower()}_ns"] for f in blocks.values() for c in CORNERS)
    hold = min(f[f"hold_{c.lower()}_ns"] for f in blocks.values() for c in CORNERS)
    violations = sum(f["route_violations"] for f in blocks.values())
    unclocked = sum(f["unclocked_registers"] for f in blocks.values())
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations,
            "unclocked_registers": unclocked}


def main(argv):
    if len(argv) < 2:
        print("usage: figures.py OUT BLOCK...", file=sys.stderr)
        return 2
    out = pathlib.Path(argv[0])
    try:
        blocks = {block: block_figures(out, block) for block in argv[1:]}
        total = worst(blocks)
    except FlowError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for block, figures in blocks.items():
        short = block.removeprefix("petrel_")
        for name, value in figures.items():
            print(f"{short}_{name} = {value:.4g}" if isinstance(value, float) else f"{short}_{name} = {value}")
    for name, value in total.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
