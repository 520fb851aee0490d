import os

import numpy as np
import pytest

from benches.converter import (BenchError, check_started, falling_edges, report_reruns, run,
                               timestep_stop)


def pipe_run(common_errors):
    time = np.linspace(0, 1e-6, 1001)
    data = {"time": time, "v(vcm)": np.full_like(time, 0.6)}
    for k, error in enumerate(common_errors, start=1):
        data[f"v(xadc.r{k}p)"] = np.full_like(time, 0.7 + error)
        data[f"v(xadc.r{k}n)"] = np.full_like(time, 0.5 + error)
    samples = {"instants": np.tile(np.array([[500.5e-9]]), (10, 1))}
    return data, samples


def test_started_pipe_passes():
    check_started(*pipe_run([0.009] + [-0.009] * 8), 1.2)


@pytest.mark.parametrize("stage", [1, 9])
def test_one_stage_off_its_common_mode_fails(stage):
    errors = [0.002] * 9
    errors[stage - 1] = -0.011
    with pytest.raises(BenchError, match=f"stage {stage}'s"):
        check_started(*pipe_run(errors), 1.2)


def test_falling_edges_only():
    time = np.arange(0.0, 10.0)
    wave = np.array([1, 1, 0, 0, 1, 1, 0, 0, 1, 1], dtype=float)
    assert falling_edges(time, wave, 0.5) == pytest.approx([1.5, 5.5])
    assert falling_edges(time, 1 - wave, 0.5) == pytest.approx([3.5, 7.5])


# A stand-in for ngspice on PATH: it stops on a timestep too small when the
# deck's method and largest step match an entry of stops ("trap 0.4"), and
# otherwise writes both into run.dat.
FAKE_NGSPICE = """#!/bin/sh
deck="$2"
found="$(grep -o "method=[a-z]*" "$deck") $(grep -o " 0 [0-9.]*n uic" "$deck")"
for stop in {stops}; do
  method=${{stop%_*}}
  step=${{stop#*_}}
  if [ "$found" = "method=$method  0 ${{step}}n uic" ]; then
    echo "doAnalyses: TRAN:  Timestep too small; time = 8.35612e-08, timestep = 1.25e-21: cause unrecorded."
    echo "tran simulation(s) aborted"
    exit 1
  fi
done
echo "$found" > run.dat
echo "Total analysis time (seconds) = 1"
"""


class Folder:
    def __init__(self, path):
        self.folder = path


def fake_ngspice(tmp_path, monkeypatch, stops):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text(FAKE_NGSPICE.format(stops=" ".join(stops) or "none_0"))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    return Folder(tmp_path / "runs")


DECK = "* piece\n.option noklu method=trap\n.control\ntran 1n 2e-06 0 0.4n uic\n.endc\n.end\n"


def test_timestep_stop_is_found_and_only_it():
    assert timestep_stop("a\ndoAnalyses: TRAN:  Timestep too small; time = 1e-07\nb") \
        == "doAnalyses: TRAN:  Timestep too small; time = 1e-07"
    assert timestep_stop("Total analysis time (seconds) = 3\n") is None


def test_a_run_that_ends_is_kept(tmp_path, monkeypatch):
    corner = fake_ngspice(tmp_path, monkeypatch, [])
    folder = run(corner, DECK, "ramp0")
    assert (folder / "run.dat").read_text().strip() == "method=trap  0 0.4n uic"
    assert not (folder / "run-stop1.log").exists()


def test_a_stop_runs_again_at_a_shorter_step(tmp_path, monkeypatch):
    corner = fake_ngspice(tmp_path, monkeypatch, ["trap_0.4"])
    folder = run(corner, DECK, "ramp1")
    assert (folder / "run.dat").read_text().strip() == "method=trap  0 0.3n uic"
    assert "Timestep too small" in (folder / "run-stop1.log").read_text()
    assert "Total analysis time" in (folder / "run.log").read_text()


def test_two_stops_run_gear(tmp_path, monkeypatch):
    corner = fake_ngspice(tmp_path, monkeypatch, ["trap_0.4", "trap_0.3"])
    folder = run(corner, DECK, "sine5")
    assert (folder / "run.dat").read_text().strip() == "method=gear  0 0.2n uic"
    assert (folder / "run-stop2.log").exists()


def test_reruns_are_counted(tmp_path, capsys):
    folders = [tmp_path / name for name in ("ramp0", "ramp1", "staircase")]
    for folder in folders:
        folder.mkdir()
    (folders[1] / "run-stop1.log").write_text("Timestep too small\n")
    report_reruns(folders)
    assert capsys.readouterr().out == "pieces_rerun = 1\n"


def test_a_stop_with_every_integration_fails(tmp_path, monkeypatch):
    corner = fake_ngspice(tmp_path, monkeypatch, ["trap_0.4", "trap_0.3", "gear_0.2"])
    with pytest.raises(BenchError, match="every integration tried .trap at 0.4 ns.*gear at 0.2 ns"):
        run(corner, DECK, "ramp1")


def test_a_deck_for_another_integration_is_refused(tmp_path, monkeypatch):
    corner = fake_ngspice(tmp_path, monkeypatch, [])
    with pytest.raises(BenchError, match="holds no single 'method=trap'"):
        run(corner, DECK.replace("trap", "gear"), "sine0")
    with pytest.raises(BenchError, match="holds no single ' 0 0.4n uic'"):
        run(corner, DECK.replace("0.4n", "1n"), "sine0")


def test_another_ngspice_failure_is_not_rerun(tmp_path, monkeypatch):
    corner = fake_ngspice(tmp_path, monkeypatch, [])
    script = tmp_path / "bin" / "ngspice"
    script.write_text("#!/bin/sh\necho 'Error: no such vector v(d1)'\nexit 1\n")
    with pytest.raises(BenchError, match="exited 1 on ramp0"):
        run(corner, DECK, "ramp0")
    assert not (corner.folder / "ramp0" / "run-stop1.log").exists()
