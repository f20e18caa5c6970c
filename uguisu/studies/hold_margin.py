"""Hold-margin bench: each held storage node against the trip point of every element that reads it."""

import argparse
import sys
from pathlib import Path

import numpy as np

from uguisu.studies import bench

OPEN_OHM = 1e15
FORCED_OHM = 1.0
SWEEP_STEP = 0.002


def cases(cell):
    """(tag, CLK level, D, node values, forced node) for both CLK levels, both held values and both D."""
    facts = bench.cell_facts(cell)
    found = []
    for clock, held in sorted(facts.get("forced", facts["held"]).items(), reverse=True):
        for q in (0, 1):
            for data in (0, 1):
                values = bench.states(cell, q)
                if clock == 0:
                    for node, follows in facts["open_master"].items():
                        values[node] = data if follows else 1 - data
                for node in held:
                    found.append((f"c{clock}q{q}d{data}{node.lower()}", clock, data, values, node))
    return found


def margin_deck(cell, condition, found):
    vdd = condition.vdd
    lines = [f"vdd vdd 0 {vdd:.6g}", "vclk1 clk1 0 dc {:.6g}".format(vdd), "vclk0 clk0 0 dc 0",
             f"vdata1 data1 0 dc {vdd:.6g}", "vdata0 data0 0 dc 0", "vsweep sweep 0 dc 0"]
    nodesets = []
    for tag, clock, data, values, node in found:
        outputs = bench.output_nets(cell, tag)
        lines.append(bench.instance(cell, tag, {"CLK": f"clk{clock}", "D": f"data{data}", "VDD": "vdd", **outputs}))
        lines += [f"c{net} {net} 0 1f" for net in outputs.values()]
        start = values[node] * vdd
        end = (1 - values[node]) * vdd
        lines.append(f"bforce_{tag} force_{tag} 0 v = {start:.6g} + ({end - start:.6g}) * v(sweep)")
        for k, forced in enumerate(forced_nodes(cell, node)):
            lines.append(f"rforce{k}_{tag} force_{tag} x{tag}.{forced.lower()} {OPEN_OHM:g}")
        nodesets += [f"v(x{tag}.{n.lower()})={v * vdd:.6g}" for n, v in values.items()]
    lines.append(".nodeset " + " ".join(nodesets))
    held = " ".join(f"v(x{tag}.{node.lower()})" for tag, _, _, _, node in found)
    swept = []
    for tag, _, _, _, node in found:
        swept.append(f"v(x{tag}.{node.lower()})")
        swept += [f"v({reader_net(cell, reader, tag)})" for reader in bench.cell_facts(cell)["readers"][node]]
    control = ["op", f"wrdata held.txt {held}"]
    control += [f"alter rforce{k}_{tag} {FORCED_OHM:g}" for tag, *_, node in found
                for k in range(len(forced_nodes(cell, node)))]
    control += [f"dc vsweep 0 1 {SWEEP_STEP:g}", f"wrdata swept.txt {' '.join(swept)}"]
    return bench.deck(f"hold margins of {cell}", condition, lines, control)


def forced_nodes(cell, node):
    """NODE, and its twin in the other copy where the cell has one."""
    twin = bench.cell_facts(cell).get("twins", {}).get(node)
    return (node,) if twin is None else (node, twin)


def reader_net(cell, reader, tag):
    """The net of a reading element's output in instance TAG: an output pin's own net, else the inner node."""
    if reader in bench.cell_facts(cell)["outputs"]:
        return bench.output_net(reader, tag)
    return f"x{tag}.{reader.lower()}"


def trip(forced, output):
    """Forced-node voltage at which OUTPUT first crosses it, by linear interpolation; None if never.

    Meeting it at the end of the sweep is no crossing, because an element that never switches ends there too.
    """
    difference = np.asarray(output) - np.asarray(forced)
    sign = np.sign(difference[0])
    if sign == 0:
        return float(forced[0])
    crossed = np.nonzero(np.sign(difference) == -sign)[0]
    if len(crossed) == 0:
        return None
    i = crossed[0]
    share = difference[i - 1] / (difference[i - 1] - difference[i])
    return float(forced[i - 1] + share * (forced[i] - forced[i - 1]))


def margins(cell, condition, held_table, swept_table, found):
    """Margin of every case in V, keyed by (tag, held node, reader)."""
    result = {}
    for tag, _, _, values, node in found:
        held = bench.vector(held_table, f"v(x{tag}.{node.lower()})")[0]
        if bench.level(held, condition.vdd) != values[node]:
            raise bench.BenchError(f"case {tag}: {node} rests at {held:.3f} V and does not hold {values[node]}")
        forced = bench.vector(swept_table, f"v(x{tag}.{node.lower()})")
        for reader in bench.cell_facts(cell)["readers"][node]:
            point = trip(forced, bench.vector(swept_table, f"v({reader_net(cell, reader, tag)})"))
            if point is None:
                raise bench.BenchError(f"case {tag}: the element from {node} to {reader} never trips")
            result[(tag, node, reader)] = abs(held - point)
    return result


def measure(cell, condition, folder):
    found = cases(cell)
    tables = bench.run(folder, margin_deck(cell, condition, found), ["held.txt", "swept.txt"])
    result = margins(cell, condition, tables["held.txt"], tables["swept.txt"], found)
    figures = {f"{bench.cell_facts(cell)['figure']}_min_mv": min(result.values()) * 1e3}
    for node in bench.cell_facts(cell)["readers"]:
        figures[f"{node.lower()}_min_mv"] = min(v for (_, held, _), v in result.items() if held == node) * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uguisu.studies.hold_margin", description=__doc__)
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)
    try:
        condition = bench.condition()
        figures = measure(arguments.cell, condition, condition.folder / "hold_margin")
    except bench.BenchError as error:
        print(f"hold_margin: {error}", file=sys.stderr)
        return 1
    bench.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
