# ------------------------------------------------------------------------------
# tests/test_settle.py    settling judgement on known error records
# ------------------------------------------------------------------------------
import numpy as np

from bbpll import settle
from bbpll.loop import LOCK_SPREAD_PS


def test_settled_at_bounds_the_spread():
    # zero mean and no trend, but a peak-to-peak swing over the spread bound
    swing = LOCK_SPREAD_PS / 2 + 3.0
    hunting = swing * np.array([1.0, -1.0] * 50)
    assert settle.settled_at(hunting, bound=10, window=32) is None
    quiet = (LOCK_SPREAD_PS / 2 - 3.0) * np.array([1.0, -1.0] * 50)
    assert settle.settled_at(quiet, bound=10, window=32) == 0


def test_settled_at_finds_the_end_of_a_hunt():
    hunt = 25.0 * np.array([1.0, -1.0] * 20)
    quiet = 2.0 * np.array([1.0, -1.0] * 30)
    assert settle.settled_at(np.concatenate([hunt, quiet]), bound=10, window=32) == hunt.size


def test_settled_at_spread_bound_can_be_given():
    record = 8.0 * np.array([1.0, -1.0] * 50)
    assert settle.settled_at(record, bound=10, window=32, spread=20.0) == 0
    assert settle.settled_at(record, bound=10, window=32, spread=12.0) is None


def test_settled_at_missing_edge_in_the_tail_is_not_settled():
    record = np.zeros(64)
    record[-3] = np.nan
    assert settle.settled_at(record, bound=10, window=32) is None
