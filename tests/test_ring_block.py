import numpy as np
import pytest

from measure.ring_block import OUTPUTS, crossings, edge_times, rising_steps, shortest_pulses, step_ratio

# rising edges of the six outputs in cycles, one phase step apart
STEP = {"ph1": 0, "ph2_b": 1, "ph3": 2, "ph1_b": 3, "ph2": 4, "ph3_b": 5}


def trapezoid(times, rise_at, high_for, period, edge=50e-12, swing=1.8):
    """A clock of the given period, rising at rise_at with edges of the given length."""
    phase = np.mod(times - rise_at, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - high_for) / edge, 0, 1)
    return swing * (up - down)


def ring_trace(frequency, duty=0.5, cycles=12, steps=None, samples=20000):
    period = 1 / frequency
    times = np.linspace(0, cycles * period, samples)
    rises = steps if steps is not None else {name: step / 6 * period for name, step in STEP.items()}
    trace = {"time": times}
    for name in OUTPUTS:
        trace[name] = trapezoid(times, 1e-9 + rises[name], duty * period, period)
    return trace


def test_crossings_of_a_ramp():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert crossings(times, values, 0.5, True) == pytest.approx([0.5])
    assert crossings(times, values, 0.5, False) == pytest.approx([3.5])
    assert crossings(times, values, 1.5, True) == pytest.approx([1.5])


def test_crossings_keep_the_later_of_two_samples_at_one_time():
    times = np.array([0.0, 1.0, 1.0, 2.0])
    values = np.array([0.0, 0.2, 0.6, 1.0])
    assert crossings(times, values, 0.5, True) == pytest.approx([0.5 / 0.6])


def test_crossings_refuse_backward_time_and_short_input():
    with pytest.raises(ValueError):
        crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, True)
    with pytest.raises(ValueError):
        crossings([0.0], [0.0], 0.5, True)
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, 1.0, 2.0], 0.5, True)


def test_equal_steps_give_ratio_one_and_the_frequency():
    frequency = 183e6
    edges = edge_times(ring_trace(frequency), 2e-9)
    steps = rising_steps(edges)
    assert step_ratio(steps) == pytest.approx(1.0, abs=1e-3)
    assert 1 / (6 * steps.mean()) == pytest.approx(frequency, rel=1e-3)


def test_alternating_steps_give_their_ratio():
    # the first review's ring: steps of 0.4 and 1.3 ns alternate
    period = 3 * (0.4e-9 + 1.3e-9)
    rises, time = {}, 0.0
    for name in sorted(STEP, key=STEP.get):
        rises[name] = time
        time += 0.4e-9 if STEP[name] % 2 == 0 else 1.3e-9
    edges = edge_times(ring_trace(1 / period, steps=rises), 2e-9)
    assert step_ratio(rising_steps(edges)) == pytest.approx(1.3 / 0.85, rel=1e-3)


def test_step_ratio_is_the_largest_over_the_mean_in_either_order():
    assert step_ratio([1.0, 2.0, 3.0]) == pytest.approx(1.5)
    assert step_ratio([3.0, 2.0, 1.0]) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        step_ratio([])
    with pytest.raises(ValueError):
        step_ratio([1.0, -1.0])


def test_shortest_pulses_follow_the_duty():
    frequency = 200e6
    edges = edge_times(ring_trace(frequency, duty=0.3), 2e-9)
    high, low = shortest_pulses(edges)
    assert high == pytest.approx(0.3 / frequency, rel=2e-3)
    assert low == pytest.approx(0.7 / frequency, rel=2e-3)

    # the other way round, so that high and low are not swapped
    edges = edge_times(ring_trace(frequency, duty=0.7), 2e-9)
    high, low = shortest_pulses(edges)
    assert high == pytest.approx(0.7 / frequency, rel=2e-3)
    assert low == pytest.approx(0.3 / frequency, rel=2e-3)


def test_one_short_pulse_is_found_among_long_ones():
    frequency = 200e6
    trace = ring_trace(frequency)
    times = trace["time"]
    notch = (times > 20e-9) & (times < 20.6e-9)
    trace["ph2"] = np.where(notch, 0.0, trace["ph2"])
    low = shortest_pulses(edge_times(trace, 2e-9))[1]
    assert low < 1e-9


def test_missing_or_dead_output_fails():
    trace = ring_trace(183e6)
    del trace["ph3_b"]
    with pytest.raises(KeyError):
        edge_times(trace, 2e-9)
    trace = ring_trace(183e6)
    trace["ph2"] = np.zeros_like(trace["ph2"])
    with pytest.raises(ValueError):
        edge_times(trace, 2e-9)


def test_too_few_cycles_fail():
    edges = edge_times(ring_trace(183e6, cycles=2), 2e-9)
    with pytest.raises(ValueError):
        rising_steps({name: (rising[:1], falling[:1]) for name, (rising, falling) in edges.items()})
    with pytest.raises(ValueError):
        rising_steps(dict(list(edges.items())[:5]))
