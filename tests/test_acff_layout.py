import re
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from uguisu.cells import uguisu_acff_1 as acff
from uguisu.cells.router import M1, M2, RouteError, Router
from uguisu.cells.rows import ACTIV_SPACE, FoldError, chain, fold, stack, unit
from uguisu.netlist import DEVICE_MODELS, NetlistError, Transistor, micrometres, read_subcircuits, transistors

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"


def device(name, w, l=0.13, kind="nmos", drain="Y", gate="A", source="VSS"):
    body = "VSS" if kind == "nmos" else "VDD"
    return Transistor(name, f"sg13_lv_{kind}", drain, gate, source, body, w, l)


# sizes from the schematic


def test_sizes_are_read_from_the_schematic():
    text = (ROOT / "cells/uguisu_acff_1.spice").read_text()
    found = {t.name: t for t in transistors(read_subcircuits(text), acff.NAME)}
    assert len(found) == 22
    line = next(line for line in text.splitlines() if line.startswith("XMBN "))
    assert (found["XMBN"].w, found["XMBN"].l) == tuple(float(v) for v in re.findall(r"\b[wl]=([0-9.]+)u", line))
    assert found["XMP"].kind == "pmos" and (found["XMP"].drain, found["XMP"].gate, found["XMP"].source) == ("DN", "CLK", "M")


def grouped_widths(devices):
    """Summed width of the devices that share a kind, gate, bulk, length and pair of diffusion nets."""
    widths = {}
    for d in devices:
        key = (d.model, d.gate.lower(), d.body.lower(), frozenset((d.drain.lower(), d.source.lower())), round(d.l, 3))
        widths[key] = widths.get(key, 0.0) + d.w
    return widths


def extracted_transistors(text):
    ports, lines = read_subcircuits(text)[acff.NAME]
    kept = [words for words in lines if len([w for w in words if "=" not in w]) == 6 and words[5] in DEVICE_MODELS]
    return transistors({acff.NAME: (ports, kept)}, acff.NAME)


def test_extracted_sizes_equal_the_schematic_device_by_device():
    schematic = transistors(read_subcircuits((ROOT / "cells/uguisu_acff_1.spice").read_text()), acff.NAME)
    # the netlist of `signoff extract`, which `make` writes before the tests run; without it the test fails
    extracted = extracted_transistors((ROOT / "build/extracted/uguisu_acff_1.spice").read_text())
    wanted, found = grouped_widths(schematic), grouped_widths(extracted)
    assert set(found) == set(wanted)
    for key, width in wanted.items():
        assert found[key] == pytest.approx(width, rel=0.01), key


def test_a_changed_finger_breaks_the_size_comparison():
    text = (ROOT / "cells/uguisu_acff_1.spice").read_text()
    schematic = transistors(read_subcircuits(text), acff.NAME)
    bigger = [Transistor(d.name, d.model, d.drain, d.gate, d.source, d.body, d.w * (1.02 if d.name == "XMP" else 1), d.l)
              for d in schematic]
    longer = [Transistor(d.name, d.model, d.drain, d.gate, d.source, d.body, d.w, d.l + (0.01 if d.name == "XSDW" else 0))
              for d in schematic]
    wanted = grouped_widths(schematic)
    assert grouped_widths(bigger)[next(k for k in wanted if k[1] == "clk" and k[0].endswith("pmos"))] != \
        pytest.approx(wanted[next(k for k in wanted if k[1] == "clk" and k[0].endswith("pmos"))], rel=0.01)
    assert set(grouped_widths(longer)) != set(wanted)


@pytest.mark.parametrize("text, value", [("130.00n", 0.13), ("1.12u", 1.12), ("4e-6", 4.0), ("6.0U", 6.0)])
def test_lengths_in_spice_units(text, value):
    assert micrometres(text) == pytest.approx(value)


@pytest.mark.parametrize("case", ["acff_no_width.spice", "acff_multiplied.spice", "acff_garbled_length.spice"])
def test_garbled_device_fails(case):
    with pytest.raises(NetlistError):
        transistors(read_subcircuits((CASES / case).read_text()), "broken")


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError):
        transistors({}, acff.NAME)


def test_a_changed_size_reaches_the_layout(tmp_path):
    text = (ROOT / "cells/uguisu_acff_1.spice").read_text()
    text = re.sub(r"^(XMBN .*) l=\S+", r"\1 l=8.0u", text, flags=re.M)
    text = re.sub(r"^(XMP .*) w=\S+", r"\1 w=5.0u", text, flags=re.M)
    schematic = tmp_path / "uguisu_acff_1.spice"
    schematic.write_text(text)
    cell, _ = acff.placed(schematic, 0.0)
    assert cell.units["XMBN"].device.l == 8.0
    assert cell.units["XMBN"].gates[0][1] - cell.units["XMBN"].gates[0][0] == pytest.approx(8.0)
    total = cell.units["XMP"].fingers * cell.units["XMP"].finger
    assert total == pytest.approx(5.0, rel=0.005)


# folding


@pytest.mark.parametrize("width, largest, folded", [
    (4.0, 0.80, (5, 0.80)),
    (0.96, 0.96, (1, 0.96)),     # at the limit
    (0.97, 0.96, (2, 0.485)),    # just past it
    (0.74, 0.96, (1, 0.74)),
])
def test_fold(width, largest, folded):
    assert fold(width, largest) == folded


def test_folding_keeps_the_width_within_the_lvs_tolerance():
    for step in range(30, 501):
        width = step / 100
        for largest in (0.80, 0.96):
            fingers, finger = fold(width, largest)
            assert finger <= largest and abs(round(finger / 0.005) * 0.005 - finger) < 1e-9
            assert fingers == 1 or finger >= 0.3
            assert abs(fingers * finger - width) <= 0.005 * width + 1e-9


@pytest.mark.parametrize("width, largest", [(0.0, 0.8), (-1.0, 0.8), (1.0, 0.5)])
def test_impossible_folding_fails(width, largest):
    with pytest.raises(FoldError):
        fold(width, largest)


# placement


def test_neighbours_on_one_net_share_a_column():
    left = unit(device("XA", 0.74, drain="Y", source="VSS"), 0.96)
    right = unit(device("XB", 0.74, drain="Z", source="Y"), 0.96)
    chain([left, right], 0.3, 0.48)
    assert left.nets()[-1] == right.nets()[0] == "Y"
    assert right.x - left.x == pytest.approx(left.columns[-1][0] - right.columns[0][0])


@pytest.mark.parametrize("widths", [(0.74, 0.5), (0.5, 0.74)])
def test_unequal_fingers_keep_their_own_diffusion(widths):
    left = unit(device("XA", widths[0], drain="Y", source="VSS"), 0.96)
    right = unit(device("XB", widths[1], drain="Z", source="Y"), 0.96)
    chain([left, right], 0.3, 0.48)
    assert right.left - left.right == pytest.approx(ACTIV_SPACE)


def test_a_lower_gate_rises_clear_of_the_upper_row():
    lower = [unit(device("XL", 0.15, l=3.0, gate="VDD", drain="A"), 0.96)]
    upper = [[unit(device("XU", 0.15, l=2.0, gate="B", drain="A", source="C"), 0.96)]]
    stack(lower, upper, 0.3, 0.405, 1.095)
    riser = lower[0].riser
    for item in upper[0]:
        assert riser + 0.13 + 0.07 <= item.left + 1e-9 or item.right + 0.07 <= riser + 1e-9


def test_pads_keep_their_pitch_and_share_a_net():
    cell, _ = acff.placed(acff.SCHEMATIC, 0.0)
    pads = sorted({(u.pad, u.device.gate) for u in cell.units.values()})
    for (x0, net0), (x1, net1) in zip(pads, pads[1:]):
        assert x1 - x0 >= acff.PAD_PITCH - 1e-6
    assert cell.units["XDN"].pad == cell.units["XDP"].pad


# routing


def test_two_nets_cross_on_two_layers():
    router = Router(3.0, 3.0)
    router.add("A", M1, (0.3, 1.4, 0.6, 1.6))
    router.add("A", M1, (2.4, 1.4, 2.7, 1.6))
    router.add("B", M1, (1.4, 0.3, 1.6, 0.6))
    router.add("B", M1, (1.4, 2.4, 1.6, 2.7))
    assert router.route_all(["A", "B"]) >= 1
    assert router.regions(M1)["A"].interacting(router.regions(M1)["B"]).is_empty()
    assert router.regions(M2)["A"].separation_check(router.regions(M2)["B"], 210).is_empty()


def test_a_walled_net_fails():
    router = Router(3.0, 3.0)
    router.add("A", M1, (0.3, 1.4, 0.6, 1.6))
    router.add("A", M1, (2.4, 1.4, 2.7, 1.6))
    for layer in (M1, M2):
        router.keep_out(layer, (1.4, 0.0, 1.6, 3.0))
    with pytest.raises(RouteError):
        router.route_all(["A"])


def _bridged(height):
    # A's two pieces sit either side of a Metal1 wall, so the route must cross on Metal2 between the two rails
    router = Router(3.0, height)
    router.add("A", M1, (0.3, height / 2 - 0.1, 0.6, height / 2 + 0.1))
    router.add("A", M1, (2.4, height / 2 - 0.1, 2.7, height / 2 + 0.1))
    router.keep_out(M1, (1.4, 0.0, 1.6, height))
    return router


def test_metal2_keeps_clear_of_the_rails():
    router = _bridged(1.0)
    router.route_all(["A"])
    second = router.regions(M2)["A"].bbox()
    assert not router.regions(M2)["A"].is_empty()
    assert second.bottom >= 355 and second.top <= 1000 - 355


def test_no_room_between_the_rails_fails():
    # 0.9 um leaves no row where a via's Metal2 landing keeps 0.355 um from both rails
    with pytest.raises(RouteError):
        _bridged(0.9).route_all(["A"])



def _stepped(step):
    # a column, a wire that jogs up by STEP nm before its via landing, and the landing, in dbu
    router = Router(8.0, 3.0)
    router.xs, router.ys = router._grid()
    boxes = [db.Box(6920, 1000, 7080, 1580), db.Box(6920, 1420, 7280, 1580), db.Box(7120, 1420 + step, 7280, 1580 + step),
             db.Box(7140, 1405, 7460, 1695)]
    router.routes["A"] = ([boxes, []], [], [set(), set(), set()])
    return router


@pytest.mark.parametrize("step, found", [(0, 0), (50, 1)])
def test_a_net_close_to_itself_corner_to_corner_is_counted(step, found):
    # a jog of one grid step left two inner corners 0.1795 um apart, which the kit's M1.b (0.18 um) finds
    router = _stepped(step)
    history = [np.zeros((len(router.xs), len(router.ys))) for _ in range(3)]
    assert router._notches(["A"], history) == found
