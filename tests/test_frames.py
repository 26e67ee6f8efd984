import numpy as np
import pytest

from measure.frames import Conversion, clock_edges, conversions, group, held_m, window_of, windows
from measure.waves import Signal

PERIOD = 200e-9
NS = 1e-9


def wire(name, changes, initial="0"):
    times = [0.0] + [time for time, _ in changes]
    values = [initial] + [value for _, value in changes]
    return Signal(name, np.array(times), np.array(values))


def msb_first(prefix):
    return [f"{prefix}{bit}" for bit in range(9, -1, -1)]


def bus(names_msb_first, changes):
    width = len(names_msb_first)
    return {name: wire(name, [(time, str((value >> (width - 1 - position)) & 1)) for time, value in changes])
            for position, name in enumerate(names_msb_first)}


def clock(cycles=8):
    changes = []
    for cycle in range(1, cycles + 1):
        changes += [(cycle * PERIOD, "1"), (cycle * PERIOD + PERIOD / 2, "0")]
    return wire("d_clk", changes)


def frames(results, modes=(), cycles=8, dout_delay=0.0):
    """Clock from 200 ns, a 5.5 ns valid pulse and a new dout at each (time, dout) result."""
    pulses = []
    for time, _ in results:
        pulses += [(time, "1"), (time + 5.5 * NS, "0")]
    waves = {"d_clk": clock(cycles), "d_valid": wire("d_valid", pulses)}
    waves.update(bus(msb_first("d_dout"), [(time + dout_delay, value) for time, value in results]))
    waves.update(bus(["d_mode1", "d_mode0"], list(modes)))
    return waves


def summary(found):
    return [(round(c.sample / NS, 6), round(c.valid / NS, 6), c.dout, c.mode) for c in found]


# conversions

def test_signed_results_with_their_samples_and_modes():
    # dout settles 1 ns after valid rises, and the mode pins change at falling clock edges
    results = [(576 * NS, 5), (776 * NS, -3), (976 * NS, -512)]
    modes = [(300 * NS, 1), (500 * NS, 2)]
    found = conversions(frames(results, modes, dout_delay=1 * NS))
    assert summary(found) == [(400, 576, 5, 0), (600, 776, -3, 1), (800, 976, -512, 2)]


def test_late_result_keeps_its_own_sample():
    # a slow timer puts valid 60 ns after the next clock edge, which is too close to be the sample
    found = conversions(frames([(860 * NS, 7), (1060 * NS, -7)]))
    assert summary(found) == [(600, 860, 7, 0), (800, 1060, -7, 0)]


def test_most_positive_and_negative_results():
    found = conversions(frames([(576 * NS, 511), (776 * NS, -1), (976 * NS, 0)]))
    assert [c.dout for c in found] == [511, -1, 0]


def test_clock_needs_three_edges():
    assert clock_edges({"d_clk": clock(3)}) == pytest.approx([200 * NS, 400 * NS, 600 * NS], rel=1e-12)
    with pytest.raises(ValueError, match="only 2 rising edges"):
        clock_edges({"d_clk": clock(2)})
    with pytest.raises(ValueError, match="only 2 rising edges"):
        conversions(frames([(376 * NS, 1)], cycles=2))


def test_result_without_a_sample_fails():
    with pytest.raises(ValueError, match="no clock edge before it"):
        conversions(frames([(250 * NS, 1)]))


def test_unknown_or_missing_bits_fail():
    waves = frames([(576 * NS, 5)])
    bit = waves["d_dout3"]
    waves["d_dout3"] = Signal(bit.name, np.append(bit.times, 590 * NS), np.append(bit.values, "x"))
    with pytest.raises(ValueError, match="d_dout3: value is x"):
        conversions(waves)

    waves = frames([(576 * NS, 5)])
    del waves["d_mode0"]
    with pytest.raises(KeyError, match="d_mode0"):
        conversions(waves)


# held m

def test_held_m_is_unsigned_and_read_at_the_instant():
    waves = bus(msb_first("d_m"), [(450 * NS, 600), (900 * NS, 218)])
    assert held_m(waves, 899 * NS) == 600
    assert held_m(waves, 900 * NS) == 218
    assert held_m(waves, 2000 * NS) == 218


# group

def test_group_keeps_the_last_four_in_order_of_first_appearance():
    items = [("b", 1), ("a", 2), ("b", 3), ("a", 4), ("b", 5), ("a", 6), ("b", 7), ("a", 8), ("b", 9), ("a", 10)]

    def values(groups):
        return {name: [value for _, value in members] for name, members in groups.items()}

    forward = group(items, key=lambda item: item[0])
    assert list(forward) == ["b", "a"]
    assert values(forward) == {"b": [3, 5, 7, 9], "a": [4, 6, 8, 10]}

    backward = group(items[::-1], key=lambda item: item[0])
    assert list(backward) == ["a", "b"]
    assert values(backward) == {"a": [8, 6, 4, 2], "b": [7, 5, 3, 1]}


def test_short_group_fails_in_either_place():
    full = [("a", value) for value in range(6)]
    short = [("b", value) for value in range(3)]
    for items in (full + short, short + full):
        with pytest.raises(ValueError, match="'b': 3"):
            group(items, key=lambda item: item[0])
    assert len(group(short, key=lambda item: item[0], count=3)["b"]) == 3


# windows

TIMER = 5.5 * NS
LAG = 4e-12


def timer(name, first, cycles=80):
    """A timer output that rises every TIMER from first and falls a fifth of a period later."""
    changes = []
    for cycle in range(cycles):
        changes += [(first + cycle * TIMER, "1"), (first + cycle * TIMER + 0.2 * TIMER, "0")]
    return wire(name, changes)


def marked(pulses, timer_first=3 * NS):
    """d_t1 and d_t1_b, with d_window high LAG after the timer edges numbered in half cycles."""
    changes = []
    for rise, fall in pulses:
        changes += [(timer_first + rise * TIMER / 2 + LAG, "1"), (timer_first + fall * TIMER / 2 + LAG, "0")]
    return {"d_t1": timer("d_t1", timer_first), "d_t1_b": timer("d_t1_b", timer_first + TIMER / 2),
            "d_window": wire("d_window", changes)}


def test_windows_start_two_timer_cycles_before_their_marks():
    # an odd start and an even stop, then the reverse, 45 half cycles long
    found = windows(marked([(9, 54), (70, 115)]))
    assert len(found) == 2
    first, second = found
    assert first.rise == pytest.approx(3 * NS + 9 * TIMER / 2 + LAG, abs=1e-15)
    assert first.start == pytest.approx(3 * NS + 9 * TIMER / 2 - 2 * TIMER, abs=1e-15)
    assert first.stop == pytest.approx(3 * NS + 54 * TIMER / 2 - 2 * TIMER, abs=1e-15)
    assert second.start == pytest.approx(3 * NS + 70 * TIMER / 2 - 2 * TIMER, abs=1e-15)
    for frame in found:
        assert frame.marked == pytest.approx(45 * TIMER / 2, abs=1e-15)
        assert frame.length == pytest.approx(45 * TIMER / 2, abs=1e-15)


def test_window_lengths_follow_each_edge():
    short, long = windows(marked([(9, 50), (60, 111)]))
    assert (short.marked / TIMER, long.marked / TIMER) == pytest.approx((20.5, 25.5), rel=1e-9)
    assert (short.length / TIMER, long.length / TIMER) == pytest.approx((20.5, 25.5), rel=1e-9)


def test_unfinished_last_window_and_leading_fall_are_left_out():
    waves = marked([(9, 54), (70, 115)])
    waves["d_window"] = wire("d_window", [(2 * NS, "0"), *zip(waves["d_window"].times[1:], waves["d_window"].values[1:]),
                                          (3 * NS + 130 * TIMER / 2 + LAG, "1")], initial="1")
    assert [round(frame.marked / TIMER, 6) for frame in windows(waves)] == [22.5, 22.5]


def test_window_off_a_rising_timer_edge_fails():
    # on a falling edge of d_t1, a fifth of a period after its rise
    waves = marked([(9, 54)])
    window = waves["d_window"]
    moved = window.times.copy()
    moved[2] = 3 * NS + 27 * TIMER + 0.2 * TIMER + LAG
    waves["d_window"] = Signal("d_window", moved, window.values)
    with pytest.raises(ValueError, match="does not follow exactly one rising edge"):
        windows(waves)

    # or too late after a rising edge
    moved = window.times.copy()
    moved[1] += 60e-12
    waves["d_window"] = Signal("d_window", moved, window.values)
    with pytest.raises(ValueError, match="does not follow exactly one rising edge"):
        windows(waves)


def test_window_too_early_fails():
    with pytest.raises(ValueError, match="fewer than two d_t1_b cycles"):
        windows(marked([(3, 50)]))
    with pytest.raises(ValueError, match="fewer than two d_t1 cycles"):
        windows(marked([(2, 50)]))


def test_missing_window_or_timer_fails():
    with pytest.raises(ValueError, match="no complete window"):
        windows(marked([]))
    for name in ("d_window", "d_t1", "d_t1_b"):
        waves = marked([(9, 54)])
        del waves[name]
        with pytest.raises(KeyError, match=name):
            windows(waves)


def test_window_of_a_conversion_is_the_last_to_close_before_its_result():
    frames = windows(marked([(9, 54), (80, 125)]))
    late = Conversion(sample=40 * NS, valid=3 * NS + 135 * TIMER / 2, dout=1, mode=0)
    assert window_of(frames, late) == frames[1]
    early = Conversion(sample=0.0, valid=3 * NS + 60 * TIMER / 2, dout=1, mode=0)
    assert window_of(frames, early) == frames[0]


def test_conversion_without_its_window_fails():
    frames = windows(marked([(9, 54), (80, 125)]))
    with pytest.raises(ValueError, match="has no window after its sample"):
        window_of(frames, Conversion(sample=40 * NS, valid=3 * NS + 100 * TIMER / 2, dout=1, mode=0))
    with pytest.raises(ValueError, match="has no window after its sample"):
        window_of(frames, Conversion(sample=0.0, valid=3 * NS + 40 * TIMER / 2, dout=1, mode=0))
