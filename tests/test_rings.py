import numpy as np
import pytest

from measure.rings import highest_frequency, ring_frequency
from measure.waves import Signal, edges


def phase_signal(name, rising, falling):
    times = np.concatenate(([0.0], np.ravel(np.column_stack((rising, falling)))))
    values = np.array(["0"] + ["1", "0"] * len(rising))
    return Signal(name, times, values)


def ring(time_of_cycles, cycles, falling_drift=0.0):
    """Three buffered phases, six edges a cycle. Phase k rises at k/3 cycle."""
    phases = []
    for k in range(3):
        cycle = np.arange(cycles)
        rising = time_of_cycles(cycle + k / 3)
        falling = time_of_cycles(cycle + k / 3 + 0.5) + cycle * falling_drift
        phases.append(phase_signal(f"phase{k}", rising, falling))
    return phases


def steady(frequency, cycles=200):
    return ring(lambda c: 1e-9 + c / frequency, cycles)


def inverted(phases):
    return [Signal(p.name, p.times, np.where(p.values == "1", "0", "1")) for p in phases]


def test_ideal_ring_is_exact():
    for frequency in (60e6, 183.4e6, 306e6):
        assert ring_frequency(steady(frequency), 20e-9, 145e-9) == pytest.approx(frequency, rel=1e-9)


def test_phase_order_and_spacing():
    frequency = 183.4e6
    phases = steady(frequency)
    window = (20e-9, 40e-9)
    all_edges = np.sort(np.concatenate([edges(p, rising, *window) for p in phases for rising in (True, False)]))
    assert np.allclose(np.diff(all_edges), 1 / (6 * frequency), rtol=1e-9, atol=0)


def test_rising_and_falling_both_count():
    # falling edges drift later every cycle, so the two kinds give different rates
    period = 1 / 183.4e6
    drift = 20e-12
    phases = ring(lambda cycles: 1e-9 + cycles * period, 30, falling_drift=drift)
    window = (0.5e-9, 140e-9)
    expected = (1 / period + 1 / (period + drift)) / 2
    assert ring_frequency(phases, *window) == pytest.approx(expected, rel=1e-9)
    assert abs(expected * period - 1) > 1e-3


def test_lost_falling_edges_fail():
    # falling changes written as 1 leave one rising edge and no falling edge
    phases = steady(183.4e6)
    only_rising = [Signal(p.name, p.times, np.where(np.arange(len(p.values)) > 0, "1", "0")) for p in phases]
    with pytest.raises(ValueError, match="1 rising edges .* at least 2 needed"):
        ring_frequency(only_rising, 0.0, 145e-9)


def test_swapped_polarity_moves_edges_not_frequency():
    frequency = 183.4e6
    phases = steady(frequency)
    swapped = inverted(phases)
    window = (20e-9, 145e-9)
    assert ring_frequency(swapped, *window) == pytest.approx(frequency, rel=1e-9)
    assert np.array_equal(edges(swapped[0], True, *window), edges(phases[0], False, *window))
    assert abs(edges(swapped[0], True, *window)[0] - edges(phases[0], True, *window)[0]) == pytest.approx(0.5 / frequency, rel=1e-9)


def test_too_few_edges():
    with pytest.raises(ValueError, match="at least 2 needed"):
        ring_frequency(steady(183.4e6), 20e-9, 25e-9)
    stopped = [Signal(f"phase{k}", np.array([0.0]), np.array(["0"])) for k in range(3)]
    with pytest.raises(ValueError, match="0 rising edges"):
        ring_frequency(stopped, 20e-9, 145e-9)
    with pytest.raises(ValueError, match="three phases"):
        ring_frequency(steady(183.4e6)[:2], 20e-9, 145e-9)


def test_unknown_phase_in_window():
    phases = steady(183.4e6)
    first = phases[0]
    values = first.values.copy()
    values[10] = "x"
    phases[0] = Signal(first.name, first.times, values)
    with pytest.raises(ValueError, match="value is x"):
        ring_frequency(phases, 20e-9, 145e-9)


def test_highest_frequency_in_any_order():
    def stepped(before, after):
        return ring(lambda c: np.where(c < before * 400e-9, c / before, 400e-9 + (c - before * 400e-9) / after), 200)

    rings = {"p": stepped(250e6, 306e6), "n": stepped(116e6, 60e6)}
    windows = [(100e-9, 225e-9), (500e-9, 625e-9)]
    for ring_order in (["p", "n"], ["n", "p"]):
        for window_order in (windows, windows[::-1]):
            frequency, name, window = highest_frequency({key: rings[key] for key in ring_order}, window_order)
            assert frequency == pytest.approx(306e6, rel=1e-9)
            assert (name, window) == ("p", windows[1])
