"""Ideal real-number pipe of nine 1-bit stages and a final comparator."""

import numpy as np

from .characterise import flip_around_stage, gaps_from_stages
from .correction import correct, raw_word
from .linearity import ramp_dnl
from .spectrum import sndr_sfdr

FULL_SCALE = 0.8


def decisions(vin, gains, steps, offsets=None):
    """Decisions D1..D10 of differential inputs vin.

    Stage k decides D = vi > 0 and passes vo = G*vi - d*step/2 + offset on,
    with d = +1 for D = 1 and -1 for D = 0.
    """
    volts = np.atleast_1d(np.asarray(vin, dtype=float))
    gains = np.asarray(gains, dtype=float)
    steps = np.asarray(steps, dtype=float)
    offsets = np.zeros(9) if offsets is None else np.asarray(offsets, dtype=float)
    if gains.shape != (9,) or steps.shape != (9,) or offsets.shape != (9,):
        raise ValueError("gains, steps and offsets need nine values each")
    bits = np.zeros((volts.size, 10), dtype=np.int64)
    for k in range(9):
        decided = volts > 0
        bits[:, k] = decided
        volts = gains[k] * volts - np.where(decided, 0.5, -0.5) * steps[k] + offsets[k]
    bits[:, 9] = volts > 0
    return bits


def ideal_stages(gain, finite_gain=False, cap_ratio=11 / 14):
    """Gains and steps of nine equal stages.

    With finite_gain False the step is FS*(G - 1), the pipe of the design
    gaps. With finite_gain True the step follows a flip-around stage of
    C1/C2 = cap_ratio whose loop factor gives the gain G.
    """
    if finite_gain:
        _, step = flip_around_stage(cap_ratio, gain / (1 + cap_ratio))
    else:
        step = FULL_SCALE * (gain - 1)
    return np.full(9, float(gain)), np.full(9, step)


def convert(vin, gains, steps, gaps=None):
    """Codes and raw words of inputs through the pipe, corrected with gaps."""
    bits = decisions(vin, gains, steps)
    raw = raw_word(bits)
    if gaps is None:
        gaps, _ = gaps_from_stages(gains, steps)
    codes, _ = correct(raw, gaps)
    return codes, raw


def dr1_figures(gain=1.775, sine_points=4096, sine_cycles=2011, ramp_points=2**20):
    """SNDR of a full-scale sine and DNL of a full-scale ramp, exact gaps."""
    gains, steps = ideal_stages(gain)
    amplitude = FULL_SCALE / 2 * (1 - 1e-6)
    phase = np.arange(sine_points) * sine_cycles / sine_points
    sine_codes, _ = convert(amplitude * np.sin(2 * np.pi * phase + 0.1), gains, steps)
    sndr, sfdr = sndr_sfdr(sine_codes, signal_bin=sine_cycles)
    ramp = np.linspace(-amplitude, amplitude, ramp_points)
    ramp_codes, _ = convert(ramp, gains, steps)
    dnl = ramp_dnl(ramp_codes)
    return {
        "sndr_db": sndr,
        "sfdr_db": sfdr,
        "dnl_min": dnl["dnl_min"],
        "dnl_max": dnl["dnl_max"],
        "missing_codes": dnl["missing_codes"],
    }
