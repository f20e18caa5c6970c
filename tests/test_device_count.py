from pathlib import Path

import pytest

from uguisu.netlist import (NetlistError, device_count, read_subcircuits, schematic_device_count,
                            schematic_storage_nodes, storage_nodes)

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("cell, count", [("uguisu_half_c_1", 2), ("uguisu_clocked_half_c_1", 4), ("uguisu_acff_1", 22),
                                         ("uguisu_dice_acff_1", 44)])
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


@pytest.mark.parametrize("cell, nodes", [
    ("uguisu_half_c_1", []),
    ("uguisu_clocked_half_c_1", []),
    ("uguisu_acff_1", ["M", "MN", "S", "SN"]),
    ("uguisu_dice_acff_1", ["MN_l", "MN_u", "M_l", "M_u", "SN_l", "SN_u", "S_l", "S_u"]),
])
def test_storage_nodes_lie_on_feedback_loops(cell, nodes):
    assert schematic_storage_nodes(ROOT / "cells" / f"{cell}.spice") == nodes


def test_supplies_tied_by_always_on_devices_store_nothing():
    # the ring is a loop of three; the output and the supplies, which the weak pair joins, are not on it
    assert schematic_storage_nodes(ROOT / "tests/cases/ring_of_three.spice") == ["A", "B", "C"]


def test_storage_nodes_of_a_garbled_netlist_fail():
    for case in ("unclosed.spice", "acff_no_width.spice"):
        with pytest.raises(NetlistError):
            text = (ROOT / "tests/cases" / case).read_text()
            subcircuits = read_subcircuits(text)
            storage_nodes(subcircuits, next(iter(subcircuits)))


def test_storage_nodes_of_a_missing_subcircuit_fail():
    with pytest.raises(NetlistError):
        storage_nodes({}, "uguisu_dice_acff_1")
