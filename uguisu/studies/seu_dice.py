"""Single-node strike bench of the DICE ACFF: every storage node in both held states, with D equal to and
opposite to the stored value, on a grid of charges, each worker's cases in one ngspice session."""

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from uguisu import netlist
from uguisu.characterise import simulate
from uguisu.studies import acff_sizing, bench

CELL = "uguisu_dice_acff_1"
SCHEMATIC = Path("cells/uguisu_dice_acff_1.spice")
CHARGES_FC = (1, 2, 5, 10, 20, 50, 100, 200)
PS = 1e-12
NS = 1e-9
FC = 1e-15

# double-exponential strike, whose integral is the charge
RISE_S = 5 * PS
FALL_S = 50 * PS
# the stored state is forced until RELEASE_S, and the strike comes after a settling time
RELEASE_S = 10 * PS
FORCE_OFF_S = 20 * PS
FORCE_SIEMENS = 1.0
STRIKE_S = 0.5 * NS
# the strike is taken to end 5 tf after it starts, and the flags arm 300 ps after that
STRIKE_END_S = STRIKE_S + 5 * FALL_S
ARM_S = STRIKE_END_S + 300 * PS
# ngspice puts the time point of the ARM_S breakpoint a few ulps early, so the deck arms 1 fs before ARM_S
ARM_EARLY_S = 1e-3 * PS
END_S = STRIKE_S + 1000 * NS
MOST_STEP_S = 100 * PS
MARK_S = 25 * PS
# a node is settled within this fraction of the supply from a rail
SETTLED = 0.1
LOAD_F = 1 * FC
STORAGE_CAP_F = 1 * FC
TAG = "dut"

CONDITIONS = [("tt", 1.2, 25), ("ss", 1.08, 125), ("ss", 1.08, -40), ("ff", 1.32, -40),
              ("tt", 1.2, -40), ("tt", 1.2, 125), ("sf", 1.08, -40), ("sf", 1.08, 125),
              ("fs", 1.08, -40), ("fs", 1.08, 125), ("ff", 1.32, 125)]

STOP_MET = re.compile(r"condition met: stop\s+when", re.I)
INTERRUPTED = re.compile(r"^\s*tran simulation interrupted\s*$", re.I)


@dataclass(frozen=True)
class Case:
    node: str
    q: int
    data: int
    charge_fc: float


@dataclass(frozen=True)
class Verdict:
    upset: bool
    # "recovered" or "upset" for a run stopped by its flags, "end" for one judged 1 us after the strike
    stop: str
    judged_s: float
    recovery_s: float = None
    # whether every node and output was right when the strike began
    held: bool = True


def clock_level(cell, node):
    """The CLK level at which NODE's latch holds."""
    for level, nodes in bench.cell_facts(cell)["held"].items():
        if node in nodes:
            return level
    raise bench.BenchError(f"{cell} has no latch holding {node}")


def cases(cell):
    facts = bench.cell_facts(cell)
    return [Case(node, q, data, charge) for node in facts["storage"] for q in (0, 1) for data in (q, 1 - q)
            for charge in CHARGES_FC]


def storage_targets(cell, case):
    """The value each storage node must hold for CASE to count as recovered.

    The struck latch and the latch after it hold Q. While CLK = 0 the master is open and follows D, so its
    nodes take the state that D writes (set from t = 0, so the cell never has to write).
    """
    values = bench.states(cell, case.q)
    if clock_level(cell, case.node) == 0:
        written = bench.states(cell, case.data)
        for node in bench.cell_facts(cell)["held"][1]:
            values[node] = written[node]
    return values


def output_targets(cell, case):
    return {port: value if case.q else 1 - value for port, value in bench.cell_facts(cell)["outputs"].items()}


def struck_latch(cell, case):
    return bench.cell_facts(cell)["held"][clock_level(cell, case.node)]


def probe(node):
    return f"x{TAG}.{node.lower()}"


def columns(cell):
    """The vectors that every case writes, after time."""
    facts = bench.cell_facts(cell)
    return [f"v({probe(node)})" for node in facts["storage"]] + [f"v({port.lower()})" for port in facts["outputs"]]


def amplitude(charge_fc):
    return charge_fc * FC / (FALL_S - RISE_S)


def strike_shape(current):
    return f"{0:g} {current:.6g} {STRIKE_S:.6g} {RISE_S:.6g} {STRIKE_S:.6g} {FALL_S:.6g}"


def source_name(node, value):
    """The strike source of NODE while it holds VALUE: at an NMOS drain for 1, at a PMOS drain for 0."""
    return f"istrike{value}_{node.lower()}"


def circuit(cell, vdd):
    """Instance, sources, forcing, strike sources and the flag; every case sets them by alter."""
    facts = bench.cell_facts(cell)
    outputs = {port: port.lower() for port in facts["outputs"]}
    lines = [f"vdd vdd 0 {vdd:.6g}", "vclk clk 0 dc 0", "vd d 0 dc 0",
             bench.instance(cell, TAG, {"CLK": "clk", "D": "d", "VDD": "vdd", **outputs})]
    lines += [f"cload_{net} {net} 0 {LOAD_F:.6g}" for net in outputs.values()]

    # stored state, forced through a conductance until RELEASE_S
    lines.append(f"vforce force 0 pwl(0 1 {RELEASE_S:.6g} 1 {FORCE_OFF_S:.6g} 0)")
    for node in facts["storage"]:
        lines += [f"vtarget_{node.lower()} target_{node.lower()} 0 dc 0",
                  f"bforce_{node.lower()} {probe(node)} 0 i = {FORCE_SIEMENS:g} * v(force) * "
                  f"(v({probe(node)}) - v(target_{node.lower()}))"]
    lines += [f"vtarget_{net} target_{net} 0 dc 0" for net in outputs.values()]
    lines += [f"vlatch{level} latch{level} 0 dc 0" for level in facts["held"]]

    # ngspice sets no breakpoint at the start of an altered exp source and can step over a strike, and with
    # a breakpoint at the start alone its steps along the tail grew until 20 fC went in as 20.7 fC, so a
    # piecewise-linear source that nothing reads puts time points every MARK_S through the strike and at
    # the arming time
    marks = [STRIKE_S + k * MARK_S for k in range(round((STRIKE_END_S - STRIKE_S) / MARK_S) + 1)] + [ARM_S]
    lines.append(f"vmarks marks 0 {bench.pwl([(0, 0)] + [(t, k % 2) for k, t in enumerate(marks)])}")

    # strike sources, out of a node that holds 1 and into one that holds 0
    idle = strike_shape(0)
    for node in facts["storage"]:
        lines += [f"{source_name(node, 1)} {probe(node)} 0 exp({idle})",
                  f"{source_name(node, 0)} vdd {probe(node)} exp({idle})"]

    band = SETTLED * vdd
    kept = [f"abs(v({probe(node)}) - v(target_{node.lower()})) < {band:.6g}" for node in facts["storage"]]
    kept += [f"abs(v({net}) - v(target_{net})) < {band:.6g}" for net in outputs.values()]
    flipped = []
    for level, nodes in facts["held"].items():
        terms = [f"abs(v({probe(node)}) + v(target_{node.lower()}) - {vdd:.6g}) < {band:.6g}" for node in nodes]
        flipped.append(f"(v(latch{level}) > 0.5 && " + " && ".join(terms) + ")")
    condition = "(" + " && ".join(kept) + ") || " + " || ".join(flipped)
    # the arming is a node of its own, written beside the other vectors, so that the judge reads the very
    # value that the flag used
    lines.append(f"barm arm 0 v = time >= {ARM_S - ARM_EARLY_S:.12g} ? 1 : 0")
    lines.append(f"bflag flag 0 v = (v(arm) > 0.5) && ({condition}) ? 1 : 0")
    return lines


def settings(cell, case, vdd):
    """(source, value) pairs that set CASE's levels, targets and latch."""
    level = clock_level(cell, case.node)
    found = [("vclk", level * vdd), ("vd", case.data * vdd)]
    found += [(f"vtarget_{node.lower()}", value * vdd) for node, value in storage_targets(cell, case).items()]
    found += [(f"vtarget_{port.lower()}", value * vdd) for port, value in output_targets(cell, case).items()]
    found += [(f"vlatch{other}", float(other == level)) for other in bench.cell_facts(cell)["held"]]
    return found


def case_file(index):
    return f"case{index:03d}.txt"


def session_deck(cell, condition, chosen, early_stop=True, probes=()):
    """One ngspice session that runs CHOSEN, a list of (index, case), one transient each, and writes PROBES
    beside the bench's own vectors."""
    vdd = condition.vdd
    vectors = ["time", *columns(cell), "v(flag)", "v(arm)", *probes]
    control = [f"save {' '.join(v for v in vectors if v != 'time')}"]
    if early_stop:
        control.append("stop when v(flag) > 0.5")
    previous = None
    for index, case in chosen:
        value = storage_targets(cell, case)[case.node]
        struck = source_name(case.node, value)
        control.append(f"echo case {index} {case.node} q={case.q} d={case.data} {case.charge_fc:g} fC")
        control += [f"alter {source} dc = {level:.6g}" for source, level in settings(cell, case, vdd)]
        if previous and previous != struck:
            control.append(f"alter {previous} exp = [ {strike_shape(0)} ]")
        control.append(f"alter {struck} exp = [ {strike_shape(amplitude(case.charge_fc))} ]")
        control += [f"tran {PS:.6g} {END_S:.6g} 0 {MOST_STEP_S:.6g}",
                    f"wrdata {case_file(index)} {' '.join(vectors[1:])}", "destroy all"]
        previous = struck
    return bench.deck(f"single-node strikes of {cell}, {len(chosen)} cases", condition, circuit(cell, vdd),
                      control)


def session(folder, text, files, kit_facts):
    """Run one ngspice session in FOLDER; returns its tables and its CPU seconds.

    A transient ended by `stop when` makes ngspice print "tran simulation interrupted", which the
    characteriser reads as a failure; here each such line must follow a met stop condition.
    """
    folder = Path(folder)
    before = simulate.spent().get(folder.resolve(), 0.0)
    try:
        log, returncode = simulate.execute(folder, text, kit_facts)
    except simulate.SimulationError as error:
        raise bench.BenchError(str(error)) from None
    cpu = simulate.spent().get(folder.resolve(), 0.0) - before
    check_log(log, returncode, folder)
    missing = [name for name in files if not (folder / name).is_file()]
    if missing:
        raise bench.BenchError(f"ngspice wrote no {missing[0]} in {folder}")
    return {name: bench.read_table(folder / name) for name in files}, cpu


def check_log(log, returncode, folder):
    met = 0
    for line in log.splitlines():
        if STOP_MET.search(line):
            met += 1
        elif INTERRUPTED.match(line):
            if met == 0:
                raise bench.BenchError(f"ngspice in {folder} interrupted a transient without a met stop condition")
            met -= 1
        elif simulate.FAILURES.match(line):
            raise bench.BenchError(f"ngspice failed in {folder}: {line.strip()}")
    if returncode != 0:
        raise bench.BenchError(f"ngspice failed in {folder}: exit status {returncode}")


def judge(cell, case, table, vdd, early_stop=True):
    """The verdict on CASE from its written table.

    With EARLY_STOP the run is judged at the first time point armed by the deck's arming vector where every
    storage node and output is at its right rail (recovered) or every node of the struck latch is at its
    flipped rail (upset), or else at END_S. A node near the wrong rail is not settled. A run that stopped
    anywhere else, or where the flag does not agree, has no verdict and fails. Without EARLY_STOP the run
    must reach END_S and is judged there.
    """
    stamps = bench.vector(table, "time")
    if len(stamps) < 2 or stamps[0] != 0 or np.any(np.diff(stamps) <= 0):
        raise bench.BenchError(f"case {case}: the time vector is not rising from 0")
    band = SETTLED * vdd
    targets = storage_targets(cell, case)
    values = {node: bench.vector(table, f"v({probe(node)})") for node in targets}
    outputs = {port: bench.vector(table, f"v({port.lower()})") for port in bench.cell_facts(cell)["outputs"]}
    for name, wave in [*values.items(), *outputs.items()]:
        if not np.all(np.isfinite(wave)):
            raise bench.BenchError(f"case {case}: {name} is not finite")

    back = np.ones(len(stamps), dtype=bool)
    for node, target in targets.items():
        back &= np.abs(values[node] - target * vdd) < band
    right = back.copy()
    for port, target in output_targets(cell, case).items():
        right &= np.abs(outputs[port] - target * vdd) < band
    flipped = np.ones(len(stamps), dtype=bool)
    for node in struck_latch(cell, case):
        flipped &= np.abs(values[node] - (1 - targets[node]) * vdd) < band

    armed = arming(table, stamps, case)
    stops = np.nonzero(armed & (right | flipped))[0]
    first = int(stops[0]) if len(stops) else None
    last = len(stamps) - 1
    reached_end = stamps[-1] >= END_S * (1 - 1e-9)
    if early_stop:
        flag = bench.vector(table, "v(flag)")
        if (first is None) != (flag[-1] < 0.5) or np.any(flag[:-1] > 0.5):
            raise bench.BenchError(f"case {case}: the flag source and the judge disagree")
        if first is not None and first != last:
            raise bench.BenchError(f"case {case}: the run ended at {stamps[-1]:.4g} s, not where it settled "
                                   f"({stamps[first]:.4g} s)")
    if not early_stop:
        first = None
    if first is None and not reached_end:
        raise bench.BenchError(f"case {case}: the run ended at {stamps[-1]:.4g} s, before {END_S:.4g} s, unsettled")

    at = last if first is None else first
    stop = "end" if first is None else ("recovered" if right[at] else "upset")
    held = bool(right[max(np.searchsorted(stamps, STRIKE_S, side="right") - 1, 0)])
    if not right[at]:
        return Verdict(True, stop, float(stamps[at]), held=held)
    return Verdict(False, stop, float(stamps[at]), recovery(stamps[:at + 1], values, targets, back[:at + 1], vdd),
                   held)


def arming(table, stamps, case):
    """Whether each time point is armed, read from the arming vector that the flag also reads.

    Times are written with ten digits and cannot place a point at the threshold, so only away from it must
    the vector agree with the time. A table from a deck that arms elsewhere fails there.
    """
    level = bench.vector(table, "v(arm)")
    if not np.all(np.minimum(np.abs(level), np.abs(level - 1)) < 1e-6):
        raise bench.BenchError(f"case {case}: the arming vector is not 0 or 1 at every time point")
    armed = level > 0.5
    if np.any(armed[:-1] & ~armed[1:]):
        raise bench.BenchError(f"case {case}: the arming vector falls back to 0")
    threshold = ARM_S - ARM_EARLY_S
    clear = np.abs(stamps - threshold) > threshold * 1e-9
    if np.any(armed[clear] != (stamps[clear] >= threshold)):
        raise bench.BenchError(f"case {case}: the arming vector does not step at {threshold:.10g} s")
    return armed


def recovery(stamps, values, targets, back, vdd):
    """Time from the strike until every storage node is back within the band of its stored rail for good."""
    after = stamps > STRIKE_S
    away = np.nonzero(~back & after)[0]
    if len(away) == 0:
        return 0.0
    i = int(away[-1])
    band = SETTLED * vdd
    crossing = stamps[i]
    for node, target in targets.items():
        distance = np.abs(values[node][i:i + 2] - target * vdd) - band
        if distance[0] >= 0:
            share = distance[0] / (distance[0] - distance[1])
            crossing = max(crossing, stamps[i] + share * (stamps[i + 1] - stamps[i]))
    return float(crossing - STRIKE_S)


def split(found, workers):
    """Cases dealt out to WORKERS sessions in turn, each with its index."""
    numbered = list(enumerate(found))
    return [numbered[k::workers] for k in range(workers) if numbered[k::workers]]


def measure(cell, condition, folder, workers=2, kit_facts=None, chosen=None, early_stop=True):
    """Verdict of every case at CONDITION and the CPU seconds of the sessions."""
    kit_facts = kit_facts or bench.kit()
    found = cases(cell) if chosen is None else list(chosen)
    shares = split(found, workers)

    def work(k):
        share = shares[k]
        text = session_deck(cell, condition, share, early_stop)
        return share, *session(Path(folder) / f"worker{k}", text, [case_file(i) for i, _ in share], kit_facts)

    with ThreadPoolExecutor(len(shares)) as pool:
        results = list(pool.map(work, range(len(shares))))
    verdicts = {}
    cpu = 0.0
    for share, tables, spent in results:
        cpu += spent
        for index, case in share:
            verdicts[index] = judge(cell, case, tables[case_file(index)], condition.vdd, early_stop)
    if sorted(verdicts) != list(range(len(found))):
        raise bench.BenchError(f"{len(found) - len(verdicts)} of {len(found)} cases have no verdict")
    return [(case, verdicts[i]) for i, case in enumerate(found)], cpu


def figures(results):
    if not results:
        raise bench.BenchError("no case was run")
    recovered = [verdict.recovery_s for _, verdict in results if not verdict.upset]
    found = {"single_node_upsets": sum(verdict.upset for _, verdict in results),
             "sweep_max_fc": max(case.charge_fc for case, _ in results)}
    if recovered:
        found["recovery_max_ns"] = max(recovered) / NS
    return found


def upset_lines(results, condition):
    return [f"upset: node {case.node}, Q = {case.q}, D = {case.data}, {case.charge_fc:g} fC, "
            f"{condition.corner}, {condition.temp:g} C, judged at {verdict.judged_s / NS:.4g} ns ({verdict.stop})"
            + ("" if verdict.held else ", the stored state was not held before the strike")
            for case, verdict in results if verdict.upset]


def write_cases(path, results):
    rows = ["node q d charge_fc upset stop judged_ns recovery_ns held"]
    for case, verdict in results:
        recovery_ns = "-" if verdict.recovery_s is None else f"{verdict.recovery_s / NS:.6g}"
        rows.append(f"{case.node} {case.q} {case.data} {case.charge_fc:g} {int(verdict.upset)} {verdict.stop} "
                    f"{verdict.judged_s / NS:.6g} {recovery_ns} {int(verdict.held)}")
    Path(path).write_text("\n".join(rows) + "\n")


def signoff_bench(cell, workers):
    condition = bench.condition()
    folder = condition.folder / "seu_dice"
    results, cpu = measure(cell, condition, folder, workers)
    write_cases(folder / "cases.txt", results)
    lines = upset_lines(results, condition)
    (folder / "upsets.txt").write_text("".join(line + "\n" for line in lines))
    for line in lines:
        print(line, file=sys.stderr)
    print(f"seu_dice: {len(results)} cases in {cpu:.1f} CPU-seconds", file=sys.stderr)
    found = figures(results)
    if "recovery_max_ns" not in found:
        print("seu_dice: no case recovered, so recovery_max_ns is not printed", file=sys.stderr)
    return found


def schematic_copy(source, destination, cell):
    """A copy of the schematic with STORAGE_CAP_F from every storage node to VSS inside the subcircuit."""
    source = Path(source)
    try:
        found = netlist.schematic_storage_nodes(source, cell)
    except (OSError, netlist.NetlistError) as error:
        raise bench.BenchError(f"{source}: {error}") from None
    expected = sorted(bench.cell_facts(cell)["storage"])
    if found != expected:
        raise bench.BenchError(f"{source} has storage nodes {', '.join(found)}, not {', '.join(expected)}")
    text = source.read_text()
    end = re.search(rf"^\.ends\s+{re.escape(cell)}\s*$", text, re.M | re.I)
    if end is None:
        raise bench.BenchError(f"{source} does not end subcircuit {cell}")
    capacitors = "".join(f"cstorage_{node} {node} VSS {STORAGE_CAP_F:.6g}\n" for node in found)
    Path(destination).parent.mkdir(parents=True, exist_ok=True)
    Path(destination).write_text(text[:end.start()] + "* storage node load\n" + capacitors + text[end.start():])
    return Path(destination)


def study(cell, schematic, out, workers):
    kit_facts = bench.kit()
    netlist_path = schematic_copy(schematic, Path(out) / "cell.spice", cell)
    rows = []
    for process, vdd, temp in CONDITIONS:
        folder = Path(out) / f"{process}_{vdd:g}V_{temp}C"
        header = acff_sizing.header(folder, kit_facts, process, vdd, temp)
        condition = bench.Condition(process, process, vdd, temp, header, netlist_path.resolve(), folder)
        started = time.monotonic()
        results, cpu = measure(cell, condition, folder, workers, kit_facts)
        write_cases(folder / "cases.txt", results)
        lines = upset_lines(results, condition)
        for line in lines:
            print(line, file=sys.stderr)
        rows.append(((process, vdd, temp), results, cpu, time.monotonic() - started, lines))
        print(f"seu_dice: {process} {vdd:g} V {temp} C done", file=sys.stderr)
    return rows


def study_report(rows, command, schematic, workers):
    table = ["| condition | upsets | recovery_max_ns | sweep_max_fc | runs to 1 us | CPU-seconds | wall seconds |",
             "|---|---|---|---|---|---|---|"]
    listed = []
    for (process, vdd, temp), results, cpu, wall, lines in rows:
        found = figures(results)
        recovery_ns = found.get("recovery_max_ns")
        unsettled = sum(verdict.stop == "end" for _, verdict in results)
        table.append(f"| {process}, {vdd:g} V, {temp} C | {found['single_node_upsets']} | "
                     f"{'none recovered' if recovery_ns is None else f'{recovery_ns:.3g}'} | "
                     f"{found['sweep_max_fc']:g} | {unsettled} | {cpu:.1f} | {wall:.1f} |")
        listed += [line.removeprefix("upset: ") for line in lines]
    count = len(rows[0][1]) if rows else 0
    text = [
        f"Generated by `{command}` on {schematic} with {STORAGE_CAP_F / FC:g} fF from each storage node to VSS.", "",
        f"Every condition runs {count} strikes (every storage node, both held states, D equal to and opposite to "
        f"the stored value, {', '.join(f'{q:g}' for q in CHARGES_FC)} fC) in {workers} ngspice sessions, one a "
        "worker. CPU-seconds are those of the ngspice processes. ff, 1.32 V, -40 C is a point of both signoff "
        "configurations and is run once.", "", *table, ""]
    if listed:
        text += ["Upsets (node, held Q, D, charge, corner, temperature, where the run was judged):", "",
                 *[f"- {line}" for line in listed], ""]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uguisu.studies.seu_dice", description=__doc__)
    parser.add_argument("cell", nargs="?", default=CELL)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--schematic", nargs="?", const=str(SCHEMATIC), default=None,
                        help="run the study at every condition on this schematic (default: %(const)s)")
    parser.add_argument("--report", default="reports/seu_dice_schematic.md")
    parser.add_argument("--out", default="build/studies/seu_dice")
    arguments = parser.parse_args(argv)
    try:
        if arguments.schematic is None:
            found = signoff_bench(arguments.cell, arguments.workers)
        else:
            rows = study(arguments.cell, arguments.schematic, arguments.out, arguments.workers)
    except bench.BenchError as error:
        print(f"seu_dice: {error}", file=sys.stderr)
        return 1
    if arguments.schematic is None:
        bench.report(found)
        return 0
    command = "python -m uguisu.studies.seu_dice" + "".join(f" {a}" for a in (argv or sys.argv[1:]))
    Path(arguments.report).write_text(study_report(rows, command, arguments.schematic, arguments.workers))
    print(f"wrote {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
