import numpy as np
import pytest

from measure.waves import Signal, analog_wire, bus_at, crossings, edges, read_vcd, read_wrdata

BUS = ["dbus3", "dbus2", "dbus1", "dbus0"]


@pytest.fixture
def waves(cases):
    return read_vcd(cases / "clock_bus.vcd")


def write_copy(tmp_path, source, change):
    lines = source.read_text().splitlines(keepends=True)
    target = tmp_path / source.name
    target.write_text("".join(change(lines)))
    return target


# clock edges

def test_clock_edges_and_frequency(waves):
    rising = edges(waves["dclk"])
    falling = edges(waves["dclk"], rising=False)
    assert len(rising) == 17 and len(falling) == 16

    # crossing at 5.05 ns, then the bridge delay and one time step
    assert rising[0] == pytest.approx(5.05e-9, abs=10e-12)
    assert falling[0] == pytest.approx(10.05e-9, abs=10e-12)
    assert np.allclose(np.diff(rising), 10e-9, rtol=0, atol=2e-15)
    assert (len(rising) - 1) / (rising[-1] - rising[0]) == pytest.approx(100e6, rel=1e-6)


def test_picosecond_timescale(cases, waves):
    picoseconds = read_vcd(cases / "clock_bus_ps.vcd")
    assert np.allclose(edges(picoseconds["dclk"]), edges(waves["dclk"]), rtol=0, atol=1e-12)


def test_unknown_only_fails_where_needed(waves):
    with pytest.raises(ValueError, match="dq: value is x"):
        edges(waves["dq"])
    assert len(edges(waves["dq"], start=8e-9)) > 0

    with pytest.raises(ValueError, match="dtri: value is z"):
        edges(waves["dtri"], start=62e-9, stop=130e-9)
    rising = edges(waves["dtri"], start=62e-9, stop=120e-9)
    assert rising == pytest.approx([66.05e-9, 76.05e-9, 86.05e-9, 96.05e-9, 106.05e-9, 116.05e-9], abs=10e-12)


# bus

def test_bus_unsigned_and_signed(waves):
    times = np.array([7, 57, 87, 127, 157]) * 1e-9
    assert list(bus_at(waves, BUS, times)) == [0, 5, 8, 12, 15]
    assert list(bus_at(waves, BUS, times, signed=True)) == [0, 5, -8, -4, -1]
    assert bus_at(waves, BUS, 37e-9, signed=True) == 3

    # at a change time the new value is read
    change = waves["dbus0"].times[1]
    assert bus_at(waves, BUS, [np.nextafter(change, 0), change]).tolist() == [0, 1]


def test_bus_with_unknown_bit(waves):
    assert bus_at(waves, ["dq", "dbus0"], 20e-9) == 3
    with pytest.raises(ValueError, match="dq: value is x"):
        bus_at(waves, ["dq", "dbus0"], [20e-9, 3e-9])
    with pytest.raises(KeyError, match="dbus4"):
        bus_at(waves, ["dbus4"] + BUS, 7e-9)


def test_handwritten_vcd(tmp_path):
    path = tmp_path / "small.vcd"
    path.write_text(
        "$timescale 10ns $end\n"
        "$var wire 1 ! a $end\n"
        "$var real 1 \" v(out) $end\n"
        "$enddefinitions $end\n"
        "$dumpvars\n0!\nr0.5 \"\n$end\n"
        "#3\n1!\n0!\n"
        "#7\n1!\nr1.25 \"\n"
        "#9\n0!\n")
    waves = read_vcd(path)

    # the last change at one time stands, so #3 is no edge
    assert edges(waves["a"]).tolist() == pytest.approx([70e-9], rel=1e-12)
    assert edges(waves["a"], rising=False).tolist() == pytest.approx([90e-9], rel=1e-12)
    assert waves["v(out)"].values.tolist() == [0.5, 1.25]
    with pytest.raises(ValueError, match="real"):
        edges(waves["v(out)"])


# bad files

def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="absent.vcd"):
        read_vcd(tmp_path / "absent.vcd")


def test_empty_file(tmp_path):
    empty = tmp_path / "empty.vcd"
    empty.write_text("")
    with pytest.raises(ValueError, match="empty.vcd: empty"):
        read_vcd(empty)


def test_garbled_line(cases, tmp_path):
    garbled = write_copy(tmp_path, cases / "clock_bus.vcd", lambda lines: lines[:30] + ["1 !\n"] + lines[30:])
    with pytest.raises(ValueError, match=r"clock_bus.vcd:31: unparsable"):
        read_vcd(garbled)


def test_undeclared_identifier(cases, tmp_path):
    stray = write_copy(tmp_path, cases / "clock_bus.vcd", lambda lines: lines + ["1~\n"])
    with pytest.raises(ValueError, match="undeclared identifier '~'"):
        read_vcd(stray)


def test_truncated_header(cases, tmp_path):
    truncated = write_copy(tmp_path, cases / "clock_bus.vcd", lambda lines: lines[:6])
    with pytest.raises(ValueError, match="no \\$enddefinitions"):
        read_vcd(truncated)


def test_truncated_mid_line(cases, tmp_path):
    truncated = write_copy(tmp_path, cases / "clock_bus.vcd", lambda lines: lines[:40] + [lines[40][:3]])
    with pytest.raises(ValueError, match="cut short"):
        read_vcd(truncated)


def test_time_going_back(cases, tmp_path):
    shuffled = write_copy(tmp_path, cases / "clock_bus.vcd", lambda lines: lines + ["#1000\n"])
    with pytest.raises(ValueError, match="goes back"):
        read_vcd(shuffled)


# wrdata

def test_wrdata_columns(cases):
    data = read_wrdata(cases / "clock_bus.txt")
    assert list(data) == ["time", "v(clk)", "i(vclk)"]

    # the clock source drives 1 kohm
    time = data["time"]
    pulse = np.interp(time, [0, 5e-9, 5.1e-9, 10e-9, 10.1e-9, 12e-9], [0, 0, 1.8, 1.8, 0, 0])
    assert np.allclose(data["v(clk)"], pulse, atol=1e-9)
    assert np.allclose(data["i(vclk)"], -data["v(clk)"] / 1e3, atol=1e-12)


def test_wrdata_missing_and_garbled(cases, tmp_path):
    with pytest.raises(FileNotFoundError, match="absent.txt"):
        read_wrdata(tmp_path / "absent.txt")

    garbled = write_copy(tmp_path, cases / "clock_bus.txt", lambda lines: lines[:9] + [lines[9].replace("e", "q", 1)] + lines[10:])
    with pytest.raises(ValueError, match="clock_bus.txt:10: not a number"):
        read_wrdata(garbled)

    short = write_copy(tmp_path, cases / "clock_bus.txt", lambda lines: lines[:9] + [" ".join(lines[9].split()[:2]) + "\n"])
    with pytest.raises(ValueError, match="clock_bus.txt:10: 2 columns"):
        read_wrdata(short)

    no_names = write_copy(tmp_path, cases / "clock_bus.txt", lambda lines: lines[1:])
    with pytest.raises(ValueError, match="wr_vecnames"):
        read_wrdata(no_names)


def test_edges_of_handmade_signal():
    signal = Signal("phase", np.array([0.0, 1.0, 2.0, 3.0, 4.0]), np.array(list("01010")))
    assert list(edges(signal)) == [1.0, 3.0]
    assert list(edges(signal, rising=False)) == [2.0, 4.0]
    assert list(edges(signal, start=1.5, stop=3.5)) == [3.0]


# crossings of analog traces

def test_crossings_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    assert crossings(time, values, 0.9) == pytest.approx([1.5], abs=1e-12)
    assert crossings(time, values, 0.9, rising=False) == pytest.approx([3.5], abs=1e-12)

    # a lower threshold is met earlier on the way up and later on the way down
    assert crossings(time, values, 0.45) == pytest.approx([1.25], abs=1e-12)
    assert crossings(time, values, 0.45, rising=False) == pytest.approx([3.75], abs=1e-12)


def test_crossings_need_rising_time():
    with pytest.raises(ValueError, match="goes backwards"):
        crossings(np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0]), 0.5)
    with pytest.raises(ValueError, match="differ in shape"):
        crossings(np.array([0.0, 1.0]), np.array([0.0, 1.0, 0.0]), 0.5)


def test_clock_trace_as_wire(cases, waves):
    data = read_wrdata(cases / "clock_bus.txt")
    clock = analog_wire("clk", data["time"], data["v(clk)"], 0.9)
    assert edges(clock) == pytest.approx([5.05e-9], abs=1e-13)
    assert edges(clock, rising=False) == pytest.approx([10.05e-9], abs=1e-13)

    # the bridge in the same deck reports each edge 1 ps late, at the next time step
    assert edges(waves["dclk"])[0] - edges(clock)[0] == pytest.approx(1e-12, abs=10e-12)


def test_wire_of_a_trace_that_starts_high():
    time = np.linspace(0.0, 4.0, 9)
    values = np.where((time > 1.2) & (time < 2.8), 0.0, 1.8)
    wire = analog_wire("phase", time, values, 0.9)
    assert list(wire.values) == ["1", "0", "1"]
    assert list(edges(wire)) == pytest.approx([2.75])
    assert list(edges(wire, rising=False)) == pytest.approx([1.25])


def test_wire_refuses_short_or_broken_traces():
    with pytest.raises(ValueError, match="fewer than two samples"):
        analog_wire("phase", np.array([0.0]), np.array([1.0]), 0.9)
    with pytest.raises(ValueError, match="non-finite"):
        analog_wire("phase", np.array([0.0, 1.0]), np.array([0.0, np.nan]), 0.9)
