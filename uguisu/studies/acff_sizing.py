"""Schematic-level figures of the ACFF sizing: contention strength of each latch element in both AC states,
trip points, and the least CLK pulses that write, at every process corner and both temperature extremes."""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from uguisu import netlist
from uguisu.studies import bench, falling_edge, write

CELL = "uguisu_acff_1"
SCHEMATIC = Path("cells/uguisu_acff_1.spice")
CONDITIONS = [(process, vdd, temp) for process, vdd in (("tt", 1.2), ("ss", 1.08), ("ff", 1.32), ("sf", 1.08),
                                                          ("fs", 1.08)) for temp in (-40, 125)]

# output, input and AC gate of each latch element, and the side that must be the stronger in contention
ELEMENTS = {
    "master forward": ("MN", "M", None, "pmos"),
    "master feedback": ("M", "MN", "D", "pmos"),
    "slave forward": ("SN", "S", None, "nmos"),
    "slave feedback": ("S", "SN", "M", "nmos"),
}
RAILS = {"VDD", "VSS"}
# CLK falling transitions tried by the race search, in ns
RACE_GRID = (0.25, 0.5, 1.0, 1.5, 2.0, 2.5, 5.0)


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str
    parameters: tuple

    @property
    def pmos(self):
        return self.model.endswith("pmos")


def devices(text):
    subcircuits = netlist.read_subcircuits(text)
    if CELL not in subcircuits:
        raise bench.BenchError(f"the schematic has no subcircuit {CELL}")
    found = []
    for words in subcircuits[CELL][1]:
        positional = [w for w in words if "=" not in w]
        if len(positional) != 6 or positional[5] not in netlist.DEVICE_MODELS:
            raise bench.BenchError(f"not a four-terminal transistor: {' '.join(words)}")
        found.append(Device(positional[0], positional[1], positional[2], positional[3], positional[5],
                            tuple(w for w in words if "=" in w)))
    return found


def element(all_devices, output, storage):
    """The devices that drive OUTPUT, through inner nodes that are neither rails nor storage nodes."""
    nodes = {output}
    members = []
    grown = True
    while grown:
        grown = False
        for device in all_devices:
            if device in members or device.gate == "CLK":
                continue
            if {device.drain, device.source} & nodes:
                members.append(device)
                for net in (device.drain, device.source):
                    if net not in RAILS and net not in storage and net not in nodes:
                        nodes.add(net)
                        grown = True
    return members


def contention_deck(all_devices, storage, header, vdd):
    """Each element alone, output held at half supply, P gates low and N gates high, in both AC states."""
    lines = [f".include {header}", f"vhalf half 0 {vdd / 2:.6g}"]
    currents = []
    for label, (output, data_input, ac_gate, _) in ELEMENTS.items():
        members = element(all_devices, output, storage)
        for state in ((0, 1) if ac_gate else (None,)):
            tag = label.replace(" ", "_") + ("" if state is None else f"_{state}")
            lines += [f"vup_{tag} up_{tag} 0 {vdd:.6g}", f"vdown_{tag} down_{tag} 0 0",
                      f"vout_{tag} half out_{tag} 0"]
            for device in members:
                nets = []
                for net in (device.drain, device.gate, device.source):
                    if net == output:
                        nets.append(f"out_{tag}")
                    elif net == data_input:
                        nets.append("0" if device.pmos else f"up_{tag}")
                    elif net == ac_gate:
                        nets.append(f"up_{tag}" if state else "0")
                    elif net == "VDD":
                        nets.append(f"up_{tag}")
                    elif net == "VSS":
                        nets.append(f"down_{tag}")
                    else:
                        nets.append(f"{net.lower()}_{tag}")
                body = f"up_{tag}" if device.pmos else f"down_{tag}"
                lines.append(f"{device.name}_{tag} {' '.join(nets)} {body} {device.model} {' '.join(device.parameters)}")
            currents.append((label, state, f"i(vup_{tag})", f"i(vdown_{tag})"))
    return lines, currents


def contention(all_devices, storage, condition, folder):
    lines, currents = contention_deck(all_devices, storage, condition.header.resolve(), condition.vdd)
    vectors = " ".join(f"{up} {down}" for _, _, up, down in currents)
    text = "\n".join(["* contention strength of the ACFF latch elements", *lines, "", ".control",
                      "set num_threads=1", "set wr_vecnames", "op", f"wrdata contention.txt {vectors}",
                      "quit", ".endc", ".end"]) + "\n"
    table = bench.run(folder, text, ["contention.txt"])["contention.txt"]
    ratios = {}
    for label, state, up, down in currents:
        pull_up = abs(bench.vector(table, up)[0])
        pull_down = abs(bench.vector(table, down)[0])
        if pull_up <= 0 or pull_down <= 0:
            raise bench.BenchError(f"{label}: a path carries no current ({pull_up:.3g} A up, {pull_down:.3g} A down)")
        ratios[(label, state)] = pull_up / pull_down
    return ratios


def header(folder, kit_facts, process, vdd, temp):
    path = Path(folder) / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {process} {vdd} V {temp} C\n.lib {kit_facts.models} {kit_facts.sections[process]}\n"
                    f".temp {temp}\n.param vdd={vdd}\n")
    return path


def first_race(condition, folder, kit_facts):
    """Least CLK transition of RACE_GRID, in s, at which the falling-edge bench sees a race; None if none."""
    for k, transition in enumerate(RACE_GRID):
        if falling_edge.races(CELL, condition, transition * 1e-9, folder / f"race{k}", kit_facts):
            return transition * 1e-9
    return None


def study(point, root, out, netlist_path):
    process, vdd, temp = point
    kit_facts = bench.kit()
    folder = Path(out) / f"{process}_{temp}"
    condition = bench.Condition(process, process, vdd, temp, header(folder, kit_facts, process, vdd, temp),
                                (root / netlist_path).resolve(), folder)
    storage = set(bench.cell_facts(CELL)["storage"])
    ratios = contention(devices((root / SCHEMATIC).read_text()), storage, condition, folder / "contention")
    ramp = bench.fastest_ramp(kit_facts.grid, "rise")
    runs = iter(range(10 ** 6))

    def failures(cycle):
        return write.failures(CELL, condition, cycle, folder / f"write{next(runs):03d}", ramp, kit_facts)

    longest = write.PULSE_GRID_S[-1] * write.NS
    low = write.least_pulse(lambda pulse: not failures(write.Cycle(pulse, longest)), ramp)
    high = write.least_pulse(lambda pulse: not failures(write.Cycle(longest if low is None else 2 * low, pulse)), ramp)
    return point, ratios, low, high, first_race(condition, folder, kit_facts)


def table(results):
    labels = [(label, state) for label, (_, _, ac_gate, _) in ELEMENTS.items()
              for state in ((0, 1) if ac_gate else (None,))]
    heading = ["condition"] + [label if state is None else f"{label}, {ELEMENTS[label][2]} = {state}"
                               for label, state in labels] + ["least CLK low (ps)", "least CLK high (ps)",
                                                                     "first racing CLK fall (ps)"]
    rows = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    weakest = {}
    for (process, vdd, temp), ratios, low, high, race in results:
        cells = [f"{process}, {vdd:g} V, {temp} C"]
        for label, state in labels:
            lean = ratios[(label, state)] if ELEMENTS[label][3] == "pmos" else 1 / ratios[(label, state)]
            weakest[(label, state)] = min(weakest.get((label, state), lean), lean)
            cells.append(f"{lean:.2f}")
        cells += ["none up to 20000" if low is None else f"{low * 1e12:.0f}",
                  "none up to 20000" if high is None else f"{high * 1e12:.0f}",
                  f"none up to {RACE_GRID[-1] * 1e3:.0f}" if race is None else f"{race * 1e12:.0f}"]
        rows.append("| " + " | ".join(cells) + " |")
    return rows, weakest


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uguisu.studies.acff_sizing", description=__doc__)
    parser.add_argument("--out", default="build/studies/acff_sizing")
    parser.add_argument("--report", default="reports/acff_sizing.md")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--netlist", default=str(SCHEMATIC),
                        help="netlist holding the cell (default: the schematic)")
    arguments = parser.parse_args(argv)
    root = Path.cwd()
    try:
        with ProcessPoolExecutor(arguments.workers) as pool:
            results = list(pool.map(study, CONDITIONS, [root] * len(CONDITIONS), [arguments.out] * len(CONDITIONS),
                                     [arguments.netlist] * len(CONDITIONS)))
    except bench.BenchError as error:
        print(f"acff_sizing: {error}", file=sys.stderr)
        return 1
    rows, weakest = table(results)
    command = "python -m uguisu.studies.acff_sizing" + "".join(f" {a}" for a in (argv or sys.argv[1:]))
    text = [f"Generated by `{command}` on {arguments.netlist}.", "",
            "Contention strength, always taken from the schematic, is the current of each latch element's chosen side "
            "over the other side's, "
            "with the output held at half the supply and both sides' gates on, in each AC state. The chosen side is "
            "the PMOS in the master and the NMOS in the slave, so a figure above 1 means that the element leans "
            "the way its pass needs. The least "
            "pulses are those of the write bench (every D and previous state, the other CLK level held long). The "
            f"first racing CLK fall is the least 20 to 80 % transition of the grid {', '.join(f'{g:g}' for g in RACE_GRID)} ns "
            "at which the falling-edge bench sees a race.",
            "", *rows, ""]
    Path(arguments.report).write_text("\n".join(text))
    for (label, state), lean in weakest.items():
        print(f"{label.replace(' ', '_')}{'' if state is None else f'_{state}'}_weakest_lean = {lean:.4g}")
    print(f"wrote {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
