import numpy as np


def nonlinearity_pct(vin, fdiff):
    """Largest residual from the least-squares line, in percent of the fitted span."""
    vin = np.asarray(vin, dtype=np.float64)
    fdiff = np.asarray(fdiff, dtype=np.float64)
    if vin.ndim != 1 or fdiff.ndim != 1 or len(vin) != len(fdiff):
        raise ValueError(f"vin and fdiff must be equal-length lists, got shapes {vin.shape} and {fdiff.shape}")
    if len(vin) < 3:
        raise ValueError(f"{len(vin)} points, at least 3 needed for a best-fit line")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(fdiff))):
        raise ValueError("non-finite input or frequency")
    if np.ptp(vin) == 0:
        raise ValueError("every point has the same input")

    slope, intercept = np.polyfit(vin, fdiff, 1)
    fit = slope * vin + intercept
    span = abs(slope * (vin.max() - vin.min()))
    if span == 0:
        raise ValueError("fitted line is flat, so the span is zero")
    return float(np.max(np.abs(fdiff - fit)) / span * 100)
