import argparse
import sys

from uguisu.cells import uguisu_acff_1, uguisu_clocked_half_c_1, uguisu_dice_acff_1, uguisu_half_c_1

GENERATORS = {module.NAME: module for module in (uguisu_half_c_1, uguisu_clocked_half_c_1, uguisu_acff_1)}
# The DICE ACFF is written only when named: its rows do not route yet, so it has no committed views, and the
# checks that run over GENERATORS would fail on it.
NAMED_ONLY = {module.NAME: module for module in (uguisu_dice_acff_1,)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uguisu.cells", description="write the cell layouts")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", help="default: every cell")
    args = parser.parse_args(argv)
    known = {**GENERATORS, **NAMED_ONLY}
    unknown = [name for name in args.cells if name not in known]
    if unknown:
        parser.error(f"no generator for {', '.join(unknown)}")
    for name in args.cells or GENERATORS:
        path = known[name].build().write(args.out)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
