import math
import os
from dataclasses import dataclass

import numpy as np

TIME_EXPONENTS = {"s": 0, "ms": 3, "us": 6, "ns": 9, "ps": 12, "fs": 15}
SKIPPED_BLOCKS = {"$date", "$version", "$comment", "$scope", "$upscope"}
DUMP_KEYWORDS = {"$dumpvars", "$dumpall", "$dumpon", "$dumpoff"}
KNOWN = ("0", "1")


@dataclass(frozen=True)
class Signal:
    """Value changes of one variable, times in seconds.

    A wire holds the characters 0, 1, x and z, a real holds floats.
    """

    name: str
    times: np.ndarray
    values: np.ndarray
    kind: str = "wire"

    def __post_init__(self):
        if len(self.times) != len(self.values):
            raise ValueError(f"{self.name}: {len(self.times)} times but {len(self.values)} values")
        if np.any(np.diff(self.times) < 0):
            raise ValueError(f"{self.name}: change times go backwards")


def _read_text(path):
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no such file")
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except UnicodeDecodeError as error:
        raise ValueError(f"{path}: not a text file (byte {error.start})") from None
    if not text.strip():
        raise ValueError(f"{path}: empty file")

    # both writers end every line with a newline, so a missing one means a cut file
    if not text.endswith("\n"):
        raise ValueError(f"{path}: last line is cut short")
    return text


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _timescale(path, number, words):
    text = "".join(words)
    digits = text.rstrip("abcdefghijklmnopqrstuvwxyz")
    unit = text[len(digits):]
    if digits not in ("1", "10", "100") or unit not in TIME_EXPONENTS:
        raise ValueError(f"{path}:{number}: bad timescale '{' '.join(words)}'")
    return int(digits), TIME_EXPONENTS[unit]


def read_vcd(path):
    """Read a VCD file into a dict of Signal by variable name."""
    text = _read_text(path)
    lines = text.splitlines()

    # header
    names_by_code = {}
    kinds = {}
    timescale = None
    block = None
    block_words = []
    block_line = 0
    body_start = None
    for number, line in enumerate(lines, start=1):
        words = line.split()
        for position, word in enumerate(words):
            if block is None:
                if not word.startswith("$"):
                    raise ValueError(f"{path}:{number}: unexpected '{word}' in the header")
                block, block_words, block_line = word, [], number
                continue
            if word != "$end":
                block_words.append(word)
                continue

            if block == "$timescale":
                timescale = _timescale(path, block_line, block_words)
            elif block == "$var":
                if len(block_words) not in (4, 5):
                    raise ValueError(f"{path}:{block_line}: bad $var declaration")
                kind, size, code, name = block_words[:4]
                if kind not in ("wire", "reg", "real") or size != "1":
                    raise ValueError(f"{path}:{block_line}: only one-bit wires and reals are read, not '{kind} {size}'")
                if name in kinds:
                    raise ValueError(f"{path}:{block_line}: signal '{name}' declared twice")
                names_by_code.setdefault(code, []).append(name)
                kinds[name] = "real" if kind == "real" else "wire"
            elif block == "$enddefinitions":
                if position != len(words) - 1:
                    raise ValueError(f"{path}:{number}: text after $enddefinitions")
                body_start = number
            elif block not in SKIPPED_BLOCKS:
                raise ValueError(f"{path}:{block_line}: unknown header keyword '{block}'")
            block = None
        if body_start is not None:
            break

    if body_start is None:
        if block is not None:
            raise ValueError(f"{path}:{block_line}: '{block}' has no $end and there is no $enddefinitions")
        raise ValueError(f"{path}: no $enddefinitions, so the header is incomplete")
    if timescale is None:
        raise ValueError(f"{path}: no $timescale")
    if not kinds:
        raise ValueError(f"{path}: no signals declared")

    # value changes
    ticks = {name: [] for name in kinds}
    values = {name: [] for name in kinds}
    tick = 0
    in_dump = False
    for number, line in enumerate(lines[body_start:], start=body_start + 1):
        words = line.split()
        if not words:
            continue
        first = words[0]

        if first in DUMP_KEYWORDS or first == "$end":
            if len(words) != 1 or in_dump == (first != "$end"):
                raise ValueError(f"{path}:{number}: unparsable line '{line.strip()}'")
            in_dump = first != "$end"
            continue

        if first.startswith("#"):
            if len(words) != 1 or not first[1:].isdigit():
                raise ValueError(f"{path}:{number}: bad time '{line.strip()}'")
            if int(first[1:]) < tick:
                raise ValueError(f"{path}:{number}: time {first} goes back from #{tick}")
            tick = int(first[1:])
            continue

        if first[0] in "rR" and len(words) == 2 and _is_number(first[1:]):
            code, value = words[1], float(first[1:])
        elif len(words) == 1 and len(first) > 1 and first[0] in "01xXzZ":
            code, value = first[1:], first[0].lower()
        else:
            raise ValueError(f"{path}:{number}: unparsable line '{line.strip()}'")
        if code not in names_by_code:
            raise ValueError(f"{path}:{number}: change for undeclared identifier '{code}'")

        # the last change at one time stands, as in any VCD reader
        for name in names_by_code[code]:
            if (kinds[name] == "real") != isinstance(value, float):
                raise ValueError(f"{path}:{number}: value '{first}' does not suit {kinds[name]} '{name}'")
            if ticks[name] and ticks[name][-1] == tick:
                values[name][-1] = value
            else:
                ticks[name].append(tick)
                values[name].append(value)

    if in_dump:
        raise ValueError(f"{path}: dump block has no $end")

    # divide by the power of ten, so that whole ticks convert correctly rounded
    multiplier, exponent = timescale
    signals = {}
    for name, kind in kinds.items():
        times = np.array(ticks[name], dtype=np.float64) * multiplier / 10.0**exponent
        array = np.array(values[name], dtype=np.float64 if kind == "real" else "<U1")
        signals[name] = Signal(name, times, array, kind)
    return signals


def _require_known(signal, start, stop):
    if signal.kind != "wire":
        raise ValueError(f"{signal.name}: a real signal has no logic value")
    first = max(np.searchsorted(signal.times, start, side="right") - 1, 0)
    last = np.searchsorted(signal.times, stop, side="right")
    for index in range(first, last):
        if signal.values[index] not in KNOWN:
            at = max(signal.times[index], start)
            raise ValueError(f"{signal.name}: value is {signal.values[index]} at {at:.6g} s, inside [{start:.6g}, {stop:.6g}] s")


def edges(signal, rising=True, start=None, stop=None):
    """Times of rising (0 to 1) or falling (1 to 0) edges within [start, stop].

    The window runs from the first recorded value to the end unless given.
    An x or z in force anywhere in it is an error.
    """
    if len(signal.times) == 0:
        raise ValueError(f"{signal.name}: no values recorded")
    start = signal.times[0] if start is None else start
    stop = math.inf if stop is None else stop
    if stop < start:
        raise ValueError(f"{signal.name}: window ends at {stop:.6g} s, before its start at {start:.6g} s")
    _require_known(signal, start, stop)

    before, after = ("0", "1") if rising else ("1", "0")
    hits = np.flatnonzero((signal.values[:-1] == before) & (signal.values[1:] == after)) + 1
    times = signal.times[hits]
    return times[(times >= start) & (times <= stop)]


def bus_at(waves, names_msb_first, times, signed=False):
    """Value of a bus of one-bit signals at the given times.

    At a change time the new value is taken. Signed reads two's complement.
    """
    if not names_msb_first:
        raise ValueError("bus has no bits")
    scalar = np.ndim(times) == 0
    times = np.atleast_1d(np.asarray(times, dtype=np.float64))
    width = len(names_msb_first)

    result = np.zeros(len(times), dtype=np.int64)
    for name in names_msb_first:
        if name not in waves:
            raise KeyError(f"bus bit '{name}' is not in the waveform")
        signal = waves[name]
        if signal.kind != "wire":
            raise ValueError(f"bus bit '{name}' is a real signal")
        indices = np.searchsorted(signal.times, times, side="right") - 1
        for time, index in zip(times, indices):
            if index < 0:
                raise ValueError(f"{name}: no value yet at {time:.6g} s")
            if signal.values[index] not in KNOWN:
                raise ValueError(f"{name}: value is {signal.values[index]} at {time:.6g} s")
        result = (result << 1) | (signal.values[indices] == "1")

    if signed:
        result = np.where(result >= 1 << (width - 1), result - (1 << width), result)
    return int(result[0]) if scalar else result


def read_wrdata(path):
    """Read wrdata output written with wr_singlescale and wr_vecnames.

    Returns a dict of float arrays by vector name, the scale (time) first.
    """
    text = _read_text(path)
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]

    header_line, names = lines[0]
    if _is_number(names[0]):
        raise ValueError(f"{path}:{header_line}: no header of vector names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}:{header_line}: a name is repeated, so the scale is written more than once (set wr_singlescale)")
    if len(names) < 2:
        raise ValueError(f"{path}:{header_line}: no vector beside the scale")
    if len(lines) < 2:
        raise ValueError(f"{path}: header but no data")

    rows = []
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise ValueError(f"{path}:{number}: {len(words)} columns, but the header has {len(names)}")
        if not all(_is_number(word) for word in words):
            raise ValueError(f"{path}:{number}: not a number in '{' '.join(words)}'")
        rows.append([float(word) for word in words])

    table = np.array(rows, dtype=np.float64)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value in the data")
    return {name: table[:, column] for column, name in enumerate(names)}


def crossings(time, values, threshold, rising=True):
    """Times at which values pass through threshold upwards (or downwards), interpolated between samples."""
    time = np.asarray(time, dtype=np.float64)
    values = np.asarray(values, dtype=np.float64)
    if time.shape != values.shape or time.ndim != 1:
        raise ValueError(f"time and values differ in shape: {time.shape} and {values.shape}")
    if np.any(np.diff(time) < 0):
        raise ValueError("time goes backwards between samples")
    above = values >= threshold
    if rising:
        hits = np.flatnonzero(~above[:-1] & above[1:])
    else:
        hits = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[hits], time[hits + 1]
    v0, v1 = values[hits], values[hits + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def analog_wire(name, time, values, threshold):
    """An analog trace read as a wire, 1 at or above threshold, with its changes at the interpolated crossings."""
    time = np.asarray(time, dtype=np.float64)
    values = np.asarray(values, dtype=np.float64)
    if len(time) < 2:
        raise ValueError(f"{name}: fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError(f"{name}: non-finite sample")
    up = crossings(time, values, threshold, True)
    down = crossings(time, values, threshold, False)
    changes = np.concatenate((up, down))
    order = np.argsort(changes, kind="stable")
    levels = np.concatenate((np.full(len(up), "1"), np.full(len(down), "0")))[order]
    first = "1" if values[0] >= threshold else "0"
    times = np.concatenate(([time[0]], changes[order]))
    return Signal(name, times, np.concatenate(([first], levels)).astype("<U1"))
