import pytest

from measure.netlist import count_transistors

LEAF = """
.subckt inv a y vdd vss
XM1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u
XM2 y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
"""

LEVEL = """
* two inverters and a capacitor
.subckt pair a y vdd vss
x1 a m vdd vss inv m=4
x2 m y vdd vss
+ inv
XC1 y vss cap_cmim w=2u l=2u
.ends pair
.subckt top a y vdd vss
xp a y vdd vss pair
x3 a z vdd vss inv
.ends top
"""


def test_counts_each_placement_once():
    assert count_transistors([LEAF, LEVEL], "top") == 6
    assert count_transistors([LEVEL, LEAF], "pair") == 4
    assert count_transistors([LEAF], "inv") == 2


def test_undefined_subcircuit_fails():
    with pytest.raises(ValueError, match="inv"):
        count_transistors([LEVEL], "top")
    with pytest.raises(ValueError, match="nothing"):
        count_transistors([LEAF], "nothing")


def test_unclosed_subcircuit_fails():
    with pytest.raises(ValueError, match="not closed"):
        count_transistors([LEAF.replace(".ends", "")], "inv")
