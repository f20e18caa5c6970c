"""Falling-edge bench: D toggles around a falling CLK edge of the max_transition that Liberty states."""

import argparse
import sys
from pathlib import Path

import numpy as np

from uguisu.studies import bench

NS = 1e-9
PS = 1e-12
# the state set by .ic settles this long before the earliest toggle of D
QUIET_S = 0.5 * NS
SETTLE_S = 3 * NS
MOST_STEP_S = 20 * PS
# D toggles at these shares of the clock's full ramp before (negative) or after its 50 % point, and this
# much earlier still, so that the window in which both passes conduct is covered from either side
OFFSETS = np.linspace(-1.0, 0.5, 16)
LEAD_S = 0.3 * NS


def offsets(ramp):
    return [float(share * ramp) for share in OFFSETS] + [-(ramp / 2 + LEAD_S)]


def race_deck(cell, condition, ramp, data_ramp):
    vdd = condition.vdd
    start = QUIET_S + ramp + LEAD_S
    middle = start + ramp / 2
    end = start + ramp + SETTLE_S
    clock = [(0, vdd), (start, vdd), (start + ramp, 0)]
    lines = [f"vdd vdd 0 {vdd:.6g}", f"vclk clk 0 {bench.pwl(clock)}"]
    ics = []
    tags = []
    for stored in (0, 1):
        for k, offset in enumerate(offsets(ramp)):
            tag = f"r{stored}o{k}"
            tags.append((tag, stored))
            toggle = middle + offset - data_ramp / 2
            data = [(0, stored * vdd), (toggle, stored * vdd), (toggle + data_ramp, (1 - stored) * vdd)]
            outputs = bench.output_nets(cell, tag)
            lines += [bench.instance(cell, tag, {"CLK": "clk", "D": f"d_{tag}", "VDD": "vdd", **outputs}),
                      f"vd_{tag} d_{tag} 0 {bench.pwl(data)}"]
            lines += [f"c{net} {net} 0 1f" for net in outputs.values()]
            ics += [f"v(x{tag}.{node.lower()})={value * vdd:.6g}"
                    for node, value in bench.states(cell, stored).items()]
    lines.append(".ic " + " ".join(ics))
    control = [f"tran {MOST_STEP_S:.4g} {end:.6g} 0 {MOST_STEP_S:.4g}",
               "wrdata race.txt " + " ".join(f"v({net})" for tag, _ in tags
                                             for net in bench.output_nets(cell, tag).values())]
    return bench.deck(f"falling-edge races of {cell}, CLK fall {ramp:.4g} s", condition, lines, control), tags, end


def disturbed(q, stored, vdd):
    """True when Q leaves the stored value at any time or does not end within 10 % of its rail."""
    q = np.asarray(q)
    crossed = np.any(q < vdd / 2) if stored else np.any(q > vdd / 2)
    return bool(crossed or bench.level(q[-1], vdd) != stored)


def races(cell, condition, transition, folder, kit_facts=None):
    kit_facts = kit_facts or bench.kit()
    ramp = bench.ramp_time(kit_facts.grid, transition, "fall")
    data_ramp = bench.fastest_ramp(kit_facts.grid, "rise")
    text, tags, end = race_deck(cell, condition, ramp, data_ramp)
    table = bench.run(folder, text, ["race.txt"], kit_facts)["race.txt"]
    if bench.vector(table, "time")[-1] < end * 0.999:
        raise bench.BenchError(f"the transient in {folder} stopped before {end:.4g} s")
    return sum(any(disturbed(bench.vector(table, f"v({bench.output_net(pin, tag)})"),
                             bench.output_value(cell, pin, stored), condition.vdd)
                   for pin in bench.cell_facts(cell)["outputs"])
               for tag, stored in tags)


def measure(cells, condition, root, folder):
    """Races of every cell at its CLK max_transition; race_failures, their sum, is left out when a cell has
    no max_transition at this point, and the reasons are returned."""
    figures, reasons, total = {}, [], 0
    for cell in cells:
        transition, reason = bench.clock_transition(root, condition, cell)
        if transition is None:
            reasons.append(reason)
            continue
        prefix = bench.cell_facts(cell)["figure"]
        count = races(cell, condition, transition, Path(folder) / cell)
        figures[f"{prefix}_race_failures"] = count
        figures[f"{prefix}_clock_transition_ps"] = transition / PS
        total += count
    if not reasons:
        figures["race_failures"] = total
    return figures, reasons


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uguisu.studies.falling_edge", description=__doc__)
    parser.add_argument("cells", nargs="+", metavar="cell")
    arguments = parser.parse_args(argv)
    try:
        condition = bench.condition()
        figures, reasons = measure(arguments.cells, condition, Path.cwd(), condition.folder / "falling_edge")
    except bench.BenchError as error:
        print(f"falling_edge: {error}", file=sys.stderr)
        return 1
    for reason in reasons:
        print(f"falling_edge: no race_failures at {condition.corner}, {condition.temp:g} C: {reason}",
              file=sys.stderr)
    bench.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
