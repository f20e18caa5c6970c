"""The sign-off configuration as the characteriser reads it."""

import dataclasses
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from uguisu.characterise import logic

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = ("VDD", "VSS")

# Liberty function and three-state condition of each output; the configuration gives ports and legal states
OUTPUTS = {
    "uguisu_half_c_1": {"Y": ("!A", "A & !B")},
    "uguisu_clocked_half_c_1": {"Y": ("!A", "!CLK | (A & !B)")},
    "uguisu_acff_1": {"Q": ("IQ", None)},
    "uguisu_dice_acff_1": {"Q": ("IQ", None), "Q_N": ("IQN", None)},
    "kit_dfrbp_1_wrapper": {"Q": ("IQ", None), "Q_N": ("IQN", None)},
}

# the ff group of each flip-flop: its state variables, the clock and the next state
FLOPS = {
    "uguisu_acff_1": {"state": ("IQ", "IQN"), "clocked_on": "CLK", "next_state": "D"},
    "uguisu_dice_acff_1": {"state": ("IQ", "IQN"), "clocked_on": "CLK", "next_state": "D"},
    "kit_dfrbp_1_wrapper": {"state": ("IQ", "IQN"), "clocked_on": "CLK", "next_state": "D"},
}

# corners outside a cell's write envelope, by (cell, corner), with the reason: the cell is left out of that
# corner's Liberty, while a cell that fails to write at any other corner fails the whole run
OUTSIDE_ENVELOPE = {
    ("uguisu_dice_acff_1", "cold_1p08V_m40C"):
        "no CLK pulse up to 20 ns writes D = 1 over a stored 0 at ss, 1.08 V and -40 C, because the master's "
        "PMOS pass does not pull M below its forward element's trip point there",
}


class ConfigError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    lib: str


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    inputs: tuple
    output: str
    function: str
    three_state: str
    legal: str
    schematic: str
    layout: str
    lefs: tuple
    state: tuple = ()
    clock: str = None
    next_state: str = None
    complement: str = None

    @property
    def sequential(self):
        return self.clock is not None


@dataclass(frozen=True)
class Library:
    kit: str
    cells: tuple
    corners: tuple
    config: str
    outside: dict = field(default_factory=dict)


def _read_toml(path):
    if not path.is_file():
        raise ConfigError(f"no configuration {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None


def _merged(root, path, seen=()):
    """The configuration with its included files, corners merged by name."""
    if path in seen:
        raise ConfigError(f"{path} includes itself")
    data = _read_toml(path)
    merged = {"corner": [], "cell": []}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        part = _merged(root, root / name, seen + (path,))
        for key, value in part.items():
            if key in ("corner", "cell"):
                merged[key] += value
            elif key in merged and merged[key] != value:
                raise ConfigError(f"{key} differs between {path} and {name}")
            else:
                merged[key] = value
    for key, value in data.items():
        if key == "include":
            continue
        if key in ("corner", "cell"):
            if not isinstance(value, list):
                raise ConfigError(f"{path}: {key} must be an array of tables")
            merged[key] += value
        elif key in merged and merged[key] != value:
            raise ConfigError(f"{key} is given twice, in {path} and an included file")
        else:
            merged[key] = value
    return merged


def _by_name(entries, what):
    joined = {}
    for entry in entries:
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise ConfigError(f"a [[{what}]] entry has no name")
        current = joined.setdefault(name, {})
        for key, value in entry.items():
            if key in current and current[key] != value:
                raise ConfigError(f"{what} {name}: {key} is given twice with different values")
            current[key] = value
    return joined


def _number(corner, key):
    value = corner.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ConfigError(f"corner {corner['name']}: {key} must be a number, not {value!r}")
    return float(value)


def _corner(entry):
    name = entry["name"]
    process = entry.get("process")
    if process not in PROCESSES:
        raise ConfigError(f"corner {name}: process {process!r} is none of {', '.join(PROCESSES)}")
    vdd = _number(entry, "vdd")
    if not 0.5 <= vdd <= 2.0:
        raise ConfigError(f"corner {name}: vdd {vdd} V is outside 0.5 to 2.0 V")
    temp = _number(entry, "temp")
    if not -55 <= temp <= 175:
        raise ConfigError(f"corner {name}: temp {temp} C is outside -55 to 175 C")
    libs = entry.get("lib")
    if not isinstance(libs, list) or len(libs) != 1 or not isinstance(libs[0], str):
        raise ConfigError(f"corner {name}: lib must name exactly one Liberty file")
    return Corner(name, process, vdd, temp, libs[0])


def _cell(name, entry, library):
    if name not in OUTPUTS:
        raise ConfigError(f"cell {name} has no Liberty function in the characteriser")
    ports = entry.get("ports")
    if not isinstance(ports, str) or not ports.split():
        raise ConfigError(f"cell {name}: ports are missing")
    ports = tuple(ports.split())
    if len(set(ports)) != len(ports):
        raise ConfigError(f"cell {name}: a port is listed twice")
    outputs = OUTPUTS[name]
    flop = FLOPS.get(name, {})
    if not outputs or len(outputs) > (2 if flop else 1):
        raise ConfigError(f"cell {name}: {len(outputs)} outputs; a flip-flop has one or two, other cells one")
    (output, (function, three_state)), *others = outputs.items()
    inputs = tuple(p for p in ports if p not in outputs and p not in SUPPLIES)
    missing = [p for p in (*outputs, *SUPPLIES) if p not in ports]
    if missing:
        raise ConfigError(f"cell {name}: ports lack {' '.join(missing)}")
    legal = entry.get("legal", library.get("legal", "1"))
    state = tuple(flop.get("state", ()))
    clock, next_state = flop.get("clocked_on"), flop.get("next_state")
    complement = None
    if others:
        (complement, (inverse, inverse_three_state)), = others
        # the benches measure this output as the complement of the first, so nothing else is accepted
        if len(state) != 2 or (function, inverse) != state or inverse_three_state is not None:
            raise ConfigError(f"cell {name}: two outputs must be the two state variables of the ff group in "
                              f"its order, with no three-state condition, not {function} and {inverse}")
    if flop:
        if three_state is not None:
            raise ConfigError(f"cell {name}: a flip-flop's output has no three-state condition")
        if clock not in inputs:
            raise ConfigError(f"cell {name}: the clock {clock} is no input")
        try:
            named = logic.variables(logic.parse(function))
        except logic.ExpressionError as error:
            raise ConfigError(f"cell {name}: {error}") from None
        if len(state) != 2 or not named or not named <= set(state):
            raise ConfigError(f"cell {name}: the function {function!r} of {output} names no state of its ff group")
        if legal != "1":
            raise ConfigError(f"cell {name}: a flip-flop takes every input state, so it has no legal")
    elif three_state is None:
        raise ConfigError(f"cell {name}: a combinational output needs its three-state condition")
    for text in [next_state] if flop else [function, three_state, legal]:
        try:
            unknown = logic.variables(logic.parse(text)) - set(inputs)
        except logic.ExpressionError as error:
            raise ConfigError(f"cell {name}: {error}") from None
        if unknown:
            raise ConfigError(f"cell {name}: {text!r} names {' '.join(sorted(unknown))}, which are no inputs")
    schematic = entry.get("schematic", library.get("schematic"))
    if not isinstance(schematic, str):
        raise ConfigError(f"cell {name}: no schematic pattern")
    layout = entry.get("layout", library.get("layout", ""))
    lefs = entry.get("lef", library.get("lef", []))
    lefs = [lefs] if isinstance(lefs, str) else lefs
    return Cell(name, ports, inputs, output, function, three_state, legal, schematic.format(cell=name),
                layout.format(cell=name), tuple(lef.format(cell=name) for lef in lefs), state, clock, next_state,
                complement)


def outside_envelope(cells, corners, table=None):
    """The pairs of TABLE (OUTSIDE_ENVELOPE by default) whose cell is one of CELLS, with their reasons; such a
    pair that names no corner of CORNERS fails, because it could never take effect."""
    table = OUTSIDE_ENVELOPE if table is None else table
    flops = {cell.name: cell.sequential for cell in cells}
    known = {corner.name for corner in corners}
    found = {}
    for (cell, corner), reason in table.items():
        if cell not in flops:
            continue
        if not flops[cell]:
            raise ConfigError(f"{cell} is listed outside its write envelope, but only a flip-flop has one")
        if corner not in known:
            raise ConfigError(f"{cell} is listed outside its write envelope at {corner}, which is no corner")
        if not isinstance(reason, str) or not reason.strip():
            raise ConfigError(f"{cell} at {corner}: no reason is given for leaving it out")
        found[(cell, corner)] = reason
    return found


def read(config, root):
    root = Path(root)
    data = _merged(root, root / config)
    kit = data.get("kit")
    if not isinstance(kit, str):
        raise ConfigError(f"{config}: no kit")
    library = data.get("library", {})
    names = library.get("cells")
    if not isinstance(names, list) or not names:
        raise ConfigError(f"{config}: [library] lists no cells")
    entries = _by_name(data["cell"], "cell")
    cells = tuple(_cell(name, entries.get(name, {}), library) for name in names)
    corners = tuple(_corner(entry) for entry in _by_name(data["corner"], "corner").values())
    if not corners:
        raise ConfigError(f"{config}: no [[corner]]")
    return Library(kit, cells, corners, str(config), outside_envelope(cells, corners))


def only(lib, names):
    """LIB with the cells NAMES alone, in the configuration's order; a name that is no cell of it fails."""
    unknown = sorted(set(names) - {cell.name for cell in lib.cells})
    if unknown:
        raise ConfigError(f"no cell {', '.join(unknown)} in {lib.config}")
    cells = tuple(cell for cell in lib.cells if cell.name in names)
    outside = {place: reason for place, reason in lib.outside.items() if place[0] in names}
    return dataclasses.replace(lib, cells=cells, outside=outside)
