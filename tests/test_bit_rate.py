"""The bit rate that every bench takes its unit interval, clocks and periods from."""
import json
import os
import pathlib
import subprocess
import sys

import pytest

from petrel import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent

# the constants of each module at one rate, from a fresh interpreter, because they are set at import
PROBE = """
import json, sys
sys.path[:0] = ["{root}", "{root}/benches", "{root}/tb"]
import channel, delay, demux_unit, lane, logic_link, slicer_unit, tx, tx_unit
from model import bench, blocks, latency
print(json.dumps({{
    "lane_ui": lane.UI, "lane_word": lane.WORD, "lane_reset": lane.RESET_RELEASE,
    "model_ui_ps": bench.UI_PS, "blocks_ui": blocks.UI, "blocks_period": blocks.PERIOD, "latency_word": latency.WORD,
    "tx_clock": tx_unit.CLOCK_PERIOD, "tx_ui": tx.UI, "slicer_period": slicer_unit.PERIOD,
    "delay_period": delay.PERIOD, "demux_half": demux_unit.HALF, "link_word_ps": logic_link.WORD_PS,
    "link_ui_ps": logic_link.UI_PS, "channel_bit": channel.BIT,
    "timing": lane.timing_clock_text(), "tx_sources": tx.deck_includes("tt_25c")["clock.inc"],
    "slicer_clock": slicer_unit.clock_line(),
}}))
"""


def constants(rate=None):
    env = {key: value for key, value in os.environ.items() if key != "PETREL_RATE_GBPS"}
    env["SIGNOFF_NETLIST"] = str(ROOT / "tests" / "cases" / "decks" / "cells.spice")
    env["SIGNOFF_HEADER"] = str(ROOT / "tests" / "cases" / "decks" / "header.spice")
    if rate is not None:
        env["PETREL_RATE_GBPS"] = rate
    done = subprocess.run([sys.executable, "-c", PROBE.format(root=ROOT)], env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


def pulse_fields(line):
    return [float(field) for field in line[line.index("pulse(") + 6:line.index(")")].split()[2:]]


def test_default_rate_keeps_every_former_constant():
    found = constants()
    assert found["lane_ui"] == 1 / 12e9 and found["blocks_ui"] == 1 / 12e9 and found["tx_ui"] == 1 / 12e9
    assert found["tx_clock"] == 1 / 6e9 and found["slicer_period"] == 1 / 6e9 and found["delay_period"] == 1 / 6e9
    assert found["demux_half"] == 1 / 12e9 and found["channel_bit"] == 1 / 12e9
    assert found["model_ui_ps"] == 1e12 / 12e9
    assert found["link_word_ps"] == 4000.0 / 3.0
    assert "pulse(0 {vdd} 1.0000e-10 1.8750e-11 1.8750e-11 6.4583e-11 1.6667e-10)" in found["timing"]
    assert "pwl(0 {vdd} 5.8333e-10 {vdd} 6.0333e-10 0)" in found["timing"]
    assert ".param timing_stop=3.5833e-09" in found["timing"]
    assert found["tx_sources"].startswith("Vclk clk_src 0 pulse(0 {vdd} 0 1.875e-11 1.875e-11 6.458e-11 1.66667e-10)\n")
    assert "Vrst rst_src 0 pwl(0 {vdd} 6.25e-10 {vdd} 6.375e-10 0)\n" in found["tx_sources"]
    assert found["slicer_clock"] == ("vclk clks 0 pulse(0 {vdd} 2e-11 1.875e-11 1.875e-11 "
                                     "6.458333333333333e-11 1.6666666666666666e-10)")


def test_fourteen_gigabits_set_every_clock_and_period():
    found = constants("14")
    ui = 1 / 14e9
    for name in ("lane_ui", "blocks_ui", "tx_ui", "demux_half"):
        assert found[name] == pytest.approx(ui, rel=1e-12), name
    for name in ("tx_clock", "slicer_period", "delay_period", "blocks_period"):
        assert found[name] == pytest.approx(2 * ui, rel=1e-12), name
    assert found["lane_word"] == pytest.approx(8 * ui) and found["latency_word"] == pytest.approx(16 * ui)
    assert found["model_ui_ps"] == pytest.approx(71.4286, abs=1e-4)
    assert found["link_word_ps"] == pytest.approx(1142.857, abs=1e-3)
    assert found["link_ui_ps"] == pytest.approx(found["model_ui_ps"], rel=1e-12)
    assert found["lane_reset"] == pytest.approx(100e-12 + 2.9 * 2 * ui)

    # every clock source: a 142.9 ps period, high for a UI less one edge
    timing_line, = [line for line in found["timing"].splitlines() if line.startswith("Vclk")]
    tx_line = found["tx_sources"].splitlines()[0]
    for line in (timing_line, tx_line, found["slicer_clock"]):
        delay, rise, fall, width, period = pulse_fields(line)
        assert period == pytest.approx(2 * ui, abs=0.01e-12), line
        assert width + rise == pytest.approx(ui, abs=0.01e-12), line


def test_rate_and_unit_interval(monkeypatch):
    monkeypatch.delenv("PETREL_RATE_GBPS", raising=False)
    assert spice.bit_rate_gbps() == 12
    assert spice.unit_interval() == 1 / 12e9
    monkeypatch.setenv("PETREL_RATE_GBPS", "14")
    assert spice.unit_interval() * 1e12 == pytest.approx(71.4286, abs=1e-4)


@pytest.mark.parametrize("text", ["", "fourteen", "0", "-14", "14e9", "nan"])
def test_garbled_rate_fails(monkeypatch, text):
    monkeypatch.setenv("PETREL_RATE_GBPS", text)
    with pytest.raises(spice.SimulationError, match="PETREL_RATE_GBPS"):
        spice.unit_interval()


def test_link_refuses_a_parameter_set_of_another_rate():
    sys.path.insert(0, str(ROOT / "tb"))
    import logic_link

    class Front:
        params = {"ui_ps": 1e12 / 14e9, "delay_ps": [0.0] * 64, "latency_words": 1.5}

    with pytest.raises(logic_link.LinkError, match="unit interval"):
        logic_link.Link(None, Front())


def test_figures_printed_under_a_bench_name(capsys):
    spice.print_figures({"bit_errors": 0, "eye_height_mv": 101.25}, ".4f", "lane14.")
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["lane14.bit_errors = 0", "lane14.eye_height_mv = 101.2500"]
    assert [line.split(" = ")[0] for line in lines[2:]] == ["lane14.cpu_seconds", "lane14.wall_seconds"]
