from dataclasses import dataclass

import numpy as np

from measure.waves import bus_at, edges

DOUT = [f"d_dout{bit}" for bit in range(9, -1, -1)]
M = [f"d_m{bit}" for bit in range(9, -1, -1)]
MODE = ["d_mode1", "d_mode0"]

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
