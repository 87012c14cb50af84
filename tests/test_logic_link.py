import pathlib
import sys
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

from logic_link import CONTROL, DELAY, TRIM, Link, LinkError, RegisterPort  # noqa: E402
from logic_test import choose_window, self_check  # noqa: E402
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


def stub_link():
    names = ("dly", "duty", "trim_a", "trim_b", "cal", "chop", "div_rst", "valid", "word",
             "rx_rdata", "rx_write", "rx_address", "rx_wdata")
    dut = SimpleNamespace(**{name: Signal() for name in names})
    frontend = SimpleNamespace(params={"delay_ps": [0.0] * 64, "latency_words": 1.6})
    return Link(dut, frontend), dut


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
