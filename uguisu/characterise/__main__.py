import argparse
import sys
from pathlib import Path

from uguisu.characterise import config, kit, run


def _area(text):
    name, _, value = text.partition("=")
    try:
        return name, float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not CELL=UM2") from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m uguisu.characterise",
                                     description="Characterise the library's cells with ngspice and write Liberty.")
    parser.add_argument("config", nargs="?", default="signoff/uguisu.toml")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the schematics instead of the extracted netlists (while no layout exists)")
    parser.add_argument("--schematic-cell", action="append", default=[], metavar="CELL",
                        help="simulate this cell's schematic, the others' extracted netlists (repeatable)")
    parser.add_argument("--area", action="append", type=_area, default=[], metavar="CELL=UM2",
                        help="area of a cell that has no LEF yet")
    parser.add_argument("--corner", action="append", help="only this corner (repeatable)")
    parser.add_argument("--cell", action="append", help="only this cell of the configuration (repeatable)")
    parser.add_argument("--reference", action="store_true",
                        help="every run at a largest step equal to its print step and to its full length, as the "
                             "reference set under tests/cases/reference_lib is made")
    parser.add_argument("--workers", type=int, help="parallel ngspice runs (default: one on each CPU that the "
                                                    "process may use)")
    parser.add_argument("--out", help="folder for the Liberty files (default: the paths of the configuration)")
    arguments = parser.parse_args(argv)

    command = " ".join(["python -m uguisu.characterise", *argv])
    start = run.clock()
    notes, costs = [], {}
    try:
        workers = run.worker_count(arguments.workers)
        lib = config.read(arguments.config, Path.cwd())
        if arguments.cell:
            lib = config.only(lib, arguments.cell)
        texts = run.characterise(kit.load(lib.kit), lib, Path.cwd(),
                                 source="schematic" if arguments.schematic else "extracted",
                                 areas=dict(arguments.area), corners=arguments.corner,
                                 workers=workers, out=arguments.out, command=command, notes=notes,
                                 schematic_cells=tuple(arguments.schematic_cell), costs=costs,
                                 reference=arguments.reference)
    except run.FAILURES as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    run.write(texts)
    timing = run.measured(*start)
    for note in notes:
        print(f"characterise: note: {note}")
    for path in texts:
        print(f"wrote {path.relative_to(Path.cwd())}")
    for (corner, cell), seconds in costs.items():
        print(f"characterise: ngspice CPU {seconds:.1f} s, {cell} at {corner}")
    print(f"characterise: {len(texts)} corners, {len(lib.cells)} cells, wall {timing.wall_s:.1f} s, "
          f"CPU {timing.cpu_s:.1f} s, {workers} workers on {timing.cores} CPUs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
