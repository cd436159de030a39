"""Netlist conversion tests"""

import subprocess
import sys
from pathlib import Path

import pytest

from squelchtap import netlist

HERE = Path(__file__).parent
CASES = HERE / "cases"
CELLS = HERE / "fixtures" / "sky130_fd_sc_hd_pins.spice"


def convert(name):
    cells = netlist.read_cells(CELLS)
    path = CASES / name
    return netlist.convert(path.read_text(), cells, source=path.name)


def instance(text, name):
    lines = [line.split() for line in text.splitlines() if line.startswith(name + " ")]
    assert len(lines) == 1, f"{name} not found once in\n{text}"
    return lines[0]


def capacitor(text, node):
    lines = [line.split() for line in text.splitlines() if line.startswith("Cw") and line.split()[1] == node]
    assert len(lines) == 1, f"no single wire load on {node}"
    return lines[0][3]


def test_kit_pin_order():
    text = convert("netlist_flop.v")
    # Verilog lists RESET_B Q D CLK; the kit order is CLK D RESET_B VGND VNB VPB VPWR Q
    assert instance(text, "X_2_")[1:] == [
        "gated_clk", "_0_", "rst_n", "vss", "vss", "vdd", "vdd", "q", "sky130_fd_sc_hd__dfrtp_1"]
    assert instance(text, "X_1_")[1:] == [
        "clk", "data_1", "vss", "vss", "vdd", "vdd", "gated_clk", "sky130_fd_sc_hd__and2_1"]


def test_header_and_bus_ports():
    text = convert("netlist_flop.v")
    assert ".subckt toggle vdd vss clk rst_n data_1 data_0 q flag" in text.splitlines()
    assert text.rstrip().endswith(".ends toggle")


def test_constants_tie_to_rails():
    text = convert("netlist_flop.v")
    assert instance(text, "X_3_")[1:3] == ["data_0", "vdd"]
    assert instance(text, "X_4_")[1:3] == ["vss", "q"]
    assert not any(line.split()[1] in ("tie", "vdd", "vss") for line in text.splitlines() if line.startswith("Cw"))


def test_assign_joins_nets():
    text = convert("netlist_alias.v")
    assert ".subckt alias vdd vss a y_1 y_0" in text.splitlines()
    assert instance(text, "Xsecond")[-2] == "y_0"
    assert instance(text, "Xthird")[1] == "y_0"
    assert instance(text, "Xthird")[-2] == "y_1"
    assert "inner" not in text


def test_wire_load_counts_load_pins():
    text = convert("netlist_flop.v")
    # q drives the or2 and the output port: one load pin
    assert capacitor(text, "q") == "1.5f"
    # clk comes from outside, so its one pin is a load
    assert capacitor(text, "clk") == "1.5f"
    # rst_n comes from outside and reaches one pin
    assert capacitor(text, "rst_n") == "1.5f"
    assert capacitor(text, "_0_") == "1.5f"


@pytest.mark.parametrize("name, message", [
    ("netlist_unknown_cell.v", "cell sky130_fd_sc_hd__inv_17 of instance bad is not in the kit cell library"),
    ("netlist_unknown_pin.v", "instance bad connects pin Z, which sky130_fd_sc_hd__inv_1 lacks"),
    ("netlist_garbled.v", "netlist_garbled.v:7: expected ')', found 'sky130_fd_sc_hd__inv_1'"),
    ("netlist_shorted_ports.v", "ports y and z are the same net"),
])
def test_bad_netlists_fail_clearly(name, message):
    with pytest.raises(netlist.NetlistError) as error:
        convert(name)
    assert message in str(error.value)


def test_command_line(tmp_path):
    output = tmp_path / "flop.spice"
    result = subprocess.run(
        [sys.executable, "-m", "squelchtap.netlist", str(CASES / "netlist_flop.v"), "-o", str(output), "--cells", str(CELLS)],
        capture_output=True, text=True, cwd=HERE.parent)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "X_2_ gated_clk" in output.read_text()


def test_command_line_fails_on_missing_cell(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "squelchtap.netlist", str(CASES / "netlist_unknown_cell.v"),
         "-o", str(tmp_path / "out.spice"), "--cells", str(CELLS)],
        capture_output=True, text=True, cwd=HERE.parent)
    assert result.returncode != 0
    assert "sky130_fd_sc_hd__inv_17" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_empty_cell_library_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing here\n")
    with pytest.raises(netlist.NetlistError, match="no .subckt lines"):
        netlist.read_cells(empty)
