#!/usr/bin/env python3
"""Unit testbench of rx_div4 with the two demux4 of one lane."""
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from petrel import spice  # noqa: E402

HALF = spice.unit_interval()
RAMP = 15e-12 / 0.8
SLICER_DELAY = 25e-12
STAND_IN_DELAY = 11e-12
FIRST_BURST = 24
SECOND_BURST = 8 * 18
WORDS = 17
LANES = 8
PINS_PER_PHASE = 16
PHASE_WIRE = 4e-15
LOGIC_PIN = 2e-15
LOGIC_CLOCK = 5e-15
SUPPLY_RAMP = 50e-12
PHASES = ["ph0", "ph1", "ph2", "ph3", "ph0b", "ph1b", "ph2b", "ph3b"]

# phase per demux4 clock pin: clk0 clk1 clk2 clk3 clk_out
WIRING = {"a": ["ph1", "ph3", "ph1b", "ph3b", "ph0"],
          "b": ["ph2", "ph0b", "ph2b", "ph0", "ph1"]}


def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def schedule():
    rst_fall = 200e-12
    first_start = 400e-12
    first_stop = first_start + FIRST_BURST * HALF
    rst_rise = first_stop + 200e-12
    second_rst_fall = rst_rise + 300e-12
    second_start = second_rst_fall + 200e-12
    stop = second_start + SECOND_BURST * HALF + 300e-12
    return dict(rst_fall=rst_fall, first_start=first_start, rst_rise=rst_rise,
                second_rst_fall=second_rst_fall, second_start=second_start, stop=stop)


def edge_times(start, count):
    return [start + n * HALF for n in range(count)]


def pwl(points):
    return "PWL(" + " ".join(f"{t * 1e12:.3f}p {v}" for t, v in points) + ")"


def step_points(level0, changes, high):
    """PWL points of a signal starting at level0 with ramps centred on the given (time, level)."""
    points = [(0.0, level0 * high)]
    level = level0
    for time, new in changes:
        if new == level:
            continue
        points.append((time - RAMP / 2, level * high))
        points.append((time + RAMP / 2, new * high))
        level = new
    return points


def clock_changes(edges):
    return [(t, 1 - n % 2) for n, t in enumerate(edges)]


def stimulus(corner):
    times = schedule()
    vdd = spice.CORNERS[corner]["vdd"]
    first = edge_times(times["first_start"], FIRST_BURST)
    second = edge_times(times["second_start"], SECOND_BURST)
    first_bits = prbs7(FIRST_BURST, state=0x35)
    second_bits = prbs7(SECOND_BURST)
    clock = clock_changes(first) + clock_changes(second)
    rst = [(times["rst_fall"], 0), (times["rst_rise"], 1), (times["second_rst_fall"], 0)]
    slicers = {"a": [], "b": []}
    for edges, bits in ((first, first_bits), (second, second_bits)):
        for n, (t, bit) in enumerate(zip(edges, bits)):
            # slicer a decides on the odd edges, counted from one
            name = "a" if n % 2 == 0 else "b"
            slicers[name].append((t + SLICER_DELAY - STAND_IN_DELAY, 1 - bit))
    sources = {
        "clk_src": step_points(0, clock, vdd),
        "clkb_src": step_points(1, [(t, 1 - v) for t, v in clock], vdd),
        "rst_src": step_points(1, rst, vdd),
        "slicer_a_src": step_points(1, slicers["a"], vdd),
        "slicer_b_src": step_points(1, slicers["b"], vdd),
    }
    return times, sources, second_bits


def pin_deck(corner, header, cells):
    vdd = spice.CORNERS[corner]["vdd"]
    ramp = pwl([(0, 0), (200e-12, 0), (200e-12 + RAMP, vdd), (500e-12, vdd), (500e-12 + RAMP, 0)])
    loads = "\n".join(f"Cq{k} q{k} 0 {{{LOGIC_PIN * 1e15:g}f*cscale}}" for k in range(4))
    return f"""demux4 clock pin charge
{header}
{cells}
{spice.wire_text()}
Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP * 1e12:g}p {{vdd}})
Vclk src 0 {ramp}
Rclk src pin 50
Vsense pin clk0 0
Vd d 0 0
Vlow low 0 0
Xload d vdd clk0 low low low low q0 q1 q2 q3 vdd 0 demux4
{loads}
.option method=gear
.tran 0.2p 800p 0 0.5p uic
.meas tran charge_rise integ i(Vsense) from=150p to=450p
.meas tran charge_fall integ i(Vsense) from=450p to=750p
.end
"""


def pin_capacitance(corner, header, cells, folder):
    log = spice.run(pin_deck(corner, header, cells), folder, "pin")
    found = spice.measures(log)
    vdd = spice.CORNERS[corner]["vdd"]
    rise, fall = found.get("charge_rise"), found.get("charge_fall")
    if rise is None or fall is None:
        raise spice.SimulationError("pin charge not measured")
    return (abs(rise) + abs(fall)) / 2 / vdd


def main_deck(corner, header, cells, pin):
    times, sources, _ = stimulus(corner)
    lines = ["demux4 and rx_div4 unit bench", header, cells, spice.wire_text()]

    # ramp the supplies under reset because the latches give no operating point
    lines.append("\n* supplies")
    for name in ("div", "demux", "source"):
        lines.append(f"V{name} vdd_{name} 0 PWL(0 0 {SUPPLY_RAMP * 1e12:g}p {{vdd}})")

    lines.append("\n* clock and reset through 50 ohm")
    for name in ("clk", "clkb", "rst"):
        lines.append(f"V{name} {name}_src 0 {pwl(sources[name + '_src'])}")
        lines.append(f"R{name} {name}_src {name} 50")
    lines += ["Cw_clk clk 0 {wire_c*cscale}", "Cw_clkb clkb 0 {wire_c*cscale}",
              "Cw_rst rst 0 {wire_c*cscale}"]

    lines.append("\n* slicer output stand-ins")
    for name in ("a", "b"):
        lines.append(f"V{name} slicer_{name}_src 0 {pwl(sources['slicer_' + name + '_src'])}")
        lines.append(f"Nstand_{name}_p slicer_{name} slicer_{name}_src vdd_source vdd_source "
                     "pmos_rvt l=21n nfin=2")
        lines.append(f"Nstand_{name}_n slicer_{name} slicer_{name}_src 0 0 nmos_rvt l=21n nfin=2")
        lines.append(f"Cw_slicer_{name} slicer_{name} 0 {{wire_c*cscale}}")

    lines.append("\n* divider and demux")
    lines.append("Xdiv clk clkb rst " + " ".join(PHASES) + " clk_1g5 vdd_div 0 rx_div4")
    for name, pins in WIRING.items():
        outputs = " ".join(f"q{name}{k}" for k in range(4))
        lines.append(f"Xdemux_{name} slicer_{name} rst {' '.join(pins)} {outputs} vdd_demux 0 demux4")

    lines.append("\n* loads")
    for phase in PHASES:
        real = sum(pins.count(phase) for pins in WIRING.values())
        equivalent = (PINS_PER_PHASE - real) * pin
        lines.append(f"Cw_{phase} {phase} 0 {{wire_c*cscale}}")
        lines.append(f"Cpins_{phase} {phase} 0 {equivalent * 1e15:.4f}f")
        lines.append(f"Cwire_{phase} {phase} 0 {{{PHASE_WIRE * 1e15:g}f*cscale}}")
    lines.append(f"Clogic_clock clk_1g5 0 {{{LOGIC_CLOCK * 1e15:g}f*cscale}}")
    for name in WIRING:
        for k in range(4):
            lines.append(f"Cw_q{name}{k} q{name}{k} 0 {{wire_c*cscale}}")
            lines.append(f"Clogic_q{name}{k} q{name}{k} 0 {{{LOGIC_PIN * 1e15:g}f*cscale}}")

    start = times["second_start"] + 2 * 8 * HALF
    end = start + 14 * 8 * HALF
    probes = ["clk", "clk_1g5", "rst", "slicer_a", "slicer_b"] + PHASES
    probes += [f"q{name}{k}" for name in WIRING for k in range(4)]
    probes += ["clk_src", "clkb", "clkb_src"]
    vectors = [f"v({p})" for p in probes] + ["vdiv#branch", "vdemux#branch"]
    probes += ["current_div", "current_demux"]
    lines.append(f"""
.option method=gear
.tran 0.5p {times['stop'] * 1e12:.1f}p 0 1p uic
.control
run
wrdata waves.txt {' '.join(vectors)}
.endc
.end
""")
    return "\n".join(lines), probes, (start, end)


def crossings(time, wave, level, rising=None):
    above = wave > level
    found = []
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        if rising is not None and above[i + 1] != rising:
            continue
        t = time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])
        found.append(t)
    return np.array(found)


def value_at(time, wave, t, level):
    return int(np.interp(t, time, wave) > level)


def expected_words(bits):
    """Word w holds decisions 8w+1 .. 8w+8; demux a takes the odd ones, b the even ones."""
    words = []
    for w in range(len(bits) // 8):
        chunk = bits[8 * w: 8 * w + 8]
        words.append(chunk[0::2] + chunk[1::2])
    return words


def check(waves, times, bits, vdd):
    level = vdd / 2
    time = waves["time"]
    outputs = [f"q{name}{k}" for name in WIRING for k in range(4)]
    captures = crossings(time, waves["clk_1g5"], level, rising=True)
    captures = captures[captures > times["second_start"]]
    if len(captures) < WORDS + 1:
        raise spice.SimulationError(f"only {len(captures)} clk_1g5 edges in the burst")

    received = [[value_at(time, waves[q], t, level) for q in outputs] for t in captures]
    cleared = received[0]
    words = expected_words(bits)[:WORDS]
    errors = sum(a != b for got, want in zip(received[1:WORDS + 1], words) for a, b in zip(got, want))

    changes = np.sort(np.concatenate([crossings(time, waves[q], level) for q in outputs]))
    setups, holds = [], []
    for t in captures[1:WORDS + 1]:
        before = changes[changes < t]
        after = changes[changes > t]
        if len(before) and len(after):
            setups.append(t - before[-1])
            holds.append(after[0] - t)
    return dict(bits=8 * WORDS, bit_errors=errors, cleared_word=cleared,
                setup=min(setups), hold=min(holds),
                window=min(s + h for s, h in zip(setups, holds)))


def sample_margin(waves, times, vdd):
    """Distance from each sampling phase edge to the nearest change of its slicer."""
    level = vdd / 2
    time = waves["time"]
    worst = []
    for name, pins in WIRING.items():
        changes = crossings(time, waves[f"slicer_{name}"], level)
        for phase in pins[:4]:
            for t in crossings(time, waves[phase], level, rising=True):
                if t < times["second_start"]:
                    continue
                before = changes[changes < t]
                after = changes[changes > t]
                if len(before) and len(after):
                    worst.append((t - before[-1], after[0] - t))
    return min(w[0] for w in worst), min(w[1] for w in worst)


def integral(waves, values, start, end):
    time = waves["time"]
    inside = (time >= start) & (time <= end)
    if time[0] > start or time[-1] < end:
        raise spice.SimulationError("energy window outside the transient")
    return float(np.trapezoid(values[inside], time[inside]))


def delays_after_edges(waves, times, vdd, names, rising=None):
    """Delay from the latest strobe edge to each crossing of the named waves in the second burst."""
    level = vdd / 2
    time = waves["time"]
    edges = crossings(time, waves["clk"], level)
    delays = []
    for name in names:
        for t in crossings(time, waves[name], level, rising=rising):
            if t > times["second_start"]:
                delays.append(t - edges[edges < t][-1])
    return delays


def stand_in_delay(waves, times, vdd):
    """Mean delay from a strobe edge to the next change of a slicer stand-in."""
    return float(np.mean(delays_after_edges(waves, times, vdd, [f"slicer_{name}" for name in WIRING])))


def phase_delays(waves, times, vdd):
    """Smallest and largest delay from a strobe edge to the next rising phase."""
    delays = delays_after_edges(waves, times, vdd, PHASES, rising=True)
    return min(delays), max(delays)


def run_corner(corner, base):
    header = spice.header_text(corner)
    cells = spice.netlist_text(["rx_div4", "demux4"])
    folder = pathlib.Path(base) / corner
    vdd = spice.CORNERS[corner]["vdd"]
    pin = pin_capacitance(corner, header, cells, folder)

    deck, probes, (start, end) = main_deck(corner, header, cells, pin)
    spice.run(deck, folder, "unit")
    waves = spice.read_wrdata(folder / "waves.txt", probes)
    times, _, bits = stimulus(corner)
    spice.check_end(waves, times["stop"])

    result = check(waves, times, bits, vdd)
    setup_sample, hold_sample = sample_margin(waves, times, vdd)
    delay = stand_in_delay(waves, times, vdd)
    earliest, latest = phase_delays(waves, times, vdd)
    periods = (end - start) / (8 * HALF)
    energy_div = integral(waves, -vdd * waves["current_div"], start, end) / periods / (LANES * 8)
    energy_demux = integral(waves, -vdd * waves["current_demux"], start, end) / periods / 8
    # count the charge into the pins only, as a CMOS clock driver draws it from its supply
    clock_current = sum(np.maximum(waves[p + "_src"] - waves[p], 0) / 50 for p in ("clk", "clkb"))
    clock_power = vdd * clock_current
    energy_clock = integral(waves, clock_power, start, end) / periods / (LANES * 8)
    return {
        "clock_pin_capacitance_ff": pin * 1e15,
        "stand_in_delay_ps": delay * 1e12,
        "phase_delay_min_ps": earliest * 1e12,
        "phase_delay_max_ps": latest * 1e12,
        "bits": result["bits"],
        "bit_errors": result["bit_errors"],
        # reset clears all but q3 of demux b, which takes slicer b's idle decision
        "cleared_word_errors": sum(result["cleared_word"][:7]),
        "capture_setup_ps": result["setup"] * 1e12,
        "capture_hold_ps": result["hold"] * 1e12,
        "capture_window_ps": result["window"] * 1e12,
        "sample_setup_ps": setup_sample * 1e12,
        "sample_hold_ps": hold_sample * 1e12,
        "div4_energy_fj_per_bit": energy_div * 1e15,
        "div4_clock_input_fj_per_bit": energy_clock * 1e15,
        "demux_energy_fj_per_bit": energy_demux * 1e15,
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="*")
    args = parser.parse_args(argv)
    corners = args.corners or [spice.corner_name()]
    base = spice.run_folder("demux_unit")
    failed = False
    for corner in corners:
        figures = run_corner(corner, base)
        for name, value in figures.items():
            print(f"{corner}.{name} = {value:.3f}" if isinstance(value, float)
                  else f"{corner}.{name} = {value}")
        if figures["bit_errors"] or figures["cleared_word_errors"]:
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
