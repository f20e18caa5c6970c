"""What the characteriser takes from the kit: models, simulator start-up, grid and thresholds."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from uguisu.characterise import liberty

KITS = {
    "ihp-sg13g2": {
        "models": "libs.tech/ngspice/models/cornerMOSlv.lib",
        "spiceinit": "libs.tech/ngspice/.spiceinit",
        "liberty": "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
        "sections": {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"},
    },
}

DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"
PIN_POWER_TEMPLATE = "passive_POWER_7x1ds1"
CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"
PULSE_TEMPLATE = "mpw_CONSTRAINT_4x4"

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit",
         "capacitive_load_unit")
# the units that the tables are written in
EXPECTED_UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "capacitive_load_unit": "1 pf",
                  "leakage_power_unit": "1pW"}


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Template:
    kind: str
    name: str
    variables: tuple
    indices: tuple


@dataclass(frozen=True)
class Grid:
    slews: tuple
    loads: tuple
    templates: tuple
    thresholds: dict
    units: dict
    slew_derate: float
    constraint: Template = None
    pulse: Template = None

    @property
    def constraint_slews(self):
        """The data and clock transitions of setup and hold tables, and the clock's of pulse widths."""
        return self.constraint.indices[0]


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    models: Path
    spiceinit: Path
    sections: dict
    grid: Grid


def _header(text):
    """The library header: everything before the first cell, with the library group closed."""
    match = re.search(r"^\s*cell\s*\(", text, re.M)
    if not match:
        raise KitError("the kit's Liberty holds no cell")
    return text[:match.start()] + "\n}\n"


def _template(library, kind, name, dimensions):
    found = library.children(kind, name)
    if len(found) != 1:
        raise KitError(f"the kit's Liberty has {len(found)} {kind} ({name}), not one")
    group = found[0]
    variables, indices = [], []
    for n in range(1, dimensions + 1):
        variable = group.attributes.get(f"variable_{n}")
        index = [args for key, args in group.complex if key == f"index_{n}"]
        if variable is None or len(index) != 1 or len(index[0]) != 1:
            raise KitError(f"template {name}: variable_{n} or index_{n} is missing")
        values = liberty.numbers(index[0][0], f"template {name} index_{n}")
        if any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0:
            raise KitError(f"template {name}: index_{n} is not positive and increasing")
        variables.append(variable)
        indices.append(tuple(values))
    if f"variable_{dimensions + 1}" in group.attributes:
        raise KitError(f"template {name} has more than {dimensions} variables")
    return Template(kind, name, tuple(variables), tuple(indices))


def read_grid(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"no kit Liberty {path}")
    try:
        library = liberty.parse(_header(path.read_text(errors="replace")))
        delay = _template(library, "lu_table_template", DELAY_TEMPLATE, 2)
        power = _template(library, "power_lut_template", POWER_TEMPLATE, 2)
        pin_power = _template(library, "power_lut_template", PIN_POWER_TEMPLATE, 1)
        constraint = _template(library, "lu_table_template", CONSTRAINT_TEMPLATE, 2)
        pulse = _template(library, "lu_table_template", PULSE_TEMPLATE, 1)
        thresholds = {}
        for name in THRESHOLDS:
            value = float(library.attribute(name))
            if not 0 < value < 100:
                raise KitError(f"{name} is {value}, not a percentage")
            thresholds[name] = value
        units = {name: library.attribute(name) if name != "capacitive_load_unit"
                 else " ".join(library.complex_values(name)) for name in UNITS}
        derate = float(library.attribute("slew_derate_from_library"))
    except liberty.LibertyError as error:
        raise KitError(f"kit Liberty {path.name}: {error}") from None
    except ValueError as error:
        raise KitError(f"kit Liberty {path.name}: {error}") from None
    for name, expected in EXPECTED_UNITS.items():
        if units[name].replace(" ", "").lower() != expected.replace(" ", "").lower():
            raise KitError(f"kit Liberty {path.name}: {name} is {units[name]}, the characteriser writes {expected}")
    if power.indices != delay.indices or pin_power.indices[0] != delay.indices[0]:
        raise KitError(f"kit Liberty {path.name}: the power and delay templates use different grids")
    if delay.variables != ("input_net_transition", "total_output_net_capacitance"):
        raise KitError(f"kit Liberty {path.name}: {DELAY_TEMPLATE} has variables {delay.variables}")
    if constraint.variables != ("constrained_pin_transition", "related_pin_transition") \
            or constraint.indices[0] != constraint.indices[1]:
        raise KitError(f"kit Liberty {path.name}: {CONSTRAINT_TEMPLATE} is not a square grid of data and clock "
                       f"transitions")
    if pulse.variables != ("constrained_pin_transition",) or pulse.indices[0] != constraint.indices[0]:
        raise KitError(f"kit Liberty {path.name}: {PULSE_TEMPLATE} does not use the constraint grid's transitions")
    return Grid(delay.indices[0], delay.indices[1], (delay, power, pin_power), thresholds, units, derate,
                constraint, pulse)


def load(name):
    if name not in KITS:
        raise KitError(f"kit {name} is not known to the characteriser ({', '.join(KITS)})")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"no kit {name} under PDK_ROOT")
    facts = KITS[name]
    paths = {key: root / facts[key] for key in ("models", "spiceinit", "liberty")}
    for key, path in paths.items():
        if not path.is_file():
            raise KitError(f"kit {name} has no {facts[key]}")
    return Kit(name, root, paths["models"], paths["spiceinit"], dict(facts["sections"]), read_grid(paths["liberty"]))
