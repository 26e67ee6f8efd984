import numpy as np

from measure.bench import report, run_folder
from measure.code import count_span
from measure.frames import conversions, group, held_m
from measure.rings import highest_frequency, ring_frequency
from measure.waves import read_vcd, read_wrdata
from measure.window import window_ns

FULL_SCALE = 0.125


def main():
    folder = run_folder()
    waves = read_vcd(folder / "frames.vcd")
    trace = read_wrdata(folder / "input.txt")
    times, vin = trace["time"], trace["diff"]

    def input_at(conversion):
        return float(np.interp(conversion.sample, times, vin))

    def side(conversion):
        level = input_at(conversion)
        if abs(abs(level) - FULL_SCALE) > 1e-3:
            return "other"
        return "positive" if level > 0 else "negative"

    sides = group([c for c in conversions(waves) if side(c) != "other"], side)
    for needed in ("positive", "negative"):
        if needed not in sides:
            raise SystemExit(f"no conversions at the {needed} full-scale input")
    positive = [c.dout for c in sides["positive"]]
    negative = [c.dout for c in sides["negative"]]
    report("count_span", count_span(positive, negative))
    report("count_positive", float(np.mean(positive)))
    report("count_negative", float(np.mean(negative)))

    rings = {name: [waves[f"d_{name}{phase}"] for phase in (1, 2, 3)] for name in ("p", "n", "t")}
    windows = [(c.sample + 30e-9, c.sample + 140e-9) for members in sides.values() for c in members]
    fastest, ring, _ = highest_frequency(rings, windows)
    report("ring_max_mhz", fastest / 1e6)

    last = max(c.valid for members in sides.values() for c in members)
    m = held_m(waves, last)
    first = min(c.sample for members in sides.values() for c in members)
    timer = ring_frequency(rings["t"], first, last)
    report("m", m)
    report("timer_mhz", timer / 1e6)
    report("window_ns", window_ns(m, timer))
    for name in ("positive", "negative"):
        level = sides[name][-1]
        span = (level.sample + 30e-9, level.sample + 140e-9)
        difference = ring_frequency(rings["p"], *span) - ring_frequency(rings["n"], *span)
        report(f"fdiff_{name}_mhz", difference / 1e6)


if __name__ == "__main__":
    main()
