"""Characterisation of a library at every corner, one ngspice worker on each CPU that the process may use."""

import os
import resource
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from uguisu import netlist as schematic
from uguisu.characterise import arcs, config, kit, liberty, library, logic, measure, runner, sequential, simulate

EXTRACTED = "build/extracted/{cell}.spice"
WORK = "build/characterise"


class RunError(RuntimeError):
    pass


FAILURES = (config.ConfigError, kit.KitError, arcs.ArcError, logic.ExpressionError, liberty.LibertyError,
            library.LibraryError, measure.MeasureError, simulate.SimulationError, runner.JobError,
            sequential.FlopError, RunError)


@dataclass(frozen=True)
class Timing:
    wall_s: float
    cpu_s: float
    cores: int


def usable_cpus():
    return len(os.sched_getaffinity(0))


def worker_count(asked=None):
    """Workers of a run: one on each CPU that the process may use, or fewer where ASKED says so."""
    usable = usable_cpus()
    if asked is None:
        return usable
    if not 1 <= asked <= usable:
        raise RunError(f"{asked} workers asked for; this process may use 1 to {usable} CPUs")
    return asked


def netlist_path(root, cell, source):
    if source == "extracted":
        path = Path(root) / EXTRACTED.format(cell=cell.name)
        hint = "; run signoff extract on the configuration first"
    elif source == "schematic":
        path = Path(root) / cell.schematic
        hint = ""
    else:
        raise RunError(f"netlist source {source!r} is neither extracted nor schematic")
    if not path.is_file():
        raise RunError(f"no netlist {path}{hint}")
    layout = Path(root) / cell.layout if cell.layout else None
    if source == "extracted" and layout and layout.is_file() and layout.stat().st_mtime > path.stat().st_mtime:
        raise RunError(f"{path} is older than {cell.layout}; run signoff extract on the configuration again")
    return path


def check_netlist(path, cell):
    """The netlist must hold CELL with the configured port order and at least one transistor."""
    try:
        subcircuits = schematic.read_subcircuits(Path(path).read_text())
    except schematic.NetlistError as error:
        raise RunError(f"{path}: {error}") from None
    if cell.name not in subcircuits:
        raise RunError(f"{path} has no subcircuit {cell.name}")
    ports, instances = subcircuits[cell.name]
    if tuple(ports) != cell.ports:
        raise RunError(f"{path}: {cell.name} has ports {' '.join(ports)}, the configuration {' '.join(cell.ports)}")
    if not any(words[0][0].lower() in "xm" for words in instances):
        raise RunError(f"{path}: {cell.name} holds no transistor")


def cell_area(root, cell, given):
    """Area from the first LEF of the cell, or the given figure while no LEF exists."""
    lefs = [Path(root) / lef for lef in cell.lefs]
    existing = [lef for lef in lefs if lef.is_file()]
    if existing:
        if cell.name in given:
            raise RunError(f"{cell.name}: an area is given, but {existing[0]} has one")
        return library.lef_area(existing[0], cell.name)
    if cell.name not in given:
        raise RunError(f"{cell.name}: no LEF {cell.lefs[0] if cell.lefs else ''} and no area given")
    area = given[cell.name]
    if not area > 0:
        raise RunError(f"{cell.name}: area {area} is not positive")
    return area


def _jobs(kit, corner, cell, netlist, work, reference=False):
    folder = Path(work) / corner.name / cell.name

    def job(name):
        return runner.Job(kit, corner, cell, netlist, folder / name, reference)

    if cell.sequential:
        return [(part, sequential.flop_job, job(part.name), part)
                for part in sequential.jobs(len(kit.grid.constraint_slews))]
    jobs = [("static", runner.static_job, job("static"), arcs.legal_states(cell))]
    jobs += [(event, runner.event_job, job(event.label()), event) for event in arcs.events(cell)]
    return jobs


def described(lib, source, schematic_cells):
    """The netlists of a run, as its Liberty header names them."""
    own = [cell.name for cell in lib.cells if cell.name in schematic_cells]
    if source == "schematic" or len(own) == len(lib.cells):
        return "schematic netlists"
    if not own:
        return f"{source} netlists"
    return f"{source} netlists and the schematics of {', '.join(own)}"


def characterise(kit, lib, root, source="extracted", areas=None, corners=None, workers=None,
                 work=WORK, out=None, command="python -m uguisu.characterise", notes=None, schematic_cells=(),
                 costs=None, reference=False):
    """Liberty text for every corner, by output path; nothing is written here.

    The paths are those of the configuration, or files of the same names in OUT. The cells named in
    SCHEMATIC_CELLS are simulated on their schematics whatever SOURCE is. What a bench saw but did not
    judge is appended to NOTES, and COSTS, if given, receives the CPU seconds of ngspice by (corner, cell).
    With REFERENCE every run takes the numerics of the reference set (runner.Job).
    """
    workers = worker_count(workers)
    root = Path(root)
    chosen = [c for c in lib.corners if corners is None or c.name in corners]
    unknown = set(corners or ()) - {c.name for c in lib.corners}
    if unknown:
        raise RunError(f"no corner {', '.join(sorted(unknown))} in {lib.config}")
    unknown = set(schematic_cells) - {cell.name for cell in lib.cells}
    if unknown:
        raise RunError(f"no cell {', '.join(sorted(unknown))} in {lib.config}")
    netlists, cell_areas = {}, {}
    for cell in lib.cells:
        netlists[cell.name] = netlist_path(root, cell, "schematic" if cell.name in schematic_cells else source)
        check_netlist(netlists[cell.name], cell)
        cell_areas[cell.name] = cell_area(root, cell, areas or {})
    plan = []
    for corner in chosen:
        for cell in lib.cells:
            for key, function, job, argument in _jobs(kit, corner, cell, netlists[cell.name], root / work,
                                                      reference):
                plan.append((corner.name, cell.name, key, function, job, argument))
    before = simulate.spent()
    outcomes, left_out = _scheduled(plan, workers, lib.outside, notes)
    if costs is not None:
        costs.update(cell_costs(before, simulate.spent(), root / work, chosen, lib.cells))
    texts = {}
    for corner in chosen:
        parts, missing = [], []
        for cell in lib.cells:
            if (corner.name, cell.name) in left_out:
                missing.append((cell.name, left_out[(corner.name, cell.name)]))
                continue
            found = outcomes[(corner.name, cell.name)]
            if cell.sequential:
                whole = sequential.merged(found.values())
                if notes is not None:
                    notes += whole.notes
                parts.append((cell, whole, None, cell_areas[cell.name]))
                continue
            static = found.pop("static")
            parts.append((cell, list(found.values()), static, cell_areas[cell.name]))
        path = root / out / Path(corner.lib).name if out else root / corner.lib
        texts[path] = library.library_text(corner, kit.grid, command, described(lib, source, schematic_cells),
                                           parts, missing)
    return texts


def envelope(outcomes, outside, notes=None):
    """The (corner, cell) places that their Liberty leaves out, with the reason, from the pulse pairs' OUTCOMES,
    every pulse pair of a place given.

    A place of OUTSIDE, the (cell, corner) pairs outside a cell's write envelope, is left out whatever its pulse
    pairs found, and NOTES gets a line either way; one that writes is named so that the pair can be taken off
    the list. A pulse pair that finds no pulse anywhere else fails the run. The pulse pairs of a place left out
    are taken out of OUTCOMES.
    """
    left_out, notes = {}, [] if notes is None else notes
    for (corner_name, cell_name), found in outcomes.items():
        reason = outside.get((cell_name, corner_name))
        pairs = [key for key in found if _pulse(key)]
        missing = [found[key] for key in pairs if isinstance(found[key], sequential.NoPulse)]
        if missing:
            if reason is None:
                raise RunError(f"{cell_name} at {corner_name} does not write: {missing[0]}; a corner outside "
                               f"its write envelope must be listed in the characteriser's configuration")
            left_out[(corner_name, cell_name)] = f"outside its write envelope ({reason}); {missing[0]}"
            notes.append(f"{cell_name} is left out of {corner_name}, {left_out[(corner_name, cell_name)]}")
        elif reason is not None and pairs:
            widths = {}
            for key in pairs:
                widths.update(found[key].pulse)
            low = max((v for (level, _), v in widths.items() if level == "low"), default=None)
            high = max((v for (level, _), v in widths.items() if level == "high"), default=None)
            if low is None or high is None:
                raise RunError(f"{cell_name} at {corner_name}: the pulse pair gave no pulse widths")
            left_out[(corner_name, cell_name)] = f"outside its write envelope ({reason})"
            notes.append(f"{cell_name} is left out of {corner_name} as listed outside its write envelope, "
                         f"but it writes there (CLK low {low:.4g} ns and high {high:.4g} ns at the slowest "
                         f"CLK transition of the grid), so the pair can be taken off the list")
        else:
            continue
        for key in pairs:
            del found[key]
    return left_out


def cell_costs(before, after, work, corners, cells):
    """CPU seconds spent between two ledgers of simulate.spent, by (corner, cell) of the run folders under
    WORK; a folder of no corner and cell fails."""
    costs = {(corner.name, cell.name): 0.0 for corner in corners for cell in cells}
    work = Path(work).resolve()
    for folder, seconds in after.items():
        extra = seconds - before.get(folder, 0.0)
        if extra <= 0:
            continue
        try:
            corner_name, cell_name = folder.relative_to(work).parts[:2]
        except ValueError:
            raise RunError(f"ngspice ran in {folder}, outside {work}") from None
        if (corner_name, cell_name) not in costs:
            raise RunError(f"ngspice ran in {folder}, which belongs to no corner and cell of the run")
        costs[(corner_name, cell_name)] += extra
    return costs


def _waits(key):
    """Parts of a flip-flop other than its pulse pair."""
    return isinstance(key, sequential.FlopJob) and key.kind != "pulse"


def _scheduled(plan, workers, outside, notes=None):
    """Results of the jobs of PLAN by (corner, cell) and key, and the places left out of their corner.

    A flip-flop's pulse pairs decide whether it writes at the corner at all, so its other parts are started
    once every pulse pair of it has ended, and pulse pairs go first. A pulse pair that finds no pulse gives its
    NoPulse to ENVELOPE, and every other failure stops the run.
    """
    outcomes, left_out, waiting, pairs = {}, {}, {}, {}
    for entry in plan:
        if _waits(entry[2]):
            waiting.setdefault((entry[0], entry[1]), []).append(entry)
        elif _pulse(entry[2]):
            pairs[(entry[0], entry[1])] = pairs.get((entry[0], entry[1]), 0) + 1
    first = sorted((entry for entry in plan if not _waits(entry[2])), key=_first)
    pool = ThreadPoolExecutor(max_workers=workers)
    running = {}

    def start(entries):
        for corner_name, cell_name, key, function, job, argument in entries:
            running[pool.submit(function, job, argument)] = (corner_name, cell_name, key)

    try:
        start(first)
        while running:
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                corner_name, cell_name, key = running.pop(future)
                place = (corner_name, cell_name)
                try:
                    outcome = future.result()
                except sequential.NoPulse as error:
                    outcome = error
                except FAILURES as error:
                    what = key if isinstance(key, str) else key.label()
                    raise RunError(f"{cell_name} at {corner_name}, {what}: {error}") from error
                outcomes.setdefault(place, {})[key] = outcome
                if _pulse(key):
                    pairs[place] -= 1
                    if pairs[place]:
                        continue
                    left_out.update(envelope({place: outcomes[place]}, outside, notes))
                    later = waiting.pop(place, [])
                    if place not in left_out:
                        start(later)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    # in the order of the plan, whatever order the jobs ended in
    ordered = {}
    for corner_name, cell_name, key, *_ in plan:
        found = outcomes.get((corner_name, cell_name), {})
        if key in found:
            ordered.setdefault((corner_name, cell_name), {})[key] = found[key]
    return ordered, left_out


def _pulse(key):
    return isinstance(key, sequential.FlopJob) and key.kind == "pulse"


def _first(entry):
    """Pulse pairs first, those of the slowest CLK transition first, because they run the longest."""
    key = entry[2]
    return (0, -key.index) if _pulse(key) else (1, 0)


def write(texts):
    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def _cpu_s():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def clock():
    return time.monotonic(), _cpu_s()


def measured(start_wall, start_cpu):
    """Wall and CPU time since CLOCK gave START_WALL and START_CPU, ngspice's included."""
    return Timing(time.monotonic() - start_wall, _cpu_s() - start_cpu, usable_cpus())
