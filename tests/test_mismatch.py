import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from petrel import mismatch  # noqa: E402

CELL = """* two cells
.subckt pair a b out vdd vss
NM1 out a vss vss nmos_rvt l=21n nfin=4
NM2 out b vss vss nmos_rvt l=21n nfin=1 delvtrand={dvt}
R1 out vdd {1k*rscale}
.ends
.subckt other x y
NM9 x y 0 0 nmos_rvt l=21n nfin=2
.ends
"""


def test_every_transistor_gets_its_own_shift():
    text, shifts = mismatch.mismatched(CELL, "pair", "pair_s1", seed=1)
    assert set(shifts) == {"NM1", "NM2"}
    assert ".subckt pair_s1 a b out vdd vss" in text
    assert "NM9" not in text
    line = next(row for row in text.splitlines() if row.startswith("NM1"))
    assert f"delvtrand={shifts['NM1']:.6e}" in line
    assert "R1 out vdd {1k*rscale}" in text


def test_a_given_delvtrand_keeps_its_expression():
    text, shifts = mismatch.mismatched(CELL, "pair", "pair_s1", seed=1)
    line = next(row for row in text.splitlines() if row.startswith("NM2"))
    assert f"delvtrand={{dvt+{shifts['NM2']:.6e}}}" in line
    assert line.count("delvtrand") == 1


def test_seeds_repeat_and_differ():
    first = mismatch.draw(3, [("a", 1), ("b", 4)])
    assert first == mismatch.draw(3, [("a", 1), ("b", 4)])
    assert first != mismatch.draw(4, [("a", 1), ("b", 4)])


def test_sigma_falls_with_the_square_root_of_fins():
    devices = [(f"n{k}", 1) for k in range(4000)] + [(f"w{k}", 4) for k in range(4000)]
    shifts = mismatch.draw(7, devices, sigma_fin=0.02)
    narrow = np.std([v for k, v in shifts.items() if k.startswith("n")])
    wide = np.std([v for k, v in shifts.items() if k.startswith("w")])
    assert narrow == pytest.approx(0.02, rel=0.05)
    assert wide == pytest.approx(0.01, rel=0.05)


def test_missing_cell_or_fins_fail():
    with pytest.raises(ValueError):
        mismatch.mismatched(CELL, "nothing", "x", seed=1)
    with pytest.raises(ValueError):
        mismatch.mismatched(".subckt bad a\nNM1 a a 0 0 nmos_rvt l=21n\n.ends\n", "bad", "x", seed=1)
    with pytest.raises(ValueError):
        mismatch.mismatched(".subckt open a\nNM1 a a 0 0 nmos_rvt l=21n nfin=1\n", "open", "x", seed=1)


def test_lane_cells_draw_apart_and_repeat():
    devices = [("a", 1), ("b", 2)]
    a = mismatch.draw(mismatch.lane_seed(3, "slicer_a"), devices)
    b = mismatch.draw(mismatch.lane_seed(3, "slicer_b"), devices)
    assert a != b
    assert a == mismatch.draw(mismatch.lane_seed(3, "slicer_a"), devices)
    assert a != mismatch.draw(3, devices)
    with pytest.raises(ValueError):
        mismatch.lane_seed(3, "demux")
    with pytest.raises(ValueError):
        mismatch.draw(-1, devices)


def test_rename_instance_switches_one_instance():
    level = ".subckt lane x y\nXsa x y clk slicer\nXsb x y clkb slicer\n.ends\n"
    renamed = mismatch.rename_instance(level, "Xsb", "slicer", "slicer_b1")
    assert "Xsa x y clk slicer\n" in renamed
    assert "Xsb x y clkb slicer_b1\n" in renamed
    with pytest.raises(ValueError):
        mismatch.rename_instance(level, "Xsc", "slicer", "slicer_c")


def test_shifted_moves_only_the_named_devices():
    text = mismatch.shifted(CELL, "pair", "pair_up", {"NM2": 0.01})
    lines = {row.split()[0]: row for row in text.splitlines() if row.startswith("NM")}
    assert "delvtrand" not in lines["NM1"]
    assert "delvtrand={dvt+1.000000e-02}" in lines["NM2"]
    assert text.splitlines()[0] == ".subckt pair_up a b out vdd vss"
    with pytest.raises(ValueError):
        mismatch.shifted(CELL, "pair", "x", {"NM9": 0.01})


def test_mismatched_is_shifted_by_its_draw():
    text, shifts = mismatch.mismatched(CELL, "pair", "pair_s5", seed=5, sigma_fin=0.03)
    assert text == mismatch.shifted(CELL, "pair", "pair_s5", shifts)
    assert shifts == mismatch.draw(5, [("NM1", 4), ("NM2", 1)], 0.03)
