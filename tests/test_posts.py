import importlib
import math

import numpy as np
import pytest

from measure.bench import report, run_folder

NS = 1e-9

POSTS = {
    "conversion": ("frames.vcd", "input.txt"),
    "code_bench": ("frames.vcd", "input.txt"),
    "intersymbol_bench": ("frames.vcd", "input.txt"),
    "linearity_bench": ("rings.vcd", "input.txt"),
    "settling_bench": ("rings.vcd", "input.txt"),
    "startup": ("startup.vcd",),
}


def main_of(post):
    return importlib.import_module(f"measure.{post}").main


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: '{line}'"
        found[name] = float(value)
    return found


# report and run folder

def test_report_prints_name_and_value(capsys):
    report("count_span", 325.75)
    report("window_ns", 123.89123)
    report("count_negative", -162.25)
    report("m", 218)
    assert capsys.readouterr().out == "count_span = 325.75\nwindow_ns = 123.891\ncount_negative = -162.25\nm = 218\n"


def test_report_refuses_non_finite(capsys):
    for value in (math.nan, math.inf, -math.inf, np.float64("nan")):
        with pytest.raises(SystemExit, match="error_pct is not a finite number"):
            report("error_pct", value)
    assert capsys.readouterr().out == ""


def test_run_folder_needs_signoff_dir(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR is not set"):
        run_folder()
    monkeypatch.setenv("SIGNOFF_DIR", "")
    with pytest.raises(SystemExit, match="SIGNOFF_DIR is not set"):
        run_folder()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_folder() == tmp_path


# missing and garbled inputs

GARBLED = {
    ".vcd": [(lambda lines: lines[:30] + ["1 !\n"] + lines[30:], ":31: unparsable"),
             (lambda lines: lines[:40] + [lines[40][:3]], ": last line is cut short")],
    ".txt": [(lambda lines: lines[:9] + [lines[9].replace("e", "q", 1)] + lines[10:], ":10: not a number"),
             (lambda lines: lines[:9] + [lines[9][:5]], ": last line is cut short")],
}


def lay(cases, folder, names, change=None, changed=None):
    """Good copies of the clock_bus case under the given names, one of them passed through change."""
    folder.mkdir()
    for name in names:
        lines = (cases / f"clock_bus{name[-4:]}").read_text().splitlines(keepends=True)
        (folder / name).write_text("".join(change(lines) if name == changed else lines))
    return folder


def failure(post, monkeypatch, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises((SystemExit, Exception)) as caught:
        main_of(post)()
    return str(caught.value)


@pytest.mark.parametrize("post", POSTS)
def test_post_without_signoff_dir(post, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        main_of(post)()


@pytest.mark.parametrize("post", POSTS)
def test_post_with_missing_files(post, monkeypatch, tmp_path, cases):
    names = POSTS[post]
    kept = [()] + ([(name,) for name in names] if len(names) > 1 else [])
    for index, present in enumerate(kept):
        folder = lay(cases, tmp_path / str(index), present)
        message = failure(post, monkeypatch, folder)
        assert any(f"{folder / name}: no such file" in message for name in names if name not in present)


@pytest.mark.parametrize("post", POSTS)
def test_post_with_garbled_files(post, monkeypatch, tmp_path, cases):
    names = POSTS[post]
    for name in names:
        for index, (change, expected) in enumerate(GARBLED[name[-4:]]):
            folder = lay(cases, tmp_path / f"{name}{index}", names, change, name)
            assert f"{folder / name}{expected}" in failure(post, monkeypatch, folder)


# a synthetic conversion run

def write_vcd(path, signals):
    """signals maps a name to (initial value, [(time, value), ...])."""
    codes = {name: chr(33 + index) for index, name in enumerate(signals)}
    lines = ["$timescale 1 fs $end"]
    lines += [f"$var wire 1 {codes[name]} {name} $end" for name in signals]
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"{initial}{codes[name]}" for name, (initial, _) in signals.items()]
    lines.append("$end")
    tick = None
    for at, code, value in sorted((round(time * 1e15), codes[name], value)
                                  for name, (_, changes) in signals.items() for time, value in changes):
        if at != tick:
            lines.append(f"#{at}")
            tick = at
        lines.append(f"{value}{code}")
    path.write_text("\n".join(lines) + "\n")


def bus(prefix, width, changes):
    return {f"{prefix}{bit}": ("0", [(time, str((value >> bit) & 1)) for time, value in changes])
            for bit in range(width - 1, -1, -1)}


def ring(name, points, end):
    """Three phases of a ring whose frequency runs straight between (time, frequency) points.

    The first point is at 0, a repeated time is a jump and the last frequency holds.
    """
    segments = zip(points, points[1:] + [(math.inf, points[-1][1])])

    # cycles done when each segment starts
    starts, done = [], 0.0
    for (start, low), (stop, high) in segments:
        slope = 0.0 if math.isinf(stop) or stop == start else (high - low) / (stop - start)
        starts.append((done, start, low, slope))
        done += (low + high) / 2 * (stop - start)

    def time_of(count):
        before, start, low, slope = [entry for entry in starts if entry[0] <= count][-1]
        count -= before
        # root of the quadratic in the form without cancellation
        return start + 2 * count / (low + math.sqrt(low**2 + 2 * slope * count))

    signals = {}
    for phase in range(3):
        changes = []
        cycle = 0
        while time_of(cycle + phase / 3 + 0.6) < end:
            changes += [(time_of(cycle + phase / 3 + 0.1), "1"), (time_of(cycle + phase / 3 + 0.6), "0")]
            cycle += 1
        signals[f"d_{name}{phase + 1}"] = ("0", changes)
    return signals


def conversion_run(folder, counts, vin_step=1700 * NS, end=2650 * NS):
    """Clock edges from 200 ns, each sample's result 176 ns later, input +125 mV then -125 mV."""
    samples = [200 * NS * (index + 1) for index in range(len(counts))]
    clock = []
    for edge in np.arange(200, end / NS, 200) * NS:
        clock += [(edge, "1"), (edge + 100 * NS, "0")]
    valid = []
    for sample in samples:
        valid += [(sample + 176 * NS, "1"), (sample + 196 * NS, "0")]

    signals = {"d_clk": ("0", clock), "d_valid": ("0", valid), "d_mode1": ("0", []), "d_mode0": ("0", [])}
    signals.update(bus("d_dout", 10, [(sample + 176 * NS, count) for sample, count in zip(samples, counts)]))
    signals.update(bus("d_m", 10, [(350 * NS, 218)]))

    # ring p speeds up between the windows of the samples at 1000 ns and 1200 ns, and both
    # rings change over between those at 1600 ns and 1800 ns
    signals.update(ring("p", [(0, 58e6), (1150 * NS, 58e6), (1150 * NS, 60e6), (1750 * NS, 60e6), (1750 * NS, 40e6)], end))
    signals.update(ring("n", [(0, 40e6), (1750 * NS, 40e6), (1750 * NS, 60e6)], end))
    signals.update(ring("t", [(0, 50e6)], end))
    write_vcd(folder / "frames.vcd", signals)

    (folder / "input.txt").write_text(
        " time              diff\n"
        " 0.0000000000e+00  1.2500000000e-01\n"
        f" {vin_step:.10e}  1.2500000000e-01\n"
        f" {vin_step + 0.1 * NS:.10e} -1.2500000000e-01\n"
        f" {end:.10e} -1.2500000000e-01\n")


POSITIVE = [0, 40, 120, 150, 163, 164, 163, 164]
NEGATIVE = [-162, -163, -162, -162]


def test_conversion_known_answer(monkeypatch, tmp_path, capsys):
    # the first four positive counts average 77.5, the last four 163.5
    conversion_run(tmp_path, POSITIVE + NEGATIVE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main_of("conversion")()
    assert figures(capsys.readouterr().out) == pytest.approx({
        "count_span": 325.75,
        "count_positive": 163.5,
        "count_negative": -162.25,
        "ring_max_mhz": 60.0,
        "m": 218,
        "timer_mhz": 50.0,
        "window_ns": 450.0,
        "fdiff_positive_mhz": 20.0,
        "fdiff_negative_mhz": -20.0,
    }, rel=1e-6)


def test_conversion_with_a_short_side_fails(monkeypatch, tmp_path):
    conversion_run(tmp_path, POSITIVE + NEGATIVE[:3], end=2450 * NS)
    assert "{'negative': 3}" in failure("conversion", monkeypatch, tmp_path)


def test_conversion_without_a_negative_side_fails(monkeypatch, tmp_path):
    conversion_run(tmp_path, POSITIVE + NEGATIVE, vin_step=3000 * NS)
    assert "negative" in failure("conversion", monkeypatch, tmp_path)


# a synthetic settling run

def settling_run(folder):
    """The input steps at 400 ns and ring p ramps from 0.9 GHz to 1.1 GHz over the next 40 ns."""
    end = 620 * NS
    signals = ring("p", [(0, 0.9e9), (400 * NS, 0.9e9), (440 * NS, 1.1e9)], end)
    signals.update(ring("n", [(0, 1e9)], end))
    write_vcd(folder / "rings.vcd", signals)

    # the 1 ns grid of linearize puts the last -125 mV sample on the edge at 400 ns
    rows = [f" {time * NS:.10e} {(-0.125 if time <= 400 else 0.125):17.10e}\n" for time in range(621)]
    (folder / "input.txt").write_text(" time              diff\n" + "".join(rows))


def settling_figures(monkeypatch, tmp_path, capsys):
    settling_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main_of("settling_bench")()
    return figures(capsys.readouterr().out)


def test_settling_swing(monkeypatch, tmp_path, capsys):
    assert settling_figures(monkeypatch, tmp_path, capsys)["swing_mhz"] == pytest.approx(200, rel=1e-6)


def test_settling_errors_at_their_delays(monkeypatch, tmp_path, capsys):
    # the p minus n frequency crosses zero 20 ns after the step, halfway through a 200 MHz swing
    found = settling_figures(monkeypatch, tmp_path, capsys)
    errors = {name: found[name] for name in ("error_pct", "error_10ns_pct", "error_15ns_pct", "error_30ns_pct")}
    assert errors == pytest.approx({"error_pct": 50, "error_10ns_pct": 75, "error_15ns_pct": 62.5, "error_30ns_pct": 25}, abs=0.1)
