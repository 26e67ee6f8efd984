import numpy as np

from measure.bench import report, run_folder
from measure.code import count_span
from measure.frames import conversions, group, held_m, window_of, windows
from measure.quantization import count_errors, predicted_count
from measure.rings import highest_frequency, ring_frequency, ring_outputs
from measure.waves import read_vcd, read_wrdata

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

    found = conversions(waves)
    sides = group([c for c in found if side(c) != "other"], side)
    for needed in ("positive", "negative"):
        if needed not in sides:
            raise SystemExit(f"no conversions at the {needed} full-scale input")
    positive = [c.dout for c in sides["positive"]]
    negative = [c.dout for c in sides["negative"]]
    report("count_span", count_span(positive, negative))
    report("count_positive", float(np.mean(positive)))
    report("count_negative", float(np.mean(negative)))

    rings = {name: ring_outputs(waves, name) for name in ("p", "n", "t")}
    spans = [(c.sample + 30e-9, c.sample + 140e-9) for members in sides.values() for c in members]
    fastest, _, _ = highest_frequency(rings, spans)
    report("ring_max_mhz", fastest / 1e6)

    last = max(c.valid for members in sides.values() for c in members)
    m = held_m(waves, last)
    first = min(c.sample for members in sides.values() for c in members)
    timer = ring_frequency(rings["t"], first, last)
    report("m", m)
    report("timer_mhz", timer / 1e6)

    # shortest and longest frame, both held to the window row
    frames = windows(waves)
    marked = [frame.marked for frame in frames]
    report("window_ns", min(marked) * 1e9)
    report("window_ns", max(marked) * 1e9)

    for name in ("positive", "negative"):
        level = sides[name][-1]
        span = (level.sample + 30e-9, level.sample + 140e-9)
        difference = ring_frequency(rings["p"], *span) - ring_frequency(rings["n"], *span)
        report(f"fdiff_{name}_mhz", difference / 1e6)

    # quantization, every conversion against its own window
    predictions = []
    for conversion in found:
        frame = window_of(frames, conversion)
        p_hz = ring_frequency(rings["p"], frame.start, frame.stop)
        n_hz = ring_frequency(rings["n"], frame.start, frame.stop)
        predictions.append(predicted_count(p_hz, n_hz, frame.length))
    rms, worst = count_errors([c.dout for c in found], predictions)
    report("quantization_rms_counts", rms)
    report("quantization_worst_counts", worst)


if __name__ == "__main__":
    main()
