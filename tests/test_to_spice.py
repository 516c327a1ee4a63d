import json

import pytest

import to_spice

KIT = """.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""

BLACKBOXES = {
    "sg13g2_inv_1": {"ports": {"A": {"direction": "input", "bits": [2]}, "Y": {"direction": "output", "bits": [3]}}},
    "sg13g2_nand2_1": {"ports": {"A": {"direction": "input", "bits": [2]}, "B": {"direction": "input", "bits": [3]},
                                 "Y": {"direction": "output", "bits": [4]}}},
}


def netlist(tmp_path, cells, ports=None, blackboxes=True):
    ports = ports or {
        "clk": {"direction": "input", "bits": [2]},
        "q": {"direction": "input", "bits": [3, 4], "offset": 1},
        "y": {"direction": "output", "bits": [5]},
    }
    modules = {"top": {"ports": ports, "cells": cells}}
    if blackboxes:
        modules |= BLACKBOXES
    path = tmp_path / "net.json"
    path.write_text(json.dumps({"modules": modules}))
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    return path, kit


def nand(a, b, y):
    return {"type": "sg13g2_nand2_1", "connections": {"B": [b], "Y": [y], "A": [a]}}


def test_pins_follow_the_kit_order_and_supplies_come_last(tmp_path):
    # A and B differ, so a swapped pair would show
    path, kit = netlist(tmp_path, {"g1": nand(3, 4, 5)})
    lines = to_spice.convert(path, "top", kit).splitlines()
    assert lines[0] == ".subckt top_cells clk q1 q2 y vdd vss"
    assert lines[1] == "Xcell1 y q1 q2 vdd vss sg13g2_nand2_1"


def test_internal_nets_and_constants(tmp_path):
    path, kit = netlist(tmp_path, {"g1": nand(3, "1", 9), "g2": {"type": "sg13g2_inv_1", "connections": {"A": [9], "Y": [5]}}})
    lines = to_spice.convert(path, "top", kit).splitlines()
    assert lines[1] == "Xcell1 net9 q1 vdd vdd vss sg13g2_nand2_1"
    assert lines[2] == "Xcell2 y net9 vdd vss sg13g2_inv_1"


@pytest.mark.parametrize("order, expected", [
    (["y", "q", "clk"], ".subckt top_cells y q1 q2 clk vdd vss"),
    (["clk", "y", "q"], ".subckt top_cells clk y q1 q2 vdd vss"),
])
def test_port_order_is_taken_as_given(tmp_path, order, expected):
    path, kit = netlist(tmp_path, {"g1": nand(3, 4, 5)})
    assert to_spice.convert(path, "top", kit, order=order).splitlines()[0] == expected


@pytest.mark.parametrize("order", [["clk", "q"], ["clk", "q", "y", "extra"], ["clk", "q", "z"]])
def test_port_order_that_misses_or_adds_a_port_fails(tmp_path, order):
    path, kit = netlist(tmp_path, {"g1": nand(3, 4, 5)})
    with pytest.raises(SystemExit):
        to_spice.convert(path, "top", kit, order=order)


def test_open_output_gets_a_node_of_its_own(tmp_path):
    cells = {"load0": {"type": "sg13g2_inv_1", "connections": {"A": [2]}},
             "load1": {"type": "sg13g2_inv_1", "connections": {"A": [2]}}}
    path, kit = netlist(tmp_path, cells)
    lines = to_spice.convert(path, "top", kit).splitlines()
    assert lines[1] == "Xcell1 open1_Y clk vdd vss sg13g2_inv_1"
    assert lines[2] == "Xcell2 open2_Y clk vdd vss sg13g2_inv_1"


def test_open_input_fails(tmp_path):
    path, kit = netlist(tmp_path, {"g1": {"type": "sg13g2_nand2_1", "connections": {"A": [3], "Y": [5]}}})
    with pytest.raises(SystemExit):
        to_spice.convert(path, "top", kit)


def test_open_output_without_its_direction_fails(tmp_path):
    path, kit = netlist(tmp_path, {"load0": {"type": "sg13g2_inv_1", "connections": {"A": [2]}}}, blackboxes=False)
    with pytest.raises(SystemExit):
        to_spice.convert(path, "top", kit)


def test_unknown_cell_and_missing_top_fail(tmp_path):
    path, kit = netlist(tmp_path, {"g1": {"type": "sg13g2_nor9_1", "connections": {"A": [3]}}})
    with pytest.raises(SystemExit):
        to_spice.convert(path, "top", kit)
    with pytest.raises(SystemExit):
        to_spice.convert(path, "other", kit)


def test_garbled_netlist_fails(tmp_path):
    path, kit = netlist(tmp_path, {})
    path.write_text('{"modules": {"top": ')
    with pytest.raises(ValueError):
        to_spice.convert(path, "top", kit)
