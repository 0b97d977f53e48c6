#------------------------------------------------------------------------------
# test_trim_tail.py    Tests of the tail device search and margin
#------------------------------------------------------------------------------
from pathlib import Path

import pytest

import netlist
import trim_sweep
from netlist import NetlistError

ROOT = Path(__file__).resolve().parents[1]
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
SIZE = "w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"

# Hierarchical, as the schematic: tail stack of switch and current source
SCHEMATIC = f"""* comparator
.subckt core inp inn clk vdd vss
xsw  tail clk  sink vss {NFET} {SIZE}
xcs  sink bias vss  vss {NFET} {SIZE}  $ the tail
xdio bias bias vss  vss {NFET} {SIZE}
xsrc bias vss  vdd  vdd {PFET} {SIZE}
xa   dp   inp  tail vss {NFET} {SIZE}
xb   dn   inn
+ tail vss {NFET} {SIZE}
.ends core

.subckt comparator inp inn clk cmp vdd vss
xsa inp inn clk vdd vss core
.ends comparator
"""

# Flat, as an extracted netlist: renumbered devices, x1_n nets, one device reversed
EXTRACTED = f"""* comparator extracted
.subckt comparator inp inn clk cmp vdd vss
X0 xsa_dp inp xsa_tail vss {NFET} w=1e+06u l=1e+06u ad=0.29 as=0.29 pd=2.58 ps=2.58
X1 xsa_tail inn xsa_dn vss {NFET} w=1e+06u l=1e+06u ad=0.29 as=0.29 pd=2.58 ps=2.58
X2 xsa_sink clk xsa_tail vss {NFET} w=1e+06u l=1e+06u ad=0.29 as=0.29 pd=2.58 ps=2.58
X3 vss xsa_bias xsa_sink vss {NFET} w=1e+06u l=1e+06u ad=0.29 as=0.29 pd=2.58 ps=2.58
C0 xsa_dp vss 1.5f
.ends
"""


def test_schematic_tail_is_the_current_source():
    assert netlist.tail_device(SCHEMATIC) == (("xsa", "xcs"), NFET, 1)


def test_extracted_tail_is_found_reversed():
    assert netlist.tail_device(EXTRACTED) == (("x3",), NFET, -1)


def test_devices_drawn_in_parallel_count_once():
    split = EXTRACTED.replace("C0 xsa_dp vss 1.5f", f"X4 xsa_dp inp xsa_tail vss {NFET} w=1e+06u l=1e+06u\n"
                                                 f"X5 vss xsa_bias xsa_sink vss {NFET} w=1e+06u l=1e+06u")
    assert netlist.tail_device(split) == (("x3",), NFET, -1)


def test_vector_names_follow_the_bench_instance():
    vds, vdsat = trim_sweep.vector_names(("xsa", "xcs"), NFET)
    assert vds == f"@m.xcmp.xsa.xcs.m{NFET}[vds]"
    assert vdsat == f"@m.xcmp.xsa.xcs.m{NFET}[vdsat]"


def test_project_netlist_has_a_saturating_tail():
    text = "\n".join((ROOT / "cells" / name).read_text()
                     for name in ("trim_bank.spice", "strongarm.spice", "sr_latch.spice", "comparator.spice"))
    path, model, sign = netlist.tail_device(text)
    assert path == ("xsa", "xtail") and model == NFET and sign == 1


def test_worst_margin_in_either_order():
    assert trim_sweep.worst_margin({-64: 0.028, 63: 0.064}) == 0.028
    assert trim_sweep.worst_margin({-64: 0.064, 63: 0.028}) == 0.028
    with pytest.raises(ValueError):
        trim_sweep.worst_margin({})


def test_missing_tail_fails():
    no_tail = SCHEMATIC.replace(f"xcs  sink bias vss  vss {NFET} {SIZE}  $ the tail\n", "")
    with pytest.raises(NetlistError, match="tail stack"):
        netlist.tail_device(no_tail)


def test_missing_pair_fails():
    with pytest.raises(NetlistError, match="gate on inn"):
        netlist.tail_device(SCHEMATIC.replace("+ tail vss", "+ tail_x vss").replace("xb   dn   inn", "xb   dn   inx"))


def test_missing_cell_fails():
    with pytest.raises(NetlistError, match="no subcircuit comparator"):
        netlist.tail_device(SCHEMATIC.replace("comparator", "other"))


@pytest.mark.parametrize("text", [
    SCHEMATIC.replace(".ends comparator", ""),
    "+ dangling continuation\n" + SCHEMATIC,
    SCHEMATIC.replace("xsa inp inn clk vdd vss core", "xsa inp inn clk vdd core"),
    SCHEMATIC.replace(f"xcs  sink bias vss  vss {NFET}", f"xcs  sink bias vss {NFET}"),
    "",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(NetlistError):
        netlist.tail_device(text)
