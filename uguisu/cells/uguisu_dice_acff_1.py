"""DICE adaptive-coupling flip-flop on two rows, each copy of the ACFF in a row of its own."""

import math
from pathlib import Path

import klayout.db as db

from uguisu import tech
from uguisu.cells import template as t
from uguisu.cells import uguisu_acff_1 as acff
from uguisu.cells import router as maze
from uguisu.cells.router import M1, M2, RouteError, Router
from uguisu.cells.rows import ACTIV_SPACE, unit
from uguisu.netlist import read_subcircuits, transistors

NAME = "uguisu_dice_acff_1"
SCHEMATIC = Path(__file__).resolve().parents[2] / "cells" / f"{NAME}.spice"
COPIES = ("l", "u")
HEIGHT = round(2 * tech.ROW_HEIGHT, 3)
MIDDLE = tech.ROW_HEIGHT

# Each copy is drawn in a frame of its own, NMOS on VSS at the bottom and PMOS under VDD at the top, as the ACFF
# is. The lower copy's frame is the cell's lower row. The upper copy takes the same places in its frame, which is
# turned half a turn about the cell's centre, so that its PMOS sit against the middle rail and its devices run in
# the opposite order. The PMOS stop NW.c below the NWell, which stops half of NW.b below the middle rail.
NWELL_GAP = 0.62
NWELL_Y = (1.75, round(MIDDLE - NWELL_GAP / 2, 3))
P_TOP = round(NWELL_Y[1] - 0.31, 3)
NWELL_OVERHANG = 0.24
# the upper NWell keeps a neighbour's overhang and NW.b inside both sides, and its PMOS NW.c inside that
NWELL_INSET = round(NWELL_OVERHANG + NWELL_GAP, 3)
P_EDGE = round(NWELL_INSET + 0.31, 3)
EDGE = 0.30
PTAP_Y = (-0.15, 0.15)
PSD_NTAP = 0.03

# Sections from left to right in the lower copy's frame, as in the ACFF: the master at the left, the slave at the
# right, and between them a band with no device, centred on the cell, where the crossings that find no room among
# the PMOS sit, and the ntap. The two passes stand either side of the band, so that CLK stays short. The master
# keeps its MN devices at the left and its M devices at the right, and the slave its S devices at the left and its
# SN devices at the right, so that the two nodes of a same-copy pair are struck far apart; the half turn then puts
# every PMOS drain of a storage node at least half the band away from its image.
BAND = "BAND"
SECTIONS = [
    ([["XMFN"], {"lower": ["XMDW"], "upper": [["XMBN"]]}, ["XMDD"], ["XDN"]],
     [["XMFP"], ["XMUW"], ["XMUD", "XMBP"], ["XMP", "XDP"]]),
    BAND,
    ([["XSP", "XSBN", "XSDD"], ["XSDW"], ["XSFN"], ["XON"]], [["XSBP", "XSUD", "XSUW"], ["XOP"], ["XSFP"]]),
]
SLACKS = (0.5, 1.0, 2.0, 3.0)

# Nets that reach the other row cross the middle rail in poly, because Metal2 over it would meet the power grid's
# via stacks. A crossing is a pad in each row's pad row joined by a poly column, which must find room between the
# PMOS of both rows; its image in the half turn is another crossing, of the other copy's net. Each family is a
# crossing and its image, and each is placed where its two pads lie nearest what their rows join them to, in the
# band if nowhere else.
FAMILIES = ["CLK", "D", "M", "MN", "S", "SN"]
BAND_WIDTH = 7.3
PAD_STEP = 0.005
NTAP_SIZE = (0.48, 0.30)
NTAP_Y = round(P_TOP - NTAP_SIZE[1], 3)

# pins in the frame of the copy whose row holds them: a gate pad or a drain column on a routing-grid crossing
PINS = {"D": ("l", "XDN", "gate"), "CLK": ("l", "XSP", "gate"), "Q_N": ("l", "XON", "drain"), "Q": ("u", "XON", "drain")}

RAILS = acff.RAILS
LOCAL = ["DN", "MU", "MD", "SU", "SD"]
STORED = ["M", "MN", "S", "SN"]


def devices(schematic=SCHEMATIC):
    subcircuits = read_subcircuits(Path(schematic).read_text())
    return {device.name: device for device in transistors(subcircuits, NAME)}


def other(copy):
    return "u" if copy == "l" else "l"


def swap(net):
    """The net of the other copy: M_u for M_l and back; nets of no copy stay."""
    stem, _, copy = net.rpartition("_")
    return f"{stem}_{other(copy)}" if stem and copy in COPIES else net


def frame_to_cell(copy, width, x, y):
    return (x, y) if copy == "l" else (round(width - x, 4), round(HEIGHT - y, 4))


# placement


def row_units(found, copy):
    """The units of one copy, keyed by their names without the copy."""
    largest = {"nmos": round(acff.N_TOP - acff.N_Y, 3), "pmos": round(P_TOP - acff.P_Y, 3)}
    units = {}
    for name, device in found.items():
        stem, _, suffix = name.rpartition("_")
        if suffix == copy:
            units[stem] = unit(device, largest[device.kind])
    return units


def listed():
    names = []
    for section in SECTIONS:
        if section == BAND:
            continue
        for part in section:
            for block in part:
                names += block["lower"] + [n for c in block["upper"] for n in c] if isinstance(block, dict) else block
    return names


def place_row(units, snaps, extra, slack, shift):
    """Sections of the lower copy's frame from SHIFT past the left edge.

    Returns the least width that holds them and the band as (x0, x1).
    """
    cursor = EDGE + shift
    band = None
    n_end = p_end = cursor
    for index, section in enumerate(SECTIONS):
        if section == BAND:
            band = (round(cursor, 3), round(cursor + BAND_WIDTH, 3))
            cursor = band[1]
            continue
        n_part, p_part = section
        n_end = acff.place_part(n_part, units, acff.N_Y, cursor, snaps, extra, slack)
        p_start = max(cursor, P_EDGE + shift) if index == 0 else cursor
        p_end = acff.place_part(p_part, units, acff.P_Y, p_start, snaps, extra, slack)
        cursor = max(n_end, p_end) + ACTIV_SPACE + slack
    return max(n_end + EDGE, p_end + P_EDGE), band


def band_blocked(units, ntap):
    """Intervals of x where a column would come within Gat.d of Activ above the pad row.

    Gates and bars lie inside their Activ's span by more than Gat.b less Gat.d, so Activ alone decides.
    """
    reach = 0.07 + acff.NECK
    intervals = [(item.left - reach, item.right + reach) for item in units.values() if item.device.kind == "pmos"]
    intervals.append((ntap - reach, ntap + NTAP_SIZE[0] + reach))
    return intervals


def free(x, intervals):
    return all(not (lo + 1e-6 < x < hi - 1e-6) for lo, hi in intervals)


def terminals_x(units, net):
    """Middles of the gate pads and diffusion columns of NET in a row."""
    found = [item.pad for item in units.values() if item.device.gate == net]
    for item in units.values():
        for k, name in enumerate(item.nets()):
            if name == net:
                x0, _, x1, _ = item.column_box(k)
                found.append((x0 + x1) / 2)
    return found


def crossing_pads(units, width, ntap):
    """The crossings' pads in the lower frame as [(x, net)], each family a pad at x and its image at width - x.

    Raises ValueError when a family finds no column.
    """
    blocked = band_blocked(units, ntap)
    taken = [item.pad for item in units.values()]
    pads = []
    margin = EDGE + acff.PAD_POLY
    xs = [round(margin + k * PAD_STEP, 3) for k in range(int((width - 2 * margin) / PAD_STEP) + 1)]
    xs = [x for x in xs if free(x, blocked) and free(round(width - x, 3), blocked)]
    for family in FAMILIES:
        nets = [family] if family in ("CLK", "D") else [f"{family}_l", f"{family}_u"]
        best = None
        for net in nets:
            here, there = terminals_x(units, net), terminals_x(units, swap(net))
            for x in xs:
                mirror = round(width - x, 3)
                if abs(x - mirror) < acff.PAD_PITCH - 1e-6:
                    continue
                if any(abs(p - o) < acff.PAD_PITCH - 1e-6 for p in (x, mirror) for o in taken):
                    continue
                cost = min(abs(x - r) for r in here) + min(abs(mirror - r) for r in there)
                if best is None or cost < best[0] - 1e-9:
                    best = (cost, x, mirror, net)
        if best is None:
            raise ValueError(f"{NAME}: no column for the crossings of {family}")
        _, x, mirror, net = best
        taken += [x, mirror]
        pads += [(x, net), (mirror, swap(net))]
    return pads


def centred(right, band):
    """The shift that centres the band on a whole number of sites, and that width."""
    centre = (band[0] + band[1]) / 2
    for step in range(2000):
        shift = step * 0.005
        width = math.ceil(round(max(right + shift, 2 * (centre + shift) - 0.01) / tech.SITE_WIDTH, 6)) * tech.SITE_WIDTH
        if abs(width / 2 - centre - shift) <= 0.005 + 1e-9:
            return round(shift, 3), round(width, 3)
    raise ValueError(f"{NAME}: no shift centres the band")


def floorplan(schematic=SCHEMATIC, slack=SLACKS[0]):
    """Units of both copies placed in their frames, the cell's width, the ntap's x and the crossings' pads."""
    found = devices(schematic)
    rows = {copy: row_units(found, copy) for copy in COPIES}
    if len(found) != sum(len(units) for units in rows.values()):
        raise ValueError(f"{NAME}: devices of no copy in {sorted(found)}")
    for copy, units in rows.items():
        if sorted(listed()) != sorted(units):
            raise ValueError(f"{NAME}: the floorplan places {sorted(listed())}, copy {copy} has {sorted(units)}")

    lower = rows["l"]
    snaps = {f"{stem}_l": what for _, stem, what in PINS.values()}
    pins = {f"{stem}_l" for _, stem, what in PINS.values() if what == "gate"}
    by_name = {item.name: item for item in lower.values()}
    extra = {}
    for attempt in range(40):
        right, band = place_row(lower, snaps, extra, slack, 0.0)
        shift, width = centred(right, band)
        right, band = place_row(lower, snaps, extra, slack, shift)
        try:
            slots = acff.pad_slots(by_name, pins)
        except ValueError as error:
            # no room for a pad: the crowded unit's block moves right by a pad pitch
            stem = str(error).rpartition("_")[0]
            extra[stem] = extra.get(stem, 0) + acff.PAD_PITCH
            continue
        for item in lower.values():
            item.pad = slots[item.name]
        break
    else:
        raise ValueError(f"{NAME}: no room for the gate pads")
    ntap = round(width / 2 - NTAP_SIZE[0] / 2, 3)
    pads = crossing_pads(lower, width, ntap)

    # the upper copy takes the lower copy's places in its own frame
    for stem, item in rows["u"].items():
        model = lower[stem]
        item.x, item.y, item.flipped, item.row, item.riser, item.pad = (
            model.x, model.y, model.flipped, model.row, model.riser, model.pad)
    return rows, width, ntap, pads


# pair spacing

# the storage nodes of each latch, the first of each holding the latch's value and the second its complement
LATCHES = {"master": ("M", "MN"), "slave": ("S", "SN")}


class SpacingError(ValueError):
    pass


def diffusion_box(item, k):
    """The diffusion of column K of a placed unit, between its gates or to the Activ's end, in the frame's um."""
    x0 = item.activ[0] if k == 0 else item.gates[k - 1][1]
    x1 = item.activ[2] if k == len(item.columns) - 1 else item.gates[k][0]
    return (item.x + x0, item.y + item.activ[1], item.x + x1, item.y + item.activ[3])


def storage_drains(rows, width):
    """Every diffusion on a storage node as (net, kind, box), the box in the cell's um.

    ROWS maps each copy to its placed units in its own frame.
    """
    storage = {f"{node}_{copy}" for nodes in LATCHES.values() for node in nodes for copy in COPIES}
    found = []
    for copy, units in rows.items():
        for item in units.values():
            for k, net in enumerate(item.nets()):
                if net not in storage:
                    continue
                x0, y0, x1, y1 = diffusion_box(item, k)
                a, b = frame_to_cell(copy, width, x0, y0), frame_to_cell(copy, width, x1, y1)
                box = (min(a[0], b[0]), min(a[1], b[1]), max(a[0], b[0]), max(a[1], b[1]))
                found.append((net, item.device.kind, box))
    return found


def box_distance(a, b):
    dx = max(0.0, b[0] - a[2], a[0] - b[2])
    dy = max(0.0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def pair_spacing(drains):
    """Distance between the struck drains of every pair of storage nodes of one latch in both held states.

    A node that holds 1 is struck at an NMOS drain and one that holds 0 at a PMOS drain. Returns a list of
    (latch, value held by the latch, node, node, um), the value being that of M or S. A node without a drain of the
    struck kind raises SpacingError.
    """
    by_node = {}
    for net, kind, box in drains:
        by_node.setdefault((net, kind), []).append(box)
    cases = []
    for latch, (node, complement) in LATCHES.items():
        nodes = [f"{stem}_{copy}" for copy in ("u", "l") for stem in (node, complement)]
        for value in (0, 1):
            held = {name: value if name.rpartition("_")[0] == node else 1 - value for name in nodes}
            for i, first in enumerate(nodes):
                for second in nodes[i + 1:]:
                    boxes = []
                    for name in (first, second):
                        kind = "nmos" if held[name] else "pmos"
                        if (name, kind) not in by_node:
                            raise SpacingError(f"{name} has no {kind} drain to strike")
                        boxes.append(by_node[(name, kind)])
                    distance = min(box_distance(a, b) for a in boxes[0] for b in boxes[1])
                    cases.append((latch, value, first, second, round(distance, 4)))
    return cases


# drawing


class Frame(t.RowCell):
    """One copy's row in its own frame, without the row template, which the double cell draws."""

    def _template(self):
        pass


class DoubleCell(t.RowCell):
    """The double-height template: VSS on both outer edges, VDD in the middle, an NWell each side of it."""

    def _template(self):
        self.height = HEIGHT
        width = self.width
        half = tech.RAIL_WIDTH / 2
        self.pin("VSS", 0, -half, width, half)
        self.pin("VSS", 0, HEIGHT - half, width, HEIGHT + half)
        self.pin("VDD", 0, MIDDLE - half, width, MIDDLE + half)
        for site in range(round(width / tech.SITE_WIDTH)):
            for y in (PTAP_Y[0], HEIGHT - PTAP_Y[1]):
                self.place("ptap1", site * tech.SITE_WIDTH, y, w=f"{tech.SITE_WIDTH}u", l=f"{PTAP_Y[1] - PTAP_Y[0]:.2f}u")
        # the lower NWell may join its neighbours'; the upper one keeps clear of every neighbour's
        self.box(tech.NWELL, -NWELL_OVERHANG, NWELL_Y[0], width + NWELL_OVERHANG, NWELL_Y[1])
        self.box(tech.NWELL, NWELL_INSET, HEIGHT - NWELL_Y[1], width - NWELL_INSET, HEIGHT - NWELL_Y[0])
        self.box(tech.PR_BOUNDARY, 0, 0, width, HEIGHT)

    def implant(self, ntap):
        """pSD across both rows as in the ACFF, with a notch that leaves each ntap n-type."""
        width = self.width
        for copy in COPIES:
            band = db.Region(db.Box(tech.um(-0.07), tech.um(acff.PSD_Y[0]), tech.um(width + 0.07), tech.um(acff.PSD_Y[1])))
            notch = db.Box(tech.um(ntap - PSD_NTAP), tech.um(NTAP_Y - PSD_NTAP), tech.um(ntap + NTAP_SIZE[0] + PSD_NTAP),
                           tech.um(acff.PSD_Y[1]))
            band -= db.Region(notch)
            if copy == "u":
                band = band.transformed(half_turn(width))
            self.layers[tech.PSD].insert(band)
        self.layers[tech.PSD].merge()

    def add_frame(self, copy, frame):
        turn = half_turn(self.width) if copy == "u" else db.Trans()
        for layer, region in frame.layers.items():
            self.layers[layer].insert(region.transformed(turn))

    def component(self):
        # every rail is labelled, the two VSS rails too, which the level above joins
        component = super().component()
        for name, boxes in self.pins.items():
            if name in RAILS.values():
                for x0, y0, x1, y1 in boxes[1:]:
                    component.add_label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=tech.METAL1_TEXT)
        return component


def half_turn(width):
    return db.Trans(db.Trans.R180, tech.um(width), tech.um(HEIGHT))


# Metal2 tracks of the straps over a unit, in um: the lower track's Metal1 landing reaches below the columns to
# M1.b from the pads or the VSS rail, and the second net's track lies a Metal2 pitch higher, for a PMOS with a
# landing that reaches above the columns to M1.b from the middle rail
STRAP_TRACKS = {"nmos": (0.545, 0.955), "pmos": (2.475, 3.235)}


def straps(item):
    """Metal1 landings, Via1 cuts and Metal2 that join the columns of each net of a unit whose columns hold two
    signal nets, as [(net, layer, box)] in the frame's um; nothing for any other unit.

    The columns of such a unit, a folded pass, alternate between its nets, and in rows as crowded as these the
    router left their two straps fighting for the one track over the unit, so they are drawn here, a track apart.
    """
    nets = item.nets()
    signals = [net for net in dict.fromkeys(nets) if net != RAILS[item.device.kind]]
    if len(signals) < 2:
        return []
    shapes = []
    mx, my = (v * tech.DBU for v in maze.LANDING[M1])
    sx, sy = (v * tech.DBU for v in maze.LANDING[M2])
    cut = maze.VIA * tech.DBU
    half = maze.WIRE[M2] * tech.DBU
    for net, y in zip([net for net in signals if nets.count(net) > 1], STRAP_TRACKS[item.device.kind]):
        xs = []
        for k, name in enumerate(nets):
            if name == net:
                x0, _, x1, _ = item.column_box(k)
                xs.append(round((x0 + x1) / 2, 3))
        for x in xs:
            shapes.append((net, tech.METAL1, (x - mx, y - my, x + mx, y + my)))
            shapes.append((net, tech.VIA1, (x - cut, y - cut, x + cut, y + cut)))
            shapes.append((net, tech.METAL2, (x - sx, y - sy, x + sx, y + sy)))
        shapes.append((net, tech.METAL2, (xs[0], y - half, xs[-1], y + half)))
    return shapes


def route_order(copy, nets):
    mine, theirs = copy, other(copy)
    order = ["Q", "Q_N"] + [f"{net}_{mine}" for net in LOCAL] + ["CLK", "D"]
    order += [f"{net}_{theirs}" for net in STORED] + [f"{net}_{mine}" for net in STORED] + ["VDD", "VSS"]
    missing = sorted(set(nets) - set(order))
    if missing:
        raise ValueError(f"{NAME}: row {copy} has nets {missing} outside the routing order")
    return [net for net in order if net in nets]


def draw_row(copy, units, width, ntap, pads):
    """One copy's devices, ntap and crossing pads in its frame; returns the frame, its router and its pins."""
    frame = Frame(f"{NAME}_{copy}", round(width / tech.SITE_WIDTH))
    router = Router(width, tech.ROW_HEIGHT)
    half = tech.RAIL_WIDTH / 2
    router.add("VSS", M1, (0, -half, width, half))
    router.add("VDD", M1, (0, tech.ROW_HEIGHT - half, width, tech.ROW_HEIGHT + half))
    for item in units.values():
        acff.draw_unit(frame, router, item)
        for net, layer, box in straps(item):
            frame.box(layer, *box)
            if layer != tech.VIA1:
                router.add(net, M1 if layer == tech.METAL1 else M2, box)
                router.align(y=(box[1] + box[3]) / 2)

    # the ntap, strapped up to the middle rail
    frame.place("ntap1", ntap, NTAP_Y, drop=[tech.NBULAY], w=f"{NTAP_SIZE[0]}u", l=f"{NTAP_SIZE[1]}u")
    strap = (ntap + 0.16, NTAP_Y + 0.02, ntap + 0.32, tech.ROW_HEIGHT)
    frame.box(tech.METAL1, *strap)
    router.add("VDD", M1, strap)

    # crossing pads, each with half of its poly column, which meets the other row's half under the middle rail
    dx, dy = acff.PAD_METAL
    for x, net in pads:
        net = net if copy == "l" else swap(net)
        frame.box(tech.GATPOLY, x - acff.PAD_POLY, acff.PAD_Y - acff.PAD_POLY, x + acff.PAD_POLY, acff.PAD_Y + acff.PAD_POLY)
        frame.box(tech.GATPOLY, x - acff.NECK, acff.PAD_Y, x + acff.NECK, tech.ROW_HEIGHT)
        frame.contact(x, acff.PAD_Y)
        box = (x - dx, acff.PAD_Y - dy, x + dx, acff.PAD_Y + dy)
        frame.box(tech.METAL1, *box)
        router.add(net, M1, box)
        router.align(x=x, y=acff.PAD_Y)

    # pins on the grid, with room for the block router's via
    pins = {}
    for pin, (row, stem, what) in PINS.items():
        if row != copy:
            continue
        if what == "gate":
            x = units[stem].pad
            box = (x - dx, acff.PAD_Y - dy, x + dx, acff.PAD_Y + dy)
        else:
            item = units[stem]
            box = item.column_box(item.nets().index(item.device.drain))
            x = (box[0] + box[2]) / 2
        # the routing grid is the cell's; the half turn keeps it, because the cell is a whole number of tracks
        corners = [frame_to_cell(copy, width, *corner) for corner in (box[:2], box[2:])]
        low, high = min(y for _, y in corners), max(y for _, y in corners)
        grid_y = acff.PAD_PIN_Y if what == "gate" else math.ceil(round(low / tech.TRACK_Y, 6)) * tech.TRACK_Y
        cell_x = frame_to_cell(copy, width, x, 0)[0]
        if not (box[0] <= x <= box[2] and low <= grid_y <= high) or abs(cell_x / tech.TRACK_X - round(cell_x / tech.TRACK_X)) > 1e-6:
            raise ValueError(f"{NAME}: pin {pin} at {box} in row {copy} holds no routing-grid crossing")
        grid_y = frame_to_cell(copy, width, x, grid_y)[1]
        pins[pin] = box
        kx, ky = acff.PIN_KEEPOUT
        router.keep_out(M2, (x - kx, grid_y - ky, x + kx, grid_y + ky), [units[stem].device.gate if what == "gate" else pin])
        kx, ky = acff.PIN_LANDING
        router.keep_out(M2, (x - kx, grid_y - ky, x + kx, grid_y + ky))
    return frame, router, pins


def placed(schematic=SCHEMATIC, slack=SLACKS[0]):
    """The cell's template and, for each copy, its frame, router and pins, before routing."""
    rows, width, ntap, pads = floorplan(schematic, slack)
    cell = DoubleCell(NAME, round(width / tech.SITE_WIDTH))
    cell.implant(ntap)
    cell.rows = rows
    cell.ntap = ntap
    cell.crossings = pads
    drawn = {copy: draw_row(copy, rows[copy], width, ntap, pads) for copy in COPIES}
    return cell, drawn


def finish(cell, drawn):
    """The cell with both rows' drawings, their routes as far as they went, and the pins."""
    for copy, (frame, router, pins) in drawn.items():
        acff.draw_routes(frame, router)
        cell.add_frame(copy, frame)
        for pin, box in pins.items():
            x0, y0 = frame_to_cell(copy, cell.width, box[0], box[1])
            x1, y1 = frame_to_cell(copy, cell.width, box[2], box[3])
            cell.pin(pin, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    return cell


def build(schematic=SCHEMATIC):
    # each row is routed on its own; where a row can't be, every gap between blocks widens a step
    failures = []
    for slack in SLACKS:
        cell, drawn = placed(schematic, slack)
        try:
            for copy, (frame, router, pins) in drawn.items():
                router.route_all(route_order(copy, {net for layer in router.fixed for net in layer}))
        except RouteError as error:
            failures.append(f"{slack} um: row {copy}: {error}")
            continue
        return finish(cell, drawn)
    raise RouteError(f"{NAME}: no routing with gaps of up to {SLACKS[-1]} um between blocks ({'; '.join(failures)})")


# measures of the drawn cell


class LayoutError(ValueError):
    pass


def _region(cell, layer):
    return cell.layers[layer].merged() if layer in cell.layers else db.Region()


def nwells(cell):
    """The NWell regions of a double cell, lower first; raises LayoutError unless there are exactly two, one in
    each row."""
    found = sorted((p.bbox() for p in _region(cell, tech.NWELL).each()), key=lambda box: box.bottom)
    middle = tech.um(MIDDLE)
    if len(found) != 2 or not (found[0].top <= middle <= found[1].bottom):
        raise LayoutError(f"{cell.name}: {len(found)} NWell regions, not one each side of the middle rail")
    return found


def well_split(cell):
    """(gap between the two NWells, least inset of the upper one from the cell's sides), in um."""
    lower, upper = nwells(cell)
    gap = (upper.bottom - lower.top) * tech.DBU
    inset = min(upper.left * tech.DBU, cell.width - upper.right * tech.DBU)
    return round(gap, 4), round(inset, 4)


def check_wells(cell):
    """Raise LayoutError unless the NWells keep NW.b apart and the upper one its inset from both sides."""
    gap, inset = well_split(cell)
    if gap < NWELL_GAP - 1e-6:
        raise LayoutError(f"{cell.name}: the NWells are {gap} um apart, under {NWELL_GAP} um")
    if inset < NWELL_INSET - 1e-6:
        raise LayoutError(f"{cell.name}: the upper NWell is {inset} um from a side, under {NWELL_INSET} um")
    return gap, inset


def ntaps_per_well(cell):
    """How many n-type Activ regions each NWell holds, lower first."""
    ties = (_region(cell, tech.ACTIV) - _region(cell, tech.PSD)).merged()
    return [ties.inside(db.Region(well)).count() for well in nwells(cell)]


def rails(cell):
    """The Metal1 pin boxes of each rail, sorted by height."""
    return {name: sorted(cell.pins.get(name, []), key=lambda box: box[1]) for name in RAILS.values()}


# the specification's least distance between the drains struck together
PAIR_SPACING = 2.0


def least_spacing(cases):
    """The case of least distance; raises SpacingError on no cases."""
    if not cases:
        raise SpacingError("no pair was measured")
    return min(cases, key=lambda case: case[4])


def check_spacing(cases):
    """The case of least distance; raises SpacingError when it is under PAIR_SPACING."""
    least = least_spacing(cases)
    if least[4] < PAIR_SPACING:
        raise SpacingError(f"{least[2]} and {least[3]} are struck {least[4]} um apart with the {least[0]} holding {least[1]}")
    return least
