"""Stage characterisation fits and the gap computation."""

import numpy as np

FULL_SCALE = 0.8


def _finite(name, *values):
    for value in values:
        if value is None or not np.isfinite(np.asarray(value, dtype=float)).all():
            raise ValueError(f"{name} must be finite numbers")


def stage_gain(vin, vout):
    """Gain G from two DC inputs on one side of the threshold and their residues."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.shape != (2,) or vout.shape != (2,):
        raise ValueError("stage_gain needs exactly two inputs and two residues")
    _finite("stage_gain inputs", vin, vout)
    if vin[0] == vin[1]:
        raise ValueError("stage_gain needs two different inputs")
    if np.sign(vin[0]) != np.sign(vin[1]) or 0.0 in vin:
        raise ValueError("both inputs must lie on the same side of the threshold")
    return float((vout[1] - vout[0]) / (vin[1] - vin[0]))


def dac_step(vin, residue_low, residue_high, gain):
    """DAC step and offset from the residues of one input with D = 0 and D = 1.

    The residue is vo = G*vi - d*step/2 + offset with d = -1 for D = 0 and
    d = +1 for D = 1, so step = vo(D=0) - vo(D=1).
    """
    _finite("dac_step arguments", vin, residue_low, residue_high, gain)
    step = float(residue_low - residue_high)
    if step <= 0:
        raise ValueError("the residue with D = 0 must lie above the one with D = 1")
    offset = float((residue_low + residue_high) / 2 - gain * vin)
    return step, offset


def gaps_from_stages(gains, steps, full_scale=FULL_SCALE):
    """Gaps g1..g9 and spans S1..S10 from stage gains and DAC steps.

    g_k = 2^(10-k) - step_k * S_(k+1) / full_scale with S_10 = 2 and
    S_k = G_k * S_(k+1).
    """
    gains = np.asarray(gains, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if gains.shape != (9,) or steps.shape != (9,):
        raise ValueError("gains and steps must hold nine values, stages 1 to 9")
    _finite("gains and steps", gains, steps)
    if (gains <= 1).any() or (gains >= 2).any():
        raise ValueError("stage gains must lie between 1 and 2")
    spans = np.zeros(11)
    spans[10] = 2.0
    gaps = np.zeros(10)
    for k in range(9, 0, -1):
        gaps[k] = 2.0 ** (10 - k) - steps[k - 1] * spans[k + 1] / full_scale
        spans[k] = gains[k - 1] * spans[k + 1]
    return gaps[1:], spans[1:]


def flip_around_stage(cap_ratio, loop_factor, full_scale=FULL_SCALE):
    """Gain and DAC step of a flip-around MDAC: G = (1 + C1/C2) F, step = FS (C1/C2) F."""
    _finite("flip_around_stage arguments", cap_ratio, loop_factor)
    return (1 + cap_ratio) * loop_factor, full_scale * cap_ratio * loop_factor


def fit_stage(inputs, residues, decisions):
    """Gain, DAC step and offset of one stage from held inputs on both sides.

    Least-squares fit of vo = G*vi - d*step/2 + offset with d = +1 where the
    stage decided 1 and -1 where it decided 0. Returns a dict with gain,
    step, offset and the largest fit residual (V).
    """
    vin = np.asarray(inputs, dtype=float)
    vout = np.asarray(residues, dtype=float)
    bits = np.asarray(decisions)
    if vin.ndim != 1 or vin.shape != vout.shape or vin.shape != bits.shape:
        raise ValueError("inputs, residues and decisions must be one-dimensional and of equal length")
    _finite("fit_stage inputs and residues", vin, vout)
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("decisions must be 0 or 1")
    if bits.sum() < 2 or (1 - bits).sum() < 2:
        raise ValueError("fit_stage needs at least two inputs on each side of the threshold")
    sign = np.where(bits == 1, 1.0, -1.0)
    design = np.column_stack([vin, -sign / 2, np.ones_like(vin)])
    (gain, step, offset), *_ = np.linalg.lstsq(design, vout, rcond=None)
    if step <= 0:
        raise ValueError("the fitted DAC step is not positive, decisions and residues disagree")
    residual = float(np.abs(vout - design @ np.array([gain, step, offset])).max())
    return {"gain": float(gain), "step": float(step), "offset": float(offset), "residual": residual}
