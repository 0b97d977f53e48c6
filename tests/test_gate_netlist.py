#------------------------------------------------------------------------------
# test_gate_netlist.py    Tests of the gate-level SPICE writer
#------------------------------------------------------------------------------
import copy
import json
import os
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "gate_netlist"
sys.path.insert(0, str(ROOT / "scripts"))

import gate_netlist  # noqa: E402


def run(tmp_path, design, kit=CASES / "kit.spice", top="toggle"):
    netlist = tmp_path / "design.json"
    netlist.write_text(json.dumps(design))
    output = tmp_path / "out.spice"
    status = gate_netlist.main([str(netlist), "--kit", str(kit), "--top", top, "--output", str(output)])
    return status, output


def toggle():
    return json.loads((CASES / "toggle.json").read_text())


def failure(tmp_path, capsys, design, **options):
    status, output = run(tmp_path, design, **options)
    assert status == 1
    assert not output.exists()
    return capsys.readouterr().err


#------------------------------------------------------------------------------
# Known netlist
#------------------------------------------------------------------------------

def test_known_netlist_gives_known_spice(tmp_path):
    output = tmp_path / "toggle.spice"
    status = gate_netlist.main([str(CASES / "toggle.json"), "--kit", str(CASES / "kit.spice"),
                                "--top", "toggle", "--output", str(output)])
    assert status == 0
    assert output.read_text() == (CASES / "toggle.spice").read_text()


def test_pins_follow_kit_order_not_json_order(tmp_path):
    status, output = run(tmp_path, toggle())
    lines = output.read_text().splitlines()
    assert "xnand2_1_0 q0 rst_n vss vss vdd vdd q1 sky130_fd_sc_hd__nand2_1" in lines
    assert "xdfrtp_1_0 clk next rst_n vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1" in lines


def test_supply_pins_swapped_in_kit_are_followed(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt sky130_fd_sc_hd__inv_1 VPWR VPB VNB VGND A Y\n.ends\n"
                   ".subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q\n.ends\n"
                   ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\n.ends\n")
    status, output = run(tmp_path, toggle(), kit=kit)
    assert status == 0
    assert "xinv_1_0 vdd vdd vss vss q0 next sky130_fd_sc_hd__inv_1" in output.read_text().splitlines()


def test_wire_load_counts_sinks_and_output_port(tmp_path):
    design = toggle()
    cells = design["modules"]["toggle"]["cells"]
    cells["$abc$1$14"] = copy.deepcopy(cells["$abc$1$11"])
    status, output = run(tmp_path, design)
    lines = output.read_text().splitlines()
    assert "cw_q0 q0 vss 3f" in lines
    assert "cw_n7 n7 vss 1f" in lines
    assert "cw_clk clk vss 1.5f" in lines


def test_real_kit_order_of_dfrtp():
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    pins = gate_netlist.read_kit_pins(kit)
    assert pins["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert pins["sky130_fd_sc_hd__dfrtn_1"] == ["CLK_N", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


#------------------------------------------------------------------------------
# Missing or garbled input
#------------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path, capsys):
    status = gate_netlist.main([str(tmp_path / "none.json"), "--kit", str(CASES / "kit.spice"),
                                "--top", "toggle", "--output", str(tmp_path / "out.spice")])
    assert status == 1
    assert "does not exist" in capsys.readouterr().err


def test_missing_kit_fails(tmp_path, capsys):
    assert "does not exist" in failure(tmp_path, capsys, toggle(), kit=tmp_path / "none.spice")


def test_garbled_netlist_fails(tmp_path, capsys):
    status = gate_netlist.main([str(CASES / "garbled.json"), "--kit", str(CASES / "kit.spice"),
                                "--top", "toggle", "--output", str(tmp_path / "out.spice")])
    assert status == 1
    assert "not valid JSON" in capsys.readouterr().err


def test_wrong_top_fails(tmp_path, capsys):
    assert "no module sar_ctrl" in failure(tmp_path, capsys, toggle(), top="sar_ctrl")


def test_unknown_cell_fails(tmp_path, capsys):
    design = toggle()
    design["modules"]["toggle"]["cells"]["$abc$1$11"]["type"] = "$_NOT_"
    assert "not a kit cell" in failure(tmp_path, capsys, design)


def test_cell_missing_from_kit_fails(tmp_path, capsys):
    design = toggle()
    design["modules"]["toggle"]["cells"]["$abc$1$11"]["type"] = "sky130_fd_sc_hd__inv_2"
    assert "does not define" in failure(tmp_path, capsys, design)


def test_pin_unknown_to_kit_fails(tmp_path, capsys):
    design = toggle()
    cell = design["modules"]["toggle"]["cells"]["$abc$1$11"]
    cell["connections"]["B"] = [3]
    cell["port_directions"]["B"] = "input"
    assert "connects pin B" in failure(tmp_path, capsys, design)


def test_unconnected_input_pin_fails(tmp_path, capsys):
    design = toggle()
    del design["modules"]["toggle"]["cells"]["$abc$1$12"]["connections"]["B"]
    assert "cannot map pin B" in failure(tmp_path, capsys, design)


def test_constant_pin_fails(tmp_path, capsys):
    design = toggle()
    design["modules"]["toggle"]["cells"]["$abc$1$12"]["connections"]["B"] = ["1"]
    assert "constant" in failure(tmp_path, capsys, design)


def test_ports_sharing_a_net_fail(tmp_path, capsys):
    design = toggle()
    design["modules"]["toggle"]["ports"]["q"]["bits"] = [4, 4]
    assert "shares its net" in failure(tmp_path, capsys, design)
