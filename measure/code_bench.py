import numpy as np

from measure.bench import report, run_folder
from measure.code import calibrated_code, code_error_lsb
from measure.frames import conversions, group
from measure.rings import ring_frequency, ring_outputs
from measure.waves import read_vcd, read_wrdata

NORMAL, ZERO, REFERENCE = 0, 1, 2


def main():
    folder = run_folder()
    waves = read_vcd(folder / "frames.vcd")
    trace = read_wrdata(folder / "input.txt")

    def condition(conversion):
        if conversion.mode == ZERO:
            return "zero"
        if conversion.mode == REFERENCE:
            return "reference"
        level = float(np.interp(conversion.sample, trace["time"], trace["diff"]))
        return f"{level * 1e3:+.1f} mV"

    groups = group(conversions(waves), condition)
    for needed in ("zero", "reference", "+62.5 mV", "-62.5 mV"):
        if needed not in groups:
            raise SystemExit(f"no conversions in the condition {needed}; found {sorted(groups)}")
    mean = {name: float(np.mean([c.dout for c in members])) for name, members in groups.items()}
    count_0, count_fs = mean["zero"], mean["reference"]
    points = [(vin, calibrated_code(mean[name], count_0, count_fs)) for vin, name in ((0.0625, "+62.5 mV"), (-0.0625, "-62.5 mV"))]

    report("error_lsb", code_error_lsb(points))
    report("code_positive", points[0][1])
    report("code_negative", points[1][1])
    report("count_0", count_0)
    report("count_fs", count_fs)

    # an analog quantity beside the counts, so that mismatch samples differ even where counts agree
    rings = {name: ring_outputs(waves, name) for name in ("p", "n")}
    last = groups["+62.5 mV"][-1]
    span = (last.sample + 30e-9, last.sample + 140e-9)
    report("fdiff_62_mhz", (ring_frequency(rings["p"], *span) - ring_frequency(rings["n"], *span)) / 1e6)


if __name__ == "__main__":
    main()
