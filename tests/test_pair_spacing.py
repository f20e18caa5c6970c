import math
from pathlib import Path

import klayout.db as db
import pytest

from uguisu import netlist, tech
from uguisu.studies import bench
from uguisu.studies import pair_spacing as ps

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/pair_spacing"
MINI = "mini_dice"
SCHEMATIC = CASES / "mini_dice.spice"
FACTS = {"figure": "mini", "storage": {"A": 1, "B": 0, "C": 1, "D": 0}, "held": {1: ("A", "B", "C", "D")}}
LIMIT_UM = 2.0

# drawn devices, in um: source, gate and drain side by side along x, the drain on the right
SOURCE = 0.5
GATE = 0.13
DRAIN = 0.5
WIDTH = 0.5
LENGTH = SOURCE + GATE + DRAIN
TAP = 0.5
CONT = 0.16
STUB = 0.16
HEAD = 0.3
NWELL_ENCLOSURE = 0.31
HEIGHT = 2 * tech.ROW_HEIGHT
# Activ bottom of each kind in each row; the lower row is wired to tracks below the cell and the upper row to
# tracks above it
BAND = {("lower", "nmos"): 0.6, ("lower", "pmos"): 2.4, ("upper", "pmos"): 4.66, ("upper", "nmos"): 6.46}
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.2


@pytest.fixture
def mini(monkeypatch):
    monkeypatch.setitem(bench.CELLS, MINI, FACTS)
    return MINI


def box(layout, cell, key, x0, y0, x1, y1):
    cell.shapes(layout.layer(*key)).insert(db.Box(tech.um(x0), tech.um(y0), tech.um(x1), tech.um(y1)))


def square(layout, cell, key, x, y, size):
    box(layout, cell, key, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def element_box(kind, row, x):
    """The Activ of a placed device or tap, as (x0, y0, x1, y1) in um."""
    y = BAND[(row, "nmos" if kind in ("nmos", "ptap") else "pmos")]
    return (x, y, x + (TAP if kind.endswith("tap") else LENGTH), y + WIDTH)


def drain_box(kind, row, x):
    x0, y0, x1, y1 = element_box(kind, row, x)
    return (x0 + SOURCE + GATE, y0, x1, y1)


def box_gap(a, b):
    return math.hypot(max(0.0, b[0] - a[2], a[0] - b[2]), max(0.0, b[1] - a[3], a[1] - b[3]))


def around(boxes, left=None):
    """An NWell enclosing BOXES, its left side moved to LEFT where given."""
    x0 = min(b[0] for b in boxes) - NWELL_ENCLOSURE
    x1 = max(b[2] for b in boxes) + NWELL_ENCLOSURE
    y0 = min(b[1] for b in boxes) - NWELL_ENCLOSURE
    y1 = max(b[3] for b in boxes) + NWELL_ENCLOSURE
    return (x0 if left is None else left, y0, x1, y1)


def draw(path, placement, taps, nwells, labels=("A", "B", "C", "D", "VDD", "VSS"), rewire=None):
    """A GDS of the schematic's devices at PLACEMENT ({device: (row, x)}), with TAPS ([(kind, row, x)]) and
    NWELLS (boxes in um), every terminal wired by a Metal1 stub to a Metal2 track of its net.

    REWIRE ({device: {terminal: net}}) changes a device's nets in the drawing only.
    """
    devices = netlist.transistors(netlist.read_subcircuits(SCHEMATIC.read_text()), MINI)
    nets = sorted({n for d in devices for n in (d.drain, d.gate, d.source, d.body)})
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(MINI)
    right = max(element_box("nmos", row, x)[2] for row, x in placement.values())
    right = max([right] + [element_box(kind, row, x)[2] for kind, row, x in taps])
    width = math.ceil((right + 0.5) / tech.SITE_WIDTH) * tech.SITE_WIDTH
    box(layout, top, tech.PR_BOUNDARY, 0, 0, width, HEIGHT)
    track = {}
    for k, net in enumerate(nets):
        track[("lower", net)] = -1.0 - k * TRACK_PITCH
        track[("upper", net)] = HEIGHT + 1.0 + k * TRACK_PITCH
        riser = width + 1.0 + k * TRACK_PITCH
        for row in ("lower", "upper"):
            y = track[(row, net)]
            box(layout, top, tech.METAL2, -1.0, y - TRACK_WIDTH / 2, riser + TRACK_WIDTH / 2, y + TRACK_WIDTH / 2)
            square(layout, top, tech.VIA1, riser, y, 0.19)
        box(layout, top, tech.METAL1, riser - TRACK_WIDTH / 2, track[("lower", net)] - TRACK_WIDTH / 2,
            riser + TRACK_WIDTH / 2, track[("upper", net)] + TRACK_WIDTH / 2)
        if net in labels:
            top.shapes(layout.layer(*tech.METAL2_TEXT)).insert(
                db.Text(net, db.Trans(tech.um(-0.5), tech.um(track[("upper", net)]))))

    def wire(row, net, x, y):
        """A contact at (x, y) with a stub to the track of NET."""
        square(layout, top, tech.CONT, x, y, CONT)
        end = track[(row, net)]
        low, high = sorted((y, end))
        box(layout, top, tech.METAL1, x - STUB / 2, low - STUB / 2, x + STUB / 2, high + STUB / 2)
        square(layout, top, tech.VIA1, x, end, 0.19)

    for device in devices:
        row, x = placement[device.name]
        terminals = {"source": device.source, "gate": device.gate, "drain": device.drain}
        terminals.update((rewire or {}).get(device.name, {}))
        x0, y0, x1, y1 = element_box(device.kind, row, x)
        box(layout, top, tech.ACTIV, x0, y0, x1, y1)
        if device.kind == "pmos":
            box(layout, top, tech.PSD, x0, y0, x1, y1)
        middle = (y0 + y1) / 2
        wire(row, terminals["source"], x0 + SOURCE / 2, middle)
        wire(row, terminals["drain"], x1 - DRAIN / 2, middle)
        gate = x0 + SOURCE + GATE / 2
        head = y0 - 0.7 if row == "lower" else y1 + 0.4
        box(layout, top, tech.GATPOLY, x0 + SOURCE, min(y0 - 0.18, head), x0 + SOURCE + GATE,
            max(y1 + 0.18, head + HEAD))
        box(layout, top, tech.GATPOLY, gate - HEAD / 2, head, gate + HEAD / 2, head + HEAD)
        wire(row, terminals["gate"], gate, head + HEAD / 2)
    for kind, row, x in taps:
        x0, y0, x1, y1 = element_box(kind, row, x)
        box(layout, top, tech.ACTIV, x0, y0, x1, y1)
        if kind == "ptap":
            box(layout, top, tech.PSD, x0, y0, x1, y1)
        wire(row, "VSS" if kind == "ptap" else "VDD", (x0 + x1) / 2, (y0 + y1) / 2)
    for x0, y0, x1, y1 in nwells:
        box(layout, top, tech.NWELL, x0, y0, x1, y1)
    layout.write(str(path))
    return path


def rows_layout(path, p_lower, n_lower, p_upper, n_upper, one_well=(), **options):
    """A and C in the lower row, B and D in the upper one, each pair of one kind in a row drawn with its drains
    the given distance apart, in um; every case between the rows is 3.56 um or more apart. The PMOS of each row
    named in ONE_WELL share an NWell."""
    placement, taps, nwells = {}, [], []
    for row, (first, second), p_gap, n_gap in (("lower", ("A", "C"), p_lower, n_lower),
                                               ("upper", ("B", "D"), p_upper, n_upper)):
        left_tap = 0.6
        p_first = left_tap + TAP + 0.5
        p_second = p_first + SOURCE + p_gap
        right_tap = p_second + LENGTH + 0.5
        n_first = right_tap + TAP + 1.0
        n_second = n_first + SOURCE + n_gap
        placement.update({f"XP{first}": (row, p_first), f"XP{second}": (row, p_second),
                          f"XN{first}": (row, n_first), f"XN{second}": (row, n_second)})
        taps += [("ntap", row, left_tap), ("ptap", row, n_second + LENGTH + 0.5)]
        first_side = [element_box("ntap", row, left_tap), element_box("pmos", row, p_first)]
        second_side = [element_box("pmos", row, p_second)]
        if row in one_well:
            nwells.append(around(first_side + second_side))
        else:
            taps.append(("ntap", row, right_tap))
            nwells += [around(first_side), around(second_side + [element_box("ntap", row, right_tap)])]
    draw(path, placement, taps, nwells, **options)
    return placement


def stacked_layout(path, inset):
    """A in the lower row and C in the upper row, each PMOS in an NWell at the cell's left side, the lower NWell
    reaching the side and the upper one kept INSET um inside it; B and D sit far from both sides."""
    placement = {"XPA": ("lower", 1.6), "XNA": ("lower", 4.0), "XPC": ("upper", 1.6), "XNC": ("upper", 4.0),
                 "XPB": ("lower", 9.0), "XNB": ("lower", 12.0), "XPD": ("upper", 9.0), "XND": ("upper", 12.0)}
    taps = [("ntap", "lower", 0.6), ("ntap", "upper", 0.6), ("ntap", "lower", 7.9), ("ntap", "upper", 7.9),
            ("ptap", "lower", 6.0), ("ptap", "upper", 6.0)]
    nwells = [around([element_box("ntap", "lower", 0.6), element_box("pmos", "lower", 1.6)], left=0.0),
              around([element_box("ntap", "upper", 0.6), element_box("pmos", "upper", 1.6)], left=inset),
              around([element_box("ntap", "lower", 7.9), element_box("pmos", "lower", 9.0)]),
              around([element_box("ntap", "upper", 7.9), element_box("pmos", "upper", 9.0)])]
    draw(path, placement, taps, nwells)
    return placement


def run(gds, out, capsys, schematic=SCHEMATIC, cell=MINI):
    """The bench's exit status, its figures and its error text."""
    status = ps.main([cell, "--gds", str(gds), "--schematic", str(schematic), "--out", str(out)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        figures[name] = float(value)
    return status, figures, captured.err


# separation and wells on drawn latches


def test_drains_apart_in_separate_wells(mini, work, capsys):
    placement = rows_layout(work / "apart.gds", 2.5, 3.0, 3.0, 3.0)
    status, figures, _ = run(work / "apart.gds", work, capsys)
    assert status == 0
    assert figures["mini_min_spacing_um"] == pytest.approx(2.5, abs=1e-4)
    assert figures["mini_spacing_a_c_q0_um"] == pytest.approx(2.5, abs=1e-4)
    assert figures["mini_pairs_sharing_a_well"] == 0
    assert len([name for name in figures if name.startswith("mini_spacing_")]) == 12

    # the pair's distance against the coordinates that were drawn
    drawn = box_gap(drain_box("pmos", *placement["XPA"]), drain_box("pmos", *placement["XPC"]))
    assert figures["mini_spacing_a_c_q0_um"] == pytest.approx(drawn, abs=0.01)


def test_drains_close_in_one_well(mini, work, capsys):
    rows_layout(work / "close.gds", 1.9, 3.0, 3.0, 3.0, one_well=("lower",))
    status, figures, errors = run(work / "close.gds", work, capsys)
    assert status == 0
    assert figures["mini_min_spacing_um"] == pytest.approx(1.9, abs=1e-4)
    assert figures["mini_pairs_sharing_a_well_alone"] == 1
    assert figures["mini_pairs_sharing_a_well"] == 1
    assert "A C Q = 0" in errors and "(shares a well)" in errors


@pytest.mark.parametrize("gap, below", [(1.99, True), (2.01, False)])
def test_spacing_just_past_the_limit(mini, work, capsys, gap, below):
    rows_layout(work / "limit.gds", gap, 3.0, 3.0, 3.0)
    status, figures, _ = run(work / "limit.gds", work, capsys)
    assert status == 0
    assert figures["mini_min_spacing_um"] == pytest.approx(gap, abs=1e-4)
    assert (figures["mini_min_spacing_um"] < LIMIT_UM) == below


@pytest.mark.parametrize("lower, upper", [(2.2, 2.6), (2.6, 2.2)])
def test_least_of_two_unequal_pairs(mini, work, capsys, lower, upper):
    rows_layout(work / "two.gds", lower, 3.0, upper, 3.0)
    status, figures, _ = run(work / "two.gds", work, capsys)
    assert status == 0
    assert figures["mini_spacing_a_c_q0_um"] == pytest.approx(lower, abs=1e-4)
    assert figures["mini_spacing_b_d_q1_um"] == pytest.approx(upper, abs=1e-4)
    assert figures["mini_min_spacing_um"] == pytest.approx(2.2, abs=1e-4)


@pytest.mark.parametrize("lower, upper", [(2.3, 2.7), (2.7, 2.3)])
def test_nmos_pairs_give_distance_and_share_no_well(mini, work, capsys, lower, upper):
    rows_layout(work / "nmos.gds", 3.0, lower, 3.0, upper, one_well=("lower", "upper"))
    status, figures, _ = run(work / "nmos.gds", work, capsys)
    assert status == 0
    assert figures["mini_spacing_a_c_q1_um"] == pytest.approx(lower, abs=1e-4)
    assert figures["mini_spacing_b_d_q0_um"] == pytest.approx(upper, abs=1e-4)
    assert figures["mini_min_spacing_um"] == pytest.approx(2.3, abs=1e-4)
    # the PMOS of each row share their one NWell, and the NMOS pairs count for nothing
    assert figures["mini_pairs_sharing_a_well_alone"] == 2


@pytest.mark.parametrize("inset, joined", [(0.24, True), (0.245, False), (0.86, False)])
def test_fillers_in_both_rows_join_wells_at_the_side(mini, work, capsys, inset, joined):
    placement = stacked_layout(work / "stacked.gds", inset)
    status, figures, errors = run(work / "stacked.gds", work, capsys)
    assert status == 0
    assert figures["mini_pairs_sharing_a_well_alone"] == 0
    assert figures["mini_pairs_sharing_a_well_filled"] == int(joined)
    assert figures["mini_pairs_sharing_a_well"] == int(joined)
    drawn = box_gap(drain_box("pmos", *placement["XPA"]), drain_box("pmos", *placement["XPC"]))
    assert figures["mini_spacing_a_c_q0_um"] == pytest.approx(drawn, abs=0.01)


def test_fillers_sit_as_the_kit_rows_put_them(mini, work, capsys):
    stacked_layout(work / "stacked.gds", 0.86)
    status, _, _ = run(work / "stacked.gds", work, capsys)
    assert status == 0
    layout = db.Layout()
    layout.read(str(work / f"{MINI}_filled.gds"))
    nwell = db.Region(layout.cell(f"{MINI}_filled").begin_shapes_rec(layout.layer(*tech.NWELL))).merged()
    # the fillers' NWell at the left side, in the cell's frame
    left = nwell & db.Region(db.Box(tech.um(-1.0), tech.um(-1.0), tech.um(-0.01), tech.um(9.0)))
    assert left.bbox() == db.Box(tech.um(-0.72), tech.um(1.75), tech.um(-0.01), tech.um(5.81))
    upper = nwell & db.Region(db.Box(tech.um(-1.0), tech.um(4.2), tech.um(0.0), tech.um(9.0)))
    assert upper.bbox().top == tech.um(5.81)
    reach = nwell & db.Region(db.Box(tech.um(0.0), tech.um(3.3), tech.um(0.3), tech.um(4.3)))
    assert reach.bbox() == db.Box(0, tech.um(3.3), tech.um(0.24), tech.um(4.3))


# failures


def test_layout_that_does_not_match_fails(mini, work, capsys):
    rows_layout(work / "miswired.gds", 2.5, 3.0, 3.0, 3.0, rewire={"XNA": {"gate": "D"}})
    status, figures, errors = run(work / "miswired.gds", work, capsys)
    assert status != 0
    assert not figures
    assert "does not match its schematic" in errors


def test_schematic_that_does_not_match_fails(mini, work, capsys):
    rows_layout(work / "apart.gds", 2.5, 3.0, 3.0, 3.0)
    text = SCHEMATIC.read_text().replace("XNA A B VSS", "XNA A D VSS")
    (work / "mini_dice.spice").write_text(text)
    status, figures, errors = run(work / "apart.gds", work, capsys, schematic=work / "mini_dice.spice")
    assert status != 0 and not figures
    assert "does not match its schematic" in errors


@pytest.mark.parametrize("width, matches", [("0.505u", True), ("0.52u", False)])
def test_device_width_is_compared_within_its_tolerance(mini, work, capsys, width, matches):
    rows_layout(work / "apart.gds", 2.5, 3.0, 3.0, 3.0)
    text = SCHEMATIC.read_text().replace("sg13_lv_pmos w=0.5u", f"sg13_lv_pmos w={width}", 1)
    (work / "mini_dice.spice").write_text(text)
    status, figures, errors = run(work / "apart.gds", work, capsys, schematic=work / "mini_dice.spice")
    assert (status == 0) == matches, errors
    assert bool(figures) == matches


def test_unlabelled_symmetric_nodes_are_no_match(mini, work, capsys):
    # the latch is the same turned by one node, so without labels every naming of A to D fits
    rows_layout(work / "unlabelled.gds", 2.5, 3.0, 3.0, 3.0, labels=("VDD", "VSS"))
    status, figures, errors = run(work / "unlabelled.gds", work, capsys)
    assert status != 0 and not figures
    assert "no certain layout net (ambiguous)" in errors


def test_missing_gds_fails(mini, work, capsys):
    status, figures, errors = run(work / "none.gds", work, capsys)
    assert status != 0 and not figures
    assert "no GDS" in errors


def test_garbled_gds_fails(mini, work, capsys):
    (work / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream")
    status, figures, errors = run(work / "garbled.gds", work, capsys)
    assert status != 0 and not figures
    assert "is not a readable layout" in errors


def test_gds_without_the_cell_fails(mini, work, capsys):
    rows_layout(work / "other.gds", 2.5, 3.0, 3.0, 3.0)
    layout = db.Layout()
    layout.read(str(work / "other.gds"))
    layout.rename_cell(layout.cell(MINI).cell_index(), "another")
    layout.write(str(work / "other.gds"))
    status, figures, errors = run(work / "other.gds", work, capsys)
    assert status != 0 and not figures
    assert "holds no cell mini_dice" in errors


def test_missing_schematic_fails(mini, work, capsys):
    rows_layout(work / "apart.gds", 2.5, 3.0, 3.0, 3.0)
    status, figures, errors = run(work / "apart.gds", work, capsys, schematic=work / "none.spice")
    assert status != 0 and not figures
    assert "no schematic" in errors


def test_garbled_schematic_fails(mini, work, capsys):
    rows_layout(work / "apart.gds", 2.5, 3.0, 3.0, 3.0)
    (work / "mini_dice.spice").write_text(SCHEMATIC.read_text().replace(".ends mini_dice", ""))
    status, figures, errors = run(work / "apart.gds", work, capsys, schematic=work / "mini_dice.spice")
    assert status != 0 and not figures
    assert "never closed" in errors


def test_cell_without_boundary_fails(mini, work, capsys):
    rows_layout(work / "open.gds", 2.5, 3.0, 3.0, 3.0)
    layout = db.Layout()
    layout.read(str(work / "open.gds"))
    layout.clear_layer(layout.layer(*tech.PR_BOUNDARY))
    layout.write(str(work / "open.gds"))
    status, figures, errors = run(work / "open.gds", work, capsys)
    assert status != 0 and not figures
    assert "no prBoundary" in errors


def test_missing_kit_fails(mini, work, capsys, monkeypatch):
    rows_layout(work / "apart.gds", 2.5, 3.0, 3.0, 3.0)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    status, figures, errors = run(work / "apart.gds", work, capsys)
    assert status != 0 and not figures
    assert "PDK_ROOT" in errors


def test_gds_for_each_cell_is_required(mini, work, capsys):
    with pytest.raises(SystemExit) as stop:
        ps.main([MINI, "uguisu_acff_1", "--gds", str(work / "one.gds")])
    assert stop.value.code != 0


def test_cell_without_bench_facts_fails(work, capsys):
    status, figures, errors = run(work / "none.gds", work, capsys, cell="no_such_cell")
    assert status != 0 and not figures
    assert "no bench facts" in errors


def test_latches_must_hold_the_schematic_storage_nodes(mini):
    with pytest.raises(bench.BenchError, match="storage nodes"):
        ps.latches(MINI, ["A", "B", "C"])
    assert ps.latches(MINI, ["D", "C", "B", "A"]) == [("A", "B", "C", "D")]


# cases from given drain regions


def region(*boxes):
    found = db.Region()
    for x0, y0, x1, y1 in boxes:
        found.insert(db.Box(x0, y0, x1, y1))
    return found


def diffusion(pmos=None, nmos=None):
    return {"pmos": pmos if pmos is not None else region(), "nmos": nmos if nmos is not None else region()}


def spread(**changes):
    """Drains of A to D, each far from the others, in database units."""
    found = {node: diffusion(region((10000 * k, 0, 10000 * k + 500, 500)),
                             region((10000 * k, 20000, 10000 * k + 500, 20500)))
             for k, node in enumerate("ABCD")}
    found.update(changes)
    return found


def test_node_without_a_struck_drain_fails(mini):
    drains = spread(A=diffusion(nmos=region((0, 20000, 500, 20500))))
    with pytest.raises(bench.BenchError, match="A of mini_dice holds 0 with Q = 0 but has no pmos drain"):
        ps.measure_cases(MINI, [("A", "B", "C", "D")], drains, {"alone": [], "filled": []}, 0.001)


@pytest.mark.parametrize("order", [0, 1])
def test_least_of_several_drains_of_a_node(mini, order):
    # C's two PMOS drains lie 2.3 and 2.1 um from A's, inserted in either order
    fingers = [(62800, 0, 63300, 500), (62600, 0, 63100, 500)]
    if order:
        fingers.reverse()
    drains = spread(A=diffusion(region((60000, 0, 60500, 500)), region((0, 20000, 500, 20500))),
                    C=diffusion(region(*fingers), region((40000, 20000, 40500, 20500))))
    cases = ps.measure_cases(MINI, [("A", "B", "C", "D")], drains, {"alone": [], "filled": []}, 0.001)
    found = {(case.first, case.second, case.q): case.spacing_um for case in cases}
    assert found[("A", "C", 0)] == pytest.approx(2.1)
    assert min(found.values()) == pytest.approx(2.1)


@pytest.mark.parametrize("alone, with_fill", [((True, False), (False, False)), ((False, False), (True, True))])
def test_well_count_is_the_larger_of_alone_and_filled(mini, alone, with_fill):
    def case(shared_alone, shared_filled, q):
        return ps.Case("A", "C", q, ("pmos", "pmos"), 2.5, ((0,), (0,) if shared_alone else (1,)),
                       ((0,), (0,) if shared_filled else (1,)))

    found = ps.figures(MINI, [case(alone[0], with_fill[0], 0), case(alone[1], with_fill[1], 1)])
    assert found["mini_pairs_sharing_a_well_alone"] == sum(alone)
    assert found["mini_pairs_sharing_a_well_filled"] == sum(with_fill)
    assert found["mini_pairs_sharing_a_well"] == max(sum(alone), sum(with_fill))


def test_nmos_drains_never_share_a_well():
    case = ps.Case("A", "C", 1, ("nmos", "nmos"), 2.5, ((0,), (0,)), ((0,), (0,)))
    assert not case.shared_alone and not case.shared_filled


def test_distance_between_corners_is_diagonal():
    assert ps.region_distance(region((0, 0, 1000, 1000)), region((4000, 5000, 5000, 6000))) == pytest.approx(5000)
    assert ps.region_distance(region((0, 0, 1000, 1000)), region((1000, 0, 2000, 1000))) == 0


def test_dice_acff_cases_and_names():
    storage = sorted(bench.cell_facts("uguisu_dice_acff_1")["storage"])
    nodes = ps.latches("uguisu_dice_acff_1", storage)
    drains = {node: diffusion(region((10000 * k, 0, 10000 * k + 500, 500)),
                              region((10000 * k, 20000, 10000 * k + 500, 20500)))
              for k, node in enumerate(storage)}
    cases = ps.measure_cases("uguisu_dice_acff_1", nodes, drains, {"alone": [], "filled": []}, 0.001)
    figures = ps.figures("uguisu_dice_acff_1", cases)
    assert len(cases) == 24
    assert "spacing_m_u_mn_u_q0_um" in figures and "min_spacing_um" in figures
    assert "pairs_sharing_a_well" in figures
    assert ps.prefix("uguisu_acff_1") == "acff_"


def test_dice_acff_schematic_holds_the_latches_of_its_facts():
    storage = netlist.schematic_storage_nodes(ROOT / "cells/uguisu_dice_acff_1.spice")
    assert [sorted(latch) for latch in ps.latches("uguisu_dice_acff_1", storage)] == [
        ["MN_l", "MN_u", "M_l", "M_u"], ["SN_l", "SN_u", "S_l", "S_u"]]


# the ACFF's own layout


def test_acff_layout_matches_and_is_measured(work, capsys):
    # the layout that `make` writes before the tests run; without it the test fails
    gds = ROOT / "build/gds/uguisu_acff_1.gds"
    status, figures, errors = run(gds, work, capsys, schematic=ROOT / "cells/uguisu_acff_1.spice",
                                  cell="uguisu_acff_1")
    assert status == 0, errors
    assert sorted(figures) == sorted(["acff_min_spacing_um", "acff_pairs_sharing_a_well",
                                      "acff_pairs_sharing_a_well_alone", "acff_pairs_sharing_a_well_filled",
                                      "acff_spacing_m_mn_q0_um", "acff_spacing_m_mn_q1_um",
                                      "acff_spacing_s_sn_q0_um", "acff_spacing_s_sn_q1_um"])
    assert 0 < figures["acff_min_spacing_um"] < 20
