import numpy as np
import pytest

from measure.skew import SkewError, flip, skew_error_mv

GAIN, STEP = 1.78, 0.314


def stage(inputs, threshold):
    decisions = (inputs > threshold).astype(int)
    residues = GAIN * inputs - (2 * decisions - 1) * STEP / 2
    return residues, decisions


def sweep(threshold_mv, shift_mv, rising):
    slow_inputs = -12.5e-3 + 0.5e-3 * np.arange(50)
    slow = (slow_inputs, *stage(slow_inputs, threshold_mv * 1e-3))
    seen = 1e-3 * (25.1 * (1.0 - 0.04 * np.arange(50)))
    if not rising:
        seen = -seen
    fast = stage(seen, (threshold_mv + shift_mv) * 1e-3)
    return slow, fast


def test_known_shift():
    slow, fast = sweep(1.2, 2.0, rising=True)
    assert skew_error_mv(slow, [fast]) == pytest.approx(2.0, abs=0.55)


def test_worst_of_two_in_both_orders():
    slow, rise = sweep(0.7, 2.4, rising=True)
    _, fall = sweep(0.7, -0.8, rising=False)
    assert skew_error_mv(slow, [rise, fall]) == pytest.approx(2.4, abs=0.55)
    assert skew_error_mv(slow, [fall, rise]) == pytest.approx(2.4, abs=0.55)


def test_no_shift_reads_small():
    slow, fast = sweep(-3.0, 0.0, rising=False)
    assert skew_error_mv(slow, [fast]) < 0.55


def test_flip_needs_exactly_one_change():
    assert flip([0, 0, 1, 1]) == 1
    with pytest.raises(SkewError):
        flip([0, 1, 0, 1])
    with pytest.raises(SkewError):
        flip([0, 0, 0, 0])


def test_garbled_input_fails():
    slow, fast = sweep(0.0, 1.0, rising=True)
    broken = (slow[0][:-1], slow[1], slow[2])
    with pytest.raises(SkewError):
        skew_error_mv(broken, [fast])
    nan = (slow[0], np.where(np.arange(50) == 3, np.nan, slow[1]), slow[2])
    with pytest.raises(SkewError):
        skew_error_mv(nan, [fast])
    with pytest.raises(SkewError):
        skew_error_mv(slow, [])
