import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "logic"))

import spice_from_json  # noqa: E402

LIBRARY = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
"""

NETLIST = {"modules": {"top": {
    "ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}},
    "netnames": {"mid": {"bits": [4]}},
    "cells": {
        "u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2], "Y": [4]}},
        "u2": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [4], "B": "1", "Y": [3]}},
    },
}}}


def test_pins_follow_the_kit_order_and_supplies_are_tied():
    pins = spice_from_json.cell_pins(LIBRARY)
    text = spice_from_json.convert(NETLIST, "top", pins, ["a", "y"])
    lines = text.strip().split("\n")
    assert lines[0] == ".subckt top_cells a y vdd vss"
    assert lines[1] == "x0 a vss vss vdd vdd mid sky130_fd_sc_hd__inv_1"
    assert lines[2] == "x1 mid vdd vss vss vdd vdd y sky130_fd_sc_hd__nand2_1"


def test_unknown_cell_fails():
    pins = spice_from_json.cell_pins(LIBRARY.replace("nand2_1", "nor2_1"))
    with pytest.raises(SystemExit):
        spice_from_json.convert(NETLIST, "top", pins, ["a", "y"])


def test_unplaced_port_fails():
    pins = spice_from_json.cell_pins(LIBRARY)
    with pytest.raises(SystemExit):
        spice_from_json.convert(NETLIST, "top", pins, ["a"])


BUS_NETLIST = {"modules": {"top": {
    "ports": {"a": {"direction": "input", "bits": [2, 3]},
              "y": {"direction": "output", "bits": [4, 5, 6], "offset": 1},
              "z": {"direction": "output", "bits": [7, 8], "upto": 1}},
    "netnames": {"a_1": {"bits": [9]}},
    "cells": {
        "u1": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [2], "B": [3], "Y": [9]}},
        "u2": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [9], "Y": [4]}},
        "u3": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2], "Y": [5]}},
        "u4": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [3], "Y": [6]}},
        "u5": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2], "Y": [7]}},
        "u6": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [3], "Y": [8]}},
    },
}}}


def test_bus_ports_follow_their_declared_range():
    pins = spice_from_json.cell_pins(LIBRARY)
    lines = spice_from_json.convert(BUS_NETLIST, "top", pins, ["z", "a", "y"]).strip().split("\n")

    # a[1:0], y[3:1] and z[0:1]: bits[0] is the right end of each range
    assert lines[0] == ".subckt top_cells z_0 z_1 a_1 a_0 y_3 y_2 y_1 vdd vss"
    assert lines[1] == "x0 a_0 a_1 vss vss vdd vdd a_1_ sky130_fd_sc_hd__nand2_1"
    assert lines[2] == "x1 a_1_ vss vss vdd vdd y_1 sky130_fd_sc_hd__inv_1"
    assert lines[3] == "x2 a_0 vss vss vdd vdd y_2 sky130_fd_sc_hd__inv_1"
    assert lines[5] == "x4 a_0 vss vss vdd vdd z_1 sky130_fd_sc_hd__inv_1"


def test_port_tied_to_a_constant_fails():
    netlist = {"modules": {"top": dict(NETLIST["modules"]["top"])}}
    netlist["modules"]["top"]["ports"] = dict(NETLIST["modules"]["top"]["ports"], y={"direction": "output",
                                                                                      "bits": ["0"]})
    with pytest.raises(SystemExit):
        spice_from_json.convert(netlist, "top", spice_from_json.cell_pins(LIBRARY), ["a", "y"])


def test_unknown_port_in_the_order_fails():
    pins = spice_from_json.cell_pins(LIBRARY)
    with pytest.raises(SystemExit):
        spice_from_json.convert(NETLIST, "top", pins, ["a", "y", "b"])
