#------------------------------------------------------------------------------
# test_power_split.py    Tests of the per-block supply split
#------------------------------------------------------------------------------
from pathlib import Path

import pytest

import converter
import power_split

ROOT = Path(__file__).resolve().parents[1]

SMALL_TOP = """* small top
.subckt ricsar vin clk
+ done vdd vss
xctrl clk cmp
+ done vdd vss sar_ctrl
xsample vin trk vdd vss sampling_switch
xtop vtop vcm trk vdd vss top_switch
xdrv0 dac0 drv_en vrefh vrefl bp0 vdd vss bp_driver wn=0.42 wp=0.84
xdac vtop bp0 vss cdac
xcmp vcm vtop cmp_clk cmp vdd vss comparator
.ends ricsar
"""


def test_each_block_gets_its_own_supply():
    split = power_split.split_top(SMALL_TOP)
    assert ".subckt ricsar_split vin clk done vdd vss vdd_controller vdd_sampling vdd_top_switch vdd_drivers vdd_comparator" in split
    assert "xctrl clk cmp done vdd_controller vss sar_ctrl" in split
    assert "xdrv0 dac0 drv_en vrefh vrefl bp0 vdd_drivers vss bp_driver wn=0.42 wp=0.84" in split
    assert "xdac vtop bp0 vss cdac" in split
    assert ".ends ricsar_split" in split


def test_the_product_top_splits():
    split = power_split.split_top((ROOT / "cells" / "ricsar.spice").read_text())
    for instance in ("xctrl", "xsample", "xtop", "xdrv7", "xdrvd", "xcmp"):
        line = next(line for line in split.splitlines() if line.startswith(instance + " "))
        assert " vdd " not in f" {line} "


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".subckt ricsar ", ".subckt other "),
    lambda text: text.replace("xcmp vcm vtop cmp_clk cmp vdd vss", "xcmp vcm vtop cmp_clk cmp vdd vdd"),
    lambda text: text.replace("xtop vtop vcm trk vdd vss top_switch\n", ""),
    lambda text: text.replace(".ends ricsar", ".ends"),
])
def test_garbled_top_fails(change):
    with pytest.raises(power_split.SplitError):
        power_split.split_top(change(SMALL_TOP))


def test_deck_gets_probes(tmp_path):
    conditions = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "fclk": 5e6,
                  "tedge": 1e-9}
    deck = tmp_path / "converter.sp"
    converter.write_deck(conditions, -4, deck, tmp_path / "data.txt")
    text = power_split.split_deck(deck.read_text(), tmp_path / "split.spice")
    assert f".include {tmp_path / 'split.spice'}" in text
    assert "ricsar.spice" not in text
    assert "vdd_comparator ricsar_split" in text
    assert "vpwr_controller vdd vdd_controller 0" in text
    assert text.count("i(vpwr_drivers)") == 2
    with pytest.raises(power_split.SplitError):
        power_split.split_deck(text, tmp_path / "split.spice")
