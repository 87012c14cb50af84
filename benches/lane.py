#!/usr/bin/env python3
"""Lane bench: PRBS7 through tx_lane, the channel and the receiver, on transistors, with the codes
that petrel_rx trained on the model of the same corner and mismatch seed."""
import argparse
import concurrent.futures
import json
import os
import pathlib
import re
import shutil
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import agreement  # noqa: E402
from model import bench as model_bench  # noqa: E402
from petrel import measure, mismatch, spice, train  # noqa: E402
import delay  # noqa: E402
import tx  # noqa: E402

LANE_DECK = ROOT / "benches" / "lane.cir"
TIMING_DECK = ROOT / "benches" / "lane_timing.cir"
DRIVER_DECK = ROOT / "benches" / "lane_driver.cir"
TX_LEVELS = ("ser8.sp", "tx_lane.sp")
LANE_LEVELS = ("channel.spice", "ser8.sp", "tx_lane.sp", "rx_strobe.sp", "duty_det.sp")
UI = spice.unit_interval()
WORD = 8 * UI
LOGIC_WORD = 16 * UI
SUPPLY_RAMP = 100e-12
CLOCK_EDGE = 15e-12 / 0.8
RESET_RELEASE = SUPPLY_RAMP + 2.9 * 2 * UI
TIMING_STOP = RESET_RELEASE + 3e-9
DRIVER_STOP = 1.2e-9
DATA_EDGE = 10e-12 / 0.8
DRIVER_EDGE_AT = 400e-12
IDLE_WORDS = 2
# the lead is the last two 16-bit words of the fill frame. The first decisions fell on lead bits 0 to 3
# with the slip, and the first data bit followed the later one by 29 to 31 UI over the three corners,
# so a single 16-bit word would leave 13 to 15 UI, under the 16 UI that the comparison needs
LEAD_WORDS = 4
DATA_WORDS = 16
STROBE_FIRST = [0, 0, 0, 0, 0, 0, 1, 0]
STROBE = [1, 0] * 4
# the sources run on for four tail words, which also fix the aggressors' sequences, and the
# transient stops three words after the data
TAIL_WORDS = 4
SETTLE_WORDS = 3
LOGIC_DELAY = 150e-12
MAX_SHIFT = 16
ENERGY_WORDS = 14
LANE_SEED = 1
OTHER_LANES = 7
AGGRESSOR_SHIFTS = (31, 77)
TERMINATION = 51.0
TRACE = (["data_far", "data_near", "xrx.ref", "strobe_far", "clk", "clkb", "sclk", "sclkb", "clk_1g5"]
         + [f"q{i}" for i in range(8)])
SUPPLIES = ["vdd_tx", "vdds_tx", "vdd_rx", "vdds_rx"]


def pwl(times, levels, digits=4):
    """A B source's piecewise-linear function of time.

    ngspice cuts the time step to a tenth and the integration order to one at every corner of a PWL
    or pulse V source, and with a corner every 20 ps the lane's step seldom reached its maximum.
    A B source sets no breakpoints, so the time step follows the truncation error alone.
    """
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("PWL time points must increase")
    points = ", ".join(f"{t:.{digits}e}, {v}" for t, v in zip(times, levels))
    return f"V = pwl(time, {points})"


def bit_pwl(bits, start, period, edge, high):
    """Levels of a bit sequence, each bit held for one period from start."""
    times, levels = [0.0], [f"{{{high}*{bits[0]}}}"]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            at = start + index * period
            times += [at - edge / 2, at + edge / 2]
            levels += [f"{{{high}*{bits[index - 1]}}}", f"{{{high}*{bits[index]}}}"]
    times.append(start + len(bits) * period + 1e-9)
    levels.append(f"{{{high}*{bits[-1]}}}")
    return pwl(times, levels)


def reset_text():
    return f"Vrst rst 0 pwl(0 {{vdd}} {RESET_RELEASE:.4e} {{vdd}} {RESET_RELEASE + 20e-12:.4e} 0)\n"


def timing_clock_text():
    """Clock, reset and stop time of the timing deck."""
    return (f"Vclk clksrc 0 pulse(0 {{vdd}} {SUPPLY_RAMP:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} "
            f"{UI - CLOCK_EDGE:.4e} {2 * UI:.4e})\nRclk clksrc clkin 50\n"
            + reset_text() + f".param timing_stop={TIMING_STOP:.4e}\n")


def clock_source(stop):
    """The half-rate clock into Rclk until past stop: the pulse of the timing deck, with its rounded
    delay, edges, width and period, so that both decks see the same clock."""
    delay, edge, width, period = (float(f"{value:.4e}") for value in (SUPPLY_RAMP, CLOCK_EDGE, UI - CLOCK_EDGE, 2 * UI))
    times, levels = [0.0], ["0"]
    start = delay
    while start < stop:
        times += [start, start + edge, start + edge + width, start + 2 * edge + width]
        levels += ["0", "{vdd}", "{vdd}", "0"]
        start += period
    return "Bclk clksrc 0 " + pwl(times, levels, digits=9)


def write_inputs(folder, corner, cells, levels=(), own=None):
    """The include files of a deck in its run folder: corner header, cells, wire loads, copies of the
    levels it takes from spice/, and the files of this run."""
    files = {"header.sp": spice.header_text(corner), "cells.sp": cells, "wire.sp": spice.wire_text() + "\n"}
    files.update({f"spice/{name}": (ROOT / "spice" / name).read_text() for name in levels})
    files.update(own or {})
    for name, text in files.items():
        path = pathlib.Path(folder) / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def tx_timing(corner, folder, pins, simulate=True):
    """First rising edge of clk_1g5 after reset, and the bit grid on the wire, from a short tx_lane run."""
    stop = TIMING_STOP
    if simulate:
        write_inputs(folder, corner, spice.netlist_text(tx.CELLS), TX_LEVELS,
                     {"tx_pins.sp": pins, "clock.sp": timing_clock_text()})
        spice.run(TIMING_DECK.read_text(), folder, name="timing")
    waves = spice.read_wrdata(folder / "timing.txt", ["c15", "strobe"])
    spice.check_end(waves, stop)
    vdd = spice.CORNERS[corner]["vdd"]
    rises = measure.crossing_times(waves["time"], waves["c15"], vdd / 2, edge="rise")
    rises = rises[rises > RESET_RELEASE]
    late = waves["time"] > stop - 1e-9
    high = float(np.max(waves["strobe"][late]))
    edges = measure.crossing_times(waves["time"][late], waves["strobe"][late], high / 2)
    if len(rises) < 2 or len(edges) < 4:
        raise spice.SimulationError("transmitter gave no clk_1g5 or strobe after reset")
    phase = float(np.mean((edges - edges[0] + UI / 2) % UI - UI / 2)) + float(edges[0])
    return float(rises[0]), phase % UI


class Stimulus:
    """Words the logic presents to the transmitter, and the bits they carry.

    A burst starts as petrel_tx starts it: STROBE_FIRST two bits ahead of the fill frame, whose data
    wire stays low, then the data. The lead is the last LEAD_WORDS lane words of the fill frame.
    """

    def __init__(self, first_edge):
        self.data_bits = measure.prbs7(DATA_WORDS * 8)
        data = [list(self.data_bits[8 * k:8 * k + 8]) for k in range(DATA_WORDS)]
        self.words = [[0] * 8] * (IDLE_WORDS + LEAD_WORDS) + data + [[0] * 8] * TAIL_WORDS
        self.total = len(self.words)
        self.first_data = IDLE_WORDS + LEAD_WORDS
        self.strobe = ([[0] * 8] * (IDLE_WORDS - 1) + [STROBE_FIRST]
                       + [STROBE] * (self.total - IDLE_WORDS))
        self.launch = first_edge + LOGIC_DELAY
        self.strobe_sent = self.launch + (IDLE_WORDS - 1) * WORD
        self.strobe_start = self.launch + IDLE_WORDS * WORD
        self.data_start = self.launch + self.first_data * WORD
        # the last data bit reaches the logic about 1.5 words after it is sent; the rest of the
        # simulated tail holds the search for the bit alignment, up to MAX_SHIFT bits
        self.stop = self.data_start + (DATA_WORDS + SETTLE_WORDS) * WORD
        self.wire_bits = np.array([bit for word in self.words for bit in word])

    def sources(self):
        """Sources of the words at the logic's levels, ahead of its output resistance in the deck."""
        lines = []
        for group, words in (("d", self.words), ("s", self.strobe)):
            for index in range(8):
                bits = [word[index] for word in words]
                lines.append(f"B{group}{index} {group}src{index} 0 "
                             + bit_pwl(bits, self.launch, WORD, DATA_EDGE, "vdd"))
        return lines


def aggressor_bits(stimulus, shift):
    """One aggressor's bits on the victim's wire grid: its own PRBS7, shifted.

    The pattern is laid from the idle words on as in a stimulus without the lead, and the lead's
    bits wrap round from its end, so the aggressors meet the data words with the same bits as before.
    """
    pattern = np.roll(measure.prbs7((stimulus.total - LEAD_WORDS) * 8), shift)
    index = (np.arange(stimulus.total * 8) - 8 * LEAD_WORDS) % pattern.size
    return pattern[index]


def aggressor_sources(stimulus, thevenin, first_bit):
    """Neighbouring wires: their own shifted PRBS7 through the driver's resistance and edge."""
    open_high, resistance, edge = thevenin
    lines = [f".param aggressor_r={resistance:.2f}"]
    for number, shift in enumerate(AGGRESSOR_SHIFTS, 1):
        bits = list(aggressor_bits(stimulus, shift))
        lines.append(f"Ba{number} asrc{number} 0 "
                     + bit_pwl(bits, first_bit, UI, edge / 0.8, f"{open_high:.4f}"))
    return lines


def code_sources(prefix, code):
    return "\n".join(f"V{prefix}{index} {prefix}{index} 0 {{vdd*{(code >> index) & 1}}}"
                      for index in range(6))


def driver_thevenin(corner, folder, simulate=True):
    """Open-circuit high level, output resistance and edge of the data driver, for the aggressors."""
    stop = DRIVER_STOP
    if simulate:
        write_inputs(folder, corner, spice.netlist_text(["tx_predriver", "tx_driver"]))
        spice.run(DRIVER_DECK.read_text(), folder, name="driver")
    waves = spice.read_wrdata(folder / "driver.txt", ["out1", "out2"])
    spice.check_end(waves, stop)
    high_50 = float(measure.sample(waves["time"], waves["out1"], [stop - 50e-12])[0])
    high_100 = float(measure.sample(waves["time"], waves["out2"], [stop - 50e-12])[0])
    if not 0 < high_50 < high_100:
        raise spice.SimulationError(f"driver levels out of order: {high_50}, {high_100}")
    resistance = (high_100 - high_50) / (high_50 / 50 - high_100 / 100)
    open_high = high_50 * (50 + resistance) / 50
    return open_high, resistance, rise_time(waves["time"], waves["out1"], high_50, DRIVER_EDGE_AT)


def rise_time(time, voltage, high, after):
    """10 to 90% time of the first rising edge that starts after `after`.

    Crossings before `after` belong to the supply ramp, which at ss_125c passes 10% of
    the high level long before the input edge.
    """
    t10 = measure.crossing_times(time, voltage, 0.1 * high, edge="rise")
    t10 = t10[t10 > after]
    if len(t10) == 0:
        raise spice.SimulationError("driver edge not found after the supply ramp")
    t90 = measure.crossing_times(time, voltage, 0.9 * high, edge="rise")
    t90 = t90[t90 > t10[0]]
    if len(t90) == 0:
        raise spice.SimulationError("driver edge does not reach 90%")
    return float(t90[0] - t10[0])


def seeded_levels(netlist, seed):
    """The receiver's levels with this lane's mismatch on both slicers, strobe_rx and the detector.

    Each mismatched cell is a renamed copy with its own delvtrand on every device, drawn from the
    lane's seed as petrel.mismatch.lane_seed gives, the same draws that the model's block figures use.
    """
    copies = []
    rx_lane = (ROOT / "spice" / "rx_lane.sp").read_text()
    for instance, cell in (("Xsa", "slicer_a"), ("Xsb", "slicer_b")):
        text, _ = mismatch.mismatched(netlist, "slicer", f"{cell}_lane", mismatch.lane_seed(seed, cell))
        copies.append(text)
        rx_lane = mismatch.rename_instance(rx_lane, instance, "slicer", f"{cell}_lane")
    copies.append(delay.seed_cells(netlist, seed))
    rx_strobe = delay.seeded_path(seed)
    detector = delay.seeded_detector(seed)
    return "\n".join(copies + [rx_strobe, rx_lane, detector])


def signed_bits(code):
    if not -32 <= code <= 31:
        raise ValueError(f"trim code {code} is outside -32 to 31")
    return code & 63


def rx_pin_params(pins):
    """Clock pin loads of the other seven lanes: one slicer's pin, and their demux4 pins on each phase."""
    lines = [f".param slicer_pin={pins['slicer']:.4e}"]
    for phase, names in delay.DEMUX_PINS.items():
        lines.append(f".param demux_pins_{phase}={OTHER_LANES * sum(pins[name] for name in names):.4e}")
    return "\n".join(lines) + "\n"


def code_text(codes):
    return "\n".join([code_sources("dly", codes["dly"]), code_sources("duty", codes["duty"]),
                      code_sources("ta", signed_bits(codes["trim_a"])),
                      code_sources("tb", signed_bits(codes["trim_b"]))]) + "\n"


def write_lane_inputs(corner, folder, stimulus, codes, thevenin, first_bit, tx_pins, rx_pins):
    netlist = spice.netlist_text()
    release = stimulus.strobe_start
    sources = [f".param lane_stop={stimulus.stop:.4e}",
               f"Vdivrst div_rst 0 pwl(0 {{vdd}} {release:.4e} {{vdd}} {release + 20e-12:.4e} 0)",
               clock_source(stimulus.stop), *stimulus.sources(), *aggressor_sources(stimulus, thevenin, first_bit)]
    write_inputs(folder, corner, netlist, LANE_LEVELS, {
        "mismatch.sp": seeded_levels(netlist, LANE_SEED),
        "tx_pins.sp": tx_pins,
        "rx_pins.sp": rx_pin_params(rx_pins),
        "codes.sp": code_text(codes),
        "stimulus.sp": "\n".join(sources) + "\n",
        "reset.sp": reset_text(),
    })


def received_bits(waves, vdd, after):
    """Words the logic captures on each rising edge of the receiver's clk_1g5, in wire order."""
    rises = measure.crossing_times(waves["time"], waves["clk_1g5"], vdd / 2, edge="rise")
    rises = rises[rises > after]
    if len(rises) < 4:
        raise spice.SimulationError("the receiver's clk_1g5 did not run")
    columns = [measure.sample(waves["time"], waves[f"q{i}"], rises) > vdd / 2 for i in range(8)]
    return np.array(columns, dtype=int).T.reshape(-1)


def compared_received(received):
    """The captured bits from the first data word's place on, without the lead's words."""
    lead = 8 * LEAD_WORDS
    if len(received) < lead + 8 * DATA_WORDS:
        raise spice.SimulationError(f"the logic captured {len(received)} bits, fewer than the lead and the data")
    return np.asarray(received)[lead:]


def wire_eye(waves, stimulus, threshold):
    """Eye at the slicer input over the data words, with one word either side."""
    first_word = stimulus.first_data - 1
    bits = stimulus.wire_bits[8 * first_word:8 * (stimulus.first_data + DATA_WORDS + 1)]
    late = waves["time"] > stimulus.data_start
    boundary = measure.bit_boundary(waves["time"][late], waves["data_far"][late], threshold, UI,
                                    stimulus.data_start + 2 * WORD)
    earliest = stimulus.launch + first_word * WORD
    best = None
    for step in range(-64, 64):
        start = boundary + step * UI
        if start < earliest or start + (len(bits) + 1) * UI > waves["time"][-1]:
            continue
        eye = measure.eye_opening(waves["time"], waves["data_far"], bits, start, UI, threshold)
        if best is None or eye.height_v > best[0].height_v:
            best = (eye, start)
    if best is None:
        raise spice.SimulationError("no alignment of the sent bits fits the slicer input waveform")
    return best[0], best[1], bits


def lane_energy(waves, stimulus, vdd):
    """Energy of one data wire and an eighth of the strobe path, per bit."""
    start = stimulus.data_start + 2.5 * WORD
    stop = start + ENERGY_WORDS * WORD
    bits = ENERGY_WORDS * 8
    share = {"vdd_tx": 1.0, "vdd_rx": 1.0, "vdds_tx": 1 / 8, "vdds_rx": 1 / 8}
    parts = {name: measure.energy_per_bit(waves["time"], -waves[f"i_{name}"], vdd, start, stop, bits)
             for name in share}
    return sum(share[name] * parts[name] for name in share), parts


def sampling_offset(waves, vdd, eye, first_bit_time, aperture, after):
    """Mean phase of slicer a's sampling instants from the eye centre, in UI."""
    rises = measure.crossing_times(waves["time"], waves["sclk"], vdd / 2, edge="rise")
    rises = rises[rises > after]
    if len(rises) == 0:
        raise spice.SimulationError("sclk did not run during the data")
    phases = ((rises + aperture - first_bit_time) / UI) % 1.0
    offsets = (phases - eye.centre_phase_ui + 0.5) % 1.0 - 0.5
    return float(np.mean(offsets))


def sampling_instants(time, clock, vdd, bits, first_bit_time, aperture):
    """(instants, bit index) of one slicer on the compared bits: each instant is the clock's rising
    crossing of half the supply plus the aperture, and samples the bit whose interval holds it."""
    instants = measure.crossing_times(time, clock, vdd / 2, edge="rise") + aperture
    index = np.floor((instants - first_bit_time) / UI).astype(int)
    inside = (index >= 0) & (index < len(bits)) & (instants < time[-1])
    if not np.any(inside):
        raise spice.SimulationError("no sampling instant falls on the compared bits")
    return instants[inside], index[inside]


def first_decision(time, clock, vdd, after, aperture):
    """A slicer's first decision: its clock's first rising crossing of half the supply after a start,
    plus the aperture."""
    rises = measure.crossing_times(time, clock, vdd / 2, edge="rise")
    rises = rises[rises > after]
    if len(rises) == 0:
        raise spice.SimulationError("a slicer clock did not rise after the strobe started")
    return float(rises[0]) + aperture


def compared_instants(time, clocks, vdd, bits, first_bit_time, aperture, first, count):
    """Sampling instant of each compared bit, bits first to first + count - 1 of bits, from both
    slicers' instants (sampling_instants).

    Every compared bit must be sampled by exactly one instant.
    """
    if count < 1 or first < 0 or first + count > len(bits):
        raise ValueError(f"compared bits {first} to {first + count - 1} lie outside the {len(bits)} bits")
    instants = np.full(count, np.nan)
    for clock in clocks:
        found, index = sampling_instants(time, clock, vdd, bits, first_bit_time, aperture)
        keep = (index >= first) & (index < first + count)
        place = index[keep] - first
        if np.unique(place).size != place.size or np.any(np.isfinite(instants[place])):
            raise spice.SimulationError("a compared bit is sampled twice")
        instants[place] = found[keep]
    missing = np.flatnonzero(np.isnan(instants))
    if missing.size:
        raise spice.SimulationError(f"no slicer samples compared bit {int(missing[0])} "
                                    f"({missing.size} compared bits unsampled)")
    return instants


def decision_distance(instants, decisions):
    """(distance, early): the first compared bit's instant less the later slicer's first decision, and
    the number of compared bits sampled before that decision."""
    instants = np.asarray(instants, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    if instants.size == 0 or decisions.size == 0:
        raise ValueError("no compared instants or no first decisions")
    if not (np.all(np.isfinite(instants)) and np.all(np.isfinite(decisions))):
        raise ValueError("a compared instant or a first decision is not a number")
    later = float(decisions.max())
    return float(instants[0]) - later, int(np.count_nonzero(instants < later))


def lead_failures(distance, early):
    """Why the comparison does not stand on bits that the retimer would write, if it does not."""
    failures = []
    if early:
        failures.append(f"{early} compared bits were sampled before the later slicer's first decision")
    if not distance >= LOGIC_WORD:
        failures.append(f"the first compared word follows the later slicer's first decision by "
                        f"{distance * 1e12:.1f} ps, less than one 16-bit word ({LOGIC_WORD * 1e12:.1f} ps)")
    return failures


def slicer_eye(time, voltage, clock, vdd, bits, first_bit_time, threshold, aperture):
    """Vertical opening at one slicer's own sampling instants (sampling_instants): the lowest one
    less the highest zero."""
    instants, index = sampling_instants(time, clock, vdd, bits, first_bit_time, aperture)
    values = measure.sample(time, voltage, instants) - threshold
    sent = np.asarray(bits)[index]
    if not (np.any(sent == 1) and np.any(sent == 0)):
        raise spice.SimulationError("a slicer sampled only ones or only zeros")
    return float(values[sent == 1].min() - values[sent == 0].max())


def own_bits_eye(time, voltage, clock, vdd, bits, first_bit_time, threshold, aperture):
    """(parity, eye, phase): the eye of the bits one slicer samples and its instants' mean phase
    from that eye's centre, in UI.

    The parity is that of the bits holding the slicer's instants, which must all be of one parity.
    """
    instants, index = sampling_instants(time, clock, vdd, bits, first_bit_time, aperture)
    parities = np.unique(index % 2)
    if parities.size != 1:
        raise spice.SimulationError("a slicer's instants fall on bits of both parities")
    parity = int(parities[0])
    select = np.arange(len(bits)) % 2 == parity
    eye = measure.eye_opening(time, voltage, bits, first_bit_time, UI, threshold, select=select)
    if not eye.width_ui > 0:
        raise spice.SimulationError(f"the eye of the bits that the slicer on parity {parity} samples is closed")
    phases = ((instants - first_bit_time) / UI) % 1.0
    offsets = (phases - eye.centre_phase_ui + 0.5) % 1.0 - 0.5
    return parity, eye, float(np.mean(offsets))


def clock_edge(time, voltage, vdd, after):
    """Slowest 10 to 90% edge, rising or falling, of a clock after a start time."""
    keep = time > after
    time, voltage = time[keep], voltage[keep]
    worst = 0.0
    for low, high, edge in ((0.1, 0.9, "rise"), (0.9, 0.1, "fall")):
        starts = measure.crossing_times(time, voltage, low * vdd, edge=edge)
        ends = measure.crossing_times(time, voltage, high * vdd, edge=edge)
        if len(ends) < 2:
            raise spice.SimulationError(f"the clock makes no full {edge} between 10 and 90% of the supply")
        for end in ends:
            before = starts[starts < end]
            if before.size == 0:
                continue
            worst = max(worst, float(end - before[-1]))
    if worst == 0.0:
        raise spice.SimulationError("no clock edge found after the start")
    return worst


def spacing_errors(time, first, second, vdd, period, after):
    """(second's rise) - (first's preceding rise) - period / 2, for each rise of second after a start."""
    rises = measure.crossing_times(time, first, vdd / 2, edge="rise")
    others = measure.crossing_times(time, second, vdd / 2, edge="rise")
    others = others[others > after]
    errors = []
    for other in others:
        before = rises[rises < other]
        if before.size and other - before[-1] < period:
            errors.append(other - before[-1] - period / 2)
    if not errors:
        raise spice.SimulationError("no clock edge pairs to space")
    return np.array(errors)


def aggressor_offset(time, near, stimulus, first_bit):
    """m such that the victim's wire bit j leaves the driver with aggressor bit j + m.

    The driver output is sampled in the middle of each bit of the aggressors' grid and aligned with
    the data words sent.
    """
    keep = time > stimulus.data_start
    threshold = (float(near[keep].max()) + float(near[keep].min())) / 2
    count = int((time[-1] - first_bit) / UI) - 1
    received = measure.sample(time, near, first_bit + (np.arange(count) + 0.5) * UI) > threshold
    first = 8 * stimulus.first_data
    found = measure.compare_bits(stimulus.wire_bits[first:first + 8 * DATA_WORDS], received.astype(int),
                                 count - 8 * DATA_WORDS)
    if found.errors:
        raise spice.SimulationError(f"the driver output does not carry the data words ({found.errors} errors)")
    return found.shift - first


def aggressor_patterns(stimulus, offset):
    """Each aggressor's bits on the victim's bit grid, for the model's eye."""
    patterns = []
    count = len(stimulus.wire_bits)
    for shift in AGGRESSOR_SHIFTS:
        bits = aggressor_bits(stimulus, shift)
        index = np.clip(np.arange(count) + offset, 0, len(bits) - 1)
        patterns.append(bits[index])
    return patterns


def reset_current(waves, corner):
    """Current into the data and strobe terminations just before reset ends, from the wire levels."""
    window = (waves["time"] > RESET_RELEASE - 150e-12) & (waves["time"] < RESET_RELEASE)
    if not np.any(window):
        raise spice.SimulationError("no samples under reset")
    resistance = TERMINATION * spice.CORNERS[corner]["rscale"]
    level = float(np.mean(waves["data_far"][window])) + float(np.mean(waves["strobe_far"][window]))
    return level / resistance


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def recorded_cpu(path):
    """CPU seconds of the lane transient that the bench wrote beside its waveforms."""
    try:
        seconds = float(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"no CPU time recorded for the lane transient: {error}") from None
    if not seconds > 0:
        raise spice.SimulationError(f"CPU time of the lane transient is not positive: {seconds}")
    return seconds


def time_points(log):
    """Time points that ngspice kept in the lane transient, from its log."""
    found = re.findall(r"^No\. of Data Rows\s*:\s*(\d+)", log, re.M)
    if len(found) != 1:
        raise spice.SimulationError(f"the lane log gives {len(found)} counts of time points")
    return int(found[0])


def plot_eye(waves, bits, first_bit_time, threshold, eye, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    samples = measure.fold(waves["time"], waves["data_far"], bits, first_bit_time - UI / 2, UI, 128)
    samples = np.concatenate([samples[:-1], samples[1:]], axis=1)
    phase = np.arange(samples.shape[1]) / 128 - 0.5
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for row in samples:
        axes.plot(phase, row * 1e3, color="tab:blue", linewidth=0.5, alpha=0.4)
    axes.axhline(threshold * 1e3, color="gray", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("slicer input (mV)")
    axes.set_title(f"{corner}, {len(bits)} bits: {eye.height_v * 1e3:.0f} mV, {eye.width_ui:.2f} UI",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def trained_codes(corner, folder):
    """The model at this corner with the lane's own mismatch seed, and petrel_rx trained on it."""
    params, _ = model_bench.run(corner, folder / "model", seed=LANE_SEED)
    codes = train.train(params, folder / "train")
    (folder / "codes.json").write_text(json.dumps({"params": params, "codes": codes}))
    return params, codes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--plot", default=None, help="write the eye at the slicer input to this PNG")
    parser.add_argument("--reuse", action="store_true", help="analyse the waveforms of the last run again")
    parser.add_argument("--write-only", action="store_true",
                        help="run the short decks, write the lane deck and its include files, and stop before the lane")
    parser.add_argument("--out", type=pathlib.Path, default=None, help="bench folder in place of the run folder")
    parser.add_argument("--name", default=None,
                        help="print the figures as NAME.figure, for a run outside sign-off (lane14 at 14 Gb/s)")
    args = parser.parse_args()
    corner = args.corner or spice.corner_name()
    vdd = spice.CORNERS[corner]["vdd"]
    # the training's cocotb run works in a folder of its own, so a relative --out would point elsewhere
    folder = (args.out or spice.run_folder("lane")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    simulate = not args.reuse

    # codes from the model, and the transmitter and receiver loads, side by side
    if simulate:
        with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
            training = pool.submit(trained_codes, corner, folder)
            tx_pins = pool.submit(tx.clock_pin_params, corner, folder / "tx_pins")
            rx_pins = pool.submit(delay.measure_pins, corner, spice.header_text(corner), spice.netlist_text(),
                                  folder / "rx_pins")
            thevenin = driver_thevenin(corner, folder / "driver")
            tx_pins, rx_pins = tx_pins.result(), rx_pins.result()
            params, codes = training.result()
        (folder / "pins.json").write_text(json.dumps({"tx": tx_pins, "rx": rx_pins}))
    else:
        saved = json.loads((folder / "codes.json").read_text())
        params, codes = saved["params"], saved["codes"]
        pins = json.loads((folder / "pins.json").read_text())
        tx_pins, rx_pins = pins["tx"], pins["rx"]
        thevenin = driver_thevenin(corner, folder / "driver", simulate)
    first_rise, bit_phase = tx_timing(corner, folder / "timing", tx_pins, simulate)
    stimulus = Stimulus(first_rise)
    first_bit = bit_phase + np.ceil((stimulus.launch - bit_phase) / UI) * UI

    if simulate or args.write_only:
        write_lane_inputs(corner, folder, stimulus, codes, thevenin, first_bit, tx_pins, rx_pins)
    if args.write_only:
        (folder / ".spiceinit").write_text(spice.spiceinit_text())
        for deck, place in ((LANE_DECK, folder), (TIMING_DECK, folder / "timing"), (DRIVER_DECK, folder / "driver")):
            shutil.copyfile(deck, place / deck.name)
        print(f"cd {folder} && ngspice -b {LANE_DECK.name}")
        return
    # the lane transient alone, no other simulation running beside it
    if simulate:
        start = children_cpu()
        spice.run(LANE_DECK.read_text(), folder, name="lane")
        (folder / "lane_cpu.txt").write_text(f"{children_cpu() - start:.2f}\n")
    lane_cpu = recorded_cpu(folder / "lane_cpu.txt")
    points = time_points((folder / "lane.log").read_text(errors="replace"))
    names = TRACE + [f"i_{name}" for name in SUPPLIES]
    waves = spice.read_wrdata(folder / "lane.txt", [n.replace("xrx.", "") for n in names])
    spice.check_end(waves, stimulus.stop)
    time = waves["time"]

    # bits and eyes
    received = received_bits(waves, vdd, stimulus.strobe_start)
    errors, compared, shift = measure.compare_bits(stimulus.data_bits, compared_received(received), MAX_SHIFT)
    threshold = float(np.mean(waves["ref"][time > stimulus.data_start]))
    eye, first_bit_time, bits = wire_eye(waves, stimulus, threshold)
    aperture = params["aperture_ps"] * 1e-12

    # compared bits against the slicers' first decisions
    decisions = [first_decision(time, waves[clock], vdd, stimulus.strobe_sent, aperture)
                 for clock in ("sclk", "sclkb")]
    data_in_eye = 8
    instants = compared_instants(time, [waves["sclk"], waves["sclkb"]], vdd, bits, first_bit_time, aperture,
                                 data_in_eye, compared)
    distance, early = decision_distance(instants, decisions)
    own = [slicer_eye(time, waves["data_far"], waves[clock], vdd, bits, first_bit_time, threshold, aperture)
           for clock in ("sclk", "sclkb")]

    parity_eyes = [own_bits_eye(time, waves["data_far"], waves[clock], vdd, bits, first_bit_time, threshold,
                                aperture) for clock in ("sclk", "sclkb")]

    # the model's eye over the same bits, aggressor patterns and reference, whole and for each slicer
    offset = aggressor_offset(time, waves["data_near"], stimulus, first_bit)
    patterns = aggressor_patterns(stimulus, offset)
    first = 8 * (stimulus.first_data - 1)
    model_eye = agreement.agreement_eye(params, stimulus.wire_bits, patterns, first=first, count=len(bits),
                                        threshold_mv=threshold * 1e3)
    model_parity = [agreement.agreement_eye(params, stimulus.wire_bits, patterns, first=first, count=len(bits),
                                            threshold_mv=threshold * 1e3, parity=parity)
                    for parity, _, _ in parity_eyes]
    slicer_errors = [abs(model.height_v - eye.height_v) / eye.height_v * 100
                     for model, (_, eye, _) in zip(model_parity, parity_eyes)]

    # clocks, energy and reset
    settled = stimulus.data_start + 3 * WORD
    energy, parts = lane_energy(waves, stimulus, vdd)
    sample_offset = sampling_offset(waves, vdd, eye, first_bit_time, aperture, settled)
    edge = max(clock_edge(time, waves[name], vdd, settled) for name in ("sclk", "sclkb"))
    spacing = spacing_errors(time, waves["sclk"], waves["sclkb"], vdd, 2 * UI, settled)
    if args.plot:
        plot_eye(waves, bits, first_bit_time, threshold, eye, corner, args.plot)

    figures = {
        "bit_errors": errors,
        "bits_compared": compared,
        "first_compared_after_decision_ps": distance * 1e12,
        "first_compared_after_decision_words": distance / LOGIC_WORD,
        "compared_before_decision": early,
        "first_decision_a_ps": decisions[0] * 1e12,
        "first_decision_b_ps": decisions[1] * 1e12,
        "first_compared_sampled_ps": instants[0] * 1e12,
        "eye_height_mv": eye.height_v * 1e3,
        "eye_width_ui": eye.width_ui,
        "eye_height_a_mv": own[0] * 1e3,
        "eye_height_b_mv": own[1] * 1e3,
        "model_eye_height_mv": model_eye.height_v * 1e3,
        "eye_height_error_pct": abs(model_eye.height_v - eye.height_v) / eye.height_v * 100,
        "slicer_eye_error_pct": max(slicer_errors),
        "energy_pj_per_bit": energy * 1e12,
        "delay_code": codes["dly"],
        "duty_code": codes["duty"],
        "trim_a": codes["trim_a"],
        "trim_b": codes["trim_b"],
        "slip": codes["slip"],
        "training_failures": bin(codes["failures"]).count("1"),
        "bit_shift": shift,
        "spacing_error_ps": abs(float(np.mean(spacing))) * 1e12,
        "spacing_error_worst_ps": float(np.max(np.abs(spacing))) * 1e12,
        "clock_edge_ps": edge * 1e12,
        "reset_current_ua": reset_current(waves, corner) * 1e6,
        "sample_offset_ui": sample_offset,
        "reference_mv": threshold * 1e3,
        "eye_bits": len(bits),
        "mismatch_seed": LANE_SEED,
    }
    for name, (parity, own_eye, phase), model, error in zip("ab", parity_eyes, model_parity, slicer_errors):
        figures.update({
            f"slicer_{name}_parity": parity,
            f"slicer_{name}_eye_height_mv": own_eye.height_v * 1e3,
            f"slicer_{name}_eye_width_ui": own_eye.width_ui,
            f"slicer_{name}_from_centre_ui": phase,
            f"slicer_{name}_model_height_mv": model.height_v * 1e3,
            f"slicer_{name}_eye_error_pct": error,
        })
    figures.update({f"energy_{name}_fj": value * 1e15 for name, value in parts.items()})
    figures["lane_cpu_seconds"] = lane_cpu
    figures["lane_time_points"] = points
    spice.print_figures(figures, ".4f", f"{args.name}." if args.name else "")
    failures = lead_failures(distance, early)
    if failures:
        raise spice.SimulationError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, train.TrainingError, model_bench.BenchError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
