"""sine: SNDR of the whole converter on transistors, 256 samples at 125/256 of the clock."""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.characterise import characterise, write_gaps  # noqa: E402
from benches.converter import (BenchError, CLOCK_DELAY_NS, Corner, PERIOD_NS, deck,  # noqa: E402
                               print_figure, run_all, run_codes)
from measure.spectrum import sndr_sfdr  # noqa: E402

RECORD = 256
CYCLES = 125
AMPLITUDE = 0.395
CHUNKS = 8
WARM_UP = 12
DRAIN = 9


def main():
    corner = Corner()
    write_gaps(corner, characterise(corner))

    # The record is converted in four runs side by side. Each starts from a
    # supply ramp and converts WARM_UP samples before its share of the record,
    # with the sine's phase set so that its samples continue the record.
    frequency = CYCLES / RECORD / (PERIOD_NS * 1e-9)
    share = RECORD // CHUNKS
    cycles = WARM_UP + share + DRAIN
    decks = {}
    for chunk in range(CHUNKS):
        phase = (360.0 * CYCLES / RECORD * (chunk * share - WARM_UP)) % 360.0
        source = f"SIN(0 {AMPLITUDE} {frequency:.9e} 0 0 {phase:.6f})"
        decks[f"sine{chunk}"] = deck(corner, source, CLOCK_DELAY_NS + cycles * PERIOD_NS)
    began = time.monotonic()
    folders = run_all(corner, decks)
    seconds = time.monotonic() - began

    codes = np.concatenate([run_codes(corner, folders[name], WARM_UP, share)[1] for name in decks])
    sndr, sfdr = sndr_sfdr(codes, CYCLES)
    print_figure("sndr_db", sndr)
    print_figure("sfdr_db", sfdr)
    # wall time of one run of the record's share, so CPU time a cycle
    print_figure("seconds_per_cycle", seconds / cycles)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"sine: {error}")
