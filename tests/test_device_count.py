from pathlib import Path

import pytest

from uguisu.netlist import NetlistError, device_count, read_subcircuits, schematic_device_count

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("cell, count", [("uguisu_half_c_1", 2), ("uguisu_clocked_half_c_1", 4), ("uguisu_acff_1", 22)])
def test_schematic_device_count(cell, count):
    assert schematic_device_count(ROOT / "cells" / f"{cell}.spice") == count


def test_own_subcircuits_are_flattened():
    text = (ROOT / "tests/cases/nested_half_c.spice").read_text()
    assert device_count(read_subcircuits(text), "two_half_c") == 4


@pytest.mark.parametrize("case", ["unclosed.spice", "unknown_master.spice", "stray_ends.spice"])
def test_garbled_netlist_fails(case):
    text = (ROOT / "tests/cases" / case).read_text()
    with pytest.raises(NetlistError):
        device_count(read_subcircuits(text), "broken")


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError):
        device_count({}, "uguisu_half_c_1")


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        schematic_device_count(ROOT / "cells" / "no_such_cell.spice")
