"""Simulation jobs of one cell at one corner."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from uguisu.characterise import arcs, measure, simulate
from uguisu.characterise.simulate import Instance, Point, node, source

NS = 1e-9
PF = 1e-12
PJ = 1e-12
PW = 1e-12

# every input edge starts here, after the initial operating point
EDGE_START_S = 1e-10
# time after a ramp in which an edge that leaves the output still must settle
STILL_SETTLE_S = 1e-9
# a window that leaves the output short of its rail is doubled, at most this often
ROUNDS = 4
# the driver of a disable arc holds its output this far from the rail, so that it carries a current
CLAMP_SHARE = 0.1
LEAST_CLAMP_A = 1e-7


class JobError(RuntimeError):
    pass


@dataclass(frozen=True)
class Job:
    """One part of a cell at a corner; a REFERENCE job takes every run at a largest step equal to its print
    step and to its full length, as the reference set under tests/cases/reference_lib was made."""
    kit: object
    corner: object
    cell: object
    netlist: Path
    folder: Path
    reference: bool = False


@dataclass
class EventResult:
    event: arcs.Event
    delay: dict = field(default_factory=dict)
    transition: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)
    toggle_energy: dict = field(default_factory=dict)


@dataclass
class StaticResult:
    leakage: dict = field(default_factory=dict)
    output_capacitance: list = field(default_factory=list)
    input_capacitance: list = field(default_factory=list)


def ramp_time(grid, slew, edge):
    """Full swing of a straight ramp whose share between the slew thresholds lasts SLEW."""
    lower = grid.thresholds[f"slew_lower_threshold_pct_{edge}"]
    upper = grid.thresholds[f"slew_upper_threshold_pct_{edge}"]
    return slew * grid.slew_derate / ((upper - lower) / 100)


def settle_time(load, vdd):
    return 0.5 * NS + 40 * NS * (load / PF) * (1.2 / vdd) ** 2


def max_step(ramp, load):
    return min(max(max(ramp, 25 * NS * load / PF + 10e-12) / 50, 0.5e-12), 20e-12)


def _levels(event):
    before, after = dict(event.before), dict(event.after)
    return {pin: (int(before[pin]), int(after[pin])) for pin in before}


def _start(event, vdd):
    return {"0": 0.0, "1": vdd, "Z": None}[event.start]


def _pulse_alters(levels, tag, vdd, ramp, width=simulate.HOLD_S, period=2 * simulate.HOLD_S):
    return [f"@{source(pin, tag)}[pulse] = "
            + simulate.pulse(first * vdd, second * vdd, EDGE_START_S, ramp, width, period)
            for pin, (first, second) in levels.items()]


def _window_charge(time, current, start, stop, settled=None):
    """Charge that a source delivers between START and STOP, less the current it settles at by SETTLED (STOP
    where not given)."""
    settled_current = float(np.interp(stop if settled is None else settled, time, current))
    return -(measure.integral(time, current, start, stop) - settled_current * (stop - start))


def _supply_energy(job, waves, tag, start, stop=None, load_charged=0.0):
    """Energy from the supply between START and STOP, less leakage and the load's charge where the supply gives it."""
    vdd = job.corner.vdd
    time, current = waves["time"], waves[f"i({source('VDD', tag)})"]
    stop = time[-1] if stop is None else stop
    static = float(np.interp(start, time, current))
    energy = -vdd * (measure.integral(time, current, start, stop) - static * (stop - start))
    return (energy - load_charged * vdd ** 2) / PJ


def event_job(job, event):
    """Tables of one switching event.

    Every event is run as the last of three edges of its pins (a steady toggle), so that floating nodes
    hold what the previous edges left; this gives the pin's own energy. An event that moves the output
    is also run over the whole grid as a single edge with the output starting at the other rail, which
    gives its delay, transition and the energy that the output's swing adds.
    """
    grid, vdd, cell = job.kit.grid, job.corner.vdd, job.cell
    result = EventResult(event)
    levels = _levels(event)
    moved = {p: pair for p, pair in levels.items() if pair[0] != pair[1]}
    still = {p: (pair[0], pair[0]) for p, pair in moved.items()}
    toggle = "l" if not event.output_moves else "s"
    vectors = [f"v({node(event.pin, toggle)})", f"i({source('VDD', toggle)})"]
    instances = [Instance("l", levels, vdd, load=grid.loads[0] * PF,
                          start=_start(event, vdd) if event.output_moves else None)]
    if event.output_moves:
        vectors += [f"v({node(event.pin, 'l')})", f"v({node(cell.output, 'l')})", f"i({source('VDD', 'l')})"]
        instances.append(Instance("s", levels, vdd, load=grid.loads[0] * PF))
        points = [(i, j) for i in range(len(grid.slews)) for j in range(len(grid.loads))]
    else:
        points = [(i, 0) for i in range(len(grid.slews))]
    if event.kind == "three_state_disable":
        vectors += [f"v({node(event.pin, 'h')})", "i(vclamp_h)"]
        clamp = (1 - CLAMP_SHARE) * vdd if event.out_before == "1" else CLAMP_SHARE * vdd
        instances.append(Instance("h", levels, vdd, clamp=clamp))
    scale = {p: 1.0 for p in points}
    pending = list(points)
    for round_number in range(ROUNDS):
        sims = []
        for i, j in pending:
            ramp = ramp_time(grid, grid.slews[i] * NS, event.edge)
            load = grid.loads[j] * PF
            settle = STILL_SETTLE_S * scale[(i, j)]
            period = 2 * (ramp + settle)
            timing = {"toggle_at": EDGE_START_S + period, "toggle_stop": EDGE_START_S + period + ramp + settle}
            stop = timing["toggle_stop"] if j == 0 else 0.0
            alters = [f"cload_l = {load:.6g}"]
            for instance in instances:
                if instance.tag == "l" and event.output_moves:
                    alters += _pulse_alters(moved, "l", vdd, ramp)
                    stop = max(stop, EDGE_START_S + ramp + settle_time(load, vdd) * scale[(i, j)])
                elif j == 0:
                    alters += _pulse_alters(moved, instance.tag, vdd, ramp, settle, period)
                else:
                    alters += _pulse_alters(still, instance.tag, vdd, ramp)
            step = max_step(ramp, load)
            sims.append(Point(f"p{i}_{j}", alters, f"tran {step:.4g} {stop:.9g} 0 {step:.4g}", vectors,
                              {"at": (i, j), **timing}))
        folder = job.folder / f"round{round_number}"
        title = f"{cell.name} {event.label()} at {job.corner.name}"
        simulate.run(folder, simulate.deck(title, job.kit, job.corner, job.netlist, cell, instances, sims),
                     job.kit, sims)
        unsettled = []
        for sim in sims:
            waves = measure.read_waveforms(folder / sim.file, vectors)
            if not _analyse(job, event, sim.data, waves, result):
                unsettled.append(sim.data["at"])
        if not unsettled:
            return result
        for point in unsettled:
            scale[point] *= 2
        pending = unsettled
    raise JobError(f"the output has not settled after {ROUNDS} windows at grid points {pending}")


def _analyse(job, event, data, waves, result):
    """Fill RESULT from one grid point; False if the window was too short."""
    grid, vdd, cell = job.kit.grid, job.corner.vdd, job.cell
    time = waves["time"]
    i, j = data["at"]
    if j == 0:
        toggle = "l" if not event.output_moves else "s"
        result.toggle_energy[(i,)] = _supply_energy(job, waves, toggle, data["toggle_at"], data["toggle_stop"])
        if event.kind == "three_state_disable" and not _disable(job, event, i, data["toggle_at"], waves, result):
            return False
    if not event.output_moves:
        return True
    out = waves[f"v({node(cell.output, 'l')})"]
    direction = "rise" if event.out_after == "1" else "fall"
    if not measure.settled(out, vdd if direction == "rise" else 0.0, vdd):
        return False
    threshold_in = grid.thresholds[f"input_threshold_pct_{event.edge}"] / 100 * vdd
    t_in = measure.crossing(time, waves[f"v({node(event.pin, 'l')})"], threshold_in, event.edge,
                            after=EDGE_START_S)
    threshold_out = grid.thresholds[f"output_threshold_pct_{direction}"] / 100 * vdd
    result.delay[data["at"]] = (measure.crossing(time, out, threshold_out, direction) - t_in) / NS
    result.transition[data["at"]] = measure.transition(
        time, out, vdd, direction,
        grid.thresholds[f"slew_lower_threshold_pct_{direction}"],
        grid.thresholds[f"slew_upper_threshold_pct_{direction}"]) / NS
    charged = grid.loads[j] * PF if direction == "rise" else 0.0
    result.energy[data["at"]] = _supply_energy(job, waves, "l", EDGE_START_S, load_charged=charged)
    return True


def _disable(job, event, i, edge_at, waves, result):
    """Delay until the driver's current into the held output has halved; its transition by the slew thresholds."""
    grid, vdd = job.kit.grid, job.corner.vdd
    time, current = waves["time"], waves["i(vclamp_h)"]
    held = float(np.interp(edge_at, time, current))
    if abs(held) < LEAST_CLAMP_A:
        raise JobError(f"the output carries only {held:.3g} A before it is disabled")
    if abs(current[-1]) > 0.1 * abs(held):
        return False
    direction = "fall" if held > 0 else "rise"
    threshold_in = grid.thresholds[f"input_threshold_pct_{event.edge}"] / 100 * vdd
    t_in = measure.crossing(time, waves[f"v({node(event.pin, 'h')})"], threshold_in, event.edge, after=edge_at)
    t_off = measure.crossing(time, current, held / 2, direction, after=edge_at)
    upper = grid.thresholds[f"slew_upper_threshold_pct_{event.table}"] / 100
    lower = grid.thresholds[f"slew_lower_threshold_pct_{event.table}"] / 100
    t_upper = measure.crossing(time, current, upper * held, direction, after=edge_at)
    t_lower = measure.crossing(time, current, lower * held, direction, after=t_upper)
    for j in range(len(grid.loads)):
        result.delay[(i, j)] = (t_off - t_in) / NS
        result.transition[(i, j)] = (t_lower - t_upper) / NS
    return True


def toggles(cell):
    """For each switching group, every side state in which it can go up and down between legal states."""
    return [event for event in arcs.events(cell) if event.edge == "rise"]


def static_job(job, states):
    """Leakage in every legal state, output capacitance where it floats, and input capacitance over two toggles."""
    grid, vdd, cell = job.kit.grid, job.corner.vdd, job.cell
    floating = [s for s in states if arcs.output_value(cell, s) == "Z"]
    if not floating:
        raise JobError(f"no legal state floats {cell.output}, so it needs no three_state")
    every_pulse = {p: (0, 1) for p in cell.inputs}
    instances = [Instance("k", {p: (0, 0) for p in cell.inputs}, vdd),
                 Instance("c", {p: (0, 0) for p in cell.inputs}, vdd, driven=True),
                 Instance("t", every_pulse, vdd, load=grid.loads[0] * PF)]
    ramp = ramp_time(grid, grid.slews[0] * NS, "rise")
    step = max_step(ramp, grid.loads[0] * PF)
    sims = []

    # leakage from every source
    supplies = ("VDD", *cell.inputs)
    for k, state in enumerate(states):
        alters = [f"{source(p, 'k')} dc = {vdd * state[p]:.6g}" for p in cell.inputs]
        vectors = [f"i({source(p, 'k')})" for p in supplies] + [f"v({node(p, 'k')})" for p in supplies]
        sims.append(Point(f"leak{k}", alters, "op", vectors, {"state": state}))

    # output capacitance in the floating states
    out_c = source(cell.output, "c")
    stop = EDGE_START_S + ramp + 0.5 * NS
    for k, state in enumerate(floating):
        for edge, (first, second) in (("rise", (0.0, vdd)), ("fall", (vdd, 0.0))):
            alters = [f"{source(p, 'c')} dc = {vdd * state[p]:.6g}" for p in cell.inputs]
            alters.append(f"@{out_c}[pulse] = " + simulate.pulse(first, second, EDGE_START_S, ramp))
            sims.append(Point(f"out{k}_{edge}", alters, f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                              [f"i({out_c})"], {"edge": edge, "swing": second - first}))

    # input capacitance on the second of two toggles
    settle = 0.5 * NS
    period = 2 * (ramp + settle)
    for k, event in enumerate(toggles(cell)):
        levels = _levels(event)
        alters = _pulse_alters(levels, "t", vdd, ramp, settle, period)
        moved = [p for p, (a, b) in levels.items() if a != b]
        sims.append(Point(f"toggle{k}", alters, f"tran {step:.4g} {EDGE_START_S + 2 * period:.6g} 0 {step:.4g}",
                          [f"i({source(p, 't')})" for p in moved], {"levels": levels, "moved": moved}))

    text = simulate.deck(f"{cell.name} leakage and capacitance at {job.corner.name}",
                         job.kit, job.corner, job.netlist, cell, instances, sims)
    folder = simulate.run(job.folder, text, job.kit, sims)
    result = StaticResult()
    for sim in sims:
        if sim.analysis == "op":
            waves = measure.read_waveforms(folder / sim.file, sim.vectors, scale=None)
            power = -sum(float(waves[f"i({source(p, 'k')})"][0]) * float(waves[f"v({node(p, 'k')})"][0])
                         for p in supplies) / PW
            if power <= 0:
                raise JobError(f"the sources take {power:.3g} pW in {arcs.when(sim.data['state'].items())}")
            result.leakage[tuple(sim.data["state"].items())] = power
            continue
        waves = measure.read_waveforms(folder / sim.file, sim.vectors)
        time = waves["time"]
        if "swing" in sim.data:
            charge = _window_charge(time, waves[sim.vectors[0]], EDGE_START_S, time[-1])
            result.output_capacitance.append((sim.data["edge"], float(charge / sim.data["swing"] / PF)))
            continue
        second = EDGE_START_S + period
        for pin in sim.data["moved"]:
            first_level, second_level = sim.data["levels"][pin]
            swing = (second_level - first_level) * vdd
            current = waves[f"i({source(pin, 't')})"]
            # the charge over the pin's own ramp, as the kit's Liberty takes it
            back = second + ramp + settle
            up = _window_charge(time, current, second, second + ramp, back) / swing
            down = -_window_charge(time, current, back, back + ramp, time[-1]) / swing
            result.input_capacitance.append((pin, "rise" if swing > 0 else "fall", float(up / PF)))
            result.input_capacitance.append((pin, "fall" if swing > 0 else "rise", float(down / PF)))
    return result

