#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import datetime
import functools
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from petrel import measure, mismatch, spice

PERIOD = 2 * spice.unit_interval()
CODES = 64
MIDDLE = 32
LANES = 8
PATTERN_SOURCE = 200
PATTERN_EDGE = 15e-12 / 0.8
CODE_SOURCE = 1000
START = 100e-12
WARM_PERIODS = 40
# a part of the delay sweep replays it from a whole number of these strobe periods, four for
# rx_div4's count and three (500 ps) for the 2 ps step, which otherwise moves codes by up to 0.23 ps
REPLAY_CYCLE = 12
CODE_LEAD = 120e-12
DELAY_SETTLE = 100e-12
DUTY_SETTLE = 30e-12
CLEAR = 40e-12
LINE_CLEAR = 10e-12
MAX_DELAY = 900e-12
DUTY_PERIODS = 6
DUTY_PAIRS = 4
DUTY_PARTS = 4
SETTLED_PERIODS = 12
WIRE_PERIODS = 30
DECISION_PERIODS = 12
DETECTOR_SPAN = 4
PIN_RAMP = 20e-12
PIN_SLOT = 400e-12
STEP = "2p"
SWEEP_PARTS = ((0, 31), (32, 63))
# the trainer's downward walks, one code a word cycle of 16 bits, each part from the
# code held at its start down to its last code
WALK_PERIODS = 8
WALK_PARTS = ((63, 32), (32, 0))
CARRY_CODES = (47, 49)
SETTLED_CODES = tuple(range(4, 64, 4))
CARRY_WARM_PERIODS = 24
JOBS = 4
RECEIVER_PERIODS = 12
REPLAY_PERIODS = 4
SEED_SETTLE = 4
DETECTOR_PERIODS = 10
DETECTOR_SEED = 100
COMPARATOR_SEED = 200
COMMON_MODE = 0.48
STAIR_START = 200e-12
STAIR_SPAN = 0.072
STAIR_STEP = 0.004
STAIR_STEPS = 37
STAIR_COARSE = 4
STAIR_PERIOD = 4 * PERIOD

# demux4 clock pins of one lane on each rx_div4 phase (rx_lane wiring)
DEMUX_PINS = {"ph0": ("clk_out", "clk3"), "ph1": ("clk0", "clk_out"), "ph2": ("clk0",), "ph3": ("clk1",),
              "ph0b": ("clk1",), "ph1b": ("clk2",), "ph2b": ("clk2",), "ph3b": ("clk3",)}
PHASES = tuple(DEMUX_PINS)
PIN_NAMES = ("slicer", "clk0", "clk1", "clk2", "clk3", "clk_out")
FILTER_NODES = ("u1", "u2", "u3", "n1", "n2", "n3")
SWEEP_DECK = ROOT / "benches" / "delay_sweep.cir"
INCLUDES = ("corner.inc", "wires.inc", "cells.inc", "levels.inc", "pin_charges.inc", "stimulus.inc")


def delay_periods(code):
    """Periods a delay code is held, so the measured edge pair clears the line before the next code."""
    return 4 + code // 32


def subckt_ports(netlist, name):
    found = re.search(rf"^\s*\.subckt\s+{name}\s+([^\n]*)", netlist, re.I | re.M)
    if not found:
        return None
    return [p for p in found.group(1).split() if "=" not in p]


def level_text():
    """The strobe wire, the strobe path and the duty detector levels."""
    text = (ROOT / "spice" / "channel.spice").read_text()
    if not re.search(r"^\s*\.subckt\s+channel1\s+in\s+out\b", text, re.M):
        raise spice.SimulationError("spice/channel.spice has no channel1 subcircuit")
    return "\n".join([text, (ROOT / "spice" / "rx_strobe.sp").read_text(), (ROOT / "spice" / "duty_det.sp").read_text()])


# clock pins of the lanes not simulated as transistors

def pin_deck(header, netlist):
    slicer = subckt_ports(netlist, "slicer")
    demux = subckt_ports(netlist, "demux4")
    if slicer is None or demux is None:
        raise spice.SimulationError("the netlist lacks the slicer or demux4 whose clock pins load the strobe path")
    lines = ["* clock pin charge of the slicer and demux4", header, spice.wire_text(), netlist,
             "Vdd vdd 0 {vdd}", "Xsref sref vdd 0 vref_div"]
    for index, pin in enumerate(PIN_NAMES):
        rise = 200e-12 + index * PIN_SLOT
        fall = rise + PIN_SLOT / 2
        lines.append(f"Vp_{pin} src_{pin} 0 pwl(0 0 {rise:.4e} 0 {rise + PIN_RAMP:.4e} {{vdd}} "
                     f"{fall:.4e} {{vdd}} {fall + PIN_RAMP:.4e} 0)")
        lines.append(f"Rp_{pin} src_{pin} drv_{pin} 50")
        lines.append(f"Vsense_{pin} drv_{pin} pin_{pin} 0")
    nets = []
    for port in slicer:
        if port in ("in", "ref"):
            nets.append("sref")
        elif port == "clk":
            nets.append("pin_slicer")
        elif port == "vdd":
            nets.append("vdd")
        elif port in ("q", "qb"):
            nets.append(f"slicer_{port}")
        else:
            nets.append("0")
    lines.append(f"Xslicer {' '.join(nets)} slicer")
    nets = []
    for port in demux:
        if port in PIN_NAMES:
            nets.append(f"pin_{port}")
        elif port == "vdd":
            nets.append("vdd")
        elif re.fullmatch(r"q\d", port):
            nets.append(f"demux_{port}")
        else:
            nets.append("0")
    lines.append(f"Xdemux {' '.join(nets)} demux4")
    lines += [f"Cq{k} demux_q{k} 0 {{2f*cscale}}" for k in range(4)]
    stop = 200e-12 + len(PIN_NAMES) * PIN_SLOT
    lines += [".option method=gear", f".tran 0.5p {stop:.4e} 0 1p uic"]
    for index, pin in enumerate(PIN_NAMES):
        rise = 200e-12 + index * PIN_SLOT
        lines.append(f".meas tran q_{pin}_r integ i(Vsense_{pin}) from={rise - 50e-12:.4e} to={rise + PIN_SLOT / 2 - 10e-12:.4e}")
        lines.append(f".meas tran q_{pin}_f integ i(Vsense_{pin}) from={rise + PIN_SLOT / 2 - 10e-12:.4e} "
                     f"to={rise + PIN_SLOT - 10e-12:.4e}")
    lines += [".end", ""]
    return "\n".join(lines)


def pin_charges(log, vdd):
    """Switching charge per volt of each clock pin, from the pin deck's log."""
    found = spice.measures(log)
    pins = {}
    for pin in PIN_NAMES:
        rise, fall = found.get(f"q_{pin}_r"), found.get(f"q_{pin}_f")
        if rise is None or fall is None:
            raise spice.SimulationError(f"clock pin charge of {pin} not measured")
        if not (rise > 0 > fall):
            raise spice.SimulationError(f"clock pin {pin} drew {rise:.3g} C rising and {fall:.3g} C falling")
        pins[pin] = (rise - fall) / 2 / vdd
    return pins


def measure_pins(corner, header, netlist, folder):
    log = spice.run(pin_deck(header, netlist), folder, "pins", shared=True)
    return pin_charges(log, spice.CORNERS[corner]["vdd"])


# deck

def pwl_bits(name, changes, bit):
    """One bit of a code schedule as a PWL source at the logic's levels."""
    level = (changes[0][1] >> bit) & 1
    points = [f"0 {{vdd*{level}}}"]
    for time, code in changes[1:]:
        now = (code >> bit) & 1
        if now != level:
            points += [f"{time:.5e} {{vdd*{level}}}", f"{time + 10e-12:.5e} {{vdd*{now}}}"]
            level = now
    return f"V{name}{bit} {name}{bit}_src 0 pwl({' '.join(points)})"


def code_sources(schedule, tags):
    """Code sources of the schedule, each reaching every instance through the logic's output resistance."""
    lines = []
    for name, bits in (("dly", 6), ("duty", 6), ("chop", 1)):
        for bit in range(bits):
            lines.append(pwl_bits(name, schedule[name], bit))
            pin = name if name == "chop" else f"{name}{bit}"
            lines += [f"R{pin}{tag} {name}{bit}_src {pin}{tag} {CODE_SOURCE}" for tag in tags]
    return lines


def load_text(pins, detector="duty_det", tag=""):
    """Spine, the eight lanes' clock buffers with one slicer pin on each phase, the duty detector on
    lane 0, and rx_div4 with the demux pins of eight lanes and the spine on its phases. A detector
    name starting with duty_pd places the phase detector alone, with its filters' first poles."""
    lines = [f"Cspine_clk{tag} clk{tag} 0 {{spine_c*cscale}}", f"Cspine_clkb{tag} clkb{tag} 0 {{spine_c*cscale}}"]
    for lane in range(LANES):
        sclk, sclkb = f"sclk{lane}{tag}", f"sclkb{lane}{tag}"
        lines.append(f"Xbuf{lane}{tag} clk{tag} clkb{tag} {sclk} {sclkb} vdd 0 lane_clkbuf")
        for net in (sclk, sclkb):
            lines.append(f"Cpin_{net} {net} 0 {pins['slicer']:.4e}")
            lines.append(f"Cw_{net} {net} 0 {{2*wire_c*cscale}}")
    if detector.startswith("duty_pd"):
        lines.append(f"Xpd{tag} sclk0{tag} sclkb0{tag} chop{tag} up{tag} dn{tag} vdd 0 {detector}")
        for net in (f"up{tag}", f"dn{tag}"):
            lines += [f"Rf_{net} {net} f_{net} {{5k*rscale}}", f"Cf_{net} f_{net} 0 {{40f*cscale}}",
                      f"Cw_{net} {net} 0 {{wire_c*cscale}}"]
    else:
        lines.append(f"Xdet{tag} sclk0{tag} sclkb0{tag} chop{tag} clk_1g5{tag} dec{tag} vdd 0 {detector}")
        lines += [f"Cdec{tag} dec{tag} 0 {{2f*cscale}}", f"Cw_dec{tag} dec{tag} 0 {{wire_c*cscale}}"]
    phases = " ".join(f"{phase}{tag}" for phase in PHASES)
    lines.append(f"Xdiv{tag} clk{tag} clkb{tag} divrst {phases} clk_1g5{tag} vdd 0 rx_div4")
    for phase, names in DEMUX_PINS.items():
        charge = LANES * sum(pins[name] for name in names)
        lines.append(f"Cpins_{phase}{tag} {phase}{tag} 0 {charge:.4e}")
        lines.append(f"Cspine_{phase}{tag} {phase}{tag} 0 {{spine_c*cscale}}")
        lines.append(f"Cw_{phase}{tag} {phase}{tag} 0 {{{LANES * len(names)}*wire_c*cscale}}")
    lines += [f"Clogic{tag} clk_1g5{tag} 0 {{5f*cscale}}", f"Cw_clk_1g5{tag} clk_1g5{tag} 0 {{wire_c*cscale}}"]
    return "\n".join(lines)


def pattern_points(periods):
    """10101010 at the supply levels with the serialiser's edges, starting at START and ending low
    after the given count of strobe periods."""
    points = ["0 0"]
    for index in range(periods):
        rise = START + index * PERIOD
        fall = rise + PERIOD / 2
        points += [f"{rise - PATTERN_EDGE / 2:.5e} 0", f"{rise + PATTERN_EDGE / 2:.5e} {{vdd}}",
                   f"{fall - PATTERN_EDGE / 2:.5e} {{vdd}}", f"{fall + PATTERN_EDGE / 2:.5e} 0"]
    return " ".join(points)


def strobe_text(periods, suffix=""):
    """The transmitter's strobe predriver and driver, fed with the pattern through a serialiser's
    output resistance, and the strobe wire."""
    return "\n".join([
        f"Vpattern{suffix} pattern{suffix} 0 pwl({pattern_points(periods)})",
        f"Rpattern{suffix} pattern{suffix} predrive{suffix} {PATTERN_SOURCE}",
        f"Xpre{suffix} predrive{suffix} txup{suffix} txdn{suffix} vdd 0 tx_predriver",
        f"Xdrv{suffix} txup{suffix} txdn{suffix} near{suffix} vdd 0 tx_driver",
        f"Xline{suffix} near{suffix} strobe{suffix} channel1",
        f"Cw_txup{suffix} txup{suffix} 0 {{wire_c*cscale}}",
        f"Cw_txdn{suffix} txdn{suffix} 0 {{wire_c*cscale}}",
    ])


def reference_level(corner, header, netlist, folder):
    """Static reference of the strobe receiver, which starts the transient because the path's
    operating point does not converge."""
    deck = "\n".join([
        "* strobe reference level", header, spice.wire_text(), netlist,
        "Vdd vdd 0 {vdd}", "Xref ref vdd 0 vref_div",
        ".control", "op", "let level = v(ref)", "let supply = v(vdd)", "echo level $&level $&supply",
        "quit", ".endc", ".end", ""])
    log = spice.run(deck, folder / "reference", "reference", shared=True)
    found = re.search(r"^level\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$", log, re.M)
    if not found:
        raise spice.SimulationError("no reference level in the operating point run")
    return float(found.group(1)), float(found.group(2))


def deck_text(title, header, netlist, pins, reference, schedule, stop, probes,
              instances=(("", "rx_strobe", "duty_det"),), extra=()):
    """One transient of the strobe path under its design load, with the codes as PWL sources.
    Each instance (tag, path, detector) has its own strobe driver, wire, path and load. The pattern
    stops MAX_DELAY before the stop time, so that every strobe edge reaches the slicer pins."""
    vdd = float(reference[1])
    periods = int((stop - MAX_DELAY - START) / PERIOD)
    ics = []
    for tag, path, detector in instances:
        ics.append(f"v(xpath{tag}.ref)={reference[0]:.6g}")
        if not detector.startswith("duty_pd"):
            ics += [f"v(xdet{tag}.{node})={vdd / 2:.5g}" for node in FILTER_NODES]
    lines = [f"* {title}", header, spice.wire_text(), netlist, level_text(), *extra,
             ".option method=trap", "",
             "* the path starts from rest, and the reference and detector filters start at their levels",
             ".ic " + " ".join(ics), "Vdd vdd 0 {vdd}",
             f"Vdivrst divrst_src 0 pwl(0 {{vdd}} {START:.4e} {{vdd}} {START + 20e-12:.4e} 0)",
             f"Rdivrst divrst_src divrst {CODE_SOURCE}",
             *code_sources(schedule, [tag for tag, _, _ in instances])]
    for tag, path, detector in instances:
        dly = " ".join(f"dly{k}{tag}" for k in range(6))
        duty = " ".join(f"duty{k}{tag}" for k in range(6))
        lines += ["", strobe_text(periods, tag), f"Xpath{tag} strobe{tag} {dly} {duty} clk{tag} clkb{tag} vdd 0 {path}",
                  f"Cw_clk{tag} clk{tag} 0 {{wire_c*cscale}}", f"Cw_clkb{tag} clkb{tag} 0 {{wire_c*cscale}}",
                  load_text(pins, detector, tag)]
    saved = " ".join(f"v({p})" for p in probes)
    lines += [".control", f"save {saved}", f"tran {STEP} {stop:.5e} uic", f"wrdata wave.txt {saved}",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# settled wire

def slow_branches(text):
    """Skin-effect branches of channel1 whose L/R is longer than a strobe period. Their inductors
    carry the wire's mean current, and from rest they take tens of periods to reach it."""
    values = {}
    for line in mismatch.subckt_text(text, "channel1"):
        found = re.match(r"^([RL])skin_(\S+)\s+\S+\s+\S+\s+([-+0-9.eE]+)\s*$", line.strip())
        if found:
            values.setdefault(found.group(2), {})[found.group(1)] = float(found.group(3))
    names = sorted(name for name, pair in values.items() if pair.get("L", 0) > PERIOD * pair.get("R", float("inf")))
    if not names:
        raise spice.SimulationError("channel1 has no skin-effect branch slower than a strobe period")
    return names


def settled(deck, current, vdd):
    """The deck with the strobe wire's slow skin-effect inductors starting at the wire's settled
    current and the supply starting at its level, so that the received strobe settles within a few
    periods. The supply's level matters because the reference divider's decoupling to the supply
    would otherwise kick the reference off its starting level."""
    names = slow_branches(level_text())
    pattern = re.compile(rf"^(Lskin_(?:{'|'.join(map(re.escape, names))})\s+\S+\s+\S+\s+\S+)\s*$", re.M)
    deck, count = pattern.subn(rf"\g<1> ic={current:.6e}", deck)
    if count != len(names):
        raise spice.SimulationError(f"the deck holds {count} of the wire's {len(names)} slow skin-effect inductors")
    deck, count = re.subn(r"^\.ic ", f".ic v(vdd)={vdd:.6g} ", deck, count=1, flags=re.M)
    if count != 1:
        raise spice.SimulationError("the deck sets no initial conditions")
    return deck


FIRST_STAGE = ["* the delay line's first inverter", ".subckt first_stage a y vdd vss",
               "NMp y a vdd vdd pmos_rvt l=21n nfin=4", "NMn y a vss vss nmos_rvt l=21n nfin=3", ".ends first_stage"]


def receiver_text(strobe, tag, cell):
    """A strobe receiver with its own reference divider, loaded by the delay line's first inverter."""
    return [f"Xref{tag} ref{tag} vdd 0 vref_div", f"Cw_ref{tag} ref{tag} 0 {{wire_c*cscale}}",
            f"Xrx{tag} {strobe} ref{tag} rxout{tag} vdd 0 {cell}",
            f"Xload{tag} rxout{tag} first{tag} vdd 0 first_stage",
            f"Cw_rxout{tag} rxout{tag} 0 {{wire_c*cscale}}", f"Cfirst{tag} first{tag} 0 {{2f*cscale}}"]


def series_inductor(text):
    """The first series inductor of channel1, which carries the whole current of its section."""
    for line in mismatch.subckt_text(text, "channel1"):
        name = line.split()[0] if line.strip() else ""
        if name[:1] in "lL" and not name.lower().startswith("lskin"):
            return name.lower()
    raise spice.SimulationError("channel1 has no series inductor")


def wire_deck(header, netlist, reference, periods=WIRE_PERIODS):
    """The strobe driver and wire into the path's front end (termination, stub and one receiver),
    saving the current of the wire's first series inductor."""
    probe = f"l.xline.{series_inductor(level_text())}#branch"
    stop = START + (periods + 1) * PERIOD
    lines = ["* strobe wire current", header, spice.wire_text(), netlist, level_text(), *FIRST_STAGE,
             ".option method=trap", f".ic v(ref)={reference[0]:.6g} v(vdd)={reference[1]:.6g}", "Vdd vdd 0 {vdd}",
             strobe_text(periods), "Xterm strobe 0 rx_term", "Cstub strobe 0 {3.1f*cscale}",
             "Cw_strobe strobe 0 {wire_c*cscale}", *receiver_text("strobe", "", "strobe_rx"),
             ".control", f"save {probe}", f"tran {STEP} {stop:.5e} uic", f"wrdata wave.txt {probe}",
             "quit", ".endc", ".end", ""]
    return "\n".join(lines), stop


def mean_over(time, value, begin, end):
    """Time average of a sampled signal between two instants."""
    inside = (time > begin) & (time < end)
    grid = np.concatenate([[begin], time[inside], [end]])
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (end - begin))


def wire_current(header, netlist, reference, folder, periods=WIRE_PERIODS):
    """Mean current of the strobe wire over its last whole periods before the pattern stops, in A."""
    deck, stop = wire_deck(header, netlist, reference, periods)
    spice.run(deck, folder, "wire", shared=True)
    waves = spice.read_wrdata(folder / "wave.txt", ["current"])
    spice.check_end(waves, stop)
    end = START + (periods - 1) * PERIOD
    current = mean_over(waves["time"], waves["current"], end - 4 * PERIOD, end)
    if not current > 0:
        raise spice.SimulationError(f"the strobe wire carries {current:.3g} A on average")
    return current


# schedules

def change_time(period):
    return START + period * PERIOD - CODE_LEAD


def code_start(code):
    """Strobe period at which the whole sweep changes to a code."""
    return WARM_PERIODS + sum(delay_periods(earlier) for earlier in range(code))


def delay_schedule(first=0, last=CODES - 1, warm=WARM_PERIODS):
    """Delay codes first to last at duty code 32, as the whole sweep of codes 0 to 63 walks them.
    The transient replays the whole sweep from at least `warm` periods before the first code, so
    that every code meets the line's recent codes and the divider's state that it meets there."""
    shift = max(code_start(first) - warm, 0)
    shift -= shift % REPLAY_CYCLE
    held = max([code for code in range(first + 1) if code_start(code) <= shift], default=0)
    dly, windows = [(0.0, held)], []
    for code in range(held, last + 1):
        begin = change_time(code_start(code) - shift)
        if code != held:
            dly.append((begin, code))
        if code >= first:
            windows.append((code, begin, change_time(code_start(code) + delay_periods(code) - shift)))
    stop = windows[-1][2] + PERIOD + MAX_DELAY
    return {"dly": dly, "duty": [(0.0, MIDDLE)], "chop": [(0.0, 0)]}, windows, stop


def walk_schedule(first, last, warm=WARM_PERIODS):
    """Delay code first held from the start for `warm` periods, then walked down one code every
    WALK_PERIODS periods to code last, at duty code 32. Every change falls at the sweep's place in
    the strobe period and at the same state of rx_div4."""
    if not 0 <= last < first < CODES:
        raise ValueError(f"no downward walk from code {first} to code {last}")
    dly, windows = [(0.0, first)], []
    for index, code in enumerate(range(first - 1, last - 1, -1)):
        begin = change_time(warm + index * WALK_PERIODS)
        dly.append((begin, code))
        windows.append((code, begin, change_time(warm + (index + 1) * WALK_PERIODS)))
    stop = windows[-1][2] + PERIOD + MAX_DELAY
    return {"dly": dly, "duty": [(0.0, MIDDLE)], "chop": [(0.0, 0)]}, windows, stop


def duty_parts(parts=DUTY_PARTS):
    """The duty codes in consecutive groups, one transient each."""
    size = -(-CODES // parts)
    return [list(range(first, min(first + size, CODES))) for first in range(0, CODES, size)]


def duty_schedule(codes):
    """Consecutive duty codes at delay code 32, six periods a code, the first held from the start
    while the settled wire and the path come up."""
    period = SETTLED_PERIODS
    duty, windows = [(0.0, codes[0])], []
    for code in codes:
        begin = change_time(period)
        if windows:
            duty.append((begin, code))
        period += DUTY_PERIODS
        windows.append((code, begin, change_time(period)))
    stop = change_time(period) + PERIOD + MAX_DELAY
    return {"dly": [(0.0, MIDDLE)], "duty": duty, "chop": [(0.0, 0)]}, windows, stop


def detector_schedule(codes, state):
    """Each duty code of the list in one chop state at delay code 32. The first code is held from
    the start and one decision longer while the filters settle from their starting level."""
    period = SETTLED_PERIODS + DECISION_PERIODS
    duty, windows = [(0.0, codes[0])], []
    for code in codes:
        begin = change_time(period)
        if windows:
            duty.append((begin, code))
        period += DECISION_PERIODS
        windows.append((code, state, begin, change_time(period)))
    stop = change_time(period) + PERIOD + MAX_DELAY
    return {"dly": [(0.0, MIDDLE)], "duty": duty, "chop": [(0.0, state)]}, windows, stop


# edges

def rising(waves, name, level):
    return measure.crossing_times(waves["time"], waves[name], level, "rise")


def edge_durations(time, voltage, low, high):
    """10 to 90% durations of every whole rising and falling edge, in seconds."""
    durations = []
    for edge in ("rise", "fall"):
        ends = measure.crossing_times(time, voltage, high if edge == "rise" else low, edge)
        starts = measure.crossing_times(time, voltage, low if edge == "rise" else high, edge)
        for end in ends:
            before = starts[starts < end]
            if before.size:
                durations.append(end - before[-1])
    return np.array(durations)


def strobe_edges(waves, after):
    """Rising and falling crossings of the received strobe through the receiver's reference."""
    difference = waves["strobe"] - waves["ref"]
    rises = measure.crossing_times(waves["time"], difference, 0.0, "rise")
    falls = measure.crossing_times(waves["time"], difference, 0.0, "fall")
    return rises[rises > after], falls[falls > after]


def paired_edges(waves, vdd, after):
    """Edge lists counted back from the last strobe edge, which the pattern's end lets through the
    whole path: entry i of each list follows strobe rising edge i. The first strobe pulses off
    the quiet wire may be lost in the path, so counting from the start would not hold."""
    rises, falls = strobe_edges(waves, after)
    if rises.size == 0:
        raise spice.SimulationError("the received strobe never crosses the reference")
    falls = falls[falls > rises[0]]
    edges = {"strobe": rises, "strobe_fall": falls}
    for name in ("line", "lineb", "sclk0", "sclkb0"):
        edges[name] = rising(waves, name, vdd / 2)
        edges[name] = edges[name][edges[name] > rises[0]]
    count = min(len(v) for v in edges.values())
    if count < 2:
        raise spice.SimulationError("the strobe path does not toggle")
    return {name: value[-count:] for name, value in edges.items()}


def check_pairing(edges):
    """Each clock edge must follow its strobe edge within reach, and the delay may not jump by a
    period from one edge to the next, which is what a lost or added edge looks like."""
    delays = edges["sclk0"] - edges["strobe"]
    jumps = np.flatnonzero(np.abs(np.diff(delays)) > PERIOD / 2)
    if jumps.size:
        raise spice.SimulationError(f"the delay jumps by {np.diff(delays)[jumps[0]] * 1e12:.1f} ps after sclk edge "
                                    f"{jumps[0]}; an edge was lost or added")
    bad = np.flatnonzero((delays <= 0) | (delays > MAX_DELAY))
    if bad.size:
        raise spice.SimulationError(f"sclk edge {bad[0]} lies {delays[bad[0]] * 1e12:.1f} ps after its strobe edge; "
                                    "an edge was lost or added")
    skew = edges["sclkb0"] - edges["strobe_fall"]
    bad = np.flatnonzero((skew <= 0) | (skew > MAX_DELAY))
    if bad.size:
        raise spice.SimulationError(f"sclkb edge {bad[0]} lies {skew[bad[0]] * 1e12:.1f} ps after its strobe edge; "
                                    "an edge was lost or added")


def window_edge(edges, begin, end, anchor, settle, clear=CLEAR):
    """Index of the first edge pair whose anchor edge follows the code change by the settling time
    and whose falling-strobe half has passed the changed stages before the next change."""
    index = int(np.searchsorted(edges[anchor], begin + settle))
    if index >= len(edges["lineb"]) or edges["lineb"][index] + clear > end:
        raise spice.SimulationError(f"no whole edge pair between {begin * 1e12:.0f} and {end * 1e12:.0f} ps")
    return index


def last_window_edge(edges, end, first, clear=CLEAR):
    """Index of the last edge pair whose falling-strobe half has passed the changed stages before
    the next change, at or after the first such pair."""
    index = int(np.searchsorted(edges["lineb"], end - clear, side="right")) - 1
    if index < first:
        raise spice.SimulationError(f"no whole edge pair before {end * 1e12:.0f} ps")
    return index


def pair_timing(edges, index):
    return {"delay_ps": (edges["sclk0"][index] - edges["strobe"][index]) * 1e12,
            "spacing_error_ps": (edges["sclkb0"][index] - edges["sclk0"][index] - PERIOD / 2) * 1e12,
            "strobe_high_ps": (edges["strobe_fall"][index] - edges["strobe"][index]) * 1e12}


def delay_rows(edges, windows):
    """Delay from the strobe crossing to sclk at the slicer pins, and the spacing error there, for
    every delay code, on the last whole edge pair of the code's hold, the nearest the sweep comes to
    the settled delay that the trainer counts on. The first pair after DELAY_SETTLE is kept beside it."""
    rows = []
    for code, begin, end in windows:
        first = window_edge(edges, begin, end, "strobe", DELAY_SETTLE, LINE_CLEAR)
        last = last_window_edge(edges, end, first, LINE_CLEAR)
        early = pair_timing(edges, first)
        rows.append({"code": code, **pair_timing(edges, last), "first_delay_ps": early["delay_ps"],
                     "first_spacing_error_ps": early["spacing_error_ps"], "later_pairs": last - first})
    return rows


def first_edge_excess(rows):
    """Largest excess of the first pair's delay over the settled one, its code, and the count of
    codes whose hold has no whole pair after the first, where the two readings are one."""
    excess = [(row["first_delay_ps"] - row["delay_ps"], row["code"]) for row in rows]
    if not excess or not all(np.isfinite(value) for value, _ in excess):
        raise ValueError("the first edge excess needs a finite first and settled delay for every code")
    value, code = max(excess)
    return {"first_edge_excess_ps": float(value), "first_edge_excess_code": code,
            "codes_read_on_first_pair": sum(row["later_pairs"] == 0 for row in rows)}


def duty_spacing(edges, windows, pairs=DUTY_PAIRS):
    """Spacing error at the slicer pins for every duty code, the mean over consecutive edge pairs
    that span one cycle of rx_div4, whose state moves the spacing from one cycle to the next. The
    duty code switches capacitors on the clkb branch of the trim only, so a pair counts from the
    first whose lineb edge reaches the trim DUTY_SETTLE after the code change, and the last pair's
    sclkb edge must have left the lane buffer before the next change."""
    spacing = []
    for code, begin, end in windows:
        first = int(np.searchsorted(edges["lineb"], begin + DUTY_SETTLE))
        last = first + pairs - 1
        if last >= len(edges["sclkb0"]) or edges["sclkb0"][last] > end:
            raise spice.SimulationError(f"fewer than {pairs} edge pairs for duty code {code} between "
                                        f"{begin * 1e12:.0f} and {end * 1e12:.0f} ps")
        errors = edges["sclkb0"][first:last + 1] - edges["sclk0"][first:last + 1] - PERIOD / 2
        spacing.append(float(np.mean(errors)) * 1e12)
    return spacing


def clock_quality(waves, vdd, after, lanes=LANES):
    """Worst 10 to 90% edge and the worst levels at every lane's slicer clock pins."""
    late = waves["time"] > after
    worst, low, high = 0.0, 0.0, vdd
    for lane in range(lanes):
        for name in (f"sclk{lane}", f"sclkb{lane}"):
            time, voltage = waves["time"][late], waves[name][late]
            durations = edge_durations(time, voltage, 0.1 * vdd, 0.9 * vdd)
            if durations.size < 4:
                raise spice.SimulationError(f"{name} does not swing from 10 to 90% of the supply")
            worst = max(worst, float(durations.max()))
            low = max(low, float(voltage.min()))
            high = min(high, float(voltage.max()))
    return {"clock_edge_ps": worst * 1e12, "clock_low_mv": low * 1e3, "clock_high_mv": high * 1e3}


def pulse_ends(time, voltage, level):
    """Width and end time at the level of every whole high and every whole low pulse, in seconds,
    as two arrays of (width, end) rows."""
    voltage = np.asarray(voltage, dtype=float)
    if voltage.size < 2 or not np.all(np.isfinite(voltage)):
        raise ValueError("a pulse width needs a finite waveform of two samples or more")
    rises = measure.crossing_times(time, voltage, level, "rise")
    falls = measure.crossing_times(time, voltage, level, "fall")
    highs = [(fall - rises[rises < fall][-1], fall) for fall in falls if np.any(rises < fall)]
    lows = [(rise - falls[falls < rise][-1], rise) for rise in rises if np.any(falls < rise)]
    return np.array(highs).reshape(-1, 2), np.array(lows).reshape(-1, 2)


def pulse_widths(time, voltage, level):
    """Widths at the level of every whole high and every whole low pulse, in seconds."""
    highs, lows = pulse_ends(time, voltage, level)
    return highs[:, 0], lows[:, 0]


def spine_quality(waves, vdd, after):
    """Slowest 10 to 90% edge, the lowest peak and the narrowest pulse at half supply of clk and
    clkb on the spine."""
    late = waves["time"] > after
    worst, peak, narrowest = 0.0, vdd, {}
    for name in ("clk", "clkb"):
        time, voltage = waves["time"][late], waves[name][late]
        durations = edge_durations(time, voltage, 0.1 * vdd, 0.9 * vdd)
        if durations.size < 4:
            raise spice.SimulationError(f"{name} does not swing from 10 to 90% of the supply")
        worst = max(worst, float(durations.max()))
        rises = measure.crossing_times(time, voltage, vdd / 2, "rise")
        for begin, end in zip(rises[:-1], rises[1:]):
            peak = min(peak, float(voltage[(time > begin) & (time < end)].max()))
        highs, lows = pulse_widths(time, voltage, vdd / 2)
        if highs.size < 2 or lows.size < 2:
            raise spice.SimulationError(f"{name} has no whole pulse at half supply")
        narrowest[name] = min(highs.min(), lows.min())
    return {"spine_edge_ps": worst * 1e12, "spine_lowest_peak_mv": peak * 1e3,
            "spine_narrowest_pulse_ps": min(narrowest.values()) * 1e12,
            "spine_narrowest_clk_ps": narrowest["clk"] * 1e12, "spine_narrowest_clkb_ps": narrowest["clkb"] * 1e12}


WORSE = {"clock_edge_ps": max, "clock_low_mv": max, "clock_high_mv": min,
         "spine_edge_ps": max, "spine_lowest_peak_mv": min, "spine_narrowest_pulse_ps": min,
         "spine_narrowest_clk_ps": min, "spine_narrowest_clkb_ps": min}


def worse_quality(first, second):
    """The worse of two runs' clock quality. Both runs must have the lane's clock figures, and a
    spine figure that only one run measured is taken from that run."""
    found = {}
    for name, pick in WORSE.items():
        values = [quality[name] for quality in (first, second) if name in quality]
        if name.startswith("spine") and not values:
            continue
        if not name.startswith("spine") and len(values) < 2:
            raise ValueError(f"a run's clock quality lacks {name}")
        found[name] = pick(values)
    return found


def walk_pulses(waves, vdd, windows):
    """Narrowest pulse at half supply of clk and of clkb on the spine after each code change of a
    walk, from the pulses that end between that change and the next. A pulse that straddles a
    change is the one the change shortens, so the pulses are counted by their end."""
    start = windows[0][1] - 2 * PERIOD
    ends = [window[1] for window in windows[1:]] + [np.inf]
    rows = [{"code": code} for code, _, _ in windows]
    for name in ("clk", "clkb"):
        late = waves["time"] > start
        highs, lows = pulse_ends(waves["time"][late], waves[name][late], vdd / 2)
        pulses = np.vstack([highs, lows])
        for row, (code, begin, _), end in zip(rows, windows, ends):
            inside = pulses[(pulses[:, 1] >= begin) & (pulses[:, 1] < end), 0]
            if inside.size == 0:
                raise spice.SimulationError(f"{name} has no whole pulse after the change to code {code}")
            row[f"{name}_narrowest_ps"] = float(inside.min()) * 1e12
    return rows


def walk_summary(rows):
    """Narrowest spine pulse of the walk on each phase, and the code whose change it follows."""
    if not rows:
        raise ValueError("the walk has no code change")
    values = [row[f"{name}_narrowest_ps"] for row in rows for name in ("clk", "clkb")]
    if not all(np.isfinite(value) for value in values):
        raise ValueError("a pulse width of the walk is not finite")
    clk = min(row["clk_narrowest_ps"] for row in rows)
    clkb = min(row["clkb_narrowest_ps"] for row in rows)
    worst = min(rows, key=lambda row: min(row["clk_narrowest_ps"], row["clkb_narrowest_ps"]))
    return {"spine_walk_narrowest_pulse_ps": min(clk, clkb), "spine_walk_narrowest_clk_ps": clk,
            "spine_walk_narrowest_clkb_ps": clkb, "spine_walk_narrowest_code": worst["code"]}


NARROWEST = ("pulse", "clk", "clkb")


def narrowest_spine(quality, walk):
    """The sweep's clock quality with the narrower of the sweep's and the walk's spine pulses in
    its narrowest-pulse figures, followed by each one's own."""
    missing = [f"spine_narrowest_{name}_ps" for name in NARROWEST if f"spine_narrowest_{name}_ps" not in quality]
    missing += [f"spine_walk_narrowest_{name}_ps" for name in NARROWEST
                if f"spine_walk_narrowest_{name}_ps" not in (walk or {})]
    if missing:
        raise ValueError(f"no {', '.join(missing)} for the narrowest spine pulse")
    found = dict(quality)
    for name in NARROWEST:
        found[f"spine_narrowest_{name}_ps"] = min(quality[f"spine_narrowest_{name}_ps"],
                                                  walk[f"spine_walk_narrowest_{name}_ps"])
    found.update({f"spine_sweep_narrowest_{name}_ps": quality[f"spine_narrowest_{name}_ps"] for name in NARROWEST})
    found.update(walk)
    return found


# detector

def decisions(waves, vdd, windows):
    """The detector's decision at the end of every window, after at least one comparator clock."""
    clocks = rising(waves, "clk_1g5", vdd / 2)
    found = []
    for code, state, begin, end in windows:
        if not np.any((clocks > begin) & (clocks < end - 150e-12)):
            raise spice.SimulationError(f"no comparator clock between {begin * 1e12:.0f} and {end * 1e12:.0f} ps")
        level = float(measure.sample(waves["time"], waves["dec"], [end - 20e-12])[0])
        if 0.2 * vdd < level < 0.8 * vdd:
            raise spice.SimulationError(f"detector decision at {level:.3f} V is undecided")
        found.append((code, state, int(level > vdd / 2)))
    return found


def sign_change(decided, start=MIDDLE):
    """Trainer's search: step from the start code towards the side the decision points to, and stop
    at the code before the decision changes sign. None when it reaches an end code."""
    if start not in decided:
        raise ValueError(f"no decision at the start code {start}")
    first = decided[start]
    step = -1 if first else 1
    code = start
    while True:
        after = code + step
        if after not in decided:
            if 0 <= after < CODES:
                raise ValueError(f"no decision at code {after}")
            return None
        if decided[after] != first:
            return code
        code = after


def chopped_code(decisions_list, start=MIDDLE):
    """Trim code from the two chopped searches as petrel_trainer sets it: the logic uses dec XOR
    chop, each search's threshold lies half a code past the last code before the change, and the
    code is the rounded mean of the two thresholds. A search starts at the decided code nearest
    the start code."""
    codes, thresholds = [], []
    for state in (0, 1):
        decided = {code: value ^ state for code, chop, value in decisions_list if chop == state}
        if not decided:
            raise ValueError(f"no decisions with chop {state}")
        start = min(decided, key=lambda code: (abs(code - start), code))
        found = sign_change(decided, start)
        if found is None:
            return None, codes
        codes.append(found)
        thresholds.append(2 * found + (-1 if decided[start] else 1))
    return min((sum(thresholds) + 2) >> 2, CODES - 1), codes


# runs

def work_folder(folder):
    return pathlib.Path(folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "delay")


def main_probes():
    return (["strobe", "xpath.ref", "xpath.line", "xpath.lineb", "clk", "clkb"]
            + [f"sclk{k}" for k in range(LANES)] + [f"sclkb{k}" for k in range(LANES)])


def probe_names(probes):
    return [p.replace("xpath.", "") for p in probes]


def run_sweep(corner, header, netlist, pins, reference, folder, kind):
    """The delay code sweep (the deck benches/delay_sweep.cir, in the parts of SWEEP_PARTS). The
    duty code sweep runs in parts of its own (run_duty_part)."""
    if kind != "delay":
        raise ValueError(f"no {kind} sweep here")
    return run_delay_parts(header, netlist, pins, reference, folder)


DUTY_PROBES = ["strobe", "xpath.ref", "xpath.line", "xpath.lineb", "sclk0", "sclkb0", "clk", "clkb"]
REPLAYED = ("clk", "clkb")


def duty_part_deck(header, netlist, pins, reference, current, codes):
    schedule, windows, stop = duty_schedule(codes)
    deck = deck_text(f"strobe duty codes {codes[0]} to {codes[-1]}", header, netlist, pins, reference, schedule, stop,
                     DUTY_PROBES, (("", "rx_strobe", "duty_pd"),))
    return settled(deck, current, float(reference[1])), windows, stop


def replay_segment(waves, begin, periods=REPLAY_PERIODS):
    """The spine's clk and clkb over whole periods from an instant, with time counted from that
    instant, for sources that repeat them. The periods span one cycle of rx_div4, whose state moves
    the spine's edges from one period to the next."""
    end = begin + periods * PERIOD
    if waves["time"][-1] < end:
        raise spice.SimulationError(f"no {periods} periods to replay after {begin * 1e12:.0f} ps")
    inside = (waves["time"] > begin) & (waves["time"] < end)
    time = np.concatenate([[begin], waves["time"][inside], [end]])
    segment = {"time": time - begin}
    for name in REPLAYED:
        segment[name] = np.interp(time, waves["time"], waves[name])
    return segment


def run_duty_part(corner, header, netlist, pins, reference, current, folder, codes):
    """Spacing error of each code of one duty part, the clock quality at lane 0, and, for the part
    that starts at duty code 32, its spine for the seed deck."""
    deck, windows, stop = duty_part_deck(header, netlist, pins, reference, current, codes)
    spice.run(deck, folder, "sweep", shared=True)
    waves = spice.read_wrdata(folder / "wave.txt", probe_names(DUTY_PROBES))
    spice.check_end(waves, stop)
    vdd = float(reference[1])
    edges = paired_edges(waves, vdd, windows[0][1] - PERIOD - MAX_DELAY)
    check_pairing(edges)
    replay = replay_segment(waves, windows[0][1]) if codes[0] == MIDDLE else None
    return duty_spacing(edges, windows), clock_quality(waves, vdd, windows[0][1], 1), replay


# delay sweep deck

def pin_params(pins):
    """Deck lines that give the sweep's loads the measured clock pin charges."""
    missing = [name for name in PIN_NAMES if not pins.get(name, 0) > 0]
    if missing:
        raise spice.SimulationError(f"no clock pin charge measured for {missing}")
    return "".join(f".param pin_{name}={pins[name]:.4e}\n" for name in PIN_NAMES)


def stimulus_text(schedule, stop, reference):
    """Stop time, the reference's start, and the PWL sources of the divider reset, the codes and
    the strobe pattern."""
    periods = int((stop - MAX_DELAY - START) / PERIOD)
    lines = [f".param sweep_stop={stop:.5e}", f".ic v(xpath.ref)={reference[0]:.6g}",
             f"Vdivrst divrst_src 0 pwl(0 {{vdd}} {START:.4e} {{vdd}} {START + 20e-12:.4e} 0)"]
    for name, bits in (("dly", 6), ("duty", 6), ("chop", 1)):
        lines += [pwl_bits(name, schedule[name], bit) for bit in range(bits)]
    lines.append(f"Vpattern pattern 0 pwl({pattern_points(periods)})")
    return "\n".join(lines) + "\n"


def sweep_includes(header, netlist, pins, reference, schedule, stop):
    return {"corner.inc": header, "wires.inc": spice.wire_text(), "cells.inc": netlist, "levels.inc": level_text(),
            "pin_charges.inc": pin_params(pins), "stimulus.inc": stimulus_text(schedule, stop, reference)}


def write_sweep(folder, header, netlist, pins, reference, codes=(0, CODES - 1), warm=WARM_PERIODS, plan=None):
    """The sweep deck for a range of codes, or for a plan of (schedule, windows, stop), and its
    include files in a folder, for the bench or a run by hand."""
    schedule, windows, stop = plan or delay_schedule(codes[0], codes[1], warm)
    deck = spice.write_deck(SWEEP_DECK.stem, folder, sweep_includes(header, netlist, pins, reference, schedule, stop))
    included = re.findall(r"^\s*\.include\s+(\S+)", deck, re.M | re.I)
    missing = [name for name in INCLUDES if name not in included]
    if missing:
        raise spice.SimulationError(f"{SWEEP_DECK.name} does not include {', '.join(missing)}")
    if spice.written_vectors(deck, "wave.txt") != [f"v({probe})" for probe in main_probes()]:
        raise spice.SimulationError(f"{SWEEP_DECK.name} writes other vectors than the bench reads")
    return deck, windows, stop


def part_folder(folder, codes):
    return pathlib.Path(folder) / f"codes_{codes[0]}_{codes[1]}"


def run_part(folder, header, netlist, pins, reference, codes, warm=WARM_PERIODS):
    deck, windows, stop = write_sweep(folder, header, netlist, pins, reference, codes, warm)
    spice.run(deck, folder, "sweep", shared=True)
    return sweep_results(folder, windows, stop, float(reference[1]))


def run_delay_parts(header, netlist, pins, reference, folder, parts=SWEEP_PARTS):
    """Delay rows of codes 0 to 63 and the clock quality, from the parts of the sweep run side by side."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(parts)) as pool:
        jobs = [pool.submit(run_part, part_folder(folder, codes), header, netlist, pins, reference, codes)
                for codes in parts]
        return joined_parts([job.result() for job in jobs])


def joined_parts(results):
    """Rows of the parts in code order, checked to cover codes 0 to 63 once, and the worst clock
    and spine quality of any part."""
    rows = sorted((row for part_rows, _ in results for row in part_rows), key=lambda row: row["code"])
    if [row["code"] for row in rows] != list(range(CODES)):
        raise spice.SimulationError("the sweep's parts do not cover codes 0 to 63 once each")
    return rows, functools.reduce(worse_quality, [quality for _, quality in results])


def walk_folder(folder, part):
    return pathlib.Path(folder) / f"walk_{part[0]}_{part[1]}"


def walk_results(folder, windows, stop, vdd):
    """Narrowest spine pulses after each code change of a walk part, from its wave file, once
    every strobe edge has passed the path."""
    waves = spice.read_wrdata(pathlib.Path(folder) / "wave.txt", probe_names(main_probes()))
    spice.check_end(waves, stop)
    edges = paired_edges(waves, vdd, windows[0][1] - PERIOD - MAX_DELAY)
    check_pairing(edges)
    return walk_pulses(waves, vdd, windows)


def run_walk_part(folder, header, netlist, pins, reference, part):
    deck, windows, stop = write_sweep(folder, header, netlist, pins, reference, plan=walk_schedule(*part))
    spice.run(deck, folder, "sweep", shared=True)
    return walk_results(folder, windows, stop, float(reference[1]))


def joined_walk(results):
    """Rows of the walk's parts from code 62 down to 0, checked to cover every one-code step down
    from 63 once."""
    rows = sorted((row for part in results for row in part), key=lambda row: -row["code"])
    if [row["code"] for row in rows] != list(range(CODES - 2, -1, -1)):
        raise spice.SimulationError("the walk's parts do not cover every step down from code 63 to 0 once")
    return rows


def run_delay_bench(header, netlist, pins, reference, folder):
    """Delay rows and clock quality of the sweep, and the rows of the downward walk, from the
    sweep's and the walk's parts, PETREL_JOBS transients at a time, the longest first."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs()) as pool:
        walks = [pool.submit(run_walk_part, walk_folder(folder, part), header, netlist, pins, reference, part)
                 for part in WALK_PARTS]
        sweeps = [pool.submit(run_part, part_folder(folder, codes), header, netlist, pins, reference, codes)
                  for codes in reversed(SWEEP_PARTS)]
        rows, quality = joined_parts([job.result() for job in sweeps])
        return rows, quality, joined_walk([job.result() for job in walks])


def supply_of(folder):
    """The supply that the corner include of a written sweep sets."""
    path = pathlib.Path(folder) / "corner.inc"
    if not path.exists():
        raise spice.SimulationError(f"missing {path}")
    found = re.search(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", path.read_text(), re.M | re.I)
    if not found:
        raise spice.SimulationError(f"{path} sets no supply")
    return float(found.group(1))


def sweep_results(folder, windows, stop, vdd):
    """Delay rows and the clock quality from the sweep's wave file."""
    waves = spice.read_wrdata(pathlib.Path(folder) / "wave.txt", probe_names(main_probes()))
    spice.check_end(waves, stop)
    edges = paired_edges(waves, vdd, windows[0][1] - PERIOD - MAX_DELAY)
    check_pairing(edges)
    quality = clock_quality(waves, vdd, windows[0][1], LANES)
    quality.update(spine_quality(waves, vdd, windows[0][1]))
    return delay_rows(edges, windows), quality


def detector_codes(spacing, span=DETECTOR_SPAN):
    """Duty codes around the first code whose spacing is above half a period, where the searches end."""
    values = np.asarray(spacing, dtype=float)
    if values.shape != (CODES,) or not np.all(np.isfinite(values)):
        raise ValueError("the spacing needs one finite value for each duty code")
    above = np.flatnonzero(values > 0)
    centre = int(above[0]) if above.size else CODES
    low = max(0, centre - span)
    high = min(CODES - 1, centre + span - 1)
    return list(range(low, high + 1))


def run_detector(corner, header, netlist, pins, reference, current, folder, codes, state):
    """The full detector's decisions on the listed duty codes in one chop state."""
    schedule, windows, stop = detector_schedule(codes, state)
    probes = ["clk_1g5", "dec"]
    deck = deck_text(f"duty detector decisions with chop {state}", header, netlist, pins, reference, schedule, stop,
                     probes)
    spice.run(settled(deck, current, float(reference[1])), folder, "detector", shared=True)
    waves = spice.read_wrdata(folder / "wave.txt", probes)
    spice.check_end(waves, stop)
    return decisions(waves, float(reference[1]), windows)


# mismatch seeds

def seeded_path_name(seed):
    return "rx_strobe" if seed is None else f"rx_strobe_s{seed}"


def seeded_detector_name(seed):
    return "duty_det" if seed is None else f"duty_det_s{seed}"


def seed_cells(netlist, seed):
    """Mismatched copies of the cells that one seed moves: strobe_rx with the seed itself, the
    phase detector with DETECTOR_SEED + seed and the detector's comparator with COMPARATOR_SEED + seed."""
    if seed is None:
        return ""
    return "\n".join([mismatch.mismatched(netlist, "strobe_rx", f"strobe_rx_s{seed}", seed)[0],
                      mismatch.mismatched(netlist, "duty_pd", f"duty_pd_s{seed}", DETECTOR_SEED + seed)[0],
                      mismatch.mismatched(netlist, "slicer", f"duty_cmp_s{seed}", COMPARATOR_SEED + seed)[0]])


def renamed_level(file_name, level, new_level, cells):
    """A copy of a level under a new name, with the instances of some cells switched to other cells."""
    text = (ROOT / "spice" / file_name).read_text()
    text, count = re.subn(rf"^(\s*\.subckt\s+){level}\b", rf"\g<1>{new_level}", text, flags=re.M)
    text = re.sub(rf"^(\s*\.ends\s+){level}\b", rf"\g<1>{new_level}", text, flags=re.M)
    if count != 1:
        raise spice.SimulationError(f"spice/{file_name} has no single subcircuit {level}")
    for cell, new_cell in cells.items():
        text, found = re.subn(rf"^(X\S+\s.*\s){cell}\s*$", rf"\g<1>{new_cell}", text, flags=re.M)
        if found != 1:
            raise spice.SimulationError(f"{level} has no single instance of {cell}")
    return text


def seeded_path(seed):
    """rx_strobe with the seed's strobe_rx, named by seeded_path_name."""
    if seed is None:
        return ""
    return renamed_level("rx_strobe.sp", "rx_strobe", seeded_path_name(seed), {"strobe_rx": f"strobe_rx_s{seed}"})


def seeded_detector(seed):
    """duty_det with the seed's phase detector and comparator, named by seeded_detector_name."""
    if seed is None:
        return ""
    return renamed_level("duty_det.sp", "duty_det", seeded_detector_name(seed),
                         {"duty_pd": f"duty_pd_s{seed}", "slicer": f"duty_cmp_s{seed}"})


def repeated_source(name, time, value):
    """A behavioural source that repeats one recorded segment from the start. Unlike a PWL source
    it sets no breakpoint at each sample, which would force steps of a tenth of the sample spacing."""
    span = float(time[-1])
    pairs = [f"{t:.5e}, {v:.6g}" for t, v in zip(time[:-1], value[:-1])] + [f"{span:.5e}, {value[0]:.6g}"]
    lines = [f"B{name} {name} 0 V = pwl(time - {span:.6e}*floor(time/{span:.6e}),"]
    for first in range(0, len(pairs), 6):
        lines.append("+ " + ", ".join(pairs[first:first + 6]) + ("," if first + 6 < len(pairs) else ")"))
    return "\n".join(lines)


def seed_schedule():
    """The phase detectors' chop at 0 and then at 1, DETECTOR_PERIODS each after SEED_SETTLE
    periods. The outputs settle over several periods after the swap, through the filters they
    drive, so each state is read on its last whole period."""
    windows = []
    for index, state in enumerate((0, 1)):
        begin = (SEED_SETTLE + index * DETECTOR_PERIODS) * PERIOD
        windows.append((MIDDLE, state, begin, begin + DETECTOR_PERIODS * PERIOD))
    return windows, windows[-1][3]


def detector_seed_text(pins, seeds):
    """A lane buffer on the spine for each seed, with a slicer pin and that seed's phase detector
    on its outputs."""
    lines = []
    for seed in seeds:
        sclk, sclkb = f"sclk_s{seed}", f"sclkb_s{seed}"
        lines += [f"Xbuf_s{seed} clk clkb {sclk} {sclkb} vdd 0 lane_clkbuf",
                  f"Xpd_s{seed} {sclk} {sclkb} chop up_s{seed} dn_s{seed} vdd 0 duty_pd_s{seed}"]
        for net in (sclk, sclkb):
            lines += [f"Cpin_{net} {net} 0 {pins['slicer']:.4e}", f"Cw_{net} {net} 0 {{2*wire_c*cscale}}"]
        for net in (f"up_s{seed}", f"dn_s{seed}"):
            lines += [f"Rf_{net} {net} f_{net} {{5k*rscale}}", f"Cf_{net} f_{net} 0 {{40f*cscale}}",
                      f"Cw_{net} {net} 0 {{wire_c*cscale}}"]
    return lines


def seed_deck(header, netlist, pins, reference, current, replay, seeds):
    """The nominal strobe receiver and a copy for each seed, each with its own strobe driver, wire,
    termination and reference divider, and an unseeded and a seeded phase detector for each seed,
    each on its own lane buffer. The spine's clk and clkb repeat the path's own at duty code 32, so
    every detector sees the spine of the path under its design load and none loads it. The
    receivers' wires start settled; the last RECEIVER_PERIODS periods are measured."""
    lines = ["* strobe receiver and phase detector seeds", header, spice.wire_text(), netlist, level_text(),
             *FIRST_STAGE, ".option klu"]
    for seed in seeds:
        lines += [mismatch.mismatched(netlist, "strobe_rx", f"strobe_rx_s{seed}", seed)[0],
                  mismatch.mismatched(netlist, "duty_pd", f"duty_pd_s{seed}", DETECTOR_SEED + seed)[0]]
    lines.append(mismatch.mismatched(netlist, "duty_pd", "duty_pd_s0", 0, sigma_fin=0.0)[0])
    receivers = [("0", "strobe_rx")] + [(f"s{seed}", f"strobe_rx_s{seed}") for seed in seeds]
    detectors = [0] + list(seeds)
    windows, stop = seed_schedule()
    periods = int((stop - START) / PERIOD) + 1
    vdd = float(reference[1])
    ics = [f"v(ref{tag})={reference[0]:.6g}" for tag, _ in receivers]
    ics += [f"v(f_{side}_s{seed})={vdd / 2:.5g}" for seed in detectors for side in ("up", "dn")]
    lines += [".option method=trap", ".ic " + " ".join(ics), "Vdd vdd 0 {vdd}",
              *(repeated_source(name, replay["time"], replay[name]) for name in REPLAYED),
              pwl_bits("chop", [(0.0, 0), (windows[1][2], 1)], 0), f"Rchop chop0_src chop {CODE_SOURCE}"]
    for tag, cell in receivers:
        lines += ["", strobe_text(periods, tag), f"Xterm{tag} strobe{tag} 0 rx_term",
                  f"Cstub{tag} strobe{tag} 0 {{3.1f*cscale}}", f"Cw_strobe{tag} strobe{tag} 0 {{wire_c*cscale}}",
                  *receiver_text(f"strobe{tag}", tag, cell)]
    lines += ["", *detector_seed_text(pins, detectors)]
    saved = [f"v(rxout{tag})" for tag, _ in receivers]
    for seed in detectors:
        saved += [f"v(sclk_s{seed})", f"v(sclkb_s{seed})", f"v(up_s{seed})", f"v(dn_s{seed})"]
    saved = " ".join(saved)
    lines += [".control", f"save {saved}", f"tran {STEP} {stop:.5e} uic", f"wrdata wave.txt {saved}",
              "quit", ".endc", ".end", ""]
    return settled("\n".join(lines), current, vdd), windows, stop


def high_time(time, voltage, vdd, after):
    """Mean high time at half supply over the whole pulses after a time, and the levels reached."""
    late = time > after
    rises = measure.crossing_times(time[late], voltage[late], vdd / 2, "rise")
    falls = measure.crossing_times(time[late], voltage[late], vdd / 2, "fall")
    if rises.size < 3:
        raise spice.SimulationError("the strobe receiver does not toggle")
    falls = falls[falls > rises[0]]
    count = min(rises.size, falls.size)
    return float(np.mean(falls[:count] - rises[:count])), float(voltage[late].min()), float(voltage[late].max())


def receiver_shifts(waves, vdd, seeds, after):
    """Change of each seed's receiver high time from the nominal receiver's, in ps, with the
    highest low level and the lowest high level of any copy, in mV."""
    nominal, low, high = high_time(waves["time"], waves["rxout0"], vdd, after)
    shifts = {}
    for seed in seeds:
        value, seed_low, seed_high = high_time(waves["time"], waves[f"rxouts{seed}"], vdd, after)
        shifts[seed] = (value - nominal) * 1e12
        low, high = max(low, seed_low), min(high, seed_high)
    return shifts, {"receiver_low_mv": low * 1e3, "receiver_high_mv": high * 1e3}


def detector_average(time, up, dn, start, vdd):
    """Spacing that the phase detector's outputs stand for, from their mean difference over one period."""
    grid = np.linspace(start, start + PERIOD, 401)
    difference = np.interp(grid, time, up) - np.interp(grid, time, dn)
    mean = float(np.mean((difference[1:] + difference[:-1]) / 2))
    return PERIOD / 2 * (1 + mean / vdd)


def detector_offsets(waves, vdd, seeds, windows):
    """Offset of each seed's phase detector in each chop state, in ps: the spacing its outputs
    stand for less the spacing at its own clock pins (chop 1 measures the complement), less the
    same for the unseeded copy."""
    offsets = {}
    for seed in [0] + list(seeds):
        rises = rising(waves, f"sclk_s{seed}", vdd / 2)
        risesb = rising(waves, f"sclkb_s{seed}", vdd / 2)
        found = {}
        for _, state, begin, end in windows:
            inside = rises[(rises > begin + PERIOD / 2) & (rises < end - PERIOD)]
            if inside.size == 0:
                raise spice.SimulationError(f"no sclk edge of seed {seed} inside the chop {state} window")
            start = inside[-1]
            after = risesb[risesb > start]
            if after.size == 0:
                raise spice.SimulationError(f"no sclkb edge of seed {seed} after {start * 1e12:.0f} ps")
            error = after[0] - start - PERIOD / 2
            seen = detector_average(waves["time"], waves[f"up_s{seed}"], waves[f"dn_s{seed}"], start, vdd)
            seen -= PERIOD / 2
            found[state] = (seen - error if state == 0 else seen + error) * 1e12
        offsets[seed] = found
    return {seed: {state: offsets[seed][state] - offsets[0][state] for state in (0, 1)} for seed in seeds}


def run_seeds(corner, header, netlist, pins, reference, current, replay, folder, seeds):
    """Receiver shifts with the receivers' levels, and phase detector offsets, of every seed from
    one deck."""
    deck, windows, stop = seed_deck(header, netlist, pins, reference, current, replay, seeds)
    # the mismatch seeds of the duty bench are off the lane's chain, a lane's own seed is not
    spice.run(deck, folder, "seeds", shared=True, background=len(seeds) > 1)
    names = ["rxout0"] + [f"rxouts{seed}" for seed in seeds]
    for seed in [0] + list(seeds):
        names += [f"sclk_s{seed}", f"sclkb_s{seed}", f"up_s{seed}", f"dn_s{seed}"]
    waves = spice.read_wrdata(folder / "wave.txt", names)
    spice.check_end(waves, stop)
    vdd = float(reference[1])
    shifts, levels = receiver_shifts(waves, vdd, seeds, stop - RECEIVER_PERIODS * PERIOD)
    return (shifts, levels), detector_offsets(waves, vdd, seeds, windows)


def coarse_steps():
    """Staircase steps of the first comparator run: every STAIR_COARSE-th step of the grid, after a
    first clock at the lowest step whose decision is not read."""
    return [0] + list(range(0, STAIR_STEPS, STAIR_COARSE))


def fine_steps(bracket):
    """Every step of the grid from two below a coarse bracket (low, high] to one above it, so that a
    decision turned by a step at either end of the bracket is still found, after at least two steps
    decided 0 as on the whole staircase."""
    low, high = bracket
    steps = list(range(max(low - 2, 0), min(high + 1, STAIR_STEPS - 1) + 1))
    return [steps[0]] + steps


def comparator_deck(header, netlist, seeds, vdd, steps):
    """Seeded slicers clocked at the comparator clock's 1.5 GHz, each while its own input steps up
    through its list of steps of a 4 mV grid around the filter's common mode, one step a clock.
    steps maps each seed, and 0 for the unseeded copy, to its list; the lists are padded in front
    to one length with their first step."""
    lines = ["* duty comparator offsets", header, spice.wire_text(), netlist]
    for seed in seeds:
        text, _ = mismatch.mismatched(netlist, "slicer", f"slicer_s{seed}", COMPARATOR_SEED + seed)
        lines.append(text)
    lines.append(mismatch.mismatched(netlist, "slicer", "slicer_s0", 0, sigma_fin=0.0)[0])
    seeds = [0] + list(seeds)
    count = max(len(steps[seed]) for seed in seeds)
    common = COMMON_MODE * vdd
    lines += ["Vdd vdd 0 {vdd}", f"Vref mid 0 {common:.5f}",
              f"Vclk clksrc 0 pulse(0 {{vdd}} {STAIR_START:.5e} {PATTERN_EDGE:.5e} {PATTERN_EDGE:.5e} "
              f"{STAIR_PERIOD / 2 - PATTERN_EDGE:.5e} {STAIR_PERIOD:.5e})", "Rclk clksrc cmpclk 50"]
    for seed in seeds:
        ladder = [steps[seed][0]] * (count - len(steps[seed])) + list(steps[seed])
        levels = [common - STAIR_SPAN + step * STAIR_STEP for step in ladder]
        points = ["0", f"{levels[0]:.5f}"]
        for index in range(1, count):
            if levels[index] == levels[index - 1]:
                continue
            at = STAIR_START + index * STAIR_PERIOD - STAIR_PERIOD / 2
            points += [f"{at:.5e}", f"{levels[index - 1]:.5f}", f"{at + 5e-12:.5e}", f"{levels[index]:.5f}"]
        lines += [f"Vin{seed} stair{seed} 0 pwl({' '.join(points)})",
                  f"Rin{seed} stair{seed} in{seed} 1k", f"Rref{seed} mid ref{seed} 1k",
                  f"Cin{seed} in{seed} 0 {{4.5f*cscale}}", f"Cref{seed} ref{seed} 0 {{4.5f*cscale}}",
                  f"X{seed} in{seed} ref{seed} cmpclk 0 0 0 0 0 0 0 q{seed} qb{seed} vdd 0 slicer_s{seed}"]
    stop = STAIR_START + (count - 0.5) * STAIR_PERIOD
    saved = "v(cmpclk) " + " ".join(f"v(q{seed})" for seed in seeds)
    lines += [".option method=trap", ".control", f"save {saved}", f"tran {STEP} {stop:.5e} uic",
              f"wrdata wave.txt {saved}",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines), stop


def stair_flips(waves, vdd, seeds, count):
    """Index of the clock at which each comparator's decision first turns to 1. The first clock's
    decision is not read, the next must be 0, and none after the turn may fall back."""
    clocks = rising(waves, "cmpclk", vdd / 2)
    clocks = clocks[(clocks > STAIR_START + STAIR_PERIOD / 4) & (clocks + STAIR_PERIOD / 3 < waves["time"][-1])]
    if clocks.size != count - 1:
        raise spice.SimulationError(f"{clocks.size} comparator clocks read where {count - 1} were due")
    flips = {}
    for seed in seeds:
        levels = measure.sample(waves["time"], waves[f"q{seed}"], clocks + STAIR_PERIOD / 3)
        if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
            raise spice.SimulationError(f"comparator of seed {seed} left a decision undecided")
        high = np.flatnonzero(levels > vdd / 2)
        if high.size == 0 or high[0] == 0 or np.any(levels[high[0]:] < vdd / 2):
            raise spice.SimulationError(f"comparator of seed {seed} has no single change of sign in the staircase")
        flips[seed] = int(round((clocks[high[0]] - STAIR_START) / STAIR_PERIOD))
    return flips


def run_comparators(corner, header, netlist, folder, seeds):
    """Each seeded comparator's input offset less the unseeded copy's, in volts. A coarse staircase
    finds each comparator's bracket, and a fine one through that bracket its offset: the step at
    which its decision first turns to 1, less half a step."""
    vdd = spice.CORNERS[corner]["vdd"]
    names = [0] + list(seeds)
    found = {}
    for stage in ("coarse", "fine"):
        if stage == "coarse":
            steps = {seed: coarse_steps() for seed in names}
        else:
            steps = {seed: fine_steps(found[seed]) for seed in names}
        deck, stop = comparator_deck(header, netlist, seeds, vdd, steps)
        spice.run(deck, folder / stage, stage, shared=True, background=len(seeds) > 1)
        waves = spice.read_wrdata(folder / stage / "wave.txt", ["cmpclk"] + [f"q{seed}" for seed in names])
        spice.check_end(waves, stop)
        count = max(len(steps[seed]) for seed in names)
        for seed, flip in stair_flips(waves, vdd, names, count).items():
            ladder = [steps[seed][0]] * (count - len(steps[seed])) + list(steps[seed])
            found[seed] = (ladder[flip - 1], ladder[flip])
            if stage == "fine" and ladder[flip] - ladder[flip - 1] != 1:
                raise spice.SimulationError(f"comparator of seed {seed} turned outside its fine staircase")
    offsets = {seed: -STAIR_SPAN + (found[seed][1] - 0.5) * STAIR_STEP for seed in names}
    return {seed: offsets[seed] - offsets[0] for seed in seeds}


# figures

def seed_trim(nominal, shift, thresholds):
    """Trimmed spacing error of one seed: its spacing is the nominal one over the duty code moved by
    its shift, and the logic decision of chop state s is 1 where the spacing error is above the
    threshold s. Returns (code, spacing error in ps), code None when a search ends."""
    spacing = np.asarray(nominal, dtype=float) + shift
    decided = []
    for code, error in enumerate(spacing):
        decided.append((code, 0, int(error > thresholds[0])))
        decided.append((code, 1, 1 - int(error > thresholds[1])))
    code, _ = chopped_code(decided)
    return code, (None if code is None else float(spacing[code]))


def seed_thresholds(nominal, comparator_ps, offsets):
    """A seed's thresholds from the nominal detector's and its own comparator and phase detector
    offsets, which enter chop 0 and chop 1 with opposite signs."""
    return {0: nominal[0] + comparator_ps - offsets[0], 1: nominal[1] + offsets[1] - comparator_ps}


def detector_thresholds(decided, spacing):
    """Spacing errors where each chop state's logic decision changes sign, midway between codes."""
    found = {}
    for state in (0, 1):
        values = {code: value ^ state for code, chop, value in decided if chop == state}
        codes = sorted(values)
        for low, high in zip(codes, codes[1:]):
            if values[low] != values[high]:
                found[state] = (spacing[low] + spacing[high]) / 2
                break
        else:
            raise spice.SimulationError(f"the detector's decisions with chop {state} do not change sign "
                                        f"over codes {codes[0]} to {codes[-1]}")
    return found


def delay_summary(rows):
    """Figures of the delay code sweep."""
    delays = [row["delay_ps"] for row in rows]
    errors = [row["spacing_error_ps"] for row in rows]
    if len(delays) < 2 or not np.all(np.isfinite(delays)):
        raise ValueError("the delay sweep needs a finite delay for at least two codes")
    steps = [b - a for a, b in zip(delays, delays[1:])]
    return {
        "range_ps": delays[-1] - delays[0],
        "max_step_ps": max(steps),
        "min_step_ps": min(steps),
        "code0_delay_ps": delays[0],
        "spacing_change_ps": max(errors) - min(errors),
    }


def duty_summary(spacing):
    """Figures of the duty code sweep."""
    steps = [b - a for a, b in zip(spacing, spacing[1:])]
    return {
        "duty_trim_range_ps": spacing[-1] - spacing[0],
        "duty_trim_max_step_ps": max(steps),
        "duty_trim_min_step_ps": min(steps),
        "untrimmed_spacing_error_ps": spacing[MIDDLE],
    }


def summary(rows, spacing, quality):
    return {**delay_summary(rows), **duty_summary(spacing), **quality}


def write_csv(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{v:.3f}" if isinstance(v, float) else v) for k, v in row.items()})


def print_figures(figures):
    spice.print_figures(figures, ".3f")


def prepare(corner, folder):
    """Header, cells, the receiver's reference level and the clock pin charges at the corner."""
    header = spice.header_text(corner)
    netlist = spice.netlist_text()
    reference = reference_level(corner, header, netlist, folder)
    pins = measure_pins(corner, header, netlist, folder / "pins")
    return header, netlist, reference, pins


def jobs():
    """Simulations that a duty run keeps going at once: PETREL_JOBS, else JOBS."""
    return spice.job_count(JOBS)


def submit_duty(pool, corner, header, netlist, pins, reference, folder, seeds):
    """Queue the duty sweep's parts and the comparator seeds, and once the sweep is in, the two
    chop states' detector decisions and the receiver and phase detector seeds. Returns a function
    that waits for them and gives their results."""
    current = wire_current(header, netlist, reference, folder / "wire")
    parts = [pool.submit(run_duty_part, corner, header, netlist, pins, reference, current, folder / f"duty{index}",
                         codes) for index, codes in enumerate(duty_parts())]
    comparators = pool.submit(run_comparators, corner, header, netlist, folder / "comparators", seeds) if seeds else None

    def results():
        found = [part.result() for part in parts]
        spacing = [value for values, _, _ in found for value in values]
        quality = functools.reduce(worse_quality, [part[1] for part in found])
        codes = detector_codes(spacing)
        detector = [pool.submit(run_detector, corner, header, netlist, pins, reference, current,
                                folder / f"detector{state}", codes, state) for state in (0, 1)]
        if not seeds:
            return [(spacing, quality, [decision for job in detector for decision in job.result()])]
        replays = [part[2] for part in found if part[2] is not None]
        if not replays:
            raise spice.SimulationError(f"no duty part starts at duty code {MIDDLE} to give the seed deck its spine")
        replay = replays[0]
        seed_job = pool.submit(run_seeds, corner, header, netlist, pins, reference, current, replay, folder / "seeds",
                               seeds)
        decided = [decision for job in detector for decision in job.result()]
        receivers, detectors = seed_job.result()
        return [(spacing, quality, decided), receivers, comparators.result(), detectors]

    return results


def duty_figures(corner, results, seeds):
    """Duty figures from the collected duty jobs: (figures, spacing, quality, decided, seed table)."""
    (spacing, quality, decided), *seed_results = results
    figures = duty_summary(spacing)
    code, _ = chopped_code(decided)
    if code is None:
        raise spice.SimulationError("the nominal duty search reached an end code")
    thresholds = detector_thresholds(decided, spacing)
    figures["duty_code"] = code
    figures["duty_error_ps"] = abs(spacing[code])
    figures["detector_offset_ps"] = (thresholds[1] - thresholds[0]) / 2
    figures["detector_residual_ps"] = (thresholds[0] + thresholds[1]) / 2
    if not seeds:
        return figures, spacing, quality, decided, []

    (shifts, receiver_levels), comparators, detectors = seed_results
    vdd = spice.CORNERS[corner]["vdd"]
    gain = 2 * vdd / PERIOD * 1e-12
    worst, seed_table = 0.0, []
    for seed in seeds:
        shift, offsets = shifts[seed], detectors[seed]
        comparator_ps = comparators[seed] / gain
        limits = seed_thresholds(thresholds, comparator_ps, offsets)
        seed_code, trimmed = seed_trim(spacing, shift, limits)
        if seed_code is None:
            raise spice.SimulationError(f"seed {seed}: the duty search reached an end code")
        worst = max(worst, abs(trimmed))
        seed_table.append({"seed": seed, "shift_ps": shift, "untrimmed_ps": spacing[MIDDLE] + shift,
                           "pd_offset_chop0_ps": offsets[0], "pd_offset_chop1_ps": offsets[1],
                           "comparator_mv": comparators[seed] * 1e3, "threshold_chop0_ps": limits[0],
                           "threshold_chop1_ps": limits[1], "duty_code": seed_code, "trimmed_ps": trimmed})
    figures["duty_error_worst_ps"] = worst
    figures["untrimmed_error_worst_ps"] = max(abs(row["untrimmed_ps"]) for row in seed_table)
    figures.update(receiver_levels)
    return figures, spacing, quality, decided, seed_table


def evaluate(corner, folder, seeds=mismatch.SEEDS):
    """Every figure of the delay and duty benches at one corner, from one set of runs."""
    folder = pathlib.Path(folder)
    header, netlist, reference, pins = prepare(corner, folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=1 + jobs()) as pool:
        delay_job = pool.submit(run_sweep, corner, header, netlist, pins, reference, folder / "delay", "delay")
        duty_results = submit_duty(pool, corner, header, netlist, pins, reference, folder, seeds)
        rows, delay_quality = delay_job.result()
        results = duty_results()
    duty, spacing, duty_quality, decided, seed_table = duty_figures(corner, results, seeds)
    figures = {**delay_summary(rows), **worse_quality(delay_quality, duty_quality), **duty}
    return figures, rows, spacing, decided, seed_table


def block_figures(corner, folder, seed=None):
    """Strobe path figures for the model's parameter set: delay and spacing curves of the nominal
    path (with seed, of that strobe_rx and detector seed), and the detector's offset."""
    figures, rows, spacing, decided, seed_table = evaluate(corner, folder, seeds=() if seed is None else (seed,))
    shift = 0.0
    offset = figures["detector_offset_ps"]
    if seed is not None:
        row = seed_table[0]
        shift = row["shift_ps"]
        offset = (row["threshold_chop1_ps"] - row["threshold_chop0_ps"]) / 2
    return {
        "delay_ps": [row["delay_ps"] for row in rows],
        "spacing_ps": [value + shift for value in spacing],
        "spacing_vs_delay_ps": [row["spacing_error_ps"] + shift for row in rows],
        "detector_offset_ps": offset,
        "strobe_reference": "rising crossing of the received strobe through the strobe receiver's reference",
    }


def code_rows(corner=None, folder=None, codes=range(CODES)):
    """Timing rows of the chosen delay codes from one sweep of all codes at duty code 32."""
    corner = corner or spice.corner_name()
    folder = work_folder(folder)
    header = spice.header_text(corner)
    netlist = spice.netlist_text()
    reference = reference_level(corner, header, netlist, folder)
    pins = measure_pins(corner, header, netlist, folder / "pins")
    rows, _ = run_sweep(corner, header, netlist, pins, reference, folder / "delay", "delay")
    return [rows[code] for code in codes]


def sweep_plan(carry=False):
    """(codes, warm-up periods) of each transient: the parts of the whole sweep, or the carry walk."""
    return [(CARRY_CODES, CARRY_WARM_PERIODS)] if carry else [(codes, WARM_PERIODS) for codes in SWEEP_PARTS]


def carry_summary(rows):
    """Smallest and largest step of the carry walk, and the code that its smallest step leaves."""
    delays = [row["delay_ps"] for row in rows]
    if len(delays) < 2 or not np.all(np.isfinite(delays)):
        raise ValueError("the carry walk needs a finite delay for at least two codes")
    steps = np.diff(delays)
    lowest = int(np.argmin(steps))
    return {"min_step_ps": float(steps[lowest]), "max_step_ps": float(steps.max()),
            "min_step_code": rows[lowest]["code"]}


def read_plan(folder, carry=False):
    """Rows and clock quality of transients run by hand in the folders that --write-only wrote."""
    results = []
    for codes, warm in sweep_plan(carry):
        where = part_folder(folder, codes)
        _, windows, stop = delay_schedule(codes[0], codes[1], warm)
        results.append(sweep_results(where, windows, stop, supply_of(where)))
    return results[0] if carry else joined_parts(results)


def read_walk(folder):
    """Rows of the walk's parts run by hand in the folders that --write-only wrote."""
    results = []
    for part in WALK_PARTS:
        where = walk_folder(folder, part)
        _, windows, stop = walk_schedule(*part)
        results.append(walk_results(where, windows, stop, supply_of(where)))
    return joined_walk(results)


# settled starts

def settled_schedule(code, warm=WARM_PERIODS):
    """One code held from the start and read over the hold that the sweep gives it, at the same
    place in the replay cycle as in the sweep."""
    period = warm + (code_start(code) - warm) % REPLAY_CYCLE
    windows = [(code, change_time(period), change_time(period + delay_periods(code)))]
    stop = windows[0][2] + PERIOD + MAX_DELAY
    return {"dly": [(0.0, code)], "duty": [(0.0, MIDDLE)], "chop": [(0.0, 0)]}, windows, stop


def run_settled_code(folder, header, netlist, pins, reference, code):
    deck, windows, stop = write_sweep(folder, header, netlist, pins, reference, plan=settled_schedule(code))
    spice.run(deck, folder, "sweep", shared=True)
    rows, _ = sweep_results(folder, windows, stop, float(reference[1]))
    return rows[0]


def run_settled(header, netlist, pins, reference, folder, codes):
    """Settled-start rows of the codes, PETREL_JOBS transients at a time."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs()) as pool:
        found = [pool.submit(run_settled_code, pathlib.Path(folder) / f"settled_{code}", header, netlist, pins,
                             reference, code) for code in codes]
        return [job.result() for job in found]


def read_codes(path):
    """Rows of a delay run's codes CSV, keyed by code."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"missing codes file {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        # a file without the first pair's delay is from a sweep that read the first pair only
        missing = {"code", "delay_ps", "spacing_error_ps", "first_delay_ps"} - set(reader.fieldnames or ())
        if missing:
            raise spice.SimulationError(f"{path} has no column {', '.join(sorted(missing))}")
        rows = {}
        try:
            for row in reader:
                rows[int(row["code"])] = {"delay_ps": float(row["delay_ps"]),
                                          "spacing_error_ps": float(row["spacing_error_ps"])}
        except (TypeError, ValueError) as error:
            raise spice.SimulationError(f"garbled codes file {path}: {error}") from None
    return rows


def settled_comparison(sweep, settled):
    """Sweep minus settled-start delay and spacing error for every settled code, and the largest
    absolute differences."""
    table = []
    for row in settled:
        code = row["code"]
        if code not in sweep:
            raise spice.SimulationError(f"the sweep has no code {code}")
        table.append({"code": code, "sweep_delay_ps": sweep[code]["delay_ps"], "settled_delay_ps": row["delay_ps"],
                      "delay_difference_ps": sweep[code]["delay_ps"] - row["delay_ps"],
                      "sweep_spacing_error_ps": sweep[code]["spacing_error_ps"],
                      "settled_spacing_error_ps": row["spacing_error_ps"],
                      "spacing_difference_ps": sweep[code]["spacing_error_ps"] - row["spacing_error_ps"]})
    if not table:
        raise ValueError("no settled-start code to compare")
    figures = {"settled_difference_ps": max(abs(row["delay_difference_ps"]) for row in table),
               "settled_spacing_difference_ps": max(abs(row["spacing_difference_ps"]) for row in table)}
    if not all(np.isfinite(value) for value in figures.values()):
        raise ValueError("a delay or spacing error in the comparison is not finite")
    return table, figures


TABLE_COLUMNS = (("code", "code", "d"), ("sweep_delay_ps", "sweep delay, ps", ".2f"),
                 ("settled_delay_ps", "settled-start delay, ps", ".2f"),
                 ("delay_difference_ps", "delay difference, ps", "+.2f"),
                 ("sweep_spacing_error_ps", "sweep spacing error, ps", ".2f"),
                 ("settled_spacing_error_ps", "settled-start spacing error, ps", ".2f"),
                 ("spacing_difference_ps", "spacing difference, ps", "+.2f"))


def corner_section(corner, table, figures, sweep_run, settled_run):
    lines = [f"## {corner}", "",
             f"The sweep is the {sweep_run}. The settled starts were {settled_run}, for codes "
             f"{', '.join(str(row['code']) for row in table)}. The largest difference is "
             f"{figures['settled_difference_ps']:.2f} ps in delay and {figures['settled_spacing_difference_ps']:.2f} ps "
             "in spacing error.", "",
             "| " + " | ".join(title for _, title, _ in TABLE_COLUMNS) + " |",
             "|" + "---|" * len(TABLE_COLUMNS)]
    for row in table:
        lines.append("| " + " | ".join(f"{row[key]:{style}}" for key, _, style in TABLE_COLUMNS) + " |")
    return "\n".join(lines) + "\n"


SETTLED_TITLE = "# Strobe delay sweep against settled starts"
SETTLED_SOURCE = "Generated by benches/delay.py --settled (make delay-settled) from the runs that each corner's section names."
SETTLED_TEXT = ("Each code below is a carry into bit 2 or higher. Its settled start holds the code from the start of "
                "a transient with the sweep's warm-up, and both read the last whole edge pair of the code's hold. "
                "The differences are the sweep's figure minus the settled start's.")


def settled_table(old, corner, section):
    """The table document with the corner's section put in place of its old one, corners in the
    order tt_25c, ss_125c, ff_m40c and then by name."""
    sections = {}
    for block in re.split(r"^(?=## )", old, flags=re.M)[1:]:
        name = block.split()[1]
        sections[name] = block.rstrip("\n") + "\n"
    sections[corner] = section
    order = ["tt_25c", "ss_125c", "ff_m40c"]
    names = sorted(sections, key=lambda name: (order.index(name) if name in order else len(order), name))
    return "\n".join([SETTLED_SOURCE, "", SETTLED_TITLE, "", SETTLED_TEXT, ""] + [sections[name] for name in names])


# lane buffer under single pulses

PULSE_WIDTHS = tuple(range(30, 81, 5))
PULSE_EDGE = 40e-12
PULSE_START = 400e-12
PULSE_STOP = 1e-9


def pulse_points(width, edge, start, high_first):
    """A single pulse of the given width at half supply with linear edges of the given 10 to 90%
    time, from low (high_first) or from high. A pulse narrower than its edge stops short of the rail."""
    ramp = edge / 0.8
    top = min(1.0, (ramp + width) / (2 * ramp))
    rise = ramp * top
    low, high = ("0", f"{{vdd*{top:.4f}}}") if high_first else ("{vdd}", f"{{vdd*{1 - top:.4f}}}")
    points = [("0", low), (f"{start:.5e}", low), (f"{start + rise:.5e}", high)]
    if width > ramp * (1 + 1e-6):
        points.append((f"{start + width:.5e}", high))
    points.append((f"{start + width + ramp:.5e}", low))
    return " ".join(f"{time} {level}" for time, level in points)


def pulse_deck(header, netlist, pins, widths=PULSE_WIDTHS, edge=PULSE_EDGE):
    """One lane_clkbuf for each width, its clk pulsed high and its clkb pulsed low, with the clock
    pins, wires and duty detector of lane 0 on its outputs."""
    lines = ["* lane clock buffer under single spine pulses", header, spice.wire_text(), netlist,
             "Vdd vdd 0 {vdd}", "Vchop chop 0 0"]
    probes = []
    for width in widths:
        tag = f"w{width}"
        lines += [f"Vclk_{tag} clk_{tag} 0 pwl({pulse_points(width * 1e-12, edge, PULSE_START, True)})",
                  f"Vclkb_{tag} clkb_{tag} 0 pwl({pulse_points(width * 1e-12, edge, PULSE_START, False)})",
                  f"Xbuf_{tag} clk_{tag} clkb_{tag} sclk_{tag} sclkb_{tag} vdd 0 lane_clkbuf",
                  f"Xpd_{tag} sclk_{tag} sclkb_{tag} chop up_{tag} dn_{tag} vdd 0 duty_pd"]
        for net in (f"sclk_{tag}", f"sclkb_{tag}"):
            lines += [f"Cpin_{net} {net} 0 {pins['slicer']:.4e}", f"Cw_{net} {net} 0 {{2*wire_c*cscale}}"]
        for net in (f"up_{tag}", f"dn_{tag}"):
            lines += [f"Rf_{net} {net} f_{net} {{5k*rscale}}", f"Cf_{net} f_{net} 0 {{40f*cscale}}",
                      f"Cw_{net} {net} 0 {{wire_c*cscale}}"]
        probes += [f"clk_{tag}", f"clkb_{tag}", f"sclk_{tag}", f"sclkb_{tag}"]
    saved = " ".join(f"v({probe})" for probe in probes)
    # the operating point fails at ff_m40c (node xbuf_w30.ma), so the run starts from rest and
    # the buffers settle long before the pulses
    lines += [".option method=gear", ".control", f"save {saved}", f"tran 0.5p {PULSE_STOP:.4e} 0 0.5p uic",
              f"wrdata wave.txt {saved}", "quit", ".endc", ".end", ""]
    return "\n".join(lines), probes


def pulse_passes(waves, vdd, widths=PULSE_WIDTHS):
    """For each width, the output pulse widths at half supply of sclk (high pulse) and sclkb (low
    pulse), None where the output does not swing from 10 to 90% of the supply and back."""
    found = {}
    late = waves["time"] > PULSE_START - 50e-12
    for width in widths:
        row = {}
        for name, high in ((f"sclk_w{width}", True), (f"sclkb_w{width}", False)):
            time, voltage = waves["time"][late], waves[name][late]
            rail, far = (0.1 * vdd, 0.9 * vdd) if high else (0.9 * vdd, 0.1 * vdd)
            if not (voltage[0] < rail if high else voltage[0] > rail) or not (voltage[-1] < rail if high
                                                                               else voltage[-1] > rail):
                raise spice.SimulationError(f"{name} does not rest at its rail before and after the pulse")
            swung = voltage.max() >= far if high else voltage.min() <= far
            highs, lows = pulse_widths(time, voltage, vdd / 2)
            widths_found = highs if high else lows
            row["high" if high else "low"] = float(widths_found[0]) * 1e12 if swung and widths_found.size else None
        found[width] = row
    return found


def narrowest_passing(found):
    """Narrowest input width of each polarity from which every wider pulse still swings the output."""
    result = {}
    for polarity in ("high", "low"):
        passing = None
        for width in sorted(found, reverse=True):
            if found[width][polarity] is None:
                break
            passing = width
        if passing is None:
            raise spice.SimulationError(f"no {polarity} pulse of {max(found)} ps or less swings the lane buffer")
        result[f"clkbuf_narrowest_{polarity}_ps"] = passing
    return result


def run_pulses(corner, folder):
    folder = pathlib.Path(folder)
    header = spice.header_text(corner)
    netlist = spice.netlist_text()
    pins = measure_pins(corner, header, netlist, folder / "pins")
    deck, probes = pulse_deck(header, netlist, pins)
    spice.run(deck, folder / "pulses", "pulses")
    waves = spice.read_wrdata(folder / "pulses" / "wave.txt", probes)
    spice.check_end(waves, PULSE_STOP)
    found = pulse_passes(waves, spice.CORNERS[corner]["vdd"])
    for width, row in found.items():
        text = {key: ("lost" if value is None else f"{value:.1f} ps") for key, value in row.items()}
        print(f"input {width} ps: output high pulse {text['high']}, low pulse {text['low']}")
    return narrowest_passing(found)


def settled_main(args, folder):
    """The settled-start runs of the chosen codes against a sweep's codes CSV, or against a sweep
    run here, with the table section for the corner when asked."""
    codes = SETTLED_CODES if args.codes is None else args.codes
    header, netlist, reference, pins = prepare(args.corner, folder)
    today = datetime.date.today().isoformat()
    if args.sweep:
        sweep, sweep_run = read_codes(args.sweep), args.sweep_run
    else:
        rows, _ = run_delay_parts(header, netlist, pins, reference, folder / "delay")
        write_csv(rows, folder / "delay_codes.csv")
        sweep = {row["code"]: row for row in rows}
        sweep_run = f"delay bench sweep run beside them at {args.corner} on {today}"
    settled = run_settled(header, netlist, pins, reference, folder, codes)
    folder.mkdir(parents=True, exist_ok=True)
    table, figures = settled_comparison(sweep, settled)
    write_csv(table, folder / "settled_codes.csv")
    for row in table:
        print(f"code {row['code']}: delay {row['delay_difference_ps']:+.3f} ps, "
              f"spacing {row['spacing_difference_ps']:+.3f} ps")
    if args.table:
        settled_run = f"run at {args.corner} on {today}"
        old = args.table.read_text() if args.table.exists() else ""
        section = corner_section(args.corner, table, figures, sweep_run, settled_run)
        args.table.write_text(settled_table(old, args.corner, section))
    return figures


def code_list(text):
    codes = [int(item) for item in text.split(",") if item.strip()]
    if not codes or any(not 0 <= code < CODES for code in codes):
        raise argparse.ArgumentTypeError(f"not a list of delay codes: {text!r}")
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(description="strobe delay code sweep under the eight-lane load")
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--out", type=pathlib.Path, help="folder for --write-only and --read-only")
    parser.add_argument("--carry", action="store_true",
                        help=f"walk only codes {CARRY_CODES[0]} to {CARRY_CODES[1]}, across the carry into bit 4")
    parser.add_argument("--write-only", action="store_true",
                        help="run the reference and pin runs, write the sweep decks and their includes, and stop")
    parser.add_argument("--read-only", action="store_true", help="take the figures from sweeps run by hand in --out")
    parser.add_argument("--settled", action="store_true",
                        help="start each carry code settled and compare it with the sweep")
    parser.add_argument("--codes", type=code_list, help="with --settled, these codes only (comma separated)")
    parser.add_argument("--sweep", type=pathlib.Path, help="with --settled, a delay run's delay_codes.csv")
    parser.add_argument("--sweep-run", help="with --sweep, what that run was (bench, corner, date) for the table")
    parser.add_argument("--table", type=pathlib.Path, help="with --settled, the table document to update")
    parser.add_argument("--pulse", action="store_true",
                        help="single pulses of 30 to 80 ps through lane_clkbuf under lane 0's load")
    args = parser.parse_args(argv)
    if (args.write_only or args.read_only) and not args.out:
        parser.error("--write-only and --read-only need --out")
    if args.sweep and not args.sweep_run:
        parser.error("--sweep needs --sweep-run")
    if (args.codes or args.sweep or args.table) and not args.settled:
        parser.error("--codes, --sweep and --table go with --settled")
    if args.corner not in spice.CORNERS:
        print(f"delay bench failed: unknown corner {args.corner}", file=sys.stderr)
        return 1
    folder = args.out or pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "delay" / args.corner)
    try:
        if args.pulse:
            print_figures(run_pulses(args.corner, folder))
            return 0
        if args.settled:
            print_figures(settled_main(args, folder))
            return 0
        walk = None
        if args.read_only:
            rows, quality = read_plan(folder, args.carry)
            if not args.carry:
                walk = read_walk(folder)
        else:
            header, netlist, reference, pins = prepare(args.corner, folder)
            if args.write_only:
                plans = [(part_folder(folder, codes), delay_schedule(codes[0], codes[1], warm))
                         for codes, warm in sweep_plan(args.carry)]
                if not args.carry:
                    plans += [(walk_folder(folder, part), walk_schedule(*part)) for part in WALK_PARTS]
                for where, plan in plans:
                    write_sweep(where, header, netlist, pins, reference, plan=plan)
                    (where / ".spiceinit").write_text(spice.spiceinit_text())
                    print(f"cd {where} && ngspice -b {SWEEP_DECK.name}")
                return 0
            if args.carry:
                rows, quality = run_part(part_folder(folder / "delay", CARRY_CODES), header, netlist, pins,
                                         reference, CARRY_CODES, CARRY_WARM_PERIODS)
            else:
                rows, quality, walk = run_delay_bench(header, netlist, pins, reference, folder / "delay")
        if args.carry:
            figures = carry_summary(rows)
        else:
            figures = {**delay_summary(rows), **first_edge_excess(rows),
                       **narrowest_spine(quality, walk_summary(walk or []))}
    except (spice.SimulationError, ValueError) as error:
        print(f"delay bench failed: {error}", file=sys.stderr)
        return 1
    write_csv(rows, folder / ("carry_codes.csv" if args.carry else "delay_codes.csv"))
    if walk:
        write_csv(walk, folder / "walk_codes.csv")
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
