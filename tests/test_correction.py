import numpy as np
import pytest

from measure.correction import correct, quantise_gaps, raw_word, split_raw

DESIGN_GAPS = [359.272, 169.956, 79.525, 36.690, 16.614, 7.332, 3.117, 1.249, 0.450]


def test_raw_word_weights_d1_highest():
    bits = np.zeros((2, 10), int)
    bits[0, 0] = 1
    bits[1, 9] = 1
    np.testing.assert_array_equal(raw_word(bits), [512, 1])
    np.testing.assert_array_equal(split_raw(np.array([512, 1]))[:, [0, 9]], [[1, 0], [0, 1]])


def test_gaps_quantised_to_six_fraction_bits():
    np.testing.assert_array_equal(quantise_gaps(DESIGN_GAPS)[[0, 8]], [22993, 29])


def test_codes_by_hand():
    gaps = np.array(DESIGN_GAPS)
    fixed = quantise_gaps(gaps)
    span = 1024 * 64 - fixed.sum()
    # 512 alone: y1 = 512 - g1; 511: every stage but the first
    raw = np.array([0, 512, 511, 1023])
    codes, y1 = correct(raw, gaps)
    expected_y1 = np.array([0, 512 * 64 - fixed[0], 511 * 64 - fixed[1:].sum(), 1023 * 64 - fixed.sum()]) / 64
    np.testing.assert_allclose(y1, expected_y1)
    np.testing.assert_array_equal(codes, [0, (256 * (512 * 64 - fixed[0])) // span, (256 * (511 * 64 - fixed[1:].sum())) // span, 255])
    np.testing.assert_array_equal(codes, [0, 111, 143, 255])


def test_gap_sign_matters():
    # a larger g1 lowers every code above stage 1's boundary
    low, _ = correct(np.array([600]), DESIGN_GAPS)
    larger = list(DESIGN_GAPS)
    larger[0] += 10
    high, _ = correct(np.array([600]), larger)
    assert high[0] < low[0]


@pytest.mark.parametrize("gaps", [DESIGN_GAPS[:8], DESIGN_GAPS[:8] + [np.nan], DESIGN_GAPS[:8] + [-1.0]])
def test_bad_gaps_fail(gaps):
    with pytest.raises(ValueError):
        correct(np.array([5]), gaps)


@pytest.mark.parametrize("raw", [np.array([1024]), np.array([-1]), np.array([1.5]), np.array([], int)])
def test_bad_raw_fails(raw):
    with pytest.raises(ValueError):
        correct(raw, DESIGN_GAPS)
