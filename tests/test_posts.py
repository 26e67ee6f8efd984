import importlib
import math

import numpy as np
import pytest

from measure.bench import report, run_folder
from measure.startup import DISABLED_NETS, disabled_spread
from vcd_writer import write_vcd

NS = 1e-9

POSTS = {
    "conversion": ("frames.vcd", "input.txt"),
    "code_bench": ("frames.vcd", "input.txt"),
    "linearity_bench": ("phases.txt", "input.txt"),
    "settling_bench": ("phases.txt", "input.txt"),
    "startup": ("startup.vcd", "disabled.txt"),
}


def main_of(post):
    return importlib.import_module(f"measure.{post}").main


def figures(text):
    """Printed figures by name, with a list for a name printed more than once."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: '{line}'"
        found.setdefault(name, []).append(float(value))
    return {name: values[0] if len(values) == 1 else values for name, values in found.items()}


def same_figures(found, expected, rel):
    """Every expected figure and no other, a list where a name was printed more than once."""
    assert sorted(found) == sorted(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=rel), name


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


# synthetic runs

def bus(prefix, width, changes):
    return {f"{prefix}{bit}": ("0", [(time, str((value >> bit) & 1)) for time, value in changes])
            for bit in range(width - 1, -1, -1)}


# rising edges of the six outputs in sixths of a cycle
STEPS = {"1": 0, "2_b": 1, "3": 2, "1_b": 3, "2": 4, "3_b": 5}


def ring(name, points, end):
    """Six outputs of a ring whose frequency runs straight between (time, frequency) points.

    The ring starts at the first point, a repeated time is a jump and the last frequency
    holds until end. Output X rises at cycle count n + STEPS[X] / 6 + 0.1 and falls
    0.4 cycle later.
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
    for output, step in STEPS.items():
        changes = []
        cycle = 0
        while time_of(cycle + step / 6 + 0.5) < end:
            changes += [(time_of(cycle + step / 6 + 0.1), "1"), (time_of(cycle + step / 6 + 0.5), "0")]
            cycle += 1
        signals[f"d_{name}{output}"] = ("0", changes)
    return signals


def write_phases(path, signals, end, vdd=1.8):
    """Traces v(ph_X) of the given outputs d_X for wrdata, each change a 10 ps ramp centred on its time."""
    ramps = {}
    for name, (initial, changes) in signals.items():
        times, values = [0.0], [vdd * int(initial)]
        for time, level in changes:
            times += [time - 5e-12, time + 5e-12]
            values += [values[-1], vdd * int(level)]
        times.append(end)
        values.append(values[-1])
        ramps[f"v(ph_{name[2:]})"] = (np.array(times), np.array(values))
    grid = np.unique(np.round(np.concatenate([times for times, _ in ramps.values()]), 16))
    columns = {"v(vdd)": np.full(len(grid), vdd)}
    columns.update({name: np.interp(grid, times, values) for name, (times, values) in ramps.items()})
    header = " time " + " ".join(columns) + "\n"
    table = np.column_stack([grid] + list(columns.values()))
    path.write_text(header + "".join(" " + " ".join(f"{value:.12e}" for value in row) + "\n" for row in table))


def merged(*runs):
    """The signals of several runs of the same rings, one after another."""
    signals = {}
    for run in runs:
        for name, (initial, changes) in run.items():
            signals.setdefault(name, (initial, []))[1].extend(changes)
    return signals


def frames(counts, end, first=200 * NS):
    """Clock edges from 200 ns, samples from first, each result 176 ns after its sample."""
    samples = [first + 200 * NS * index for index in range(len(counts))]
    clock = []
    for edge in np.arange(200, end / NS, 200) * NS:
        clock += [(edge, "1"), (edge + 100 * NS, "0")]
    valid = []
    for sample in samples:
        valid += [(sample + 176 * NS, "1"), (sample + 196 * NS, "0")]
    signals = {"d_clk": ("0", clock), "d_valid": ("0", valid), "d_mode1": ("0", []), "d_mode0": ("0", [])}
    signals.update(bus("d_dout", 10, [(sample + 176 * NS, count) for sample, count in zip(samples, counts)]))
    return samples, signals


def write_input(path, levels, end, first=200 * NS):
    """The input of each sample from the falling clock edge before it to the one after, 100 ps edges."""
    rows = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            change = first + (index - 0.5) * 200 * NS
            rows += [(change, levels[index - 1]), (change + 0.1 * NS, levels[index])]
    rows.append((end, levels[-1]))
    path.write_text(" time              diff\n" + "".join(f" {time:.10e} {level:17.10e}\n" for time, level in rows))


# conversion

def conversion_run(folder, counts, levels=None, end=None):
    """Input +125 mV then -125 mV and over range, and a 50 MHz timer whose windows run 2 to 122 ns after each sample."""
    levels = levels or [FS] * len(POSITIVE) + [-FS] * (len(counts) - len(POSITIVE))
    end = end or 200 * NS * (len(counts) + 1) + 50 * NS
    samples, signals = frames(counts, end)
    signals.update(bus("d_m", 10, [(350 * NS, 218)]))

    # d_window marks each window two timer cycles late, 4 ps after the timer edge; d_t1 rises 2 ns after each sample
    signals["d_window"] = ("0", [change for sample in samples
                                 for change in ((sample + 42 * NS + 4e-12, "1"), (sample + 162 * NS + 4e-12, "0"))])

    # ring p speeds up between the windows of the samples at 1000 ns and 1200 ns, and both
    # rings change over between those at 1600 ns and 1800 ns
    signals.update(ring("p", [(0, 58e6), (1150 * NS, 58e6), (1150 * NS, 60e6), (1750 * NS, 60e6), (1750 * NS, 40e6)], end))
    signals.update(ring("n", [(0, 40e6), (1750 * NS, 40e6), (1750 * NS, 60e6)], end))
    signals.update(ring("t", [(0, 50e6)], end))
    write_vcd(folder / "frames.vcd", signals)
    write_input(folder / "input.txt", levels, end)


FS = 0.125
OVER = 0.1875
POSITIVE = [0, 40, 120, 150, 163, 164, 163, 164]
NEGATIVE = [-158, -162, -163, -162, -162]
BEYOND = [(OVER, 200), (FS, 160), (-OVER, -190), (-FS, -167)]
STEPPING = [(FS, 161), (-FS, -163), (FS, 165)]


def conversion_counts(beyond=BEYOND, stepping=STEPPING):
    counts = POSITIVE + NEGATIVE + [count for _, count in beyond] + [count for _, count in stepping]
    levels = [FS] * len(POSITIVE) + [-FS] * len(NEGATIVE) + [level for level, _ in beyond] + [level for level, _ in stepping]
    return counts, levels


def conversion_figures(monkeypatch, tmp_path, capsys, beyond=BEYOND, stepping=STEPPING):
    counts, levels = conversion_counts(beyond, stepping)
    conversion_run(tmp_path, counts, levels)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main_of("conversion")()
    return figures(capsys.readouterr().out)


def test_conversion_known_answer(monkeypatch, tmp_path, capsys):
    # the first four positive counts average 77.5, the last four 163.5, and the negative ones after
    # the step -162.25; each window of 120 ns predicts 6 x 18 MHz x 120 ns = 12.96 counts up to
    # 1000 ns, then 14.4 and -14.4; over range the codes pass the steady ones by 36.5 and 27.75, and
    # the recovering ones miss them by 3.5 and 4.75; the steps miss them by 4.25, 2.5, 0.75 and 1.5
    counts, _ = conversion_counts()
    errors = np.array(counts[:13]) - np.array([12.96] * 5 + [14.4] * 3 + [-14.4] * 5)
    same_figures(conversion_figures(monkeypatch, tmp_path, capsys), {
        "count_span": 325.75,
        "count_positive": 163.5,
        "count_negative": -162.25,
        "overrange_counts": 27.75,
        "recovery_counts": 4.75,
        "isi_counts": 4.25,
        "ring_max_mhz": 60.0,
        "m": 218,
        "timer_mhz": 50.0,
        "window_ns": [120.0, 120.0],
        "fdiff_positive_mhz": 20.0,
        "fdiff_negative_mhz": -20.0,
        "quantization_rms_counts": math.sqrt(np.mean(errors**2)),
        "quantization_worst_counts": 163 - 12.96,
    }, rel=1e-5)


def test_overrange_and_recovery_worst_on_either_side(monkeypatch, tmp_path, capsys):
    found = conversion_figures(monkeypatch, tmp_path, capsys, beyond=[(OVER, 170), (FS, 157), (-OVER, -200), (-FS, -163)])
    assert found["overrange_counts"] == pytest.approx(6.5, rel=1e-9)
    assert found["recovery_counts"] == pytest.approx(6.5, rel=1e-9)


def test_overrange_falling_short_goes_negative(monkeypatch, tmp_path, capsys):
    found = conversion_figures(monkeypatch, tmp_path, capsys, beyond=[(OVER, 150), (FS, 163), (-OVER, -200), (-FS, -162)])
    assert found["overrange_counts"] == pytest.approx(-13.5, rel=1e-9)


def test_conversion_with_a_short_side_fails(monkeypatch, tmp_path):
    # the first negative conversion is a step, so two steady ones remain
    counts, levels = conversion_counts()
    del counts[10:13], levels[10:13]
    conversion_run(tmp_path, counts, levels)
    assert "{'negative': 1}" in failure("conversion", monkeypatch, tmp_path)


def test_conversion_without_over_range_fails(monkeypatch, tmp_path):
    conversion_run(tmp_path, POSITIVE + NEGATIVE)
    assert "no conversion over range" in failure("conversion", monkeypatch, tmp_path)


def test_conversion_without_recovery_fails(monkeypatch, tmp_path):
    counts, levels = conversion_counts(beyond=[(OVER, 200), (-OVER, -190)], stepping=[])
    conversion_run(tmp_path, counts, levels)
    assert "0 recovering" in failure("conversion", monkeypatch, tmp_path)


# full-scale steps

def test_steps_worst_on_either_side(monkeypatch, tmp_path, capsys):
    found = conversion_figures(monkeypatch, tmp_path, capsys, stepping=[(FS, 163), (-FS, -156), (FS, 164)])
    assert found["isi_counts"] == pytest.approx(6.25, rel=1e-9)
    found = conversion_figures(monkeypatch, tmp_path, capsys, stepping=[(FS, 157), (-FS, -162), (FS, 164)])
    assert found["isi_counts"] == pytest.approx(6.5, rel=1e-9)


def test_conversion_without_steps_fails(monkeypatch, tmp_path):
    counts, levels = conversion_counts(stepping=STEPPING[:2])
    conversion_run(tmp_path, counts, levels)
    assert "3 conversions just after a full-scale step, 4 needed" in failure("conversion", monkeypatch, tmp_path)


# settling

def settling_run(folder):
    """The input steps at 400 ns and ring p ramps from 0.9 GHz to 1.1 GHz over the next 40 ns."""
    end = 620 * NS
    signals = ring("p", [(0, 0.9e9), (400 * NS, 0.9e9), (440 * NS, 1.1e9)], end)
    signals.update(ring("n", [(0, 1e9)], end))
    write_phases(folder / "phases.txt", signals, end)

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


# linearity

def linearity_run(folder, cubic=2e9, lag=0.0):
    """17 levels of 100 ns from 250 ns, ring p at 200 MHz + 400 MHz/V v + cubic v^3 and ring n at 200 MHz - 400 MHz/V v.

    With lag, ring p runs 50 MHz high for lag after the step to the ninth level.
    """
    levels = -0.125 + 0.015625 * np.arange(17)
    starts = [0.0] + [250 * NS + 100 * NS * index for index in range(16)]
    end = 1950 * NS

    def points(frequency, lagging=False):
        found = []
        for index, (level, start) in enumerate(zip(levels, starts)):
            if start == 0:
                found.append((start, frequency(level)))
                continue
            found.append((start, found[-1][1]))
            if lagging and index == 8 and lag > 0:
                found += [(start, frequency(level) + 50e6), (start + lag, frequency(level) + 50e6)]
                found.append((start + lag, frequency(level)))
            else:
                found.append((start, frequency(level)))
        return found

    signals = ring("p", points(lambda v: 200e6 + 400e6 * v + cubic * v**3, lagging=True), end)
    signals.update(ring("n", points(lambda v: 200e6 - 400e6 * v), end))
    write_phases(folder / "phases.txt", signals, end)

    rows = [(0.0, levels[0])]
    for level, start in zip(levels[1:], starts[1:]):
        rows += [(start, rows[-1][1]), (start + 0.1 * NS, level)]
    rows.append((end, levels[-1]))
    (folder / "input.txt").write_text(" time              diff\n" + "".join(f" {time:.10e} {level:17.10e}\n" for time, level in rows))
    return levels


def test_linearity_known_answer(monkeypatch, tmp_path, capsys):
    # the differential frequency is 800 MHz/V v + 2 GHz/V^3 v^3, a span of 207.8125 MHz
    from measure.linearity import nonlinearity_pct
    levels = linearity_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main_of("linearity_bench")()
    found = figures(capsys.readouterr().out)
    assert found["fdiff_span_mhz"] == pytest.approx(207.8125, rel=1e-5)
    assert found["nonlinearity_pct"] == pytest.approx(nonlinearity_pct(levels, 800e6 * levels + 2e9 * levels**3), rel=1e-4)
    assert found["nonlinearity_pct"] > 0.5


def test_linearity_of_a_straight_transfer(monkeypatch, tmp_path, capsys):
    linearity_run(tmp_path, cubic=0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main_of("linearity_bench")()
    found = figures(capsys.readouterr().out)
    assert found["nonlinearity_pct"] == pytest.approx(0, abs=1e-4)
    assert found["fdiff_span_mhz"] == pytest.approx(200, rel=1e-6)


def test_linearity_reads_each_level_from_25_ns_after_its_step(monkeypatch, tmp_path, capsys):
    # a ring off for the first 24 ns of a level is not read; off for 26 ns, 1 ns of it is
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    linearity_run(tmp_path, cubic=0, lag=24 * NS)
    main_of("linearity_bench")()
    assert figures(capsys.readouterr().out)["nonlinearity_pct"] == pytest.approx(0, abs=1e-4)
    linearity_run(tmp_path, cubic=0, lag=26 * NS)
    main_of("linearity_bench")()
    assert figures(capsys.readouterr().out)["nonlinearity_pct"] > 0.01


def test_linearity_without_a_phase_fails(monkeypatch, tmp_path):
    linearity_run(tmp_path)
    lines = (tmp_path / "phases.txt").read_text().splitlines(keepends=True)
    names = lines[0].split()
    dropped = names.index("v(ph_n2_b)")
    cut = ["".join(" " + " ".join(word for index, word in enumerate(line.split()) if index != dropped) + "\n") for line in lines]
    (tmp_path / "phases.txt").write_text("".join(cut))
    assert "v(ph_n2_b) not in the traces" in failure("linearity_bench", monkeypatch, tmp_path)


# startup

def startup_run(folder, readings=None, en_rises=(100 * NS, 800 * NS)):
    """A start from power-up at 100 ns and a restart at 800 ns, en low from 700 ns.

    Each ring runs at 50 MHz for a while after en rises, then at 200 MHz, except
    that the timer runs at 196 MHz from its power-up start until 500 ns.
    """
    first, again = en_rises
    enable = [(first, "1"), (700 * NS, "0"), (again, "1")]
    signals = {"d_en": ("0", [change for change in enable if change[0] < 1100 * NS])}
    slow = {"p": (40, 80), "n": (60, 20), "t": (20, 40)}
    for name, (before, after) in slow.items():
        final = 196e6 if name == "t" else 200e6
        power_up = [(first, 50e6), (first + before * NS, 50e6), (first + before * NS, final)]
        if name == "t":
            power_up += [(500 * NS, final), (500 * NS, 200e6)]
        restart = [(again, 50e6), (again + after * NS, 50e6), (again + after * NS, 200e6)]
        signals.update(merged(ring(name, power_up, 700 * NS), ring(name, restart, 1100 * NS)))
    write_vcd(folder / "startup.vcd", signals)

    # each net holds one value up to 1 ns before en rises, and another from then on
    readings = readings or {net: (0.5 + index * 0.1, 0.5 + index * 0.1) for index, net in enumerate(DISABLED_NETS)}
    rows = []
    for time in range(1101):
        values = [readings[net][0] if time <= 99 else readings[net][1] if 700 < time <= 799 else 1.8 - 0.01 * time / 11
                  for net in readings]
        rows.append(f" {time * NS:.10e}" + "".join(f" {value:17.10e}" for value in values) + "\n")
    (folder / "disabled.txt").write_text(" time " + " ".join(readings) + "\n" + "".join(rows))


def test_startup_known_answer(monkeypatch, tmp_path, capsys):
    # ph_X1 rises a tenth of a cycle after each fast stretch begins, so the rings settle 40.5 ns (p),
    # 60.5 ns (n) and 20.51 ns (t) after the power-up enable, and 80.5, 20.5 and 40.5 ns after the
    # restart; shunt_p differs by 3 mV between the two starts and ph_t1_b by 2.1 mV
    readings = {net: (0.9, 0.9) for net in DISABLED_NETS}
    readings["xdut.xcore.xgm_shunt_p"] = (1.2034, 1.2004)
    readings["ph_t1_b"] = (0.0, 0.0021)
    startup_run(tmp_path, readings)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main_of("startup")()
    timer_start = 20 + 0.1 / 196e6 / NS
    same_figures(figures(capsys.readouterr().out), {
        "oscillation_ns": [60.5, 80.5],
        "oscillation_p_ns": [40.5, 80.5],
        "oscillation_n_ns": [60.5, 20.5],
        "oscillation_t_ns": [timer_start, 40.5],
        "disabled_spread_mv": 3.0,
        "timer_mhz_at_m": 196.0,
        "timer_mhz": 200.0,
        "timer_error_at_m_pct": -2.0,
    }, rel=1e-6)


def test_startup_without_a_restart_fails(monkeypatch, tmp_path):
    startup_run(tmp_path, en_rises=(100 * NS, 1200 * NS))
    assert "en must rise, fall and rise again" in failure("startup", monkeypatch, tmp_path)


def test_startup_without_a_net_fails(monkeypatch, tmp_path):
    readings = {net: (0.9, 0.9) for net in DISABLED_NETS if net != "xdut.t1_b"}
    startup_run(tmp_path, readings)
    assert "no xdut.t1_b" in failure("startup", monkeypatch, tmp_path)


def trace_of(values_by_net, enables=(100 * NS, 800 * NS)):
    """A 1 ns trace where each net holds its two values before the two enables."""
    times = np.arange(1101) * NS
    trace = {"time": times}
    for net, (first, second) in values_by_net.items():
        trace[net] = np.where(times < enables[0], first, np.where(times < enables[1], second, 0.0))
        trace[net][(times > 300 * NS) & (times < 700 * NS)] = 5.0
    return trace


def test_spread_is_the_largest_difference_in_either_order():
    enables = (100.05 * NS, 800.05 * NS)
    for small, large in (((1.0, 1.004), (0.5, 0.493)), ((1.0, 0.996), (0.5, 0.507))):
        for nets in (("a", "b"), ("b", "a")):
            trace = trace_of(dict(zip(nets, (small, large))))
            assert disabled_spread(trace, enables, nets=("a", "b")) == (pytest.approx(0.007, rel=1e-9), nets[1])
            trace = trace_of(dict(zip(nets, (large, small))))
            assert disabled_spread(trace, enables, nets=("a", "b")) == (pytest.approx(0.007, rel=1e-9), nets[0])


def test_spread_reads_just_before_each_enable():
    # a step of 40 mV at the enable itself stays out of the reading
    trace = trace_of({"a": (0.2, 0.2)})
    trace["a"][(trace["time"] >= 100 * NS) & (trace["time"] < 101 * NS)] = 0.24
    assert disabled_spread(trace, (100.05 * NS, 800.05 * NS), nets=("a",))[0] == pytest.approx(0, abs=1e-12)


def test_spread_needs_two_starts_and_samples_before_each():
    trace = trace_of({"a": (0.2, 0.2)})
    with pytest.raises(ValueError, match="1 starts given"):
        disabled_spread(trace, (100 * NS,), nets=("a",))
    with pytest.raises(ValueError, match="no samples"):
        disabled_spread(trace, (0.5 * NS, 800 * NS), nets=("a",))
    with pytest.raises(ValueError, match="no b"):
        disabled_spread(trace, (100 * NS, 800 * NS), nets=("a", "b"))
