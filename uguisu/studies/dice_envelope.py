"""Write envelope of the DICE ACFF: the least CLK-low and CLK-high pulses that write every case at the ten points,
and where no pulse up to 20 ns writes, the least supply at which one does."""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from uguisu import netlist
from uguisu.characterise import measure, simulate
from uguisu.studies import acff_sizing, bench, write

CELL = "uguisu_dice_acff_1"
SCHEMATIC = Path("cells/uguisu_dice_acff_1.spice")
CONDITIONS = acff_sizing.CONDITIONS
# supply search where no pulse writes, in V
SUPPLY_STEP = 0.02
HIGHEST_SUPPLY = 1.44
# capacitance added on each storage node of a schematic, in F, which stands in for the wiring of the layout
SCHEMATIC_LOAD_F = 1e-15


def loaded_schematic(text, cell, load_f, out):
    """A copy of the schematic whose subcircuit CELL holds a capacitor of LOAD_F on each storage node."""
    subcircuits = netlist.read_subcircuits(text)
    nodes = netlist.storage_nodes(subcircuits, cell)
    lines = text.splitlines()
    ends = [k for k, line in enumerate(lines) if line.split()[:2] == [".ends", cell]]
    if len(ends) != 1:
        raise bench.BenchError(f"the schematic closes {cell} {len(ends)} times, not once, with '.ends {cell}'")
    loads = [f"cstore_{node.lower()} {node} VSS {load_f:.6g}" for node in nodes]
    lines[ends[0]:ends[0]] = ["* storage-node loads of a schematic-level study", *loads]
    path = Path(out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def resized(text, cell, sizes):
    """The schematic with the devices named in SIZES, {device: (w, l) in um}, resized in both copies.

    A device is named without its copy's suffix (XSFP for XSFP_u and XSFP_l)."""
    names = {device.name for device in netlist.transistors(netlist.read_subcircuits(text), cell)}
    lines = text.splitlines()
    for device, (w, l) in sizes.items():
        copies = {f"{device}_u", f"{device}_l"}
        if not copies <= names:
            raise bench.BenchError(f"{cell} has no devices {' and '.join(sorted(copies))}")
        for k, line in enumerate(lines):
            words = line.split()
            if words and words[0] in copies:
                lines[k] = " ".join(f"w={w:g}u" if word.lower().startswith("w=") else
                                    f"l={l:g}u" if word.lower().startswith("l=") else word for word in words)
    return "\n".join(lines) + "\n"


def size(text):
    """DEVICE=W/L in um, as the command line gives it."""
    device, _, dimensions = text.partition("=")
    try:
        w, l = (float(value) for value in dimensions.split("/"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not DEVICE=W/L") from None
    if w <= 0 or l <= 0 or not device:
        raise argparse.ArgumentTypeError(f"{text!r} is not DEVICE=W/L with a positive size")
    return device, (w, l)


def writes_every_case(condition, folder, ramp, kit_facts, counter):
    def writes(cycle):
        return not write.failures(CELL, condition, cycle, Path(folder) / f"write{next(counter):03d}", ramp, kit_facts)
    return writes


def least_pulses(condition, folder, ramp, kit_facts):
    """(least CLK-low, least CLK-high) in s; the low pulse is found with CLK high for the longest pulse, and the
    high pulse with CLK low for twice the least low pulse. None where no pulse of the grid writes."""
    writes = writes_every_case(condition, folder, ramp, kit_facts, iter(range(10 ** 6)))
    longest = write.PULSE_GRID_S[-1] * write.NS
    low = write.least_pulse(lambda pulse: writes(write.Cycle(pulse, longest)), ramp)
    if low is None:
        return None, None
    high = write.least_pulse(lambda pulse: writes(write.Cycle(2 * low, pulse)), ramp)
    return low, high


def least_supply(point, netlist_path, folder, kit_facts, ramp):
    """Least supply in V, on a grid of SUPPLY_STEP above the point's own, at which a cycle of the longest pulses
    writes every case; None up to HIGHEST_SUPPLY."""
    process, vdd, temp = point
    longest = write.PULSE_GRID_S[-1] * write.NS
    steps = round((HIGHEST_SUPPLY - vdd) / SUPPLY_STEP)
    for k in range(1, steps + 1):
        supply = round(vdd + k * SUPPLY_STEP, 3)
        where = Path(folder) / f"supply{supply:.2f}"
        condition = bench.Condition(process, process, supply, temp,
                                    acff_sizing.header(where, kit_facts, process, supply, temp), netlist_path, where)
        if not write.failures(CELL, condition, write.Cycle(longest, longest), where / "write", ramp, kit_facts):
            return supply
    return None


# CLK to Q: two rising CLK edges, the first capturing D = 1 and the second D = 0, into LOAD_F on each output
DELAY_LOAD_F = 5e-15
DELAY_PERIOD_S = 10 * write.NS
DELAY_POINT = ("tt", 1.2, 25)


def delay_deck(condition, ramp):
    vdd = condition.vdd
    half = ramp / 2
    rises = (2 * write.NS, 2 * write.NS + DELAY_PERIOD_S)
    clock = [(0, 0)]
    for edge in rises:
        clock += [(edge - half, 0), (edge + half, vdd), (edge + DELAY_PERIOD_S / 2 - half, vdd),
                  (edge + DELAY_PERIOD_S / 2 + half, 0)]
    data = [(0, 0), (0.5 * write.NS, 0), (0.5 * write.NS + ramp, vdd), (rises[1] - 1.5 * write.NS, vdd),
            (rises[1] - 1.5 * write.NS + ramp, 0)]
    outputs = bench.output_nets(CELL, "t")
    lines = [f"vdd vdd 0 {vdd:.6g}", f"vclk clk 0 {bench.pwl(clock)}", f"vd d 0 {bench.pwl(data)}",
             bench.instance(CELL, "t", {"CLK": "clk", "D": "d", "VDD": "vdd", **outputs})]
    lines += [f"c{net} {net} 0 {DELAY_LOAD_F:.6g}" for net in outputs.values()]
    lines.append(".ic " + " ".join(f"v(xt.{node.lower()})={value * vdd:.6g}"
                                   for node, value in bench.states(CELL, 0).items()))
    end = rises[1] + DELAY_PERIOD_S / 2
    step = 5 * write.PS
    control = [f"tran {step:.4g} {end:.6g} 0 {step:.4g}",
               "wrdata delays.txt v(clk) " + " ".join(f"v({net})" for net in outputs.values())]
    return bench.deck(f"CLK to output delays of {CELL}", condition, lines, control), rises


def delays(table, rises, vdd):
    """CLK to Q and Q_N delays in s, from the 50 % point of each rising CLK edge: the first edge captures
    D = 1 (Q rises, Q_N falls), the second D = 0."""
    time = bench.vector(table, "time")
    clock = bench.vector(table, "v(clk)")
    found = {}
    try:
        for k, edge in enumerate(rises):
            start = measure.crossing(time, clock, vdd / 2, "rise", after=edge - write.NS)
            for pin in bench.cell_facts(CELL)["outputs"]:
                direction = "rise" if bench.output_value(CELL, pin, 1 - k) else "fall"
                wave = bench.vector(table, f"v({bench.output_net(pin, 't')})")
                found[(pin, direction)] = measure.crossing(time, wave, vdd / 2, direction, after=start) - start
    except measure.MeasureError as error:
        raise bench.BenchError(f"CLK to output: {error}") from None
    for key, delay in found.items():
        if delay > DELAY_PERIOD_S / 2:
            raise bench.BenchError(f"CLK to {key[0]} {key[1]}: {delay:.4g} s, past the CLK-high half of the cycle")
    return found


def clock_to_outputs(netlist_path, out):
    process, vdd, temp = DELAY_POINT
    kit_facts = bench.kit()
    folder = Path(out) / "delays"
    condition = bench.Condition(process, process, vdd, temp, acff_sizing.header(folder, kit_facts, process, vdd, temp),
                                netlist_path, folder / "run")
    text, rises = delay_deck(condition, bench.fastest_ramp(kit_facts.grid, "rise"))
    return delays(bench.run(condition.folder, text, ["delays.txt"], kit_facts)["delays.txt"], rises, vdd)


def ngspice_seconds():
    return sum(simulate.spent().values())


def study(point, netlist_path, out):
    start = ngspice_seconds()
    process, vdd, temp = point
    kit_facts = bench.kit()
    folder = Path(out) / f"{process}_{temp}"
    condition = bench.Condition(process, process, vdd, temp, acff_sizing.header(folder, kit_facts, process, vdd, temp),
                                netlist_path, folder)
    ramp = bench.fastest_ramp(kit_facts.grid, "rise")
    low, high = least_pulses(condition, folder, ramp, kit_facts)
    supply = least_supply(point, netlist_path, folder, kit_facts, ramp) if low is None else None
    return point, low, high, supply, ngspice_seconds() - start


def row(point, low, high, supply):
    process, vdd, temp = point
    if low is not None:
        return f"| {process}, {vdd:g} V, {temp} C | {low * 1e12:.0f} | {high * 1e12:.0f} | {vdd:.2f} |"
    reach = f"{supply:.2f}" if supply is not None else f"none up to {HIGHEST_SUPPLY:.2f}"
    return f"| {process}, {vdd:g} V, {temp} C | none up to 20000 | none up to 20000 | {reach} |"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uguisu.studies.dice_envelope", description=__doc__)
    parser.add_argument("--netlist", default=str(SCHEMATIC),
                        help="netlist holding the cell; the schematic (default) gets 1 fF on each storage node")
    parser.add_argument("--out", default="build/studies/dice_envelope")
    parser.add_argument("--report", default="reports/dice_envelope.md")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--size", action="append", type=size, default=[], metavar="DEVICE=W/L",
                        help="a candidate sizing of the schematic: DEVICE (XSFP for XSFP_u and XSFP_l) at W/L um")
    arguments = parser.parse_args(argv)
    try:
        source = Path(arguments.netlist).resolve()
        if not source.is_file():
            raise bench.BenchError(f"no netlist {arguments.netlist}")
        used = source
        if source == SCHEMATIC.resolve():
            text = resized(source.read_text(), CELL, dict(arguments.size))
            used = loaded_schematic(text, CELL, SCHEMATIC_LOAD_F,
                                    Path(arguments.out).resolve() / "loaded_schematic.spice")
        elif arguments.size:
            raise bench.BenchError("--size resizes the schematic only")
        with ProcessPoolExecutor(arguments.workers) as pool:
            results = list(pool.map(study, CONDITIONS, [used] * len(CONDITIONS),
                                    [str(Path(arguments.out).resolve())] * len(CONDITIONS)))
        found = clock_to_outputs(used, Path(arguments.out).resolve())
    except (bench.BenchError, netlist.NetlistError) as error:
        print(f"dice_envelope: {error}", file=sys.stderr)
        return 1
    command = "python -m uguisu.studies.dice_envelope" + "".join(f" {a}" for a in (argv or sys.argv[1:]))
    loads = " with 1 fF on each storage node" if used != source else ""
    text = [f"Generated by `{command}` on {arguments.netlist}{loads}.", "",
            "The least CLK-low pulse writes every case of the write bench (both D and both previous states) with "
            "CLK high for 20 ns, and the least CLK-high pulse writes them with CLK low for twice that pulse. Where "
            f"no CLK-low pulse up to 20 ns writes, the supply is raised in {SUPPLY_STEP * 1e3:.0f} mV steps until "
            "a cycle of 20 ns pulses writes every case.", "",
            "| point | least CLK low (ps) | least CLK high (ps) | least supply that writes (V) |", "|---|---|---|---|"]
    text += [row(point, low, high, supply) for point, low, high, supply, _ in results]
    process, vdd, temp = DELAY_POINT
    text += ["", f"CLK to output at {process}, {vdd:g} V, {temp} C, with the kit's fastest input ramp and "
             f"{DELAY_LOAD_F * 1e15:g} fF on each output, from the 50 % point of CLK to the 50 % point of the output:",
             "", "| output | rising (ps) | falling (ps) |", "|---|---|---|"]
    text += [f"| {pin} | {found[(pin, 'rise')] * 1e12:.0f} | {found[(pin, 'fall')] * 1e12:.0f} |"
             for pin in bench.cell_facts(CELL)["outputs"]]
    cpu = sum(seconds for *_, seconds in results)
    text += ["", f"ngspice CPU time of the workers: {cpu:.0f} s.", ""]
    Path(arguments.report).write_text("\n".join(text))
    outside = [point for point, low, *_ in results if low is None]
    print(f"dice_envelope_points_outside = {len(outside)}")
    print(f"wrote {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
