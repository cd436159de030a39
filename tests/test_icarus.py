"""Icarus bench output and netlist agreement tests"""

from pathlib import Path

import pytest

from squelchtap import icarus, netlist
from squelchtap.bench import BenchError

HERE = Path(__file__).parent
CASES = HERE / "cases"
CELLS = HERE / "fixtures" / "sky130_fd_sc_hd_pins.spice"
FIGURES = ["failures", "checks", "worst_req_to_fire_ns"]


def read(name):
    return icarus.read_output((CASES / name).read_text(), "seq_tb", FIGURES, ["FAIL"])


def flop_netlists():
    verilog = (CASES / "netlist_flop.v").read_text()
    spice = netlist.convert(verilog, netlist.read_cells(CELLS), source="netlist_flop.v")
    return verilog, spice


# Bench output

def test_reads_figures_and_failures():
    values, failed = read("icarus_good.txt")
    assert values == {"failures": "1", "checks": "3021", "worst_req_to_fire_ns": "15.950"}
    assert failed == ["FAIL at 50.000 ns in phase: delay tap t1 still high as busy falls"]


def test_unreadable_line_fails():
    with pytest.raises(BenchError, match="can't read"):
        read("icarus_garbled.txt")


def test_missing_end_fails():
    with pytest.raises(BenchError, match="did not reach its end"):
        read("icarus_no_end.txt")


def test_missing_figure_fails():
    text = (CASES / "icarus_good.txt").read_text().replace("checks = 3021\n", "")
    with pytest.raises(BenchError, match="did not print checks"):
        icarus.read_output(text, "seq_tb", FIGURES, ["FAIL"])


def test_repeated_figure_fails():
    text = (CASES / "icarus_good.txt").read_text().replace("checks = 3021\n", "checks = 3021\nchecks = 3022\n")
    with pytest.raises(BenchError, match="twice"):
        icarus.read_output(text, "seq_tb", FIGURES, ["FAIL"])


def test_figure_that_is_not_a_number_fails():
    text = (CASES / "icarus_good.txt").read_text().replace("failures = 1", "failures = x")
    with pytest.raises(BenchError, match="can't read"):
        icarus.read_output(text, "seq_tb", FIGURES, ["FAIL"])


# Verilog against SPICE instances

def test_same_instances_pass():
    verilog, spice = flop_netlists()
    assert icarus.compare_instances(verilog, spice) == 4


def test_missing_instance_fails():
    verilog, spice = flop_netlists()
    spice = "\n".join(line for line in spice.splitlines() if not line.startswith("X_3_ "))
    with pytest.raises(BenchError, match="X_3_ .*only in verilog"):
        icarus.compare_instances(verilog, spice)


def test_extra_instance_fails():
    verilog, spice = flop_netlists()
    spice = spice.replace(".ends toggle", "X_9_ a b vss vss vdd vdd y sky130_fd_sc_hd__nand2_1\n.ends toggle")
    with pytest.raises(BenchError, match="X_9_ .*only in spice"):
        icarus.compare_instances(verilog, spice)


def test_changed_cell_fails():
    verilog, spice = flop_netlists()
    spice = spice.replace("sky130_fd_sc_hd__or2_1", "sky130_fd_sc_hd__or2_2")
    with pytest.raises(BenchError, match="X_4_ is sky130_fd_sc_hd__or2_1"):
        icarus.compare_instances(verilog, spice)


def test_instances_outside_the_subcircuit_are_not_counted():
    verilog, spice = flop_netlists()
    kit = ".subckt sky130_fd_sc_hd__or2_1 A B VGND VNB VPB VPWR X\nX0 a b c d pfet\n.ends\n"
    assert icarus.compare_instances(verilog, kit + spice) == 4


def test_missing_subcircuit_fails():
    verilog, spice = flop_netlists()
    with pytest.raises(BenchError, match="no subcircuit toggle"):
        icarus.compare_instances(verilog, spice.replace("toggle", "other"))


def test_garbled_verilog_fails():
    _, spice = flop_netlists()
    with pytest.raises(BenchError):
        icarus.compare_instances((CASES / "netlist_garbled.v").read_text(), spice)
