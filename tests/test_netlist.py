"""Device count tests"""

import pytest

from jujube.netlist import NetlistError, mosfet_count, ports

CELLS = """* cells
.subckt inv a y vdd vss
Nmn y a vss vss nmos_rvt l=20n nfin=2
Nmp y a vdd vdd pmos_rvt l=20n nfin=2
Cw y vss {wire_cap}
.ends inv
.subckt chain a y vdd vss
X1 a b vdd vss inv
X2 b c vdd vss inv
X3 c y vdd vss inv m=2
Nextra y a vss vss nmos_rvt
+ l=20n nfin=4
.ends chain
"""


def test_counts_nested_instances_and_multipliers():
    assert mosfet_count(CELLS, "inv") == 2
    assert mosfet_count(CELLS, "chain") == 2 + 2 + 4 + 1


def test_a_missing_subcircuit_fails():
    with pytest.raises(NetlistError):
        mosfet_count(CELLS.replace("X2 b c vdd vss inv", "X2 b c vdd vss nand"), "chain")


def test_an_unclosed_subcircuit_fails():
    with pytest.raises(NetlistError):
        mosfet_count(CELLS.replace(".ends chain", ""), "chain")


def test_ports_read_continued_lines_without_parameters():
    text = ".subckt amp in\n+ out vdd vss gain=2\nNa out in vss vss nmos_rvt\n.ends amp\n" + CELLS
    found = ports(text)
    assert found["amp"] == ["in", "out", "vdd", "vss"]
    assert found["chain"] == ["a", "y", "vdd", "vss"]
    with pytest.raises(NetlistError):
        ports(".subckt\n.ends\n")
