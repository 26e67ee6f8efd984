import numpy as np
import pytest

from measure.plateaus import plateaus

NS = 1e-9


def in_ns(found):
    return [(round(level, 12), round(start / NS, 6), round(stop / NS, 6)) for level, start, stop in found]


def test_step_with_settle_and_guard():
    times = np.arange(11) * NS
    values = [-0.05] * 5 + [0.05] * 6
    assert in_ns(plateaus(times, values, settle=1 * NS, guard=0.5 * NS)) == [(-0.05, 1.0, 3.5), (0.05, 6.0, 9.5)]


def test_sample_on_the_edge_is_dropped():
    # linearize can leave one sample halfway up a 100 ps step
    times = np.arange(11) * NS
    values = [0.125] * 5 + [0.0] + [-0.125] * 5
    assert in_ns(plateaus(times, values, settle=0, guard=0)) == [(0.125, 0.0, 4.0), (-0.125, 6.0, 10.0)]


def test_short_stretches_are_dropped():
    times = np.arange(14) * NS
    values = [0.0] * 4 + [0.01] * 2 + [0.02] * 3 + [0.03] * 5
    found = plateaus(times, values, settle=1.2 * NS, guard=0.7 * NS)
    assert in_ns(found) == [(0.0, 1.2, 2.3), (0.02, 7.2, 7.3), (0.03, 10.2, 12.3)]


def test_levels_in_time_order_both_ways():
    times = np.arange(12) * NS
    rising = [-0.1] * 4 + [0.0] * 4 + [0.1] * 4
    assert [level for level, _, _ in plateaus(times, rising, 0, 0)] == [-0.1, 0.0, 0.1]
    assert [level for level, _, _ in plateaus(times, rising[::-1], 0, 0)] == [0.1, 0.0, -0.1]


def test_changes_below_tolerance_hold_one_level():
    times = np.arange(6) * NS
    values = 0.0625 + np.array([0, 2, -2, 1, -1, 0]) * 1e-7
    assert in_ns(plateaus(times, values, 0, 0)) == [(0.0625, 0.0, 5.0)]


def test_short_or_mismatched_trace_fails():
    with pytest.raises(ValueError, match="two or more samples"):
        plateaus([0.0], [0.1], 0, 0)
    with pytest.raises(ValueError, match="two or more samples"):
        plateaus(np.arange(4) * NS, [0.1] * 3, 0, 0)
    with pytest.raises(ValueError):
        plateaus(np.arange(3) * NS, ["0.1", "x", "0.1"], 0, 0)


@pytest.mark.parametrize("where, value", [("value", np.nan), ("value", np.inf), ("time", np.nan)])
def test_non_finite_sample_fails(where, value):
    times = np.arange(6) * NS
    values = np.full(6, 0.1)
    if where == "time":
        times[-1] = value
    else:
        values[2:4] = value
    with pytest.raises(ValueError):
        plateaus(times, values, 0, 0)


def test_time_going_back_fails():
    times = np.r_[np.arange(5), np.arange(5)] * NS
    values = [0.1] * 10
    with pytest.raises(ValueError):
        plateaus(times, values, 0, 0)
