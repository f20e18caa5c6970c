"""What the storage-cell benches share: signoff's environment, the cell's Liberty, decks and ngspice sessions."""

import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from uguisu.characterise import kit as kits
from uguisu.characterise import liberty, simulate
from uguisu.characterise.runner import ramp_time

KIT = "ihp-sg13g2"
LIBERTY = "lib/uguisu_*.lib"

# storage nodes of each cell as the schematic names them, with the value each holds when Q = 1
# and CLK = 1 (master and slave both holding the captured value)
CELLS = {
    "uguisu_acff_1": {
        "figure": "acff",
        "ports": ("CLK", "D", "Q", "VDD", "VSS"),
        "storage": {"M": 0, "MN": 1, "S": 1, "SN": 0},
        # the nodes of the latch that holds at each CLK level, and the outputs of the elements reading each
        "held": {1: ("M", "MN"), 0: ("S", "SN")},
        "readers": {"M": ("MN",), "MN": ("M",), "S": ("SN",), "SN": ("S", "Q")},
        # while CLK = 0 the master is open: M follows !D and MN follows D
        "open_master": {"M": 0, "MN": 1},
        "outputs": {"Q": 1},
    },
    "uguisu_dice_acff_1": {
        "figure": "dice_acff",
        "ports": ("CLK", "D", "Q", "Q_N", "VDD", "VSS"),
        "storage": {"M_u": 0, "M_l": 0, "MN_u": 1, "MN_l": 1, "S_u": 1, "S_l": 1, "SN_u": 0, "SN_l": 0},
        "held": {1: ("M_u", "M_l", "MN_u", "MN_l"), 0: ("S_u", "S_l", "SN_u", "SN_l")},
        # outputs and the value each has when Q = 1
        "outputs": {"Q": 1, "Q_N": 0},
        # One node alone moves no reader past its trip point, because each reader takes its other input from
        # the node's twin in the other copy, so the hold-margin bench forces a node and its twin together.
        "forced": {1: ("M_u", "MN_u"), 0: ("S_u", "SN_u")},
        "twins": {"M_u": "M_l", "MN_u": "MN_l", "S_u": "S_l", "SN_u": "SN_l"},
        "readers": {"M_u": ("MN_u", "MN_l"), "MN_u": ("M_u", "M_l"), "S_u": ("SN_u", "SN_l", "Q_N"),
                    "SN_u": ("S_u", "S_l", "Q")},
        "open_master": {"M_u": 0, "M_l": 0, "MN_u": 1, "MN_l": 1},
    },
}

ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
               "SIGNOFF_CORNER", "SIGNOFF_PROCESS")


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Condition:
    corner: str
    process: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path


def condition(environ=None):
    """The corner and temperature point that signoff runs the bench at, from its environment."""
    environ = os.environ if environ is None else environ
    missing = [name for name in ENVIRONMENT if not environ.get(name)]
    if missing:
        raise BenchError(f"signoff's environment lacks {', '.join(missing)}")
    try:
        vdd = float(environ["SIGNOFF_VDD"])
        temp = float(environ["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {environ['SIGNOFF_VDD']!r} or SIGNOFF_TEMP {environ['SIGNOFF_TEMP']!r} "
                         f"is not a number") from None
    if not 0.5 < vdd < 2.0:
        raise BenchError(f"SIGNOFF_VDD {vdd} V is no core supply")
    paths = [Path(environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"no file {path}")
    return Condition(environ["SIGNOFF_CORNER"], environ["SIGNOFF_PROCESS"], vdd, temp, *paths,
                     Path(environ["SIGNOFF_DIR"]))


def cell_facts(name):
    if name not in CELLS:
        raise BenchError(f"no bench facts for cell {name} (known: {', '.join(CELLS)})")
    return CELLS[name]


def states(name, q):
    """Values of the storage nodes with the slave holding Q = q and the master holding the same value."""
    return {node: value if q else 1 - value for node, value in cell_facts(name)["storage"].items()}


def liberty_files(root, condition):
    """The Liberty files whose figures hold at CONDITION: the corner's own file at its own point, else every
    file of the library, because a design timed at every Liberty corner with one clock meets each of them."""
    paths = sorted(Path(root).glob(LIBERTY))
    if not paths:
        raise BenchError(f"no Liberty file {LIBERTY} under {root}")
    own = []
    for path in paths:
        library = _library(path)
        try:
            name = library.attribute("default_operating_conditions")
        except liberty.LibertyError as error:
            raise BenchError(f"{path.name}: {error}") from None
        if name != condition.corner:
            continue
        try:
            voltage, temperature = (float(library.attribute(k)) for k in ("nom_voltage", "nom_temperature"))
        except (liberty.LibertyError, ValueError) as error:
            raise BenchError(f"{path.name}: {error}") from None
        if abs(voltage - condition.vdd) > 1e-6:
            raise BenchError(f"{path.name} is written at {voltage} V, but {condition.corner} runs at {condition.vdd} V")
        if abs(temperature - condition.temp) < 1e-6:
            own.append(path)
    if len(own) > 1:
        raise BenchError(f"{len(own)} Liberty files are written for {condition.corner}, not one")
    return own or paths


def holds_cell(path, cell):
    """Whether the Liberty file has a cell group CELL; two such groups are an error."""
    count = len(_library(path).children("cell", cell))
    if count > 1:
        raise BenchError(f"{Path(path).name} has {count} cells {cell}")
    return count == 1


def cell_pulses(root, condition, cell):
    """The CLK-low and CLK-high pulses that the library promises CELL at CONDITION, in s, and None with the
    reason where a file that must hold them lacks the cell.

    At a Liberty corner's own point these are that file's shortest pulses. Elsewhere they are the cell's
    longest pulse of each level over every Liberty corner.
    """
    files = liberty_files(root, condition)
    lacking = [path.name for path in files if not holds_cell(path, cell)]
    if lacking:
        return None, f"{', '.join(lacking)} states no pulse for {cell}"
    found = [shortest_pulses(path, cell) for path in files]
    return {level: max(pulses[level] for pulses in found) for level in ("low", "high")}, None


def clock_transition(root, condition, cell):
    """The CLK max_transition that the library allows CELL at CONDITION, in s, chosen as its pulses are
    (the longest where several files hold), and None with the reason where a file lacks the cell."""
    files = liberty_files(root, condition)
    lacking = [path.name for path in files if not holds_cell(path, cell)]
    if lacking:
        return None, f"{', '.join(lacking)} states no CLK max_transition for {cell}"
    return max(clock_max_transition(path, cell) for path in files), None


def _library(path):
    try:
        return liberty.parse(Path(path).read_text())
    except liberty.LibertyError as error:
        raise BenchError(f"{Path(path).name}: {error}") from None


def _clock_pin(path, cell):
    library = _library(path)
    cells = library.children("cell", cell)
    if len(cells) != 1:
        raise BenchError(f"{Path(path).name} has {len(cells)} cells {cell}, not one")
    pins = cells[0].children("pin", "CLK")
    if len(pins) != 1:
        raise BenchError(f"{Path(path).name}: cell {cell} has {len(pins)} pins CLK, not one")
    return pins[0]


def shortest_pulses(path, cell):
    """The shortest CLK-high and CLK-low pulses that the Liberty file states for CELL, in s."""
    pin = _clock_pin(path, cell)
    widths = {}
    for timing in pin.children("timing"):
        if timing.attributes.get("timing_type") != "min_pulse_width":
            continue
        for kind, level in (("rise_constraint", "high"), ("fall_constraint", "low")):
            for table in timing.children(kind):
                try:
                    values = [v for row in table.complex_values("values")
                              for v in liberty.numbers(row, f"{cell} CLK {kind}")]
                except liberty.LibertyError as error:
                    raise BenchError(f"{Path(path).name}: {error}") from None
                widths.setdefault(level, []).extend(values)
    for level in ("high", "low"):
        if not widths.get(level):
            raise BenchError(f"{Path(path).name}: cell {cell} states no CLK-{level} min_pulse_width")
    return {level: min(values) * 1e-9 for level, values in widths.items()}


def clock_max_transition(path, cell):
    """The CLK max_transition that the Liberty file states for CELL, in s."""
    pin = _clock_pin(path, cell)
    try:
        value = float(pin.attribute("max_transition"))
    except (liberty.LibertyError, ValueError) as error:
        raise BenchError(f"{Path(path).name}: cell {cell} pin CLK: {error}") from None
    if value <= 0:
        raise BenchError(f"{Path(path).name}: cell {cell} pin CLK max_transition {value} is not positive")
    return value * 1e-9


def kit():
    try:
        return kits.load(KIT)
    except kits.KitError as error:
        raise BenchError(str(error)) from None


def fastest_ramp(grid, edge):
    """Full swing of the kit's fastest input edge, in s."""
    return ramp_time(grid, grid.slews[0] * 1e-9, edge)



def output_net(pin, tag):
    return f"{pin.lower()}_{tag}"


def output_nets(name, tag):
    """Each output pin of cell NAME on a net of its own for instance TAG."""
    return {pin: output_net(pin, tag) for pin in cell_facts(name)["outputs"]}


def output_value(name, pin, q):
    """The value of output PIN of cell NAME while it holds Q = q."""
    return q if cell_facts(name)["outputs"][pin] else 1 - q


def instance(name, tag, nets):
    """An instance line of CELL with its ports joined to NETS (a port's net by name, VSS to ground)."""
    ports = cell_facts(name)["ports"]
    missing = [p for p in ports if p not in nets and p != "VSS"]
    if missing:
        raise BenchError(f"instance {tag} of {name} has no net for {', '.join(missing)}")
    return f"x{tag} " + " ".join("0" if p == "VSS" else nets[p] for p in ports) + f" {name}"


def pwl(points):
    """A piecewise-linear source body from (time, value) pairs in rising time."""
    times = [t for t, _ in points]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise BenchError(f"pwl times are not rising: {times}")
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def deck(title, condition, lines, control):
    return "\n".join([f"* {title}", f".include {condition.header.resolve()}",
                      f".include {condition.netlist.resolve()}", "", *lines, "",
                      ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      "option numdgt=10", *control, "quit", ".endc", ".end"]) + "\n"


@dataclass(frozen=True)
class Output:
    file: str


def run(folder, text, files, kit_facts=None):
    """One ngspice session in FOLDER; returns each written table as {vector: array}."""
    kit_facts = kit_facts or kit()
    try:
        simulate.run(folder, text, kit_facts, [Output(f) for f in files])
    except simulate.SimulationError as error:
        raise BenchError(str(error)) from None
    return {f: read_table(Path(folder) / f) for f in files}


def read_table(path):
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2:
        raise BenchError(f"{path} holds no data")
    names = lines[0].split()
    try:
        rows = np.array([[float(v) for v in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BenchError(f"{path}: a row is not numeric") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise BenchError(f"{path}: rows do not match the {len(names)} column names")
    return {name: rows[:, i] for i, name in enumerate(names)}


def vector(table, name):
    """A column of a written table, found by its ngspice name in any case."""
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise BenchError(f"no vector {name} in the written table ({', '.join(list(table)[:6])} ...)")


def level(value, vdd):
    """1 or 0 when VALUE is within 10 % of a rail, None in between."""
    if value >= 0.9 * vdd:
        return 1
    if value <= 0.1 * vdd:
        return 0
    return None


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
