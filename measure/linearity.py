"""DNL by code histogram and the error of a staircase from its fitted line."""

import numpy as np


def ramp_dnl(codes):
    """DNL of a ramp by code histogram.

    The end codes of the ramp are partly filled, so the histogram is taken
    over the codes strictly inside the ramp's range. Returns the DNL per code
    (from the code above the lowest), the largest |DNL|, and the number of
    missing codes inside the range.
    """
    values = np.asarray(codes)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("codes must be a non-empty one-dimensional array")
    if not np.issubdtype(values.dtype, np.integer):
        if not np.isfinite(values).all() or (values != np.round(values)).any():
            raise ValueError("codes must be whole numbers")
        values = values.astype(np.int64)
    low, high = values.min(), values.max()
    if high - low < 3:
        raise ValueError("the ramp must span at least four codes")
    counts = np.bincount(values - low, minlength=high - low + 1)[1:-1]
    dnl = counts / counts.mean() - 1
    return {
        "dnl": dnl,
        "first_code": int(low + 1),
        "dnl_lsb": float(np.abs(dnl).max()),
        "dnl_min": float(dnl.min()),
        "dnl_max": float(dnl.max()),
        "missing_codes": int((counts == 0).sum()),
    }


def staircase_error(inputs, codes):
    """Largest error in LSB of staircase codes from their least-squares line.

    inputs are the staircase levels and codes the code at each (a mean code
    may be fractional).
    """
    levels = np.asarray(inputs, dtype=float)
    values = np.asarray(codes, dtype=float)
    if levels.ndim != 1 or levels.shape != values.shape:
        raise ValueError("inputs and codes must be one-dimensional and of equal length")
    if levels.size < 3:
        raise ValueError("a staircase needs at least three levels")
    if not (np.isfinite(levels).all() and np.isfinite(values).all()):
        raise ValueError("inputs and codes must be finite numbers")
    if np.ptp(levels) == 0:
        raise ValueError("the staircase levels are all equal")
    slope, offset = np.polyfit(levels, values, 1)
    errors = values - (slope * levels + offset)
    return float(np.abs(errors).max())


def staircase_levels(count=17, full_scale=0.8):
    """Evenly spaced differential levels across full scale, ends included."""
    return np.linspace(-full_scale / 2, full_scale / 2, count)
