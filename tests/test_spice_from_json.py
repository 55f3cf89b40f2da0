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
