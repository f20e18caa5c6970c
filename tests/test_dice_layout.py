import functools
import math
from pathlib import Path

import klayout.db as db
import pytest

from uguisu import tech
from uguisu.cells import uguisu_dice_acff_1 as dice
from uguisu.netlist import schematic_device_count
from uguisu.views.lef import LefError, abstract, write

ROOT = Path(__file__).resolve().parents[1]
PORTS = ["CLK", "D", "Q", "Q_N", "VDD", "VSS"]


@functools.cache
def drawn(slack=dice.SLACKS[0]):
    # the placed cell with its pads, wells and pins, without routing, which takes minutes; the generator routes the
    # first of its placements, one for each gap between blocks, whose rows route
    cell, rows = dice.placed(slack=slack)
    return dice.finish(cell, rows)


def drains(slack=dice.SLACKS[0]):
    cell = drawn(slack)
    return dice.storage_drains(cell.rows, cell.width)


def shifted(found, dx):
    """The drains with the upper row moved DX um to the right."""
    moved = []
    for net, kind, box in found:
        if net.endswith("_u"):
            box = (box[0] + dx, box[1], box[2] + dx, box[3])
        moved.append((net, kind, box))
    return moved


# devices


def test_every_device_of_the_schematic_is_placed():
    cell = drawn()
    placed = {item.name for units in cell.rows.values() for item in units.values()}
    schematic = ROOT / "cells/uguisu_dice_acff_1.spice"
    assert len(placed) == schematic_device_count(schematic) == 44
    assert placed == set(dice.devices())


def test_a_device_missing_from_the_floorplan_fails(tmp_path):
    text = (ROOT / "cells/uguisu_dice_acff_1.spice").read_text()
    extra = "XEXTRA_u Q SN_u VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\n"
    schematic = tmp_path / "uguisu_dice_acff_1.spice"
    schematic.write_text(text.replace(".ends", extra + ".ends"))
    with pytest.raises(ValueError, match="floorplan places"):
        dice.floorplan(schematic)


# template


def test_height_rails_and_boundary():
    cell = drawn()
    assert cell.height == pytest.approx(7.56)
    assert cell.width / tech.SITE_WIDTH == pytest.approx(round(cell.width / tech.SITE_WIDTH))
    found = dice.rails(cell)
    assert [box[1::2] for box in found["VSS"]] == [pytest.approx((-0.22, 0.22)), pytest.approx((7.34, 7.78))]
    assert [box[1::2] for box in found["VDD"]] == [pytest.approx((3.56, 4.0))]
    for box in found["VSS"] + found["VDD"]:
        assert (box[0], box[2]) == pytest.approx((0, cell.width))
    boundary = cell.layers[tech.PR_BOUNDARY].merged()
    assert boundary.count() == 1 and boundary.bbox() == db.Box(0, 0, tech.um(cell.width), tech.um(7.56))


@pytest.mark.parametrize("slack", dice.SLACKS)
def test_nwells_are_split_and_the_upper_one_keeps_inside(slack):
    gap, inset = dice.check_wells(drawn(slack))
    print(f"NWell gap {gap} um, upper NWell inset {inset} um")
    assert gap >= 0.62 - 1e-9
    assert inset >= 0.86 - 1e-9


def _moved_well(dy=0.0, dx=0.0):
    cell = drawn()
    probe = dice.Frame("probe", round(cell.width / tech.SITE_WIDTH))
    lower, upper = dice.nwells(cell)
    probe.layers[tech.NWELL].insert(lower)
    probe.layers[tech.NWELL].insert(upper.moved(tech.um(dx), tech.um(dy)))
    return probe


def test_a_well_gap_just_under_nw_b_fails():
    gap, _ = dice.well_split(drawn())
    probe = _moved_well(dy=-(gap - 0.61))
    assert dice.well_split(probe)[0] == pytest.approx(0.61)
    with pytest.raises(dice.LayoutError, match="apart"):
        dice.check_wells(probe)


def test_an_upper_well_just_too_near_either_side_fails():
    cell = drawn()
    lower, upper = dice.nwells(cell)
    left = upper.left * tech.DBU
    right = cell.width - upper.right * tech.DBU
    for probe in (_moved_well(dx=0.85 - left), _moved_well(dx=right - 0.85)):
        assert dice.well_split(probe)[1] == pytest.approx(0.85)
        with pytest.raises(dice.LayoutError, match="from a side"):
            dice.check_wells(probe)


def test_joined_wells_fail():
    cell = drawn()
    probe = dice.Frame("probe", round(cell.width / tech.SITE_WIDTH))
    probe.box(tech.NWELL, 0, 1.75, cell.width, 5.81)
    with pytest.raises(dice.LayoutError):
        dice.well_split(probe)


@pytest.mark.parametrize("slack", dice.SLACKS)
def test_every_nwell_holds_an_ntap(slack):
    assert all(count >= 1 for count in dice.ntaps_per_well(drawn(slack)))


def test_a_well_without_its_ntap_is_counted():
    cell = drawn()
    probe = dice.Frame("probe", round(cell.width / tech.SITE_WIDTH))
    lower, upper = dice.nwells(cell)
    probe.layers[tech.NWELL].insert(lower)
    probe.layers[tech.NWELL].insert(upper)
    ties = (cell.layers[tech.ACTIV] - cell.layers[tech.PSD]).merged().inside(db.Region(lower))
    probe.layers[tech.ACTIV].insert(ties)
    assert dice.ntaps_per_well(probe) == [ties.count(), 0]


def test_no_ntap_lies_under_the_middle_rail():
    cell = drawn()
    ties = (cell.layers[tech.ACTIV] - cell.layers[tech.PSD]).merged() & cell.layers[tech.NWELL].merged()
    rail = db.Region(db.Box(0, tech.um(3.56), tech.um(cell.width), tech.um(4.0)))
    assert (ties & rail).is_empty()


def test_metal2_keeps_clear_of_every_rail():
    # each row's router keeps its Metal2 RAIL_METAL2_CLEAR from both of its rails, the middle one too
    cell = drawn()
    for frame, router, _ in dice.placed(slack=dice.SLACKS[0])[1].values():
        assert router.rail_clear == tech.um(tech.RAIL_METAL2_CLEAR)
        assert router.height == tech.um(tech.ROW_HEIGHT)
    clear = tech.um(tech.RAIL_METAL2_CLEAR)
    for polygon in cell.layers[tech.METAL2].merged().each():
        box = polygon.bbox()
        for rail in (0, tech.um(3.78), tech.um(7.56)):
            assert box.top <= rail - clear or box.bottom >= rail + clear


# pins


@pytest.mark.parametrize("slack", dice.SLACKS)
def test_pins_lie_on_the_routing_grid(slack):
    cell = drawn(slack)
    assert set(cell.pins) == set(PORTS)
    for pin in ("CLK", "D", "Q", "Q_N"):
        (x0, y0, x1, y1), = cell.pins[pin]
        xs = [k * tech.TRACK_X for k in range(math.ceil(x0 / tech.TRACK_X), math.floor(x1 / tech.TRACK_X) + 1)]
        ys = [k * tech.TRACK_Y for k in range(math.ceil(y0 / tech.TRACK_Y - 1e-9), math.floor(y1 / tech.TRACK_Y + 1e-9) + 1)]
        assert xs and ys, f"pin {pin} at {(x0, y0, x1, y1)} holds no crossing of the routing grid"


def test_q_is_in_the_upper_row_and_q_n_in_the_lower():
    cell = drawn()
    assert cell.pins["Q"][0][1] > 3.78 and cell.pins["Q_N"][0][3] < 3.78


# pair spacing


@pytest.mark.parametrize("slack", dice.SLACKS)
def test_pair_spacing_from_the_placed_devices(slack):
    cases = dice.pair_spacing(drains(slack))
    assert len(cases) == 24
    least = dice.check_spacing(cases)
    print(f"gaps of {slack} um: least pair spacing {least[4]} um, {least[0]} holding {least[1]}, {least[2]} and {least[3]}")
    assert least[4] >= 2.0


def _least(found):
    return dice.least_spacing(dice.pair_spacing(found))[4]


def test_a_pair_just_under_two_micrometres_fails():
    # the upper row is moved across until its nearest pair comes to 1.99 um
    found = drains()
    assert _least(found) >= 2.0
    for direction in (1, -1):
        low, high = 0.0, 0.0
        step = 0.05
        while _least(shifted(found, direction * high)) > 1.99:
            low, high = high, high + step
            assert high < 40, "no shift brings a pair under 2 um"
        for _ in range(40):
            middle = (low + high) / 2
            if _least(shifted(found, direction * middle)) > 1.99:
                low = middle
            else:
                high = middle
        moved = dice.pair_spacing(shifted(found, direction * high))
        assert dice.least_spacing(moved)[4] == pytest.approx(1.99, abs=1e-3)
        with pytest.raises(dice.SpacingError, match="apart"):
            dice.check_spacing(moved)


def test_every_pair_is_measured_in_both_states():
    cases = dice.pair_spacing(drains())
    for latch, (node, complement) in dice.LATCHES.items():
        for value in (0, 1):
            pairs = {frozenset(case[2:4]) for case in cases if case[0] == latch and case[1] == value}
            assert len(pairs) == 6


@pytest.mark.parametrize("first", [True, False])
def test_the_least_pair_is_found_in_either_order(first):
    # a PMOS drain of M_u put 1.5 um beside one of M_l's, first or last among the drains
    found = drains()
    x0, y0, x1, y1 = min((box for net, kind, box in found if net == "M_l" and kind == "pmos"), key=lambda box: box[0])
    near = ("M_u", "pmos", (x0 - 1.8, y0, x0 - 1.5, y1))
    case = dice.least_spacing(dice.pair_spacing([near] + found if first else found + [near]))
    assert case[4] == pytest.approx(1.5) and {case[2], case[3]} == {"M_u", "M_l"}


@pytest.mark.parametrize("values", [(2.5, 3.0), (3.0, 2.5)])
def test_least_spacing_picks_the_smaller_in_either_order(values):
    cases = [("master", 0, "M_u", "M_l", values[0]), ("slave", 1, "S_u", "SN_u", values[1])]
    assert dice.least_spacing(cases)[4] == 2.5


def test_a_node_without_a_struck_drain_fails():
    found = [d for d in drains() if not (d[0] == "MN_l" and d[1] == "pmos")]
    with pytest.raises(dice.SpacingError, match="MN_l"):
        dice.pair_spacing(found)


def test_no_cases_fail():
    with pytest.raises(dice.SpacingError):
        dice.least_spacing([])


# LEF


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    # gdsfactory names a component once a session, so the cell is written once for the LEF tests
    return drawn().write(tmp_path_factory.mktemp("dice"))


@pytest.fixture(scope="module")
def lef_text(gds):
    out = gds.with_suffix(".lef")
    write(gds, ROOT / "cells/uguisu_dice_acff_1.spice", dice.NAME, out)
    return out.read_text()


def test_lef_declares_the_double_site_ahead_of_the_macro(lef_text):
    site = lef_text.index("SITE uguisu_DoubleSite\n  CLASS CORE ;\n  SYMMETRY X Y ;\n  SIZE 0.48 BY 7.56 ;\nEND uguisu_DoubleSite")
    assert site < lef_text.index("MACRO uguisu_dice_acff_1")
    assert f"  SIZE {drawn().width:.3f} BY 7.560 ;" in lef_text
    assert "  SITE uguisu_DoubleSite ;" in lef_text


def test_lef_takes_both_vss_rails(lef_text):
    pin = lef_text[lef_text.index("PIN VSS"):lef_text.index("END VSS")]
    assert "-0.220" in pin and "7.780" in pin
    assert "PIN Q\n    DIRECTION OUTPUT" in lef_text and "PIN Q_N\n    DIRECTION OUTPUT" in lef_text


def test_a_single_height_cell_declares_no_site(tmp_path):
    write(ROOT / "build/gds/uguisu_half_c_1.gds", ROOT / "cells/uguisu_half_c_1.spice", "uguisu_half_c_1",
          tmp_path / "half_c.lef")
    text = (tmp_path / "half_c.lef").read_text()
    assert "SITE uguisu_DoubleSite" not in text and "  SITE CoreSite ;" in text


def test_a_signal_labelled_twice_fails(gds, tmp_path):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(dice.NAME)
    top.shapes(layout.layer(*tech.METAL1_TEXT)).insert(db.DText("D", 1.0, 0.0))
    copy = tmp_path / gds.name
    layout.write(str(copy))
    with pytest.raises(LefError, match="labelled 2 times"):
        abstract(copy, dice.NAME, PORTS)
