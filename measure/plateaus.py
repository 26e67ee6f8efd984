import numpy as np


def plateaus(times, values, settle, guard, tolerance=1e-6):
    """(level, start, stop) of each stretch where the input holds one value.

    The window of each stretch begins settle after its first sample and ends guard
    before its last, so that edges of the stimulus stay out of it.
    """
    times = np.asarray(times, dtype=np.float64)
    values = np.asarray(values, dtype=np.float64)
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("an input trace needs two or more samples of time and value")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("an input trace holds a sample that is not a finite number")
    if np.any(np.diff(times) <= 0):
        raise ValueError("the times of an input trace do not increase")
    breaks = np.flatnonzero(np.abs(np.diff(values)) > tolerance) + 1
    found = []
    for first, last in zip(np.r_[0, breaks], np.r_[breaks, len(values)] - 1):
        start, stop = times[first] + settle, times[last] - guard
        if stop > start:
            found.append((float(np.mean(values[first:last + 1])), float(start), float(stop)))
    return found
