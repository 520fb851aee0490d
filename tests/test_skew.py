import numpy as np
import pytest

from measure.skew import SkewError, ramp_shifts_mv, skew_error_mv, threshold

GAIN, STEP = 1.78, 0.314


def residues(inputs, decisions):
    return GAIN * inputs - (2 * decisions - 1) * STEP / 2 + 0.02 * inputs**2


def search(trip, count=12, first=16e-3, ratio=0.55):
    """Inputs and decisions of a successive-approximation search on trip."""
    inputs, decisions, value = [], [], 0.0
    for k in range(count):
        decision = int(value > trip)
        inputs.append(value)
        decisions.append(decision)
        value -= first * ratio**k * (2 * decision - 1)
    return np.array(inputs), np.array(decisions)


def held(trip_mv):
    inputs, decisions = search(trip_mv * 1e-3)
    return inputs, residues(inputs, decisions), decisions


def ramp(trip_mv, shift_mv):
    inputs, decisions = search((trip_mv + shift_mv) * 1e-3)
    return residues(inputs, decisions), decisions


def test_known_shift_and_sign():
    assert ramp_shifts_mv(held(1.2), [ramp(1.2, 2.0)])[0] == pytest.approx(2.0, abs=0.05)
    assert ramp_shifts_mv(held(-0.7), [ramp(-0.7, -1.5)])[0] == pytest.approx(-1.5, abs=0.05)


def test_worst_of_two_in_both_orders():
    rise, fall = ramp(0.7, 2.4), ramp(0.7, -0.8)
    assert skew_error_mv(held(0.7), [rise, fall]) == pytest.approx(2.4, abs=0.05)
    assert skew_error_mv(held(0.7), [fall, rise]) == pytest.approx(2.4, abs=0.05)
    shifts = ramp_shifts_mv(held(0.7), [fall, rise])
    assert shifts[0] == pytest.approx(-0.8, abs=0.05)
    assert shifts[1] == pytest.approx(2.4, abs=0.05)


def test_no_shift_reads_small():
    assert skew_error_mv(held(-3.0), [ramp(-3.0, 0.0)]) < 0.05


def test_threshold_is_the_last_bracket():
    assert threshold([0.0, 16e-3, 7e-3, 2e-3, 3e-3], [0, 1, 1, 0, 1]) == pytest.approx(2.5e-3)
    # an early decision against the threshold found later is not used
    assert threshold([1e-3, -8e-3, 4e-3, 0.0, -0.4e-3], [0, 0, 1, 1, 1]) == pytest.approx(-4.2e-3)
    with pytest.raises(SkewError):
        threshold([1e-3, 2e-3, 3e-3, 4e-3], [1, 1, 1, 1])
    with pytest.raises(SkewError):
        threshold([1e-3, 2e-3, 3e-3, 4e-3], [0, 0, 2, 1])


def test_garbled_input_fails():
    inputs, values, decisions = held(0.0)
    fast = ramp(0.0, 1.0)
    with pytest.raises(SkewError):
        skew_error_mv((inputs[:-1], values, decisions), [fast])
    with pytest.raises(SkewError):
        skew_error_mv((inputs, np.where(np.arange(12) == 3, np.nan, values), decisions), [fast])
    with pytest.raises(SkewError):
        skew_error_mv((inputs, values, decisions), [])
    with pytest.raises(SkewError):
        skew_error_mv((inputs, -values, decisions), [fast])
