import pytest

from measure.cost import per_cycle, read_rusage

LOG = """Total iterations = 9000
Transient iterations = 8800
Transient timepoints = 2100
Accepted timepoints = 2080
Rejected timepoints = 20
Total analysis time (seconds) = 40.5
Transient analysis time = 39.5
AC analysis time = 0
"""


def test_reads_the_last_report():
    figures = read_rusage("Transient iterations = 10\n" + LOG)
    assert figures == {"timepoints": 2100, "rejected": 20, "iterations": 8800, "cpu_s": 39.5}


def test_cost_per_cycle_is_the_difference():
    short = {"timepoints": 100, "rejected": 2, "iterations": 400, "cpu_s": 5.0}
    long = {"timepoints": 600, "rejected": 12, "iterations": 2400, "cpu_s": 25.0}
    assert per_cycle(short, long, 5) == {"timepoints": 100, "rejected": 2, "iterations": 400, "cpu_s": 4.0}
    with pytest.raises(ValueError):
        per_cycle(long, short, 5)
    with pytest.raises(ValueError):
        per_cycle(short, long, 0)


@pytest.mark.parametrize("text", ["", LOG.replace("Rejected timepoints = 20", ""),
                                  LOG.replace("= 8800", "= lots")])
def test_missing_or_garbled_report_fails(text):
    with pytest.raises(ValueError):
        read_rusage(text)
