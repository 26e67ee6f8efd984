from measure.bench import report, run_folder
from measure.linearity import nonlinearity_pct
from measure.plateaus import plateaus
from measure.rings import ring_frequency, traced_outputs
from measure.waves import read_wrdata

LEVELS = 17

# the rings and the bias settle during the first level, so its window starts later
STARTED = 180e-9

# each level is read from SETTLE after its step to GUARD before the next; a step is a sixteenth of
# the span, and the settling row allows 0.5 % of a full-scale step 20 ns after it, so what is left of
# a step by 25 ns is far below the row's 0.4 %: the tt run of the 100 ns levels read 0.0818 % from
# 25 ns and 0.0812 % from 40 ns, and that of the 80 ns levels 0.0779 % from 25 ns, 0.0776 % from
# 40 ns and 0.0830 % from 15 ns (design-time runs on the extracted core, commit 97ff986)
SETTLE = 25e-9
GUARD = 2e-9


def main():
    folder = run_folder()
    waves = read_wrdata(folder / "phases.txt")
    trace = read_wrdata(folder / "input.txt")
    found = plateaus(trace["time"], trace["diff"], settle=SETTLE, guard=GUARD)
    if len(found) != LEVELS:
        raise SystemExit(f"the input held {len(found)} levels, not {LEVELS}")

    rings = {name: traced_outputs(waves, name) for name in ("p", "n")}
    inputs, differences = [], []
    for level, start, stop in found:
        start = max(start, STARTED)
        inputs.append(level)
        differences.append(ring_frequency(rings["p"], start, stop) - ring_frequency(rings["n"], start, stop))

    report("nonlinearity_pct", nonlinearity_pct(inputs, differences))
    report("fdiff_span_mhz", (differences[-1] - differences[0]) / 1e6)


if __name__ == "__main__":
    main()
