import numpy as np

from measure.bench import report, run_folder
from measure.plateaus import plateaus
from measure.rings import instantaneous_frequency, ring_frequency
from measure.waves import read_vcd, read_wrdata

AFTER_STEP = 20e-9


def main():
    folder = run_folder()
    waves = read_vcd(folder / "rings.vcd")
    trace = read_wrdata(folder / "input.txt")
    found = plateaus(trace["time"], trace["diff"], settle=0, guard=0)
    if len(found) != 2 or not found[0][0] < 0 < found[1][0]:
        raise SystemExit(f"expected one rising step of the input, found levels {[level for level, _, _ in found]}")
    # the last sample at the old level is where the 100 ps edge starts
    step = found[0][2]
    end = found[1][2]

    rings = {name: [waves[f"d_{name}{phase}"] for phase in (1, 2, 3)] for name in ("p", "n")}

    def average(start, stop):
        return ring_frequency(rings["p"], start, stop) - ring_frequency(rings["n"], start, stop)

    before = average(step - 150e-9, step - 5e-9)
    after = average(step + 100e-9, end - 5e-9)
    at = instantaneous_frequency(rings["p"], step + AFTER_STEP) - instantaneous_frequency(rings["n"], step + AFTER_STEP)

    report("error_pct", abs(at - after) / abs(after - before) * 100)
    report("swing_mhz", (after - before) / 1e6)
    for delay in (10e-9, 15e-9, 30e-9):
        moment = step + delay
        value = instantaneous_frequency(rings["p"], moment) - instantaneous_frequency(rings["n"], moment)
        report(f"error_{delay * 1e9:.0f}ns_pct", abs(value - after) / abs(after - before) * 100)


if __name__ == "__main__":
    main()
