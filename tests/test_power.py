import numpy as np
import pytest

from measure.power import power_mw


def run(vdd=1.2, supply_ma=1.0, input_ua=0.0):
    time = np.linspace(0, 100e-9, 101)
    zero = np.zeros_like(time)
    return {"time": time, "i(vdd)": np.full_like(time, -supply_ma * 1e-3), "i(vrp)": zero, "i(vrn)": zero,
            "i(vcm)": zero, "i(vcmi)": zero, "i(vsp)": np.full_like(time, -input_ua * 1e-6),
            "i(vsn)": zero, "v(sp)": np.full_like(time, 0.8), "v(sn)": np.full_like(time, 0.4)}


def test_supply_power_known_answer():
    assert power_mw(run(), 1.2, 0, 100e-9) == pytest.approx(1.2)
    assert power_mw(run(vdd=1.08), 1.08, 0, 100e-9) == pytest.approx(1.08)


def test_input_source_counts():
    assert power_mw(run(supply_ma=0.0, input_ua=500), 1.2, 0, 100e-9) == pytest.approx(0.4)


def test_reference_sign():
    data = run(supply_ma=0.0)
    data["i(vrp)"] = np.full_like(data["time"], -1e-3)
    data["i(vrn)"] = np.full_like(data["time"], 1e-3)
    assert power_mw(data, 1.2, 0, 100e-9) == pytest.approx(0.8 - 0.4)


def test_window_and_missing_vectors_fail():
    with pytest.raises(ValueError, match="window"):
        power_mw(run(), 1.2, 0, 5e-9)
    data = run()
    del data["i(vcmi)"]
    with pytest.raises(ValueError, match="i\\(vcmi\\)"):
        power_mw(data, 1.2, 0, 100e-9)
