"""Comparator-to-MDAC sampling skew from stage 1's residues."""

import numpy as np


class SkewError(ValueError):
    pass


def _checked(*arrays):
    arrays = [np.asarray(a, dtype=float) for a in arrays]
    length = len(arrays[0])
    if length < 4 or any(len(a) != length for a in arrays):
        raise SkewError("sweeps need four or more samples and equal lengths")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise SkewError("sweep holds a value that is not a number")
    return arrays


def flip(decisions):
    """Index i of the one change of decision between samples i and i + 1."""
    decisions = np.asarray(decisions)
    if not np.all((decisions == 0) | (decisions == 1)):
        raise SkewError("decisions must be 0 or 1")
    changes = np.nonzero(np.diff(decisions))[0]
    if len(changes) != 1:
        raise SkewError(f"expected one change of decision, found {len(changes)}")
    return int(changes[0])


def branch_fit(inputs, residues, decisions):
    """Gain and the two branch offsets of r = G*v + b[d], one fit over both branches."""
    inputs, residues, decisions = _checked(inputs, residues, decisions)
    columns = np.column_stack([inputs, decisions == 0, decisions == 1]).astype(float)
    if columns[:, 1].sum() < 2 or columns[:, 2].sum() < 2:
        raise SkewError("each branch needs two samples for the fit")
    (gain, offset0, offset1), *_ = np.linalg.lstsq(columns, residues, rcond=None)
    return gain, (offset0, offset1)


def sampled_inputs(residues, decisions, fit):
    """The input each residue was made from: v = (r - b[d]) / G."""
    gain, offsets = fit
    decisions = np.asarray(decisions, dtype=int)
    return (np.asarray(residues, dtype=float) - np.take(offsets, decisions)) / gain


def threshold(inputs, decisions):
    """Comparator threshold on the MDAC's input scale: midway across the flip."""
    i = flip(decisions)
    return 0.5 * (inputs[i] + inputs[i + 1])


def skew_error_mv(slow, ramps):
    """Largest shift of the threshold, in mV, of a fast ramp against the slow
    sweep. slow is (inputs, residues, decisions) with the inputs known; each
    ramp is (residues, decisions), whose inputs come from the slow fit."""
    inputs, residues, decisions = _checked(*slow)
    fit = branch_fit(inputs, residues, decisions)
    reference = threshold(inputs, decisions)
    if not ramps:
        raise SkewError("no fast ramp given")
    worst = 0.0
    for ramp_residues, ramp_decisions in ramps:
        ramp_residues, ramp_decisions = _checked(ramp_residues, ramp_decisions)
        seen = sampled_inputs(ramp_residues, ramp_decisions.astype(int), fit)
        worst = max(worst, abs(threshold(seen, ramp_decisions) - reference))
    return 1e3 * worst
