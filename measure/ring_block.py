import numpy as np

from measure.bench import report, run_folder
from measure.waves import read_wrdata

OUTPUTS = ("ph1", "ph2", "ph3", "ph1_b", "ph2_b", "ph3_b")


def crossings(times, values, level, rising):
    """Times at which a sampled waveform crosses level upward (rising) or downward, linearly interpolated."""
    times = np.asarray(times, dtype=np.float64)
    values = np.asarray(values, dtype=np.float64)
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("a waveform needs two or more samples of time and value")
    if np.any(np.diff(times) < 0):
        raise ValueError("sample times go backwards")

    # a breakpoint can be written twice at one time; the later sample stands
    kept = np.r_[np.diff(times) > 0, True]
    times, values = times[kept], values[kept]
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    if rising:
        index = index[above[index + 1]]
    else:
        index = index[~above[index + 1]]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + share * (times[index + 1] - times[index])


def edge_times(trace, start):
    """Rising and falling edge times of each buffered output after start, at the middle of its swing."""
    found = {}
    for name in OUTPUTS:
        if name not in trace:
            raise KeyError(f"buffer output {name} is not in the trace")
        values = trace[name][trace["time"] >= start]
        if len(values) < 2 or values.max() - values.min() < 0.5:
            raise ValueError(f"{name} does not toggle after {start:.6g} s")
        level = (values.max() + values.min()) / 2
        found[name] = tuple(edges[edges >= start] for edges in
                            (crossings(trace["time"], trace[name], level, rising) for rising in (True, False)))
    return found


def rising_steps(edges):
    """Intervals between successive rising edges of a ring's six buffered outputs, whole cycles only."""
    if len(edges) != 6:
        raise ValueError(f"a ring has six buffered outputs, {len(edges)} given")
    times = np.sort(np.concatenate([rising for rising, _ in edges.values()]))
    if len(times) < 13:
        raise ValueError(f"{len(times)} rising edges, at least two cycles are needed")

    # whole cycles, so that unequal steps do not bias the mean
    steps = np.diff(times)
    return steps[:len(steps) // 6 * 6]


def step_ratio(steps):
    """Largest phase step over the mean of the steps."""
    steps = np.asarray(steps, dtype=np.float64)
    if len(steps) == 0 or np.any(steps <= 0):
        raise ValueError("phase steps must be positive and there must be at least one")
    return float(steps.max() / steps.mean())


def shortest_pulses(edges):
    """Shortest whole high pulse and shortest whole low pulse over the outputs."""
    high, low = [], []
    for name, (rising, falling) in edges.items():
        if len(rising) < 2 or len(falling) < 2:
            raise ValueError(f"{name}: too few edges for a whole pulse")
        for first, second, pulses in ((rising, falling, high), (falling, rising, low)):
            following = np.searchsorted(second, first, side="right")
            whole = following < len(second)
            pulses.extend(second[following[whole]] - first[whole])
    return float(min(high)), float(min(low))


def main():
    folder = run_folder()
    runs = sorted(folder.glob("ring_*ua.txt"), key=lambda path: float(path.stem[5:-2]))
    if len(runs) < 2:
        raise SystemExit(f"{len(runs)} ring currents were simulated, at least two are needed")
    worst_ratio, worst_high, worst_low = 0.0, np.inf, np.inf
    points = []
    for path in runs:
        current = float(path.stem[5:-2])
        trace = read_wrdata(path)

        # the first 40% of each record holds the start
        edges = edge_times(trace, 0.4 * trace["time"][-1])
        steps = rising_steps(edges)
        ratio = step_ratio(steps)
        high, low = shortest_pulses(edges)
        frequency = 1 / (6 * steps.mean())
        report(f"f_{current:g}ua_mhz", frequency / 1e6)
        report(f"step_ratio_{current:g}ua", ratio)
        points.append((current, frequency))
        worst_ratio = max(worst_ratio, ratio)
        worst_high, worst_low = min(worst_high, high), min(worst_low, low)
    report("step_ratio", worst_ratio)
    report("pulse_high_ns", worst_high * 1e9)
    report("pulse_low_ns", worst_low * 1e9)
    (first_current, first_frequency), (last_current, last_frequency) = points[0], points[-1]
    report("mhz_per_ua", (last_frequency - first_frequency) / (last_current - first_current) / 1e6)


if __name__ == "__main__":
    main()
