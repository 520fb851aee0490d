"""speed: cost of one clock cycle of the whole converter, from ngspice's own
statistics over five cycles after the supply ramp and start-up."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.converter import (BenchError, CLOCK_DELAY_NS, Corner, PERIOD_NS, ROOT, deck,  # noqa: E402
                               print_figure, run_all)
from measure.cost import per_cycle, read_rusage  # noqa: E402
from measure.netlist import count_files  # noqa: E402

START_CYCLES = 6
CYCLES = 5
SINE = "SIN(0 0.395 9.5367431640625e6)"


def main():
    corner = Corner()
    # the same run twice, the second five cycles longer; their difference is
    # the cost of those cycles alone
    stops = {"short": START_CYCLES, "long": START_CYCLES + CYCLES}
    decks = {name: deck(corner, SINE, CLOCK_DELAY_NS + cycles * PERIOD_NS) for name, cycles in stops.items()}
    folders = run_all(corner, decks)
    figures = {name: read_rusage((folder / "run.log").read_text(errors="replace"))
               for name, folder in folders.items()}
    cost = per_cycle(figures["short"], figures["long"], CYCLES)

    netlists = [corner.netlist, ROOT / "spice/stage.sp", ROOT / "spice/stage1.sp",
                ROOT / "spice/stage2.sp", ROOT / "spice/adc_pipe.sp"]
    transistors = count_files(netlists, "adc_pipe")
    for name, value in cost.items():
        print_figure(f"{name}_per_cycle", value)
    print_figure("iterations_per_timepoint", cost["iterations"] / cost["timepoints"])
    print_figure("transistors", transistors)
    print_figure("transistor_iterations_per_cycle", transistors * cost["iterations"])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        sys.exit(f"speed: {error}")
