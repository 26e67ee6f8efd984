import math
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from measure.window import expected_m, start_half_cycles, window_half_cycles

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "cases" / "ideal_rings.sv"

# times in ps, frequencies in MHz, as the testbench takes them
STARTS = {"TIMER_START": 1370.0, "P_START": 530.0, "N_START": 2910.0, "STOP": 6.5e6}
CASES = {
    "timer 183 MHz, p above n": {"TIMER_MHZ": 183.37, "P_MHZ": 310.7, "N_MHZ": 95.3},
    "timer 150 MHz, n above p": {"TIMER_MHZ": 150.21, "P_MHZ": 70.9, "N_MHZ": 260.3},
}
CLK_MHZ = 5.0
TOLERANCE = 2.0


@dataclass
class Record:
    settings: dict
    clk: list = field(default_factory=list)
    window: list = field(default_factory=list)
    valid: list = field(default_factory=list)
    stopped: bool = False

    def period(self, ring="TIMER"):
        return 1e6 / self.settings[f"{ring}_MHZ"]

    def pulses(self):
        """Complete high pulses of window as (rise, fall)."""
        found = []
        rise = None
        for value, time in self.window:
            if value == 1:
                rise = time
            elif rise is not None:
                found.append((rise, time))
                rise = None
        return found


def parse(text, settings):
    record = Record(settings)
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "clk" and len(words) == 2:
                record.clk.append(float(words[1]))
            elif words[0] == "window" and len(words) == 3:
                record.window.append((int(words[1], 2), float(words[2])))
            elif words[0] == "valid" and len(words) == 4:
                record.valid.append((int(words[1]), int(words[2]), float(words[3])))
            elif words[0] == "stop" and len(words) == 2:
                record.stopped = True
            elif "$finish" in line:
                continue
            else:
                raise ValueError("unknown record")
        except ValueError:
            raise ValueError(f"testbench line {number} unreadable: '{line}'") from None
    return record


def simulate(folder, settings):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH, and the logic cases need it")
    program = folder / "ideal_rings.vvp"
    overrides = [f"-Pideal_rings.{name}={value}" for name, value in settings.items()]
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "ideal_rings", *overrides, "-o", str(program),
                            str(BENCH), *sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))],
                           capture_output=True, text=True, timeout=120)
    if build.returncode != 0 or build.stderr.strip():
        raise RuntimeError(f"iverilog failed or warned: {build.stderr[-2000:]}")
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=300)
    if run.returncode != 0:
        raise RuntimeError(f"vvp failed: {run.stdout[-1000:]}{run.stderr[-1000:]}")
    record = parse(run.stdout, settings)
    if not record.stopped:
        raise RuntimeError("the testbench did not reach its stop time")
    return record


@pytest.fixture(scope="module", params=list(CASES))
def record(request, tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("logic"), {**CASES[request.param], **STARTS})


def held_m(record):
    values = {m for _, m, _ in record.valid}
    assert len(values) == 1, f"m changed between frames: {sorted(values)}"
    return values.pop()


def on_grid(time, start, step):
    """Distance in ps from time to the nearest point start + k step."""
    return abs(time - start - round((time - start) / step) * step)


def ring_steps(record, ring, start, stop):
    """Phase steps of an ideal ring in (start, stop], and the nearest any step comes to either end."""
    step = record.period(ring) / 6
    origin = record.settings[f"{ring}_START"]
    nearest = min(on_grid(time, origin, step) for time in (start, stop))
    return math.floor((stop - origin) / step) - math.floor((start - origin) / step), nearest


def test_window_and_results_are_clean(record):
    assert [value for value, _ in record.window[:1]] == [0]
    values = [value for value, _ in record.window]
    assert all(first != second for first, second in zip(values, values[1:])), "window repeated a value"
    assert len(record.pulses()) >= 28
    assert len(record.valid) >= 26


def test_m_counts_the_timer_steps_of_one_clk_period(record):
    m = held_m(record)
    assert abs(m - expected_m(record.settings["TIMER_MHZ"] * 1e6, CLK_MHZ * 1e6)) <= 1


def test_window_high_time_is_the_count_window(record):
    half = record.period() / 2
    length = window_half_cycles(held_m(record)) * half
    for rise, fall in record.pulses():
        assert fall - rise == pytest.approx(length, abs=TOLERANCE), (rise, fall)


def test_window_edges_are_rising_timer_edges(record):
    # ph_t1 rises on the even half cycles and ph_t1_b on the odd ones
    half = record.period() / 2
    for _, time in record.window[1:]:
        assert on_grid(time, record.settings["TIMER_START"], half) <= TOLERANCE, time


def test_window_is_two_timer_cycles_after_the_start_sample(record):
    # the first half cycle after a clk edge takes clk high, and the start sample
    # follows it by the start count of half cycles
    period = record.period()
    half = period / 2
    origin = record.settings["TIMER_START"]
    delay = start_half_cycles(held_m(record)) * half + 2 * period
    for rise, _ in record.pulses():
        edge = max(time for time in record.clk if time < rise - delay)
        first = origin + math.ceil((edge - origin) / half) * half
        assert rise == pytest.approx(first + delay, abs=TOLERANCE), (edge, rise)


def test_dout_is_the_p_minus_n_count_of_the_window(record):
    period = record.period()
    difference = (record.settings["P_MHZ"] - record.settings["N_MHZ"]) * 1e-6
    pulses = record.pulses()
    for dout, _, time in record.valid:
        rise, fall = max(pulse for pulse in pulses if pulse[1] < time)

        # within one count a ring of the frequencies
        assert abs(dout - 6 * difference * (fall - rise)) < 2, (time, dout)

        # and exactly the steps between the two samples
        start, stop = rise - 2 * period, fall - 2 * period
        p_steps, p_nearest = ring_steps(record, "P", start, stop)
        n_steps, n_nearest = ring_steps(record, "N", start, stop)
        # edge times are rounded to 1 fs, so a step closer than that is a race
        assert min(p_nearest, n_nearest) > 0.01, "a ring step falls on a sample; choose other start times"
        assert dout == p_steps - n_steps, (time, dout, p_steps, n_steps)


def test_first_result_comes_from_the_frame_that_completes_m(record):
    # en rises at 130.7 ns; the edge at 400 ns starts m, the one at 600 ns completes it and
    # takes the first tracked sample, whose result follows before the edge at 800 ns
    first_valid = record.valid[0][2]
    edges_before = [time for time in record.clk if time < first_valid]
    assert len(edges_before) == 3, (first_valid, record.clk[:4])
