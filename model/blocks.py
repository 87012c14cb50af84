"""Short transistor runs that give the model its wire figures: pulse responses, strobe crossing, levels."""
import concurrent.futures
import pathlib
import re

import numpy as np

from petrel import measure, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
UI = spice.unit_interval()
PERIOD = 2 * UI
RAMP = 100e-12
LAUNCH = 500e-12
WINDOW = 1200e-12
# crosstalk has died out 300 ps after the victim's pulse would have peaked
AGGRESSOR_WINDOW = 700e-12
GRID = 1e-12
SOURCE_EDGE = 15e-12
SOURCE_OHM = 100
CLOCK_OHM = 50
CLOCK_EDGE = 15e-12 / 0.8
STEP = "0.5p"
MAX_STEP = "1p"
STROBE_EDGES = 6
PARALLEL = 2
LINES = ("a1", "v", "a2")
MID_CODE = 32

# the last serialiser stage is a 5-fin inverter; the benches rebuild it from
# devices so that the predriver sees the serialiser's own drive and edge
SOURCE_INVERTER = ("N{name}p {out} {gate} vdd vdd pmos_rvt l=21n nfin=5\n"
                   "N{name}n {out} {gate} 0 0 nmos_rvt l=21n nfin=5\n"
                   "Cw_{out} {out} 0 {{wire_c*cscale}}")


def level_text(name):
    return (ROOT / "spice" / name).read_text()


def subckt_ports(text, name):
    found = re.search(rf"^\s*\.subckt\s+{name}\s+((?:[^\n]*\n\+[^\n]*)*[^\n]*)", text, re.I | re.M)
    if not found:
        raise spice.SimulationError(f"no subcircuit {name}")
    joined = found.group(1).replace("\n+", " ")
    return [port for port in joined.split() if "=" not in port]


def code_net(port, delay_code, duty_code):
    """The net a code pin of rx_strobe or rx_lane ties to, or None for another pin."""
    found = re.fullmatch(r"(dly|duty|ta|tb)(\d)", port)
    if not found:
        return None
    code = {"dly": delay_code, "duty": duty_code}.get(found.group(1), 0)
    return "vdd" if (code >> int(found.group(2))) & 1 else "0"


def instance(name, cell, ports, nets):
    """An instance line with each port mapped through nets; an unmapped port fails."""
    mapped = []
    for port in ports:
        if port not in nets:
            raise spice.SimulationError(f"{cell} port {port} has no net in the model bench")
        mapped.append(nets[port])
    return f"{name} {' '.join(mapped)} {cell}"


def pulse_pwl(edges, first_level):
    """Source levels toggling at the given times, each edge SOURCE_EDGE long (0 to 100%)."""
    level = first_level
    points = [(0.0, level)]
    for at in edges:
        points += [(at - SOURCE_EDGE / 2, level), (at + SOURCE_EDGE / 2, 1 - level)]
        level = 1 - level
    return "pwl(" + " ".join(f"{t:.5e} {{vdd*{v}}}" for t, v in points) + ")"


def transmitter(name, edges, out, wire_high=False):
    """Source, the serialiser's output inverter, predriver and driver of one wire."""
    # the inverter turns the source's high into a low wire
    lines = [
        f"V{name} src_{name} 0 {pulse_pwl(edges, 0 if wire_high else 1)}",
        f"R{name} src_{name} gate_{name} {SOURCE_OHM}",
        SOURCE_INVERTER.format(name=name, out=f"in_{name}", gate=f"gate_{name}"),
        f"Xpre_{name} in_{name} up_{name} dn_{name} vdd 0 tx_predriver",
        f"Xdrv_{name} up_{name} dn_{name} {out} vdd 0 tx_driver",
        f"Cw_gate_{name} gate_{name} 0 {{wire_c*cscale}}",
        f"Cw_up_{name} up_{name} 0 {{wire_c*cscale}}",
        f"Cw_dn_{name} dn_{name} 0 {{wire_c*cscale}}",
    ]
    return "\n".join(lines)


def clock_lines():
    """Half-rate CMOS clocks through the bench's 50 ohm, so the slicers kick back as in the lane."""
    half = PERIOD / 2 - CLOCK_EDGE
    return "\n".join([
        f"Vclk clksrc 0 pulse(0 {{vdd}} {RAMP:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} {half:.4e} {PERIOD:.4e})",
        f"Vclkb clkbsrc 0 pulse({{vdd}} 0 {RAMP:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} {half:.4e} {PERIOD:.4e})",
        f"Rclk clksrc clk {CLOCK_OHM}",
        f"Rclkb clkbsrc clkb {CLOCK_OHM}",
    ])


def receiver_lane():
    """rx_lane on the victim, clocked, with its demuxes held in reset and trims at code 0."""
    ports = subckt_ports(level_text("rx_lane.sp"), "rx_lane")
    nets = {"data": "far_v", "clk": "clk", "clkb": "clkb", "rst": "vdd", "cal": "0",
            "vdd": "vdd", "vss": "0", "sclk": "sclk", "sclkb": "sclkb"}
    for port in ports:
        if re.fullmatch(r"ph\d+b?", port):
            nets[port] = "0"
        elif re.fullmatch(r"q\d", port):
            nets[port] = port
        elif code_net(port, 0, 0) is not None:
            nets[port] = code_net(port, 0, 0)
    lines = [instance("Xrx", "rx_lane", ports, nets)]
    lines += [f"Cq_{p} {p} 0 {{2f*cscale}}" for p in ports if re.fullmatch(r"q\d", p)]
    return "\n".join(lines)


def bit_edges(parity, excess_ps, stretch_ps=0.0):
    """Edges of one lone one: an even one from LAUNCH, an odd one from LAUNCH + UI + e, each ending
    where the next slot starts plus the stretch.

    The even slot lasts UI + e and the odd one UI - e (the serialiser's clock), and a one outlasts
    its slot by the stretch, the serialiser's longer ones against the bench's stand-in.
    """
    excess, stretch = excess_ps * 1e-12, stretch_ps * 1e-12
    if not (abs(excess) < UI and UI - abs(excess) + stretch > 0):
        raise spice.SimulationError(f"an excess of {excess_ps} ps and a stretch of {stretch_ps} ps "
                                    "leave a lone one no length")
    if parity == 0:
        return [LAUNCH, LAUNCH + UI + excess + stretch]
    if parity == 1:
        return [LAUNCH + UI + excess, LAUNCH + PERIOD + stretch]
    raise ValueError(f"parity must be 0 or 1, not {parity!r}")


def lone_one_deck(corner):
    """The stand-in transmitter sending one lone one of a UI down channel1 into the transmitter run's far-end load."""
    stop = LAUNCH + 6 * UI
    body = [f"Vdd vdd 0 pwl(0 0 {RAMP:.4e} {{vdd}})", transmitter("d", [LAUNCH, LAUNCH + UI], "data"),
            "Xline data data_far channel1", "Xterm data_far 0 rx_term", "Cload data_far 0 {5f*cscale}"]
    netlist = "\n".join([spice.netlist_text(), level_text("channel.spice")])
    return "\n".join(["* model stand-in lone one", spice.header_text(corner), netlist,
                      spice.wire_text(), *body, f".tran {STEP} {stop:.4e} 0 {MAX_STEP} uic", ".control",
                      "run", "wrdata lone.txt v(data_far)", "quit", ".endc", ".end", ""]), stop


def standin_width_ps(corner, folder, reference_mv, simulate=True):
    """Width of the stand-in's lone one at the far end at the reference, as data_bit_widths_ps reads the serialiser's."""
    folder = pathlib.Path(folder) / "lone_one"
    deck, stop = lone_one_deck(corner)
    if simulate:
        spice.run(deck, folder, "lone", shared=True)
    waves = spice.read_wrdata(folder / "lone.txt", ["data"])
    spice.check_end(waves, stop)
    _, widths = lone_ones(waves["time"], waves["data"], reference_mv * 1e-3, 1, "the stand-in's wire")
    return float(widths[0])


def lone_ones(time, voltage, level, count, where):
    """(rising crossings, widths in ps) of exactly count lone ones crossing the level."""
    rises = measure.crossing_times(time, voltage, level, edge="rise")
    falls = measure.crossing_times(time, voltage, level, edge="fall")
    if rises.size != count or falls.size != count or np.any(falls < rises):
        raise spice.SimulationError(f"{where} shows {rises.size} rising and {falls.size} falling edges, "
                                    f"not {count} lone ones")
    return rises, (falls - rises) * 1e12


def pulse_deck(corner, driven, window=WINDOW, parity=0, excess_ps=0.0, stretch_ps=0.0):
    """One deck: a lone bit of the given parity on line `driven` (None for none) with the others low."""
    stop = LAUNCH + window
    body = [f"Vdd vdd 0 pwl(0 0 {RAMP:.4e} {{vdd}})", clock_lines()]
    for line in LINES:
        edges = bit_edges(parity, excess_ps, stretch_ps) if line == driven else []
        body.append(transmitter(line, edges, f"near_{line}"))
    body += [
        "Xch near_a1 near_v near_a2 far_a1 far_v far_a2 channel3",
        receiver_lane(),
        "Xterm_a1 far_a1 0 rx_term",
        "Xterm_a2 far_a2 0 rx_term",
        "Cload_a1 far_a1 0 {5f*cscale}",
        "Cload_a2 far_a2 0 {5f*cscale}",
        "Cw_clk clk 0 {wire_c*cscale}",
        "Cw_clkb clkb 0 {wire_c*cscale}",
    ]
    netlist = "\n".join([spice.netlist_text(), level_text("channel.spice"),
                         level_text("rx_lane.sp")])
    title = f"* model {'odd' if parity else 'even'} bit on {driven}" if driven else "* model pulse on no line"
    return "\n".join([title, spice.header_text(corner), netlist,
                      spice.wire_text(), *body, f".tran {STEP} {stop:.4e} 0 {MAX_STEP} uic",
                      ".control", "run", "wrdata far.txt v(far_v)", "quit", ".endc", ".end", ""])


def far_end(folder, window):
    """The far end on the pulse grid over the window, from the launch."""
    waves = spice.read_wrdata(pathlib.Path(folder) / "far.txt", ["far_v"])
    spice.check_end(waves, LAUNCH + window)
    grid = LAUNCH + np.arange(0, window - GRID / 2, GRID)
    return measure.sample(waves["time"], waves["far_v"], grid)


def pulse_responses(corner, folder, excess_ps, stretch_ps, simulate=True):
    """Victim and aggressor responses to an even and an odd lone one at the victim's far end, less
    the run with every line low, in mV, all from the even bit's launch.

    The lone ones take the serialiser's own lengths (bit_edges), so each slicer's eye carries the
    transmitter's distortion."""
    folder = pathlib.Path(folder)
    runs = {"none": (None, 0)}
    for line in ("v", "a1", "a2"):
        runs[line] = (line, 0)
        runs[f"{line}_odd"] = (line, 1)
    # the odd bit ends a period after the launch, so every window reaches a period further
    windows = {name: (AGGRESSOR_WINDOW if name.startswith("a") else WINDOW) + PERIOD for name in runs}

    def run(name):
        where = folder / f"pulse_{name}"
        if simulate:
            driven, parity = runs[name]
            spice.run(pulse_deck(corner, driven, windows[name], parity, excess_ps, stretch_ps), where, "pulse",
                      shared=True)
        return far_end(where, windows[name])

    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        waves = dict(zip(runs, pool.map(run, runs)))
    base = waves["none"]

    def response(name):
        # the aggressors' shorter windows are zero to the victim's length
        difference = np.zeros(base.size)
        difference[:waves[name].size] = waves[name] - base[:waves[name].size]
        return (difference * 1e3).round(4).tolist()

    return {
        "step_ps": GRID * 1e12,
        "start_ps": 0.0,
        "victim_mv": response("v"),
        "aggressor_mv": [response("a1"), response("a2")],
        "victim_odd_mv": response("v_odd"),
        "aggressor_odd_mv": [response("a1_odd"), response("a2_odd")],
        "low_mv": float(np.mean(base) * 1e3),
    }


def strobe_deck(corner, delay_code=MID_CODE, duty_code=MID_CODE):
    """The strobe driver, channel1 and rx_strobe, toggling at half the bit rate from LAUNCH."""
    edges = [LAUNCH + k * UI for k in range(2 * STROBE_EDGES)]
    stop = edges[-1] + UI
    ports = subckt_ports(level_text("rx_strobe.sp"), "rx_strobe")
    nets = {"strobe": "strobe_far", "clk": "clk", "clkb": "clkb", "vdd": "vdd", "vss": "0"}
    for port in ports:
        if code_net(port, delay_code, duty_code) is not None:
            nets[port] = code_net(port, delay_code, duty_code)
    body = [
        f"Vdd vdd 0 pwl(0 0 {RAMP:.4e} {{vdd}})",
        transmitter("s", edges, "strobe_near"),
        "Xchs strobe_near strobe_far channel1",
        instance("Xrs", "rx_strobe", ports, nets),
        # eight lane buffers and the spine wire on each phase
        "Cload_clk clk 0 {(spine_c+8f)*cscale}",
        "Cload_clkb clkb 0 {(spine_c+8f)*cscale}",
    ]
    netlist = "\n".join([spice.netlist_text(), level_text("channel.spice"),
                         level_text("rx_strobe.sp")])
    deck = "\n".join(["* model strobe crossing", spice.header_text(corner), netlist, spice.wire_text(),
                      *body, f".tran {STEP} {stop:.4e} 0 {MAX_STEP} uic", ".control", "run",
                      "wrdata strobe.txt v(strobe_far) v(xrs.ref)", "quit", ".endc", ".end", ""])
    return deck, edges, stop


def strobe_crossing(corner, folder, simulate=True):
    """Time from a rising edge's launch to the received strobe crossing the receiver's reference, in ps."""
    folder = pathlib.Path(folder) / "strobe"
    deck, edges, stop = strobe_deck(corner)
    if simulate:
        spice.run(deck, folder, "strobe", shared=True)
    waves = spice.read_wrdata(folder / "strobe.txt", ["strobe", "ref"])
    spice.check_end(waves, stop)
    difference = waves["strobe"] - waves["ref"]
    rises = measure.crossing_times(waves["time"], difference, 0.0, edge="rise")
    launches = np.array(edges[::2])
    rises = rises[rises > launches[0]]
    if rises.size < STROBE_EDGES:
        raise spice.SimulationError(f"{rises.size} rising strobe crossings of {STROBE_EDGES}")
    # the last two edges, after the reference and the line have settled
    delays = rises[STROBE_EDGES - 2:STROBE_EDGES] - launches[STROBE_EDGES - 2:STROBE_EDGES]
    if abs(delays[1] - delays[0]) > 1e-12:
        raise spice.SimulationError(f"strobe crossing still moving: {delays * 1e12} ps")
    return float(delays[-1] * 1e12)


def strobe_high_ps(folder):
    """High time of the received strobe at the reference, h = duty x 2 UI, over its last periods."""
    waves = spice.read_wrdata(pathlib.Path(folder) / "strobe" / "strobe.txt", ["strobe", "ref"])
    late = waves["time"] > LAUNCH + STROBE_EDGES * UI
    try:
        duty = measure.duty_cycle(waves["time"][late], (waves["strobe"] - waves["ref"])[late], 0.0)
    except ValueError as error:
        raise spice.SimulationError(f"received strobe: {error}") from None
    return duty * 2 * UI * 1e12


def static_levels(corner, folder, simulate=True):
    """Far-end high level of the victim (aggressors low) and the slicers' reference, by operating point, in mV."""
    folder = pathlib.Path(folder) / "levels"
    body = ["Vdd vdd 0 {vdd}"]
    body += [transmitter(line, [], f"near_{line}", wire_high=line == "v") for line in LINES]
    body += [
        "Xch near_a1 near_v near_a2 far_a1 far_v far_a2 channel3",
        "Xterm far_v 0 rx_term", "Xterm_a1 far_a1 0 rx_term", "Xterm_a2 far_a2 0 rx_term",
        "Xref ref vdd 0 vref_div",
    ]
    netlist = "\n".join([spice.netlist_text(), level_text("channel.spice")])
    deck = "\n".join(["* model static levels", spice.header_text(corner), netlist, spice.wire_text(),
                      *body, ".control", "op", "let high = v(far_v)", "let reference = v(ref)",
                      "echo levels $&high $&reference", "quit", ".endc", ".end", ""])
    if simulate:
        spice.run(deck, folder, "levels", shared=True)
    log = (folder / "levels.log").read_text()
    found = re.search(r"^levels\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$", log, re.M)
    if not found:
        raise spice.SimulationError("no static levels in the operating point run")
    return {"high_mv": float(found.group(1)) * 1e3, "ref_mv": float(found.group(2)) * 1e3}
