"""Simulation cost from ngspice's own statistics (rusage all)."""

import re

FIELDS = {
    "timepoints": "Transient timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Transient iterations",
    "cpu_s": "Transient analysis time",
}


def read_rusage(text):
    """The transient figures of the last rusage report in an ngspice log."""
    figures = {}
    for key, label in FIELDS.items():
        found = re.findall(rf"^{re.escape(label)}\s*=\s*(\S+)\s*$", text, re.M)
        if not found:
            raise ValueError(f"the log has no '{label}' line")
        try:
            figures[key] = float(found[-1])
        except ValueError:
            raise ValueError(f"'{label}' reads '{found[-1]}', not a number") from None
    return figures


def per_cycle(short, long, cycles):
    """Cost of the cycles that the long run simulates beyond the short one."""
    if cycles <= 0:
        raise ValueError("the long run must be longer than the short one")
    cost = {key: (long[key] - short[key]) / cycles for key in FIELDS}
    if cost["iterations"] <= 0 or cost["timepoints"] <= 0:
        raise ValueError("the long run holds no more iterations than the short one")
    return cost
