"""Reads the stress deck's record and prints stress.worst_v, and the worst
of stage 1 and of the clock generator apart."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.rawfile import read_raw  # noqa: E402
from measure.stress import devices, worst  # noqa: E402

CELLS = {"stage1": "stage1_v", "clockgen": "clockgen_v"}
NAMES = {"gs": "gate-source", "gd": "gate-drain", "ds": "drain-source"}

# The deck starts from zero with the supply already up, so the first two
# cycles are a start-up that no real supply ramp makes; they are skipped.
START = 102e-9

folder = Path(os.environ["SIGNOFF_DIR"])
vectors = read_raw(folder / "stress.raw")


def voltage(net):
    if net not in vectors:
        raise KeyError(f"stress: net {net} is not in the record")
    return vectors[net]


stress = {}
for cell in CELLS:
    found = devices(folder / "run.sp", [cell])
    stress[cell] = worst(found, voltage, vectors["time"], START)
    print(f"{cell}: {len(found)} thin-oxide devices")
(folder / "stress.raw").unlink()

every = sorted((entry for entries in stress.values() for entry in entries), key=lambda entry: -entry[0])
lines = [f"{volts:.4f} V {NAMES[pair]} {place} at {at * 1e9:.3f} ns" for volts, place, pair, at in every]
(folder / "stress.txt").write_text("\n".join(lines) + "\n")
print("worst ten:")
for line in lines[:10]:
    print("  " + line)
for cell, name in CELLS.items():
    volts, place, pair, at = stress[cell][0]
    print(f"worst of {cell}: {NAMES[pair]} of {place} at {at * 1e9:.3f} ns")
    print(f"{name} = {volts:.4f}")
print(f"worst_v = {every[0][0]:.4f}")
