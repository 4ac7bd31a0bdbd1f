import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import sar_spice  # noqa: E402

KIT = "\n".join([
    ".subckt sg13g2_inv_1 Y A VDD VSS",
    ".ends",
    ".subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS",
    ".ends",
])


def design(cells):
    return {"modules": {"nitvox_sar": {
        "ports": {"CLK": {"direction": "input", "bits": [2]}, "Q": {"direction": "output", "bits": [3]}},
        "netnames": {"CLK": {"bits": [2], "hide_name": 0}, "Q": {"bits": [3], "hide_name": 0},
                     "$auto$inner": {"bits": [4], "hide_name": 1}},
        "cells": cells}}}


def test_pins_follow_the_kit_order_whatever_the_json_order():
    cells = {"$ff": {"type": "sg13g2_dfrbpq_1", "connections": {"D": [4], "RESET_B": [2], "Q": [3], "CLK": [2]}},
             "$inv": {"type": "sg13g2_inv_1", "connections": {"A": [3], "Y": [4]}}}
    text = sar_spice.write_netlist(design(cells), sar_spice.kit_ports(KIT), "nitvox_sar")
    assert ".subckt nitvox_sar CLK Q VDD VSS" in text
    assert re.search(r"(?m)^x\d+ Q CLK n4 CLK VDD VSS sg13g2_dfrbpq_1$", text)
    assert re.search(r"(?m)^x\d+ n4 Q VDD VSS sg13g2_inv_1$", text)


def test_unknown_cell_fails():
    cells = {"$x": {"type": "sg13g2_nokit_1", "connections": {"A": [2]}}}
    with pytest.raises(ValueError, match="does not define"):
        sar_spice.write_netlist(design(cells), sar_spice.kit_ports(KIT), "nitvox_sar")


def test_unconnected_input_fails():
    cells = {"$inv": {"type": "sg13g2_inv_1", "connections": {"Y": [4]}}}
    with pytest.raises(ValueError, match="not connected"):
        sar_spice.write_netlist(design(cells), sar_spice.kit_ports(KIT), "nitvox_sar")


def test_constant_driver_fails():
    cells = {"$inv": {"type": "sg13g2_inv_1", "connections": {"A": ["1"], "Y": [4]}}}
    with pytest.raises(ValueError, match="constant"):
        sar_spice.write_netlist(design(cells), sar_spice.kit_ports(KIT), "nitvox_sar")


def test_built_netlist_has_the_sar_ports_and_a_clock_buffer():
    built = ROOT / "build" / "sar" / "nitvox_sar.spice"
    if not built.exists():
        pytest.fail("build/sar/nitvox_sar.spice is missing: run make sar first")
    text = built.read_text()
    assert ".subckt nitvox_sar CLK RST_N DEC STROBE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DONE VDD VSS" in text
    buffers = re.findall(r"(?m)^x\d+ (\S+) CLK VDD VSS sg13g2_buf_4$", text)
    assert len(buffers) == 1
    assert len(re.findall(rf"(?m)^x\d+ \S+ {buffers[0]} .*sg13g2_dfrbpq_1$", text)) == 16
