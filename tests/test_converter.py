#------------------------------------------------------------------------------
# test_converter.py    Tests of the converter bench's conversion reader
#------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import converter
import ngspice

VDD = 1.8
PERIOD = 200e-9
STEP = 5e-9


def run(codes, extra_sample=True, done_delay=8.5):
    """Waveforms of back-to-back conversions: trk high in c0, low from c1, done high
    8.5 periods after the sampling instant with the code on the bits."""
    count = len(codes) + (1 if extra_sample else 0)
    stop = (count * 10 + 2) * PERIOD
    times = np.arange(0.0, stop, STEP)
    trk = np.zeros_like(times)
    done = np.zeros_like(times)
    bits = np.zeros((8, times.size))
    for index in range(count):
        start = (index * 10 + 0.5) * PERIOD
        trk[(times >= start) & (times < start + PERIOD)] = VDD
        if index < len(codes):
            sample = start + PERIOD
            rise = sample + done_delay * PERIOD
            done[(times >= rise) & (times < rise + PERIOD)] = VDD
            for bit in range(8):
                if (codes[index] >> bit) & 1:
                    bits[bit, times >= rise] = VDD
                else:
                    bits[bit, times >= rise] = 0.0
    data = {"time": times, "v(xdut.trk)": trk, "v(done)": done}
    data.update({f"v(code{bit})": bits[bit] for bit in range(8)})
    return data


def test_reads_codes_and_drops_the_sample_after_the_last_done():
    codes = [12, 38, 64, 89, 115, 140, 166, 192, 217, 243]
    found = converter.conversions(run(codes), VDD, PERIOD)
    assert [code for _, code in found] == codes
    assert abs(found[0][0] - 1.5 * PERIOD) < 2 * STEP


def test_short_conversion_fails():
    codes = [12, 38, 64, 89, 115, 140, 166, 192, 217, 243]
    with pytest.raises(ngspice.SimulationError):
        converter.conversions(run(codes, done_delay=7.5), VDD, PERIOD)


def test_missing_conversion_fails():
    with pytest.raises(ngspice.SimulationError):
        converter.conversions(run([12, 38, 64]), VDD, PERIOD)


#------------------------------------------------------------------------------
# Supply of each block
#------------------------------------------------------------------------------
ROOT = Path(__file__).resolve().parents[1]

SMALL_TOP = """* small top
.subckt ricsar vin clk
+ done vdd vss
xctrl clk cmp
+ done vdd vss sar_ctrl
xsample vin smp vdd vss sampling_switch
xtop vtop vcm trk vdd vss top_switch
xdrv0 dac0 drv_en vrefh vrefl bp0 vdd vss bp_driver wn=0.42 wp=0.84
xdac vtop bp0 vss cdac
xcmp vcm vtop cmp_clk sleep cmp vdd vss comparator
.ends ricsar
"""


def test_each_block_gets_its_own_supply():
    split = converter.split_top(SMALL_TOP)
    assert ".subckt ricsar_split vin clk done vdd vss vdd_controller vdd_sampling vdd_top_switch vdd_drivers vdd_comparator" in split
    assert "xctrl clk cmp done vdd_controller vss sar_ctrl" in split
    assert "xdrv0 dac0 drv_en vrefh vrefl bp0 vdd_drivers vss bp_driver wn=0.42 wp=0.84" in split
    assert "xdac vtop bp0 vss cdac" in split
    assert ".ends ricsar_split" in split


def test_the_product_top_splits():
    split = converter.split_top((ROOT / "cells" / "ricsar.spice").read_text())
    for instance in ("xctrl", "xsample", "xtop", "xdrv7", "xdrvd", "xcmp"):
        line = next(line for line in split.splitlines() if line.startswith(instance + " "))
        assert " vdd " not in f" {line} "


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".subckt ricsar ", ".subckt other "),
    lambda text: text.replace("xcmp vcm vtop cmp_clk sleep cmp vdd vss", "xcmp vcm vtop cmp_clk sleep cmp vdd vdd"),
    lambda text: text.replace("xtop vtop vcm trk vdd vss top_switch\n", ""),
    lambda text: text.replace(".ends ricsar", ".ends"),
])
def test_garbled_top_fails(change):
    with pytest.raises(converter.SplitError):
        converter.split_top(change(SMALL_TOP))


def test_deck_feeds_each_block(tmp_path):
    conditions = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "fclk": 5e6,
                  "tedge": 1e-9}
    deck = tmp_path / "converter.sp"
    converter.write_deck(conditions, -4, deck, tmp_path / "data.txt")
    text = deck.read_text()
    assert f".include {tmp_path / 'ricsar_split.spice'}" in text
    assert "vdd_comparator ricsar_split" in text
    assert "vsupply_controller vdd_controller 0 {vdd}" in text
    assert text.count("i(vsupply_drivers)") == 2
    assert "rpd pd_s pd {rsrc_pin}" in text


def test_block_powers_add_up():
    times = np.linspace(0, 1e-6, 101)
    data = {"time": times, "i(vsupply)": np.zeros_like(times)}
    for index, (_, block) in enumerate(converter.BLOCKS):
        data[f"i(vsupply_{block})"] = np.full_like(times, -(index + 1) * 1e-6)
    powers = converter.block_powers(data, {"vdd": 1.8}, (0.1e-6, 0.9e-6))
    assert powers["controller"] == pytest.approx(1.8e-6)
    assert powers["comparator"] == pytest.approx(5 * 1.8e-6)
    assert powers["rest"] == 0
    del data["i(vsupply_drivers)"]
    with pytest.raises(ngspice.SimulationError):
        converter.block_powers(data, {"vdd": 1.8}, (0.1e-6, 0.9e-6))
