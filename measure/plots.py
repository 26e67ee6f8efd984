"""Plots of the main curves for the datasheet, from runs of the linearity, settling and startup benches."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure.linearity_bench import GUARD, SETTLE, STARTED
from measure.plateaus import plateaus
from measure.rings import mean_frequency, ring_frequency, traced_outputs
from measure.startup import starts_of
from measure.waves import edges, read_vcd, read_wrdata


def run_of(root, bench, corner):
    """The newest run folder of a bench at a corner, from a sign-off run or a signoff sim."""
    found = sorted(Path(root).glob(f"topvcoq*/spec/{bench}/{corner}"), key=lambda path: path.stat().st_mtime)
    if not found:
        raise SystemExit(f"no run of bench {bench} at {corner} under {root}")
    return found[-1]


def rings_of(waves, names=("p", "n")):
    return {name: traced_outputs(waves, name) for name in names}


def linearity(root, corners, output):
    figure, (transfer, error) = plt.subplots(2, 1, figsize=(5, 5), sharex=True)
    for corner in corners:
        folder = run_of(root, "linearity", corner)
        rings = rings_of(read_wrdata(folder / "phases.txt"))
        trace = read_wrdata(folder / "input.txt")
        points = []
        for level, start, stop in plateaus(trace["time"], trace["diff"], settle=SETTLE, guard=GUARD):
            start = max(start, STARTED)
            points.append((level, ring_frequency(rings["p"], start, stop) - ring_frequency(rings["n"], start, stop)))
        vin, fdiff = np.array(points).T
        fit = np.polyfit(vin, fdiff, 1)
        span = np.polyval(fit, vin.max()) - np.polyval(fit, vin.min())
        transfer.plot(vin * 1e3, fdiff / 1e6, marker=".", label=corner)
        error.plot(vin * 1e3, (fdiff - np.polyval(fit, vin)) / span * 100, marker=".", label=corner)
    transfer.set_ylabel("fP - fN (MHz)")
    error.set_ylabel("deviation from best fit (% of span)")
    error.set_xlabel("differential input (mV)")
    transfer.legend(fontsize=7)
    transfer.grid(True)
    error.grid(True)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def settling(root, corners, output):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in corners:
        folder = run_of(root, "settling", corner)
        rings = rings_of(read_wrdata(folder / "phases.txt"))
        trace = read_wrdata(folder / "input.txt")
        found = plateaus(trace["time"], trace["diff"], settle=0, guard=0)
        step, end = found[0][2], found[1][2]
        before = ring_frequency(rings["p"], step - 150e-9, step - 5e-9) - ring_frequency(rings["n"], step - 150e-9, step - 5e-9)
        after = ring_frequency(rings["p"], step + 100e-9, end - 5e-9) - ring_frequency(rings["n"], step + 100e-9, end - 5e-9)
        delays = np.arange(6e-9, 80e-9, 1e-9)
        error = [abs(mean_frequency(rings["p"], step + d - 5e-9, step + d + 5e-9)
                     - mean_frequency(rings["n"], step + d - 5e-9, step + d + 5e-9) - after) / abs(after - before) * 100
                 for d in delays]
        axis.semilogy(delays * 1e9, np.maximum(error, 1e-3), label=corner)
    axis.axhline(0.5, color="grey", linestyle="--")
    axis.axvline(20, color="grey", linestyle=":")
    axis.set_xlabel("time after a -125 to +125 mV step (ns)")
    axis.set_ylabel("error (% of swing)")
    axis.legend(fontsize=7)
    axis.grid(True, which="both")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def startup(root, corner, output):
    folder = run_of(root, "startup", corner)
    waves = read_vcd(folder / "startup.vcd")
    enabled, disabled, restarted = starts_of(waves)
    figure, axis = plt.subplots(figsize=(5, 3))
    for start, stop, style, state in ((enabled, disabled, "-", "power-up"), (restarted, None, "--", "restart")):
        for name, colour in (("p", "C0"), ("n", "C1"), ("t", "C2")):
            rising = edges(waves[f"d_{name}1"], rising=True, start=start, stop=stop)
            axis.plot((rising[1:] - start) * 1e9, 1e-6 / np.diff(rising), style, color=colour, marker=".",
                      label=f"ring {name}, {state}")
    axis.set_xlabel("time after enable (ns)")
    axis.set_ylabel("cycle frequency (MHz)")
    axis.legend(fontsize=7)
    axis.grid(True)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    root, output = Path(sys.argv[1]), Path(sys.argv[2])
    output.mkdir(parents=True, exist_ok=True)
    corners = ["tt", "ss_1v62_m40", "ss_1v98_85", "ff_1v62_m40", "ff_1v98_85"]
    linearity(root, corners, output / "linearity.png")
    settling(root, corners, output / "settling.png")
    startup(root, "tt", output / "startup.png")


if __name__ == "__main__":
    main()
