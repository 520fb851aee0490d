"""sine: SNDR of the whole converter on transistors, 256 samples at 125/256 of the clock."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.characterise import fit_folder, gaps_of, held_deck  # noqa: E402
from benches.converter import (BenchError, CLOCK_DELAY_NS, Corner, PERIOD_NS, deck,  # noqa: E402
                               print_figure, run_all, run_codes)
from measure.spectrum import sndr_sfdr  # noqa: E402

RECORD = 256
CYCLES = 125
AMPLITUDE = 0.395
PIECES = 4
WARM_UP = 12
DRAIN = 9


def main():
    corner = Corner()

    # Four pieces of the record and the characterisation run side by side.
    # Each piece starts from a supply ramp and converts WARM_UP samples
    # before its share, with the sine's phase set so that its samples
    # continue the record. Each piece pays its own ramp and warm-up, so the
    # record is cut only as far as the 30-minute piece limit needs: 85
    # cycles a piece at up to 18 CPU-s a cycle.
    frequency = CYCLES / RECORD / (PERIOD_NS * 1e-9)
    share = RECORD // PIECES
    decks = {"characterise": held_deck(corner)}
    for piece in range(PIECES):
        phase = (360.0 * CYCLES / RECORD * (piece * share - WARM_UP)) % 360.0
        source = f"SIN(0 {AMPLITUDE} {frequency:.9e} 0 0 {phase:.6f})"
        decks[f"sine{piece}"] = deck(corner, source, CLOCK_DELAY_NS + (WARM_UP + share + DRAIN) * PERIOD_NS)
    folders = run_all(corner, decks)

    gaps = gaps_of(fit_folder(corner, folders["characterise"]))
    codes = np.concatenate([run_codes(corner, folders[f"sine{piece}"], WARM_UP, share, gaps)[1]
                            for piece in range(PIECES)])
    sndr, sfdr = sndr_sfdr(codes, CYCLES)
    print_figure("sndr_db", sndr)
    print_figure("sfdr_db", sfdr)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"sine: {error}")
