import numpy as np
import pytest

from measure.rawfile import read_raw
from measure.stress import devices, worst

CELLS = """
.subckt inv a y vdd vss
XMp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
XMn y a vss vss
+ sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt pair a y vdd vss scale=1
x1 a mid vdd vss inv m={scale}
x2 mid y vdd vss inv
XC1 y vss cap_cmim w=2u l=2u
.ends pair
"""

DECK = """* stress test deck
.include cells.spice
vdd vdd 0 1.2
xp in out vdd 0 pair scale=4
xother in other vdd 0 inv
.control
xlike a control line
.endc
.end
"""


@pytest.fixture
def deck(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(DECK)
    return tmp_path / "run.sp"


def test_devices_are_flattened_with_ngspice_names(deck):
    found = devices(deck, ["pair"])
    assert found == [
        ("xp.x1.xmp", "sg13_lv_pmos", "xp.mid", "in", "vdd"),
        ("xp.x1.xmn", "sg13_lv_nmos", "xp.mid", "in", "0"),
        ("xp.x2.xmp", "sg13_lv_pmos", "out", "xp.mid", "vdd"),
        ("xp.x2.xmn", "sg13_lv_nmos", "out", "xp.mid", "0"),
    ]
    assert len(devices(deck, ["pair", "inv"])) == 6


def test_missing_cell_or_subcircuit_fails(deck, tmp_path):
    with pytest.raises(ValueError, match="places no"):
        devices(deck, ["nothing"])
    (tmp_path / "cells.spice").write_text(CELLS.replace("x2 mid y vdd vss inv", "x2 mid y vdd vss buf"))
    with pytest.raises(ValueError, match="buf"):
        devices(deck, ["pair"])
    (tmp_path / "cells.spice").write_text(CELLS.replace(".ends pair", ""))
    with pytest.raises(ValueError, match="not closed"):
        devices(deck, ["pair"])
    (tmp_path / "cells.spice").write_text(CELLS.replace("x2 mid y vdd vss inv", "x2 mid y vdd inv"))
    with pytest.raises(ValueError, match="ports"):
        devices(deck, ["pair"])


def _device(drain, gate, source):
    return [("x1.xm1", "sg13_lv_nmos", "d", "g", "s")], {"d": drain, "g": gate, "s": source}


def test_known_pair_and_value():
    time = np.linspace(0, 10e-9, 11)
    low = np.zeros(11)
    gate = np.full(11, 1.2)
    gate[7] = 1.5
    found, nets = _device(low + 0.3, gate, low)
    stress = worst(found, nets.get, time, 2e-9)
    assert stress[0] == pytest.approx((1.5, "x1.xm1", "gs", 7e-9))
    assert stress[1][:3] == pytest.approx((1.2, "x1.xm1", "gd"))
    assert stress[2][:3] == pytest.approx((0.3, "x1.xm1", "ds"))


def test_swapped_drain_and_source_name_the_other_pair():
    time = np.linspace(0, 10e-9, 11)
    found, nets = _device(np.zeros(11), np.full(11, 1.2), np.full(11, 0.3))
    assert worst(found, nets.get, time, 0)[0][:3] == pytest.approx((1.2, "x1.xm1", "gd"))


def test_negative_excursion_counts():
    time = np.linspace(0, 10e-9, 11)
    drain = np.full(11, 1.2)
    drain[4] = 0.9
    source = np.zeros(11)
    source[4] = -0.7
    found, nets = _device(drain, np.full(11, 1.2), source)
    assert worst(found, nets.get, time, 0)[0] == pytest.approx((1.9, "x1.xm1", "gs", 4e-9))


def test_worst_device_in_either_order():
    time = np.linspace(0, 10e-9, 11)
    nets = {"a": np.full(11, 1.3), "b": np.full(11, 1.4), "0": None}
    first = [("xa", "sg13_lv_nmos", "0", "a", "0"), ("xb", "sg13_lv_pmos", "0", "b", "0")]
    for order in (first, first[::-1]):
        stress = worst(order, nets.get, time, 0)
        assert stress[0][:3] == pytest.approx((1.4, "xb", "gs"))


def test_start_skips_earlier_peaks():
    time = np.linspace(0, 10e-9, 11)
    gate = np.full(11, 1.0)
    gate[1] = 2.0
    found, nets = _device(np.zeros(11), gate, np.zeros(11))
    assert worst(found, nets.get, time, 0)[0][0] == pytest.approx(2.0)
    assert worst(found, nets.get, time, 2e-9)[0][0] == pytest.approx(1.0)
    with pytest.raises(ValueError, match="timepoints"):
        worst(found, nets.get, time, 20e-9)


def _raw(path, names, values, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(values)}", "Variables:"]
    header += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    data = np.asarray(values, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def test_raw_file_round_trip(tmp_path):
    path = tmp_path / "a.raw"
    _raw(path, ["time", "v(xs1.Top)", "i(vdd)"], [[0, 0.5, 1e-3], [1e-9, 1.5, 2e-3]])
    vectors = read_raw(path)
    assert list(vectors) == ["time", "xs1.top", "i(vdd)"]
    assert vectors["xs1.top"] == pytest.approx([0.5, 1.5])
    assert vectors["time"] == pytest.approx([0, 1e-9])


def test_short_or_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "a.raw"
    _raw(path, ["time", "v(a)"], [[0, 0.5], [1e-9, 1.5]], points=3)
    with pytest.raises(ValueError, match="bytes"):
        read_raw(path)
    path.write_text("Title: test\nNo. Variables: 2\n")
    with pytest.raises(ValueError, match="binary"):
        read_raw(path)
    _raw(path, ["time", "v(a)"], [[1e-9, 0.5], [0, 1.5]])
    with pytest.raises(ValueError, match="monotonic"):
        read_raw(path)
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "none.raw")
