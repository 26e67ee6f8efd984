import numpy as np

from measure.waves import edges


def ring_frequency(phase_signals, start, stop):
    """Frequency of a three-stage ring from its buffered phases within [start, stop].

    Each of the six edge kinds gives (edges - 1) / (last - first), and the
    six rates are averaged.
    """
    if len(phase_signals) != 3:
        raise ValueError(f"a ring has three phases, {len(phase_signals)} given")
    if not stop > start:
        raise ValueError(f"window [{start:.6g}, {stop:.6g}] s is empty")

    rates = []
    for signal in phase_signals:
        for rising in (True, False):
            times = edges(signal, rising, start, stop)
            if len(times) < 2:
                kind = "rising" if rising else "falling"
                raise ValueError(f"{signal.name}: {len(times)} {kind} edges in [{start:.6g}, {stop:.6g}] s, at least 2 needed")
            rates.append((len(times) - 1) / (times[-1] - times[0]))
    return float(np.mean(rates))


def highest_frequency(rings, windows):
    """Highest ring frequency over every ring and window.

    rings maps a name to its three phases, windows is a list of (start, stop).
    Returns (frequency, name, window).
    """
    if not rings or not windows:
        raise ValueError("no rings or no windows to search")
    readings = [(ring_frequency(phases, *window), name, tuple(window))
                for name, phases in rings.items() for window in windows]
    return max(readings, key=lambda reading: reading[0])


def oscillation_start(rising, tolerance=0.1, final_periods=8):
    """Time of the first rising edge from which every period lies within tolerance of the final period.

    The final period is the median of the last final_periods periods.
    """
    rising = np.asarray(rising, dtype=np.float64)
    if not np.all(np.isfinite(rising)):
        raise ValueError("an edge time is not a finite number")
    if len(rising) < final_periods + 2:
        raise ValueError(f"{len(rising)} rising edges, at least {final_periods + 2} needed to find a steady period")
    periods = np.diff(rising)
    if np.any(periods <= 0):
        raise ValueError("rising edges are not in time order")
    final = np.median(periods[-final_periods:])
    outside = np.flatnonzero(np.abs(periods - final) > tolerance * final)
    first = 0 if len(outside) == 0 else outside[-1] + 1
    return float(rising[first])


def cycle_count(phase_signals, time):
    """A ring's cycles at one instant, counted from its first edge of each kind.

    Each of the six edge kinds gives an Akima curve of cycle count through its
    edges, so the count is continuous between edges.
    """
    from scipy.interpolate import Akima1DInterpolator

    if len(phase_signals) != 3:
        raise ValueError(f"a ring has three phases, {len(phase_signals)} given")
    counts = []
    for signal in phase_signals:
        for rising in (True, False):
            times = edges(signal, rising)
            before = np.count_nonzero(times < time)
            if before < 2 or len(times) - before < 2:
                raise ValueError(f"{signal.name}: fewer than two edges on each side of {time:.6g} s")
            counts.append(float(Akima1DInterpolator(times, np.arange(len(times), dtype=np.float64))(time)))
    return float(np.mean(counts))


def mean_frequency(phase_signals, start, stop):
    """A ring's mean frequency over [start, stop], which may be shorter than a cycle."""
    if not stop > start:
        raise ValueError(f"window [{start:.6g}, {stop:.6g}] s is empty")
    return (cycle_count(phase_signals, stop) - cycle_count(phase_signals, start)) / (stop - start)
