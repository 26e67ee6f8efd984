from dataclasses import dataclass

import numpy as np

from measure.waves import bus_at, edges

DOUT = [f"d_dout{bit}" for bit in range(9, -1, -1)]
M = [f"d_m{bit}" for bit in range(9, -1, -1)]
MODE = ["d_mode1", "d_mode0"]

# the timer edges that take the even and odd samples
TIMER_EDGES = ("d_t1", "d_t1_b")

# d_window follows its timer edge through a bridge and the logic, a few ps
WINDOW_LAG = 50e-12

# the result of a frame comes well after its window ends and before the next
# frame's result, so the clock edge that sampled it is the last one at least
# this long before the valid pulse
SAMPLE_LEAD = 100e-9


@dataclass(frozen=True)
class Conversion:
    sample: float
    valid: float
    dout: int
    mode: int


@dataclass(frozen=True)
class Window:
    """One frame's count window.

    rise and fall are the edges of d_window, and start and stop the timer
    edges that took the start and end samples, two timer cycles earlier.
    """

    rise: float
    fall: float
    start: float
    stop: float

    @property
    def marked(self):
        return self.fall - self.rise

    @property
    def length(self):
        return self.stop - self.start


def clock_edges(waves):
    rising = edges(waves["d_clk"], rising=True)
    if len(rising) < 3:
        raise ValueError(f"the clock made only {len(rising)} rising edges")
    return rising


def conversions(waves):
    """Every result the logic flagged valid, with the clock edge that took its sample.

    The mode is the one latched at the frame before the sample, read from the mode
    pins three quarters of a period ahead of the sample, because the benches change
    mode only at falling clock edges.
    """
    clock = clock_edges(waves)
    period = float(np.median(np.diff(clock)))
    found = []
    for valid in edges(waves["d_valid"], rising=True):
        earlier = clock[clock <= valid - SAMPLE_LEAD]
        if len(earlier) == 0:
            raise ValueError(f"a result at {valid:.4g} s has no clock edge before it")
        sample = float(earlier[-1])
        read = valid + 0.1 * period
        dout = bus_at(waves, DOUT, read, signed=True)
        mode = bus_at(waves, MODE, sample - 0.75 * period)
        found.append(Conversion(sample, float(valid), dout, mode))
    return found


def held_m(waves, time):
    return bus_at(waves, M, time)


def group(items, key, count=4):
    """The last count items of each key value, in order of first appearance."""
    groups = {}
    for item in items:
        groups.setdefault(key(item), []).append(item)
    short = {name: len(members) for name, members in groups.items() if len(members) < count}
    if short:
        raise ValueError(f"fewer than {count} conversions for {short}")
    return {name: members[-count:] for name, members in groups.items()}


def _sample_edge(waves, time):
    """The timer edge that took the sample which a d_window edge at time marks."""
    latest = []
    for name in TIMER_EDGES:
        rising = edges(waves[name], rising=True)
        index = np.searchsorted(rising, time, side="right") - 1
        if index >= 0 and time - rising[index] <= WINDOW_LAG:
            latest.append((name, rising, index))
    if len(latest) != 1:
        raise ValueError(f"the d_window edge at {time:.6g} s does not follow exactly one rising edge of {' or '.join(TIMER_EDGES)}")
    name, rising, index = latest[0]
    if index < 2:
        raise ValueError(f"the d_window edge at {time:.6g} s has fewer than two {name} cycles before it")
    return float(rising[index - 2])


def windows(waves):
    """The count window of every frame, from the complete high pulses of d_window.

    The logic raises and drops d_window exactly two timer cycles after the edge
    of ph_t1 or ph_t1_b that took each sample, on an edge of the same output,
    so each sample edge is the second rising edge before the one that d_window
    follows.
    """
    rising = edges(waves["d_window"], rising=True)
    falling = edges(waves["d_window"], rising=False)
    falling = falling[falling > rising[0]] if len(rising) else falling
    found = []
    for rise, fall in zip(rising, falling):
        found.append(Window(float(rise), float(fall), _sample_edge(waves, rise), _sample_edge(waves, fall)))
    if not found:
        raise ValueError("d_window marked no complete window")
    return found


def window_of(frames, conversion):
    """The window whose counts gave a conversion, the last to close before its result."""
    closed = [frame for frame in frames if frame.fall < conversion.valid]
    if not closed or closed[-1].start <= conversion.sample:
        raise ValueError(f"the result at {conversion.valid:.6g} s has no window after its sample at {conversion.sample:.6g} s")
    return closed[-1]
