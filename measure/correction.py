"""Gap correction as done by the logic, bit-exact with rtl/gap_correct.sv."""

import numpy as np

FRAC_BITS = 6
STAGES = 10


def _as_decisions(decisions):
    bits = np.asarray(decisions)
    if bits.ndim != 2 or bits.shape[1] != STAGES:
        raise ValueError(f"decisions must be an (N, {STAGES}) array of D1..D10")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("decisions must be 0 or 1")
    return bits.astype(np.int64)


def raw_word(decisions):
    """x = sum of D_k * 2^(10-k) for each row of D1..D10."""
    bits = _as_decisions(decisions)
    weights = 2 ** np.arange(STAGES - 1, -1, -1)
    return bits @ weights


def split_raw(raw):
    """Decisions D1..D10 of raw 10-bit words."""
    words = np.asarray(raw)
    if words.size == 0 or not np.issubdtype(words.dtype, np.integer):
        raise ValueError("raw words must be a non-empty integer array")
    if (words < 0).any() or (words > 1023).any():
        raise ValueError("raw words must lie in 0..1023")
    shifts = np.arange(STAGES - 1, -1, -1)
    return (words.reshape(-1, 1) >> shifts) & 1


def quantise_gaps(gaps):
    """Gaps g1..g9 in raw units to the logic's fixed point (6 fractional bits)."""
    values = np.asarray(gaps, dtype=float)
    if values.shape != (9,) or not np.isfinite(values).all():
        raise ValueError("gaps must be nine finite numbers, stages 1 to 9")
    if (values < 0).any() or (values >= 1024).any():
        raise ValueError("gaps must lie in 0..1024 raw units")
    return np.floor(values * 2**FRAC_BITS + 0.5).astype(np.int64)


def correct(raw, gaps):
    """Codes and corrected y_1 (raw units) of raw words with gaps g1..g9.

    y_1 = x - sum(g_k * D_k), S_1 = 1024 - sum(g_k) and
    code = floor(256 * y_1 / S_1) clamped to 0..255, all in the logic's
    fixed point, so the codes match the RTL exactly.
    """
    bits = split_raw(raw)
    fixed = quantise_gaps(gaps)
    scale = 2**FRAC_BITS
    y1 = np.asarray(raw, dtype=np.int64).reshape(-1) * scale - bits[:, :9] @ fixed
    span = 1024 * scale - fixed.sum()
    if span <= 0:
        raise ValueError("gaps leave no span (sum of gaps must stay below 1024)")
    codes = np.clip(np.floor_divide(256 * y1, span), 0, 255)
    codes = np.where(y1 <= 0, 0, codes)
    return codes.astype(np.int64), y1 / scale
