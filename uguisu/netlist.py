"""SPICE subcircuit reading for schematics under cells/."""

from dataclasses import dataclass
from pathlib import Path

DEVICE_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}


class NetlistError(ValueError):
    pass


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    return lines


def read_subcircuits(text):
    """Map each subcircuit name to (ports, instance lines)."""
    subcircuits = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {current} is not closed before {words[1]}")
            if len(words) < 2:
                raise NetlistError(f"subcircuit without a name: {line!r}")
            current = words[1]
            subcircuits[current] = ([w for w in words[2:] if "=" not in w], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f".ends without .subckt: {line!r}")
            current = None
        elif keyword.startswith("."):
            continue
        else:
            if current is None:
                raise NetlistError(f"instance outside a subcircuit: {line!r}")
            subcircuits[current][1].append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current} is never closed")
    return subcircuits


def _instance_master(words):
    positional = [w for w in words[1:] if "=" not in w]
    if not positional:
        raise NetlistError(f"instance without a model or subcircuit: {' '.join(words)}")
    return positional[-1]


def device_count(subcircuits, name, depth=0):
    """Transistors in subcircuit NAME, with own subcircuits flattened."""
    if depth > 32:
        raise NetlistError(f"subcircuits nest too deep below {name}")
    if name not in subcircuits:
        raise NetlistError(f"no subcircuit {name}")
    total = 0
    for words in subcircuits[name][1]:
        if words[0][0].lower() not in "xm":
            raise NetlistError(f"{name}: unexpected element {words[0]}")
        master = _instance_master(words)
        if master in DEVICE_MODELS:
            total += 1
        elif master in subcircuits:
            total += device_count(subcircuits, master, depth + 1)
        else:
            raise NetlistError(f"{name}: {words[0]} uses unknown {master}")
    return total


def schematic_device_count(path, name=None):
    path = Path(path)
    subcircuits = read_subcircuits(path.read_text())
    return device_count(subcircuits, name or path.stem)


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


@dataclass(frozen=True)
class Transistor:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float

    @property
    def kind(self):
        return "pmos" if self.model.endswith("pmos") else "nmos"


def micrometres(text):
    """A SPICE length such as 1.12u or 130.00n in um; a bare number is in metres."""
    value = text.strip().lower()
    scale = 1.0
    if value[-1:] in SCALE:
        scale = SCALE[value[-1]]
        value = value[:-1]
    try:
        metres = float(value) * scale
    except ValueError:
        raise NetlistError(f"{text!r} is no length") from None
    return round(metres * 1e6, 6)


def transistors(subcircuits, name):
    """The sg13_lv devices of subcircuit NAME with their sizes, in schematic order."""
    if name not in subcircuits:
        raise NetlistError(f"no subcircuit {name}")
    devices = []
    for words in subcircuits[name][1]:
        positional = [w for w in words[1:] if "=" not in w]
        parameters = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        if len(positional) != 5 or positional[4] not in DEVICE_MODELS:
            raise NetlistError(f"{name}: {words[0]} is not a four-terminal transistor")
        for key in ("w", "l"):
            if key not in parameters:
                raise NetlistError(f"{name}: {words[0]} has no {key}")
        for key, default in (("ng", "1"), ("m", "1")):
            if parameters.get(key, default) != default:
                raise NetlistError(f"{name}: {words[0]} sets {key}={parameters[key]}; the layout folds devices itself")
        w, l = micrometres(parameters["w"]), micrometres(parameters["l"])
        if w <= 0 or l <= 0:
            raise NetlistError(f"{name}: {words[0]} has a size of zero or less")
        devices.append(Transistor(words[0], positional[4], *positional[:4], w, l))
    return devices
