import numpy as np
import pytest

from benches.converter import BenchError, check_started, falling_edges


def pipe_run(common_errors):
    time = np.linspace(0, 1e-6, 1001)
    data = {"time": time, "v(vcm)": np.full_like(time, 0.6)}
    for k, error in enumerate(common_errors, start=1):
        data[f"v(xadc.r{k}p)"] = np.full_like(time, 0.7 + error)
        data[f"v(xadc.r{k}n)"] = np.full_like(time, 0.5 + error)
    samples = {"instants": np.tile(np.array([[500.5e-9]]), (10, 1))}
    return data, samples


def test_started_pipe_passes():
    check_started(*pipe_run([0.009] + [-0.009] * 8), 1.2)


@pytest.mark.parametrize("stage", [1, 9])
def test_one_stage_off_its_common_mode_fails(stage):
    errors = [0.002] * 9
    errors[stage - 1] = -0.011
    with pytest.raises(BenchError, match=f"stage {stage}'s"):
        check_started(*pipe_run(errors), 1.2)


def test_falling_edges_only():
    time = np.arange(0.0, 10.0)
    wave = np.array([1, 1, 0, 0, 1, 1, 0, 0, 1, 1], dtype=float)
    assert falling_edges(time, wave, 0.5) == pytest.approx([1.5, 5.5])
    assert falling_edges(time, 1 - wave, 0.5) == pytest.approx([3.5, 7.5])
