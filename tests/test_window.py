import math

import numpy as np
import pytest

from measure.window import expected_m, start_half_cycles, window_half_cycles, window_ns


def steps_within_one(timer_hz):
    m = expected_m(timer_hz)
    return range(math.ceil(m - 1), math.floor(m + 1) + 1)


def test_known_counts():
    assert start_half_cycles(220) == 8
    assert window_half_cycles(220) == 46
    assert window_half_cycles(180) == 38
    assert expected_m(183e6) == pytest.approx(219.6, rel=1e-12)
    assert window_ns(220, 183e6) == pytest.approx(46 / 366e6 * 1e9, rel=1e-12)


def test_plan_corners():
    for timer_hz in (155e6, 183e6, 217e6):
        for m in steps_within_one(timer_hz):
            assert abs(window_ns(m, timer_hz) / 125 - 1) <= 0.015
            assert start_half_cycles(m) / (2 * timer_hz) >= 20e-9


@pytest.mark.xfail(strict=True, reason="L rounded to a half cycle with M one step high reaches +1.74% (153.3 MHz, M = 185, L = 39)")
def test_window_length_over_timer_range():
    for timer_hz in np.linspace(150e6, 250e6, 1001):
        for m in steps_within_one(timer_hz):
            assert abs(window_ns(m, timer_hz) / 125 - 1) <= 0.015, (timer_hz, m)


@pytest.mark.xfail(strict=True, reason="S is 19.89 ns when M is a multiple of 30 just under 6 f x 200 ns (150.8 MHz, M = 180, S = 6)")
def test_settling_over_timer_range():
    for timer_hz in np.linspace(150e6, 250e6, 1001):
        for m in steps_within_one(timer_hz):
            assert start_half_cycles(m) / (2 * timer_hz) >= 20e-9, (timer_hz, m)
