"""Search of ACFF sizings around its schematic, each laid out, extracted and scored by its least cold write pulses."""

import argparse
import math
import multiprocessing
import random
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from uguisu import netlist
from uguisu.cells import uguisu_acff_1 as generator
from uguisu.studies import acff_sizing, bench, write

CELL = "uguisu_acff_1"
# the scoring conditions, where the master's degraded write of 0 is slowest, and the aims at each
CONDITIONS = (("ss", 1.08, -40), ("fs", 1.08, -40))
AIM_LOW_S = 3e-9
AIM_HIGH_S = 1e-9
# devices whose sizes the search moves, each by a factor of up to SPREAD in the direction that speeds the
# writes: W and L as signs, +1 to grow, -1 to shrink, 0 to keep
MOVED = {
    "XMP": (1, 0),    # master pass
    "XMFP": (1, 0),   # master forward PMOS, trip point up
    "XMUW": (0, 1),   # always-on pull-up that fights the master's write of 0
    "XMBP": (-1, 1),  # master feedback PMOS, in series with it
    "XSP": (1, 0),    # slave pass
    "XSFN": (1, 0),   # slave forward NMOS, trip point down
    "XSDW": (0, 1),   # always-on pull-down that fights the slave's write of 1
    "XSBN": (-1, 1),  # slave feedback NMOS, in series with it
}
SPREAD = 1.6
# the two passes are CLK's whole load, held to this gate width
MOST_CLOCK_GATE_UM = 4.5
LEAST_W = 0.15
LEAST_L = 0.13
MOST_L = 8.0
# dogbones under this width must lie on the 10 nm grid, wider fingers on the 5 nm grid
NARROW = 0.30
CONFIG = """include = "signoff/uguisu.limits.toml"

[library]
cells = ["{cell}"]
layout = "build/gds/{{cell}}.gds"
schematic = "cells/{{cell}}.spice"

[[cell]]
name = "{cell}"
ports = "CLK D Q VDD VSS"
joined = ["VDD", "VSS"]
"""


@dataclass
class Candidate:
    label: str
    sizes: dict
    width_um: float = None
    clock_gate_um: float = None
    pulses: dict = None
    failure: str = None

    def score(self):
        """The worst share of its aim over the scoring pulses; a candidate without a pulse scores infinity."""
        if self.failure or self.pulses is None:
            return math.inf
        shares = []
        for condition in CONDITIONS:
            low, high = self.pulses[condition]
            if low is None or high is None:
                return math.inf
            shares += [low / AIM_LOW_S, high / AIM_HIGH_S]
        return max(shares)


def ranked(candidates):
    """Best first: the least worst share of the aims, then the least CLK gate width, then the narrowest cell."""
    return sorted(candidates, key=lambda c: (c.score(), c.clock_gate_um or math.inf, c.width_um or math.inf))


def snapped(value, step, least, most=math.inf):
    return round(min(max(round(value / step) * step, least), most), 3)


def drawn_width(width):
    return snapped(width, 0.01 if width < NARROW else 0.005, LEAST_W)


def sizes_of(text):
    subcircuits = netlist.read_subcircuits(text)
    return {d.name: (d.w, d.l) for d in netlist.transistors(subcircuits, CELL)}


def candidates(start, count, seed):
    """START and COUNT draws around it, each device of MOVED moved towards a faster write by a log-uniform
    factor of up to SPREAD in W and L."""
    draw = random.Random(seed)
    found = [Candidate("start", dict(start))]
    while len(found) < count + 1:
        sizes = dict(start)
        for name, (w_sign, l_sign) in MOVED.items():
            w, l = start[name]
            w = drawn_width(w * SPREAD ** (w_sign * draw.random()))
            l = snapped(l * SPREAD ** (l_sign * draw.random()), 0.005, LEAST_L, MOST_L)
            sizes[name] = (w, l)
        # a draw that loads CLK beyond its limit is drawn again
        if sizes["XMP"][0] + sizes["XSP"][0] > MOST_CLOCK_GATE_UM:
            continue
        found.append(Candidate(f"c{len(found):02d}", sizes))
    return found


def schematic_text(text, sizes):
    """The schematic TEXT with each device line's w and l taken from SIZES."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in sizes:
            w, l = sizes[words[0]]
            line = re.sub(r"\bw=\S+", f"w={w:g}u", line)
            line = re.sub(r"\bl=\S+", f"l={l:g}u", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def clock_gate(text):
    subcircuits = netlist.read_subcircuits(text)
    return sum(d.w for d in netlist.transistors(subcircuits, CELL) if d.gate == "CLK")


def evaluate(candidate, root, schematic, out):
    """Lay the candidate out, extract it in a project folder of its own and find its least pulses."""
    folder = (Path(out) / candidate.label).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "cells").mkdir(parents=True)
    (folder / "signoff").mkdir()
    text = schematic_text(Path(schematic).read_text(), candidate.sizes)
    (folder / "cells" / f"{CELL}.spice").write_text(text)
    shutil.copy(Path(root) / "signoff" / "uguisu.limits.toml", folder / "signoff")
    (folder / "signoff" / "uguisu.toml").write_text(CONFIG.format(cell=CELL))
    candidate.clock_gate_um = clock_gate(text)
    try:
        cell = generator.build(folder / "cells" / f"{CELL}.spice")
    except (ValueError, generator.RouteError) as error:
        candidate.failure = f"no layout: {error}"
        (folder / "result.txt").write_text(f"{candidate}\n")
        return candidate
    cell.write(folder / "build" / "gds")
    candidate.width_um = cell.width
    extracted = subprocess.run(["signoff", "extract", "signoff/uguisu.toml", CELL], cwd=folder,
                               capture_output=True, text=True)
    if extracted.returncode != 0:
        raise bench.BenchError(f"signoff extract failed in {folder}: {extracted.stdout[-300:]}{extracted.stderr[-300:]}")
    netlist_path = folder / "build" / "extracted" / f"{CELL}.spice"
    kit_facts = bench.kit()
    ramp = bench.fastest_ramp(kit_facts.grid, "rise")
    candidate.pulses = {}
    for process, vdd, temp in CONDITIONS:
        place = folder / f"{process}_{temp}"
        condition = bench.Condition(process, process, vdd, temp,
                                    acff_sizing.header(place, kit_facts, process, vdd, temp), netlist_path, place)
        runs = iter(range(10 ** 6))

        def failures(cycle):
            return write.failures(CELL, condition, cycle, place / f"write{next(runs):03d}", ramp, kit_facts)

        longest = write.PULSE_GRID_S[-1] * write.NS
        low = write.least_pulse(lambda pulse: not failures(write.Cycle(pulse, longest)), ramp)
        high = write.least_pulse(lambda pulse: not failures(write.Cycle(longest if low is None else 2 * low, pulse)),
                                 ramp)
        candidate.pulses[(process, vdd, temp)] = (low, high)
    (folder / "result.txt").write_text(f"{candidate}\n")
    return candidate


def report(results, command, start_sizes):
    rows = ["| candidate | worst share of aim | " + " | ".join(
        f"{p}, {t} C, low / high (ns)" for p, _, t in CONDITIONS) + " | CLK gate (um) | width (um) | sizes moved (W/L um) |",
            "|" + "---|" * (5 + len(CONDITIONS))]
    for c in ranked(results):
        pulses = []
        for condition in CONDITIONS:
            low, high = (c.pulses or {}).get(condition, (None, None))
            pulses.append(" / ".join("none" if v is None else f"{v * 1e9:.2f}" for v in (low, high)))
        moved = ", ".join(f"{n} {w:g}/{l:g}" for n, (w, l) in c.sizes.items() if (w, l) != start_sizes[n])
        score = c.score()
        rows.append(f"| {c.label} | {'none' if math.isinf(score) else f'{score:.2f}'} | {' | '.join(pulses)} | "
                    f"{c.clock_gate_um:.2f} | {'none' if c.width_um is None else f'{c.width_um:.2f}'} | "
                    f"{c.failure or moved or 'the schematic as it is'} |")
    return [f"Generated by `{command}`.", "",
            "Each candidate is laid out by the cell generator, extracted by `signoff extract` and written by the write "
            f"bench's least-pulse search (CLK low with a 20 ns high pulse, then CLK high after twice that low pulse). "
            f"Its score is the greatest of its least pulses over the aims ({AIM_LOW_S * 1e9:g} ns low, "
            f"{AIM_HIGH_S * 1e9:g} ns high), so a score of 1 or less meets both. A candidate without a pulse up to "
            "20 ns scores none and ranks last. Ties go to the least CLK gate width, then the narrowest cell.", "",
            *rows, ""]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uguisu.studies.acff_front", description=__doc__)
    parser.add_argument("--count", type=int, default=12, help="draws besides the schematic itself")
    parser.add_argument("--seed", type=int, default=17)
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--schematic", default=str(acff_sizing.SCHEMATIC))
    parser.add_argument("--out", default="build/studies/acff_front")
    parser.add_argument("--report", default="build/studies/acff_front.md")
    arguments = parser.parse_args(argv)
    root = Path.cwd()
    start = sizes_of(Path(arguments.schematic).read_text())
    todo = candidates(start, arguments.count, arguments.seed)
    try:
        # the layout generator's libraries start threads, so the workers are spawned rather than forked
        with ProcessPoolExecutor(arguments.workers, mp_context=multiprocessing.get_context("spawn")) as pool:
            results = list(pool.map(evaluate, todo, [root] * len(todo), [arguments.schematic] * len(todo),
                                    [arguments.out] * len(todo)))
    except bench.BenchError as error:
        print(f"acff_front: {error}", file=sys.stderr)
        return 1
    command = "python -m uguisu.studies.acff_front" + "".join(f" {a}" for a in (argv or sys.argv[1:]))
    Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.report).write_text("\n".join(report(results, command, start)))
    best = ranked(results)[0]
    print(f"best {best.label}, worst share of aim {best.score():.3g}")
    print(f"wrote {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
