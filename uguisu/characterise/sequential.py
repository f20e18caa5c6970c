"""Clocked benches of a rising-edge flip-flop: CLK to Q tables, setup, hold, pulse widths, leakage and pins."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from uguisu import netlist as schematic
from uguisu.characterise import measure, runner
from uguisu.characterise.session import Session
from uguisu.characterise.simulate import clear_step, node, source

NS = 1e-9
PF = 1e-12
PJ = 1e-12
PW = 1e-12

# CLK max_transition of every flip-flop, at most a third of the least CLK fall at which the falling-edge bench
# saw a race (1.5 ns on the schematic and 2.0 ns on the extracted netlist, ff at 1.32 V and 125 C)
CLOCK_MAX_TRANSITION_NS = 0.5

# a setup or hold offset passes while CLK to Q is pushed out by at most this share of its nominal value
PUSH_OUT = 0.10
# least push-out allowed, for a nominal delay near zero
LEAST_PUSH_OUT_S = 2e-12
BISECTION_STEPS = 7
# times a bracket may be doubled before the search gives up
EXPANSIONS = 8
# first brackets, before any neighbouring point has a result
CONSTRAINT_SPAN_S = 0.1e-9
PULSE_SPAN_S = 0.1e-9
# first bracket of the common stretch of a pulse pair, 1 + PAIR_SPAN +- PAIR_SPAN; seven halvings leave
# 0.4 % of it
PAIR_SPAN = 0.25
# the other level's pulse, beyond one CLK ramp, while each level's own least is searched
START_PULSE_S = 2e-9
# longest pulse of either level; a cell that no cycle of such pulses writes has no pulse at the corner
LONGEST_PULSE_S = 20e-9
# D passes its threshold this long before CLK falls into the cycle, and Q is judged this long after the
# cycle's last edge, as in the write bench
CYCLE_DATA_LEAD_S = 1e-9
CYCLE_SETTLE_S = 3e-9
# a cycle of the search is judged this long after its last edge instead, once a latch left near its trip point
# has resolved: the ACFF's slave at cold_1p08V_m40C sat near S = 0.45 V 3 ns after the last CLK fall and went
# to the wrong rail by 8 ns with a 1.572 ns high pulse, or to the right one by 12 ns with 1.61 ns (the write
# bench's deck at 2 ps steps); the nominal cycle of the longest pulses keeps CYCLE_SETTLE_S
CYCLE_SETTLED_S = 15e-9
# the pair found at the pulse pair's own steps is confirmed at this largest step, or the step a little under it
# that simulate.clear_step keeps off ngspice's grid, with a nominal cycle taken at it, because the verdict turns on the step near the edge of writing (one cycle at cold_1p08V_m40C pushed
# Q out by 9.0 % at 70 ps steps, 11.8 % at 10 ps and 12.0 % at 2 ps); where it does not write there, both
# levels are stretched alike, from CONFIRM_RESOLUTION doubled until they write, then halved to it
CONFIRM_STEP_S = 2e-12
CONFIRM_RESOLUTION = 0.005

# the cell's settling time after each preparing edge, and the gap between edges on one pin
SETTLE_S = 2e-9
GAP_S = 0.1e-9
# time that D is given to write the master before a CLK edge that must capture it without delay; the
# master's PMOS pass writes 0 slowly (3 to 4 ns at slow_1p08V_125C on the first sizes)
DATA_SETTLE_S = 8e-9
# the energy of a CLK edge that moves Q is taken over at least this time from the edge, because the weak
# devices of the latches take nanoseconds to finish (the first 1.1 ns hold 75 % of it at typ_1p20V_25C)
ENERGY_WINDOW_S = 5e-9
# a held state is taken this long after its last edge, as the starting point of its operating point
LEAK_SETTLE_S = 10e-9
# a Q that ends within this share of VDD of its rail holds its value
HELD_SHARE = 0.1
# longest time step of every bench; a delay point takes a tenth of its expected output transition if less
BENCH_STEP_S = 20e-12
# ngspice stopped with a time step too small at a 1 ps limit on a CLK edge that 1.5 ps and 2 ps handle, so
# no run takes a finer limit than this
LEAST_STEP_S = 2e-12
# a setup or hold run takes a finer step, because 1 ps of CLK to Q near the 10 % push-out moves the offset by
# about ten (484 ps at 20 ps steps against 497 ps at 10 ps and 5 ps, setup of D rising at typ_1p20V_25C)
CONSTRAINT_STEP_S = 10e-12
STEPS_PER_TRANSITION = 10
# largest time step of each kind of run, as a multiple of its print step; doc/characterisation.rst gives the
# reason for each, and a reference job takes every run at its print step
LARGEST_STEP = {"pulse": 2, "setup": 2, "hold": 1, "delay": 1.5, "toggle": 2, "settle": 5}


def pushed_out(delay):
    """The latest CLK to Q that still passes against a nominal DELAY."""
    return delay + max(PUSH_OUT * abs(delay), LEAST_PUSH_OUT_S)


class FlopError(RuntimeError):
    pass


class NoPulse(FlopError):
    """No cycle of pulses up to LONGEST_PULSE_S writes every case, so the cell has no pulse at the corner."""


class Wave:
    """A piecewise-linear input between 0 and 1 (shares of VDD), starting at a given level."""

    def __init__(self, level):
        self.points = [(0.0, float(level))]

    @property
    def level(self):
        return self.points[-1][1]

    @property
    def end(self):
        return self.points[-1][0]

    def _hold_until(self, time):
        """Keep the present level until TIME, where the next edge starts."""
        if time < self.end - 1e-16:
            raise FlopError(f"an edge at {time:.4g} s starts before the last one ends at {self.end:.4g} s")
        if time > self.end + 1e-16:
            self.points.append((time, self.level))

    def ramp(self, start, ramp):
        """Move to the other level over RAMP from START; returns the end of the ramp."""
        self._hold_until(start)
        self.points.append((self.end + ramp, 1.0 - self.level))
        return self.end

    def edge(self, cross, ramp, share):
        """Move to the other level, passing the input threshold at CROSS; SHARE is the part of the ramp before it."""
        return self.ramp(cross - share * ramp, ramp)

    def pulse(self, cross, width, ramp, out_share, back_share):
        """Leave the level and come back, passing the threshold at CROSS and WIDTH later.

        OUT_SHARE and BACK_SHARE are the parts of the excursion at which each edge passes the threshold. A pulse
        narrower than its ramp is clipped to a triangle whose peak still passes it.
        """
        if width <= 0:
            raise FlopError(f"a pulse of {width:.4g} s has no width")
        start = cross - out_share * ramp
        back = cross + width - (1 - back_share) * ramp
        base = self.level
        self._hold_until(start)
        if back >= start + ramp:
            self.points += [(start + ramp, 1 - base), (back, 1 - base), (back + ramp, base)]
        else:
            peak_time = (ramp + start + back) / 2
            excursion = (peak_time - start) / ramp
            level = base + (1 - 2 * base) * excursion
            self.points += [(peak_time, level), (back + ramp, base)]
        return back + ramp

    def pwl(self, vdd):
        return "[ " + " ".join(f"{t:.9g} {v * vdd:.6g}" for t, v in self.points) + " ]"


def bisect(passes, guess, span, steps=BISECTION_STEPS, expansions=EXPANSIONS):
    """The last failing and the least passing offset, bracketed around GUESS and then halved STEPS times.

    The bracket is GUESS +- SPAN, moved outward with a doubled span while its upper end fails or its lower end
    passes, at most EXPANSIONS times each way.
    """
    if not span > 0:
        raise FlopError(f"a bracket of {span:.4g} s has no width")
    known = {}

    def check(offset):
        if offset not in known:
            known[offset] = bool(passes(offset))
        return known[offset]

    low, high = guess - span, guess + span
    for _ in range(expansions + 1):
        if check(high):
            break
        low, high, span = high, high + 2 * span, 2 * span
    else:
        raise FlopError(f"nothing passes up to {high:.4g} s")
    for _ in range(expansions + 1):
        if not check(low):
            break
        low, high, span = low - 2 * span, low, 2 * span
    else:
        raise FlopError(f"everything passes down to {low:.4g} s")
    for _ in range(steps):
        middle = (low + high) / 2
        if check(middle):
            high = middle
        else:
            low = middle
    return low, high


def snake(rows, columns):
    """Every grid point, each one next to the one before it."""
    order = []
    for i in range(rows):
        line = range(columns) if i % 2 == 0 else reversed(range(columns))
        order += [(i, j) for j in line]
    return order


def cycle_wave(fall_cross, low, high, ramp, fall_share, rise_share):
    """CLK from high through a low pulse of LOW and a high pulse of HIGH, falling again at the end.

    Each edge is a straight ramp of RAMP that passes the input threshold at its crossing (FALL_SHARE and
    RISE_SHARE are the parts of a falling and a rising ramp before it). Ramps that overlap meet in a peak,
    so a pulse narrower than its ramp still passes the threshold at both ends.
    """
    if not (low > 0 and high > 0 and ramp > 0):
        raise FlopError(f"a cycle of {low:.4g} s low and {high:.4g} s high with {ramp:.4g} s ramps has no width")
    starts = (fall_cross - fall_share * ramp, fall_cross + low - rise_share * ramp,
              fall_cross + low + high - fall_share * ramp)

    def edge(start, rising, time):
        part = min(max((time - start) / ramp, 0.0), 1.0)
        return part if rising else 1.0 - part

    def level(time):
        low_pulse = max(edge(starts[0], False, time), edge(starts[1], True, time))
        return min(low_pulse, edge(starts[2], False, time))

    times = {0.0, *starts, *(start + ramp for start in starts)}
    # where two ramps in flight cross each other
    times.add((ramp + starts[0] + starts[1]) / 2)
    times.add((ramp + starts[1] + starts[2]) / 2)
    times = sorted(t for t in times if t >= 0)
    points = [(t, level(t)) for t in times]
    wave = Wave(1)
    wave.points = points if points[0][0] == 0 else [(0.0, 1.0), *points]
    return wave


def pulse_pair(least_low, least_high, writes, start=START_PULSE_S, longest=LONGEST_PULSE_S):
    """The least CLK-low and CLK-high pulses that write every case when applied together in one cycle.

    LEAST_LOW(high) and LEAST_HIGH(low) give one level's least pulse with the other level fixed, or None
    where nothing up to LONGEST writes, and WRITES(low, high) judges one cycle. Each level's own least is
    found with the other level at START (at LONGEST where START writes nothing). Where that pair does not
    write as one cycle, both are stretched by the least common factor that makes it write, so that neither
    pulse is longer than the other needs; a search that holds one level and shortens the other ends at a
    corner of the trade-off instead (a 1.73 ns low pulse beside a 0.167 ns high pulse at typ_1p20V_25C,
    where 0.44 ns is the low pulse's own least).
    """
    least = {}
    for name, search in (("low", least_low), ("high", least_high)):
        found = search(start)
        if found is None and start < longest:
            found = search(longest)
        if found is None:
            raise NoPulse(f"no CLK-{name} pulse up to {longest / NS:g} ns writes every case, with the other "
                          f"level held {longest / NS:g} ns")
        least[name] = found
    low, high = least["low"], least["high"]
    if writes(low, high):
        return low, high
    try:
        _, factor = bisect(lambda f: f > 1 and writes(f * low, f * high), 1 + PAIR_SPAN, PAIR_SPAN)
    except FlopError as error:
        raise FlopError(f"no common stretch of the low pulse {low / NS:.4g} ns and the high pulse "
                        f"{high / NS:.4g} ns writes as one cycle: {error}") from None
    if factor * max(low, high) > longest:
        raise NoPulse(f"the pair writes only when stretched by {factor:.3g}, past {longest / NS:g} ns")
    return factor * low, factor * high


def least_stretch(writes, low, high, longest=LONGEST_PULSE_S):
    """The least common factor, within CONFIRM_RESOLUTION, by which the pair LOW and HIGH writes as judged by
    WRITES(factor): CONFIRM_RESOLUTION past 1 first, its excess doubled until the pair writes, then halved, and 1
    where the first factor writes. A factor that would take either pulse past LONGEST is not tried, and the cell
    then has no pulse.

    The first try is past 1 because the searched pair lies at the bare edge of writing at the search's own step,
    and at the confirming step it seldom writes as it is: four probe runs of the fastest CLK transition at
    typ_1p20V_25C and cold_1p08V_m40C, with 1 fF and with every load of the grid, each needed 1.005, which takes
    three runs when 1 is tried first and two this way.
    """
    def past_longest(factor):
        return factor * max(low, high) > longest

    below, extra = 1.0, CONFIRM_RESOLUTION
    while True:
        factor = 1 + extra
        if past_longest(factor):
            if below == 1.0 and writes(1.0):
                return 1.0
            raise NoPulse(f"the pair of {low / NS:.4g} ns low and {high / NS:.4g} ns high does not write at "
                          f"{CONFIRM_STEP_S / 1e-12:g} ps steps unless stretched past {longest / NS:g} ns")
        if writes(factor):
            break
        below, extra = factor, 2 * extra
    if below == 1.0:
        return 1.0 if writes(1.0) else factor
    above = factor
    while above - below > CONFIRM_RESOLUTION:
        middle = (above + below) / 2
        if writes(middle):
            above = middle
        else:
            below = middle
    return above


def flop_deck(title, kit, corner, netlist, cell, held=None):
    """The cell with its own sources and load; HELD nets, if given, start every run in their state."""
    lines = [
        f"* {title}",
        f".lib {kit.models} {kit.sections[corner.process]}",
        f".include {netlist.resolve()}",
        f".temp {corner.temp:g}",
        "",
        f"x_l {' '.join('0' if p == 'VSS' else node(p, 'l') for p in cell.ports)} {cell.name}",
        f"{source('VDD', 'l')} {node('VDD', 'l')} 0 dc {corner.vdd:.6g}",
    ]
    lines += [f"{source(pin, 'l')} {node(pin, 'l')} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    lines.append(f"cload_l {node(cell.output, 'l')} 0 1e-15")
    if cell.complement:
        lines.append(f"{complement_load('l')} {node(cell.complement, 'l')} 0 1e-15")
    lines += [f".nodeset v(x_l.{net})={value:.6g}" for net, value in sorted((held or {}).items())]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def complement_load(tag):
    """Name of the capacitor on the complementary output, which takes the same load as the true one."""
    return f"cload_n_{tag}"


@dataclass
class Stimulus:
    clock: Wave
    data: Wave
    stop: float
    clock_start: float = None
    clock_cross: float = None


@dataclass(frozen=True)
class OutputEdge:
    """What a CLK edge did to the outputs, in seconds and pJ."""
    delay: float
    transition: float
    energy: float
    complement_delay: float = None
    complement_transition: float = None

    @property
    def fastest(self):
        """The shorter transition of the two outputs, which sets the time step of the next point."""
        if self.complement_transition is None:
            return self.transition
        return min(self.transition, self.complement_transition)


@dataclass
class FlopResult:
    """What one job measured; each job fills its own part."""
    delay: dict = field(default_factory=dict)
    transition: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)
    # CLK to the complementary output, keyed by its own edge
    complement_delay: dict = field(default_factory=dict)
    complement_transition: dict = field(default_factory=dict)
    setup: dict = field(default_factory=dict)
    hold: dict = field(default_factory=dict)
    pulse: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)
    capacitance: list = field(default_factory=list)
    pin_energy: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    simulations: int = 0


class Bench:
    """Stimuli and judgements of one flip-flop at one corner, in one ngspice session."""

    def __init__(self, job, session, start=None, kind=None):
        """START holds the levels of CLK, D and Q in which the session's deck starts every run, if it does, and
        KIND is the key of LARGEST_STEP that its transients take (none: each at its print step)."""
        self.job = job
        self.session = session
        self.start = start
        self.kind = kind
        self.cell = job.cell
        self.grid = job.kit.grid
        self.vdd = job.corner.vdd
        self.clock_pin = job.cell.clock
        self.data_pin = job.cell.next_state
        self.fast = self.ramp(self.grid.slews[0], "rise")
        self.count = 0
        self.currents = {}
        self.vectors = [f"v({node(self.clock_pin, 'l')})", f"v({node(self.data_pin, 'l')})",
                        f"v({node(self.cell.output, 'l')})", f"i({source('VDD', 'l')})",
                        f"i({source(self.clock_pin, 'l')})", f"i({source(self.data_pin, 'l')})"]
        if self.cell.complement:
            self.vectors.append(f"v({node(self.cell.complement, 'l')})")

    def ramp(self, slew_ns, edge):
        return runner.ramp_time(self.grid, slew_ns * NS, edge)

    def share(self, level):
        """Part of a ramp from LEVEL that lies before the input threshold."""
        if level == 0:
            return self.grid.thresholds["input_threshold_pct_rise"] / 100
        return 1 - self.grid.thresholds["input_threshold_pct_fall"] / 100

    def q(self, waves):
        return waves[f"v({node(self.cell.output, 'l')})"]

    def largest(self, step, kind=None):
        """Largest time step of a run of KIND (the bench's own by default) at print step STEP."""
        kind = kind or self.kind
        return step if self.job.reference or kind is None else LARGEST_STEP[kind] * step

    def run(self, stimulus, load_pf, step, largest=None, stops=()):
        self.count += 1
        alters = [f"@{source(self.clock_pin, 'l')}[pwl] = {stimulus.clock.pwl(self.vdd)}",
                  f"@{source(self.data_pin, 'l')}[pwl] = {stimulus.data.pwl(self.vdd)}",
                  f"cload_l = {load_pf * PF:.6g}"]
        if self.cell.complement:
            alters.append(f"{complement_load('l')} = {load_pf * PF:.6g}")
        largest = self.largest(step) if largest is None else largest
        return self.session.transient(alters, step, stimulus.stop, self.vectors, largest, stops)

    def prepared(self, stored, leave_high=False, load_pf=None):
        """CLK captures STORED on a fast edge and, unless LEAVE_HIGH, falls again; returns the waves and the end.

        Q is given SETTLE_S and the time that its load adds, because it must be at its rail before any
        measured edge.
        """
        clock, data = Wave(0), Wave(stored)
        end = clock.ramp(runner.EDGE_START_S, self.fast)
        load = self.grid.loads[0] * PF if load_pf is None else load_pf * PF
        settle = runner.settle_time(load, self.vdd) - runner.settle_time(0.0, self.vdd) + SETTLE_S
        if not leave_high:
            end = clock.ramp(end + settle, self.fast)
        return clock, data, end

    def reached(self, clock_level, data_level, stored, load_pf=None):
        """Waves that bring the cell to a held state, and the time from which it may be moved.

        A session whose deck starts in that state needs no edges. Otherwise CLK captures STORED, and D that
        differs moves afterwards; with CLK low, D is then given DATA_SETTLE_S to write the master.
        """
        if self.start == (clock_level, data_level, stored):
            return Wave(clock_level), Wave(data_level), runner.EDGE_START_S
        clock, data, end = self.prepared(stored, leave_high=clock_level == 1, load_pf=load_pf)
        if data_level == stored:
            return clock, data, end + GAP_S
        if clock_level == 1:
            return clock, data, data.ramp(end + SETTLE_S, self.fast) + GAP_S
        return clock, data, data.ramp(end + GAP_S, self.fast) + DATA_SETTLE_S

    def measured_edge(self, clock, earliest_cross, ramp):
        cross = max(earliest_cross, clock.end + GAP_S + self.share(0) * ramp)
        clock.edge(cross, ramp, self.share(0))
        return cross - self.share(0) * ramp, cross

    def check_start(self, waves, stored, at):
        """Q must hold STORED when the measured edge starts, or the preparing edges did not work."""
        value = float(np.interp(at, waves["time"], self.q(waves)))
        if abs(value - stored * self.vdd) > HELD_SHARE * self.vdd:
            raise FlopError(f"the preparing edges left Q at {value:.3g} V, not at {stored * self.vdd:.3g} V")

    # CLK to Q

    def delay_stimulus(self, captured, clock_ramp, window, load_pf, largest=None):
        """The measured CLK edge and its window; with LARGEST, the run's largest time step, the stop is kept off
        that step's grid (off_grid)."""
        clock, data, free = self.reached(0, captured, 1 - captured, load_pf)
        start, cross = self.measured_edge(clock, free + self.share(0) * clock_ramp, clock_ramp)
        stop = start + max(clock_ramp + window, ENERGY_WINDOW_S)
        if largest is not None:
            stop = off_grid(stop, max(clock.end, data.end), largest)
        return Stimulus(clock, data, stop, start, cross)

    def clock_to_q(self, captured, slew_ns, load_pf, window, step):
        """Delay, transition and supply energy of the edge that makes Q CAPTURED; None while Q has not settled."""
        found = self.clock_to_outputs(captured, slew_ns, load_pf, window, step)
        return None if found is None else (found.delay, found.transition, found.energy)

    def clock_to_outputs(self, captured, slew_ns, load_pf, window, step, largest=None):
        """The OutputEdge of the edge that makes Q CAPTURED, with the complementary output's delay and transition
        where the cell has one; both outputs carry LOAD_PF, and neither load's charge is in the energy."""
        clock_ramp = self.ramp(slew_ns, "rise")
        largest = self.largest(step) if largest is None else largest
        stimulus = self.delay_stimulus(captured, clock_ramp, window, load_pf, largest)
        waves = self.run(stimulus, load_pf, step, largest)
        self.check_start(waves, 1 - captured, stimulus.clock_start)
        outputs = [(self.q(waves), captured)]
        if self.cell.complement:
            outputs.append((waves[f"v({node(self.cell.complement, 'l')})"], 1 - captured))
        if not all(measure.settled(wave, level * self.vdd, self.vdd) for wave, level in outputs):
            return None
        time, found, charged = waves["time"], [], 0.0
        for wave, level in outputs:
            direction = "rise" if level else "fall"
            threshold = self.grid.thresholds[f"output_threshold_pct_{direction}"] / 100 * self.vdd
            delay = measure.crossing(time, wave, threshold, direction, after=stimulus.clock_start) \
                - stimulus.clock_cross
            transition = measure.transition(time, wave, self.vdd, direction,
                                            self.grid.thresholds[f"slew_lower_threshold_pct_{direction}"],
                                            self.grid.thresholds[f"slew_upper_threshold_pct_{direction}"])
            found.append((delay, transition))
            if level:
                charged += load_pf * PF * (float(wave[-1]) - float(np.interp(stimulus.clock_start, time, wave)))
        after = self.state(1, captured, captured)
        energy = self.energy(waves, stimulus.clock_start, stimulus.stop, after, charged) if after in self.currents else None
        return OutputEdge(*found[0], energy, *(found[1] if len(found) > 1 else ()))

    def state(self, clock_level, data_level, stored):
        return ((self.clock_pin, clock_level), (self.data_pin, data_level), (self.cell.output, stored))

    def charge(self, waves, pin, start, stop, after):
        """Charge that PIN's source gives between START and STOP beyond its current in the held state AFTER."""
        time, current = waves["time"], waves[f"i({source(pin, 'l')})"]
        if after not in self.currents:
            raise FlopError(f"the held state {after} has no operating point")
        held = self.currents[after][pin]
        return -(measure.integral(time, current, start, stop) - held * (stop - start))

    def energy(self, waves, start, stop, after, charged=0.0):
        """Energy from VDD between START and STOP in pJ, beyond the leakage of the held state AFTER and the
        load's charge."""
        return (self.charge(waves, "VDD", start, stop, after) - charged) * self.vdd / PJ

    def hold_states(self, states):
        """Source currents of STATES at operating points that start from their held nets, for the energies."""
        missing = [state for state in states if state not in self.currents]
        if missing:
            self.currents.update(held_currents(self.job, self, missing))

    def settled_clock_to_q(self, captured, slew_ns, load_pf, step):
        found = self.settled_clock_to_outputs(captured, slew_ns, load_pf, step)
        return found.delay, found.transition, found.energy

    def settled_clock_to_outputs(self, captured, slew_ns, load_pf, step, largest=None):
        window = runner.settle_time(load_pf * PF, self.vdd)
        for _ in range(runner.ROUNDS):
            found = self.clock_to_outputs(captured, slew_ns, load_pf, window, step, largest)
            if found is not None:
                return found
            window *= 2
        raise FlopError(f"Q has not settled {window:.3g} s after CLK at {slew_ns} ns and {load_pf} pF")

    # setup and hold

    def constraint_stimulus(self, kind, captured, data_ramp, clock_ramp, offset, window):
        """The measured edge with D moving OFFSET before it (setup) or after it (hold)."""
        if kind == "setup":
            clock, data, free = self.reached(0, 1 - captured, 1 - captured)
            share = self.share(1 - captured)
            earliest = max(free + self.share(0) * clock_ramp, free + share * data_ramp + offset)
            start, cross = self.measured_edge(clock, earliest, clock_ramp)
            data_end = data.edge(cross - offset, data_ramp, share)
        else:
            clock, data, free = self.reached(0, captured, 1 - captured)
            share = self.share(captured)
            earliest = max(free + self.share(0) * clock_ramp, free + share * data_ramp - offset)
            start, cross = self.measured_edge(clock, earliest, clock_ramp)
            data_end = data.edge(cross + offset, data_ramp, share)
        stop = max(start + clock_ramp + window, data_end + GAP_S)
        return Stimulus(clock, data, stop, start, cross)

    def captures_in_time(self, waves, stimulus, captured, limit):
        """Q reaches CAPTURED's threshold no later than LIMIT after the CLK threshold, stays past it from then
        on and ends near its rail."""
        time, q = waves["time"], self.q(waves)
        if abs(float(q[-1]) - captured * self.vdd) > HELD_SHARE * self.vdd:
            return False
        threshold = self.threshold(captured)
        if behind(time, q, captured, threshold, stimulus.clock_cross + limit):
            return False
        try:
            reached = measure.crossing(time, q, threshold, "rise" if captured else "fall",
                                       after=stimulus.clock_start)
        except measure.MeasureError:
            return False
        return reached - stimulus.clock_cross <= limit

    def threshold(self, captured):
        """Q's delay threshold for an edge towards CAPTURED, in volts."""
        direction = "rise" if captured else "fall"
        return self.grid.thresholds[f"output_threshold_pct_{direction}"] / 100 * self.vdd

    def late(self, vector, captured, at, stop, largest):
        """The stop conditions that end a run to STOP at largest step LARGEST whose VECTOR is still short of
        CAPTURED's threshold after AT; a reference job runs to its end."""
        if self.job.reference:
            return ()
        return late_conditions(vector, captured, self.threshold(captured), at, stop, largest)

    def nominal(self, captured, slew_ns, load_pf):
        """CLK to Q with D long settled, and the window that a constraint run gives Q after the CLK edge."""
        delay, transition, _ = self.settled_clock_to_q(captured, slew_ns, load_pf, CONSTRAINT_STEP_S)
        # the window follows the end of the CLK ramp, which the run already waits for, so the ramp is not in it
        # (with it the run at a 2.5 ns CLK slew went on for two more ramps, 8.4 ns, after Q had settled)
        return delay, 2 * (abs(delay) + transition) + 0.2 * NS

    def constraint_point(self, kind, edge, data_slew_ns, clock_slew_ns, load_pf, nominal, guess, span):
        """Least setup or hold offset of one D edge at one pair of transitions, in seconds."""
        # a setup edge of D carries the value to capture; a hold edge of D follows the captured value
        captured = int(edge == "rise") if kind == "setup" else int(edge == "fall")
        data_ramp = self.ramp(data_slew_ns, edge)
        clock_ramp = self.ramp(clock_slew_ns, "rise")

        def passes(offset):
            return self.constraint_run(kind, captured, data_ramp, clock_ramp, load_pf, nominal, offset)[0]

        try:
            return bisect(passes, guess, span)[1]
        except FlopError as error:
            raise FlopError(f"{kind} of D {edge} at {data_slew_ns} ns and CLK {clock_slew_ns} ns: {error}") from None

    def constraint_run(self, kind, captured, data_ramp, clock_ramp, load_pf, nominal, offset):
        """Whether one setup or hold OFFSET passes against NOMINAL, and the time at which its run ended."""
        delay, window = nominal
        limit = pushed_out(delay)
        stimulus = self.constraint_stimulus(kind, captured, data_ramp, clock_ramp, offset, window)
        # a run whose Q has not passed its threshold by the pushed-out limit has failed, so it ends there
        largest = self.largest(CONSTRAINT_STEP_S)
        stops = self.late(f"v({node(self.cell.output, 'l')})", captured, stimulus.clock_cross + limit,
                          stimulus.stop, largest)
        waves = self.run(stimulus, load_pf, CONSTRAINT_STEP_S, largest, stops)
        self.check_start(waves, 1 - captured, stimulus.clock_start)
        return self.captures_in_time(waves, stimulus, captured, limit), float(waves["time"][-1])

    def constraint(self, kind, edge, load_pf):
        """Setup or hold table of one D edge, by (D transition, CLK transition) point of the constraint grid.

        Each point is bracketed around the result of the point before it, which is its neighbour.
        """
        slews = self.grid.constraint_slews
        captured = int(edge == "rise") if kind == "setup" else int(edge == "fall")
        nominal = {j: self.nominal(captured, slew, load_pf) for j, slew in enumerate(slews)}
        table = {}
        previous = None
        for i, j in snake(len(slews), len(slews)):
            if previous is None:
                guess, span = 0.0, CONSTRAINT_SPAN_S
            else:
                (pi, pj), guess = previous
                span = CONSTRAINT_SPAN_S / 2 + 0.3 * (abs(self.ramp(slews[i], edge) - self.ramp(slews[pi], edge))
                                                      + abs(self.ramp(slews[j], "rise") - self.ramp(slews[pj], "rise")))
            least = self.constraint_point(kind, edge, slews[i], slews[j], load_pf, nominal[j], guess, span)
            table[(i, j)] = least / NS
            previous = ((i, j), least)
        return table

    # leakage and pins

    def held_nodes(self, clock_level, data_level, stored):
        """Voltages of the cell's own nets LEAK_SETTLE_S after the edges that bring it to a held state."""
        clock, data, end = self.prepared(stored, leave_high=clock_level == 1)
        if data_level != stored:
            end = data.ramp(end + SETTLE_S, self.fast)
        stimulus = Stimulus(clock, data, end + LEAK_SETTLE_S)
        self.count += 1
        alters = [f"@{source(self.clock_pin, 'l')}[pwl] = {stimulus.clock.pwl(self.vdd)}",
                  f"@{source(self.data_pin, 'l')}[pwl] = {stimulus.data.pwl(self.vdd)}"]
        nodes = self.session.final_values(alters, BENCH_STEP_S, stimulus.stop, self.largest(BENCH_STEP_S, "settle"))
        q = nodes.get(node(self.cell.output, "l"))
        if q is None or abs(q - stored * self.vdd) > HELD_SHARE * self.vdd:
            raise FlopError(f"Q does not hold {stored} with CLK {clock_level} and D {data_level}")
        return own_nets(nodes, "x_l", cell_instances(self.job.netlist, self.cell.name))

    def toggles(self, pin, side_level, slew_ns):
        """Two steady toggles of PIN (CLK with D at SIDE_LEVEL, or D with CLK at it); the second pair is measured.

        Returns the charge from the pin's source during each edge's ramp and the supply energy of its second
        rise and fall.
        """
        ramp = self.ramp(slew_ns, "rise")
        if pin == self.clock_pin:
            after = {"rise": self.state(1, side_level, side_level), "fall": self.state(0, side_level, side_level)}
            clock, data = Wave(0), Wave(side_level)
            moving, starts = clock, [runner.EDGE_START_S]
        else:
            after = {"rise": self.state(side_level, 1, 0), "fall": self.state(side_level, 0, 0)}
            clock, data, end = self.prepared(0, leave_high=side_level == 1)
            moving, starts = data, [end + SETTLE_S]
        settle = DATA_SETTLE_S if pin == self.data_pin and side_level == 0 else SETTLE_S
        end = moving.ramp(starts[0], ramp)
        for _ in range(3):
            starts.append(end + settle)
            end = moving.ramp(starts[-1], ramp)
        stimulus = Stimulus(clock, data, end + settle)
        waves = self.run(stimulus, self.grid.loads[0], edge_step(ramp))
        stored = side_level if pin == self.clock_pin else 0
        if abs(float(self.q(waves)[-1]) - stored * self.vdd) > HELD_SHARE * self.vdd:
            raise FlopError(f"Q does not hold {stored} while {pin} toggles")
        windows = {"rise": (starts[2], starts[3]), "fall": (starts[3], stimulus.stop)}
        found = {}
        for edge, (start, stop) in windows.items():
            # the pin's charge is taken over its own ramp, as the kit's Liberty takes it; what its driver gives
            # later, while the cell's nodes switch, is neither capacitance nor supply energy
            charge = self.charge(waves, pin, start, start + ramp, after[edge])
            found[edge] = (charge if edge == "rise" else -charge, self.energy(waves, start, stop, after[edge]))
        return found

    def clock_fall_after_data(self, stored, slew_ns, notes):
        """Supply energy of a CLK fall after D has moved away from STORED while CLK was high.

        A slow fall lets D race through the opening master into the closing slave. The energy of that edge
        is still taken, and NOTES gets a line, because the CLK max_transition is set by the falling-edge
        bench and not here.
        """
        ramp = self.ramp(slew_ns, "fall")
        clock, data, end = self.prepared(stored, leave_high=True)
        end = data.ramp(end + SETTLE_S, self.fast)
        start = end + SETTLE_S
        end = clock.ramp(start, ramp)
        stimulus = Stimulus(clock, data, end + DATA_SETTLE_S)
        waves = self.run(stimulus, self.grid.loads[0], edge_step(ramp))
        if abs(float(self.q(waves)[-1]) - stored * self.vdd) > HELD_SHARE * self.vdd:
            notes.append(f"{self.cell.name} at {self.job.corner.name}: Q did not hold {stored} when CLK fell "
                         f"in {slew_ns} ns after D had moved while CLK was high (a falling-edge race)")
        return self.energy(waves, start, stimulus.stop, self.state(0, 1 - stored, stored))


# previous value and D of each case of the pulse-pair deck, the cases of the write bench
CYCLE_CASES = ((0, 0), (0, 1), (1, 0), (1, 1))


def cycle_tag(previous, data):
    return f"w{previous}{data}"


def pair_cases(count):
    """(previous, D, load index) of each instance of the pulse-pair deck on COUNT loads: every case of CYCLE_CASES
    at the least load, and each case whose Q moves at every other load.

    min_pulse_width has no load index, so the pair must write at every load of the grid: at cold_1p08V_m40C a
    pair found with 1 fF on Q pushed CLK to Q rising out by 7.8 % at 1 fF and by 115 % at 64.8 fF. A case
    whose D is its stored value has no Q edge to push out, so it is run at the least load alone.
    """
    found = [(previous, data, 0) for previous, data in CYCLE_CASES]
    found += [(previous, data, j) for j in range(1, count) for previous, data in CYCLE_CASES if previous != data]
    return tuple(found)


def pair_tag(case):
    previous, data, j = case
    return cycle_tag(previous, data) if j == 0 else f"{cycle_tag(previous, data)}_l{j}"


def case_name(case):
    previous, data, j = case
    return f"{previous}{data} at load {j}"


def pair_deck(title, kit, corner, netlist, cell, held, loads):
    """One instance for each case of pair_cases on one CLK, with LOADS[j] pF on the Q of a case at load J, each
    starting at HELD[previous], the nets of the cell holding its previous value with CLK high."""
    clock, data, output = cell.clock, cell.next_state, cell.output
    others = [p for p in cell.inputs if p not in (clock, data)]
    if others:
        raise FlopError(f"{cell.name}: the pulse-pair deck drives CLK and D only, not {' '.join(others)}")
    if not loads:
        raise FlopError(f"{cell.name}: the pulse-pair deck has no load")
    vdd = corner.vdd
    lines = [
        f"* {title}",
        f".lib {kit.models} {kit.sections[corner.process]}",
        f".include {netlist.resolve()}",
        f".temp {corner.temp:g}",
        "",
        f"{source('VDD', 'p')} {node('VDD', 'p')} 0 dc {vdd:.6g}",
        f"{source(clock, 'p')} {node(clock, 'p')} 0 pwl(0 {vdd:.6g} 1 {vdd:.6g})",
    ]
    for case in pair_cases(len(loads)):
        previous, value, j = case
        tag = pair_tag(case)
        load_pf = loads[j]
        nets = {clock: node(clock, "p"), "VDD": node("VDD", "p"), "VSS": "0"}
        lines += ["", f"x{tag} {' '.join(nets.get(p, node(p, tag)) for p in cell.ports)} {cell.name}",
                  f"{source(data, tag)} {node(data, tag)} 0 pwl(0 {previous * vdd:.6g} 1 {previous * vdd:.6g})",
                  f"cload_{tag} {node(output, tag)} 0 {load_pf * PF:.6g}"]
        if cell.complement:
            lines.append(f"{complement_load(tag)} {node(cell.complement, tag)} 0 {load_pf * PF:.6g}")
        lines += [f".nodeset v(x{tag}.{net})={level:.6g}" for net, level in sorted(held[previous].items())]
    lines.append(".end")
    return "\n".join(lines) + "\n"


class PairBench:
    """Cycles of one CLK-low and one CLK-high pulse on the instances of a pair_deck on LOAD_COUNT loads."""

    def __init__(self, job, session, load_count=1):
        self.job = job
        self.session = session
        self.cell = job.cell
        self.grid = job.kit.grid
        self.vdd = job.corner.vdd
        self.fast = runner.ramp_time(self.grid, self.grid.slews[0] * NS, "rise")
        self.count = 0
        self.cases = pair_cases(load_count)
        self.vectors = [f"v({node(self.cell.output, pair_tag(case))})" for case in self.cases]
        self.reference = job.reference

    def shares(self):
        """Parts of a falling and of a rising ramp that lie before the input threshold."""
        thresholds = self.grid.thresholds
        return 1 - thresholds["input_threshold_pct_fall"] / 100, thresholds["input_threshold_pct_rise"] / 100

    def wrong(self, low, high, clock_ramp, nominal=None, confirm=False):
        """Cases that one cycle of LOW and HIGH leaves with Q not at D; a case that lost its start fails.

        With NOMINAL, {case: CLK to Q} of a cycle of long pulses, a case whose Q moves is also wrong where it
        reaches its threshold later after the CLK rise than that delay pushed out by PUSH_OUT, as a setup or
        hold offset is judged: a pair at the bare edge of writing leaves a latch near its trip point, and
        whether it settles within the judged time then turns on the time step (a slow_1p08V_125C pair that
        wrote at 20 ps steps left Q at 1.07 V of 1.08 V at 2 ps and 1 ps).
        """
        return [case for case, delay in self.judged(low, high, clock_ramp, nominal, CYCLE_SETTLED_S,
                                                    confirm).items() if delay is None]

    def delays(self, low, high, clock_ramp, confirm=False):
        """{case: CLK to Q} of the cases whose Q moves in one cycle; a case that is wrong fails."""
        found = self.judged(low, high, clock_ramp, None, CYCLE_SETTLE_S, confirm, ends_settled=True)
        wrong = [case for case, delay in found.items() if delay is None]
        if wrong:
            raise NoPulse(f"a cycle of {low / NS:g} ns low and {high / NS:g} ns high leaves case "
                          f"{case_name(wrong[0])} with Q not at D")
        return found

    def judged(self, low, high, clock_ramp, nominal, settle, confirm=False, ends_settled=False):
        """{case: CLK to Q, 0 for a case whose Q stays, None for a wrong case} of one cycle judged SETTLE after
        its last edge; with CONFIRM at CONFIRM_STEP_S, or the step under it that clear_step gives, as its print and
        largest step. With ENDS_SETTLED, which only the nominal cycle takes, the run ends once every Q is at its
        rail (settled_conditions)."""
        fall_share, rise_share = self.shares()
        fall_cross = runner.EDGE_START_S + CYCLE_DATA_LEAD_S + fall_share * clock_ramp
        clock = cycle_wave(fall_cross, low, high, clock_ramp, fall_share, rise_share)
        alters = [f"@{source(self.cell.clock, 'p')}[pwl] = {clock.pwl(self.vdd)}"]
        data_waves = []
        for case in self.cases:
            previous, data, _ = case
            wave = Wave(previous)
            if data != previous:
                wave.edge(fall_cross - CYCLE_DATA_LEAD_S, self.fast, rise_share if data else fall_share)
            data_waves.append(wave)
            alters.append(f"@{source(self.cell.next_state, pair_tag(case))}[pwl] = {wave.pwl(self.vdd)}")
        stop = clock.end + settle
        step = min(CONSTRAINT_STEP_S, max(LEAST_STEP_S, min(low, high) / STEPS_PER_TRANSITION))
        if confirm:
            corners = [t for t, _ in clock.points] + [t for data in data_waves for t, _ in data.points] + [stop]
            step = clear_step(corners, CONFIRM_STEP_S)
        rise_cross = fall_cross + low
        # a moving case whose Q has not passed its threshold by its pushed-out limit is wrong, so the cycle
        # has failed and ends there
        largest = step if self.reference or confirm else LARGEST_STEP["pulse"] * step
        limits, stops = {}, []
        if ends_settled and not self.reference:
            stops += settled_conditions(self.vectors, self.cases, self.vdd, rise_cross, stop, largest)
        if nominal is not None:
            for case, vector in zip(self.cases, self.vectors):
                previous, data, _ = case
                if data != previous:
                    limits[case] = rise_cross + pushed_out(nominal[case])
                    if not self.reference:
                        stops += late_conditions(vector, data, self.threshold(data), limits[case], stop, largest)
        self.count += 1
        waves = self.session.transient(alters, step, stop, self.vectors, largest, stops)
        start = fall_cross - fall_share * clock_ramp
        found = {}
        for case, vector in zip(self.cases, self.vectors):
            previous, data, _ = case
            q = waves[vector]
            before = float(np.interp(start, waves["time"], q))
            if abs(before - previous * self.vdd) > HELD_SHARE * self.vdd:
                raise FlopError(f"case {case_name(case)} left Q at {before:.3g} V before the cycle, "
                                f"not at {previous * self.vdd:.3g} V")
            if abs(float(q[-1]) - data * self.vdd) > HELD_SHARE * self.vdd:
                found[case] = None
                continue
            if data == previous:
                found[case] = 0.0
                continue
            direction = "rise" if data else "fall"
            threshold = self.threshold(data)
            try:
                delay = measure.crossing(waves["time"], q, threshold, direction, after=start) - rise_cross
            except measure.MeasureError:
                raise FlopError(f"case {case_name(case)} ends at D but its Q never passed the threshold") from None
            if nominal is not None and (delay > pushed_out(nominal[case])
                                        or behind(waves["time"], q, data, threshold, limits[case])):
                delay = None
            found[case] = delay
        return found

    def threshold(self, captured):
        direction = "rise" if captured else "fall"
        return self.grid.thresholds[f"output_threshold_pct_{direction}"] / 100 * self.vdd

    def least(self, level, other, clock_ramp, guess, span, nominal=None):
        """Least pulse at LEVEL ("low" or "high") with the other level at OTHER; None where not even
        LONGEST_PULSE_S writes."""

        def passes(width):
            if width <= 0:
                return False
            low, high = (width, other) if level == "low" else (other, width)
            return not self.wrong(low, high, clock_ramp, nominal)

        try:
            width = bisect(passes, guess, span)[1]
        except FlopError:
            if not passes(LONGEST_PULSE_S):
                return None
            raise
        return width if width <= LONGEST_PULSE_S else None

    def confirmed(self, low, high, clock_ramp):
        """The least common stretch of the pair LOW and HIGH that writes at CONFIRM_STEP_S, judged against a
        nominal cycle taken at that step."""
        nominal = self.delays(LONGEST_PULSE_S, LONGEST_PULSE_S, clock_ramp, confirm=True)
        return least_stretch(lambda factor: not self.wrong(factor * low, factor * high, clock_ramp, nominal,
                                                           confirm=True), low, high)

    def widths(self, j):
        """The pulse pair at CLK transition J of the constraint grid, by (level, J), in ns."""
        slew = self.grid.constraint_slews[j]
        ramp = runner.ramp_time(self.grid, slew * NS, "rise")
        searched = (ramp + PULSE_SPAN_S, PULSE_SPAN_S)
        try:
            # CLK to Q of a cycle of the longest pulses, which the pair may push out by PUSH_OUT
            nominal = self.delays(LONGEST_PULSE_S, LONGEST_PULSE_S, ramp)
            low, high = pulse_pair(lambda high: self.least("low", high, ramp, *searched, nominal),
                                   lambda low: self.least("high", low, ramp, *searched, nominal),
                                   lambda low, high: not self.wrong(low, high, ramp, nominal),
                                   start=START_PULSE_S + ramp)
            factor = self.confirmed(low, high, ramp)
        except FlopError as error:
            raise type(error)(f"CLK pulse pair at {slew} ns: {error}") from None
        return {("low", j): factor * low / NS, ("high", j): factor * high / NS}


def rising_tables(widths, count):
    """Pulse widths by (level, index) with no entry below the entry of a faster CLK transition.

    A table that falls with a slower edge would let a reader that takes its least entry, or interpolates,
    apply that shorter pulse with a faster edge, which the pair found at the faster edge does not allow (a
    slow_1p08V_125C run gave 1.447 ns low at 18.6 ps and 1.375 ns at 0.516 ns, and one of the four write
    cases failed at 1.375 ns with the fastest edge).
    """
    raised = dict(widths)
    for level in ("low", "high"):
        for j in range(1, count):
            raised[(level, j)] = max(raised[(level, j)], raised[(level, j - 1)])
    return raised


def behind(time, wave, captured, threshold, at):
    """Whether WAVE lies short of THRESHOLD, on the side away from CAPTURED, at any time point from AT on."""
    later = time >= at
    return bool(np.any(wave[later] < threshold if captured else wave[later] > threshold))


def late_conditions(vector, captured, threshold, at, stop, largest):
    """The `stop when` condition met at the first time point after AT at which VECTOR is short of THRESHOLD,
    for a run to STOP at largest step LARGEST; such a point fails the run by BEHIND, which also counts a point
    at AT itself.

    ngspice acts on a condition met at the last time point of a run only when the next analysis starts, which
    it then interrupts at once, so no point within the last largest step can meet it; a run that fails only
    there goes to its end and is judged there.
    """
    until = stop - largest
    if at >= until:
        return ()
    return (f"time > {at:.9g} when time < {until:.9g} when {vector} {'<' if captured else '>'} {threshold:.6g}",)


def pulse_job(job, title, j):
    """The CLK pulse pair of a flip-flop at one corner and CLK transition J of the constraint grid, in a session of
    its own, on a pair_deck with every load of the grid."""
    cell = job.cell
    with Session(job.folder.parent / f"{job.folder.name}_held", flop_deck(title, job.kit, job.corner, job.netlist,
                                                                         cell), job.kit) as session:
        bench = Bench(job, session)
        # a cell that does not even capture D that has settled for as long as the deck's operating point does
        # not write at the corner, which a caller treats as any other missing pulse
        try:
            held = {stored: bench.held_nodes(1, stored, stored) for stored in (0, 1)}
        except FlopError as error:
            raise NoPulse(f"no held state to start the cycles from: {error}") from None
        count = bench.count
    loads = job.kit.grid.loads
    deck = pair_deck(title, job.kit, job.corner, job.netlist, cell, held, loads)
    with Session(job.folder, deck, job.kit) as session:
        pair = PairBench(job, session, len(loads))
        result = FlopResult(pulse=pair.widths(j))
        result.simulations = count + pair.count
    return result


def settled_conditions(vectors, cases, vdd, at, stop, largest):
    """The `stop when` condition met at the first time point after AT at which every Q of VECTORS lies within
    HELD_SHARE of VDD of the rail of its case's D, for the nominal cycle of a pulse pair to STOP at largest step
    LARGEST. Every CLK to Q of the cycle is then known, and the cycle is judged at that point instead of after
    its last edge. As with late_conditions, no point within the last largest step can meet it."""
    until = stop - largest
    if at >= until:
        return ()
    clauses = [f"time > {at:.9g}", f"time < {until:.9g}"]
    for vector, (_, data, *_) in zip(vectors, cases):
        clauses.append(f"{vector} > {(1 - HELD_SHARE) * vdd:.6g}" if data else f"{vector} < {HELD_SHARE * vdd:.6g}")
    return (" when ".join(clauses),)


def own_nets(vectors, instance, below=()):
    """Voltages of the nets of INSTANCE and of the cell instances BELOW inside it, by net path (such as "m" or
    "xkit.net5"), from every vector of a transient.

    Nets inside devices and branch currents are left out; an extracted net may carry a '#'. An instance of
    BELOW that holds no net fails, because its nets would then start from no held state.
    """
    prefix = f"{instance}."
    inner = {name.lower() for name in below}
    found = {}
    for name, value in vectors.items():
        if not name.startswith(prefix) or name.endswith("#branch"):
            continue
        path = name[len(prefix):].split(".")
        if len(path) == 1 or (len(path) == 2 and path[0] in inner):
            found[".".join(path)] = value
    for name in sorted(inner):
        if not any(path.startswith(f"{name}.") for path in found):
            raise FlopError(f"the transient holds no net of {instance}.{name}")
    return found


def cell_instances(netlist, cell):
    """Instances of cells (not of devices) inside CELL's subcircuit in the file NETLIST, such as the kit's cell
    in a wrapper around it."""
    try:
        subcircuits = schematic.read_subcircuits(Path(netlist).read_text())
    except (OSError, schematic.NetlistError) as error:
        raise FlopError(f"{netlist}: {error}") from None
    if cell not in subcircuits:
        raise FlopError(f"{netlist} has no subcircuit {cell}")
    found = []
    for words in subcircuits[cell][1]:
        master = [w for w in words[1:] if "=" not in w][-1]
        if words[0][0].lower() == "x" and master not in schematic.DEVICE_MODELS:
            found.append(words[0])
    return tuple(found)


def edge_step(ramp):
    """Longest time step of a run whose input edges last RAMP."""
    return min(BENCH_STEP_S, max(LEAST_STEP_S, ramp / STEPS_PER_TRANSITION))


def delay_step(transition):
    """Longest time step for a delay point whose output transition is expected to be TRANSITION."""
    if not transition > 0:
        raise FlopError(f"an expected transition of {transition:.4g} s is not positive")
    return min(BENCH_STEP_S, max(LEAST_STEP_S, transition / STEPS_PER_TRANSITION))


def off_grid(stop, last_edge, largest):
    """The first time from STOP on that lies a quarter of LARGEST past a whole number of LARGEST steps after
    LAST_EDGE, the end of the last input ramp.

    Once the cell has settled, ngspice takes steps of exactly LARGEST on a grid that starts 1.5 steps after its
    last breakpoint. It reaches a stop on that grid about 1e-22 s short, just outside its own test for the end of
    a run, and takes the rest as one more step, which it can reject as "timestep too small" (sg13g2_dfrbp_1 at a
    2.5074 ns CLK transition and 1 fF). A quarter step keeps clear of a grid of whole steps and of half steps.
    """
    if not largest > 0:
        raise FlopError(f"a largest step of {largest:.4g} s is not positive")
    # ngspice steps by the largest step as the tran line gives it, to four digits
    largest = float(f"{largest:.4g}")
    # a millionth of a step keeps a stop that already lies a quarter past from moving on for rounding
    steps = math.ceil((stop - last_edge) / largest - 0.25 - 1e-6)
    return last_edge + (steps + 0.25) * largest


def delay_largest(step, transition, multiple):
    """Largest time step of a delay point at print step STEP: MULTIPLE times it, but no longer than a tenth of
    the expected output TRANSITION unless STEP already is, so that the measured edge keeps ten time points."""
    allowed = max(step, transition / STEPS_PER_TRANSITION)
    return checked_delay_step(min(multiple * step, allowed), step, transition)


def checked_delay_step(largest, step, transition):
    """LARGEST, which a delay point refuses where it is longer than a tenth of its expected output TRANSITION
    and than its print step STEP."""
    if largest > max(step, transition / STEPS_PER_TRANSITION) * (1 + 1e-9):
        raise FlopError(f"a largest step of {largest:.4g} s is longer than a tenth of the expected output "
                        f"transition {transition:.4g} s")
    return largest


def merged(results):
    """One result from the parts of a flip-flop, each of which filled its own fields."""
    whole = FlopResult()
    for result in results:
        for name in ("delay", "transition", "energy", "complement_delay", "complement_transition", "setup", "hold",
                     "pulse", "leakage", "pin_energy"):
            ours = getattr(whole, name)
            for key, value in getattr(result, name).items():
                if key in ours:
                    raise FlopError(f"two parts measured {name} {key}")
                ours[key] = value
        whole.capacitance += result.capacitance
        whole.notes += result.notes
        whole.simulations += result.simulations
    if whole.pulse:
        count = len(whole.pulse) // 2
        if set(whole.pulse) != {(level, j) for level in ("low", "high") for j in range(count)}:
            raise FlopError(f"the pulse pairs give {sorted(whole.pulse)}, not both levels at every CLK transition")
        whole.pulse = rising_tables(whole.pulse, count)
    return whole


@dataclass(frozen=True)
class FlopJob:
    name: str
    kind: str
    edge: str = None
    # the CLK transition of a pulse pair, as an index of the constraint grid
    index: int = None

    def label(self):
        return self.name


def jobs(count):
    """The parallel parts of one flip-flop at one corner whose constraint grid has COUNT CLK transitions."""
    found = [FlopJob(f"delay_{edge}", "delay", edge) for edge in ("rise", "fall")]
    found += [FlopJob(f"{kind}_{edge}", kind, edge) for kind in ("setup", "hold") for edge in ("rise", "fall")]
    found += [FlopJob(f"pulse_pair_{j}", "pulse", index=j) for j in range(count)]
    found.append(FlopJob("static", "static"))
    return found


def flop_job(job, part):
    """Run one part of a flip-flop's characterisation in its own ngspice session."""
    cell = job.cell
    if cell.next_state not in cell.inputs:
        raise FlopError(f"{cell.name}: next_state {cell.next_state!r} is not a single input")
    title = f"{cell.name} {part.name} at {job.corner.name}"
    if part.kind == "pulse":
        return pulse_job(job, title, part.index)
    result = FlopResult()
    start, held, count = start_state(part), None, 0
    if start is not None:
        deck = flop_deck(title, job.kit, job.corner, job.netlist, cell)
        with Session(job.folder.parent / f"{job.folder.name}_held", deck, job.kit) as session:
            bench = Bench(job, session)
            held = bench.held_nodes(*start)
            count = bench.count
    with Session(job.folder, flop_deck(title, job.kit, job.corner, job.netlist, cell, held), job.kit) as session:
        bench = Bench(job, session, start, "toggle" if part.kind == "static" else part.kind)
        bench.count = count
        grid = job.kit.grid
        if part.kind == "delay":
            captured = int(part.edge == "rise")
            bench.hold_states([bench.state(1, captured, captured)])
            # the complementary output moves the other way
            other = "fall" if part.edge == "rise" else "rise"
            expected = None
            for i, slew in enumerate(grid.slews):
                if expected is None:
                    expected = bench.settled_clock_to_outputs(captured, slew, grid.loads[0], BENCH_STEP_S).fastest
                else:
                    expected = min(result.transition[(part.edge, i - 1, 0)],
                                   result.complement_transition.get((other, i - 1, 0), math.inf)) * NS
                for j, load in enumerate(grid.loads):
                    step = delay_step(expected)
                    largest = delay_largest(step, expected, 1 if job.reference else LARGEST_STEP["delay"])
                    edge = bench.settled_clock_to_outputs(captured, slew, load, step, largest)
                    # the transition only grows with the load
                    expected = edge.fastest
                    result.delay[(part.edge, i, j)] = edge.delay / NS
                    result.transition[(part.edge, i, j)] = edge.transition / NS
                    result.energy[(part.edge, i, j)] = edge.energy
                    if cell.complement:
                        result.complement_delay[(other, i, j)] = edge.complement_delay / NS
                        result.complement_transition[(other, i, j)] = edge.complement_transition / NS
        elif part.kind in ("setup", "hold"):
            table = bench.constraint(part.kind, part.edge, grid.loads[0])
            getattr(result, part.kind).update({(part.edge, *point): value for point, value in table.items()})
        elif part.kind == "static":
            leakage(job, bench, result)
            pins(bench, result)
        else:
            raise FlopError(f"no flip-flop bench {part.kind}")
        result.simulations = bench.count
    return result


def start_state(part):
    """Levels of CLK, D and Q in which every run of PART starts, or None where its runs start differently."""
    if part.kind in ("delay", "hold"):
        captured = int(part.edge == "rise") if part.kind == "delay" else int(part.edge == "fall")
        return 0, captured, 1 - captured
    if part.kind == "setup":
        captured = int(part.edge == "rise")
        return 0, 1 - captured, 1 - captured
    return None


def pins(bench, result):
    """Pin capacitance from the fastest edges, and pin energy at every transition of the grid.

    Energy is keyed by (pin, state, edge) with the state as (pin, level) pairs; a CLK rise that moves Q
    belongs to the CLK to Q arc, so it is not measured here.
    """
    cell, slews = bench.cell, bench.grid.slews
    bench.hold_states([bench.state(c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1)])
    for pin, side in ((cell.next_state, cell.clock), (cell.clock, cell.next_state)):
        for level in (0, 1):
            # a steady CLK leaves Q at D, and toggles of D never reach Q, so Q is D while CLK toggles
            state = ((side, level),) if pin == cell.next_state else ((side, level), (cell.output, level))
            for i, slew in enumerate(slews):
                found = bench.toggles(pin, level, slew)
                for edge, (charge, energy) in found.items():
                    if i == 0:
                        result.capacitance.append((pin, edge, charge / bench.vdd / PF))
                    result.pin_energy.setdefault((pin, state, edge), []).append(energy)
    for stored in (0, 1):
        state = ((cell.next_state, 1 - stored), (cell.output, stored))
        result.pin_energy[(cell.clock, state, "fall")] = [bench.clock_fall_after_data(stored, slew, result.notes)
                                                          for slew in slews]


def held_currents(job, bench, states):
    """Currents of every source of each held state, by state and pin, from operating points that start at the
    state's held nets."""
    cell, vdd = job.cell, job.corner.vdd
    held = []
    for state in states:
        levels = dict(state)
        nets = bench.held_nodes(levels[cell.clock], levels[cell.next_state], levels[cell.output])
        held.append(({cell.clock: levels[cell.clock], cell.next_state: levels[cell.next_state]}, nets))
    pins = ("VDD", cell.clock, cell.next_state)
    vectors = []
    for k in range(len(states)):
        vectors += [f"i({source(pin, f's{k}')})" for pin in pins]
        vectors.append(f"v({node(cell.output, f's{k}')})")
    title = f"{cell.name} held states at {job.corner.name}"
    with Session(job.folder / "op", leakage_deck(title, job.kit, job.corner, job.netlist, cell, held),
                 job.kit) as session:
        values = session.operating_point(vectors)
    currents = {}
    for k, state in enumerate(states):
        stored = dict(state)[cell.output]
        q = values[f"v({node(cell.output, f's{k}')})"]
        if abs(q - stored * vdd) > HELD_SHARE * vdd:
            raise FlopError(f"the operating point of state {state} leaves Q at {q:.3g} V")
        currents[state] = {pin: values[f"i({source(pin, f's{k}')})"] for pin in pins}
    return currents


def leakage(job, bench, result):
    """Leakage of every state of CLK, D and Q: the power that all sources give at its operating point."""
    states = [bench.state(c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1)]
    bench.hold_states(states)
    for state in states:
        levels = {"VDD": 1, **{pin: level for pin, level in state if pin != job.cell.output}}
        power = -sum(bench.currents[state][pin] * level * job.corner.vdd for pin, level in levels.items())
        if not power > 0:
            raise FlopError(f"the sources take {power:.3g} W in state {state}")
        result.leakage[state] = power / PW


def leakage_deck(title, kit, corner, netlist, cell, held):
    """One instance for each held state, every net of it set near its held voltage for the operating point."""
    lines = [
        f"* {title}",
        f".lib {kit.models} {kit.sections[corner.process]}",
        f".include {netlist.resolve()}",
        f".temp {corner.temp:g}",
    ]
    for k, (levels, nets) in enumerate(held):
        tag = f"s{k}"
        lines += ["", f"x_{tag} {' '.join('0' if p == 'VSS' else node(p, tag) for p in cell.ports)} {cell.name}",
                  f"{source('VDD', tag)} {node('VDD', tag)} 0 dc {corner.vdd:.6g}"]
        lines += [f"{source(pin, tag)} {node(pin, tag)} 0 dc {level * corner.vdd:.6g}" for pin, level in levels.items()]
        lines += [f".nodeset v(x_{tag}.{net})={value:.6g}" for net, value in sorted(nets.items())]
    lines.append(".end")
    return "\n".join(lines) + "\n"
