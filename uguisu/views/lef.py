"""LEF abstracts written from the cell GDS: size from prBoundary, pins from labelled Metal1 and the Metal1, Via1 and
Metal2 joined to it, and the rest of Metal1, Via1 and Metal2 as OBS."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from uguisu import tech
from uguisu.netlist import read_subcircuits

OUTPUTS = {"Y", "Q", "Q_N"}
POWER = {"VDD": "POWER", "VSS": "GROUND"}
SITES = {round(tech.ROW_HEIGHT, 3): "CoreSite", round(2 * tech.ROW_HEIGHT, 3): "uguisu_DoubleSite"}
# sites of the library's own, declared ahead of the macro that stands on them
OWN_SITES = {"uguisu_DoubleSite": 2 * tech.ROW_HEIGHT}


class LefError(ValueError):
    pass


def _region(cell, index):
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _rectangles(region, layer="Metal1"):
    boxes = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise LefError(f"a {layer} shape is not Manhattan near {piece.bbox()}")
            boxes.append(piece.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


def _joined(first, second, vias, start):
    """The Metal1 and Metal2 that START reaches through vias, as two regions."""
    reached_first, reached_second = start.merged(), db.Region()
    while True:
        landing = vias.interacting(reached_first) + vias.interacting(reached_second)
        grown_first = (first.interacting(landing) + reached_first).merged()
        grown_second = second.interacting(landing).merged()
        if grown_first.area() == reached_first.area() and grown_second.area() == reached_second.area():
            return reached_first, reached_second
        reached_first, reached_second = grown_first, grown_second


def abstract(gds, name, ports):
    """Return the LEF MACRO text of cell NAME in GDS, whose labels must be exactly PORTS."""
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(name):
        raise LefError(f"{gds} has no cell {name}")
    cell = layout.cell(name)
    dbu = layout.dbu

    boundary = _region(cell, layout.find_layer(*tech.PR_BOUNDARY))
    if boundary.count() != 1 or not boundary[0].is_box():
        raise LefError(f"{name}: prBoundary must be one rectangle, found {boundary.count()} shapes")
    frame = boundary[0].bbox()
    if frame.left != 0 or frame.bottom != 0:
        raise LefError(f"{name}: prBoundary must start at the origin, not at {frame.p1}")
    width, height = frame.width() * dbu, frame.height() * dbu
    site = SITES.get(round(height, 3))
    if site is None:
        raise LefError(f"{name}: height {height} um fits no site")
    if abs(width / tech.SITE_WIDTH - round(width / tech.SITE_WIDTH)) > 1e-6:
        raise LefError(f"{name}: width {width} um is not a whole number of sites")

    metal = _region(cell, layout.find_layer(*tech.METAL1))
    text_index = layout.find_layer(*tech.METAL1_TEXT)
    labels = {}
    if text_index is not None:
        for shape in cell.each_shape(text_index):
            if shape.is_text():
                labels.setdefault(shape.text_string, []).append(shape.text_pos)
    if set(labels) != set(ports):
        raise LefError(f"{name}: labels {sorted(labels)} differ from the schematic ports {sorted(ports)}")

    # the cell's own Metal2 wiring is part of a pin where Via1 joins it to the pin's Metal1, so that the router
    # can land on it; the rest is obstruction. The cuts are written too, so that the router keeps V1.b to them.
    second = _region(cell, layout.find_layer(*tech.METAL2))
    vias = _region(cell, layout.find_layer(*tech.VIA1))
    pins = {}
    upper = {}
    cuts = {}
    taken = db.Region()
    taken_second = db.Region()
    for port in ports:
        # the two VSS rails of a double-height cell, which the level above joins, carry a label each
        wanted = 2 if port == "VSS" and site in OWN_SITES else 1
        if len(labels[port]) != wanted:
            raise LefError(f"{name}: port {port} is labelled {len(labels[port])} times, not {wanted}")
        touched = db.Region()
        for point in labels[port]:
            piece = metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
            if piece.is_empty():
                raise LefError(f"{name}: label {port} is on no Metal1")
            touched += piece
        touched.merge()
        if port not in POWER:
            touched, upper[port] = _joined(metal, second, vias, touched)
            cuts[port] = vias.interacting(touched) & vias.interacting(upper[port])
        if not (touched & taken).is_empty() or not (upper.get(port, db.Region()) & taken_second).is_empty():
            raise LefError(f"{name}: port {port} shares its metal with another port")
        pins[port] = touched
        taken += touched
        taken_second += upper.get(port, db.Region())
    obstruction = metal - taken
    second = second - taken_second
    loose = vias - sum(cuts.values(), db.Region())

    def rect(box, indent):
        return f"{indent}RECT {box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f} ;"

    lines = [
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {width:.3f} BY {height:.3f} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site} ;",
    ]
    for port in ports:
        lines.append(f"  PIN {port}")
        if port in POWER:
            lines += ["    DIRECTION INOUT ;", f"    USE {POWER[port]} ;", "    SHAPE ABUTMENT ;"]
        else:
            direction = "OUTPUT" if port in OUTPUTS else "INPUT"
            lines += [f"    DIRECTION {direction} ;", "    USE SIGNAL ;"]
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [rect(box, "        ") for box in _rectangles(pins[port])]
        if not upper.get(port, db.Region()).is_empty():
            lines.append("      LAYER Via1 ;")
            lines += [rect(box, "        ") for box in _rectangles(cuts[port], "Via1")]
            lines.append("      LAYER Metal2 ;")
            lines += [rect(box, "        ") for box in _rectangles(upper[port], "Metal2")]
        lines += ["    END", f"  END {port}"]
    if not obstruction.is_empty() or not second.is_empty() or not loose.is_empty():
        lines.append("  OBS")
        for layer, region in (("Metal1", obstruction), ("Via1", loose), ("Metal2", second)):
            if not region.is_empty():
                lines.append(f"    LAYER {layer} ;")
                lines += [rect(box, "      ") for box in _rectangles(region, layer)]
        lines.append("  END")
    lines.append(f"END {name}")
    return "\n".join(lines) + "\n"


def schematic_ports(schematic, name):
    subcircuits = read_subcircuits(Path(schematic).read_text())
    if name not in subcircuits:
        raise LefError(f"{schematic} has no subcircuit {name}")
    return subcircuits[name][0]


def site_definition(site):
    return [
        f"SITE {site}",
        "  CLASS CORE ;",
        "  SYMMETRY X Y ;",
        f"  SIZE {tech.SITE_WIDTH:.2f} BY {OWN_SITES[site]:.2f} ;",
        f"END {site}",
        "",
    ]


def write(gds, schematic, name, out):
    text = abstract(gds, name, schematic_ports(schematic, name))
    header = [
        f"# generated by python -m uguisu.views.lef from {Path(gds).name}; do not edit",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
    ]
    for site in OWN_SITES:
        if f"  SITE {site} ;" in text.splitlines():
            header += site_definition(site)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(header) + text + "END LIBRARY\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uguisu.views.lef", description="write LEF abstracts from GDS")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--schematics", default="cells")
    parser.add_argument("--out", default="lef")
    args = parser.parse_args(argv)
    for name in args.cells:
        out = Path(args.out) / f"{name}.lef"
        write(Path(args.gds) / f"{name}.gds", Path(args.schematics) / f"{name}.spice", name, out)
        print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
