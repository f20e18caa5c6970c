"""Verilog models of the library's cells, written from the typical Liberty."""

import argparse
import sys
from pathlib import Path

from uguisu.characterise import config, liberty, logic

# the table point of every specify delay: the second input transition and the second load of the kit's grid
SLEW_NS = 0.0966
LOAD_PF = 0.0234


class VerilogError(ValueError):
    pass


def typical_corner(lib):
    found = [c for c in lib.corners if c.process == "tt"]
    if len(found) != 1:
        raise VerilogError(f"{lib.config} has {len(found)} typical (tt) corners, not one")
    return found[0]


def _index(table, library, n):
    own = [args for key, args in table.complex if key == f"index_{n}"]
    if own:
        return liberty.numbers(own[0][0], f"{table.kind} index_{n}")
    template = [g for g in library.groups if g.args[:1] == table.args[:1] and g.kind.endswith("template")]
    if len(template) != 1:
        raise VerilogError(f"{table.kind} (line {table.line}) has no index_{n} and no template {table.args}")
    return liberty.numbers(template[0].complex_values(f"index_{n}")[0], f"template index_{n}")


def table_value(table, library):
    """The table's value at the stated point, which must be on its grid."""
    slews, loads = _index(table, library, 1), _index(table, library, 2)
    values = liberty.table(table, len(slews), len(loads))
    for what, grid, value in (("input transition", slews, SLEW_NS), ("load", loads, LOAD_PF)):
        if not any(abs(v - value) <= 1e-9 * max(1.0, value) for v in grid):
            raise VerilogError(f"{table.kind} (line {table.line}) has no {what} {value} on its grid")
    i = min(range(len(slews)), key=lambda k: abs(slews[k] - SLEW_NS))
    j = min(range(len(loads)), key=lambda k: abs(loads[k] - LOAD_PF))
    return values[i][j]


def path_delays(output_pin, library):
    """Rise and fall specify delays in ns for each related pin, the greatest of its arcs' tables.

    Verilog takes the rise delay for 0 to 1, 0 to z and z to 1, and the fall delay for the others.
    """
    found = {}
    for timing in output_pin.children("timing"):
        pin = timing.attribute("related_pin")
        kind = timing.attributes.get("timing_type", "combinational")
        if kind not in ("combinational", "three_state_enable", "three_state_disable"):
            raise VerilogError(f"pin {output_pin.args[0]}: timing_type {kind} is not modelled")
        for table in timing.groups:
            if table.kind in ("cell_rise", "cell_fall"):
                key = (kind, table.kind[5:])
                if key in found.setdefault(pin, {}):
                    raise VerilogError(f"pin {output_pin.args[0]}: two {table.kind} tables of {kind} from {pin}")
                found[pin][key] = table_value(table, library)
    delays = {}
    for pin, tables in found.items():
        row = []
        for edge in ("rise", "fall"):
            values = [value for (kind, table), value in tables.items() if table == edge]
            if not values:
                raise VerilogError(f"pin {output_pin.args[0]}: no cell_{edge} table from {pin}")
            row.append(max(values))
        delays[pin] = row
    return delays


def module_text(cell, group, library, command, source):
    pins = {p.args[0]: p for p in group.children("pin")}
    expected = [p for p in cell.ports if p not in config.SUPPLIES]
    if sorted(pins) != sorted(expected):
        raise VerilogError(f"{cell.name}: Liberty pins {' '.join(sorted(pins))}, ports {' '.join(expected)}")
    outputs = [name for name, pin in pins.items() if pin.attribute("direction") == "output"]
    if outputs != [cell.output]:
        raise VerilogError(f"{cell.name}: outputs {outputs} in Liberty, {cell.output} in the configuration")
    out = pins[cell.output]
    function = logic.parse(out.attribute("function"))
    enable = out.attributes.get("three_state")
    lines = [
        f"// {cell.name}: written by {command} from {source}; specify delays at {SLEW_NS} ns input transition "
        f"and {LOAD_PF} pF load",
        "`timescale 1ns / 1ps",
        "`celldefine",
        f"module {cell.name} ({', '.join(expected)});",
    ]
    lines += [f"  input {p};" for p in expected if p != cell.output]
    lines += [f"  output {cell.output};", ""]
    if enable is None:
        lines.append(f"  assign {cell.output} = {logic.to_verilog(function)};")
    else:
        lines.append(f"  assign {cell.output} = {logic.to_verilog(logic.parse(enable))} ? 1'bz : "
                     f"{logic.to_verilog(function)};")
    delays = path_delays(out, library)
    if delays:
        lines += ["", "  specify"]
        for pin in expected:
            if pin in delays:
                values = ", ".join(liberty.number(v) for v in delays[pin])
                lines.append(f"    ({pin} => {cell.output}) = ({values});")
        lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def verilog_texts(lib, root, command, lib_dir=None, out="verilog"):
    """Verilog text of every cell by output path, from the typical Liberty of the configuration or of LIB_DIR."""
    corner = typical_corner(lib)
    source = str(Path(lib_dir) / Path(corner.lib).name) if lib_dir else corner.lib
    path = Path(root) / source
    if not path.is_file():
        raise VerilogError(f"no Liberty {source}; characterise first")
    try:
        library = liberty.parse(path.read_text())
    except liberty.LibertyError as error:
        raise VerilogError(f"{source}: {error}") from None
    texts = {}
    for cell in lib.cells:
        groups = library.children("cell", cell.name)
        if len(groups) != 1:
            raise VerilogError(f"{source} has {len(groups)} cells {cell.name}, not one")
        try:
            text = module_text(cell, groups[0], library, command, source)
        except (liberty.LibertyError, logic.ExpressionError) as error:
            raise VerilogError(f"{source}, {cell.name}: {error}") from None
        texts[Path(root) / out / f"{cell.name}.v"] = text
    return texts


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m uguisu.views.verilog",
                                     description="Write verilog/CELL.v for every cell from the typical Liberty.")
    parser.add_argument("config", nargs="?", default="signoff/uguisu.toml")
    parser.add_argument("--lib-dir", help="folder of the Liberty files (default: the paths of the configuration)")
    parser.add_argument("--out", default="verilog", help="folder for the models")
    arguments = parser.parse_args(argv)
    command = " ".join(["python -m uguisu.views.verilog", *argv])
    try:
        lib = config.read(arguments.config, Path.cwd())
        texts = verilog_texts(lib, Path.cwd(), command, arguments.lib_dir, arguments.out)
    except (config.ConfigError, VerilogError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {path.relative_to(Path.cwd())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
