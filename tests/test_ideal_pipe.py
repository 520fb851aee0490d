import numpy as np
import pytest

from measure.ideal_pipe import convert, decisions, dr1_figures, ideal_stages


def test_dr1_ideal_pipe_figures():
    figures = dr1_figures(gain=1.775)
    assert figures["sndr_db"] == pytest.approx(48.3, abs=0.15)
    assert figures["dnl_min"] == pytest.approx(-0.57, abs=0.01)
    assert figures["dnl_max"] == pytest.approx(0.45, abs=0.01)
    assert figures["missing_codes"] == 0


def test_first_decision_follows_the_input_sign():
    gains, steps = ideal_stages(1.775)
    bits = decisions([-0.01, 0.01], gains, steps)
    np.testing.assert_array_equal(bits[:, 0], [0, 1])
    # just below the threshold the residue is high, so stage 2 decides 1
    assert bits[0, 1] == 1 and bits[1, 1] == 0


def test_exact_gaps_leave_no_jump_wider_than_a_code():
    # the uneven levels let the code step back by one in a few places
    gains, steps = ideal_stages(1.785, finite_gain=True)
    codes, _ = convert(np.linspace(-0.399, 0.399, 20001), gains, steps)
    assert codes[0] == 0 and codes[-1] >= 254
    assert np.abs(np.diff(codes)).max() == 1
    assert np.unique(codes).size == codes[-1] + 1
