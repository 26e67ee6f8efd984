import numpy as np

from measure.bench import report, run_folder
from measure.plateaus import plateaus
from measure.rings import mean_frequency, ring_frequency, traced_outputs
from measure.waves import read_wrdata

AFTER_STEP = 20e-9

# a frequency needs an interval; the one centred on each instant is 10 ns long, about one cycle
# of the lower ring at full scale at tt and less than half of one at ff_1v62_m40, where that ring
# runs slowest; the cycle count is interpolated between the six phase steps, so the interval may
# be shorter than a cycle, and its mean sits at or above the value at the centre while the error decays
HALF_WIDTH = 5e-9


def main():
    folder = run_folder()
    waves = read_wrdata(folder / "phases.txt")
    trace = read_wrdata(folder / "input.txt")
    found = plateaus(trace["time"], trace["diff"], settle=0, guard=0)
    if len(found) != 2 or not found[0][0] < 0 < found[1][0]:
        raise SystemExit(f"expected one rising step of the input, found levels {[level for level, _, _ in found]}")
    # the last sample at the old level is where the 100 ps edge starts
    step = found[0][2]
    end = found[1][2]

    rings = {name: traced_outputs(waves, name) for name in ("p", "n")}

    def average(start, stop):
        return ring_frequency(rings["p"], start, stop) - ring_frequency(rings["n"], start, stop)

    before = average(step - 150e-9, step - 5e-9)
    after = average(step + 100e-9, end - 5e-9)
    def around(delay):
        window = (step + delay - HALF_WIDTH, step + delay + HALF_WIDTH)
        return mean_frequency(rings["p"], *window) - mean_frequency(rings["n"], *window)

    report("error_pct", abs(around(AFTER_STEP) - after) / abs(after - before) * 100)
    report("swing_mhz", (after - before) / 1e6)
    for delay in (10e-9, 15e-9, 30e-9):
        report(f"error_{delay * 1e9:.0f}ns_pct", abs(around(delay) - after) / abs(after - before) * 100)


if __name__ == "__main__":
    main()
