import numpy as np
import pytest

from measure import deviation
from measure.waves import read_wrdata

VDD = 1.8
STEP = 20e-12
LEVEL_ENDS = (290e-9, 440e-9, 585e-9)


def square_wave(time, frequencies, offset, duties=(0.5,), missing=()):
    """Full-swing square wave whose frequency steps at the level ends; cycle n rises where the phase
    passes n and falls at n plus duties[n % len(duties)]."""
    phase = np.empty_like(time)
    start_phase = offset
    start_time = 0.0
    for end, frequency in zip(LEVEL_ENDS, frequencies):
        inside = (time >= start_time) & (time <= end)
        phase[inside] = start_phase + frequency * (time[inside] - start_time)
        start_phase += frequency * (end - start_time)
        start_time = end
    cycle = np.floor(phase)
    duty = np.asarray(duties)[cycle.astype(int) % len(duties)]
    high = ((phase - cycle) < duty) & ~np.isin(cycle, missing)
    return np.where(high, VDD, 0.0)


def write_phases(path, rings, duties=(0.5,), drop=None, stopped=None, end=LEVEL_ENDS[-1], skipped=None):
    time = np.arange(0.0, end + STEP / 2, STEP)
    columns = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    for ring, frequencies in rings.items():
        for index, phase in enumerate(deviation.PHASES):
            missing = skipped[1] if skipped and f"ph_{ring}{phase}" == skipped[0] else ()
            wave = square_wave(time, frequencies, index / 6 + 0.01, duties, missing)
            if f"ph_{ring}{phase}" == stopped:
                wave = np.zeros_like(time)
            columns[f"v(ph_{ring}{phase})"] = wave
    if drop:
        del columns[drop]
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")


def measure(path):
    waves = read_wrdata(path)
    return {ring: deviation.ring_frequencies(waves, ring, VDD / 2) for ring in ("p", "n")}


def test_known_frequencies(tmp_path):
    path = tmp_path / "phases.txt"
    write_phases(path, {"p": (140e6, 230e6, 60e6), "n": (150e6, 55e6, 245e6)})
    rings = measure(path)
    assert rings["p"] == pytest.approx([140e6, 230e6, 60e6], rel=2e-3)
    assert rings["n"] == pytest.approx([150e6, 55e6, 245e6], rel=2e-3)
    assert deviation.deviation(*rings["p"]) == pytest.approx(80e6, rel=5e-3)
    assert deviation.deviation(*rings["n"]) == pytest.approx(95e6, rel=5e-3)


@pytest.mark.parametrize("zero, plus, minus, expected", [
    (140e6, 230e6, 60e6, 80e6),
    (140e6, 60e6, 230e6, 80e6),
    (140e6, 210e6, 40e6, 70e6),
    (140e6, 40e6, 210e6, 70e6),
])
def test_smaller_deviation_in_either_order(zero, plus, minus, expected):
    assert deviation.deviation(zero, plus, minus) == pytest.approx(expected)


@pytest.mark.parametrize("rings, expected", [
    ({"p": (140e6, 230e6, 60e6), "n": (150e6, 55e6, 245e6)}, 80e6),
    ({"p": (150e6, 55e6, 245e6), "n": (140e6, 230e6, 60e6)}, 80e6),
])
def test_smaller_ring_in_either_order(rings, expected):
    assert deviation.ring_deviation(rings) == pytest.approx(expected)


def test_falling_edges_carry_no_timing(tmp_path):
    path = tmp_path / "phases.txt"
    write_phases(path, {"p": (140e6, 230e6, 60e6), "n": (140e6, 60e6, 230e6)}, duties=(0.2, 0.75, 0.4))
    rings = measure(path)
    assert rings["p"] == pytest.approx([140e6, 230e6, 60e6], rel=2e-3)
    assert rings["n"] == pytest.approx([140e6, 60e6, 230e6], rel=2e-3)


def test_missing_output_fails(tmp_path):
    path = tmp_path / "phases.txt"
    write_phases(path, {"p": (140e6, 230e6, 60e6), "n": (140e6, 60e6, 230e6)}, drop="v(ph_n2_b)")
    with pytest.raises(ValueError, match="ph_n2_b"):
        measure(path)


def test_stopped_output_fails(tmp_path):
    path = tmp_path / "phases.txt"
    write_phases(path, {"p": (140e6, 230e6, 60e6), "n": (140e6, 60e6, 230e6)}, stopped="ph_p3")
    with pytest.raises(ValueError, match="ph_p3"):
        measure(path)


def test_short_record_fails(tmp_path):
    path = tmp_path / "phases.txt"
    write_phases(path, {"p": (140e6, 230e6, 60e6), "n": (140e6, 60e6, 230e6)}, end=550e-9)
    with pytest.raises(ValueError, match="record ends"):
        measure(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "phases.txt"
    write_phases(path, {"p": (140e6, 230e6, 60e6), "n": (140e6, 60e6, 230e6)})
    lines = path.read_text(encoding="ascii").splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n", encoding="ascii")
    with pytest.raises(ValueError):
        measure(path)


def test_output_that_drops_an_edge_fails(tmp_path):
    # ph_n2 misses its 47th pulse, near 377 ns in the +125 mV window, where ring n runs at 60 MHz
    path = tmp_path / "phases.txt"
    write_phases(path, {"p": (140e6, 230e6, 60e6), "n": (140e6, 60e6, 230e6)}, skipped=("ph_n2", (46,)))
    with pytest.raises(ValueError, match="v\\(ph_n2\\) runs at .* drops or adds edges"):
        measure(path)
