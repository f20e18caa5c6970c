"""Single-phase adaptive-coupling flip-flop, placed and routed from the sizes in its schematic."""

import math
from pathlib import Path

from uguisu import tech
from uguisu.cells import template as t
from uguisu.cells.router import M1, M2, RouteError, Router
from uguisu.cells.rows import ACTIV_SPACE, RISER, chain, stack, unit
from uguisu.netlist import read_subcircuits, transistors

NAME = "uguisu_acff_1"
SCHEMATIC = Path(__file__).resolve().parents[2] / "cells" / f"{NAME}.spice"

# vertical plan, in um: the NMOS take the whole p-well band, the PMOS sit high enough to leave one row of gate
# pads between the two poly bars, where every pad has room for a via of its own
# pSD.j keeps an NMOS gate 0.30 from the pSD of the substrate ties, so a dogbone, whose gate starts 0.075 above
# its Activ, sits lower than a wide device
N_Y = 0.48
N_NARROW_Y = 0.405
N_UPPER_Y = 1.095
N_TOP = 1.44
P_Y = 2.50
P_TOP = 3.30
N_BAR = (1.51, 1.64)
P_BAR = (2.30, 2.43)
PAD_Y = 1.97
PAD_POLY = 0.15
PAD_METAL = (0.13, 0.18)
PAD_PITCH = 0.50
PSD_Y = (1.76, 3.60)
NECK = 0.065
EDGE = 0.30
# room for wiring between blocks, tried in turn
SLACKS = (0.5, 1.0, 2.0, 3.0, 5.0)

# Sections from left to right, each an NMOS and a PMOS part that start together. A part is a list of blocks, and a
# block is a chain of devices on one diffusion or a stack of dogbone chains, the lower one under the upper ones.
# The master's pass and the slave's pass meet in the middle, the input inverter beside them on the pass's
# diffusion, so that CLK is a short net: spread across the cell it was 8.3 fF of wiring beside 4.3 um of gate.
SECTIONS = [
    ([{"lower": ["XMDW", "XSDW"], "upper": [["XMBN", "XMDD"]]}, ["XMFN"]],
     [["XMBP", "XMUD"], ["XMUW"], ["XMFP"]]),
    ([["XDN"]], [["XDP", "XMP"]]),
    ([["XSP", "XSBN", "XSDD"], ["XSFN"]], [["XSUW", "XSUD", "XSBP"], ["XSFP"]]),
    ([["XON"]], [["XOP"]]),
]

# pins: a gate pad or a drain column placed on a routing-grid crossing
PINS = {"D": ("XDN", "gate"), "CLK": ("XSP", "gate"), "Q": ("XON", "drain")}
# a unit whose gate pad is placed on the routing grid as a pin's is, so that it shares the pin's pad
SHARES_PIN_PAD = {"XDP": "XDN"}
PAD_PIN_Y = 5 * tech.TRACK_Y
PIN_KEEPOUT = (0.355, 0.31)
PIN_LANDING = (0.145, 0.10)

ROUTE_ORDER = ["Q", "DN", "MU", "MD", "SU", "SD", "CLK", "D", "M", "MN", "S", "SN", "VDD", "VSS"]
RAILS = {"nmos": "VSS", "pmos": "VDD"}


def devices(schematic=SCHEMATIC):
    subcircuits = read_subcircuits(Path(schematic).read_text())
    return {device.name: device for device in transistors(subcircuits, NAME)}


def _grid_up(x):
    return math.ceil(round(x / tech.TRACK_X, 6)) * tech.TRACK_X


def _snap_x(item, what):
    """The x of a unit's feature that a pin puts on the routing grid."""
    if what == "gate":
        return pad_range(item)[0]
    x0, x1 = item.columns[item.nets().index(item.device.drain)]
    return item.x + (x0 + x1) / 2


def place_part(blocks, units, y, start, snaps, extra, slack):
    """Blocks one after the other from START, each moved right by what EXTRA holds for its devices.

    Returns the x just past the last block.
    """
    cursor = start
    for block in blocks:
        names = block["lower"] + [n for c in block["upper"] for n in c] if isinstance(block, dict) else block
        cursor += sum(extra.get(n, 0) for n in names)
        if isinstance(block, dict):
            lower = [units[n] for n in block["lower"]]
            uppers = [[units[n] for n in names] for names in block["upper"]]
            if all(u.narrow for u in lower + [u for c in uppers for u in c]):
                cursor = stack(lower, uppers, cursor, N_NARROW_Y, N_UPPER_Y) + ACTIV_SPACE + slack
                continue
            # a device that is no longer a dogbone takes the stack apart into chains of the row
            chains = [block["lower"]] + block["upper"]
        else:
            chains = [block]
        narrow_y = N_NARROW_Y if y == N_Y else None
        for names in chains:
            members = [units[n] for n in names]
            x = cursor
            chain(members, x, y, narrow_y)
            for item in members:
                if item.name in snaps:
                    target = _snap_x(item, snaps[item.name])
                    x += round(_grid_up(target) - target, 3)
                    chain(members, x, y, narrow_y)
                    break
            cursor = members[-1].right + ACTIV_SPACE + slack
    return cursor - ACTIV_SPACE - slack


def pad_range(item):
    """Where a unit's gate pad may sit, so that its neck lands on the riser or on the bar over the gates."""
    if item.row == "lower":
        x = round(item.riser + RISER / 2, 3)
        return x, x
    return round(item.x + item.gates[0][0] + NECK, 3), round(item.x + item.gates[-1][1] - NECK, 3)


def pad_slots(units, pins):
    """Give every unit a pad position in the one pad row, PAD_PITCH apart unless two gates of a net share a pad.

    Units are taken by the right end of their range, and a pin's pad sits on a vertical routing track.
    Returns {unit name: x}; raises ValueError naming a unit that finds no room.
    """
    slots = {}
    taken = []   # (x, net)
    for item in sorted(units.values(), key=lambda u: (pad_range(u)[1], pad_range(u)[0])):
        lo, hi = pad_range(item)
        net = item.device.gate
        shared = [x for x, other in taken if other == net and lo - 1e-6 <= x <= hi + 1e-6]
        if shared:
            slots[item.name] = shared[0]
            continue
        x = _grid_up(lo) if item.name in pins else lo
        while True:
            clash = [t for t, _ in taken if abs(t - x) < PAD_PITCH - 1e-6]
            if not clash:
                break
            x = max(clash) + PAD_PITCH
            if item.name in pins:
                x = _grid_up(x)
        if x > hi + 1e-6:
            raise ValueError(item.name)
        x = round(x, 3)
        slots[item.name] = x
        taken.append((x, net))
    return slots


def placed(schematic=SCHEMATIC, slack=0.0):
    """The cell with its devices, pads and pins drawn, and the router that holds their metal."""
    found = devices(schematic)
    units = {}
    for name, device in found.items():
        largest = (N_TOP - N_Y) if device.kind == "nmos" else (P_TOP - P_Y)
        units[name] = unit(device, round(largest, 3))
    listed = []
    for part in [p for section in SECTIONS for p in section]:
        for block in part:
            listed += block["lower"] + [n for c in block["upper"] for n in c] if isinstance(block, dict) else block
    if sorted(listed) != sorted(units):
        raise ValueError(f"{NAME}: the floorplan places {sorted(listed)}, the schematic has {sorted(units)}")

    snaps = {device: what for device, what in PINS.values()}
    snaps.update({name: snaps[pinned] for name, pinned in SHARES_PIN_PAD.items()})
    gates = {device for device, what in PINS.values() if what == "gate"}
    extra = {}
    for attempt in range(40):
        cursor = EDGE
        for n_part, p_part in SECTIONS:
            n_end = place_part(n_part, units, N_Y, cursor, snaps, extra, slack)
            p_end = place_part(p_part, units, P_Y, cursor, snaps, extra, slack)
            cursor = max(n_end, p_end) + ACTIV_SPACE + slack
        try:
            slots = pad_slots(units, gates)
            break
        except ValueError as error:
            # no room for a pad: the crowded unit's block moves right by a pad pitch
            name = str(error)
            extra[name] = extra.get(name, 0) + PAD_PITCH
    else:
        raise ValueError(f"{NAME}: no room for the gate pads")
    for item in units.values():
        item.pad = slots[item.name]
    sites = math.ceil(round((cursor - ACTIV_SPACE - slack + EDGE) / tech.SITE_WIDTH, 6))
    cell = t.RowCell(NAME, sites)
    router = Router(cell.width, cell.height)

    # rails as the router sees them
    half = tech.RAIL_WIDTH / 2
    router.add("VSS", M1, (0, -half, cell.width, half))
    router.add("VDD", M1, (0, cell.height - half, cell.width, cell.height + half))

    for item in units.values():
        draw_unit(cell, router, item)

    # the PMOS implant spans the cell as in the kit's cells, so that a neighbour's pSD joins it without a gap
    cell.box(tech.PSD, -0.07, PSD_Y[0], cell.width + 0.07, PSD_Y[1])

    # pins on the grid
    for pin, (name, what) in PINS.items():
        item = units[name]
        if what == "gate":
            x = item.pad
            dx, dy = PAD_METAL
            box = (x - dx, PAD_Y - dy, x + dx, PAD_Y + dy)
        else:
            box = item.column_box(item.nets().index(item.device.drain))
            x = (box[0] + box[2]) / 2
        # a pad holds the track at PAD_PIN_Y, a drain column the lowest track it crosses
        grid_y = PAD_PIN_Y if what == "gate" else math.ceil(round(box[1] / tech.TRACK_Y, 6)) * tech.TRACK_Y
        if not (box[0] <= x <= box[2] and box[1] <= grid_y <= box[3]) or abs(x / tech.TRACK_X - round(x / tech.TRACK_X)) > 1e-6:
            raise ValueError(f"{NAME}: pin {pin} at {box} holds no routing-grid crossing")
        cell.pin(pin, *box)
        # room for the block router's via and Metal2 landing on the crossing, which the pin's own net may approach
        kx, ky = PIN_KEEPOUT
        router.keep_out(M2, (x - kx, grid_y - ky, x + kx, grid_y + ky), [item.device.gate if what == "gate" else pin])
        kx, ky = PIN_LANDING
        router.keep_out(M2, (x - kx, grid_y - ky, x + kx, grid_y + ky))
    cell.units = units
    return cell, router


def draw_routes(cell, router):
    for layer, key in ((M1, tech.METAL1), (M2, tech.METAL2)):
        for region in router.regions(layer).values():
            cell.layers[key].insert(region)
    for box in router.via_boxes():
        cell.layers[tech.VIA1].insert(box)


def build(schematic=SCHEMATIC):
    # where the nets can't be routed, every gap between blocks widens a step and the cell is placed again
    for slack in SLACKS:
        cell, router = placed(schematic, slack)
        try:
            router.route_all(ROUTE_ORDER)
        except RouteError:
            continue
        draw_routes(cell, router)
        return cell
    raise RouteError(f"{NAME}: no routing with gaps of up to {SLACKS[-1]} um between blocks")


def draw_unit(cell, router, item):
    nmos = item.device.kind == "nmos"
    cell.place(item.device.kind, item.x, item.y, **item.parameters)

    # diffusion columns, and straps from the rail net's columns to their rail; the router ties those of an upper row
    for k, net in enumerate(item.nets()):
        x0, y0, x1, y1 = item.column_box(k)
        router.add(net, M1, (x0, y0, x1, y1))
        router.align(x=(x0 + x1) / 2)
        if item.narrow:
            router.align(y=(y0 + y1) / 2)
        if net == RAILS[item.device.kind] and item.row != "upper":
            strap = (x0, 0, x1, y0 + 0.01) if nmos else (x0, y1 - 0.01, x1, cell.height)
            cell.box(tech.METAL1, *strap)
            router.add(net, M1, strap)

    # gate columns run to a poly bar beside the pad row, and a neck joins the bar to the unit's pad
    bar = N_BAR if nmos else P_BAR
    if item.row == "lower":
        cell.box(tech.GATPOLY, item.riser, item.y + 0.30, item.riser + RISER, bar[1])
    else:
        reach = item.y + (0.30 if item.narrow else item.finger)
        for k in range(item.fingers):
            x0, _, x1, _ = item.gate_box(k)
            if nmos:
                cell.box(tech.GATPOLY, x0, reach - 0.01, x1, bar[1])
            else:
                cell.box(tech.GATPOLY, x0, bar[0], x1, item.y + 0.01)
        first, last = item.gate_box(0), item.gate_box(item.fingers - 1)
        cell.box(tech.GATPOLY, first[0], bar[0], last[2], bar[1])
    x = item.pad
    if nmos:
        cell.box(tech.GATPOLY, x - NECK, bar[0], x + NECK, PAD_Y)
    else:
        cell.box(tech.GATPOLY, x - NECK, PAD_Y, x + NECK, bar[1])
    cell.box(tech.GATPOLY, x - PAD_POLY, PAD_Y - PAD_POLY, x + PAD_POLY, PAD_Y + PAD_POLY)
    cell.contact(x, PAD_Y)
    dx, dy = PAD_METAL
    cell.box(tech.METAL1, x - dx, PAD_Y - dy, x + dx, PAD_Y + dy)
    router.add(item.device.gate, M1, (x - dx, PAD_Y - dy, x + dx, PAD_Y + dy))
    router.align(x=x, y=PAD_Y)
