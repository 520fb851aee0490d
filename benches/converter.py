"""Whole-converter runs in ngspice, shared by the convert and sine benches."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.correction import correct, raw_word  # noqa: E402

PERIOD_NS = 50.0
CLOCK_DELAY_NS = 2.0
FULL_SCALE = 0.8
STAGES = 9

COMMON_MODE_LIMIT = 0.010
EDGE_LEAD_S = 0.5e-9

# gaps the logic holds in a piece that runs beside the characterisation
# (ideal stages at G = 1.775); its raw words are corrected afterwards
DESIGN_GAPS = (359.272, 169.956, 79.525, 36.690, 16.614, 7.332, 3.117, 1.249, 0.450)


# Integration: trapezoidal with the step held to 0.4 ns. Gear with longer
# steps held a strobed latch at its balanced point for a whole phase (it
# damps a growing mode once the step passes four time constants, about
# 0.6 ns for these latches at slow_cold), and with either method a piece
# now and then stopped on a timestep too small near a strobe, the same
# piece at the same instant each time. A piece that stops runs again from
# the start with the next of these, trap at a shorter step and then gear at
# 0.2 ns, short enough for faster latches too (converter-timestep note).
INTEGRATIONS = (("trap", 0.4), ("trap", 0.3), ("gear", 0.2))
TIMESTEP_STOP = "Timestep too small"


class BenchError(RuntimeError):
    pass


class Corner:
    """The corner a command bench runs at, as sign-off sets it."""

    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise BenchError(f"sign-off variable {missing} is not set") from None


def _pwl(points):
    return " ".join(f"{t * 1e-9:.6e} {v:.6e}" for t, v in points)


def change_time(n):
    """Middle of the ph2 ahead of stage 1's tracking of sample n, where the
    input may move (stage 1 samples sample n at about CLOCK_DELAY + (n + 0.5)
    periods, at the n-th fall of ph1e counted from 0)."""
    return CLOCK_DELAY_NS + (n - 0.25) * PERIOD_NS


def held_levels(levels, first):
    """Differential input held at levels[i] for the sample first + i, moving
    in 0.5 ns in the ph2 ahead of each sample."""
    points = [(0.0, levels[0])]
    for i in range(1, len(levels)):
        start = change_time(first + i)
        points += [(start, levels[i - 1]), (start + 0.5, levels[i])]
    return points


def deck(corner, differential, stop_ns, cosim=True, supply_ramp_ns=100.0, extra_save=()):
    """A whole-converter deck: sources with their real impedances, the
    clock through a kit inverter, adc_pipe, and the logic through d_cosim.
    differential is a list of PWL points (ns, V) or a source value such as SIN(...)."""
    vdd = corner.vdd
    # every run starts from zero with the supply ramping, so no operating
    # point is solved (a failed one would silently leave latches metastable)
    supply = f"PWL(0 0 {supply_ramp_ns * 1e-9:.6e} {vdd})"
    ramp = supply_ramp_ns * 1e-9
    vcm = vdd / 2

    def follows_supply(level):
        return f"PWL(0 0 {ramp:.6e} {level:.6f})"

    if isinstance(differential, str):
        kind, _, arguments = differential.partition("(")
        values = arguments.rstrip(")").split()
        inputs = [f"{kind}({vcm:.6f} {float(values[1]) * sign / 2:.6e} {' '.join(values[2:])})"
                  for sign in (1, -1)]
    else:
        inputs = [f"PWL({_pwl([(t, vcm + sign * v / 2) for t, v in differential])})" for sign in (1, -1)]
    lines = [
        f"* hachure-pipe whole converter at {corner.name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT}/spice/adc_pipe.sp",
        "",
        "* Sparse in place of KLU, which fails a few timepoints a cycle here after",
        "* about 100 Newton iterations each, and the default relative tolerance in",
        "* place of the block benches' 1e-4. The 1 pS shunt on every node leaves",
        "* no node floating in the comparators' amplify phase. Trapezoidal",
        "* integration with a largest step of 0.4 ns, so that a strobed latch",
        "* regenerates as it does in the circuit (converter-timestep note).",
        f".option noklu reltol=1e-3 rshunt=1e12 method={INTEGRATIONS[0][0]}",
        "",
        "* supply and references, each through its source impedance; the",
        "* references follow the supply ramp",
        f"vdd vdd 0 {follows_supply(vdd)}",
        "vss vss 0 0",
        f"vrp refp 0 {follows_supply(vcm + 0.2)}",
        f"vrn refn 0 {follows_supply(vcm - 0.2)}",
        f"vcm cm 0 {follows_supply(vcm)}",
        f"vcmi cmi 0 {follows_supply(0.3)}",
        "rrp refp vrefp 10",
        "rrn refn vrefn 10",
        "rcm cm vcm 10",
        "rcmi cmi vcmi 10",
        "iib ibias 0 10u",
        "",
        "* differential input around vcm, 50 ohm a side",
        f"vsp sp 0 {inputs[0]}",
        f"vsn sn 0 {inputs[1]}",
        "rsp sp vinp 50",
        "rsn sn vinn 50",
        "",
        "* master clock with 200 ps edges through a kit inverter",
        f"vclk clkin 0 PULSE({vdd} 0 {CLOCK_DELAY_NS * 1e-9:.3e} 200p 200p "
        f"{(PERIOD_NS / 2 - 0.2) * 1e-9:.4e} {PERIOD_NS * 1e-9:.3e})",
        "xclkbuf clk clkin vdd vss sg13g2_inv_4",
        "",
        "xadc vinp vinn clk vrefp vrefn vcm vcmi ibias d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 vdd vss adc_pipe",
    ]
    if cosim:
        lines += cosim_lines()
    saved = ["v(vinp)", "v(vinn)", "v(xadc.ph1e)", "v(xadc.ph2e)"]
    saved += [f"v(d{k})" for k in range(1, 11)]
    saved += [f"v(xadc.r{k}p)" for k in range(1, 10)] + [f"v(xadc.r{k}n)" for k in range(1, 10)]
    saved += ["i(vdd)", "i(vrp)", "i(vrn)", "i(vcm)", "i(vcmi)", "i(vsp)", "i(vsn)", "v(sp)", "v(sn)", "v(vcm)"]
    saved += list(extra_save)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "* d_cosim would otherwise cut trtol to 1 for the whole circuit",
        "set xtrtol=7",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "save " + " ".join(saved),
        f"tran 1n {stop_ns * 1e-9:.6e} 0 {INTEGRATIONS[0][1]}n uic",
        "wrdata run.dat " + " ".join(saved),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def cosim_lines():
    """The logic inside the run: clock and decisions through bridges into
    pipe_digital by d_cosim. It loads gaps.txt and writes codes.txt in the
    run folder."""
    analog = " ".join(["clk"] + [f"d{k}" for k in range(1, 11)])
    digital = " ".join(["dclk"] + [f"dd{k}" for k in range(1, 11)])
    codes = " ".join(["dvalid"] + [f"dc{k}" for k in range(7, -1, -1)])
    return [
        "",
        "* logic: clock and decisions into pipe_digital through d_cosim",
        f"adecide [{analog}] [{digital}] decision_bridge",
        ".model decision_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
        f"adigital [{digital}] [{codes}] pipe_cosim_model",
        f'.model pipe_cosim_model d_cosim simulation="ivlng" sim_args=["{ROOT}/build/rtl/pipe_cosim.vvp"] delay=100p',
    ]


def read_codes(path):
    """codes.txt of the logic: sample, stage 1 sampling instant (ns), raw, code."""
    if not Path(path).exists():
        raise BenchError(f"the logic wrote no {path}")
    try:
        records = np.loadtxt(path, comments="#", ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if records.shape[0] == 0 or records.shape[1] != 4:
        raise BenchError(f"{path} holds no sample lines of four fields")
    return records


def align_codes(records, samples, first):
    """Raw words and codes of samples first, first+1, ... in the order
    pipe_samples gives them, each raw word checked against the decisions."""
    period = PERIOD_NS
    numbers = np.rint((records[:, 1] - CLOCK_DELAY_NS) / period - 0.5).astype(int)
    count = samples["decisions"].shape[1]
    expected = raw_word(samples["decisions"].T)
    raws = np.full(count, -1)
    codes = np.full(count, -1)
    for number, raw, code in zip(numbers, records[:, 2].astype(int), records[:, 3].astype(int)):
        index = number - first
        if 0 <= index < count:
            if raw != expected[index]:
                raise BenchError(f"sample {number}: the logic captured raw {raw}, "
                                 f"the decisions give {expected[index]}")
            raws[index] = raw
            codes[index] = code
    return raws, codes


def timestep_stop(output):
    """The line with which ngspice stopped on a timestep too small, or None."""
    for line in output.splitlines():
        if TIMESTEP_STOP in line:
            return line.strip()
    return None


def _ngspice(folder, text, name):
    """One ngspice run of text in folder; returns the timestep stop line if
    that was how it ended, else None. Any other failure raises."""
    (folder / "run.sp").write_text(text)
    (folder / "run.dat").unlink(missing_ok=True)
    log = folder / "run.log"
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, env=env)
    output = log.read_text(errors="replace")
    stop = timestep_stop(output)
    if stop is not None:
        return stop
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {name}, see {log}")
    for marker in ("Error", "error:", "timestep too small"):
        if marker in output:
            raise BenchError(f"ngspice reported '{marker}' on {name}, see {log}")
    if not (folder / "run.dat").exists():
        raise BenchError(f"{name} wrote no data")
    return None


def integration_variants(text, name):
    """The deck text for each entry of INTEGRATIONS, in order, made from a
    deck written for the first."""
    method, step = INTEGRATIONS[0]
    marks = (f"method={method}", f" 0 {step}n uic")
    for mark in marks:
        if text.count(mark) != 1:
            raise BenchError(f"{name}: the deck holds no single '{mark}'")
    variants = []
    for method, step in INTEGRATIONS:
        variant = text.replace(marks[0], f"method={method}").replace(marks[1], f" 0 {step}n uic")
        variants.append((f"{method} at {step} ns", variant))
    return variants


def run(corner, text, name, gaps=DESIGN_GAPS):
    """Runs one deck in its own folder under the bench's, with the gaps that
    the logic loads; any ngspice error voids it. A deck that stops on a
    timestep too small runs again from the start with the next integration
    of INTEGRATIONS, each stopped run's log kept as run-stopN.log
    (report_reruns counts the pieces); a stop with every one voids it.
    Returns the folder."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "gaps.txt").write_text("".join(f"{gap:.6f}\n" for gap in gaps))
    stops = []
    for attempt, (label, variant) in enumerate(integration_variants(text, name), start=1):
        stop = _ngspice(folder, variant, name)
        if stop is None:
            return folder
        stops.append(f"{label}: {stop}")
        (folder / "run.log").replace(folder / f"run-stop{attempt}.log")
    raise BenchError(f"{name} stopped in ngspice with every integration tried ({'; '.join(stops)}), "
                     f"see the run-stop logs in {folder}")


def report_reruns(folders):
    """Prints how many of the runs in folders stopped at least once and ran
    again with another integration (sign-off reads only figure lines, so the
    count is a figure; each such folder keeps its run-stopN.log)."""
    print_figure("pieces_rerun", sum((folder / "run-stop1.log").exists() for folder in folders))


def run_all(corner, decks):
    """Runs several decks side by side, one ngspice thread each; decks maps
    a run name to its text. Prints the count of reruns and returns the
    folders by name."""
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        futures = {name: pool.submit(run, corner, text, name) for name, text in decks.items()}
        folders = {name: future.result() for name, future in futures.items()}
    report_reruns(folders.values())
    return folders


def read_data(path):
    """wrdata columns by vector name."""
    with open(path) as handle:
        names = handle.readline().split()
    values = np.loadtxt(path, skiprows=1, ndmin=2)
    if values.shape[1] != len(names):
        raise BenchError(f"{path}: {len(names)} names for {values.shape[1]} columns")
    return {name: values[:, i] for i, name in enumerate(names)}


def falling_edges(time, wave, level):
    """Times at which wave falls through level, linearly interpolated."""
    above = wave > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    w0, w1 = wave[index], wave[index + 1]
    return t0 + (w0 - level) * (t1 - t0) / (w0 - w1)


def at(time, wave, instants):
    return np.interp(instants, time, wave)


def pipe_samples(data, vdd, count, first=0):
    """Each sample's way through the pipe: the stage inputs and residues at
    their sampling instants and the decisions, for samples first..first+count-1.

    Stage 1 takes sample n at the fall of ph1e within period n of the bench
    clock; stage k+1 takes stage k's residue at the next fall of its own
    early phase, half a period later.
    """
    time = data["time"]
    odd = falling_edges(time, data["v(xadc.ph1e)"], vdd / 2)
    even = falling_edges(time, data["v(xadc.ph2e)"], vdd / 2)
    period = PERIOD_NS * 1e-9
    numbers = np.floor((odd - CLOCK_DELAY_NS * 1e-9) / period).astype(int)
    starts = []
    for n in range(first, first + count):
        found = odd[numbers == n]
        if len(found) != 1:
            raise BenchError(f"{len(found)} falls of ph1e in period {n}")
        starts.append(found[0])
    instants = [np.array(starts)]
    for k in range(1, STAGES + 1):
        edges = even if k % 2 else odd
        index = np.searchsorted(edges, instants[-1] + 1e-9)
        if index.max() >= len(edges):
            raise BenchError("the run ends before the last sample leaves the pipe")
        instants.append(edges[index])
    vin = at(time, data["v(vinp)"] - data["v(vinn)"], instants[0])
    residues = np.array([at(time, data[f"v(xadc.r{k}p)"] - data[f"v(xadc.r{k}n)"], instants[k])
                         for k in range(1, STAGES + 1)])
    decisions = []
    for k in range(1, 11):
        # each decision is read half a period after it was made, mid-hold
        wave = data[f"v(d{k})"]
        decisions.append(at(time, wave, instants[k - 1] + 0.5 * period) > vdd / 2)
    decisions = np.array(decisions, dtype=int)
    stage_inputs = np.vstack([vin, residues[:-1]])
    return {"instants": np.array(instants), "vin": vin, "inputs": stage_inputs,
            "residues": residues, "decisions": decisions}


def common_mode_errors(data, instants):
    """Distance of each stage's output common mode from vcm (V), stage k read
    at instants[k - 1]."""
    time = data["time"]
    return [abs(np.interp(instant, time, (data[f"v(xadc.r{k}p)"] + data[f"v(xadc.r{k}n)"]) / 2)
                - np.interp(instant, time, data["v(vcm)"]))
            for k, instant in enumerate(instants, start=1)]


def check_started(data, samples, vdd, limit=COMMON_MODE_LIMIT):
    """Fails unless every OTA's output common mode sits within limit of vcm
    at the end of the amplify phase that gives its first sample. It is read
    EDGE_LEAD_S ahead of the next stage's sampling edge, because the switches
    that open on that edge kick the line's common mode by up to 13 mV, which
    says nothing about start-up."""
    instants = [samples["instants"][k][0] - EDGE_LEAD_S for k in range(1, 10)]
    for k, error in enumerate(common_mode_errors(data, instants), start=1):
        if error > limit:
            raise BenchError(f"stage {k}'s output common mode is {1e3 * error:.1f} mV from vcm "
                             f"at its first reading: the pipe has not started up")


def print_figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def run_codes(corner, folder, first, count, gaps):
    """Samples first..first+count-1 of one run: their way through the pipe,
    the raw words the logic captured (checked against the decisions) and
    their codes corrected with gaps. Every OTA must have started up by the
    first sample. The pieces of a record run beside the
    characterisation, so their logic holds the design gaps and the raw words
    are corrected again here, code for code as the RTL does (measure.correction,
    held to the RTL by the logic bench's d_cosim deck)."""
    data = read_data(folder / "run.dat")
    samples = pipe_samples(data, corner.vdd, count, first=first)
    check_started(data, samples, corner.vdd)
    raws, _ = align_codes(read_codes(folder / "codes.txt"), samples, first)
    if (raws < 0).any():
        raise BenchError(f"{folder.name}: the logic gave no code for {(raws < 0).sum()} samples")
    codes, _ = correct(raws, gaps)
    return samples, codes
