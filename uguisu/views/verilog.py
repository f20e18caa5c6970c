"""Verilog models of the library's cells, written from the typical Liberty."""

import argparse
import sys
from pathlib import Path

from uguisu.characterise import config, liberty, logic

# the table point of every specify delay: the second input transition and the second load of the kit's grid
SLEW_NS = 0.0966
LOAD_PF = 0.0234
# the point of every setup, hold and pulse width: the first data and clock transition of the constraint grid
CONSTRAINT_SLEW_NS = 0.0186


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


def _position(table, grid, value, what):
    found = [k for k, v in enumerate(grid) if abs(v - value) <= 1e-9 * max(1.0, value)]
    if not found:
        raise VerilogError(f"{table.kind} (line {table.line}) has no {what} {value} on its grid")
    return found[0]


def table_value(table, library, first=SLEW_NS, second=LOAD_PF, what=("input transition", "load")):
    """The table's value at the stated point, which must be on its grid; a table of one index takes FIRST only."""
    slews = _index(table, library, 1)
    i = _position(table, slews, first, what[0])
    if second is None:
        return liberty.table(table, 1, len(slews))[0][i]
    loads = _index(table, library, 2)
    values = liberty.table(table, len(slews), len(loads))
    return values[i][_position(table, loads, second, what[1])]


def constraint_value(table, library, dimensions):
    """A setup, hold or pulse-width table at the constraint point."""
    second = CONSTRAINT_SLEW_NS if dimensions == 2 else None
    return table_value(table, library, CONSTRAINT_SLEW_NS, second, ("data transition", "clock transition"))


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


def _single(group, kind, what):
    found = group.children(kind)
    if len(found) != 1:
        raise VerilogError(f"{what} has {len(found)} {kind} groups, not one")
    return found[0]


def _tables(timing, what):
    tables = {}
    for table in timing.groups:
        if table.kind in tables:
            raise VerilogError(f"{what}: two {table.kind} tables")
        tables[table.kind] = table
    return tables


def flop_outputs(cell):
    return [cell.output, cell.complement] if cell.complement else [cell.output]


def flop_specify(cell, pins, library):
    """Specify lines of a rising-edge flip-flop: CLK to each output, setup and hold for each D edge, both CLK
    pulses."""
    clock, data = cell.clock, cell.next_state
    edges = {"rise": "posedge", "fall": "negedge"}
    lines = []
    for output in flop_outputs(cell):
        arcs = [t for t in pins[output].children("timing") if t.attributes.get("related_pin") == clock]
        if len(arcs) != 1 or arcs[0].attributes.get("timing_type") != "rising_edge":
            raise VerilogError(f"{cell.name}: {output} has no single rising_edge arc from {clock}")
        tables = _tables(arcs[0], f"{cell.name} {clock} to {output}")
        try:
            delays = [table_value(tables[f"cell_{edge}"], library) for edge in edges]
        except KeyError as missing:
            raise VerilogError(f"{cell.name}: the rising_edge arc of {output} has no {missing.args[0]} table") \
                from None
        lines.append(f"    (posedge {clock} => ({output} : {data})) = "
                     f"({', '.join(liberty.number(v) for v in delays)});")
    checks = {}
    for timing in pins[data].children("timing"):
        kind = timing.attributes.get("timing_type")
        if kind not in ("setup_rising", "hold_rising") or timing.attributes.get("related_pin") != clock:
            raise VerilogError(f"{cell.name}: {data} has a {kind} check from {timing.attributes.get('related_pin')}")
        if kind in checks:
            raise VerilogError(f"{cell.name}: {data} has two {kind} groups")
        checks[kind] = _tables(timing, f"{cell.name} {kind}")
    for edge, keyword in edges.items():
        try:
            setup, hold = (constraint_value(checks[kind][f"{edge}_constraint"], library, 2)
                           for kind in ("setup_rising", "hold_rising"))
        except KeyError as missing:
            raise VerilogError(f"{cell.name}: {data} has no {missing.args[0]} for its {edge} edge") from None
        lines.append(f"    $setuphold(posedge {clock}, {keyword} {data}, {liberty.number(setup)}, "
                     f"{liberty.number(hold)});")
    widths = [t for t in pins[clock].children("timing") if t.attributes.get("timing_type") == "min_pulse_width"]
    if len(widths) != 1:
        raise VerilogError(f"{cell.name}: {clock} has {len(widths)} min_pulse_width groups, not one")
    tables = _tables(widths[0], f"{cell.name} min_pulse_width")
    for table, keyword in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
        if table not in tables:
            raise VerilogError(f"{cell.name}: the min_pulse_width of {clock} has no {table}")
        lines.append(f"    $width({keyword} {clock}, {liberty.number(constraint_value(tables[table], library, 1))});")
    return lines


def flop_body(cell, group, pins):
    """The state register on the rising clock edge and each output's function of it."""
    ff = _single(group, "ff", cell.name)
    if len(ff.args) != 2:
        raise VerilogError(f"{cell.name}: the ff group names {len(ff.args)} state variables, not two")
    state, inverse = ff.args
    clock = ff.attribute("clocked_on").strip('"')
    if clock != cell.clock or not pins[clock].attributes.get("clock") == "true":
        raise VerilogError(f"{cell.name}: clocked_on {clock!r} is not the clock pin {cell.clock}")
    next_state = logic.parse(ff.attribute("next_state"))
    functions = {output: logic.parse(pins[output].attribute("function")) for output in flop_outputs(cell)}
    named = set()
    for output, function in functions.items():
        unknown = logic.variables(function) - {state, inverse}
        if unknown or not logic.variables(function):
            raise VerilogError(f"{cell.name}: the function of {output} names "
                               f"{' '.join(sorted(unknown)) or 'no state'}")
        named |= logic.variables(function)
    if cell.complement and functions[cell.complement] != ("var", inverse):
        raise VerilogError(f"{cell.name}: the function of {cell.complement} is not the ff group's {inverse}")
    lines = [f"  reg {state};"]
    if inverse in named:
        lines.append(f"  wire {inverse} = ~{state};")
    lines += ["", f"  always @(posedge {clock}) {state} <= {logic.to_verilog(next_state)};"]
    lines += [f"  assign {output} = {logic.to_verilog(function)};" for output, function in functions.items()]
    return lines


def module_text(cell, group, library, command, source):
    pins = {p.args[0]: p for p in group.children("pin")}
    expected = [p for p in cell.ports if p not in config.SUPPLIES]
    if sorted(pins) != sorted(expected):
        raise VerilogError(f"{cell.name}: Liberty pins {' '.join(sorted(pins))}, ports {' '.join(expected)}")
    outputs = [name for name, pin in pins.items() if pin.attribute("direction") == "output"]
    configured = flop_outputs(cell) if cell.sequential else [cell.output]
    if sorted(outputs) != sorted(configured):
        raise VerilogError(f"{cell.name}: outputs {outputs} in Liberty, {configured} in the configuration")
    out = pins[cell.output]
    lines = [
        f"// {cell.name}: written by {command} from {source}; specify delays at {SLEW_NS} ns input transition "
        f"and {LOAD_PF} pF load" + (f", checks at {CONSTRAINT_SLEW_NS} ns transitions" if cell.sequential else ""),
        "`timescale 1ns / 1ps",
        "`celldefine",
        f"module {cell.name} ({', '.join(expected)});",
    ]
    lines += [f"  input {p};" for p in expected if p not in configured]
    lines += [f"  output {p};" for p in configured]
    if cell.sequential:
        lines += flop_body(cell, group, pins)
        lines += ["", "  specify", *flop_specify(cell, pins, library), "  endspecify", "endmodule", "`endcelldefine", ""]
        return "\n".join(lines)
    lines.append("")
    function = logic.parse(out.attribute("function"))
    enable = out.attributes.get("three_state")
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
