import functools
from pathlib import Path

import klayout.db as db
import pytest

from uguisu import tech
from uguisu.cells.__main__ import GENERATORS
from uguisu.views.lef import LefError, abstract, write

ROOT = Path(__file__).resolve().parents[1]
PORTS = ["A", "Y", "VDD", "VSS"]


@functools.cache
def built(name):
    # routing the ACFF takes minutes, so each layout is generated once for the tests below
    return GENERATORS[name].build()


def draw(path, width=0.96, height=3.78, origin=(0, 0), labels=None, extra_metal=(), second_metal=(), vias=()):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("probe")
    boundary = layout.layer(*tech.PR_BOUNDARY)
    metal = layout.layer(*tech.METAL1)
    text = layout.layer(*tech.METAL1_TEXT)
    x0, y0 = origin
    cell.shapes(boundary).insert(db.DBox(x0, y0, x0 + width, y0 + height))
    boxes = {
        "VSS": db.DBox(0, -0.22, width, 0.22),
        "VDD": db.DBox(0, 3.56, width, 4.0),
        "A": db.DBox(0.37, 1.0, 0.59, 1.42),
        "Y": db.DBox(0.80, 0.6, 0.90, 3.0),
    }
    for box in list(boxes.values()) + list(extra_metal):
        cell.shapes(metal).insert(box)
    for box in second_metal:
        cell.shapes(layout.layer(*tech.METAL2)).insert(box)
    for box in vias:
        cell.shapes(layout.layer(*tech.VIA1)).insert(box)
    for name, point in (labels or {name: box.center() for name, box in boxes.items()}).items():
        cell.shapes(text).insert(db.DText(name, point.x, point.y))
    layout.write(str(path))
    return path


def test_abstract_of_a_clean_cell(tmp_path):
    text = abstract(draw(tmp_path / "probe.gds"), "probe", PORTS)
    assert "SIZE 0.960 BY 3.780 ;" in text
    assert "SITE CoreSite ;" in text
    assert "PIN Y\n    DIRECTION OUTPUT" in text
    assert "PIN A\n    DIRECTION INPUT" in text
    assert "USE GROUND" in text and "USE POWER" in text
    assert "OBS" not in text


def test_unlabelled_metal_is_obstruction(tmp_path):
    gds = draw(tmp_path / "probe.gds", extra_metal=[db.DBox(0.3, 2.5, 0.6, 2.8)])
    text = abstract(gds, "probe", PORTS)
    assert "OBS\n    LAYER Metal1 ;\n      RECT 0.300 2.500 0.600 2.800 ;" in text


def test_metal2_is_obstruction(tmp_path):
    gds = draw(tmp_path / "probe.gds", second_metal=[db.DBox(0.2, 1.0, 0.8, 1.2)])
    text = abstract(gds, "probe", PORTS)
    assert "OBS\n    LAYER Metal2 ;\n      RECT 0.200 1.000 0.800 1.200 ;\n  END" in text


def test_metal2_follows_metal1_obstruction(tmp_path):
    gds = draw(tmp_path / "probe.gds", extra_metal=[db.DBox(0.3, 2.5, 0.6, 2.8)], second_metal=[db.DBox(0.2, 1.0, 0.8, 1.2)])
    text = abstract(gds, "probe", PORTS)
    assert "LAYER Metal1 ;\n      RECT 0.300 2.500 0.600 2.800 ;\n    LAYER Metal2 ;\n      RECT 0.200 1.000 0.800 1.200 ;" in text


def test_metal2_joined_by_a_via_belongs_to_the_pin(tmp_path):
    # Metal2 from the via on A's pad to a second via on a Metal1 piece, which joins the pin too
    gds = draw(tmp_path / "probe.gds", extra_metal=[db.DBox(0.3, 2.5, 0.6, 2.8)],
               second_metal=[db.DBox(0.38, 1.1, 0.58, 2.7), db.DBox(0.1, 3.0, 0.3, 3.2)],
               vias=[db.DBox(0.39, 1.12, 0.57, 1.30), db.DBox(0.39, 2.52, 0.57, 2.70)])
    text = abstract(gds, "probe", PORTS)
    pin = text[text.index("PIN A"):text.index("END A")]
    assert "LAYER Metal2 ;\n        RECT 0.380 1.100 0.580 2.700 ;" in pin
    assert "RECT 0.300 2.500 0.600 2.800 ;" in pin
    assert "OBS\n    LAYER Metal2 ;\n      RECT 0.100 3.000 0.300 3.200 ;\n  END" in text


def test_joining_cuts_belong_to_the_pin_and_the_others_are_obstruction(tmp_path):
    # the two vias that join A's Metal1 to its Metal2 go with the pin; a via under loose Metal2 is obstruction
    gds = draw(tmp_path / "probe.gds", extra_metal=[db.DBox(0.3, 2.5, 0.6, 2.8)],
               second_metal=[db.DBox(0.38, 1.1, 0.58, 2.7), db.DBox(0.1, 3.0, 0.3, 3.2)],
               vias=[db.DBox(0.39, 1.12, 0.57, 1.30), db.DBox(0.39, 2.52, 0.57, 2.70), db.DBox(0.11, 3.01, 0.29, 3.19)])
    text = abstract(gds, "probe", PORTS)
    pin = text[text.index("PIN A"):text.index("END A")]
    assert "LAYER Via1 ;\n        RECT 0.390 1.120 0.570 1.300 ;\n        RECT 0.390 2.520 0.570 2.700 ;\n" in pin
    obstruction = text[text.index("OBS"):]
    assert "LAYER Via1 ;\n      RECT 0.110 3.010 0.290 3.190 ;\n" in obstruction
    assert "0.390 1.120" not in obstruction


def test_metal2_without_a_via_stays_obstruction(tmp_path):
    gds = draw(tmp_path / "probe.gds", second_metal=[db.DBox(0.38, 1.1, 0.58, 2.7)])
    text = abstract(gds, "probe", PORTS)
    assert "LAYER Metal2" not in text[text.index("PIN A"):text.index("END A")]
    assert "OBS\n    LAYER Metal2 ;\n      RECT 0.380 1.100 0.580 2.700 ;" in text


def test_two_ports_joined_through_metal2_fail(tmp_path):
    gds = draw(tmp_path / "probe.gds", second_metal=[db.DBox(0.4, 1.1, 0.88, 1.3)],
               vias=[db.DBox(0.42, 1.12, 0.56, 1.28), db.DBox(0.81, 1.12, 0.89, 1.28)])
    with pytest.raises(LefError, match="shares its metal"):
        abstract(gds, "probe", PORTS)


def test_width_just_past_a_site_fails(tmp_path):
    with pytest.raises(LefError, match="whole number of sites"):
        abstract(draw(tmp_path / "probe.gds", width=0.965), "probe", PORTS)


def test_height_of_no_site_fails(tmp_path):
    with pytest.raises(LefError, match="fits no site"):
        abstract(draw(tmp_path / "probe.gds", height=3.785), "probe", PORTS)


def test_boundary_off_the_origin_fails(tmp_path):
    with pytest.raises(LefError, match="origin"):
        abstract(draw(tmp_path / "probe.gds", origin=(0.005, 0)), "probe", PORTS)


def test_missing_label_fails(tmp_path):
    labels = {"A": db.DPoint(0.48, 1.2), "VDD": db.DPoint(0.4, 3.78), "VSS": db.DPoint(0.4, 0)}
    with pytest.raises(LefError, match="differ from the schematic ports"):
        abstract(draw(tmp_path / "probe.gds", labels=labels), "probe", PORTS)


def test_label_off_metal_fails(tmp_path):
    labels = {"A": db.DPoint(0.2, 2.5), "Y": db.DPoint(0.85, 2.0), "VDD": db.DPoint(0.4, 3.78), "VSS": db.DPoint(0.4, 0)}
    with pytest.raises(LefError, match="on no Metal1"):
        abstract(draw(tmp_path / "probe.gds", labels=labels), "probe", PORTS)


def test_two_ports_on_one_wire_fail(tmp_path):
    gds = draw(tmp_path / "probe.gds", extra_metal=[db.DBox(0.5, 1.2, 0.85, 1.3)])
    with pytest.raises(LefError, match="shares its metal"):
        abstract(gds, "probe", PORTS)


def test_garbled_gds_fails_and_writes_nothing(tmp_path):
    gds = tmp_path / "probe.gds"
    gds.write_bytes(b"not a stream file")
    out = tmp_path / "probe.lef"
    with pytest.raises(RuntimeError):
        write(gds, ROOT / "cells/uguisu_half_c_1.spice", "uguisu_half_c_1", out)
    assert not out.exists()


def test_missing_cell_fails(tmp_path):
    with pytest.raises(LefError, match="has no cell"):
        abstract(draw(tmp_path / "probe.gds"), "uguisu_half_c_1", PORTS)


@pytest.mark.parametrize("name", sorted(GENERATORS))
def test_signal_pins_reach_a_routing_grid_point(tmp_path, name):
    # every signal pin holds a crossing of the 0.48 um vertical and 0.42 um horizontal tracks
    cell = built(name)
    for pin, boxes in cell.pins.items():
        if pin in ("VDD", "VSS"):
            continue
        hits = [
            (x0, y0, x1, y1)
            for x0, y0, x1, y1 in boxes
            if any(x0 <= k * tech.TRACK_X <= x1 for k in range(round(cell.width / tech.TRACK_X) + 1))
            and any(y0 <= j * tech.TRACK_Y <= y1 for j in range(10))
        ]
        assert hits, f"{name}: pin {pin} misses the routing grid"


@pytest.mark.parametrize("name", sorted(GENERATORS))
def test_committed_lef_matches_the_generator(tmp_path, name):
    gds = built(name).write(tmp_path)
    out = tmp_path / f"{name}.lef"
    write(gds, ROOT / "cells" / f"{name}.spice", name, out)
    assert out.read_text() == (ROOT / "lef" / f"{name}.lef").read_text()


def test_missing_gds_fails(tmp_path):
    with pytest.raises(RuntimeError):
        abstract(tmp_path / "absent.gds", "probe", PORTS)


def test_acff_metal2_keeps_clear_of_the_rails():
    # the power grid's via stacks put Metal2 on the rails wherever a strap crosses them (tech.RAIL_METAL2_CLEAR)
    cell = built("uguisu_acff_1")
    clear = tech.um(tech.RAIL_METAL2_CLEAR)
    second = cell.layers[tech.METAL2].bbox()
    assert second.bottom >= clear and second.top <= tech.um(cell.height) - clear


@pytest.mark.parametrize("rail", ["VSS", "VDD"])
def test_a_rail_labelled_twice_in_a_single_height_cell_fails(tmp_path, rail):
    path = draw(tmp_path / "probe.gds")
    layout = db.Layout()
    layout.read(str(path))
    y = 0.0 if rail == "VSS" else 3.78
    layout.cell("probe").shapes(layout.layer(*tech.METAL1_TEXT)).insert(db.DText(rail, 0.8, y))
    layout.write(str(path))
    with pytest.raises(LefError, match=f"port {rail} is labelled 2 times, not 1"):
        abstract(path, "probe", PORTS)
