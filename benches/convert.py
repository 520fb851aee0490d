"""convert: the whole converter on transistors from a supply ramp, through a
full-scale staircase and a slow ramp across the first decision boundary. The
staircase is the pipe's one characterisation at the corner: it fits every
stage's gain, DAC step and offset in place, which give the gain rows and the
gaps that correct the codes."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.characterise import fit_stages, gaps_of  # noqa: E402
from benches.converter import (BenchError, CLOCK_DELAY_NS, Corner, PERIOD_NS, change_time,  # noqa: E402
                               common_mode_errors, deck, pipe_samples, print_figure,
                               read_data, run_all, run_codes)
from measure.linearity import ramp_dnl, staircase_error  # noqa: E402
from measure.power import power_mw  # noqa: E402

RAMP_UP_NS = 500.0
STARTUP_CYCLES = 20
STAIR_FIRST = 22
STAIR_LEVELS = 17
STAIR_HOLD = 2
STAIR_SPAN = 0.39
RAMP_POINTS = 96
RAMP_PIECES = 2
RAMP_SPAN = 12.5e-3
WARM_UP = 12
DRAIN = 9


def staircase():
    """Rest at the first level through the supply ramp and start-up, then
    each level held for two samples."""
    levels = np.linspace(-STAIR_SPAN, STAIR_SPAN, STAIR_LEVELS)
    points = [(0.0, levels[0])]
    for i in range(1, STAIR_LEVELS):
        start = change_time(STAIR_FIRST + i * STAIR_HOLD)
        points += [(start, levels[i - 1]), (start + 0.5, levels[i])]
    return points, np.repeat(levels, STAIR_HOLD)


def ramp_piece(piece):
    """Input of one piece of the slow ramp: held during the warm-up, then
    rising so that the piece's samples continue the whole ramp."""
    share = RAMP_POINTS // RAMP_PIECES
    slope = 2 * RAMP_SPAN / (RAMP_POINTS * PERIOD_NS)
    origin = CLOCK_DELAY_NS + (WARM_UP - piece * share) * PERIOD_NS

    def level(t):
        return -RAMP_SPAN + slope * (t - origin)

    hold = CLOCK_DELAY_NS + (WARM_UP - 0.5) * PERIOD_NS
    stop = CLOCK_DELAY_NS + (WARM_UP + share + DRAIN) * PERIOD_NS
    return [(0.0, level(hold)), (hold, level(hold)), (stop, level(stop))], share


def startup_error_mv(data, samples, index):
    """Largest distance of an OTA output common mode from vcm at the readings of sample index."""
    return 1e3 * max(common_mode_errors(data, [samples["instants"][k][index] for k in range(1, 10)]))


def main(with_ramp=True):
    corner = Corner()

    # The staircase also characterises the stages, so its run and the ramp's
    # pieces go side by side and the ramp is corrected afterwards.
    stairs, inputs = staircase()
    count = STAIR_LEVELS * STAIR_HOLD
    decks = {"staircase": deck(corner, stairs, CLOCK_DELAY_NS + (STAIR_FIRST + count + DRAIN) * PERIOD_NS,
                               supply_ramp_ns=RAMP_UP_NS)}
    for piece in range(RAMP_PIECES if with_ramp else 0):
        points, share = ramp_piece(piece)
        decks[f"ramp{piece}"] = deck(corner, points, CLOCK_DELAY_NS + (WARM_UP + share + DRAIN) * PERIOD_NS)
    folders = run_all(corner, decks)

    # start-up: common mode of every OTA output 20 cycles after the supply ramp
    data = read_data(folders["staircase"] / "run.dat")
    ramp_cycles = int(RAMP_UP_NS / PERIOD_NS)
    first = ramp_cycles + 2
    every = pipe_samples(data, corner.vdd, STAIR_FIRST + count - first, first=first)
    print_figure("startup_cm_mv", startup_error_mv(data, every, ramp_cycles + STARTUP_CYCLES - first))

    samples = pipe_samples(data, corner.vdd, count, first=STAIR_FIRST)
    stages = fit_stages(data, samples, corner.vdd, "characterisation on the staircase")
    for k, stage in enumerate(stages, start=1):
        print_figure(f"gain_stage{k}", stage["gain"])
        print_figure(f"offset{k}_mv", 1e3 * stage["offset"])
        print_figure(f"fit_residual{k}_mv", 1e3 * stage["residual"])
    gaps = gaps_of(stages)
    print_figure("gap1_raw", gaps[0])

    _, codes = run_codes(corner, folders["staircase"], STAIR_FIRST, count, gaps)
    print_figure("code_error_lsb", staircase_error(inputs, codes))

    start = samples["instants"][0][0] - 0.5 * PERIOD_NS * 1e-9
    stop = samples["instants"][0][-1] + 0.5 * PERIOD_NS * 1e-9
    try:
        print_figure("power_mw", power_mw(data, corner.vdd, start, stop))
    except ValueError as error:
        raise BenchError(f"power: {error}") from None
    if not with_ramp:
        return

    ramp = [run_codes(corner, folders[f"ramp{piece}"], WARM_UP, RAMP_POINTS // RAMP_PIECES, gaps)[1]
            for piece in range(RAMP_PIECES)]
    linearity = ramp_dnl(np.concatenate(ramp))
    # corrected with characterised gaps until the model gives the estimator's
    print_figure("dnl_characterised_lsb", linearity["dnl_lsb"])
    print_figure("missing_codes_characterised", linearity["missing_codes"])


if __name__ == "__main__":
    # "staircase" runs the staircase piece alone (the crossings)
    if sys.argv[1:] not in ([], ["staircase"]):
        sys.exit(f"convert: unknown arguments {sys.argv[1:]}")
    try:
        main(with_ramp=sys.argv[1:] != ["staircase"])
    except BenchError as error:
        sys.exit(f"convert: {error}")
