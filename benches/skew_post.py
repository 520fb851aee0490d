"""Reads the skew deck's record and prints skew.error_mv."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.converter import at, falling_edges, read_data  # noqa: E402
from measure.skew import ramp_shifts_mv  # noqa: E402

FIRST, COUNT = 4, 10

data = read_data(Path(os.environ["SIGNOFF_DIR"]) / "skew.dat")
time = data["time"]
half = data["v(vdd)"][0] / 2
samples = falling_edges(time, data["v(ph1e)"], half)
handoffs = falling_edges(time, data["v(ph2e)"], half)

# the early phase can fall once at start-up, just before its first real edge
period = np.median(np.diff(samples))
samples = samples[np.append(np.diff(samples) > period / 2, True)]
if len(samples) < FIRST + 3 * COUNT:
    sys.exit(f"skew: only {len(samples)} samples in the record")
samples = samples[FIRST:FIRST + 3 * COUNT]
later = np.searchsorted(handoffs, samples)
if later[-1] >= len(handoffs):
    sys.exit("skew: the record ends before the last residue")
residue_at = handoffs[later]
residues = at(time, data["v(r1p)"] - data["v(r1n)"], residue_at)
decisions = (at(time, data["v(d1)"], residue_at) > half).astype(int)
inputs = at(time, data["v(vinp)"] - data["v(vinn)"], samples)

parts = [slice(i * COUNT, (i + 1) * COUNT) for i in range(3)]
held = (inputs[parts[0]], residues[parts[0]], decisions[parts[0]])
rising, falling = [(residues[p], decisions[p]) for p in parts[1:]]
shifts = ramp_shifts_mv(held, [rising, falling])
print(f"rising ramp {shifts[0]:+.4f} mV, falling ramp {shifts[1]:+.4f} mV")
print(f"error_mv = {max(abs(s) for s in shifts):.4f}")
