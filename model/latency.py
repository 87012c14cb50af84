"""Path latency d from the transmitter's word-clock edge to the receiver's write-clock edge that stores the word."""
import pathlib
import re

import numpy as np

from model import blocks
from petrel import measure, spice

UI = blocks.UI
WORD = 16 * UI
HALF_WORD = 8 * UI
STROBE_PERIOD = 2 * UI
CLOCK_OHM = 50
CLOCK_EDGE = 15e-12 / 0.8
LOGIC_OHM = 200
LOGIC_EDGE = 10e-12 / 0.8
# clock-to-output of the transmitter logic's d and s registers, as in the lane bench
LOGIC_DELAY = 150e-12
RESET_RELEASE = 100e-12 + 2.9 * STROBE_PERIOD
# the word changes at a fixed time; the clk_1g5 edge before it is the launching edge, which the
# divider's reset phase puts 100 to 300 ps earlier at every corner
WORD_CHANGE = RESET_RELEASE + HALF_WORD + 400e-12
LAUNCH_WINDOW = (50e-12, 450e-12)
FILL_FRAME_WORDS = 8
# petrel_tx starts and ends each burst of strobe this many bits ahead of the data
STROBE_LEAD_BITS = 2
LANES = 8
SPINE = "spine_c"
DIVIDER_START = 200e-12
DIVIDER_PERIODS = 12


def fill_edges(path=None):
    """FILL_EDGES of petrel_rx: write ticks after rx_div4 leaves its cleared state before the first write."""
    path = pathlib.Path(path or blocks.ROOT / "rtl" / "petrel_rx.sv")
    if not path.exists():
        raise spice.SimulationError(f"missing {path}, which sets the write enable's count")
    found = re.search(r"parameter\s+int\s+FILL_EDGES\s*=\s*(\d+)", path.read_text())
    if not found:
        raise spice.SimulationError(f"no FILL_EDGES parameter in {path}")
    return int(found.group(1))


def latency_words(serialiser_ps, strobe_ps, delay_ps, first_edge, divider_ps, edges=None):
    """d = (T_ser + strobe + delay + (j0 + 8 F) 2T_UI + T_div) / T_word - 8.

    The strobe's first rising edge of a burst is launched T_ser after the word-clock edge of the
    fill frame's first word, STROBE_LEAD_BITS ahead of that word's first bit. rx_div4's first
    clk_1g5 rise follows clk edge j0 by T_div, and the write ticks are every second clk_1g5 edge
    (four strobe periods apart), so tick F is clk edge j0 + 8 F. That tick stores the first data
    word, launched 8 words after the fill frame's first.
    """
    edges = fill_edges() if edges is None else edges
    write = (serialiser_ps + strobe_ps + delay_ps + divider_ps) * 1e-12 \
        + (first_edge + 8 * edges) * STROBE_PERIOD
    return write / WORD - FILL_FRAME_WORDS


def _ports(text, name):
    return blocks.subckt_ports(text, name)


def pin_params(corner, folder, levels):
    """The serialisers' clock pin charges that tx_lane's stand-in loads need, from the transmitter bench."""
    if "ser_pin_" not in levels:
        return ""
    import tx
    return tx.clock_pin_params(corner, pathlib.Path(folder) / "pins")


# lone ones of the first word: bit 0 for an even bit's length, bit 3 for an odd one's
DATA_ONES = (0, 3)
# the columns of the transmitter run's wrdata line
TX_TRACES = ["c15", "data", "strobe", "data_far"]


def transmitter_deck(corner, pins=""):
    """tx_lane from reset, then one word (data 1 at bits 0 and 3) after idle words, with petrel_tx's strobe."""
    levels = "\n".join(blocks.level_text(name) for name in ("ser8.sp", "tx_lane.sp"))
    ports = _ports(levels, "tx_lane")
    nets = {"clk": "clkin", "rst": "rst", "clk_1g5": "c15", "data": "data", "strobe": "strobe",
            "vdd": "vdd", "vdds": "vdd", "vss": "0"}
    lines = [f"Vdd vdd 0 pwl(0 0 100p {{vdd}})",
             f"Vclk clksrc 0 pulse(0 {{vdd}} 100p {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} "
             f"{UI - CLOCK_EDGE:.4e} {STROBE_PERIOD:.4e})",
             f"Rclk clksrc clkin {CLOCK_OHM}",
             f"Vrst rst 0 pwl(0 {{vdd}} {RESET_RELEASE:.4e} {{vdd}} {RESET_RELEASE + 20e-12:.4e} 0)"]
    change = WORD_CHANGE
    stop = change + 2 * HALF_WORD + 400e-12
    for group in ("d", "s"):
        for index in range(8):
            port = f"{group}{index}"
            nets[port] = port
            high = (index in DATA_ONES) if group == "d" else (index % 2 == 0)
            if not high:
                lines.append(f"V{port} {port} 0 0")
                continue
            # d holds the word for one half-word, the strobe keeps its pattern and its last
            # STROBE_LEAD_BITS bits come in the half-word before
            start = change - HALF_WORD if group == "s" and index >= 8 - STROBE_LEAD_BITS else change
            end = change + HALF_WORD if group == "d" else stop + 1e-9
            points = [(0, 0), (start - LOGIC_EDGE / 2, 0), (start + LOGIC_EDGE / 2, 1),
                      (end - LOGIC_EDGE / 2, 1), (end + LOGIC_EDGE / 2, 0)]
            pwl = " ".join(f"{t:.5e} {{vdd*{v}}}" for t, v in points)
            lines += [f"V{port} {port}_src 0 pwl({pwl})", f"R{port} {port}_src {port} {LOGIC_OHM}"]
    for port in ports:
        if port not in nets:
            # phase outputs the transmitter brings out for other serialisers
            nets[port] = f"extra_{port}"
            lines.append(f"Cw_extra_{port} extra_{port} 0 {{wire_c*cscale}}")
    lines += [blocks.instance("Xtx", "tx_lane", ports, nets),
              "Clogic c15 0 {5f*cscale}",
              "Xdline data data_far channel1",
              "Xdterm data_far 0 rx_term",
              "Cdload data_far 0 {5f*cscale}",
              "Xline strobe strobe_far channel1",
              "Xterm strobe_far 0 rx_term",
              "Cload strobe_far 0 {5f*cscale}"]
    netlist = "\n".join([spice.netlist_text(), blocks.level_text("channel.spice"), levels])
    deck = "\n".join(["* model transmitter timing", spice.header_text(corner), netlist, spice.wire_text(),
                      pins, *lines, f".tran 1p {stop:.4e} 0 2p uic", ".control", "run",
                      "wrdata tx.txt v(c15) v(data) v(strobe_far) v(data_far)", "quit", ".endc", ".end", ""])
    return deck, stop


def serialiser_delay(corner, folder, strobe_ps, reference_mv, simulate=True):
    """T_ser: from the clk_1g5 edge that launches a word to the launch of its first strobe edge, in ps.

    The word changes at a fixed time after reset, and the last clk_1g5 edge before it is the
    edge that launched it, which must lie a register's clock-to-output before the change. The
    word's first strobe edge at the far end was launched strobe_ps earlier. The data's first
    rising edge must come STROBE_LEAD_BITS after it, which shows that the edge leads the word's
    bit 0 as petrel_tx sets it.
    """
    folder = pathlib.Path(folder)
    vdd = spice.CORNERS[corner]["vdd"]
    levels = "\n".join(blocks.level_text(name) for name in ("ser8.sp", "tx_lane.sp"))
    pins = pin_params(corner, folder, levels) if simulate else ""
    deck, stop = transmitter_deck(corner, pins)
    if simulate:
        spice.run(deck, folder / "tx_word", "tx", shared=True)
    waves = spice.read_wrdata(folder / "tx_word" / "tx.txt", TX_TRACES)
    spice.check_end(waves, stop)
    rises = measure.crossing_times(waves["time"], waves["c15"], vdd / 2, edge="rise")
    rises = rises[(rises > RESET_RELEASE) & (rises < WORD_CHANGE)]
    if rises.size == 0 or not LAUNCH_WINDOW[0] < WORD_CHANGE - rises[-1] < LAUNCH_WINDOW[1]:
        raise spice.SimulationError("no clk_1g5 edge a clock-to-output before the word's change")
    edge = float(rises[-1])

    strobe = measure.crossing_times(waves["time"], waves["strobe"], reference_mv * 1e-3, edge="rise")
    data = measure.crossing_times(waves["time"], waves["data"], float(np.max(waves["data"])) / 2, edge="rise")
    strobe = strobe[strobe > WORD_CHANGE - HALF_WORD]
    data = data[data > WORD_CHANGE]
    if strobe.size == 0 or data.size == 0:
        raise spice.SimulationError("the word sent after reset reached neither wire")
    launch = strobe[0] - strobe_ps * 1e-12
    # the near-end data and the far-end strobe differ by the wire, well under one UI
    lead = data[0] - launch - STROBE_LEAD_BITS * UI
    if not 0 < lead < UI:
        raise spice.SimulationError(f"the first data edge lies {(data[0] - launch) * 1e12:.1f} ps "
                                    "after the first strobe launch; the word's bit 0 was not found")
    return float((launch - edge) * 1e12)


def data_bit_widths_ps(folder, reference_mv):
    """(w_even, w_odd): widths of the word's lone ones at bits 0 and 3 at the data wire's far end, at
    the reference, where the strobe's high time is read too."""
    waves = spice.read_wrdata(pathlib.Path(folder) / "tx_word" / "tx.txt", TX_TRACES)
    late = waves["time"] > WORD_CHANGE
    rises, widths = blocks.lone_ones(waves["time"][late], waves["data_far"][late], reference_mv * 1e-3,
                                     len(DATA_ONES), "the word's data wire")
    gap = (rises[1] - rises[0]) / UI
    if abs(gap - (DATA_ONES[1] - DATA_ONES[0])) > 0.25:
        raise spice.SimulationError(f"the lone ones lie {gap:.2f} UI apart, not {DATA_ONES[1] - DATA_ONES[0]}")
    return float(widths[0]), float(widths[1])


def transmitter_strobe_high_ps(folder, reference_mv):
    """High time of petrel_tx's strobe at the far end at the reference, h = duty x 2 UI, after its first word."""
    waves = spice.read_wrdata(pathlib.Path(folder) / "tx_word" / "tx.txt", TX_TRACES)
    late = waves["time"] > WORD_CHANGE + HALF_WORD
    try:
        duty = measure.duty_cycle(waves["time"][late], waves["strobe"][late], reference_mv * 1e-3)
    except ValueError as error:
        raise spice.SimulationError(f"transmitter strobe: {error}") from None
    return duty * STROBE_PERIOD * 1e12


def demux_pins(corner, folder):
    """Switching charge per volt of the demux clock pins, measured at the corner by the delay bench's pin run."""
    import delay
    return delay.measure_pins(corner, spice.header_text(corner), spice.netlist_text(), pathlib.Path(folder) / "pins")


def divider_deck(corner, pins):
    """rx_div4 with its design load (eight lanes' demux clock pins and the spine), cleared, then
    clocked from the first rising clk edge."""
    import delay
    ports = _ports(spice.netlist_text(["rx_div4"]), "rx_div4")
    start = DIVIDER_START
    half = UI - CLOCK_EDGE
    lines = [
        "Vdd vdd 0 {vdd}",
        f"Vclk clksrc 0 pulse(0 {{vdd}} {start:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} {half:.4e} {STROBE_PERIOD:.4e})",
        f"Vclkb clkbsrc 0 pulse({{vdd}} 0 {start:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} {half:.4e} {STROBE_PERIOD:.4e})",
        f"Rclk clksrc clk {CLOCK_OHM}",
        f"Rclkb clkbsrc clkb {CLOCK_OHM}",
        "Vrst rst 0 pwl(0 {vdd} 100p {vdd} 120p 0)",
        "Clogic clk_1g5 0 {5f*cscale}",
        "Cw_clk_1g5 clk_1g5 0 {wire_c*cscale}",
    ]
    nets = {"clk": "clk", "clkb": "clkb", "rst": "rst", "clk_1g5": "clk_1g5", "vdd": "vdd", "vss": "0"}
    for port in ports:
        if port in delay.DEMUX_PINS:
            nets[port] = port
            charge = LANES * sum(pins[name] for name in delay.DEMUX_PINS[port])
            wires = LANES * len(delay.DEMUX_PINS[port])
            lines += [f"Cload_{port} {port} 0 {{{SPINE}*cscale+{charge:.4e}}}",
                      f"Cw_{port} {port} 0 {{{wires}*wire_c*cscale}}"]
    stop = start + DIVIDER_PERIODS * STROBE_PERIOD
    netlist = spice.netlist_text(["rx_div4"])
    deck = "\n".join(["* model divider start", spice.header_text(corner), netlist, spice.wire_text(),
                      *lines, blocks.instance("Xdiv", "rx_div4", ports, nets), f".tran 0.5p {stop:.4e} 0 1p uic",
                      ".control", "run", "wrdata div.txt v(clk) v(clk_1g5)", "quit", ".endc", ".end", ""])
    return deck, stop


def divider_start(corner, folder, simulate=True):
    """(j0, T_div): the clk rising edge after which clk_1g5 first rises, and the delay from it in ps."""
    folder = pathlib.Path(folder) / "divider"
    vdd = spice.CORNERS[corner]["vdd"]
    stop = DIVIDER_START + DIVIDER_PERIODS * STROBE_PERIOD
    if simulate:
        deck, stop = divider_deck(corner, demux_pins(corner, folder))
        spice.run(deck, folder, "div", shared=True)
    waves = spice.read_wrdata(folder / "div.txt", ["clk", "clk_1g5"])
    spice.check_end(waves, stop)
    clock = measure.crossing_times(waves["time"], waves["clk"], vdd / 2, edge="rise")
    divided = measure.crossing_times(waves["time"], waves["clk_1g5"], vdd / 2, edge="rise")
    divided = divided[divided > clock[0]]
    if clock.size < 8 or divided.size < 2:
        raise spice.SimulationError("rx_div4 did not divide the clock")
    if abs(divided[1] - divided[0] - 4 * STROBE_PERIOD) > 2e-12:
        raise spice.SimulationError("rx_div4's first periods are not four strobe periods")
    first = int(np.searchsorted(clock, divided[0]) - 1)
    return first, float((divided[0] - clock[first]) * 1e12)
