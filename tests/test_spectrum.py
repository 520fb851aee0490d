import numpy as np
import pytest

from measure.spectrum import coherent_bin, sndr_sfdr


def tones(points, parts):
    phase = 2 * np.pi * np.arange(points) / points
    return sum(amplitude * np.sin(cycles * phase + 0.3) for cycles, amplitude in parts)


def test_single_spur_sets_both_figures():
    record = tones(256, [(125, 100.0), (31, 1.0)])
    sndr, sfdr = sndr_sfdr(record)
    assert sndr == pytest.approx(40.0, abs=1e-6)
    assert sfdr == pytest.approx(40.0, abs=1e-6)


@pytest.mark.parametrize("spurs", [[(31, 2.0), (77, 1.0)], [(31, 1.0), (77, 2.0)]])
def test_sfdr_takes_the_larger_spur_in_either_order(spurs):
    record = tones(4096, [(2011, 100.0)] + spurs)
    sndr, sfdr = sndr_sfdr(record, signal_bin=2011)
    assert sndr == pytest.approx(10 * np.log10(100.0**2 / 5.0), abs=1e-6)
    assert sfdr == pytest.approx(20 * np.log10(50.0), abs=1e-6)


def test_dc_is_left_out():
    record = tones(256, [(125, 100.0), (31, 1.0)]) + 500.0
    assert sndr_sfdr(record)[0] == pytest.approx(40.0, abs=1e-6)


def test_coherent_bin_of_the_sine_bench():
    assert coherent_bin(256, 125 / 256 * 20e6, 20e6) == 125
    with pytest.raises(ValueError, match="whole number"):
        coherent_bin(256, 9.8e6, 20e6)


@pytest.mark.parametrize("record", [[], [1.0] * 64, np.zeros((16, 16)), [0.0, np.nan] * 16])
def test_bad_records_fail(record):
    with pytest.raises(ValueError):
        sndr_sfdr(record)


def test_signal_bin_out_of_range_fails():
    with pytest.raises(ValueError, match="signal bin"):
        sndr_sfdr(tones(256, [(125, 1.0)]), signal_bin=200)
