import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import latency, retimer  # noqa: E402


def test_design_latency_gives_every_word_at_n():
    assert retimer.latency_errors(1.6) == []
    assert retimer.wake_errors(1.6) == 0


def test_skews_and_n_cover_99_cases():
    assert len(retimer.SKEWS) * len(retimer.N_VALUES) == 99
    assert min(retimer.SKEWS) == -2 and max(retimer.SKEWS) == 2


@pytest.mark.parametrize("d", [1.16, 2.84])
def test_window_holds_inside_its_ends(d):
    assert retimer.latency_errors(d) == []


def test_late_path_fails_the_early_read():
    # the word is read at n + s = 3 and written at d = 2.9, inside the setup window
    assert retimer.latency_errors(2.9) == [(5, -2.0)]
    assert set(retimer.latency_errors(3.1)) == {(5, -2.0), (5, -1.875)}


def test_early_path_fails_the_late_read():
    # the slot is overwritten at d + 8 = 9.05, inside the hold window of the read at 9
    assert retimer.latency_errors(1.05) == [(7, 2.0)]
    assert (7, 2.0) in retimer.latency_errors(0.9)


def test_windows_move_the_ends():
    assert retimer.latency_errors(2.9, setup=0.05) == []
    assert retimer.latency_errors(1.1, hold=0.05) == []


def test_write_enable_one_edge_early_fails_everywhere():
    assert len(retimer.latency_errors(1.6, fill_edges=7)) == 99
    assert len(retimer.latency_errors(1.6, fill_edges=9)) == 99


def test_wake_needs_reenumeration_and_a_frame_boundary():
    assert retimer.wake_errors(1.6, reenumerate=False) > 0
    assert retimer.wake_errors(1.6, frame_aligned=False) > 0


def test_words_are_delivered_exactly_n_after_launch():
    bursts = retimer.wake_bursts(words=16)
    outcome = retimer.simulate(6, 0.5, 1.6, bursts)
    assert outcome.errors == []
    for burst in bursts:
        for word in range(burst.first_data, burst.flush):
            assert outcome.delivered[word] == word + 6


def test_latency_sums_the_path():
    # T_ser + strobe + delay + T_div = 1000 ps, first clk_1g5 at clk edge 1, FILL_EDGES 9
    words = latency.latency_words(700, 60, 220, 1, 20, edges=9)
    expected = (1000e-12 + (1 + 72) * 2 / 12e9) / (16 / 12e9) - 8
    assert words == pytest.approx(expected)
    assert latency.latency_words(700, 60, 220, 1, 20, edges=10) == pytest.approx(expected + 1)


def test_fill_edges_read_from_the_rtl(tmp_path):
    path = tmp_path / "rx.sv"
    path.write_text("module petrel_rx #(\n  parameter int FILL_EDGES = 11\n) ();\nendmodule\n")
    assert latency.fill_edges(path) == 11
    path.write_text("module petrel_rx ();\nendmodule\n")
    with pytest.raises(Exception):
        latency.fill_edges(path)
    with pytest.raises(Exception):
        latency.fill_edges(tmp_path / "absent.sv")
