import math

import numpy as np
import pytest

from measure.quantization import PHASE_STEPS, count_errors, predicted_count
from vcd_writer import write_vcd


def test_known_prediction():
    assert PHASE_STEPS == 6
    assert predicted_count(310e6, 95e6, 125e-9) == pytest.approx(161.25, rel=1e-12)
    assert predicted_count(95e6, 310e6, 125e-9) == pytest.approx(-161.25, rel=1e-12)
    assert predicted_count(310e6, 95e6, 62.5e-9) == pytest.approx(80.625, rel=1e-12)
    assert predicted_count(200e6, 200e6, 125e-9) == 0


def test_empty_window_fails():
    for seconds in (0.0, -125e-9, math.nan):
        with pytest.raises(ValueError, match="is empty"):
            predicted_count(310e6, 95e6, seconds)


def test_known_errors():
    rms, worst = count_errors([161, 163], [161.25, 161.25])
    assert rms == pytest.approx(1.25, rel=1e-12)
    assert worst == pytest.approx(1.75, rel=1e-12)


def test_worst_is_the_largest_magnitude_in_either_order():
    for counts in ([159, 162], [162, 159]):
        rms, worst = count_errors(counts, [161.25, 161.25])
        assert rms == pytest.approx(math.sqrt(2.8125), rel=1e-12)
        assert worst == pytest.approx(2.25, rel=1e-12)


def test_each_count_meets_its_own_prediction():
    assert count_errors([161, -40], [161.0, -40.0]) == (0.0, 0.0)
    rms, worst = count_errors([161, -40], [-40.0, 161.0])
    assert worst == pytest.approx(201, rel=1e-12)


def test_missing_or_garbled_inputs_fail():
    with pytest.raises(ValueError, match="no counts"):
        count_errors([], [])
    with pytest.raises(ValueError, match="3 counts against 2 predictions"):
        count_errors([1, 2, 3], [1.0, 2.0])
    with pytest.raises(ValueError, match="not a finite number"):
        count_errors([1, 2], [1.0, math.nan])
    with pytest.raises(ValueError, match="not a finite number"):
        count_errors([1, math.inf], [1.0, 2.0])


def steps_between(start, stop, origin, step):
    return math.floor((stop - origin) / step) - math.floor((start - origin) / step)


def test_equal_steps_give_about_0_58_counts_rms():
    # two rings of equal steps, windows of 125 ns at spread phases and frequencies
    golden = (math.sqrt(5) - 1) / 2
    counts, predictions = [], []
    for index in range(2000):
        p_hz = 250e6 + 100e6 * ((index * golden) % 1)
        n_hz = 60e6 + 100e6 * ((index * golden**2) % 1)
        start = 1e-6 + 7e-9 * ((index * math.sqrt(2)) % 1)
        stop = start + 125e-9
        p_steps = steps_between(start, stop, 0.0, 1 / (6 * p_hz))
        n_steps = steps_between(start, stop, 0.3e-9, 1 / (6 * n_hz))
        counts.append(p_steps - n_steps)
        predictions.append(predicted_count(p_hz, n_hz, stop - start))
    rms, worst = count_errors(counts, predictions)
    assert rms == pytest.approx(math.sqrt(1 / 3), abs=0.03)
    assert worst < 2
    assert np.mean(np.array(counts) - np.array(predictions)) == pytest.approx(0, abs=0.05)


# the conversion post on a synthetic run

NS = 1e-9
TIMER = 250 / 46 * NS
LAG = 2e-12
OUTPUT_STEPS = {"1": 0, "2_b": 1, "3": 2, "1_b": 3, "2": 4, "3_b": 5}


def ring(name, first, segments, end):
    """Six outputs of a ring with equal steps, segments being (from, frequency) in time order."""
    changes = {output: [] for output in OUTPUT_STEPS}
    outputs = {step: output for output, step in OUTPUT_STEPS.items()}
    time, step = first, 0
    while time < end:
        frequency = [hz for start, hz in segments if start <= time][-1]
        changes[outputs[step % 6]] += [(time, "1"), (time + 1 / (6 * frequency), "0")]
        time += 1 / (6 * frequency)
        step += 1
    return {f"d_{name}{output}": ("0", changes[output]) for output in OUTPUT_STEPS}


def bus(prefix, width, changes):
    return {f"{prefix}{bit}": ("0", [(time, str((value >> bit) & 1)) for time, value in changes])
            for bit in range(width - 1, -1, -1)}


# +125 mV until 1700 ns, then -125 mV, the first sample there a full-scale step; ring p runs at 300 MHz and n at 100 MHz,
# and they swap at 1750 ns, after the window that ends at 1745.7 ns but before its mark falls
SAMPLES = [200 * NS * (index + 1) for index in range(13)]
HALF_CYCLES = {SAMPLES[4]: 47, SAMPLES[9]: 45}
ERRORS = [0, 1, -1, 0, None, 2, 0, 0, 0, None, 0, -1, 0]
TIMER_FIRST = 1.1 * NS

# then +187.5, +125, -187.5 and -125 mV, with counts past full scale and after it, and full-scale steps
OVER = [(2800 * NS, 200), (3000 * NS, 152), (3200 * NS, -198), (3400 * NS, -151),
        (3600 * NS, 150), (3800 * NS, -149), (4000 * NS, 151)]


def count_window(sample):
    half = TIMER / 2
    start = TIMER_FIRST + np.ceil((sample + 20 * NS - TIMER_FIRST) / half) * half
    return start, start + HALF_CYCLES.get(sample, 46) * half


def prediction(sample):
    start, stop = count_window(sample)
    return (1 if sample < 1700 * NS else -1) * 6 * 200e6 * (stop - start)


def douts():
    return [round(prediction(sample)) + (error or 0) for sample, error in zip(SAMPLES, ERRORS)]


def synthetic_run(folder, end=4250 * NS, window_lag=2 * TIMER + LAG):
    clock = []
    for edge in np.arange(200, end / NS, 200) * NS:
        clock += [(edge, "1"), (edge + 100 * NS, "0")]
    valid, window = [], []
    for sample in SAMPLES + [sample for sample, _ in OVER]:
        valid += [(sample + 176 * NS, "1"), (sample + 196 * NS, "0")]
        start, stop = count_window(sample)
        window += [(start + window_lag, "1"), (stop + window_lag, "0")]

    signals = {"d_clk": ("0", clock), "d_valid": ("0", valid), "d_window": ("0", window),
               "d_mode1": ("0", []), "d_mode0": ("0", [])}
    results = list(zip(SAMPLES, douts())) + OVER
    signals.update(bus("d_dout", 10, [(sample + 176 * NS, count % 1024) for sample, count in results]))
    signals.update(bus("d_m", 10, [(350 * NS, 221)]))
    signals.update(ring("p", 0.37 * NS, [(0, 300e6), (1750 * NS, 100e6)], end))
    signals.update(ring("n", 0.81 * NS, [(0, 100e6), (1750 * NS, 300e6)], end))
    signals.update(ring("t", TIMER_FIRST, [(0, 1 / TIMER)], end))
    write_vcd(folder / "frames.vcd", signals)

    (folder / "input.txt").write_text(
        " time              diff\n"
        " 0.0000000000e+00  1.2500000000e-01\n"
        f" {1700 * NS:.10e}  1.2500000000e-01\n"
        f" {1700.1 * NS:.10e} -1.2500000000e-01\n"
        f" {2700 * NS:.10e} -1.2500000000e-01\n"
        f" {2700.1 * NS:.10e}  1.8750000000e-01\n"
        f" {2900 * NS:.10e}  1.8750000000e-01\n"
        f" {2900.1 * NS:.10e}  1.2500000000e-01\n"
        f" {3100 * NS:.10e}  1.2500000000e-01\n"
        f" {3100.1 * NS:.10e} -1.8750000000e-01\n"
        f" {3300 * NS:.10e} -1.8750000000e-01\n"
        f" {3300.1 * NS:.10e} -1.2500000000e-01\n"
        f" {3500 * NS:.10e} -1.2500000000e-01\n"
        f" {3500.1 * NS:.10e}  1.2500000000e-01\n"
        f" {3700 * NS:.10e}  1.2500000000e-01\n"
        f" {3700.1 * NS:.10e} -1.2500000000e-01\n"
        f" {3900 * NS:.10e} -1.2500000000e-01\n"
        f" {3900.1 * NS:.10e}  1.2500000000e-01\n"
        f" {end:.10e}  1.2500000000e-01\n")


def conversion_figures(folder, monkeypatch, capsys):
    from measure.conversion import main

    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    main()
    lines = [line.partition(" = ") for line in capsys.readouterr().out.splitlines()]
    return [(name, float(value)) for name, _, value in lines]


def test_conversion_known_answer(monkeypatch, tmp_path, capsys):
    synthetic_run(tmp_path)
    found = conversion_figures(tmp_path, monkeypatch, capsys)
    assert [name for name, _ in found].count("window_ns") == 2
    figures = dict(found)
    assert [value for name, value in found if name == "window_ns"] == pytest.approx([45 / 46 * 125, 47 / 46 * 125], rel=1e-5)

    # the long and short frames predict 153.26 and -146.74, and give 153 and -147
    assert [round(prediction(sample), 2) for sample in HALF_CYCLES] == [153.26, -146.74]
    errors = [153 - prediction(SAMPLES[4]) if index == 4 else -147 - prediction(SAMPLES[9]) if index == 9 else error
              for index, error in enumerate(ERRORS)]
    assert figures == pytest.approx({
        "count_span": (153 + 152 + 150 + 150) / 4 + (150 + 147 + 150 + 151) / 4,
        "count_positive": (153 + 152 + 150 + 150) / 4,
        "count_negative": -(150 + 147 + 150 + 151) / 4,
        "ring_max_mhz": 300.0,
        "m": 221,
        "timer_mhz": 184.0,
        "window_ns": 47 / 46 * 125,
        "fdiff_positive_mhz": 200.0,
        "fdiff_negative_mhz": -200.0,
        "quantization_rms_counts": math.sqrt(np.mean(np.square(errors))),
        "quantization_worst_counts": 2.0,
        "overrange_counts": min(200 - (153 + 152 + 150 + 150) / 4, -(150 + 147 + 150 + 151) / 4 + 198),
        "recovery_counts": max(abs(152 - (153 + 152 + 150 + 150) / 4), abs(-151 + (150 + 147 + 150 + 151) / 4)),
        "isi_counts": (153 + 152 + 150 + 150) / 4 - 150,
    }, rel=1e-5)


def test_conversion_with_a_window_mark_off_the_timer_edges_fails(monkeypatch, tmp_path, capsys):
    synthetic_run(tmp_path, window_lag=2 * TIMER + TIMER / 4)
    with pytest.raises(ValueError, match="does not follow exactly one rising edge"):
        conversion_figures(tmp_path, monkeypatch, capsys)


def test_conversion_without_a_window_mark_fails(monkeypatch, tmp_path, capsys):
    synthetic_run(tmp_path, window_lag=2 * TIMER + LAG)
    text = (tmp_path / "frames.vcd").read_text()
    (tmp_path / "frames.vcd").write_text(text.replace(" d_window $end", " d_marker $end"))
    with pytest.raises(KeyError, match="d_window"):
        conversion_figures(tmp_path, monkeypatch, capsys)
