"""convert: the whole converter on transistors from a supply ramp, through a
full-scale staircase and a slow ramp across the first decision boundary."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.characterise import characterise, write_gaps  # noqa: E402
from benches.converter import (BenchError, CLOCK_DELAY_NS, Corner, PERIOD_NS, change_time,  # noqa: E402
                               deck, print_figure, read_data, run_all, run_codes)
from measure.linearity import ramp_dnl, staircase_error  # noqa: E402

RAMP_UP_NS = 500.0
STARTUP_CYCLES = 20
STAIR_LEVELS = 17
STAIR_HOLD = 2
STAIR_SPAN = 0.39
RAMP_POINTS = 192
RAMP_CHUNKS = 3
RAMP_SPAN = 18.75e-3
WARM_UP = 12
DRAIN = 9


def staircase():
    """Rest at the first level through the supply ramp and start-up, then
    each level held for two samples; the second sample of each is read."""
    first = int(RAMP_UP_NS / PERIOD_NS) + STARTUP_CYCLES + 2
    levels = np.linspace(-STAIR_SPAN, STAIR_SPAN, STAIR_LEVELS)
    points = [(0.0, levels[0])]
    for i in range(1, STAIR_LEVELS):
        start = change_time(first + i * STAIR_HOLD)
        points += [(start, levels[i - 1]), (start + 0.5, levels[i])]
    return points, levels, first


def ramp_share(chunk):
    """Input of one share of the slow ramp: held during the warm-up, then
    rising so that the share's samples continue the whole ramp."""
    share = RAMP_POINTS // RAMP_CHUNKS
    slope = 2 * RAMP_SPAN / (RAMP_POINTS * PERIOD_NS)
    origin = CLOCK_DELAY_NS + (WARM_UP - chunk * share) * PERIOD_NS

    def level(t):
        return -RAMP_SPAN + slope * (t - origin)

    hold = CLOCK_DELAY_NS + (WARM_UP - 0.5) * PERIOD_NS
    stop = CLOCK_DELAY_NS + (WARM_UP + share + DRAIN) * PERIOD_NS
    return [(0.0, level(hold)), (hold, level(hold)), (stop, level(stop))], share


def power_mw(data, vdd, start, stop):
    """Average power delivered by the supply and reference sources. The bias
    current is sunk to ground by the bench, so its power is drawn from vdd."""
    time = data["time"]
    window = (time >= start) & (time <= stop)
    if window.sum() < 10:
        raise BenchError("too few points in the power window")
    delivered = -(vdd * data["i(vdd)"] + (vdd / 2 + 0.2) * data["i(vrp)"]
                  + (vdd / 2 - 0.2) * data["i(vrn)"] + vdd / 2 * data["i(vcm)"]
                  + 0.3 * data["i(vcmi)"])
    return 1e3 * np.trapezoid(delivered[window], time[window]) / (time[window][-1] - time[window][0])


def main():
    corner = Corner()
    gaps = write_gaps(corner, characterise(corner))
    print_figure("gap1_raw", gaps[0])

    stairs, levels, first_stair = staircase()
    last_stair = first_stair + STAIR_LEVELS * STAIR_HOLD
    decks = {"staircase": deck(corner, stairs, CLOCK_DELAY_NS + (last_stair + DRAIN) * PERIOD_NS,
                               supply_ramp_ns=RAMP_UP_NS)}
    for chunk in range(RAMP_CHUNKS):
        points, share = ramp_share(chunk)
        decks[f"ramp{chunk}"] = deck(corner, points, CLOCK_DELAY_NS + (WARM_UP + share + DRAIN) * PERIOD_NS)
    folders = run_all(corner, decks)

    # start-up: common mode of every OTA output 20 cycles after the supply ramp
    first = int(RAMP_UP_NS / PERIOD_NS) + 2
    samples, codes = run_codes(corner, folders["staircase"], first, last_stair - first)
    data = read_data(folders["staircase"] / "run.dat")
    time = data["time"]
    settled = int(RAMP_UP_NS / PERIOD_NS) + STARTUP_CYCLES - first
    errors = []
    for k in range(1, 10):
        instant = samples["instants"][k][settled]
        common = np.interp(instant, time, (data[f"v(xadc.r{k}p)"] + data[f"v(xadc.r{k}n)"]) / 2)
        errors.append(abs(common - np.interp(instant, time, data["v(vcm)"])))
    print_figure("startup_cm_mv", 1e3 * max(errors))

    stair_samples = first_stair - first + STAIR_HOLD * np.arange(STAIR_LEVELS) + STAIR_HOLD - 1
    print_figure("code_error_lsb", staircase_error(levels, codes[stair_samples]))

    start = samples["instants"][0][first_stair - first] - 0.5 * PERIOD_NS * 1e-9
    stop = samples["instants"][0][last_stair - first - 1] + 0.5 * PERIOD_NS * 1e-9
    print_figure("power_mw", power_mw(data, corner.vdd, start, stop))

    ramp = np.concatenate([run_codes(corner, folders[f"ramp{chunk}"], WARM_UP, RAMP_POINTS // RAMP_CHUNKS)[1]
                           for chunk in range(RAMP_CHUNKS)])
    linearity = ramp_dnl(ramp)
    # corrected with characterised gaps, not yet with the estimator's
    print_figure("dnl_characterised_lsb", linearity["dnl_lsb"])
    print_figure("missing_codes_characterised", linearity["missing_codes"])


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"convert: {error}")
