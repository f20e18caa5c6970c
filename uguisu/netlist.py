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


def storage_nodes(subcircuits, name):
    """The nets of subcircuit NAME that lie on a feedback loop, sorted.

    A transistor's gate net drives its drain and source nets, and a net on a loop of such edges, a strongly
    connected group of two or more nets, stores a value. Supply nets (the bodies) are left out, because the
    always-on devices tie them to each other.
    """
    devices = transistors(subcircuits, name)
    if not devices:
        raise NetlistError(f"{name} has no transistors")
    supplies = {device.body for device in devices}
    edges = {}
    for device in devices:
        if device.gate in supplies:
            continue
        for net in (device.drain, device.source):
            if net not in supplies and net != device.gate:
                edges.setdefault(device.gate, set()).add(net)
    nets = sorted(set(edges) | {net for targets in edges.values() for net in targets})

    # Tarjan's strongly connected components, iterative
    index, low, stack, on_stack, found = {}, {}, [], set(), []
    counter = 0
    for root in nets:
        if root in index:
            continue
        work = [(root, iter(sorted(edges.get(root, ()))))]
        index[root] = low[root] = counter
        counter += 1
        stack.append(root)
        on_stack.add(root)
        while work:
            net, targets = work[-1]
            for target in targets:
                if target not in index:
                    index[target] = low[target] = counter
                    counter += 1
                    stack.append(target)
                    on_stack.add(target)
                    work.append((target, iter(sorted(edges.get(target, ())))))
                    break
                if target in on_stack:
                    low[net] = min(low[net], index[target])
            else:
                work.pop()
                if work:
                    low[work[-1][0]] = min(low[work[-1][0]], low[net])
                if low[net] == index[net]:
                    component = []
                    while True:
                        member = stack.pop()
                        on_stack.discard(member)
                        component.append(member)
                        if member == net:
                            break
                    if len(component) > 1:
                        found += component
    return sorted(found)


def schematic_storage_nodes(path, name=None):
    path = Path(path)
    return storage_nodes(read_subcircuits(path.read_text()), name or path.stem)
