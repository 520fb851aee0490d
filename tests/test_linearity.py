import numpy as np
import pytest

from measure.linearity import ramp_dnl, staircase_error, staircase_levels


def ramp_from_counts(counts, first=40):
    return np.repeat(np.arange(first, first + len(counts)), counts)


def test_dnl_and_missing_code():
    result = ramp_dnl(ramp_from_counts([3, 10, 10, 20, 0, 10, 10, 7]))
    assert result["first_code"] == 41
    np.testing.assert_allclose(result["dnl"], [0, 0, 1, -1, 0, 0])
    assert result["dnl_lsb"] == pytest.approx(1.0)
    assert result["missing_codes"] == 1


@pytest.mark.parametrize(
    "inner, worst, low, high",
    [([10, 13, 10, 2, 15], 0.8, -0.8, 0.5), ([10, 18, 10, 7, 5], 0.8, -0.5, 0.8)],
)
def test_largest_dnl_in_either_direction(inner, worst, low, high):
    result = ramp_dnl(ramp_from_counts([1] + inner + [900]))
    assert result["dnl_lsb"] == pytest.approx(worst)
    assert result["dnl_min"] == pytest.approx(low)
    assert result["dnl_max"] == pytest.approx(high)
    assert result["missing_codes"] == 0


@pytest.mark.parametrize("codes", [[], [5, 6, 7], [1.5, 2, 3, 4, 5], np.zeros((4, 4), int)])
def test_bad_ramps_fail(codes):
    with pytest.raises(ValueError):
        ramp_dnl(codes)


@pytest.mark.parametrize("bow, worst", [((0.5, -1.0), 1.0), ((-0.6, 1.2), 1.2)])
def test_staircase_error_from_fitted_line(bow, worst):
    levels = staircase_levels()
    assert levels.size == 17 and levels[0] == pytest.approx(-0.4) and levels[-1] == pytest.approx(0.4)
    codes = 127.5 + 318.0 * levels
    # this pattern is orthogonal to a line, so the fit stays put
    codes[[2, 14]] += bow[0]
    codes[8] += bow[1]
    assert staircase_error(levels, codes) == pytest.approx(worst, abs=1e-9)


def test_staircase_error_ignores_gain_and_offset():
    levels = staircase_levels()
    assert staircase_error(levels, 3.0 + 250.0 * levels) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize(
    "levels, codes",
    [([0.1, 0.2], [1, 2]), ([0.1, 0.2, 0.3], [1, 2]), ([0.1, 0.1, 0.1], [1, 2, 3]), ([0.1, np.nan, 0.3], [1, 2, 3])],
)
def test_bad_staircases_fail(levels, codes):
    with pytest.raises(ValueError):
        staircase_error(levels, codes)
