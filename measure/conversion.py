import numpy as np

from measure.bench import report, run_folder
from measure.code import count_span
from measure.frames import conversions, group, held_m, window_of, windows
from measure.quantization import count_errors, predicted_count
from measure.rings import highest_frequency, ring_frequency, ring_outputs
from measure.waves import read_vcd, read_wrdata

FULL_SCALE = 0.125
OVER_RANGE = 1.2
PERIOD = 200e-9
STEPS = 4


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

    # a full-scale conversion recovers when the sample before it was over range, and steps when that
    # one was full scale of the other sign; the rest before the first over-range one are steady
    found = conversions(waves)
    over = [c for c in found if abs(input_at(c)) > OVER_RANGE * FULL_SCALE]
    if not over:
        raise SystemExit("no conversion over range")
    first_over = min(c.sample for c in over)
    recovering, stepping = [], []
    for previous, conversion in zip(found, found[1:]):
        if side(conversion) == "other" or abs(conversion.sample - previous.sample - PERIOD) > 0.1 * PERIOD:
            continue
        if abs(input_at(previous)) > OVER_RANGE * FULL_SCALE:
            recovering.append(conversion)
        elif side(previous) not in ("other", side(conversion)):
            stepping.append(conversion)
    sides = group([c for c in found if side(c) != "other" and c.sample < first_over and c not in stepping], side)
    for needed in ("positive", "negative"):
        if needed not in sides:
            raise SystemExit(f"no conversions at the {needed} full-scale input")
    positive = [c.dout for c in sides["positive"]]
    negative = [c.dout for c in sides["negative"]]
    report("count_span", count_span(positive, negative))
    report("count_positive", float(np.mean(positive)))
    report("count_negative", float(np.mean(negative)))

    # over range the codes must clamp, and the next in-range conversion must read its steady count
    steady = {"positive": float(np.mean(positive)), "negative": float(np.mean(negative))}
    beyond = {name: [c.dout for c in over if (input_at(c) > 0) == (name == "positive")] for name in steady}
    if not beyond["positive"] or not beyond["negative"] or len(recovering) < 2:
        raise SystemExit(f"over range: {len(beyond['positive'])} positive, {len(beyond['negative'])} negative, "
                         f"{len(recovering)} recovering conversions; one, one and two needed")
    report("overrange_counts", min(np.mean(beyond["positive"]) - steady["positive"], steady["negative"] - np.mean(beyond["negative"])))
    report("recovery_counts", max(abs(c.dout - steady[side(c)]) for c in recovering))

    # full-scale steps every frame
    if len(stepping) < STEPS:
        raise SystemExit(f"{len(stepping)} conversions just after a full-scale step, {STEPS} needed")
    report("isi_counts", max(abs(c.dout - steady[side(c)]) for c in stepping))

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

    # quantization, every conversion before the first over range against its own window;
    # over range a ring may stop and have no frequency to predict from
    predictions = []
    in_range = [c for c in found if c.sample < first_over]
    for conversion in in_range:
        frame = window_of(frames, conversion)
        p_hz = ring_frequency(rings["p"], frame.start, frame.stop)
        n_hz = ring_frequency(rings["n"], frame.start, frame.stop)
        predictions.append(predicted_count(p_hz, n_hz, frame.length))
    rms, worst = count_errors([c.dout for c in in_range], predictions)
    report("quantization_rms_counts", rms)
    report("quantization_worst_counts", worst)


if __name__ == "__main__":
    main()
