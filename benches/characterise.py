"""Stage gain, DAC step and offset of every MDAC from one run of the whole
pipe: held inputs spread over full scale, each stage's input, residue and
decision read at the real sampling instants."""

import numpy as np

from benches.converter import PERIOD_NS, CLOCK_DELAY_NS, deck, held_levels, pipe_samples, read_data, run
from measure.characterise import fit_stage, gaps_from_stages

SETTLE_SAMPLES = 6
LEVELS = 24


def levels():
    """Held differential inputs within full scale, spread by the golden ratio."""
    fractions = (np.arange(LEVELS) * 0.6180339887) % 1.0
    return 0.38 * (2 * fractions - 1)


def characterise(corner):
    values = levels()
    inputs = np.concatenate([np.full(SETTLE_SAMPLES, values[0]), values])
    stop = CLOCK_DELAY_NS + (len(inputs) + 7) * PERIOD_NS
    text = deck(corner, held_levels(inputs, 0), stop, cosim=False)
    data = read_data(run(corner, text, "characterise") / "run.dat")
    samples = pipe_samples(data, corner.vdd, LEVELS, first=SETTLE_SAMPLES)
    return [fit_stage(samples["inputs"][k], samples["residues"][k], samples["decisions"][k])
            for k in range(9)]


def write_gaps(corner, stages):
    """Gaps of the characterised stages into gaps.txt, where the logic loads them."""
    gaps, _ = gaps_from_stages([s["gain"] for s in stages], [s["step"] for s in stages])
    (corner.folder / "gaps.txt").write_text("".join(f"{gap:.6f}\n" for gap in gaps))
    return gaps
