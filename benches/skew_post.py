"""Reads the skew deck's record and prints skew.error_mv."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.converter import at, falling_edges, read_data  # noqa: E402
from measure.skew import skew_error_mv  # noqa: E402

FIRST, COUNT = 4, 30

data = read_data(Path(os.environ["SIGNOFF_DIR"]) / "skew.dat")
time = data["time"]
half = data["v(vdd)"][0] / 2
samples = falling_edges(time, data["v(ph1e)"], half)
handoffs = falling_edges(time, data["v(ph2e)"], half)
if len(samples) < FIRST + 3 * COUNT:
    sys.exit(f"skew: only {len(samples)} samples in the record")
samples = samples[FIRST:FIRST + 3 * COUNT]
residue_at = handoffs[np.searchsorted(handoffs, samples)]
residues = at(time, data["v(r1p)"] - data["v(r1n)"], residue_at)
decisions = (at(time, data["v(d1)"], residue_at) > half).astype(int)
inputs = at(time, data["v(vinp)"] - data["v(vinn)"], samples)

parts = [slice(i * COUNT, (i + 1) * COUNT) for i in range(3)]
slow = (inputs[parts[0]], residues[parts[0]], decisions[parts[0]])
ramps = [(residues[p], decisions[p]) for p in parts[1:]]
print(f"error_mv = {skew_error_mv(slow, ramps):.4f}")
