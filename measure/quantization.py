import numpy as np

# rising edges a ring cycle, one for each buffered output
PHASE_STEPS = 6


def predicted_count(p_hz, n_hz, seconds):
    """The P minus N count that rings of these mean frequencies give in a window."""
    if not seconds > 0:
        raise ValueError(f"a window of {seconds:.6g} s is empty")
    return PHASE_STEPS * (p_hz - n_hz) * seconds


def count_errors(counts, predictions):
    """rms and largest absolute difference of each count from its prediction."""
    counts = np.asarray(counts, dtype=np.float64)
    predictions = np.asarray(predictions, dtype=np.float64)
    if counts.ndim != 1 or counts.shape != predictions.shape:
        raise ValueError(f"{counts.size} counts against {predictions.size} predictions")
    if counts.size == 0:
        raise ValueError("no counts to compare")
    if not (np.all(np.isfinite(counts)) and np.all(np.isfinite(predictions))):
        raise ValueError("a count or prediction is not a finite number")
    errors = counts - predictions
    return float(np.sqrt(np.mean(errors**2))), float(np.max(np.abs(errors)))
