import numpy as np

from measure.waves import analog_wire, edges

# the buffered outputs of a ring, ph_X1 to ph_X3_b
OUTPUTS = ("1", "2", "3", "1_b", "2_b", "3_b")


def ring_outputs(waves, ring):
    """The six buffered outputs of ring p, n or t, as their digital nets d_X1 to d_X3_b."""
    names = [f"d_{ring}{output}" for output in OUTPUTS]
    missing = [name for name in names if name not in waves]
    if missing:
        raise KeyError(f"ring {ring}: {', '.join(missing)} not in the waveform")
    return [waves[name] for name in names]


def traced_outputs(waves, ring):
    """The six buffered outputs of ring p, n or t from their traces v(ph_X1) to v(ph_X3_b), read at half of v(vdd)."""
    if "time" not in waves or "v(vdd)" not in waves:
        raise KeyError("the traces lack time or v(vdd)")
    names = [f"v(ph_{ring}{output})" for output in OUTPUTS]
    missing = [name for name in names if name not in waves]
    if missing:
        raise KeyError(f"ring {ring}: {', '.join(missing)} not in the traces")
    threshold = float(np.median(waves["v(vdd)"])) / 2
    return [analog_wire(name, waves["time"], waves[name], threshold) for name in names]


def _check_outputs(outputs):
    if len(outputs) != len(OUTPUTS):
        raise ValueError(f"a ring has six buffered outputs, {len(outputs)} given")
    names = [signal.name for signal in outputs]
    if len(set(names)) != len(names):
        raise ValueError(f"a ring's outputs are given more than once: {names}")


def ring_frequency(outputs, start, stop):
    """Frequency of a ring from the rising edges of its six buffered outputs within [start, stop].

    Each output gives (edges - 1) / (last - first), and the six rates are averaged.
    Falling edges of the outputs are slow and carry no timing, so they are not read.
    """
    _check_outputs(outputs)
    if not stop > start:
        raise ValueError(f"window [{start:.6g}, {stop:.6g}] s is empty")

    rates = []
    for signal in outputs:
        times = edges(signal, True, start, stop)
        if len(times) < 2:
            raise ValueError(f"{signal.name}: {len(times)} rising edges in [{start:.6g}, {stop:.6g}] s, at least 2 needed")
        rates.append((len(times) - 1) / (times[-1] - times[0]))
    return float(np.mean(rates))


def highest_frequency(rings, windows):
    """Highest ring frequency over every ring and window.

    rings maps a name to its six outputs, windows is a list of (start, stop).
    Returns (frequency, name, window).
    """
    if not rings or not windows:
        raise ValueError("no rings or no windows to search")
    readings = [(ring_frequency(outputs, *window), name, tuple(window))
                for name, outputs in rings.items() for window in windows]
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


def cycle_count(outputs, time):
    """A ring's cycles at one instant, counted from the first rising edge of each output.

    Each of the six outputs gives an Akima curve of cycle count through its rising
    edges, so the count is continuous between edges.
    """
    from scipy.interpolate import Akima1DInterpolator

    _check_outputs(outputs)
    counts = []
    for signal in outputs:
        times = edges(signal, True)
        before = np.count_nonzero(times < time)
        if before < 2 or len(times) - before < 2:
            raise ValueError(f"{signal.name}: fewer than two rising edges on each side of {time:.6g} s")
        counts.append(float(Akima1DInterpolator(times, np.arange(len(times), dtype=np.float64))(time)))
    return float(np.mean(counts))


def mean_frequency(outputs, start, stop):
    """A ring's mean frequency over [start, stop], which may be shorter than a cycle."""
    if not stop > start:
        raise ValueError(f"window [{start:.6g}, {stop:.6g}] s is empty")
    return (cycle_count(outputs, stop) - cycle_count(outputs, start)) / (stop - start)
