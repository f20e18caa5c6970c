"""Critical-pair spacing bench: the distance between the drains that one strike on two storage nodes of a latch
hits, and whether those drains share an NWell, measured on the cell's GDS.

Every pair of storage nodes of each latch is measured in both held states. A node that holds 1 is struck at its
NMOS drains and a node that holds 0 at its PMOS drains, and a pair's spacing is the least edge-to-edge distance
between a struck diffusion of one node and one of the other. The nodes are named by the schematic: devices and
nets are extracted with klayout.db and matched to the schematic by its netlist comparer, and a layout that does
not match fails the bench.

A pair shares a well when both struck drains are PMOS drains in one connected NWell, on the cell alone or with
sg13g2_fill_1 abutting both sides of every row. Two struck NMOS drains lie in p-wells that meet in the common
substrate, so their separation is reported as a distance and is never counted as sharing a well.
"""

import argparse
import itertools
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from uguisu import netlist, tech
from uguisu.studies import bench

GDS_FOLDER = Path("build/gds")
SCHEMATIC_FOLDER = Path("cells")
SCRATCH = Path("build/studies/pair_spacing")
FILLER = "sg13g2_fill_1"
KIT_CELLS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_BOUNDARY = (189, 4)
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
KINDS = ("nmos", "pmos")

# the DICE ACFF's rows name its figures bare, and every other cell's figures carry its bench prefix
BARE = {"uguisu_dice_acff_1"}

# Folding rounds each finger's W to the grid, so W is compared within 1 %, as the size tests do.
W_RELATIVE = 0.01
W_ABSOLUTE_UM = 0.01
L_ABSOLUTE_UM = 0.001
# storage nets named in the error message of a layout that does not match
SHOWN = 12


@dataclass(frozen=True)
class Case:
    first: str
    second: str
    q: int
    kinds: tuple
    spacing_um: float
    # the wells each struck drain lies in, on the cell alone and with fillers; empty for NMOS drains
    wells_alone: tuple
    wells_filled: tuple

    @property
    def shared_alone(self):
        return self._shared(self.wells_alone)

    @property
    def shared_filled(self):
        return self._shared(self.wells_filled)

    def _shared(self, wells):
        if self.kinds != ("pmos", "pmos"):
            return False
        return bool(set(wells[0]) & set(wells[1]))

    @property
    def figure(self):
        return f"spacing_{self.first.lower()}_{self.second.lower()}_q{self.q}_um"


def prefix(cell):
    return "" if cell in BARE else f"{bench.cell_facts(cell)['figure']}_"


def latches(cell, storage):
    """The node tuples of each latch of CELL, the latch that holds while CLK = 1 first.

    STORAGE is the schematic's list of storage nodes, which must be exactly the latches' nodes.
    """
    facts = bench.cell_facts(cell)
    found = [tuple(nodes) for _, nodes in sorted(facts["held"].items(), reverse=True)]
    listed = sorted(node for nodes in found for node in nodes)
    if listed != sorted(storage):
        raise bench.BenchError(f"the schematic of {cell} has storage nodes {', '.join(sorted(storage))}, "
                               f"but its latches hold {', '.join(listed)}")
    return found


def struck_kind(value):
    """A node holding 1 loses charge through an NMOS drain and one holding 0 gains it through a PMOS drain."""
    return "nmos" if value else "pmos"


# layout

def read_layout(path, cell):
    path = Path(path)
    if not path.is_file():
        raise bench.BenchError(f"no GDS {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise bench.BenchError(f"{path} is not a readable layout: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise bench.BenchError(f"{path} holds no cell {cell}")
    if top.bbox().empty():
        raise bench.BenchError(f"cell {cell} in {path} is empty")
    return layout, top


@dataclass
class Extraction:
    lvs: db.LayoutVsSchematic
    # source and drain diffusion of each kind, as the device extraction cuts it between the gates
    diffusion: dict


def extract(layout, top):
    """Devices and nets of TOP, flat, with the kit's derivations for sg13_lv_nmos and sg13_lv_pmos."""
    lvs = db.LayoutVsSchematic(db.RecursiveShapeIterator(layout, top, []))

    def drawn(key, name):
        return lvs.make_layer(layout.layer(*key), name)

    activ = drawn(tech.ACTIV, "activ")
    poly = drawn(tech.GATPOLY, "poly")
    cont = drawn(tech.CONT, "cont")
    metal1 = drawn(tech.METAL1, "metal1")
    via1 = drawn(tech.VIA1, "via1")
    metal2 = drawn(tech.METAL2, "metal2")
    psd = drawn(tech.PSD, "psd")
    nwell = drawn(tech.NWELL, "nwell")
    labels1 = lvs.make_text_layer(layout.layer(*tech.METAL1_TEXT), "metal1_text")
    labels2 = lvs.make_text_layer(layout.layer(*tech.METAL2_TEXT), "metal2_text")

    # wells, diffusion, gates and taps
    pwell = db.Region(top.bbox()) - nwell
    nactiv = activ - psd
    pactiv = activ & psd
    gate = poly & activ
    ngate = (nactiv & gate) - nwell
    pgate = (pactiv & gate) & nwell
    nsd = (nactiv - nwell).interacting(ngate) - ngate
    psd_fet = (pactiv & nwell).interacting(pgate) - pgate
    ntap = (nactiv & nwell) - poly
    ptap = (pactiv & pwell) - poly
    # a source butted against a tap reaches it through the silicide
    nsd_butted = (nsd.edges() & ptap.edges()).extended(0, 0, 1, 1, False)
    psd_butted = (psd_fet.edges() & ntap.edges()).extended(0, 0, 1, 1, False)
    derived = {"pwell": pwell, "ngate": ngate, "pgate": pgate, "nsd": nsd, "psd_fet": psd_fet, "ntap": ntap,
               "ptap": ptap, "nsd_butted": nsd_butted, "psd_butted": psd_butted}
    for name, region in derived.items():
        lvs.register(region, name)

    # devices
    lvs.extract_devices(db.DeviceExtractorMOS4Transistor(MODELS["nmos"]),
                        {"SD": nsd, "G": ngate, "P": poly, "W": pwell})
    lvs.extract_devices(db.DeviceExtractorMOS4Transistor(MODELS["pmos"]),
                        {"SD": psd_fet, "G": pgate, "P": poly, "W": nwell})

    # connectivity
    for region in (pwell, nwell, ntap, ptap, nsd, psd_fet, nsd_butted, psd_butted, poly, cont, metal1, via1, metal2):
        lvs.connect(region)
    for lower, upper in ((pwell, ptap), (nwell, ntap), (ntap, cont), (ptap, cont), (poly, cont), (nsd, cont),
                         (psd_fet, cont), (nsd, nsd_butted), (nsd_butted, ptap), (psd_fet, psd_butted),
                         (psd_butted, ntap), (cont, metal1), (metal1, via1), (via1, metal2)):
        lvs.connect(lower, upper)
    lvs.connect(metal1, labels1)
    lvs.connect(metal2, labels2)
    lvs.extract_netlist()

    extracted = lvs.netlist()
    extracted.make_top_level_pins()
    extracted.combine_devices()
    extracted.purge()
    return Extraction(lvs, {"nmos": nsd, "pmos": psd_fet})


# schematic and comparison

def read_schematic(path, cell):
    """The schematic of CELL as a klayout.db netlist, and its storage nodes."""
    path = Path(path)
    if not path.is_file():
        raise bench.BenchError(f"no schematic {path}")
    try:
        subcircuits = netlist.read_subcircuits(path.read_text())
        devices = netlist.transistors(subcircuits, cell)
        storage = netlist.storage_nodes(subcircuits, cell)
    except netlist.NetlistError as error:
        raise bench.BenchError(f"{path}: {error}") from None
    unknown = sorted({device.model for device in devices} - set(MODELS.values()))
    if unknown:
        raise bench.BenchError(f"{path}: the bench extracts no {', '.join(unknown)}")

    reference = db.Netlist()
    circuit = db.Circuit()
    circuit.name = cell
    reference.add(circuit)
    classes = {}
    for model in MODELS.values():
        device_class = db.DeviceClassMOS4Transistor()
        device_class.name = model
        reference.add(device_class)
        classes[model] = device_class
    nets = {}

    def net(name):
        if name not in nets:
            nets[name] = circuit.create_net(name)
        return nets[name]

    for port in subcircuits[cell][0]:
        circuit.connect_pin(circuit.create_pin(port), net(port))
    for device in devices:
        placed = circuit.create_device(classes[device.model], device.name)
        for terminal, name in (("D", device.drain), ("G", device.gate), ("S", device.source), ("B", device.body)):
            placed.connect_terminal(terminal, net(name))
        placed.set_parameter("W", device.w)
        placed.set_parameter("L", device.l)
    reference.combine_devices()
    return reference, storage


def tolerate(netlists):
    for found in netlists:
        for device_class in found.each_device_class():
            device_class.equal_parameters = (
                db.EqualDeviceParameters(device_class.parameter_id("W"), W_ABSOLUTE_UM, W_RELATIVE)
                + db.EqualDeviceParameters(device_class.parameter_id("L"), L_ABSOLUTE_UM, 0.0))


def status_name(status):
    names = {db.NetlistCrossReference.Match: "match", db.NetlistCrossReference.MatchWithWarning: "ambiguous",
             db.NetlistCrossReference.Mismatch: "mismatch", db.NetlistCrossReference.NoMatch: "no match",
             db.NetlistCrossReference.Skipped: "skipped"}
    return names.get(status, "no status")


def matched_nets(extraction, reference, cell, nodes):
    """The layout net of each of NODES, from a comparison of the whole layout with the schematic.

    A layout that does not match, or a node whose net was matched only by a guess, raises BenchError.
    """
    lvs = extraction.lvs
    tolerate([lvs.netlist(), reference])
    lvs.reference = reference
    matched = lvs.compare(db.NetlistComparer())
    xref = lvs.xref()
    pairs = [pair for pair in xref.each_circuit_pair() if pair.second() and pair.second().name == cell]
    if len(pairs) != 1 or not pair_found(pairs[0]):
        raise bench.BenchError(f"the layout holds no circuit that pairs with the schematic's {cell}")
    statuses = {}
    for net_pair in xref.each_net_pair(pairs[0]):
        schematic_net, layout_net = net_pair.second(), net_pair.first()
        if schematic_net is not None:
            statuses[schematic_net.name] = (layout_net, net_pair.status())
    if not matched:
        wrong = [f"{name} ({status_name(status)})" for name, (_, status) in sorted(statuses.items())
                 if status != db.NetlistCrossReference.Match]
        devices = sum(1 for pair in xref.each_device_pair(pairs[0])
                      if pair.status() != db.NetlistCrossReference.Match)
        shown = ", ".join(wrong[:SHOWN]) + (" ..." if len(wrong) > SHOWN else "")
        raise bench.BenchError(f"the layout of {cell} does not match its schematic, with {devices} of its devices "
                               f"and {len(wrong)} of its nets unmatched or in doubt{': ' + shown if wrong else ''}")
    found = {}
    for node in nodes:
        layout_net, status = statuses.get(node, (None, None))
        if layout_net is None or status != db.NetlistCrossReference.Match:
            raise bench.BenchError(f"storage node {node} of {cell} has no certain layout net "
                                   f"({status_name(status)})")
        found[node] = layout_net
    return found


def pair_found(pair):
    return pair.first() is not None and pair.second() is not None


def node_diffusion(extraction, net):
    """The NMOS and PMOS source and drain diffusion on a layout net."""
    return {kind: extraction.lvs.shapes_of_net(net, extraction.diffusion[kind], True) for kind in KINDS}


# wells

def row_boundary(top):
    """The cell's prBoundary as a box, and its number of rows."""
    layout = top.layout()
    boundary = db.Region(top.begin_shapes_rec(layout.layer(*tech.PR_BOUNDARY)))
    if boundary.is_empty():
        raise bench.BenchError(f"cell {top.name} has no prBoundary {tech.PR_BOUNDARY[0]}/{tech.PR_BOUNDARY[1]}")
    box = boundary.bbox()
    rows = box.height() * layout.dbu / tech.ROW_HEIGHT
    if round(rows) < 1 or abs(rows - round(rows)) * tech.ROW_HEIGHT > layout.dbu / 2:
        raise bench.BenchError(f"cell {top.name} is {box.height() * layout.dbu:g} um high, no whole number of "
                               f"{tech.ROW_HEIGHT} um rows")
    return box, round(rows)


def filled(top, out):
    """The cell placed with FILLER abutting both sides of every row in a scratch layout, which is written to
    OUT; returns the scratch layout's NWell in the cell's frame.

    Rows alternate from the bottom, the first upright and the next mirrored, as placement puts the kit's rows.
    """
    scratch, filler = read_layout(tech.kit_root() / KIT_CELLS, FILLER)
    layout = top.layout()
    if abs(scratch.dbu - layout.dbu) > 1e-12:
        raise bench.BenchError(f"the kit's database unit {scratch.dbu} differs from the cell's {layout.dbu}")
    kit_boundary = db.Region(filler.begin_shapes_rec(scratch.layer(*KIT_BOUNDARY))).bbox()
    if kit_boundary.empty():
        raise bench.BenchError(f"{FILLER} has no boundary {KIT_BOUNDARY[0]}/{KIT_BOUNDARY[1]}")

    box, rows = row_boundary(top)
    placed = scratch.create_cell(top.name)
    placed.copy_tree(top)
    whole = scratch.create_cell(f"{top.name}_filled")
    whole.insert(db.CellInstArray(placed.cell_index(), db.Trans()))
    row_height = tech.um(tech.ROW_HEIGHT)
    for row in range(rows):
        for x in (box.left - kit_boundary.right, box.right - kit_boundary.left):
            if row % 2 == 0:
                where = db.Trans(0, False, x, box.bottom + row * row_height - kit_boundary.bottom)
            else:
                where = db.Trans(0, True, x, box.bottom + (row + 1) * row_height + kit_boundary.bottom)
            whole.insert(db.CellInstArray(filler.cell_index(), where))

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(whole.cell_index())
    scratch.write(str(out / f"{top.name}_filled.gds"), options)
    # merged here, because a region read through a layout's shapes is empty once the layout is gone
    return db.Region(whole.begin_shapes_rec(scratch.layer(*tech.NWELL))).merged()


def drawn_nwell(top):
    """The cell's own NWell as drawn; the extraction's NWell layer also holds the PMOS bulk terminals."""
    return db.Region(top.begin_shapes_rec(top.layout().layer(*tech.NWELL)))


def wells_of(nwell):
    """Each connected NWell as a region of its own."""
    return [db.Region(polygon) for polygon in nwell.merged().each()]


def well_indexes(wells, region):
    return tuple(k for k, well in enumerate(wells) if not well.interacting(region).is_empty())


# spacing

def point_segment(point, start, end):
    dx, dy = end[0] - start[0], end[1] - start[1]
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point[0] - start[0]) * dx + (point[1] - start[1]) * dy) / length))
    return math.hypot(point[0] - start[0] - t * dx, point[1] - start[1] - t * dy)


def polygon_distance(first, second):
    """Least distance between two polygons in database units, 0 where they touch or overlap."""
    if not db.Region(first).interacting(db.Region(second)).is_empty():
        return 0.0
    edges = [[((e.p1.x, e.p1.y), (e.p2.x, e.p2.y)) for e in polygon.each_edge()] for polygon in (first, second)]
    best = math.inf
    for a in edges[0]:
        for b in edges[1]:
            best = min(best, point_segment(a[0], *b), point_segment(a[1], *b),
                       point_segment(b[0], *a), point_segment(b[1], *a))
    return best


def region_distance(first, second):
    return min(polygon_distance(a, b) for a in first.each() for b in second.each())


def measure_cases(cell, nodes, diffusion, wells, dbu):
    """Every pair of NODES (a list of latches) in both held states.

    DIFFUSION maps each node to its NMOS and PMOS diffusion regions, and WELLS maps "alone" and "filled" to the
    list of connected NWells. A node without a diffusion of the kind that its held value is struck at raises
    BenchError.
    """
    found = []
    for latch in nodes:
        for q in (0, 1):
            values = bench.states(cell, q)
            for first, second in itertools.combinations(latch, 2):
                kinds = tuple(struck_kind(values[node]) for node in (first, second))
                struck = []
                for node, kind in zip((first, second), kinds):
                    region = diffusion[node][kind]
                    if region.is_empty():
                        raise bench.BenchError(f"{node} of {cell} holds {values[node]} with Q = {q} but has no "
                                               f"{kind} drain to strike")
                    struck.append(region)
                spacing = round(region_distance(*struck) * dbu, 4)
                placed = {key: tuple(well_indexes(found_wells, region) if kind == "pmos" else ()
                                     for kind, region in zip(kinds, struck))
                          for key, found_wells in wells.items()}
                found.append(Case(first, second, q, kinds, spacing, placed["alone"], placed["filled"]))
    return found


def figures(cell, cases):
    if not cases:
        raise bench.BenchError(f"{cell} has no pair of storage nodes to measure")
    lead = prefix(cell)
    alone = sum(case.shared_alone for case in cases)
    with_fill = sum(case.shared_filled for case in cases)
    found = {f"{lead}min_spacing_um": min(case.spacing_um for case in cases),
             f"{lead}pairs_sharing_a_well": max(alone, with_fill),
             f"{lead}pairs_sharing_a_well_alone": alone,
             f"{lead}pairs_sharing_a_well_filled": with_fill}
    found.update({f"{lead}{case.figure}": case.spacing_um for case in cases})
    return found


def describe(case):
    def where(kind, wells):
        return "substrate" if kind == "nmos" else "well " + "+".join(str(k) for k in wells)

    places = ", ".join(f"{node} {kind} in {where(kind, alone)} alone and {where(kind, filled)} filled"
                       for node, kind, alone, filled in zip((case.first, case.second), case.kinds,
                                                            case.wells_alone, case.wells_filled))
    shared = " (shares a well)" if case.shared_alone or case.shared_filled else ""
    return f"{case.first} {case.second} Q = {case.q}: {case.spacing_um:.4f} um, {places}{shared}"


def measure(cell, gds, schematic, out):
    """Figures of CELL from its GDS and schematic, and the cases they come from."""
    bench.cell_facts(cell)
    reference, storage = read_schematic(schematic, cell)
    nodes = latches(cell, storage)
    layout, top = read_layout(gds, cell)
    extraction = extract(layout, top)
    nets = matched_nets(extraction, reference, cell, storage)
    diffusion = {node: node_diffusion(extraction, net) for node, net in nets.items()}
    try:
        filled_nwell = filled(top, out)
    except tech.KitError as error:
        raise bench.BenchError(str(error)) from None
    wells = {"alone": wells_of(drawn_nwell(top)), "filled": wells_of(filled_nwell)}
    cases = measure_cases(cell, nodes, diffusion, wells, layout.dbu)
    return figures(cell, cases), cases


def scratch_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) / "pair_spacing" if folder else SCRATCH


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uguisu.studies.pair_spacing", description=__doc__)
    parser.add_argument("cells", nargs="+", metavar="cell")
    parser.add_argument("--gds", action="append", type=Path,
                        help="layout of each cell, in the order of the cells (default build/gds/CELL.gds)")
    parser.add_argument("--schematic", action="append", type=Path,
                        help="schematic of each cell, in the order of the cells (default cells/CELL.spice)")
    parser.add_argument("--out", type=Path, help="scratch folder (default $SIGNOFF_DIR/pair_spacing, else "
                                                 f"{SCRATCH})")
    arguments = parser.parse_args(argv)
    for option, given in (("--gds", arguments.gds), ("--schematic", arguments.schematic)):
        if given is not None and len(given) != len(arguments.cells):
            parser.error(f"{option} is given {len(given)} times for {len(arguments.cells)} cells")
    out = arguments.out or scratch_folder()

    found, failed = {}, False
    for k, cell in enumerate(arguments.cells):
        gds = arguments.gds[k] if arguments.gds else GDS_FOLDER / f"{cell}.gds"
        schematic = arguments.schematic[k] if arguments.schematic else SCHEMATIC_FOLDER / f"{cell}.spice"
        try:
            figures_of_cell, cases = measure(cell, gds, schematic, out)
        except bench.BenchError as error:
            print(f"pair_spacing: {cell}: {error}", file=sys.stderr)
            failed = True
            continue
        for case in cases:
            print(f"pair_spacing: {cell}: {describe(case)}", file=sys.stderr)
        found.update(figures_of_cell)
    bench.report(found)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
