#------------------------------------------------------------------------------
# test_netlist.py    Tests of the inner net lookup
#------------------------------------------------------------------------------
from pathlib import Path

import pytest

import netlist

CASES = Path(__file__).resolve().parent / "cases" / "netlist"


def read(name):
    return (CASES / name).read_text()


def test_hierarchical_net_keeps_its_dots():
    assert netlist.inner_net(read("hierarchical.spice"), "comparator", ["xsa", "dp"]) == "xsa.dp"


def test_flat_net_takes_underscores():
    assert netlist.inner_net(read("flat.spice"), "comparator", ["xsa", "dp"]) == "xsa_dp"


def test_continuation_lines_are_joined():
    library = netlist.subcircuits(read("hierarchical.spice"))
    assert library["inner"]["ports"] == ["a", "b", "dp", "vdd", "vss"]
    assert {"a", "b", "dp", "vdd", "vss"} <= library["inner"]["nets"]
    assert "l=1" not in library["inner"]["nets"]


@pytest.mark.parametrize("name", ["hierarchical.spice", "flat.spice"])
def test_missing_net_fails(name):
    with pytest.raises(netlist.NetlistError):
        netlist.inner_net(read(name), "comparator", ["xsa", "dn"])


def test_missing_cell_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.inner_net(read("flat.spice"), "strongarm", ["xsa", "dp"])


def test_garbled_netlist_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.inner_net(read("unclosed.spice"), "comparator", ["xsa", "dp"])
    with pytest.raises(netlist.NetlistError):
        netlist.inner_net("", "comparator", ["xsa", "dp"])
