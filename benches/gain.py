"""gain: every MDAC's interstage gain in place in the whole pipe (schematic)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.characterise import fit_folder, held_deck  # noqa: E402
from benches.converter import BenchError, Corner, print_figure, report_reruns, run  # noqa: E402


def main():
    corner = Corner()
    folder = run(corner, held_deck(corner), "characterise")
    report_reruns([folder])
    stages = fit_folder(corner, folder)
    for k, stage in enumerate(stages, start=1):
        print_figure(f"stage{k}", stage["gain"])
    for k, stage in enumerate(stages, start=1):
        print_figure(f"offset{k}_mv", 1e3 * stage["offset"])
        print_figure(f"fit_residual{k}_mv", 1e3 * stage["residual"])


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"gain: {error}")
