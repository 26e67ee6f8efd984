import numpy as np
import pytest

from measure.rings import OUTPUTS, highest_frequency, ring_frequency, ring_outputs
from measure.waves import Signal, edges

# rising edges of the six outputs in cycles, one phase step apart
STEP = {"1": 0, "2_b": 1, "3": 2, "1_b": 3, "2": 4, "3_b": 5}


def output_signal(name, rising, falling):
    times = np.concatenate(([0.0], np.ravel(np.column_stack((rising, falling)))))
    values = np.array(["0"] + ["1", "0"] * len(rising))
    return Signal(name, times, values)


def ring(time_of_cycles, cycles, fall_after=0.4, prefix="ph"):
    """The six buffered outputs of a ring, which rise at their phase steps.

    Each output falls fall_after cycles after it rises, and may be given as a function
    of the cycle count to stand for the slow falling edges.
    """
    outputs = []
    for output in OUTPUTS:
        cycle = np.arange(cycles) + STEP[output] / 6
        late = fall_after(cycle) if callable(fall_after) else fall_after
        outputs.append(output_signal(f"{prefix}{output}", time_of_cycles(cycle), time_of_cycles(cycle + late)))
    return outputs


def steady(frequency, cycles=200, **options):
    return ring(lambda c: 1e-9 + c / frequency, cycles, **options)


def test_ideal_ring_is_exact():
    for frequency in (60e6, 183.4e6, 306e6):
        assert ring_frequency(steady(frequency), 20e-9, 145e-9) == pytest.approx(frequency, rel=1e-9)


def test_six_equal_steps():
    frequency = 183.4e6
    outputs = steady(frequency)
    window = (20e-9, 40e-9)
    rising = np.sort(np.concatenate([edges(signal, True, *window) for signal in outputs]))
    assert np.allclose(np.diff(rising), 1 / (6 * frequency), rtol=1e-9, atol=0)
    assert ring_frequency(outputs, *window) == pytest.approx(frequency, rel=1e-9)


def test_inverted_outputs_half_a_cycle_after_the_plain_ones():
    frequency = 183.4e6
    outputs = dict(zip(OUTPUTS, steady(frequency)))
    window = (20e-9, 145e-9)
    for plain in ("1", "2", "3"):
        rising = edges(outputs[plain], True, *window)
        inverted = edges(outputs[plain + "_b"], True, *window)
        following = inverted[np.searchsorted(inverted, rising[:-1])]
        assert np.allclose(following - rising[:-1], 0.5 / frequency, rtol=1e-9, atol=0)
    assert ring_frequency(list(outputs.values()), *window) == pytest.approx(frequency, rel=1e-9)


def test_factor_of_two():
    base = ring_frequency(steady(100e6), 20e-9, 145e-9)
    assert ring_frequency(steady(200e6), 20e-9, 145e-9) == pytest.approx(2 * base, rel=1e-9)
    assert base == pytest.approx(100e6, rel=1e-9)


def test_falling_edges_carry_no_timing():
    # falling edges that wander from 0.2 to 0.8 of a cycle after each rise leave the figure alone
    frequency = 183.4e6
    wandering = steady(frequency, fall_after=lambda cycle: 0.5 + 0.3 * np.sin(cycle))
    assert ring_frequency(wandering, 20e-9, 145e-9) == pytest.approx(frequency, rel=1e-9)


def test_every_output_counts():
    # six steady rates where no part of the set has the mean of the whole
    rates = 183.4e6 * (1 + np.array([0, 1, 2, 3, 4, 10]) * 1e-3)
    outputs = [ring(lambda c, rate=rate: 1e-9 + c / rate, 60)[index] for index, rate in enumerate(rates)]
    assert ring_frequency(outputs, 20e-9, 145e-9) == pytest.approx(np.mean(rates), rel=1e-9)


def test_missing_or_repeated_output_fails():
    outputs = steady(183.4e6)
    with pytest.raises(ValueError, match="six buffered outputs, 5 given"):
        ring_frequency(outputs[:5], 20e-9, 145e-9)
    with pytest.raises(ValueError, match="six buffered outputs, 3 given"):
        ring_frequency(outputs[:3], 20e-9, 145e-9)
    with pytest.raises(ValueError, match="more than once"):
        ring_frequency(outputs[:5] + outputs[:1], 20e-9, 145e-9)


def test_outputs_from_the_waveform():
    waves = {signal.name: signal for signal in steady(183.4e6, prefix="d_p")}
    assert [signal.name for signal in ring_outputs(waves, "p")] == ["d_p1", "d_p2", "d_p3", "d_p1_b", "d_p2_b", "d_p3_b"]
    del waves["d_p2_b"]
    with pytest.raises(KeyError, match="d_p2_b"):
        ring_outputs(waves, "p")
    with pytest.raises(KeyError, match="ring n"):
        ring_outputs(waves, "n")


def test_stopped_or_unknown_output_fails():
    outputs = steady(183.4e6)
    with pytest.raises(ValueError, match="at least 2 needed"):
        ring_frequency(outputs, 20e-9, 25e-9)

    # a stuck output among five running ones
    stuck = outputs[:3] + [Signal("ph1_b", np.array([0.0]), np.array(["1"]))] + outputs[4:]
    with pytest.raises(ValueError, match="ph1_b: 0 rising edges"):
        ring_frequency(stuck, 20e-9, 145e-9)

    values = outputs[0].values.copy()
    values[10] = "x"
    unknown = [Signal(outputs[0].name, outputs[0].times, values)] + outputs[1:]
    with pytest.raises(ValueError, match="value is x"):
        ring_frequency(unknown, 20e-9, 145e-9)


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


def test_highest_frequency_of_unequal_rings_in_both_orders():
    rings = {"p": steady(250e6), "n": steady(251e6)}
    for order in (["p", "n"], ["n", "p"]):
        frequency, name, _ = highest_frequency({key: rings[key] for key in order}, [(20e-9, 145e-9)])
        assert (frequency, name) == (pytest.approx(251e6, rel=1e-9), "n")
