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
    # Yosys keeps the right bound first, so bit 5 is level[0] of [0:1]
    assert lines[1] == "x0 both_high_n level_0 level_1 VDD VSS sg13g2_nand2_1"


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


# routed netlist with extracted capacitance

@pytest.fixture
def routed():
    return json.loads((CASES / "logic_spice_routed.json").read_text())


@pytest.fixture
def spef_text():
    return (CASES / "logic_spice_routed_spef.txt").read_text()


def routed_lines(routed, cells, spef_text, port_order=None):
    capacitance = logic_spice.read_spef(spef_text, "toggle")
    text = logic_spice.convert(routed, cells, "toggle", "toggle_routed", capacitance, port_order)
    return text.splitlines()


def capacitors(lines):
    return {line.split()[1]: line.split()[3] for line in lines if line.startswith("c_")}


def test_net_capacitance_from_spef(routed, cells, spef_text):
    caps = capacitors(routed_lines(routed, cells, spef_text))
    assert caps == {"clk": "2.1f", "rst_n": "1.8f", "level_0": "0.9f", "level_1": "1.1f",
                    "q": "1.6f", "both_high_n": "1.25f", "store_q_0": "0.7f"}
    assert "c_both_high_n both_high_n VSS 1.25f" in routed_lines(routed, cells, spef_text)


def test_femtofarad_unit(routed, cells, spef_text):
    caps = capacitors(routed_lines(routed, cells, spef_text.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")))
    assert caps["both_high_n"] == "0.00125f"


def test_fill_cell_left_out(routed, cells, spef_text):
    lines = routed_lines(routed, cells, spef_text)
    assert "* left out: 1 sg13g2_fill_2" in lines
    assert not [line for line in lines if line.startswith("x") and "fill" in line]
    assert len([line for line in lines if line.startswith("x")]) == 3


def test_port_order_follows_the_gates(routed, cells, spef_text):
    order = ["q", "clk", "level_1", "level_0", "rst_n"]
    lines = routed_lines(routed, cells, spef_text, order)
    assert ".subckt toggle_routed q clk level_1 level_0 rst_n VDD VSS" in lines
    with pytest.raises(logic_spice.NetlistError, match="ports differ"):
        routed_lines(routed, cells, spef_text, ["q", "clk", "level_1", "level_0", "reset"])


def drop_net(spef_text, index):
    start = spef_text.index(f"*D_NET *{index} ")
    return spef_text[:start] + spef_text[spef_text.index("*END", start) + len("*END"):]


def test_missing_spef_net_fails(routed, cells, spef_text):
    with pytest.raises(logic_spice.NetlistError, match="both_high_n has no SPEF entry"):
        routed_lines(routed, cells, drop_net(spef_text, 6))


def test_stray_spef_net_fails(routed, cells, spef_text):
    stray = spef_text + "\n*D_NET ghost 0.0002\n*CAP\n1 ghost 0.0002\n*END\n"
    with pytest.raises(logic_spice.NetlistError, match="ghost names no net"):
        routed_lines(routed, cells, stray)


@pytest.mark.parametrize("old, new", [
    ("*D_NET *7 0.0007", "*D_NET *7 0.0007pF"),
    ("*D_NET *7 0.0007", "*D_NET *7 0.0009"),
    ("*D_NET *7 0.0007", "*D_NET *12 0.0007"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 PICO"),
    ("*C_UNIT 1 PF\n", ""),
    ("*DESIGN \"toggle\"", "*DESIGN \"column_logic\""),
])
def test_garbled_spef_fails(old, new, spef_text):
    assert old in spef_text
    with pytest.raises(logic_spice.NetlistError):
        logic_spice.read_spef(spef_text.replace(old, new), "toggle")


def test_truncated_spef_fails(spef_text):
    with pytest.raises(logic_spice.NetlistError, match="ends inside net"):
        logic_spice.read_spef(spef_text[:spef_text.rindex("*RES")], "toggle")


def routed_command(tmp_path, spef):
    output = tmp_path / "toggle_routed.sp"
    gates = tmp_path / "toggle_gates.sp"
    gates.write_text(".subckt toggle_gates clk rst_n level_1 level_0 q VDD VSS\n.ends\n")
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(CASES / "logic_spice_routed.json"),
         str(CASES / "logic_spice_cells.spice"), "--top", "toggle", "--subckt", "toggle_routed",
         "--spef", str(spef), "--ports-of", str(gates), "toggle_gates", "-o", str(output)],
        capture_output=True, text=True)
    return result, output


def test_routed_command_line(tmp_path):
    result, output = routed_command(tmp_path, CASES / "logic_spice_routed_spef.txt")
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert lines[0].startswith("* generated by scripts/logic_spice.py from ")
    assert ".subckt toggle_routed clk rst_n level_1 level_0 q VDD VSS" in lines


def test_garbled_spef_writes_nothing(tmp_path, spef_text):
    garbled = tmp_path / "garbled.spef"
    garbled.write_text(spef_text[:spef_text.rindex("*RES")])
    result, output = routed_command(tmp_path, garbled)
    assert result.returncode != 0
    assert "ends inside net" in result.stderr
    assert not output.exists()


def test_clock_cells_on_their_own_supply(routed, cells, spef_text):
    capacitance = logic_spice.read_spef(spef_text, "toggle")
    lines = logic_spice.convert(routed, cells, "toggle", "toggle_routed", capacitance,
                                clock_cells="_2_").splitlines()
    assert "* 1 clock tree cells on VDD_CLOCK" in lines
    assert [line for line in lines if line.startswith(".subckt")][0].endswith(" VDD VDD_CLOCK VSS")
    instances = [line for line in lines if line.startswith("x")]
    assert [line for line in instances if "VDD_CLOCK" in line] == \
        [line for line in instances if line.endswith("sg13g2_inv_1")]
    assert len([line for line in instances if " VDD " in line]) == 2
