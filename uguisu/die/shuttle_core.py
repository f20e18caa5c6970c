"""Structural netlist of shuttle_core: enabled rings of Half-C stages with ripple dividers,
shift chains and synchronous dividers of flip-flops on a common clock."""

import argparse
import os
import re
import sys
import tomllib
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

ENABLE_PORT = "enable"
RESET_PORT = "reset_b"
CLOCK_PORT = "clk"
DATA_PORT = "d"
INPUT_PORTS = (ENABLE_PORT, RESET_PORT, CLOCK_PORT, DATA_PORT)

# bounds that keep a mistyped count from reaching the flow
MIN_STAGES = 2
MAX_STAGES = 100
MIN_DIVIDER_STAGES = 1
MAX_DIVIDER_STAGES = 8
MIN_CHAIN_STAGES = 1

# The chain bench shifts a 16-bit pattern through in 48 cycles, which a longer chain
# would not deliver to its output.
MAX_CHAIN_STAGES = 32

NAME = re.compile(r"[a-z][a-z0-9_]*\Z")


class ShuttleCoreError(ValueError):
    pass


@dataclass(frozen=True)
class Cell:
    inputs: tuple
    outputs: tuple


CELLS = {
    "uguisu_half_c_1": Cell(("A", "B"), ("Y",)),
    "uguisu_clocked_half_c_1": Cell(("A", "B", "CLK", "CLK_N"), ("Y",)),
    "uguisu_acff_1": Cell(("CLK", "D"), ("Q",)),
    "sg13g2_dfrbp_1": Cell(("CLK", "D", "RESET_B"), ("Q", "Q_N")),
    "sg13g2_nand2_1": Cell(("A", "B"), ("Y",)),
    "sg13g2_and2_1": Cell(("A", "B"), ("X",)),
    "sg13g2_xor2_1": Cell(("A", "B"), ("X",)),
    "sg13g2_tiehi": Cell((), ("L_HI",)),
    "sg13g2_tielo": Cell((), ("L_LO",)),
}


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

# flip-flops of the chains and synchronous dividers, each with the pin that takes reset_b
FLOP_RESET = {"uguisu_acff_1": None, "sg13g2_dfrbp_1": "RESET_B"}

# kit cells
ENABLE_GATE = ("sg13g2_nand2_1", "A", "B", "Y")
TIE_HIGH = ("sg13g2_tiehi", "L_HI")
TIE_LOW = ("sg13g2_tielo", "L_LO")
DIVIDER_FLOP = "sg13g2_dfrbp_1"
CARRY_GATE = ("sg13g2_and2_1", "A", "B", "X")
TOGGLE_GATE = ("sg13g2_xor2_1", "A", "B", "X")

INVERTING = {ENABLE_GATE[0]: True, **{name: cell.inverting for name, cell in STAGE_CELLS.items()}}

LOGIC = {
    CARRY_GATE[0]: lambda a, b: a & b,
    TOGGLE_GATE[0]: lambda a, b: a ^ b,
    TIE_HIGH[0]: lambda: 1,
    TIE_LOW[0]: lambda: 0,
}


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


@dataclass
class ShiftChain:
    name: str
    stage: str
    stages: int
    instances: list = field(default_factory=list)

    @property
    def output_port(self):
        return f"{self.name}_q"


@dataclass
class Divider:
    name: str
    stage: str
    stages: int
    instances: list = field(default_factory=list)

    @property
    def output_port(self):
        return f"{self.name}_q"


def _integer(label, key, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ShuttleCoreError(f"{label}: {key} must be a whole number, not {value!r}")
    if not low <= value <= high:
        raise ShuttleCoreError(f"{label}: {key} = {value} is outside {low} to {high}")
    return value


def _entries(data, table, keys, names, source):
    """The tables of one kind, each with exactly its keys and a new name."""
    entries = data.get(table, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise ShuttleCoreError(f"{source}: {table} must be a list of [[{table}]] tables")

    for number, entry in enumerate(entries, 1):
        missing = keys - set(entry)
        if missing:
            raise ShuttleCoreError(f"{source}: {table} {number} lacks {', '.join(sorted(missing))}")
        unknown = set(entry) - keys
        if unknown:
            raise ShuttleCoreError(
                f"{source}: {table} {number} has unknown keys {', '.join(sorted(unknown))}"
            )
        name = entry["name"]
        if not isinstance(name, str) or not NAME.match(name):
            raise ShuttleCoreError(
                f"{source}: {table} {number} name must be a lower-case Verilog name, not {name!r}"
            )
        if name in names:
            raise ShuttleCoreError(f"{source}: {table} {name} is given twice")
        names.add(name)
    return entries


def _stage(label, value, cells):
    if not isinstance(value, str) or value not in cells:
        raise ShuttleCoreError(f"{label}: stage {value!r} is none of {', '.join(sorted(cells))}")
    return value


def parse_parameters(text, source="parameters"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ShuttleCoreError(f"{source}: {error}") from None

    unknown = set(data) - {"module", "ring", "shift_chain", "divider"}
    if unknown:
        raise ShuttleCoreError(f"{source}: unknown keys {', '.join(sorted(unknown))}")
    module = data.get("module")
    if not isinstance(module, str) or not NAME.match(module):
        raise ShuttleCoreError(f"{source}: module must be a lower-case Verilog name, not {module!r}")
    if not data.get("ring"):
        raise ShuttleCoreError(f"{source}: at least one [[ring]] is needed")
    names = set()

    # rings
    rings = []
    for entry in _entries(data, "ring", {"name", "stage", "stages", "divider_stages"}, names, source):
        label = f"ring {entry['name']}"
        rings.append(
            Ring(
                name=entry["name"],
                stage=_stage(label, entry["stage"], STAGE_CELLS),
                stages=_integer(label, "stages", entry["stages"], MIN_STAGES, MAX_STAGES),
                divider_stages=_integer(
                    label, "divider_stages", entry["divider_stages"], MIN_DIVIDER_STAGES, MAX_DIVIDER_STAGES
                ),
            )
        )

    # shift chains
    chains = []
    for entry in _entries(data, "shift_chain", {"name", "stage", "stages"}, names, source):
        label = f"shift_chain {entry['name']}"
        chains.append(
            ShiftChain(
                name=entry["name"],
                stage=_stage(label, entry["stage"], FLOP_RESET),
                stages=_integer(label, "stages", entry["stages"], MIN_CHAIN_STAGES, MAX_CHAIN_STAGES),
            )
        )

    # synchronous dividers
    dividers = []
    for entry in _entries(data, "divider", {"name", "stage", "stages"}, names, source):
        label = f"divider {entry['name']}"
        dividers.append(
            Divider(
                name=entry["name"],
                stage=_stage(label, entry["stage"], FLOP_RESET),
                stages=_integer(label, "stages", entry["stages"], MIN_DIVIDER_STAGES, MAX_DIVIDER_STAGES),
            )
        )
    return module, rings + chains + dividers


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


def _flop(name, master, data, q):
    pins = {"CLK": CLOCK_PORT, "D": data, "Q": q}
    if FLOP_RESET[master]:
        pins[FLOP_RESET[master]] = RESET_PORT
    return Instance(name, master, pins)


def build_chain(chain):
    q = [f"{chain.name}_q_{k}" for k in range(1, chain.stages)] + [chain.output_port]
    data = [DATA_PORT] + q[:-1]
    chain.instances = [
        _flop(f"{chain.name}_stage_{k + 1}", chain.stage, data[k], q[k]) for k in range(chain.stages)
    ]
    return chain


def build_divider(divider):
    """Stage k toggles when stages 1 to k - 1 all hold 1, so the stages count CLK edges."""
    name = divider.name
    q = {k: f"{name}_q_{k}" for k in range(1, divider.stages)}
    q[divider.stages] = divider.output_port

    # stage 1 is enabled by a constant 1 and stage 2 by stage 1's Q
    enable = {1: f"{name}_enable_1"}
    instances = [Instance(f"{name}_tie_high", TIE_HIGH[0], {TIE_HIGH[1]: enable[1]})]
    if divider.stages > 1:
        enable[2] = q[1]

    # carry chain for stages 3 and up
    master, a, b, x = CARRY_GATE
    for k in range(3, divider.stages + 1):
        enable[k] = f"{name}_enable_{k}"
        instances.append(Instance(f"{name}_carry_{k}", master, {a: enable[k - 1], b: q[k - 1], x: enable[k]}))

    # D = Q xor enable
    master, a, b, x = TOGGLE_GATE
    for k in range(1, divider.stages + 1):
        data = f"{name}_d_{k}"
        instances.append(Instance(f"{name}_toggle_{k}", master, {a: q[k], b: enable[k], x: data}))
        instances.append(_flop(f"{name}_stage_{k}", divider.stage, data, q[k]))

    divider.instances = instances
    return divider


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


def _stages(part, label):
    stages = [inst for inst in part.instances if inst.master == part.stage]
    for inst in stages:
        if inst.pins.get("CLK") != CLOCK_PORT:
            raise ShuttleCoreError(f"{label} {part.name}: {inst.name} is clocked by {inst.pins.get('CLK')}")
        reset = FLOP_RESET[part.stage]
        if reset and inst.pins.get(reset) != RESET_PORT:
            raise ShuttleCoreError(f"{label} {part.name}: {inst.name} is reset by {inst.pins.get(reset)}")
    return stages


def check_chain(chain):
    """Walk from the output port back to the data port, one stage at a time."""
    by_output = {inst.pins["Q"]: inst for inst in _stages(chain, "shift_chain")}
    net = chain.output_port
    stages = 0
    while net != DATA_PORT:
        inst = by_output.pop(net, None)
        if inst is None:
            raise ShuttleCoreError(f"shift_chain {chain.name}: the chain is open at {net}")
        stages += 1
        net = inst.pins["D"]
    if stages != chain.stages:
        raise ShuttleCoreError(
            f"shift_chain {chain.name}: {stages} stages between {DATA_PORT} and {chain.output_port}, "
            f"not {chain.stages}"
        )
    return stages


def next_count(divider, count):
    """The count that the stages hold after one CLK edge, stage 1 being the lowest bit."""
    stages = _stages(divider, "divider")
    values = {inst.pins["Q"]: (count >> k) & 1 for k, inst in enumerate(stages)}
    gates = [inst for inst in divider.instances if inst.master != divider.stage]

    # settle the gates between the stages
    for _ in range(len(gates) + 1):
        settled = True
        for inst in gates:
            cell = CELLS[inst.master]
            output = inst.pins[cell.outputs[0]]
            inputs = [inst.pins.get(pin) for pin in cell.inputs]
            if output in values or not all(net in values for net in inputs):
                continue
            values[output] = LOGIC[inst.master](*(values[net] for net in inputs))
            settled = False
        if settled:
            break

    result = 0
    for k, inst in enumerate(stages):
        if inst.pins["D"] not in values:
            raise ShuttleCoreError(f"divider {divider.name}: nothing sets {inst.name}'s D ({inst.pins['D']})")
        result |= values[inst.pins["D"]] << k
    return result


def check_divider(divider):
    """Every count must step to the next one, so that stage k divides CLK by 2^k."""
    modulus = 2**divider.stages
    for count in range(modulus):
        after = next_count(divider, count)
        expected = (count + 1) % modulus
        if after != expected:
            width = divider.stages
            raise ShuttleCoreError(
                f"divider {divider.name}: stages {width} to 1 go from {count:0{width}b} to "
                f"{after:0{width}b} on a CLK edge instead of {expected:0{width}b}"
            )
    return modulus


def ports(parts):
    """Input ports that some pin uses, and one output port for each part."""
    used = {net for part in parts for inst in part.instances for net in inst.pins.values()}
    return [port for port in INPUT_PORTS if port in used], [part.output_port for part in parts]


def check_connections(parts):
    """Each net has one driver and a load, and every input pin has a net."""
    inputs, outputs = ports(parts)
    instances = [inst for part in parts for inst in part.instances]
    twice = sorted(name for name, count in Counter(inst.name for inst in instances).items() if count > 1)
    if twice:
        raise ShuttleCoreError(f"instances given twice: {', '.join(twice)}")

    drivers = defaultdict(list, {port: [f"port {port}"] for port in inputs})
    loads = defaultdict(list, {port: [f"port {port}"] for port in outputs})
    for inst in instances:
        cell = CELLS[inst.master]
        unknown = set(inst.pins) - set(cell.inputs) - set(cell.outputs)
        if unknown:
            raise ShuttleCoreError(f"{inst.name}: {inst.master} has no pin {', '.join(sorted(unknown))}")
        unconnected = [pin for pin in cell.inputs if pin not in inst.pins]
        if unconnected:
            raise ShuttleCoreError(f"{inst.name}: input {', '.join(unconnected)} has no net")
        for pin, net in inst.pins.items():
            (drivers if pin in cell.outputs else loads)[net].append(f"{inst.name}.{pin}")

    for net in sorted(set(drivers) | set(loads), key=_numbered):
        if len(drivers[net]) != 1:
            found = ", ".join(drivers[net]) or "nothing"
            raise ShuttleCoreError(f"net {net} is driven by {found}")
        if not loads[net]:
            raise ShuttleCoreError(f"net {net} drives nothing")
    clash = sorted({inst.name for inst in instances} & set(drivers))
    if clash:
        raise ShuttleCoreError(f"names used for both an instance and a net: {', '.join(clash)}")


BUILDERS = {
    Ring: (build_ring, check_ring),
    ShiftChain: (build_chain, check_chain),
    Divider: (build_divider, check_divider),
}


def build(module, parts):
    for part in parts:
        build_part, check_part = BUILDERS[type(part)]
        build_part(part)
        check_part(part)
    check_connections(parts)
    return module, parts


def verilog(module, parts, command):
    inputs, outputs = ports(parts)
    names = inputs + outputs
    lines = [f"// Generated by {command}; edit the parameters, not this file.", f"module {module} ("]
    lines += [f"    {port}," for port in names[:-1]] + [f"    {names[-1]}", ");"]
    lines += [f"  input {port};" for port in inputs]
    lines += [f"  output {port};" for port in outputs]

    for part in parts:
        nets = {net for inst in part.instances for net in inst.pins.values()} - set(names)
        nets = sorted(nets, key=_numbered)
        lines.append("")
        lines += [f"  wire {net};" for net in nets]
        for inst in part.instances:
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
    module, parts = build(*parse_parameters(text, str(parameters)))
    command = f"python -m uguisu.die.shuttle_core {_relative(parameters)} {_relative(output)}"
    text = verilog(module, parts, command)

    # An unchanged netlist keeps its time stamp, so ORFS does not rerun the flow for it.
    if not output.exists() or output.read_text() != text:
        output.write_text(text)
    return parts


def _relative(path):
    return Path(os.path.relpath(path.resolve(), Path.cwd())).as_posix()


def describe(part):
    if isinstance(part, Ring):
        return (
            f"{part.name}: ring of {part.stages} x {part.stage}, {check_ring(part)} inversions, "
            f"divided by {2 ** part.divider_stages}"
        )
    if isinstance(part, ShiftChain):
        return f"{part.name}: shift chain of {part.stages} x {part.stage}"
    return f"{part.name}: {part.stages} x {part.stage} counting, divided by {check_divider(part)}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uguisu.die.shuttle_core")
    parser.add_argument("parameters", nargs="?", default="block/shuttle_core.toml")
    parser.add_argument("output", nargs="?", default="block/shuttle_core.v")
    args = parser.parse_args(argv)
    try:
        parts = generate(args.parameters, args.output)
    except ShuttleCoreError as error:
        print(f"shuttle_core: {error}", file=sys.stderr)
        return 1
    for part in parts:
        print(describe(part))
    return 0


if __name__ == "__main__":
    sys.exit(main())
