import numpy as np

from measure.bench import report, run_folder
from measure.waves import crossings, read_wrdata

# zero, +125 mV and -125 mV in the deviation bench, each read until 5 ns before the next step
# zero is read from 180 ns after enable, once the bias and the rings have started, the others from 60 ns after their step
WINDOWS = ((200e-9, 285e-9), (350e-9, 435e-9), (500e-9, 580e-9))
PHASES = ("1", "2", "3", "1_b", "2_b", "3_b")

# the six outputs of a ring run at one frequency; an output that drops an edge in a window of
# about 25 cycles reads 4 % low, and the edges' own spread is far below 1 %
SPREAD = 0.01


def output_frequency(edges, start, stop, name):
    """Frequency of one output from its rising edges within [start, stop]."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 2:
        raise ValueError(f"{name}: {len(inside)} rising edges in [{start:.6g}, {stop:.6g}] s, at least 2 needed")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def ring_frequencies(waves, ring, threshold):
    """A ring's mean frequency over its six outputs, in each window."""
    time = waves["time"]
    if time[-1] < WINDOWS[-1][1]:
        raise ValueError(f"the record ends at {time[-1]:.6g} s, before the last window ends at {WINDOWS[-1][1]:.6g} s")
    frequencies = []
    for start, stop in WINDOWS:
        rates = []
        for phase in PHASES:
            name = f"v(ph_{ring}{phase})"
            if name not in waves:
                raise ValueError(f"{name} is not in the waveforms")
            rates.append(output_frequency(crossings(time, waves[name], threshold), start, stop, name))
        middle = float(np.median(rates))
        for phase, rate in zip(PHASES, rates):
            if abs(rate / middle - 1) > SPREAD:
                raise ValueError(f"v(ph_{ring}{phase}) runs at {rate / 1e6:.4g} MHz in [{start:.6g}, {stop:.6g}] s, "
                                 f"against {middle / 1e6:.4g} MHz for its ring, so it drops or adds edges")
        frequencies.append(float(np.mean(rates)))
    return frequencies


def deviation(zero, plus, minus):
    """The smaller deviation from the zero-input frequency at either input."""
    return min(abs(plus - zero), abs(minus - zero))


def ring_deviation(rings):
    """The smallest deviation over the rings, each given as its (zero, plus, minus) frequencies."""
    return min(deviation(*frequencies) for frequencies in rings.values())


def main():
    waves = read_wrdata(run_folder() / "phases.txt")
    if "time" not in waves or "v(vdd)" not in waves:
        raise SystemExit("phases.txt: time or v(vdd) is missing")
    threshold = float(np.median(waves["v(vdd)"])) / 2
    rings = {ring: ring_frequencies(waves, ring, threshold) for ring in ("p", "n")}
    report("ring_p_zero_mhz", rings["p"][0] / 1e6)
    report("ring_n_zero_mhz", rings["n"][0] / 1e6)
    report("ring_deviation_mhz", ring_deviation(rings) / 1e6)


if __name__ == "__main__":
    main()
