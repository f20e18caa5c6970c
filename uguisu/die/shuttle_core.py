"""Structural netlist of shuttle_core: enabled rings of Half-C stages with ripple dividers."""

import argparse
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ENABLE_PORT = "enable"
RESET_PORT = "reset_b"

# bounds that keep a mistyped count from reaching the flow
MIN_STAGES = 2
MAX_STAGES = 100
MIN_DIVIDER_STAGES = 1
MAX_DIVIDER_STAGES = 8

NAME = re.compile(r"[a-z][a-z0-9_]*\Z")


class ShuttleCoreError(ValueError):
    pass


@dataclass(frozen=True)
class StageCell:
    inputs: tuple
    output: str
    inverting: bool
    tie_high: tuple = ()
    tie_low: tuple = ()


STAGE_CELLS = {
    "uguisu_half_c_1": StageCell(inputs=("A", "B"), output="Y", inverting=True),
    "uguisu_clocked_half_c_1": StageCell(
        inputs=("A", "B"), output="Y", inverting=True, tie_high=("CLK",), tie_low=("CLK_N",)
    ),
}

# kit cells
ENABLE_GATE = ("sg13g2_nand2_1", "A", "B", "Y")
TIE_HIGH = ("sg13g2_tiehi", "L_HI")
TIE_LOW = ("sg13g2_tielo", "L_LO")
DIVIDER_FLOP = "sg13g2_dfrbp_1"

INVERTING = {ENABLE_GATE[0]: True, **{name: cell.inverting for name, cell in STAGE_CELLS.items()}}


@dataclass
class Instance:
    name: str
    master: str
    pins: dict
    loop_input: str = ""
    loop_output: str = ""


@dataclass
class Ring:
    name: str
    stage: str
    stages: int
    divider_stages: int
    instances: list = field(default_factory=list)

    @property
    def output_port(self):
        return f"{self.name}_divided"


def _integer(ring_name, key, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ShuttleCoreError(f"ring {ring_name}: {key} must be a whole number, not {value!r}")
    if not low <= value <= high:
        raise ShuttleCoreError(f"ring {ring_name}: {key} = {value} is outside {low} to {high}")
    return value


def parse_parameters(text, source="parameters"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ShuttleCoreError(f"{source}: {error}") from None

    unknown = set(data) - {"module", "ring"}
    if unknown:
        raise ShuttleCoreError(f"{source}: unknown keys {', '.join(sorted(unknown))}")
    module = data.get("module")
    if not isinstance(module, str) or not NAME.match(module):
        raise ShuttleCoreError(f"{source}: module must be a lower-case Verilog name, not {module!r}")
    entries = data.get("ring")
    if not isinstance(entries, list) or not entries:
        raise ShuttleCoreError(f"{source}: at least one [[ring]] is needed")

    rings = []
    keys = {"name", "stage", "stages", "divider_stages"}
    for number, entry in enumerate(entries, 1):
        missing = keys - set(entry)
        if missing:
            raise ShuttleCoreError(f"{source}: ring {number} lacks {', '.join(sorted(missing))}")
        unknown = set(entry) - keys
        if unknown:
            raise ShuttleCoreError(f"{source}: ring {number} has unknown keys {', '.join(sorted(unknown))}")
        name = entry["name"]
        if not isinstance(name, str) or not NAME.match(name):
            raise ShuttleCoreError(
                f"{source}: ring {number} name must be a lower-case Verilog name, not {name!r}"
            )
        if any(ring.name == name for ring in rings):
            raise ShuttleCoreError(f"{source}: ring {name} is given twice")
        if entry["stage"] not in STAGE_CELLS:
            raise ShuttleCoreError(
                f"ring {name}: stage {entry['stage']!r} is none of {', '.join(sorted(STAGE_CELLS))}"
            )
        rings.append(
            Ring(
                name=name,
                stage=entry["stage"],
                stages=_integer(name, "stages", entry["stages"], MIN_STAGES, MAX_STAGES),
                divider_stages=_integer(
                    name, "divider_stages", entry["divider_stages"], MIN_DIVIDER_STAGES, MAX_DIVIDER_STAGES
                ),
            )
        )
    return module, rings


def build_ring(ring):
    cell = STAGE_CELLS[ring.stage]
    node = [f"{ring.name}_node_{i}" for i in range(ring.stages + 1)]
    master, enable_pin, loop_pin, output_pin = ENABLE_GATE
    instances = [
        Instance(
            f"{ring.name}_enable",
            master,
            {enable_pin: ENABLE_PORT, loop_pin: node[-1], output_pin: node[0]},
            loop_input=node[-1],
            loop_output=node[0],
        )
    ]

    # stages, each input pin on the previous node
    for i in range(ring.stages):
        pins = {pin: node[i] for pin in cell.inputs}
        for pin in cell.tie_high:
            net = f"{ring.name}_{pin.lower()}_{i}"
            pins[pin] = net
            instances.append(Instance(f"{ring.name}_tie_high_{i}", TIE_HIGH[0], {TIE_HIGH[1]: net}))
        for pin in cell.tie_low:
            net = f"{ring.name}_{pin.lower()}_{i}"
            pins[pin] = net
            instances.append(Instance(f"{ring.name}_tie_low_{i}", TIE_LOW[0], {TIE_LOW[1]: net}))
        pins[cell.output] = node[i + 1]
        instances.append(
            Instance(f"{ring.name}_stage_{i}", ring.stage, pins, loop_input=node[i], loop_output=node[i + 1])
        )

    # ripple divider clocked from the enable gate
    clock = node[0]
    for k in range(ring.divider_stages):
        last = k == ring.divider_stages - 1
        q = ring.output_port if last else f"{ring.name}_divided_{k}"
        q_n = f"{ring.name}_divided_{k}_n"
        instances.append(
            Instance(
                f"{ring.name}_divider_{k}",
                DIVIDER_FLOP,
                {"CLK": clock, "D": q_n, "RESET_B": RESET_PORT, "Q": q, "Q_N": q_n},
            )
        )
        clock = q

    ring.instances = instances
    return ring


def count_inversions(ring):
    """Walk the loop backwards from the enable gate and count inverting cells."""
    drivers = {inst.loop_output: inst for inst in ring.instances if inst.loop_output}
    enable = f"{ring.name}_enable"
    net = next((inst.loop_input for inst in ring.instances if inst.name == enable), None)
    if net is None:
        raise ShuttleCoreError(f"ring {ring.name}: no enable gate {enable}")

    inversions = 0
    for _ in range(len(drivers)):
        inst = drivers.get(net)
        if inst is None:
            raise ShuttleCoreError(f"ring {ring.name}: the loop is open at {net}")
        inversions += INVERTING[inst.master]
        net = inst.loop_input
        if inst.name == enable:
            return inversions
    raise ShuttleCoreError(f"ring {ring.name}: the loop does not close through {enable}")


def check_ring(ring):
    inversions = count_inversions(ring)
    if inversions % 2 == 0:
        raise ShuttleCoreError(
            f"ring {ring.name}: {inversions} inversions around the loop, an even count latches "
            f"instead of oscillating; change stages ({ring.stages}) by one"
        )
    return inversions


def build(module, rings):
    for ring in rings:
        build_ring(ring)
        check_ring(ring)
    return module, rings


def verilog(module, rings, command):
    ports = [ENABLE_PORT, RESET_PORT] + [ring.output_port for ring in rings]
    lines = [f"// Generated by {command}; edit the parameters, not this file.", f"module {module} ("]
    lines += [f"    {port}," for port in ports[:-1]] + [f"    {ports[-1]}", ");"]
    lines += [f"  input {ENABLE_PORT};", f"  input {RESET_PORT};"]
    lines += [f"  output {ring.output_port};" for ring in rings]

    for ring in rings:
        nets = {net for inst in ring.instances for net in inst.pins.values()} - set(ports)
        nets = sorted(nets, key=_numbered)
        lines.append("")
        lines += [f"  wire {net};" for net in nets]
        for inst in ring.instances:
            connections = ", ".join(f".{pin}({net})" for pin, net in inst.pins.items())
            lines.append(f"  {inst.master} {inst.name} ({connections});")

    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def _numbered(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def generate(parameters, output):
    parameters = Path(parameters)
    output = Path(output)
    try:
        text = parameters.read_text()
    except OSError as error:
        raise ShuttleCoreError(f"{parameters}: {error.strerror}") from None
    module, rings = build(*parse_parameters(text, str(parameters)))
    command = f"python -m uguisu.die.shuttle_core {_relative(parameters)} {_relative(output)}"
    text = verilog(module, rings, command)

    # An unchanged netlist keeps its time stamp, so ORFS does not rerun the flow for it.
    if not output.exists() or output.read_text() != text:
        output.write_text(text)
    return rings


def _relative(path):
    return Path(os.path.relpath(path.resolve(), Path.cwd())).as_posix()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uguisu.die.shuttle_core")
    parser.add_argument("parameters", nargs="?", default="block/shuttle_core.toml")
    parser.add_argument("output", nargs="?", default="block/shuttle_core.v")
    args = parser.parse_args(argv)
    try:
        rings = generate(args.parameters, args.output)
    except ShuttleCoreError as error:
        print(f"shuttle_core: {error}", file=sys.stderr)
        return 1
    for ring in rings:
        print(
            f"{ring.name}: {ring.stages} x {ring.stage}, {check_ring(ring)} inversions, "
            f"divided by {2 ** ring.divider_stages}"
        )
    return 0


if __name__ == "__main__":
    sys.exit(main())
