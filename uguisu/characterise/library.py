"""Liberty text of a characterised library."""

import re
from pathlib import Path

from uguisu.characterise import arcs, liberty, sequential
from uguisu.characterise.liberty import number


class LibraryError(ValueError):
    pass


def lef_area(path, cell):
    """Area of MACRO CELL from the SIZE statement of a LEF file, in um2."""
    path = Path(path)
    if not path.is_file():
        raise LibraryError(f"no LEF {path}")
    text = path.read_text()
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not macro:
        raise LibraryError(f"{path} has no MACRO {cell}")
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
    if len(sizes) != 1:
        raise LibraryError(f"{path}: MACRO {cell} has {len(sizes)} SIZE statements, not one")
    try:
        width, height = (float(v) for v in sizes[0])
    except ValueError:
        raise LibraryError(f"{path}: SIZE {' BY '.join(sizes[0])} is not numeric") from None
    if width <= 0 or height <= 0:
        raise LibraryError(f"{path}: SIZE {width} BY {height} is not positive")
    return width * height


def slowest(results, at):
    """The result whose delay at grid point AT is the greatest."""
    return max(results, key=lambda r: r.delay[at])


def pin_energy(results, i):
    """Energy of a steady toggle's edge, averaged over side states."""
    return sum(r.toggle_energy[(i,)] for r in results) / len(results)


def swing_energy(results, at):
    """Energy that the output's swing adds to its edge, averaged over side states.

    An enable edge also moves the pin's own nodes, which its steady toggle already counts.
    """
    total = 0.0
    for r in results:
        own = r.toggle_energy[(at[0],)] if r.event.kind == "three_state_enable" else 0.0
        total += r.energy[at] - own
    return total / len(results)


def complements(events):
    """Map each complementary pin to the primary pin that it switches with."""
    return {event.moved[1]: event.moved[0] for event in events if len(event.moved) == 2}


def energy_share(pin, pairs):
    """Share of a paired edge's energy that each pin of the pair carries, so that the pair adds up to it."""
    return 0.5 if pin in pairs or pin in pairs.values() else 1.0


def _pin_edge(event, pin):
    """Edge of PIN in EVENT; a complementary pin moves against the primary one."""
    if pin == event.pin:
        return event.edge
    return "fall" if event.edge == "rise" else "rise"


def _grid_values(grid, value):
    return [[value(i, j) for j in range(len(grid.loads))] for i in range(len(grid.slews))]


def capacitance_figures(values, what):
    """Least, mean and greatest of the capacitances measured over side states."""
    if not values:
        raise LibraryError(f"no capacitance was measured for {what}")
    if min(values) <= 0:
        raise LibraryError(f"{what}: a capacitance of {min(values):.4g} pF is not positive")
    return min(values), sum(values) / len(values), max(values)


def _write_capacitance(writer, rises, falls, what):
    rise = capacitance_figures(rises, f"{what} rising")
    fall = capacitance_figures(falls, f"{what} falling")
    writer.attribute("capacitance", number((rise[1] + fall[1]) / 2))
    writer.attribute("rise_capacitance", number(rise[1]))
    writer.line(f"rise_capacitance_range ({number(rise[0])}, {number(rise[2])});")
    writer.attribute("fall_capacitance", number(fall[1]))
    writer.line(f"fall_capacitance_range ({number(fall[0])}, {number(fall[2])});")


def write_cell(writer, cell, results, static, grid, area):
    events = [r.event for r in results]
    by_event = {r.event: r for r in results}
    pairs = complements(events)
    slews, loads = list(grid.slews), list(grid.loads)
    delay_template, power_template, pin_power_template = (t.name for t in grid.templates)

    writer.open("cell", cell.name)
    writer.attribute("area", number(area))
    leakage = sorted(static.leakage.items())
    writer.attribute("cell_leakage_power", number(sum(v for _, v in leakage) / len(leakage)))
    for state, value in leakage:
        writer.open("leakage_power")
        writer.attribute("value", number(value))
        writer.attribute("when", f'"{arcs.when(state)}"')
        writer.close()

    # inputs
    for pin in cell.inputs:
        share = energy_share(pin, pairs)
        own = [r for r in results if pin in r.event.moved]
        rises = [c for p, edge, c in static.input_capacitance if p == pin and edge == "rise"]
        falls = [c for p, edge, c in static.input_capacitance if p == pin and edge == "fall"]
        writer.open("pin", pin)
        writer.attribute("direction", "input")
        _write_capacitance(writer, rises, falls, f"pin {pin}")
        writer.attribute("max_transition", number(slews[-1]))
        tables = {}
        for edge in ("rise", "fall"):
            toggled = [r for r in own if r.event.kind != "combinational" and _pin_edge(r.event, pin) == edge]
            if toggled:
                tables[edge] = [[share * pin_energy(toggled, i) for i in range(len(slews))]]
        if tables:
            writer.open("internal_power")
            for edge, values in tables.items():
                writer.table(f"{edge}_power", pin_power_template, slews, values)
            writer.close()
        elif not any(r.event.output_moves for r in own):
            raise LibraryError(f"{cell.name}: pin {pin} has no edge whose energy was measured")
        writer.close()

    # output
    writer.open("pin", cell.output)
    writer.attribute("direction", "output")
    writer.attribute("function", f'"{cell.function}"')
    writer.attribute("three_state", f'"{cell.three_state}"')
    _write_capacitance(writer, [c for e, c in static.output_capacitance if e == "rise"],
                       [c for e, c in static.output_capacitance if e == "fall"], f"pin {cell.output}")
    writer.attribute("max_capacitance", number(loads[-1]))
    for (pin, kind), (sense, tables) in sorted(arcs.arc_sets(events).items()):
        writer.open("timing")
        writer.attribute("related_pin", f'"{pin}"')
        writer.attribute("timing_sense", sense)
        writer.attribute("timing_type", kind)
        for table in ("rise", "fall"):
            if table not in tables:
                continue
            chosen = [by_event[e] for e in tables[table]]
            delays = _grid_values(grid, lambda i, j: slowest(chosen, (i, j)).delay[(i, j)])
            writer.table(f"cell_{table}", delay_template, slews, delays, loads)
            transitions = _grid_values(grid, lambda i, j: slowest(chosen, (i, j)).transition[(i, j)])
            writer.table(f"{table}_transition", delay_template, slews, transitions, loads)
        writer.close()
    for pin in cell.inputs:
        share = energy_share(pin, pairs)
        moving = [by_event[e] for e in events if e.output_moves and e.pin == pairs.get(pin, pin)]
        if not moving:
            continue
        writer.open("internal_power")
        writer.attribute("related_pin", f'"{pin}"')
        for direction, value in (("rise", "1"), ("fall", "0")):
            chosen = [r for r in moving if r.event.out_after == value]
            if chosen:
                values = _grid_values(grid, lambda i, j: share * swing_energy(chosen, (i, j)))
                writer.table(f"{direction}_power", power_template, slews, values, loads)
        writer.close()
    writer.close()
    writer.close()


def _pin_power(writer, template, slews, energies, when):
    """A passive internal_power group; an edge that is missing moves the output and is counted on its arc."""
    writer.open("internal_power")
    writer.attribute("when", f'"{when}"')
    for edge in ("rise", "fall"):
        values = energies.get(edge)
        if values is None:
            writer.open(f"{edge}_power", "scalar")
            writer.line('values ("0");')
            writer.close()
        else:
            if len(values) != len(slews):
                raise LibraryError(f"{len(values)} {edge} energies for {len(slews)} transitions ({when})")
            writer.table(f"{edge}_power", template, slews, [values])
    writer.close()


def clock_max_transition(grid):
    """CLK max_transition, which the constraint tables must cover."""
    value = sequential.CLOCK_MAX_TRANSITION_NS
    if not 0 < value <= grid.constraint_slews[-1] * (1 + 1e-9):
        raise LibraryError(f"CLK max_transition {value} ns lies outside the characterised transitions "
                           f"up to {grid.constraint_slews[-1]} ns")
    return value


def write_flop_cell(writer, cell, result, grid, area):
    """A rising-edge flip-flop in the kit's form: ff group, CLK to Q, setup, hold and pulse widths."""
    slews, loads = list(grid.slews), list(grid.loads)
    constraint_slews = list(grid.constraint_slews)
    delay_template, power_template, pin_power_template = (t.name for t in grid.templates)
    clock, data, output = cell.clock, cell.next_state, cell.output
    rows, columns = range(len(slews)), range(len(loads))
    square = range(len(constraint_slews))

    def table(values, edge, what):
        try:
            return [[values[(edge, i, j)] for j in columns] for i in rows]
        except KeyError as missing:
            raise LibraryError(f"{cell.name}: no {what} at {missing}") from None

    def constraint(values, edge, what):
        try:
            return [[values[(edge, i, j)] for j in square] for i in square]
        except KeyError as missing:
            raise LibraryError(f"{cell.name}: no {what} at {missing}") from None

    writer.open("cell", cell.name)
    writer.attribute("area", number(area))
    states = [state for state in result.leakage]
    expected = 2 ** (len(cell.inputs) + 1)
    if len(states) != expected:
        raise LibraryError(f"{cell.name}: leakage of {len(states)} states, not {expected}")
    writer.attribute("cell_leakage_power", number(sum(result.leakage.values()) / len(states)))
    for state in sorted(states):
        writer.open("leakage_power")
        writer.attribute("value", number(result.leakage[state]))
        writer.attribute("when", f'"{arcs.when(state)}"')
        writer.close()
    writer.open("ff", *cell.state)
    writer.attribute("clocked_on", f'"{clock}"')
    writer.attribute("next_state", f'"{cell.next_state}"')
    writer.close()

    # clock
    writer.open("pin", clock)
    writer.attribute("clock", "true")
    writer.attribute("direction", "input")
    _write_capacitance(writer, [c for p, e, c in result.capacitance if p == clock and e == "rise"],
                       [c for p, e, c in result.capacitance if p == clock and e == "fall"], f"pin {clock}")
    writer.attribute("max_transition", number(clock_max_transition(grid)))
    writer.open("timing")
    writer.attribute("related_pin", f'"{clock}"')
    writer.attribute("timing_type", "min_pulse_width")
    for table_name, level in (("rise_constraint", "high"), ("fall_constraint", "low")):
        try:
            widths = [result.pulse[(level, j)] for j in square]
        except KeyError:
            raise LibraryError(f"{cell.name}: no CLK {level} pulse width at every transition") from None
        writer.table(table_name, grid.pulse.name, constraint_slews, [widths])
    writer.close()
    clock_energy = {}
    for (pin, state, edge), values in result.pin_energy.items():
        if pin == clock:
            clock_energy.setdefault(state, {})[edge] = values
    if len(clock_energy) != 4:
        raise LibraryError(f"{cell.name}: {clock} energy in {len(clock_energy)} states of D and Q, not 4")
    for state in sorted(clock_energy):
        _pin_power(writer, pin_power_template, slews, clock_energy[state], arcs.when(state))
    writer.close()

    # data
    writer.open("pin", data)
    writer.attribute("direction", "input")
    writer.attribute("nextstate_type", "data")
    _write_capacitance(writer, [c for p, e, c in result.capacitance if p == data and e == "rise"],
                       [c for p, e, c in result.capacitance if p == data and e == "fall"], f"pin {data}")
    writer.attribute("max_transition", number(slews[-1]))
    for kind in ("hold", "setup"):
        writer.open("timing")
        writer.attribute("related_pin", f'"{clock}"')
        writer.attribute("timing_type", f"{kind}_rising")
        for edge in ("rise", "fall"):
            writer.table(f"{edge}_constraint", grid.constraint.name, constraint_slews,
                         constraint(getattr(result, kind), edge, kind), constraint_slews)
        writer.close()
    data_energy = {}
    for (pin, state, edge), values in result.pin_energy.items():
        if pin == data:
            data_energy.setdefault(state, {})[edge] = values
    if len(data_energy) != 2 or any(len(edges) != 2 for edges in data_energy.values()):
        raise LibraryError(f"{cell.name}: {data} energy is not measured on both edges with CLK low and high")
    for state in sorted(data_energy):
        _pin_power(writer, pin_power_template, slews, data_energy[state], arcs.when(state))
    writer.close()

    # outputs
    outputs = [(output, cell.function, result.delay, result.transition, {"rise": "rise", "fall": "fall"})]
    if cell.complement:
        # one CLK edge moves both outputs, so each carries half of its energy, under the edge of its own
        outputs.append((cell.complement, cell.state[1], result.complement_delay, result.complement_transition,
                        {"rise": "fall", "fall": "rise"}))
    share = 1.0 / len(outputs)
    for pin, function, delays, transitions, edges in outputs:
        writer.open("pin", pin)
        writer.attribute("direction", "output")
        writer.attribute("function", f'"{function}"')
        writer.attribute("max_capacitance", number(loads[-1]))
        writer.open("timing")
        writer.attribute("related_pin", f'"{clock}"')
        writer.attribute("timing_sense", "non_unate")
        writer.attribute("timing_type", "rising_edge")
        for edge in ("rise", "fall"):
            writer.table(f"cell_{edge}", delay_template, slews, table(delays, edge, f"{pin} delay"), loads)
            writer.table(f"{edge}_transition", delay_template, slews,
                         table(transitions, edge, f"{pin} transition"), loads)
        writer.close()
        writer.open("internal_power")
        writer.attribute("related_pin", f'"{clock}"')
        for edge in ("rise", "fall"):
            energies = table(result.energy, edges[edge], "energy")
            writer.table(f"{edge}_power", power_template, slews, [[share * v for v in row] for row in energies],
                         loads)
        writer.close()
        writer.close()
    writer.close()


def header(writer, corner, grid, command, source):
    name = f"uguisu_{corner.name}"
    writer.line(f"/* {name}: written by {command}, from {source}, with ngspice */")
    writer.open("library", name)
    writer.attribute("comment", f'"uguisu cells characterised at {corner.name} ({corner.process}, '
                                f'{number(corner.vdd)} V, {number(corner.temp)} C) on {source}"')
    writer.attribute("delay_model", "table_lookup")
    for unit, value in grid.units.items():
        if unit == "capacitive_load_unit":
            amount, scale = value.split()
            writer.line(f"capacitive_load_unit ({amount}, {scale});")
        else:
            writer.attribute(unit, f'"{value}"')
    for threshold, value in grid.thresholds.items():
        writer.attribute(threshold, number(value))
    writer.attribute("slew_derate_from_library", number(grid.slew_derate))
    writer.attribute("nom_process", "1")
    writer.attribute("nom_temperature", number(corner.temp))
    writer.attribute("nom_voltage", number(corner.vdd))
    writer.open("operating_conditions", corner.name)
    writer.attribute("process", "1")
    writer.attribute("temperature", number(corner.temp))
    writer.attribute("voltage", number(corner.vdd))
    writer.close()
    writer.attribute("default_operating_conditions", corner.name)
    for template in (*grid.templates, grid.constraint, grid.pulse):
        writer.open(template.kind, template.name)
        for n, variable in enumerate(template.variables, start=1):
            writer.attribute(f"variable_{n}", variable)
        for n, index in enumerate(template.indices, start=1):
            writer.line(f"index_{n} ({liberty.quoted_list(index)});")
        writer.close()


def library_text(corner, grid, command, source, cells, missing=()):
    """CELLS holds (cell, event results, static result, area) for every cell that the corner's file holds;
    MISSING holds (cell name, reason) for each cell of the library that it leaves out."""
    if not cells:
        raise LibraryError(f"{corner.name}: no cell is left to write")
    writer = liberty.Writer()
    header(writer, corner, grid, command, source)
    for name, reason in missing:
        writer.line(f"/* {name} is not in this file: {reason} */")
    for cell, results, static, area in cells:
        if cell.sequential:
            write_flop_cell(writer, cell, results, grid, area)
        else:
            write_cell(writer, cell, results, static, grid, area)
    writer.close()
    return writer.text()
