"""Folding of schematic transistors into SG13_dev PCell variants, and their placement in diffusion chains."""

import math
from dataclasses import dataclass, field

from uguisu import tech

# a finger narrower than this is drawn by the PCells with contact heads, as a dogbone
NARROW = 0.30
ACTIV_SPACE = 0.21
LVS_TOLERANCE = 0.005


class FoldError(ValueError):
    pass


def fold(width, largest):
    """(fingers, finger width) for a device of WIDTH um with no finger wider than LARGEST.

    Folded fingers are at least NARROW wide and on the 5 nm drawing grid (the PCells draw no contacts in a finger
    under NARROW that is off the 10 nm grid), and the total stays within half a percent of WIDTH, inside the 1 %
    that LVS allows.
    """
    if width <= 0 or largest < 2 * NARROW:
        raise FoldError(f"cannot fold {width} um into fingers of at most {largest} um")
    first = max(1, math.ceil(width / largest - 1e-9))
    for fingers in range(first, first + 20):
        finger = round(round(width / fingers / 0.005) * 0.005, 3)
        if finger > largest + 1e-9:
            continue
        if fingers > 1 and finger < NARROW:
            break
        if abs(finger * fingers - width) <= LVS_TOLERANCE * width + 1e-9:
            return fingers, finger
    raise FoldError(f"no folding of {width} um into fingers of at most {largest} um within {LVS_TOLERANCE:.1%}")


@dataclass
class Unit:
    """One schematic transistor drawn as one PCell variant with ng fingers."""

    device: object
    fingers: int
    finger: float
    columns: list = field(default_factory=list)   # diffusion columns as (x0, x1) of their Metal1, from the Activ origin
    gates: list = field(default_factory=list)     # gate poly as (x0, x1)
    strap: tuple = (0.0, 0.0)                     # Metal1 of a column as (y0, y1)
    activ: tuple = (0.0, 0.0, 0.0, 0.0)
    x: float = 0.0
    y: float = 0.0
    flipped: bool = False
    row: str = "single"        # single, or lower or upper in a stack of dogbones
    riser: float = 0.0         # left edge of the poly that takes a lower gate up past the upper row
    pad: float = 0.0           # x of the gate pad

    @property
    def name(self):
        return self.device.name

    @property
    def narrow(self):
        return self.finger < NARROW

    @property
    def parameters(self):
        return {"w": f"{self.fingers * self.finger:.3f}u", "l": f"{self.device.l:.3f}u", "ng": self.fingers}

    def shapes(self):
        return tech.device(self.device.kind, **self.parameters)

    @property
    def key(self):
        """Units whose end columns are drawn alike may share that diffusion."""
        return ("narrow",) if self.narrow else ("wide", self.finger)

    def nets(self):
        """Net of every diffusion column from left to right."""
        first, second = (self.device.drain, self.device.source) if self.flipped else (self.device.source, self.device.drain)
        return [first if k % 2 == 0 else second for k in range(len(self.columns))]

    def column_box(self, k):
        x0, x1 = self.columns[k]
        return (self.x + x0, self.y + self.strap[0], self.x + x1, self.y + self.strap[1])

    def gate_box(self, k):
        x0, x1 = self.gates[k]
        return (self.x + x0, self.y, self.x + x1, self.y + self.finger)

    @property
    def left(self):
        return self.x + self.activ[0]

    @property
    def right(self):
        return self.x + self.activ[2]


def unit(device, largest):
    fingers, finger = (1, device.w) if device.w < NARROW else fold(device.w, largest)
    if fingers == 1 and abs(round(finger, 2) - finger) > 1e-9 and finger < NARROW:
        raise FoldError(f"{device.name}: a {finger} um dogbone is off the 10 nm grid")
    made = Unit(device, fingers, finger)
    shapes = made.shapes()

    def boxes(layer):
        region = shapes[layer].merged()
        return sorted((b.bbox() for b in region.each()), key=lambda b: b.left)

    columns = boxes(tech.METAL1)
    gates = boxes(tech.GATPOLY)
    if len(columns) != fingers + 1 or len(gates) != fingers:
        raise FoldError(f"{device.name}: the PCell drew {len(columns)} columns and {len(gates)} gates for {fingers} fingers")
    made.columns = [(b.left * tech.DBU, b.right * tech.DBU) for b in columns]
    made.gates = [(b.left * tech.DBU, b.right * tech.DBU) for b in gates]
    made.strap = (columns[0].bottom * tech.DBU, columns[0].top * tech.DBU)
    activ = shapes[tech.ACTIV].merged().bbox()
    made.activ = (activ.left * tech.DBU, activ.bottom * tech.DBU, activ.right * tech.DBU, activ.top * tech.DBU)
    return made


def _turn(item, wanted):
    """Turn ITEM so that the net at its chosen end is one of WANTED, where it can."""
    item.flipped = False
    if wanted(item):
        return
    item.flipped = True
    if not wanted(item):
        item.flipped = False


def chain(units, x, y, narrow_y=None):
    """Place UNITS left to right from x, sharing a diffusion column wherever two neighbours meet on one net.

    Each unit is turned so that its first column takes the net that its left neighbour ends on, and the first unit
    so that it ends on a net of the second. Dogbones sit at NARROW_Y where it is given.
    Returns the x just past the last Activ.
    """
    previous = None
    for index, item in enumerate(units):
        item.y = narrow_y if item.narrow and narrow_y is not None else y
        if previous is None:
            after = units[index + 1].device if index + 1 < len(units) else None
            _turn(item, lambda u: after is None or u.nets()[-1] in (after.drain, after.source))
            item.x = x - item.activ[0]
        else:
            end = previous.nets()[-1]
            _turn(item, lambda u: u.nets()[0] == end)
            if item.nets()[0] == end and item.key == previous.key:
                item.x = previous.x + previous.columns[-1][0] - item.columns[0][0]
            else:
                item.x = previous.right + ACTIV_SPACE - item.activ[0]
        previous = item
    return previous.right


RISER = 0.13
GATE_TO_ACTIV = 0.07


def stack(lower, uppers, x, y_lower, y_upper):
    """Place a stack of dogbone rows from x: the LOWER chain, and the UPPER chains above it.

    Every lower gate reaches the pad row through a poly riser at one end of its gate, and the upper chains leave
    each riser a gap. Of the choices of riser ends, the one with the shortest stack is kept.
    Returns the x just past the stack.
    """
    best = None
    for choice in range(2 ** len(lower)):
        chain(lower, x, y_lower)
        risers = []
        for k, item in enumerate(lower):
            g0, g1 = item.gates[0]
            risers.append(round(item.x + (g1 - RISER if choice >> k & 1 else g0), 3))
        starts = []
        cursor = x
        for members in uppers:
            start = cursor
            while True:
                chain(members, start, y_upper)
                span = (members[0].left - GATE_TO_ACTIV, members[-1].right + GATE_TO_ACTIV)
                # a riser that only touches the span within rounding is clear of it, or the chain would never settle
                hit = [r for r in risers if r < span[1] - 1e-9 and r + RISER > span[0] + 1e-9]
                if not hit:
                    break
                start = max(hit) + RISER + GATE_TO_ACTIV
            starts.append(start)
            cursor = members[-1].right + ACTIV_SPACE
        end = max(cursor - ACTIV_SPACE, lower[-1].right)
        if best is None or end < best[0] - 1e-9:
            best = (end, risers, starts)
    end, risers, starts = best
    chain(lower, x, y_lower)
    for item, riser in zip(lower, risers):
        item.row, item.riser = "lower", riser
    for members, start in zip(uppers, starts):
        chain(members, start, y_upper)
        for item in members:
            item.row = "upper"
    return end
