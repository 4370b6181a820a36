import pytest

from kentri.netlist import KIT_DEVICE, count

TEXT = """
.subckt inv a y vdd vss
XM1 y a vss vss sg13_lv_nmos w=1u l=0.13u
XM2 y a vdd vdd sg13_lv_pmos w=2u l=0.13u ; pull-up, twice the width
.ends
.subckt pair a y vdd vss
x1 a b vdd vss inv
x2 b y vdd vss inv
XR1 y vss vss rppd w=1u l=2u $ load
.ends
"""


def test_instances_are_expanded():
    assert count([TEXT], "pair") == 4
    assert count([TEXT], "inv") == 2


def test_passives_count_with_their_own_pattern():
    assert count([TEXT], "pair", KIT_DEVICE) == 5


def test_an_unknown_top_is_refused():
    with pytest.raises(ValueError):
        count([TEXT], "nothing")
