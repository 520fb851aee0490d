"""Average power that a converter run draws from its bench sources."""

import numpy as np


def sources(vdd):
    """Each DC source's vector and its level; the input sources are read from the run."""
    return {"i(vdd)": vdd, "i(vrp)": vdd / 2 + 0.2, "i(vrn)": vdd / 2 - 0.2, "i(vcm)": vdd / 2, "i(vcmi)": 0.3}


def power_mw(data, vdd, start, stop):
    """Average power delivered by every bench source the IP draws from: the
    supply, references, common modes and the input. A source's current is
    positive into its plus node, so it delivers -v*i. The bias current is
    sunk to ground by the bench, so its power is drawn from vdd, and the
    clock buffer's from vdd too."""
    needed = list(sources(vdd)) + ["i(vsp)", "i(vsn)", "v(sp)", "v(sn)", "time"]
    missing = [name for name in needed if name not in data]
    if missing:
        raise ValueError(f"the run has no {', '.join(missing)}")
    time = data["time"]
    window = (time >= start) & (time <= stop)
    if window.sum() < 10:
        raise ValueError("too few points in the power window")
    delivered = sum(level * data[name] for name, level in sources(vdd).items())
    delivered = -(delivered + data["v(sp)"] * data["i(vsp)"] + data["v(sn)"] * data["i(vsn)"])
    return float(1e3 * np.trapezoid(delivered[window], time[window]) / (time[window][-1] - time[window][0]))
