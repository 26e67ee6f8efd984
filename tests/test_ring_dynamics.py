import numpy as np
import pytest

from measure.rings import OUTPUTS, mean_frequency, oscillation_start
from measure.waves import Signal

NS = 1e-9


def output_signal(name, rising, falling):
    times = np.concatenate(([0.0], np.ravel(np.column_stack((rising, falling)))))
    return Signal(name, times, np.array(["0"] + ["1", "0"] * len(rising)))


def ring(rising_time, cycles, falling_time=None):
    """Six buffered outputs; output k rises at cycle count n + k/6 + 0.1 and falls 0.4 cycle later."""
    count = np.arange(cycles, dtype=np.float64)
    falling_time = falling_time or rising_time
    return [output_signal(f"ph{output}", rising_time(k, count + k / 6 + 0.1), falling_time(k, count + k / 6 + 0.5))
            for k, output in enumerate(OUTPUTS)]


def starts(periods_ns, first=3.0):
    return (first + np.concatenate(([0.0], np.cumsum(periods_ns)))) * NS


# oscillation start

def test_start_follows_the_last_period_out_of_tolerance():
    # 6 ns is 20 % long; 5.45 ns and 4.6 ns lie inside the 10 % band around the final 5 ns
    periods = [20, 10, 5, 5, 6, 5, 5.45, 5, 4.6] + [5] * 8
    assert oscillation_start(starts(periods)) == pytest.approx(49 * NS, rel=1e-12)


def test_short_and_long_periods_both_count():
    late_short = [5, 5, 9, 5, 5, 4.4] + [5] * 8
    late_long = [5, 5, 4.4, 5, 5, 5.6] + [5] * 8
    assert oscillation_start(starts(late_short)) == pytest.approx(36.4 * NS, rel=1e-12)
    assert oscillation_start(starts(late_long)) == pytest.approx(33 * NS, rel=1e-12)


def test_steady_from_the_first_edge():
    assert oscillation_start(starts([5.2, 4.8] * 6)) == pytest.approx(3 * NS, rel=1e-12)


def test_final_period_is_the_median_of_the_last_eight():
    # the mean of the last eight, 5.17 ns, would put 4.55 ns out of tolerance
    assert oscillation_start(starts([9, 5, 4.55, 5] + [5.45] * 3 + [5] * 5)) == pytest.approx(12 * NS, rel=1e-12)

    # the median of every period would be the 7 ns of the start-up
    assert oscillation_start(starts([7] * 10 + [5] * 8)) == pytest.approx(73 * NS, rel=1e-12)


def test_too_few_or_disordered_edges_fail():
    assert oscillation_start(starts([5] * 9)) == pytest.approx(3 * NS, rel=1e-12)
    with pytest.raises(ValueError, match="9 rising edges, at least 10"):
        oscillation_start(starts([5] * 8))
    edges = starts([5] * 12)
    edges[[4, 5]] = edges[[5, 4]]
    with pytest.raises(ValueError, match="not in time order"):
        oscillation_start(edges)


def test_not_a_number_fails():
    edges = starts([5] * 12)
    edges[6] = np.nan
    with pytest.raises(ValueError):
        oscillation_start(edges)


# mean frequency on a ramp and over the six outputs

def test_linear_ramp():
    # the frequency rises linearly, so its mean over a window is its value at the window's centre
    f0, slope = 150e6, 1e15

    def time_of(k, count):
        return (np.sqrt(f0**2 + 2 * slope * count) - f0) / slope

    outputs = ring(time_of, 50)
    for centre in (37 * NS, 100 * NS, 162.5 * NS):
        mean = mean_frequency(outputs, centre - 5 * NS, centre + 5 * NS)
        assert mean == pytest.approx(f0 + slope * centre, rel=1e-5)


def test_every_output_counts():
    # six steady rates, one per output, where no part of the set has the mean of the whole
    rates = 200e6 * (1 + np.array([0, 1, 2, 3, 4, 10]) * 1e-4)
    outputs = ring(lambda k, count: count / rates[k], 40)
    assert mean_frequency(outputs, 95 * NS, 105 * NS) == pytest.approx(np.mean(rates), rel=1e-6)
    with pytest.raises(ValueError, match="six buffered outputs, 5 given"):
        mean_frequency(outputs[:5], 95 * NS, 105 * NS)


def test_falling_edges_carry_no_timing():
    # falling edges that wander by 0.3 of a period would move a mean that read them by 10%
    period = 5 * NS
    outputs = ring(lambda k, count: count * period, 40, falling_time=lambda k, count: count * period + 0.3 * period * np.cos(count))
    assert mean_frequency(outputs, 50.3 * NS, 61.1 * NS) == pytest.approx(200e6, rel=1e-9)


# mean frequency over part of a cycle

def test_mean_frequency_of_a_steady_ring_is_exact_within_a_cycle():
    period = 4 * NS
    outputs = ring(lambda k, count: count * period, 40)
    assert mean_frequency(outputs, 50.3 * NS, 51.1 * NS) == pytest.approx(250e6, rel=1e-9)


def test_mean_frequency_follows_a_step_in_the_middle_of_the_window():
    # 100 MHz until 100 ns, then 200 MHz: a 10 ns window centred on the step holds 1.5 cycles
    def time_of(k, count):
        return np.where(count <= 10, count * 10 * NS, 100 * NS + (count - 10) * 5 * NS)

    outputs = ring(time_of, 40)
    assert mean_frequency(outputs, 120 * NS, 130 * NS) == pytest.approx(200e6, rel=1e-6)
    assert mean_frequency(outputs, 40 * NS, 60 * NS) == pytest.approx(100e6, rel=1e-6)
    assert mean_frequency(outputs, 95 * NS, 105 * NS) == pytest.approx(150e6, rel=0.05)


def test_mean_frequency_needs_edges_on_both_sides():
    period = 4 * NS
    outputs = ring(lambda k, count: count * period, 10)
    with pytest.raises(ValueError, match="fewer than two rising edges"):
        mean_frequency(outputs, 1 * NS, 2 * NS)
    with pytest.raises(ValueError, match="empty"):
        mean_frequency(outputs, 20 * NS, 20 * NS)
