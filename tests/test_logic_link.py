import pathlib
import sys
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

from logic_link import (BURST, CONTROL, DATA, DELAY, FILL, FLUSH, IDLE, QUIET, TRIM,  # noqa: E402
                        WORD_PS, Link, LinkError, RegisterPort)
from logic_idle import (FramePlan, episodes, schedule, start_errors, take_offset,  # noqa: E402
                        tally)
from logic_test import choose_window, override_target, self_check, write_edge_error  # noqa: E402
from model import params as parameter_set  # noqa: E402
from model.frontend import FrontEnd  # noqa: E402
from petrel import measure  # noqa: E402
from petrel.train import train  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_tt_25c.json"


def runs(*spans, count=64):
    passing = [False] * count
    for start, stop in spans:
        for code in range(start, stop + 1):
            passing[code] = True
    return passing


def test_window_earliest_of_three_quarters_the_longest_in_either_order():
    assert choose_window(runs((2, 5), (10, 15))) == (10, 6)
    assert choose_window(runs((2, 7), (10, 13))) == (2, 6)
    assert choose_window(runs((7, 26), (29, 49))) == (7, 20)
    assert choose_window(runs((5, 19), (30, 49))) == (5, 15)
    assert choose_window(runs((5, 18), (30, 49))) == (30, 20)


def test_window_earliest_of_equal_width():
    assert choose_window(runs((3, 8), (20, 25))) == (3, 6)


def test_window_touching_an_end_is_refused():
    assert choose_window(runs((0, 20), (30, 34))) == (30, 5)
    assert choose_window(runs((5, 7), (40, 63))) == (5, 3)
    assert choose_window(runs((0, 30), (33, 63))) is None
    assert choose_window(runs((0, 63))) is None
    assert choose_window(runs()) is None


def test_self_check_counts_one_error_three_times():
    bits = measure.prbs7(254)
    assert self_check(bits) == 0
    bits[100] ^= 1
    assert self_check(bits) == 3


def test_self_check_refuses_other_sequences_and_garbage():
    other = np.zeros(254, dtype=np.int8)
    other[:7] = 1
    for n in range(7, 254):
        other[n] = other[n - 7] ^ other[n - 1]
    assert self_check(other) > 50
    with pytest.raises(ValueError):
        self_check([0, 1, 2, 1, 0, 1, 0, 1])
    with pytest.raises(ValueError):
        self_check([1, 0, 1])


@pytest.mark.parametrize("codes", [(32, 32, 0, 0, 0), (5, 10, 7, -9, 0), (60, 50, -20, 15, 0),
                                   (20, 32, 3, -3, 1)])
def test_link_decisions_equal_the_front_end(codes):
    frontend = FrontEnd(parameter_set.load(CASE))
    dly, duty, trim_a, trim_b, cal = codes
    generator = np.random.default_rng(7)
    bits = generator.integers(0, 2, 160).astype(np.int8)
    aggressors = [generator.integers(0, 2, 160).astype(np.int8) for _ in range(2)]
    link = Link(None, frontend)
    link.codes = (dly, duty, trim_a, trim_b, cal, 0)
    edges = list(range(40, 120))
    ours = link.decide(bits, aggressors, 0, edges)
    theirs = frontend.slice(bits, dly, duty, trim_a, trim_b, cal, aggressors)[40:120]
    assert np.array_equal(np.asarray(ours), theirs)
    assert 0 < np.count_nonzero(theirs) < len(edges) or cal


def test_train_refuses_a_garbled_parameter_set(tmp_path):
    with pytest.raises(parameter_set.ParameterError):
        train({"corner": "tt_25c"}, tmp_path)


# register port

def test_port_refuses_two_accesses_in_one_cycle():
    port = RegisterPort("receiver")
    port.book(5, ("write", CONTROL, 1))
    with pytest.raises(LinkError, match="same cycle 5"):
        port.book(5, ("write", TRIM, 2))
    for cycle in range(1, 6):
        port.take(cycle)
    with pytest.raises(LinkError, match="driven already"):
        port.book(5, ("write", TRIM, 2))
    with pytest.raises(LinkError, match="cycle 7 driven after 5"):
        port.take(7)


def test_port_serialises_queued_accesses_around_booked_ones():
    port = RegisterPort("receiver")
    port.book(2, ("write", CONTROL, 1))
    port.book(3, ("write", CONTROL, 2))
    for index in range(4):
        port.queue(("write", TRIM, index))
    taken = [port.take(cycle) for cycle in range(1, 9)]
    assert taken == [("write", TRIM, 0), ("write", CONTROL, 1), ("write", CONTROL, 2),
                     ("write", TRIM, 1), ("write", TRIM, 2), ("write", TRIM, 3), None, None]
    assert port.idle()


class Signal:
    def __init__(self):
        self.value = 0


def stub_link(**options):
    names = ("dly", "duty", "trim_a", "trim_b", "cal", "chop", "div_rst", "valid", "word",
             "rx_rdata", "rx_write", "rx_address", "rx_wdata", "d", "s")
    dut = SimpleNamespace(**{name: Signal() for name in names})
    dut.rx = SimpleNamespace(idle=SimpleNamespace(plan=SimpleNamespace(kind=Signal())))
    frontend = SimpleNamespace(params={"ui_ps": WORD_PS / 16, "delay_ps": [0.0] * 64, "latency_words": 1.6},
                               spacing_ps=lambda dly, duty: 0.0)
    return Link(dut, frontend, **options), dut


def run_port(link, dut, script, cycles=40):
    """Clock the receiver's port against a register file; returns the file and the booked cycle."""
    registers = {}
    link.script = script
    link.resume(None)
    for cycle in range(cycles):
        if dut.rx_write.value:
            registers[dut.rx_address.value] = dut.rx_wdata.value
        dut.rx_rdata.value = registers.get(dut.rx_address.value, 0)
        link.tx_cycle = cycle
        link.tx_port.take(cycle + 1)
        link.receive(cycle)
    return registers


def test_link_keeps_a_write_when_a_read_falls_in_its_cycle():
    link, dut = stub_link()
    seen = {}

    def script():
        yield 3
        booked = yield ("both", CONTROL, 2)
        # ask for the read in the handler that drives the booked write
        yield booked - 1 - link.local_cycle
        seen["asked"] = link.local_cycle
        seen["trim"] = yield ("read", TRIM)
        seen["read at"] = link.local_cycle
        seen["control"] = yield ("read", CONTROL)
        seen["booked"] = booked

    registers = run_port(link, dut, script())
    assert seen["asked"] == seen["booked"] - 1
    assert registers == {CONTROL: 2}
    assert seen["trim"] == 0 and seen["control"] == 2
    assert seen["read at"] == seen["booked"] + 1
    assert link.script is None and link.rx_port.idle() and link.tx_port.idle()


def test_link_lands_every_queued_write():
    link, dut = stub_link()
    seen = {}

    def script():
        yield 2
        yield ("write", TRIM, 0x0505)
        yield ("write", DELAY, 0x1020)
        yield ("both", CONTROL, 1)
        seen["trim"] = yield ("read", TRIM)
        seen["delay"] = yield ("read", DELAY)

    registers = run_port(link, dut, script())
    assert registers == {TRIM: 0x0505, DELAY: 0x1020, CONTROL: 1}
    assert seen == {"trim": 0x0505, "delay": 0x1020}


# codes, write edges and the frame plans of the two ends

def clock_codes(link, dut, codes):
    for cycle, (dly, duty) in enumerate(codes):
        dut.dly.value = dly
        dut.duty.value = duty
        link.tx_cycle = cycle
        link.tx_port.take(cycle + 1)
        link.receive(cycle)


def test_code_steps_of_more_than_one_are_caught_either_way():
    link, dut = stub_link()
    clock_codes(link, dut, [(32, 32), (31, 32), (30, 33), (29, 34), (30, 34)])
    assert link.code_jumps == []
    link, dut = stub_link()
    clock_codes(link, dut, [(32, 32), (30, 32), (31, 32), (31, 35), (31, 34)])
    assert [(cycle, before, after) for cycle, before, after in link.code_jumps] == \
        [(1, (32, 32), (30, 32)), (3, (31, 32), (31, 35))]
    link, dut = stub_link()
    clock_codes(link, dut, [(32, 32), (34, 32), (32, 32)])
    assert len(link.code_jumps) == 2


def burst_link(writes):
    """A link whose transmitter sent a fill frame at words 8 to 15 and bursts from 16 on."""
    link, _ = stub_link()
    link.start_fs = 0
    link.tx_kinds = [QUIET] * 8 + [FILL] * 8 + [BURST] * 24
    link.writes = writes
    return link


def write_at(link, word, latency):
    return link.tx_time(2 * word) + latency * WORD_PS * 1000


def test_write_latency_of_each_write_after_a_clear():
    link = burst_link([])
    link.writes = [(write_at(link, 16, 1.15), 0), (write_at(link, 17, 1.15), 1),
                   (write_at(link, 18, 2.0), 2)]
    assert link.write_latencies() == pytest.approx([1.15, 1.15, 2.0], abs=1e-9)


def test_write_latency_counts_from_the_first_burst_word_not_the_fill():
    link = burst_link([])
    link.writes = [(write_at(link, 17, 1.6), 1)]
    assert link.write_latencies() == pytest.approx([1.6], abs=1e-9)
    link.writes = [(write_at(link, 17, 1.6), 0)]
    assert link.write_latencies() == pytest.approx([2.6], abs=1e-9)


def test_write_before_any_burst_fails():
    link = burst_link([])
    link.writes = [(link.tx_time(2 * 12), 0)]
    with pytest.raises(LinkError, match="before any burst frame"):
        link.write_latencies()


def test_write_edge_error_is_the_worst_either_side_in_either_order():
    assert write_edge_error([1.15, 1.16, 1.149], 1.15) == pytest.approx(0.01)
    assert write_edge_error([1.149, 1.16, 1.15], 1.15) == pytest.approx(0.01)
    assert write_edge_error([1.15, 1.12, 1.16], 1.15) == pytest.approx(0.03)
    assert write_edge_error([1.16, 1.12, 1.15], 1.15) == pytest.approx(0.03)
    with pytest.raises(ValueError):
        write_edge_error([], 1.15)


def test_plan_mismatches_name_the_words_that_differ():
    link, _ = stub_link()
    link.tx_kinds = [QUIET, QUIET, FILL, BURST, BURST]
    link.rx_kinds = [QUIET, QUIET, FILL, FLUSH]
    assert link.plan_mismatches() == [3]
    link.rx_kinds = list(link.tx_kinds)
    assert link.plan_mismatches() == []


def test_strobe_edge_due_before_the_logic_gives_it_fails_without_the_lead():
    link, dut = stub_link(latency=1.0)
    dut.s.value = 0b01010101
    link.start_fs = 10_000_000
    link.lead_fs = 0
    link.now_fs = lambda: link.tx_time(40) + 1000
    link.strobe_bits = bytearray(320)
    link.data_bits = bytearray(320)
    with pytest.raises(LinkError, match="before the transmitter's logic gave its half-word"):
        link.transmit(40, link.tx_time(40))


def test_strobe_edges_ahead_of_the_launch_with_the_lead():
    for latency in (1.0, 0.5):
        link, dut = stub_link(latency=latency)
        dut.s.value = 0b01010101
        link.start_fs = 10_000_000
        link.now_fs = lambda: link.logic_time(40) + 1000
        link.strobe_bits = bytearray(320)
        link.data_bits = bytearray(320)
        link.transmit(40, link.logic_time(40))
        times = sorted(event[0] for event in link.events)
        assert len(times) == 8
        first = link.tx_time(40) + ((latency - 1.125) * WORD_PS - 1.0) * 1000
        assert times[0] == pytest.approx(first, abs=2)


# idle requests against the frame plan

def plan_kinds(writes, words):
    plan = FramePlan()
    return [plan.step(writes) for _ in range(words)]


def frames_of(kinds):
    names = {QUIET: "q", FILL: "f", BURST: "b", FLUSH: "x"}
    assert all(kinds[i] == kinds[i - i % 8] for i in range(len(kinds)))
    return "".join(names[kind] for kind in kinds[::8])


def test_frame_plan_starts_a_burst_and_takes_a_request_at_position_4():
    assert frames_of(plan_kinds({}, 32)) == "qqqq"
    assert frames_of(plan_kinds({3: DATA}, 32)) == "qfbb"
    # a request seen by word 20 alone, position 4 of a burst frame
    assert frames_of(plan_kinds({3: DATA, 19: IDLE, 20: DATA}, 80)) == "qfbxqqfbbb"
    # seen by words 21 to 27 only, so never at position 4
    assert frames_of(plan_kinds({3: DATA, 20: IDLE, 27: DATA}, 48)) == "qfbbbb"
    # taken in the fill frame
    assert frames_of(plan_kinds({3: DATA, 10: IDLE, 12: DATA}, 64)) == "qfxqqfbb"


def test_frame_plan_ignores_a_request_in_quiet_frames_but_waits_for_it_to_end():
    base = {3: DATA, 19: IDLE, 20: DATA}
    # at position 4 of the first quiet frame: ignored, fill after two quiet frames
    assert frames_of(plan_kinds(base | {35: IDLE, 36: DATA}, 80)) == "qfbxqqfbbb"
    # still there at the last word of the second quiet frame: one more quiet frame
    assert frames_of(plan_kinds(base | {46: IDLE, 48: DATA}, 80)) == "qfbxqqqfbb"


def test_take_offset_of_data_frame_requests():
    assert take_offset(4, 1) == 0
    assert take_offset(3, 1) is None
    assert take_offset(0, 5) == 0
    assert take_offset(0, 4) is None
    assert take_offset(5, 8) == 1
    assert take_offset(5, 7) is None
    assert take_offset(7, 6) == 1
    assert take_offset(0, 20) == 0


def test_episodes_hold_every_case_of_the_grid_once_as_tested():
    plan = episodes()
    tested = [episode[-1] for episode in plan]
    assert len(tested) == len(set(tested))
    starts = {"data", "first quiet", "second quiet", "fill"}
    grid = {(start, position, hold) for start in starts for position in range(8)
            for hold in range(1, 21)}
    leaders = {episode[0] for episode in plan if len(episode) == 2}
    assert set(tested) | leaders == grid
    assert all(take_offset(case[1], case[2]) is not None for case in leaders)
    assert all(take_offset(episode[0][1], episode[0][2]) is None
               for episode in plan if len(episode) == 1)


def test_schedule_places_every_request_where_its_case_says():
    plan = [[("data", 2, 3)], [("data", 4, 1), ("first quiet", 0, 20)],
            [("data", 7, 20), ("fill", 6, 9)], [("data", 0, 16), ("second quiet", 7, 1)]]
    writes, cases, end = schedule(20, plan)
    assert [case[:3] for case in cases] == [case for episode in plan for case in episode]
    kinds = plan_kinds(writes, end)
    assert start_errors(cases, kinds) == []
    for start, position, hold, first in cases:
        assert first % 8 == position
        assert writes[first - 1] == IDLE and writes[first + hold - 1] == DATA
        assert all(writes.get(cycle, DATA) == DATA for cycle in range(first, first + hold - 1))
    assert kinds[end - 1] == BURST


def test_start_errors_name_the_frames_found():
    kinds = [QUIET] * 8 + [FILL] * 8 + [BURST] * 16
    cases = [("fill", 1, 3, 9), ("data", 0, 5, 24), ("data", 0, 5, 16), ("fill", 0, 1, 99)]
    assert start_errors(cases, kinds) == [("data", 0, 5, 16, "burst after fill"),
                                          ("fill", 0, 1, 99, "not reached")]


def test_tally_gives_each_case_the_words_launched_in_its_span():
    counts, before = tally([10, 20, 30], [12, 25, 25, 5], [31, 19])
    assert counts == [[1, 1], [2, 0], [0, 1]] and before == 1
    counts, before = tally([10, 20, 30], [5, 25, 25, 12], [19, 31])
    assert counts == [[1, 1], [2, 0], [0, 1]] and before == 1
    with pytest.raises(ValueError):
        tally([10, 30, 20], [], [])


def test_override_walk_steps_one_code_and_passes():
    frontend = FrontEnd(parameter_set.load(CASE))
    trained = {"trim_a": -1, "trim_b": -1, "dly": 29, "duty": 32}
    target, steps = override_target(frontend, trained)
    previous = (29, 32)
    for step in steps:
        assert previous[0] - step[0] == 1 and abs(previous[1] - step[1]) <= 1
        previous = step
    assert target == steps[-1] and target[1] == 30 and len(steps) >= 6
    assert override_target(frontend, dict(trained, dly=3)) is None
