#------------------------------------------------------------------------------
# test_cdac.py    Tests of the CDAC netlist generator
#------------------------------------------------------------------------------
import math
import re
from collections import Counter
from pathlib import Path

import pytest

import cdac

CELLS = Path(__file__).resolve().parents[1] / "cells"
UNIT = re.compile(r"^(x\S+) vtop (\S+) sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)$", re.M)


def units_per_port(text):
    return Counter(port for _, port, _, _ in UNIT.findall(text))


#------------------------------------------------------------------------------
# Unit counts
#------------------------------------------------------------------------------
def test_bit_k_holds_two_to_the_k_units():
    counts = dict(cdac.unit_counts(8))
    assert counts == {"bp0": 1, "bp1": 2, "bp2": 4, "bp3": 8, "bp4": 16, "bp5": 32,
                      "bp6": 64, "bp7": 128, "bpd": 1}
    assert sum(counts.values()) == 256


def test_netlist_types_out_every_unit():
    text = cdac.netlist()
    assert units_per_port(text) == Counter(dict(cdac.unit_counts(8)))
    names = [name for name, _, _, _ in UNIT.findall(text)]
    assert len(names) == len(set(names)) == 256


def test_unit_size_and_top_plate_terminal():
    text = cdac.netlist(8, 2, 3)
    sizes = {(width, length) for _, _, width, length in UNIT.findall(text)}
    assert sizes == {("2", "3")}
    # c0 (capm) is the first terminal of every unit and must be vtop
    assert all(line.split()[1] == "vtop" for line in text.splitlines() if line.startswith("xu_"))


def test_ports_follow_the_bit_count():
    assert re.search(r"^\.subckt cdac vtop bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bpd vss$", cdac.netlist(), re.M)
    text = cdac.netlist(3)
    assert re.search(r"^\.subckt cdac vtop bp0 bp1 bp2 bpd vss$", text, re.M)
    assert sum(units_per_port(text).values()) == 8


def test_no_multiplier_and_no_wire_load():
    text = cdac.netlist()
    assert not re.search(r"\b(m|mult)\s*=", text)
    # the drawn array's extraction carries the wiring
    devices = [line for line in text.splitlines() if line and line[0] not in "*."]
    assert len(devices) == 256
    assert all(UNIT.match(line) for line in devices)


def test_committed_netlist_is_current():
    assert (CELLS / "cdac.spice").read_text() == cdac.netlist()


#------------------------------------------------------------------------------
# Bad arguments
#------------------------------------------------------------------------------
@pytest.mark.parametrize("bits", [0, -1, 13, 2.5, "8", None, True])
def test_bad_bit_count_fails(bits):
    with pytest.raises(ValueError):
        cdac.unit_counts(bits)


@pytest.mark.parametrize("side", [1.9, 0, -2, math.nan, math.inf, 31, "2", None])
def test_bad_unit_size_fails(side):
    with pytest.raises(ValueError):
        cdac.netlist(8, side, 2)
    with pytest.raises(ValueError):
        cdac.netlist(8, 2, side)


def test_command_line_rejects_bad_arguments(tmp_path):
    output = tmp_path / "cdac.spice"
    with pytest.raises(SystemExit):
        cdac.main([str(output), "--bits", "0"])
    with pytest.raises(SystemExit):
        cdac.main([str(output), "--width", "abc"])
    assert not output.exists()


def test_command_line_writes_the_netlist(tmp_path):
    output = tmp_path / "cdac.spice"
    assert cdac.main([str(output), "--bits", "4"]) == 0
    assert sum(units_per_port(output.read_text()).values()) == 16
