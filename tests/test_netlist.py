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


#------------------------------------------------------------------------------
# Wiring capacitance
#------------------------------------------------------------------------------
def test_spice_numbers():
    assert netlist.spice_number("1.5f") == pytest.approx(1.5e-15)
    assert netlist.spice_number("2e-15") == pytest.approx(2e-15)
    assert netlist.spice_number("3meg") == pytest.approx(3e6)
    assert netlist.spice_number("4.7pF") == pytest.approx(4.7e-12)
    assert netlist.spice_number("120a") == pytest.approx(1.2e-16)
    with pytest.raises(netlist.NetlistError):
        netlist.spice_number("f1")


def test_flat_wiring_sums_every_capacitor_on_the_net():
    text = read("flat.spice").replace("C0 xsa_dp vss 1.5f", "C0 xsa_dp vss 1.5f\nC1 inp xsa_dp 0.25f\nC2 inp vss 9f")
    assert netlist.wiring(text, "comparator", ["xsa", "dp"]) == pytest.approx(1.75e-15)


def test_schematic_net_has_no_wiring():
    assert netlist.wiring(read("hierarchical.spice"), "comparator", ["xsa", "dp"]) == 0.0


def test_garbled_capacitor_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.wiring(read("flat.spice").replace("1.5f", "lots"), "comparator", ["xsa", "dp"])
    with pytest.raises(netlist.NetlistError):
        netlist.wiring(read("flat.spice"), "comparator", ["xsa", "dq"])


def test_capacitor_with_a_model_or_parameter_fails():
    for line in ("C0 xsa_dp vss 1.5f cmodel", "C0 xsa_dp vss 1.5f m=2", "C0 xsa_dp vss"):
        with pytest.raises(netlist.NetlistError):
            netlist.wiring(read("flat.spice").replace("C0 xsa_dp vss 1.5f", line), "comparator", ["xsa", "dp"])
