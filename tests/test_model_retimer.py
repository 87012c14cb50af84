import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import latency, retimer  # noqa: E402
from petrel import spice  # noqa: E402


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


def write_transmitter_waves(folder, launch_after_edge, data_after_launch, strobe_ps=60.0):
    """tx.txt of the model's transmitter run: clk_1g5, the near-end data and the far-end strobe."""
    import numpy as np

    stop = latency.WORD_CHANGE + 2 * latency.HALF_WORD + 400e-12
    time = np.arange(0, stop + 1e-12, 0.5e-12)
    edge = latency.WORD_CHANGE - 200e-12
    period = 2 * latency.HALF_WORD
    phase = np.mod(time - edge, period)
    clock = np.where(phase < period / 2, 0.7, 0.0)
    launch = edge + launch_after_edge * 1e-12
    data = np.where(time > launch + data_after_launch * 1e-12, 0.25, 0.0)
    strobe_phase = np.mod(time - launch - strobe_ps * 1e-12, latency.STROBE_PERIOD)
    strobe = np.where((time > launch + strobe_ps * 1e-12) & (strobe_phase < latency.UI), 0.25, 0.0)
    columns = []
    for wave in (clock, data, strobe, data):
        columns += [time, wave]
    path = folder / "tx_word"
    path.mkdir(parents=True, exist_ok=True)
    np.savetxt(path / "tx.txt", np.column_stack(columns))


def test_serialiser_delay_from_known_waves(tmp_path):
    lead = latency.STROBE_LEAD_BITS * latency.UI * 1e12
    write_transmitter_waves(tmp_path, 480.0, lead + 15.0)
    found = latency.serialiser_delay("tt_25c", tmp_path, 60.0, 125.0, simulate=False)
    assert found == pytest.approx(480.0, abs=1.0)


def test_serialiser_delay_needs_the_strobe_lead(tmp_path):
    ui = latency.UI * 1e12
    for data_after_launch in (15.0, (latency.STROBE_LEAD_BITS + 1) * ui + 15.0):
        write_transmitter_waves(tmp_path, 480.0, data_after_launch)
        with pytest.raises(Exception, match="bit 0"):
            latency.serialiser_delay("tt_25c", tmp_path, 60.0, 125.0, simulate=False)


def test_transmitter_strobe_high_time_from_known_waves(tmp_path):
    # the strobe in write_transmitter_waves is high for one UI of each period
    write_transmitter_waves(tmp_path, 480.0, 30.0)
    high = latency.transmitter_strobe_high_ps(tmp_path, 125.0)
    assert high == pytest.approx(latency.UI * 1e12, abs=1.0)


def test_transmitter_strobe_high_time_fails_without_or_with_a_flat_strobe(tmp_path):
    with pytest.raises(Exception, match="missing"):
        latency.transmitter_strobe_high_ps(tmp_path, 125.0)
    write_transmitter_waves(tmp_path, 480.0, 30.0)
    # a reference above the strobe's swing never sees it cross
    with pytest.raises(Exception, match="transmitter strobe"):
        latency.transmitter_strobe_high_ps(tmp_path, 400.0)


def write_data_ones(folder, widths_ps, gap_ui=3):
    """tx.txt with lone ones of the given widths on the data wire, gap_ui apart."""
    import numpy as np

    stop = latency.WORD_CHANGE + 2 * latency.HALF_WORD + 400e-12
    time = np.arange(0, stop + 1e-12, 0.5e-12)
    data = np.zeros_like(time)
    for index, width in enumerate(widths_ps):
        start = latency.WORD_CHANGE + 200e-12 + index * gap_ui * latency.UI
        data[(time >= start) & (time < start + width * 1e-12)] = 0.25
    columns = []
    for wave in (np.zeros_like(time), np.zeros_like(time), np.zeros_like(time), data):
        columns += [time, wave]
    path = folder / "tx_word"
    path.mkdir(parents=True, exist_ok=True)
    np.savetxt(path / "tx.txt", np.column_stack(columns))


@pytest.mark.parametrize("even, odd", [(87.0, 79.5), (79.5, 87.0)])
def test_data_bit_widths_in_their_order(tmp_path, even, odd):
    write_data_ones(tmp_path, [even, odd])
    found = latency.data_bit_widths_ps(tmp_path, 125.0)
    assert found == pytest.approx((even, odd), abs=0.6)


@pytest.mark.parametrize("widths, gap", [([84.0], 3), ([84.0, 84.0, 84.0], 3), ([84.0, 84.0], 5)])
def test_data_bit_widths_need_the_two_lone_ones(tmp_path, widths, gap):
    write_data_ones(tmp_path, widths, gap)
    with pytest.raises(Exception):
        latency.data_bit_widths_ps(tmp_path, 125.0)


def test_data_bit_widths_fail_without_waves(tmp_path):
    with pytest.raises(Exception, match="missing"):
        latency.data_bit_widths_ps(tmp_path, 125.0)


def test_serialiser_delay_fails_without_waves(tmp_path):
    with pytest.raises(Exception, match="missing"):
        latency.serialiser_delay("tt_25c", tmp_path, 60.0, 125.0, simulate=False)


def write_strobe_waves(folder, high_ps, reference=0.12):
    """strobe.txt of the model's strobe run: the received strobe and the receiver's reference."""
    import numpy as np

    from model import blocks

    stop = blocks.LAUNCH + 2 * blocks.STROBE_EDGES * blocks.UI + blocks.UI
    time = np.arange(0, stop, 0.25e-12)
    phase = np.mod(time - blocks.LAUNCH, 2 * blocks.UI)
    strobe = np.where((time > blocks.LAUNCH) & (phase < high_ps * 1e-12), 0.24, 0.0)
    path = folder / "strobe"
    path.mkdir(parents=True, exist_ok=True)
    np.savetxt(path / "strobe.txt", np.column_stack([time, strobe, time, np.full_like(time, reference)]))


@pytest.mark.parametrize("high_ps", [75.0, 90.0])
def test_received_strobe_high_time_from_known_waves(tmp_path, high_ps):
    from model import blocks

    write_strobe_waves(tmp_path, high_ps)
    assert blocks.strobe_high_ps(tmp_path) == pytest.approx(high_ps, abs=0.5)


def test_received_strobe_high_time_fails_without_or_with_a_flat_strobe(tmp_path):
    from model import blocks

    with pytest.raises(Exception, match="missing"):
        blocks.strobe_high_ps(tmp_path)
    write_strobe_waves(tmp_path, 80.0, reference=0.5)
    with pytest.raises(Exception, match="received strobe"):
        blocks.strobe_high_ps(tmp_path)


@pytest.mark.parametrize("excess, stretch", [(3.0, 1.0), (-3.0, 2.5), (0.6, -22.3)])
def test_lone_ones_fill_their_slots_and_the_stretch(excess, stretch):
    from model import blocks

    ui, launch = blocks.UI * 1e12, blocks.LAUNCH * 1e12
    even = [t * 1e12 for t in blocks.bit_edges(0, excess, stretch)]
    odd = [t * 1e12 for t in blocks.bit_edges(1, excess, stretch)]
    assert even == pytest.approx([launch, launch + ui + excess + stretch])
    assert odd == pytest.approx([launch + ui + excess, launch + 2 * ui + stretch])


@pytest.mark.parametrize("parity, excess, stretch", [(2, 0.0, 0.0), (0, 90.0, 0.0), (1, 40.0, -50.0)])
def test_lone_ones_refuse_a_wrong_parity_or_length(parity, excess, stretch):
    from model import blocks

    with pytest.raises((ValueError, spice.SimulationError)):
        blocks.bit_edges(parity, excess, stretch)


def test_standin_width_fails_without_waves(tmp_path):
    from model import blocks

    with pytest.raises(Exception, match="missing"):
        blocks.standin_width_ps("tt_25c", tmp_path, 125.0, simulate=False)
