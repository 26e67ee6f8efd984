import numpy as np

from measure.bench import report, run_folder
from measure.frames import conversions
from measure.plateaus import plateaus
from measure.rings import ring_frequency, ring_outputs
from measure.waves import read_vcd, read_wrdata

FULL_SCALE = 0.125
STEADY = 300e-9


def main():
    folder = run_folder()
    waves = read_vcd(folder / "frames.vcd")
    trace = read_wrdata(folder / "input.txt")
    stretches = plateaus(trace["time"], trace["diff"], settle=0, guard=0)

    def stretch_of(conversion):
        for level, start, stop in stretches:
            if start <= conversion.sample <= stop:
                return level, stop - start
        raise SystemExit(f"the sample at {conversion.sample:.4g} s lies on an input edge")

    steady = {+1: [], -1: []}
    alternating = []
    for conversion in conversions(waves):
        level, length = stretch_of(conversion)
        sign = 1 if level > 0 else -1
        if abs(abs(level) - FULL_SCALE) < 1e-3:
            if length > STEADY:
                steady[sign].append(conversion)
            else:
                alternating.append((sign, conversion))
    for name, found, needed in (("steady +", steady[1], 4), ("steady -", steady[-1], 4), ("alternating", alternating, 6)):
        if len(found) < needed:
            raise SystemExit(f"{len(found)} conversions in {name}, {needed} needed")

    reference = {sign: float(np.mean([c.dout for c in steady[sign][-4:]])) for sign in (1, -1)}
    worst = max(abs(c.dout - reference[sign]) for sign, c in alternating)
    report("isi_counts", worst)
    means = [abs(np.mean([c.dout for s, c in alternating if s == sign]) - reference[sign]) for sign in (1, -1)]
    report("isi_mean_counts", max(means))
    report("steady_positive", reference[1])
    report("steady_negative", reference[-1])

    rings = {name: ring_outputs(waves, name) for name in ("p", "n")}
    last = alternating[-1][1]
    span = (last.sample + 30e-9, last.sample + 140e-9)
    report("fdiff_last_mhz", (ring_frequency(rings["p"], *span) - ring_frequency(rings["n"], *span)) / 1e6)


if __name__ == "__main__":
    main()
