"""Write bench: every D and previous state through one CLK cycle of the shortest pulses that Liberty states.

least_pulse is the search that the envelope study (`make envelope`) runs outside CI."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from uguisu.characterise import simulate
from uguisu.studies import bench

NS = 1e-9
PS = 1e-12
CASES = ((0, 0), (0, 1), (1, 0), (1, 1))

# the stored state is set by .ic, D moves 1 ns before CLK falls, and Q is judged twice after the cycle: it
# must be at the captured value's rail this long after the last CLK fall, and still there at SETTLED_S, once
# a latch left near its trip point has resolved (an ACFF at cold_1p08V_m40C read 1.05 V of 1.08 V at 3 ns and
# 0.0 V at 15 ns)
D_MOVES_S = 0.5 * NS
FALL_S = 1.5 * NS
SETTLE_S = 3 * NS
SETTLED_S = 15 * NS
# the clock reaches the CLK pins through this resistance, as from a driver; with four ACFF pins it adds about
# 2 ps of RC to the edge, which decided whether a pair at the bare edge of writing captured
CLOCK_SOURCE_OHM = 100
# longest pulse tried by the least-pulse search, its grid, and the bisection inside a grid interval
PULSE_GRID_S = (0.05, 0.1, 0.2, 0.5, 1, 2, 5, 10, 20)
BISECTIONS = 7
# ngspice's largest time step: near the edge of writing the verdict turns on the step (the characteriser's
# deck pushed the ACFF's Q out by 9.0 % at 70 ps steps and 12.0 % at 2 ps in one cold cycle)
MOST_STEP_S = 2 * PS


@dataclass(frozen=True)
class Cycle:
    low: float
    high: float


def clock(cycle, vdd, ramp):
    fall = FALL_S
    rise = fall + cycle.low
    again = rise + cycle.high
    half = ramp / 2
    return [(0, vdd), (fall - half, vdd), (fall + half, 0), (rise - half, 0), (rise + half, vdd),
            (again - half, vdd), (again + half, 0)], again + half + SETTLED_S


def cycle_deck(cell, condition, cycle, ramp):
    vdd = condition.vdd
    points, end = clock(cycle, vdd, ramp)
    lines = [f"vdd vdd 0 {vdd:.6g}", f"vclk clk_source 0 {bench.pwl(points)}",
             f"rclk clk_source clk {CLOCK_SOURCE_OHM:g}"]
    ics = []
    outputs = bench.cell_facts(cell)["outputs"]
    corners = [t for t, _ in points] + [D_MOVES_S, D_MOVES_S + ramp, end]
    for previous, data in CASES:
        tag = f"w{previous}{data}"
        d_points = [(0, previous * vdd), (D_MOVES_S, previous * vdd), (D_MOVES_S + ramp, data * vdd)]
        nets = {"CLK": "clk", "D": f"d_{tag}", "VDD": "vdd", **bench.output_nets(cell, tag)}
        lines += [bench.instance(cell, tag, nets), f"vd_{tag} d_{tag} 0 {bench.pwl(d_points)}"]
        lines += [f"c{bench.output_net(pin, tag)} {bench.output_net(pin, tag)} 0 1f" for pin in outputs]
        ics += [f"v(x{tag}.{node.lower()})={value * vdd:.6g}" for node, value in bench.states(cell, previous).items()]
    lines.append(".ic " + " ".join(ics))
    # kept off the grid on which ngspice would reach a breakpoint a sliver short (simulate.clear_step)
    try:
        step = simulate.clear_step(corners, min(MOST_STEP_S, min(cycle.low, cycle.high) / 10))
    except simulate.SimulationError as error:
        raise bench.BenchError(str(error)) from None
    vectors = " ".join(f"v({bench.output_net(pin, f'w{p}{d}')})" for p, d in CASES for pin in outputs)
    control = [f"tran {step:.4g} {end:.6g} 0 {step:.4g}", f"wrdata cycle.txt {vectors}"]
    return bench.deck(f"write cycle of {cell}, CLK low {cycle.low:.4g} s and high {cycle.high:.4g} s",
                      condition, lines, control), end


def failures(cell, condition, cycle, folder, ramp, kit_facts):
    """Cases of CASES that end with a wrong output; a case whose stored state did not take is an error."""
    text, end = cycle_deck(cell, condition, cycle, ramp)
    table = bench.run(folder, text, ["cycle.txt"], kit_facts)["cycle.txt"]
    time = bench.vector(table, "time")
    if time[-1] < end * 0.999:
        raise bench.BenchError(f"the transient in {folder} stopped at {time[-1]:.4g} s, before {end:.4g} s")
    before = np.searchsorted(time, FALL_S - ramp)
    # the first judged point, SETTLE_S after the last CLK fall, and the end, SETTLED_S after it
    early = min(np.searchsorted(time, end - SETTLED_S + SETTLE_S), len(time) - 1)
    wrong = []
    for previous, data in CASES:
        ends = []
        for pin in bench.cell_facts(cell)["outputs"]:
            wave = bench.vector(table, f"v({bench.output_net(pin, f'w{previous}{data}')})")
            held = bench.output_value(cell, pin, previous)
            if bench.level(wave[before], condition.vdd) != held:
                raise bench.BenchError(f"{folder}: case {previous}{data} did not hold {pin} = {held} before the cycle")
            wanted = bench.output_value(cell, pin, data)
            ends.append(all(bench.level(wave[at], condition.vdd) == wanted for at in (early, -1)))
        if not all(ends):
            wrong.append((previous, data))
    return wrong


def least_pulse(writes, shortest):
    """Least pulse in s for which WRITES(pulse) is true, from the grid and a bisection; None past the grid.

    No pulse shorter than SHORTEST, the full swing of the clock's ramp, is tried, because it never reaches a rail.
    """
    below = shortest
    for grid_point in PULSE_GRID_S:
        pulse = grid_point * NS
        if writes(pulse):
            above = pulse
            break
        below = pulse
    else:
        return None
    for _ in range(BISECTIONS):
        middle = (below + above) / 2
        if writes(middle):
            above = middle
        else:
            below = middle
    return above


def measure(cell, condition, root, folder):
    """Figures of CELL, named by its figure prefix, from one cycle at the pulses that the library promises;
    without a promised pulse nothing is printed, and the reason is returned.

    The least pulses that write are searched outside CI, by `make envelope` (uguisu.studies.acff_sizing).
    """
    kit_facts = bench.kit()
    ramp = bench.fastest_ramp(kit_facts.grid, "rise")
    prefix = bench.cell_facts(cell)["figure"]
    pulses, reason = bench.cell_pulses(root, condition, cell)
    figures = {}
    if pulses is not None:
        cycle = Cycle(pulses["low"], pulses["high"])
        figures[f"{prefix}_failures"] = len(failures(cell, condition, cycle, Path(folder) / cell, ramp, kit_facts))
        figures[f"{prefix}_liberty_low_pulse_ps"] = pulses["low"] / PS
        figures[f"{prefix}_liberty_high_pulse_ps"] = pulses["high"] / PS
    return figures, reason


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uguisu.studies.write", description=__doc__)
    parser.add_argument("cells", nargs="+", metavar="cell")
    arguments = parser.parse_args(argv)
    figures = {}
    try:
        condition = bench.condition()
        for cell in arguments.cells:
            found, reason = measure(cell, condition, Path.cwd(), condition.folder / "write")
            # a cell without a promised pulse leaves its failures unprinted, so that its row fails alone
            if reason:
                print(f"write: {cell} has no pulse at {condition.corner}, {condition.temp:g} C: {reason}",
                      file=sys.stderr)
            figures.update(found)
    except bench.BenchError as error:
        print(f"write: {error}", file=sys.stderr)
        return 1
    bench.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
