"""A flip-flop of the library beside a kit flip-flop, read from two Liberty files of one corner."""

import argparse
import sys
from pathlib import Path

from uguisu.characterise import kit, liberty

# the delay point of the README and of the Verilog specify blocks
SLEW_NS = 0.0966
LOAD_PF = 0.0234


class CompareError(ValueError):
    pass


def _cell(path, name):
    try:
        library = liberty.parse(Path(path).read_text())
    except (OSError, liberty.LibertyError) as error:
        raise CompareError(f"{path}: {error}") from None
    cells = library.children("cell", name)
    if len(cells) != 1:
        raise CompareError(f"{Path(path).name} has {len(cells)} cells {name}, not one")
    return cells[0]


def _pin(cell, name):
    pins = cell.children("pin", name)
    if len(pins) != 1:
        raise CompareError(f"cell {cell.args[0]} has {len(pins)} pins {name}, not one")
    return pins[0]


def _number(group, name):
    try:
        return float(group.attribute(name))
    except (liberty.LibertyError, ValueError) as error:
        raise CompareError(f"{group.kind} {' '.join(group.args)}: {error}") from None


def _values(table):
    try:
        return [liberty.numbers(row, table.kind) for row in table.complex_values("values")]
    except liberty.LibertyError as error:
        raise CompareError(str(error)) from None


def _index(table, name):
    try:
        return liberty.numbers(table.complex_values(name)[0], f"{table.kind} {name}")
    except liberty.LibertyError as error:
        raise CompareError(str(error)) from None


def _timing(pin, related, kind):
    found = [t for t in pin.children("timing")
             if t.attributes.get("timing_type") == kind and t.attributes.get("related_pin") == related]
    if len(found) != 1:
        raise CompareError(f"pin {pin.args[0]} has {len(found)} {kind} timings from {related}, not one")
    return found[0]


def _table(timing, kind):
    tables = timing.children(kind)
    if len(tables) != 1:
        raise CompareError(f"a {timing.attributes.get('timing_type')} timing has {len(tables)} {kind} tables")
    return tables[0]


def _at_point(table):
    """The table value at the README's point, which lies on the kit's delay grid."""
    slews, loads = _index(table, "index_1"), _index(table, "index_2")
    try:
        i = next(k for k, v in enumerate(slews) if abs(v - SLEW_NS) < 1e-9)
        j = next(k for k, v in enumerate(loads) if abs(v - LOAD_PF) < 1e-9)
    except StopIteration:
        raise CompareError(f"{SLEW_NS} ns and {LOAD_PF} pF are not on the table's grid") from None
    return _values(table)[i][j]


def figures(path, name, clock="CLK", data="D", output="Q"):
    """The compared figures of flip-flop NAME, in ns, fF, um2 and pW."""
    cell = _cell(path, name)
    clock_pin, data_pin, output_pin = _pin(cell, clock), _pin(cell, data), _pin(cell, output)
    arc = _timing(output_pin, clock, "rising_edge")
    found = {"area_um2": _number(cell, "area"), "clock_ff": _number(clock_pin, "capacitance") * 1000,
             "clock_to_q_rise_ns": _at_point(_table(arc, "cell_rise")),
             "clock_to_q_fall_ns": _at_point(_table(arc, "cell_fall")),
             "leakage_pw": _number(cell, "cell_leakage_power")}
    for kind in ("setup", "hold"):
        timing = _timing(data_pin, clock, f"{kind}_rising")
        for edge in ("rise", "fall"):
            found[f"{kind}_{edge}_ns"] = _values(_table(timing, f"{edge}_constraint"))[0][0]
    pulse = _timing(clock_pin, clock, "min_pulse_width")
    for edge, level in (("rise", "high"), ("fall", "low")):
        found[f"pulse_{level}_ns"] = min(v for row in _values(_table(pulse, f"{edge}_constraint")) for v in row)
    return found


ROWS = (
    ("area_um2", "area", "um2"), ("clock_ff", "CLK pin capacitance", "fF"),
    ("clock_to_q_rise_ns", "CLK to Q, Q rising", "ns"), ("clock_to_q_fall_ns", "CLK to Q, Q falling", "ns"),
    ("setup_rise_ns", "setup, D rising", "ns"), ("setup_fall_ns", "setup, D falling", "ns"),
    ("hold_rise_ns", "hold, D rising", "ns"), ("hold_fall_ns", "hold, D falling", "ns"),
    ("pulse_high_ns", "least CLK-high pulse", "ns"), ("pulse_low_ns", "least CLK-low pulse", "ns"),
    ("leakage_pw", "leakage, mean of the states", "pW"),
)


def table(ours, theirs, our_name, their_name, measured=None):
    """The rows of OURS beside THEIRS, the kit's Liberty, with the ratio; with MEASURED, the kit cell's figures as
    the project's characteriser takes them, a second pair of columns."""
    heads = [our_name, f"{their_name}, kit's Liberty", "ratio"]
    if measured is not None:
        heads += [f"{their_name}, project's characteriser", "ratio"]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - figure", *(f"     - {head}" for head in heads)]
    for key, label, unit in ROWS:
        columns = [ours[key], theirs[key], _ratio(ours[key], theirs[key])]
        if measured is not None:
            columns += [measured[key], _ratio(ours[key], measured[key])]
        lines += [f"   * - {label} ({unit})"]
        lines += [f"     - {value:.2f}" if k in (2, 4) else f"     - {value:.4g}" for k, value in enumerate(columns)]
    return "\n".join(lines) + "\n"


def _ratio(ours, theirs):
    return ours / theirs if theirs else float("nan")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uguisu.views.compare", description=__doc__)
    parser.add_argument("--lib", default="lib/uguisu_typ_1p20V_25C.lib")
    parser.add_argument("--cell", default="uguisu_acff_1")
    parser.add_argument("--kit-cell", default="sg13g2_dfrbp_1")
    parser.add_argument("--measured", nargs=2, metavar=("LIB", "CELL"),
                        help="the kit cell as the project's characteriser measured it (make kit-reference)")
    arguments = parser.parse_args(argv)
    try:
        kit_lib = kit.load("ihp-sg13g2").root / kit.KITS["ihp-sg13g2"]["liberty"]
        measured = figures(*arguments.measured) if arguments.measured else None
        text = table(figures(arguments.lib, arguments.cell), figures(kit_lib, arguments.kit_cell),
                     arguments.cell, arguments.kit_cell, measured)
    except (CompareError, kit.KitError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
