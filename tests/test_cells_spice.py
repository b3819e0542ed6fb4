# ============================================================================
# test_cells_spice.py     SPICE writer of the synthesised sequencer
# ============================================================================
import copy
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import cells_spice  # noqa: E402
from cells_spice import NetlistError  # noqa: E402

LIBRARY = """
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B
+ VDD VSS
.ends
.subckt sg13g2_buf_2 X A VDD VSS
.ends
.subckt sg13g2_buf_8 X A VDD VSS
.ends
.subckt sg13g2_buf_16 X A VDD VSS
.ends
"""


def netlist():
    """Ports as Yosys writes them; ERR0 is a register, every other output an inverter."""
    ports = {"clk": [2], "rstn": [3], "cen": [4], "pd": [5],
             "flag": list(range(10, 26)), "eclr": list(range(30, 46)),
             "byp": [50], "arm": [51], "clr": list(range(60, 76)),
             "pdref": [52], "ready": [53], "err": list(range(80, 96))}
    outputs = {"byp", "arm", "clr", "pdref", "ready", "err"}
    module = {"ports": {name: {"direction": "output" if name in outputs else "input",
                               "bits": bits} for name, bits in ports.items()},
              "cells": {}}
    module["cells"]["error0"] = {
        "type": "sg13g2_dfrbpq_1",
        "port_directions": {"Q": "output", "CLK": "input", "D": "input", "RESET_B": "input"},
        "connections": {"Q": [80], "CLK": [2], "D": [10], "RESET_B": [3]}}
    for bit in [50, 51, 52, 53] + list(range(60, 76)) + list(range(81, 96)):
        module["cells"][f"inverter{bit}"] = {
            "type": "sg13g2_inv_1", "port_directions": {"A": "input", "Y": "output"},
            "connections": {"A": [4], "Y": [bit]}}
    return {"modules": {"sequencer": module}}


def orders():
    return cells_spice.read_pin_orders(LIBRARY)


def test_pin_orders_join_continuations():
    assert orders()["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]


def test_subcircuit_pin_order_and_cells():
    lines, cells = cells_spice.write_subcircuit(netlist(), orders())
    header = lines[0].split()
    assert header[:6] == [".subckt", "sequencer", "CLK", "RSTN", "CEN", "PD"]
    assert header[6] == "FLAG0" and header[21] == "FLAG15" and header[22] == "ECLR0"
    assert header[38:42] == ["BYP", "ARM", "PDREF", "READY"]
    assert header[42] == "CLR0" and header[58] == "ERR0"
    assert header[-2:] == ["VDD", "VSS"]
    assert len(header) == 2 + 72 + 2
    # the 35 inverters on CEN take a tree of five buffers
    assert cells == 1 + 35 + 36 + 5


def test_register_connected_by_kit_pin_order():
    lines, _ = cells_spice.write_subcircuit(netlist(), orders())
    flop = [line for line in lines if line.endswith("sg13g2_dfrbpq_1")]
    assert flop == ["XU1 n80 CLK FLAG0 RSTN VDD VSS sg13g2_dfrbpq_1"]


def test_every_output_buffered_with_its_size():
    lines, _ = cells_spice.write_subcircuit(netlist(), orders())
    assert "XOUT_BYP BYP n50 VDD VSS sg13g2_buf_8" in lines
    assert "XOUT_ERR0 ERR0 n80 VDD VSS sg13g2_buf_2" in lines
    assert "XOUT_READY READY n53 VDD VSS sg13g2_buf_2" in lines
    assert sum(line.startswith("XOUT_") for line in lines) == 36


def loads(lines):
    """Number of cell inputs on each net; every cell here has its output first."""
    count = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("X"):
            for node in words[2:-3]:
                count[node] = count.get(node, 0) + 1
    return count


def test_high_fanout_net_takes_a_buffer_tree():
    lines, _ = cells_spice.write_subcircuit(netlist(), orders())
    tree = [line for line in lines if line.startswith("XTREE_CEN_")]
    assert len(tree) == 5
    assert all(line.endswith("sg13g2_buf_2") and " CEN " in line for line in tree)
    assert loads(lines)["CEN"] == 5
    assert max(loads(lines).values()) <= cells_spice.MAX_FANOUT


def test_clock_tree_has_root_and_clock_buffers():
    clocked = netlist()
    cells = clocked["modules"]["sequencer"]["cells"]
    for index in range(20):
        flop = copy.deepcopy(cells["error0"])
        flop["connections"]["Q"] = [100 + index]
        cells[f"register{index}"] = flop
    lines, _ = cells_spice.write_subcircuit(clocked, orders())
    assert "XTREE_CLK_root CLK_root CLK VDD VSS sg13g2_buf_16" in lines
    leaves = [line for line in lines if line.startswith("XTREE_CLK_1_")]
    assert len(leaves) == 3
    assert all(" CLK_root " in line and line.endswith("sg13g2_buf_8") for line in leaves)
    assert loads(lines)["CLK"] == 1
    assert max(loads(lines).values()) <= cells_spice.MAX_FANOUT


def test_deep_tree_keeps_every_level_within_the_limit():
    wide = netlist()
    cells = wide["modules"]["sequencer"]["cells"]
    for index in range(100):
        cells[f"load{index}"] = {
            "type": "sg13g2_inv_1", "port_directions": {"A": "input", "Y": "output"},
            "connections": {"A": [5], "Y": [200 + index]}}
    lines, _ = cells_spice.write_subcircuit(wide, orders())
    count = loads(lines)
    assert count["PD"] <= cells_spice.MAX_FANOUT
    assert max(count.values()) <= cells_spice.MAX_FANOUT
    assert any(line.startswith("XTREE_PD_2_") for line in lines)


def test_net_at_the_limit_is_left_alone():
    narrow = netlist()
    cells = narrow["modules"]["sequencer"]["cells"]
    for index in range(cells_spice.MAX_FANOUT):
        cells[f"load{index}"] = {
            "type": "sg13g2_inv_1", "port_directions": {"A": "input", "Y": "output"},
            "connections": {"A": [5], "Y": [200 + index]}}
    lines, _ = cells_spice.write_subcircuit(narrow, orders())
    assert loads(lines)["PD"] == cells_spice.MAX_FANOUT
    assert not any(line.startswith("XTREE_PD_") for line in lines)


def test_unknown_cell_fails():
    bad = netlist()
    bad["modules"]["sequencer"]["cells"]["error0"]["type"] = "nokit_dff"
    with pytest.raises(NetlistError):
        cells_spice.write_subcircuit(bad, orders())


def test_constant_fails():
    bad = netlist()
    bad["modules"]["sequencer"]["cells"]["error0"]["connections"]["D"] = ["1"]
    with pytest.raises(NetlistError):
        cells_spice.write_subcircuit(bad, orders())


def test_missing_port_fails():
    bad = copy.deepcopy(netlist())
    del bad["modules"]["sequencer"]["ports"]["pdref"]
    with pytest.raises(NetlistError):
        cells_spice.write_subcircuit(bad, orders())
