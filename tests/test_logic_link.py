import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

from logic_link import Link  # noqa: E402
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
