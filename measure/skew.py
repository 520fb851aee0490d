"""Comparator-to-MDAC sampling skew from stage 1's residues."""

import numpy as np


class SkewError(ValueError):
    pass


def _checked(*arrays):
    arrays = [np.asarray(a, dtype=float) for a in arrays]
    length = len(arrays[0])
    if length < 4 or any(len(a) != length for a in arrays):
        raise SkewError("searches need four or more samples and equal lengths")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise SkewError("search holds a value that is not a number")
    return arrays


def _decisions(decisions):
    decisions = np.asarray(decisions)
    if not np.all((decisions == 0) | (decisions == 1)):
        raise SkewError("decisions must be 0 or 1")
    return decisions.astype(int)


def branch_fit(inputs, residues, decisions):
    """Gain and the two branch offsets of r = G*v + b[d], one fit over both branches."""
    inputs, residues, decisions = _checked(inputs, residues, decisions)
    decisions = _decisions(decisions)
    columns = np.column_stack([inputs, decisions == 0, decisions == 1]).astype(float)
    if columns[:, 1].sum() < 2 or columns[:, 2].sum() < 2:
        raise SkewError("each branch needs two samples for the fit")
    (gain, offset0, offset1), *_ = np.linalg.lstsq(columns, residues, rcond=None)
    if gain <= 0:
        raise SkewError(f"MDAC gain {gain:.3f} from the held search is not positive")
    return gain, (offset0, offset1)


def sampled_inputs(residues, decisions, fit):
    """The input each residue was made from: v = (r - b[d]) / G."""
    gain, offsets = fit
    decisions = _decisions(decisions)
    return (np.asarray(residues, dtype=float) - np.take(offsets, decisions)) / gain


def threshold(inputs, decisions):
    """Midway between the last input decided low and the last decided high.

    The inputs are in the order of the search, which closes in on the
    threshold, so its last two sides bracket it most tightly. Earlier
    decisions are not used, so a comparator that remembers its previous
    decision by a fraction of a millivolt still gives the threshold it
    converges to.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = _decisions(decisions)
    if decisions.min() == decisions.max():
        raise SkewError("the search never changed its decision")
    low = inputs[np.nonzero(decisions == 0)[0][-1]]
    high = inputs[np.nonzero(decisions == 1)[0][-1]]
    return 0.5 * (low + high)


def ramp_shifts_mv(held, ramps):
    """Shift of the threshold, in mV, of each fast ramp against the held search.

    held is (inputs, residues, decisions) with the inputs known, and gives the
    MDAC's gain and branch offsets. Each ramp is (residues, decisions), and
    its residues tell which input the MDAC took at each sample. On that scale
    the comparator's threshold moves by the slope times the difference of the
    two sampling instants.
    """
    inputs, residues, decisions = _checked(*held)
    fit = branch_fit(inputs, residues, decisions)
    reference = threshold(inputs, decisions)
    if not ramps:
        raise SkewError("no fast ramp given")
    shifts = []
    for ramp_residues, ramp_decisions in ramps:
        ramp_residues, ramp_decisions = _checked(ramp_residues, ramp_decisions)
        seen = sampled_inputs(ramp_residues, ramp_decisions, fit)
        shifts.append(1e3 * (threshold(seen, ramp_decisions) - reference))
    return shifts


def skew_error_mv(held, ramps):
    """The largest shift of any ramp, in mV."""
    return max(abs(shift) for shift in ramp_shifts_mv(held, ramps))
