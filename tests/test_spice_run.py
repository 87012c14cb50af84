"""The runner fails a deck that ngspice only warns about, and passes a clean one."""
import pytest

from petrel import spice

CLEAN = "* clean\nV1 a 0 pwl(0 0 1n 1)\nR1 a 0 1k\n.tran 10p 2n\n.meas tran top max v(a)\n.end\n"
BACKWARDS = CLEAN.replace("pwl(0 0 1n 1)", "pwl(0 0 1n 1 0.5n 0)")


def test_clean_deck_passes(tmp_path):
    log = spice.run(CLEAN, tmp_path / "clean", "clean")
    assert spice.measures(log)["top"] == pytest.approx(1.0)


def test_non_increasing_pwl_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="non-increasing"):
        spice.run(BACKWARDS, tmp_path / "back", "back")
