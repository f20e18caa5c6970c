import argparse
import sys

from uguisu.cells import uguisu_acff_1, uguisu_clocked_half_c_1, uguisu_half_c_1

GENERATORS = {module.NAME: module for module in (uguisu_half_c_1, uguisu_clocked_half_c_1, uguisu_acff_1)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uguisu.cells", description="write the cell layouts")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", help="default: every cell")
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in GENERATORS]
    if unknown:
        parser.error(f"no generator for {', '.join(unknown)}")
    for name in args.cells or GENERATORS:
        path = GENERATORS[name].build().write(args.out)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
