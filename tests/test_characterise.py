import numpy as np
import pytest

from measure.characterise import dac_step, fit_stage, flip_around_stage, gaps_from_stages, stage_gain

DESIGN_GAPS = [359.272, 169.956, 79.525, 36.690, 16.614, 7.332, 3.117, 1.249, 0.450]


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_stage_gain_from_two_inputs(order):
    vin = np.array([0.05, 0.15])
    vout = 1.7796 * vin - 0.3112
    assert stage_gain(vin[order], vout[order]) == pytest.approx(1.7796)


@pytest.mark.parametrize(
    "vin, vout",
    [([0.1, 0.1], [0.2, 0.2]), ([-0.1, 0.1], [0.0, 0.4]), ([0.1], [0.2]), ([0.1, np.nan], [0.1, 0.2])],
)
def test_stage_gain_bad_inputs_fail(vin, vout):
    with pytest.raises(ValueError):
        stage_gain(vin, vout)


def test_dac_step_and_offset():
    gain, step, offset, vin = 1.7749, 0.6247, 0.004, 0.02
    low = gain * vin + step / 2 + offset
    high = gain * vin - step / 2 + offset
    assert dac_step(vin, low, high, gain) == pytest.approx((step, offset))
    with pytest.raises(ValueError, match="D = 0"):
        dac_step(vin, high, low, gain)
    with pytest.raises(ValueError):
        dac_step(vin, None, high, gain)


def test_design_gaps_at_1775():
    gaps, spans = gaps_from_stages(np.full(9, 1.775), np.full(9, 0.8 * 0.775))
    np.testing.assert_allclose(gaps, DESIGN_GAPS, atol=1e-3)
    assert spans[0] == pytest.approx(2 * 1.775**9)
    assert spans[9] == 2.0


def test_finite_ota_gain_uses_the_measured_gain():
    # 50 dB in stages 1 and 2, 55 dB after, loop gain A*beta with beta = 0.52
    factors = [1 / (1 + 1 / (10 ** (gain_db / 20) * 0.52)) for gain_db in [50, 50] + [55] * 7]
    gains, steps = np.array([flip_around_stage(11 / 14, factor) for factor in factors]).T
    assert gains[0] == pytest.approx(1.7749, abs=1e-4)
    assert 1 + steps[0] / 0.8 == pytest.approx(1.7810, abs=1e-4)
    right, _ = gaps_from_stages(gains, steps)
    wrong, _ = gaps_from_stages(1 + steps / 0.8, steps)
    np.testing.assert_allclose((right - wrong)[:5], [2.65, 1.19, 0.57, 0.27, 0.12], atol=0.006)
    assert right[0] == pytest.approx(355.27, abs=0.01)


@pytest.mark.parametrize(
    "gains, steps",
    [(np.full(8, 1.78), np.full(9, 0.62)), (np.full(9, 2.5), np.full(9, 0.62)), (np.full(9, np.nan), np.full(9, 0.62))],
)
def test_gaps_bad_stages_fail(gains, steps):
    with pytest.raises(ValueError):
        gaps_from_stages(gains, steps)


def test_fit_stage_on_both_sides():
    vin = np.array([-0.3, -0.2, -0.05, 0.04, 0.18, 0.33])
    bits = (vin > 0).astype(int)
    gain, step, offset = 1.7796, 0.6225, -0.003
    vout = gain * vin - np.where(bits == 1, 0.5, -0.5) * step + offset
    fit = fit_stage(vin, vout, bits)
    assert fit["gain"] == pytest.approx(gain)
    assert fit["step"] == pytest.approx(step)
    assert fit["offset"] == pytest.approx(offset)
    with pytest.raises(ValueError, match="step"):
        fit_stage(vin, vout, 1 - bits)
    with pytest.raises(ValueError, match="each side"):
        fit_stage(vin, vout, np.ones(6, int))
    with pytest.raises(ValueError):
        fit_stage(vin[:5], vout, bits)
