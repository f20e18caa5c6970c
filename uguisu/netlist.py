"""SPICE subcircuit reading for schematics under cells/."""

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
