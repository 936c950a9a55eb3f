# ------------------------------------------------------------------------------
# test_netlist_spice.py    Yosys JSON to SPICE conversion
# ------------------------------------------------------------------------------

import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent.parent / "scripts"))
import netlist_spice  # noqa: E402

KIT = {"sg13g2_buf_1": ["X", "A", "VDD", "VSS"], "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"]}


def design(cells):
    return json.dumps({"modules": {"top": {
        "attributes": {"top": 1},
        "ports": {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
                  "y": {"direction": "output", "bits": [4]}},
        "cells": cells,
        "netnames": {"a": {"bits": [2]}, "b": {"bits": [3]}, "y": {"bits": [4]}, "$inner": {"bits": [5], "hide_name": 1}},
    }}})


def test_pins_follow_the_kit_order_and_supplies_come_last():
    text = netlist_spice.convert(design({
        "g": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": [3], "Y": [5]}},
        "h": {"type": "sg13g2_buf_1", "connections": {"A": [5], "X": [4]}},
    }), KIT)
    lines = text.strip().split("\n")
    assert lines[0] == ".subckt top a b y vddl vss"
    assert lines[1].split()[1:] == ["inner", "a", "b", "vddl", "vss", "sg13g2_nand2_1"]
    assert lines[2].split()[1:] == ["y", "inner", "vddl", "vss", "sg13g2_buf_1"]


@pytest.mark.parametrize("cells", [
    {"g": {"type": "sg13g2_buf_1", "connections": {"A": ["1"], "X": [4]}}},
    {"g": {"type": "sg13g2_buf_1", "connections": {"X": [4]}}},
    {"g": {"type": "sg13g2_xor9_1", "connections": {"A": [2], "X": [4]}}},
])
def test_constants_open_pins_and_foreign_cells_are_refused(cells):
    with pytest.raises(ValueError):
        netlist_spice.convert(design(cells), KIT)


def test_empty_kit_file_is_refused(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* nothing\n")
    with pytest.raises(ValueError):
        netlist_spice.kit_ports(path)
