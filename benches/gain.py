"""gain: every MDAC's interstage gain in place in the whole pipe (schematic)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.characterise import characterise  # noqa: E402
from benches.converter import BenchError, Corner, print_figure  # noqa: E402


def main():
    corner = Corner()
    stages = characterise(corner)
    for k, stage in enumerate(stages, start=1):
        print_figure(f"stage{k}", stage["gain"])


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"gain: {error}")
