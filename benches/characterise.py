"""Stage gain, DAC step and offset of every MDAC from one run of the whole
pipe: held inputs spread over full scale, each stage's input, residue and
decision read at the real sampling instants."""

import numpy as np

from benches.converter import (BenchError, CLOCK_DELAY_NS, PERIOD_NS, check_started, deck, held_levels,
                               pipe_samples, read_data)
from measure.characterise import fit_stage, gaps_from_stages

# the first sample read is the tenth after the 100 ns supply ramp
START_SAMPLES = 12
LEVELS = 16
DRAIN = 7


def levels():
    """Held differential inputs within full scale, spread by the golden ratio."""
    fractions = (np.arange(LEVELS) * 0.6180339887) % 1.0
    return 0.38 * (2 * fractions - 1)


def held_deck(corner):
    values = levels()
    inputs = np.concatenate([np.full(START_SAMPLES, values[0]), values])
    stop = CLOCK_DELAY_NS + (len(inputs) + DRAIN) * PERIOD_NS
    return deck(corner, held_levels(inputs, 0), stop, cosim=False)


def fit_stages(data, samples, vdd, what="characterisation"):
    """Stage fits of all nine MDACs from samples read off a started pipe."""
    check_started(data, samples, vdd)
    try:
        return [fit_stage(samples["inputs"][k], samples["residues"][k], samples["decisions"][k])
                for k in range(9)]
    except ValueError as error:
        raise BenchError(f"{what}: {error}") from None


def fit_folder(corner, folder):
    """Stage fits from a finished held-input run."""
    data = read_data(folder / "run.dat")
    return fit_stages(data, pipe_samples(data, corner.vdd, LEVELS, first=START_SAMPLES), corner.vdd)


def gaps_of(stages):
    gaps, _ = gaps_from_stages([s["gain"] for s in stages], [s["step"] for s in stages])
    return gaps
