import copy
import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import logic_spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "logic_spice.py"


@pytest.fixture
def netlist():
    return json.loads((CASES / "logic_spice_netlist.json").read_text())


@pytest.fixture
def cells():
    return logic_spice.read_cell_pins((CASES / "logic_spice_cells.spice").read_text())


def body(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


def test_known_netlist(netlist, cells):
    lines = body(logic_spice.convert(netlist, cells, "toggle", "toggle_gates"))
    assert lines == [
        ".subckt toggle_gates clk rst_n level_1 level_0 q VDD VSS",
        "x0 both_high_n level_1 level_0 VDD VSS sg13g2_nand2_1",
        "x1 net8 q VDD VSS sg13g2_inv_1",
        "x2 q clk net8 rst_n VDD VSS sg13g2_dfrbpq_1",
        ".ends toggle_gates",
    ]


def test_continued_subckt_line(cells):
    assert cells["sg13g2_nand2_1"] == ["Y", "A", "B", "VDD", "VSS"]
    assert cells["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]


def test_ascending_vector_keeps_its_order(netlist, cells):
    netlist["modules"]["toggle"]["ports"]["level"]["upto"] = 1
    lines = body(logic_spice.convert(netlist, cells, "toggle", "toggle_gates"))
    assert lines[0] == ".subckt toggle_gates clk rst_n level_0 level_1 q VDD VSS"
    assert lines[1] == "x0 both_high_n level_1 level_0 VDD VSS sg13g2_nand2_1"


def test_unknown_cell_fails(netlist, cells):
    netlist["modules"]["toggle"]["cells"]["$abc$2"]["type"] = "nokit_inv_1"
    with pytest.raises(logic_spice.NetlistError, match="not in the cell library"):
        logic_spice.convert(netlist, cells, "toggle", "toggle_gates")


def test_constant_fails(netlist, cells):
    netlist["modules"]["toggle"]["cells"]["$abc$1"]["connections"]["A"] = ["1"]
    with pytest.raises(logic_spice.NetlistError, match="constant"):
        logic_spice.convert(netlist, cells, "toggle", "toggle_gates")


def test_open_input_fails(netlist, cells):
    del netlist["modules"]["toggle"]["cells"]["state"]["connections"]["D"]
    with pytest.raises(logic_spice.NetlistError, match="not connected"):
        logic_spice.convert(netlist, cells, "toggle", "toggle_gates")


def test_foreign_pin_fails(netlist, cells):
    netlist["modules"]["toggle"]["cells"]["$abc$2"]["connections"]["Z"] = [7]
    with pytest.raises(logic_spice.NetlistError, match="not a pin"):
        logic_spice.convert(netlist, cells, "toggle", "toggle_gates")


def test_missing_top_fails(netlist, cells):
    with pytest.raises(logic_spice.NetlistError, match="not in the netlist"):
        logic_spice.convert(netlist, cells, "column_logic", "column_logic_gates")


def test_empty_library_fails():
    with pytest.raises(logic_spice.NetlistError):
        logic_spice.read_cell_pins("* nothing here\n")


def test_command_line(tmp_path):
    output = tmp_path / "toggle.sp"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(CASES / "logic_spice_netlist.json"),
         str(CASES / "logic_spice_cells.spice"), "--top", "toggle",
         "--subckt", "toggle_gates", "-o", str(output)],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert ".subckt toggle_gates clk rst_n level_1 level_0 q VDD VSS" in output.read_text()


def test_garbled_json_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text((CASES / "logic_spice_netlist.json").read_text()[:200])
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(garbled), str(CASES / "logic_spice_cells.spice"),
         "--top", "toggle", "--subckt", "toggle_gates", "-o", str(tmp_path / "out.sp")],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.sp").exists()
