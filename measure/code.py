import numpy as np

FULL_SCALE = 0.125
CODE_SCALE = 128


def calibrated_code(count_in, count_0, count_fs):
    """DOUT as the tester forms it from mean counts, clamped to -128 to +127 and not rounded."""
    for name, value in (("COUNT_IN", count_in), ("COUNT_0", count_0), ("COUNT_FS", count_fs)):
        if not np.all(np.isfinite(value)):
            raise ValueError(f"{name} is not finite: {value}")
    if np.any(np.asarray(count_fs) == np.asarray(count_0)):
        raise ValueError(f"COUNT_FS equals COUNT_0 ({count_0}), so no calibration is possible")
    code = (np.asarray(count_in, dtype=np.float64) - count_0) / (np.asarray(count_fs, dtype=np.float64) - count_0) * CODE_SCALE
    code = np.clip(code, -CODE_SCALE, CODE_SCALE - 1)
    return float(code) if np.ndim(code) == 0 else code


def ideal_code(vin):
    """Code of an ideal quantizer, 128 at +125 mV."""
    return vin / FULL_SCALE * CODE_SCALE


def code_error_lsb(points):
    """Worst absolute code error in LSB over (vin, calibrated code) pairs."""
    if len(points) == 0:
        raise ValueError("no points")
    errors = []
    for vin, code in points:
        if not (np.isfinite(vin) and np.isfinite(code)):
            raise ValueError(f"non-finite point ({vin}, {code})")
        errors.append(abs(code - ideal_code(vin)))
    return float(max(errors))


def count_span(counts_pos, counts_neg):
    """Mean count at +125 mV less mean count at -125 mV."""
    if len(counts_pos) == 0 or len(counts_neg) == 0:
        raise ValueError("no conversions at one of the full-scale inputs")
    if not (np.all(np.isfinite(counts_pos)) and np.all(np.isfinite(counts_neg))):
        raise ValueError("non-finite count")
    return float(np.mean(counts_pos) - np.mean(counts_neg))
