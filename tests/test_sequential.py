import dataclasses
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from uguisu.characterise import config, kit, liberty, library, run, sequential, simulate
from uguisu.characterise.session import Session

ROOT = Path(__file__).resolve().parents[1]
# the library with the DICE ACFF, which signoff/uguisu.toml lists once its layout exists
WITH_DICE = "tests/cases/library_with_dice.toml"
CASES = ROOT / "tests" / "cases"
FIXTURES = CASES.parent / "fixtures"


def acff():
    lib = config.read(WITH_DICE, ROOT)
    return next(c for c in lib.cells if c.name == "uguisu_acff_1")


def grid():
    return kit.read_grid(FIXTURES / "sg13g2_stdcell_header.lib")


# configuration

def test_acff_is_a_rising_edge_flop():
    cell = acff()
    assert cell.sequential
    assert (cell.clock, cell.next_state, cell.state, cell.function) == ("CLK", "D", ("IQ", "IQN"), "IQ")
    assert cell.inputs == ("CLK", "D") and cell.output == "Q" and cell.three_state is None


@pytest.mark.parametrize("change, word", [
    ({"flop": {"state": ("IQ", "IQN"), "clocked_on": "CK", "next_state": "D"}}, "clock"),
    ({"flop": {"state": ("IQ", "IQN"), "clocked_on": "CLK", "next_state": "E"}}, "no inputs"),
    ({"output": ("IQ", "CLK")}, "three-state"),
    ({"output": ("IQX", None)}, "names no state"),
    ({"output": ("IQ &", None)}, "ends too early"),
])
def test_garbled_flop_description_fails(monkeypatch, change, word):
    if "flop" in change:
        monkeypatch.setitem(config.FLOPS, "uguisu_acff_1", change["flop"])
    if "output" in change:
        monkeypatch.setitem(config.OUTPUTS, "uguisu_acff_1", {"Q": change["output"]})
    with pytest.raises(config.ConfigError, match=word):
        config.read(WITH_DICE, ROOT)


def test_flop_with_legal_states_fails(work):
    text = (ROOT / "signoff" / "uguisu.toml").read_text().replace(
        'ports = "CLK D Q VDD VSS"', 'ports = "CLK D Q VDD VSS"\nlegal = "D"')
    text = text.replace('include = "signoff/uguisu.limits.toml"', f'include = "{ROOT}/signoff/uguisu.limits.toml"')
    (work / "flop.toml").write_text(text)
    with pytest.raises(config.ConfigError, match="legal"):
        config.read("flop.toml", work)


def test_combinational_output_needs_its_three_state(monkeypatch):
    monkeypatch.setitem(config.OUTPUTS, "uguisu_half_c_1", {"Y": ("!A", None)})
    with pytest.raises(config.ConfigError, match="three-state"):
        config.read(WITH_DICE, ROOT)


def test_kit_constraint_grids_are_read():
    read = grid()
    assert read.constraint_slews == (0.02, 0.5)
    assert read.pulse.indices == ((0.02, 0.5),)


@pytest.mark.parametrize("old, new, word", [
    ('index_2 ("0.02, 0.5");', 'index_2 ("0.02, 0.6");', "square"),
    ("variable_1 : constrained_pin_transition;\n    index_1", "variable_1 : related_pin_transition;\n    index_1",
     "constraint grid"),
    ("lu_table_template (mpw_CONSTRAINT_4x4)", "lu_table_template (mpw_other)", "mpw_CONSTRAINT_4x4"),
])
def test_garbled_constraint_template_fails(work, old, new, word):
    text = (FIXTURES / "sg13g2_stdcell_header.lib").read_text()
    assert old in text
    (work / "kit.lib").write_text(text.replace(old, new))
    with pytest.raises(kit.KitError, match=word):
        kit.read_grid(work / "kit.lib")


# waveforms

def test_edge_passes_its_threshold_at_the_stated_time():
    wave = sequential.Wave(0)
    end = wave.edge(1e-9, 0.2e-9, 0.5)
    assert end == pytest.approx(1.1e-9)
    assert wave.points == [(0.0, 0.0), (pytest.approx(0.9e-9), 0.0), (pytest.approx(1.1e-9), 1.0)]
    assert wave.pwl(1.2) == "[ 0 0 9e-10 0 1.1e-09 1.2 ]"


def test_edge_that_starts_before_the_last_ends_fails():
    wave = sequential.Wave(1)
    wave.ramp(1e-9, 1e-9)
    wave.ramp(2e-9, 1e-9)
    with pytest.raises(sequential.FlopError, match="before the last one ends"):
        wave.ramp(2.999e-9, 1e-9)


@pytest.mark.parametrize("width, points", [
    (1.0, [(0.0, 0.0), (0.5, 0.0), (1.5, 1.0), (1.5, 1.0), (2.5, 0.0)]),
    (0.99, [(0.0, 0.0), (0.5, 0.0), (1.495, 0.995), (2.49, 0.0)]),
])
def test_pulse_just_narrower_than_its_ramp_is_a_triangle(width, points):
    wave = sequential.Wave(0)
    wave.pulse(1.0, width, 1.0, 0.5, 0.5)
    assert [(pytest.approx(t), pytest.approx(v)) for t, v in points] == wave.points


def test_low_pulse_passes_the_threshold_at_both_ends():
    wave = sequential.Wave(1)
    wave.pulse(2.0, 0.5, 1.0, 0.5, 0.5)
    time = np.array([t for t, _ in wave.points])
    level = np.array([v for _, v in wave.points])
    fine = np.linspace(0, time[-1], 20001)
    values = np.interp(fine, time, level)
    below = fine[values < 0.5]
    assert below[0] == pytest.approx(2.0, abs=1e-3) and below[-1] == pytest.approx(2.5, abs=1e-3)


@pytest.mark.parametrize("width", [0.0, -1e-12])
def test_pulse_without_width_fails(width):
    with pytest.raises(sequential.FlopError, match="no width"):
        sequential.Wave(0).pulse(1e-9, width, 1e-10, 0.5, 0.5)


# bisection

def counted(limit):
    calls = []

    def passes(offset):
        calls.append(offset)
        return offset >= limit
    return passes, calls


@pytest.mark.parametrize("limit", [0.3, -0.45, 2.7, 0.1 + 1e-9])
def test_bisection_closes_on_the_limit_from_either_side(limit):
    passes, calls = counted(limit)
    low, high = sequential.bisect(passes, 0.0, 0.1)
    assert low < limit <= high
    assert not passes(low) and passes(high)
    assert high - low <= 2 * 0.1 * 2 ** 8 / 2 ** 7


def test_bisection_takes_seven_steps_inside_a_good_bracket():
    passes, calls = counted(0.03)
    low, high = sequential.bisect(passes, 0.0, 0.1)
    assert len(calls) == 2 + 7
    assert high - low == pytest.approx(0.2 / 2 ** 7)


@pytest.mark.parametrize("limit, fails", [(0.1 * 2 ** 9 - 0.1 - 1e-9, False), (0.1 * 2 ** 9 - 0.1 + 1e-9, True)])
def test_bisection_gives_up_just_past_its_expansions(limit, fails):
    passes, _ = counted(limit)
    if fails:
        with pytest.raises(sequential.FlopError, match="nothing passes"):
            sequential.bisect(passes, 0.0, 0.1)
    else:
        assert sequential.bisect(passes, 0.0, 0.1)[1] >= limit


def test_bisection_that_always_passes_fails():
    with pytest.raises(sequential.FlopError, match="everything passes"):
        sequential.bisect(lambda offset: True, 0.0, 0.1)


def test_bisection_without_a_span_fails():
    with pytest.raises(sequential.FlopError, match="no width"):
        sequential.bisect(lambda offset: True, 0.0, 0.0)


def test_grid_order_moves_between_neighbours():
    order = sequential.snake(4, 4)
    assert sorted(order) == [(i, j) for i in range(4) for j in range(4)]
    assert all(abs(a[0] - b[0]) + abs(a[1] - b[1]) == 1 for a, b in zip(order, order[1:]))


# pulse pair

def crossings(wave, level=0.5):
    time = np.array([t for t, _ in wave.points])
    values = np.array([v for _, v in wave.points])
    fine = np.linspace(0, time[-1], 200001)
    above = np.interp(fine, time, values) > level
    return fine[1:][above[1:] != above[:-1]]


@pytest.mark.parametrize("low, high, ramp", [(0.5, 0.4, 0.1), (0.05, 0.4, 0.1), (0.5, 0.05, 0.1), (0.3, 0.2, 1.0)])
def test_cycle_passes_the_threshold_at_each_stated_time(low, high, ramp):
    wave = sequential.cycle_wave(1.0, low, high, ramp, 0.5, 0.5)
    assert list(crossings(wave)) == [pytest.approx(t, abs=1e-4) for t in (1.0, 1.0 + low, 1.0 + low + high)]
    assert wave.points[0] == (0.0, 1.0) and wave.points[-1][1] == 0.0
    assert all(0.0 <= v <= 1.0 for _, v in wave.points)


def test_cycle_wider_than_its_ramps_reaches_both_rails():
    wave = sequential.cycle_wave(1.0, 0.5, 0.5, 0.1, 0.5, 0.5)
    assert [v for _, v in wave.points] == [1.0, 1.0, 0.0, 0.0, 1.0, 1.0, 0.0] or \
        min(v for _, v in wave.points) == 0.0 and max(v for t, v in wave.points if 1.2 < t < 1.9) == 1.0


@pytest.mark.parametrize("low, high", [(0.0, 0.3), (0.3, -1e-12)])
def test_cycle_without_width_fails(low, high):
    with pytest.raises(sequential.FlopError):
        sequential.cycle_wave(1.0, low, high, 0.1, 0.5, 0.5)


class Coupled:
    """A cell that writes a cycle when the low and high pulses together exceed their own leasts by MARGIN."""

    def __init__(self, low, high, margin):
        self.low, self.high, self.margin = low, high, margin
        self.calls = []

    def least_low(self, high):
        self.calls.append(("low", high))
        return self.low

    def least_high(self, low):
        self.calls.append(("high", low))
        return self.high

    def writes(self, low, high):
        self.calls.append(("cycle", low, high))
        return low >= self.low and high >= self.high and low / self.low + high / self.high >= 2 + self.margin


def test_pair_that_is_safe_at_once_keeps_each_levels_least():
    cell = Coupled(0.4e-9, 0.2e-9, 0.0)
    assert sequential.pulse_pair(cell.least_low, cell.least_high, cell.writes) == (0.4e-9, 0.2e-9)
    assert [call[0] for call in cell.calls] == ["low", "high", "cycle"]


@pytest.mark.parametrize("low, high", [(0.4e-9, 0.2e-9), (0.2e-9, 0.4e-9)])
def test_pair_that_needs_stretching_stretches_both_levels_alike(low, high):
    cell = Coupled(low, high, 0.5)
    found_low, found_high = sequential.pulse_pair(cell.least_low, cell.least_high, cell.writes)
    # the least common stretch is 1.25; seven halvings of the first bracket leave 0.4 %
    assert found_low / low == pytest.approx(found_high / high)
    assert 1.25 <= found_low / low <= 1.25 * 1.004
    assert cell.writes(found_low, found_high)


def test_pair_just_past_its_least_stretch_writes_and_just_short_does_not():
    cell = Coupled(0.4e-9, 0.2e-9, 0.5)
    low, high = sequential.pulse_pair(cell.least_low, cell.least_high, cell.writes)
    assert cell.writes(low, high) and not cell.writes(low * 0.99, high * 0.99)


def test_pair_that_no_stretch_writes_fails():
    cell = Coupled(0.4e-9, 0.2e-9, 0.5)
    with pytest.raises(sequential.FlopError, match="no common stretch"):
        sequential.pulse_pair(cell.least_low, cell.least_high, lambda low, high: False)


def test_pair_stretched_past_the_longest_pulse_is_no_pulse():
    cell = Coupled(10e-9, 0.2e-9, 2.4)
    with pytest.raises(sequential.NoPulse, match="stretched"):
        sequential.pulse_pair(cell.least_low, cell.least_high, cell.writes, longest=20e-9)


@pytest.mark.parametrize("level", ["low", "high"])
def test_pair_without_a_pulse_up_to_the_longest_is_no_pulse(level):
    asked = []

    def least(name):
        def find(other):
            asked.append((name, other))
            return None if name == level else 0.3e-9
        return find
    with pytest.raises(sequential.NoPulse, match=f"no CLK-{level} pulse"):
        sequential.pulse_pair(least("low"), least("high"), lambda low, high: True)
    # the longest pulse is tried before the cell is found to have none
    assert (level, sequential.LONGEST_PULSE_S) in asked


def test_pair_that_writes_only_with_the_longest_other_level_starts_there():
    asked = []

    def least_low(high):
        asked.append(high)
        return 3e-9 if high >= 10e-9 else None

    def least_high(low):
        return 0.5e-9
    assert sequential.pulse_pair(least_low, least_high, lambda low, high: True, start=2e-9,
                                 longest=20e-9) == (3e-9, 0.5e-9)
    assert asked == [2e-9, 20e-9]


@pytest.mark.parametrize("transition, step", [(1e-9, 20e-12), (200e-12, 20e-12), (199e-12, 19.9e-12),
                                              (20e-12, 2e-12), (19e-12, 2e-12)])
def test_delay_step_follows_the_transition_within_its_limits(transition, step):
    assert sequential.delay_step(transition) == pytest.approx(step)


@pytest.mark.parametrize("transition", [0.0, -1e-12, float("nan")])
def test_delay_step_of_no_transition_fails(transition):
    with pytest.raises(sequential.FlopError):
        sequential.delay_step(transition)


def test_two_parts_that_measure_one_point_fail():
    first, second = sequential.FlopResult(), sequential.FlopResult()
    first.setup[("rise", 0, 0)] = 0.1
    second.setup[("rise", 0, 0)] = 0.2
    with pytest.raises(sequential.FlopError, match="two parts"):
        sequential.merged([first, second])


# judgements on made-up waveforms

def bench(vdd=1.2):
    """A bench with no session, for the judgements alone."""
    job = SimpleNamespace(cell=acff(), kit=SimpleNamespace(grid=grid()), corner=SimpleNamespace(vdd=vdd), reference=False)
    return sequential.Bench(job, session=None)


def q_wave(bench_, cross, final, start=0.0):
    time = np.linspace(0, 2e-9, 2001)
    q = np.where(time < cross, start, final) * bench_.vdd
    return {"time": time, "v(q_l)": q}


@pytest.mark.parametrize("cross, passes", [(1.0999e-9, True), (1.1001e-9, False)])
def test_capture_just_past_the_push_out_limit_fails(cross, passes):
    b = bench()
    stimulus = sequential.Stimulus(None, None, 2e-9, clock_start=0.9e-9, clock_cross=1e-9)
    assert b.captures_in_time(q_wave(b, cross, 1.0), stimulus, 1, 0.1e-9) == passes


@pytest.mark.parametrize("final, passes", [(0.899, False), (0.901, True)])
def test_capture_must_end_near_its_rail(final, passes):
    b = bench()
    stimulus = sequential.Stimulus(None, None, 2e-9, clock_start=0.9e-9, clock_cross=1e-9)
    assert b.captures_in_time(q_wave(b, 1.05e-9, final), stimulus, 1, 0.1e-9) == passes


def test_capture_that_never_crosses_fails():
    b = bench()
    stimulus = sequential.Stimulus(None, None, 2e-9, clock_start=0.9e-9, clock_cross=1e-9)
    assert not b.captures_in_time(q_wave(b, 0.5e-9, 0.0, start=0.0), stimulus, 1, 0.1e-9)


@pytest.mark.parametrize("level, fails", [(0.099, False), (0.101, True)])
def test_preparing_edges_must_leave_q_at_its_rail(level, fails):
    b = bench()
    waves = q_wave(b, 1.5e-9, 1.0, start=level)
    if fails:
        with pytest.raises(sequential.FlopError, match="preparing edges"):
            b.check_start(waves, 0, 1e-9)
    else:
        b.check_start(waves, 0, 1e-9)


def level_at(wave, time):
    return float(np.interp(time, [t for t, _ in wave.points], [v for _, v in wave.points]))


class CycleSession:
    """Answers a pulse-pair transient with each case's Q at its previous value, then at FINAL[case]."""

    def __init__(self, finals, vdd=1.2, held=True):
        self.finals, self.vdd, self.held = finals, vdd, held
        self.alters = None

    def transient(self, alters, step, stop, vectors, largest=None, stops=()):
        self.alters, self.step = alters, step
        time = np.linspace(0, stop, 4001)
        waves = {"time": time}
        for vector in vectors:
            case = case_of(vector)
            start = case[0] if self.held else 0.5
            waves[vector] = np.where(time < stop * 0.9, start, self.finals[case]) * self.vdd
        return waves


def case_of(vector):
    """(previous, D, load index) of the pulse-pair instance whose Q is VECTOR, such as v(q_w01) or v(q_w01_l2)."""
    tag = vector[len("v(q_"):-1]
    return int(tag[1]), int(tag[2]), int(tag.split("_l")[1]) if "_l" in tag else 0


def pair_bench(session, count=1):
    job = SimpleNamespace(cell=acff(), kit=SimpleNamespace(grid=grid()), corner=SimpleNamespace(vdd=1.2), reference=False)
    return sequential.PairBench(job, session, count)


def pwl_points(alter):
    values = [float(v) for v in alter.split("[", 2)[2].strip(" ]").split()]
    return list(zip(values[0::2], values[1::2]))


def test_pair_cycle_moves_d_before_clk_falls_and_lists_the_wrong_cases():
    finals = {(0, 0, 0): 0, (0, 1, 0): 1, (1, 0, 0): 1, (1, 1, 0): 1}
    session = CycleSession(finals)
    assert pair_bench(session).wrong(0.4e-9, 0.2e-9, 0.05e-9) == [(1, 0, 0)]
    clock = sequential.Wave(1)
    clock.points = [(t, v / 1.2) for t, v in pwl_points(session.alters[0])]
    falls = crossings(clock)
    assert falls[1] - falls[0] == pytest.approx(0.4e-9, abs=1e-12)
    assert falls[2] - falls[1] == pytest.approx(0.2e-9, abs=1e-12)
    moved = {}
    for alter, case in zip(session.alters[1:], sequential.CYCLE_CASES):
        points = pwl_points(alter)
        moved[case] = points[-1][1] / 1.2
        if case[0] != case[1]:
            # D passes its threshold one lead before CLK falls
            d = sequential.Wave(case[0])
            d.points = [(t, v / 1.2) for t, v in points] + [(falls[-1], points[-1][1] / 1.2)]
            assert crossings(d)[0] == pytest.approx(falls[0] - sequential.CYCLE_DATA_LEAD_S, abs=1e-12)
    assert moved == {case: case[1] for case in sequential.CYCLE_CASES}
    assert session.step == pytest.approx(0.01e-9)


def test_pair_cycle_whose_case_lost_its_start_fails():
    session = CycleSession({case: case[1] for case in sequential.pair_cases(1)}, held=False)
    with pytest.raises(sequential.FlopError, match="before the cycle"):
        pair_bench(session).wrong(0.4e-9, 0.2e-9, 0.05e-9)


class TimedCycleSession:
    """Answers a pulse-pair transient with each moving case's Q stepping to D a set time after the CLK rise,
    read from the CLK wave of the alter; a case whose time is None keeps its previous value."""

    def __init__(self, after, vdd=1.2):
        self.after, self.vdd = after, vdd

    def transient(self, alters, step, stop, vectors, largest=None, stops=()):
        clock = sequential.Wave(1)
        clock.points = [(t, v / self.vdd) for t, v in pwl_points(alters[0])]
        rise = crossings(clock)[1]
        time = np.linspace(0, stop, 40001)
        waves = {"time": time}
        for vector in vectors:
            case = case_of(vector)
            previous, data, _ = case
            delay = self.after.get(case, 0.0)
            final = previous if delay is None else data
            waves[vector] = np.where(time < rise + (delay or 0.0), previous, final) * self.vdd
        return waves


# CLK to Q of the two moving cases in a cycle of long pulses, unequal
NOMINAL = {(0, 0, 0): 0.0, (0, 1, 0): 200e-12, (1, 0, 0): 400e-12, (1, 1, 0): 0.0}


def test_pair_delays_are_measured_from_the_clk_rise():
    found = pair_bench(TimedCycleSession({(0, 1, 0): 200e-12, (1, 0, 0): 400e-12})).delays(2e-9, 2e-9, 0.05e-9)
    assert found[(0, 1, 0)] == pytest.approx(200e-12, abs=2e-12)
    assert found[(1, 0, 0)] == pytest.approx(400e-12, abs=2e-12)
    assert found[(0, 0, 0)] == found[(1, 1, 0)] == 0.0


@pytest.mark.parametrize("slow", [(0, 1, 0), (1, 0, 0)])
@pytest.mark.parametrize("share, wrong", [(1.09, False), (1.11, True)])
def test_pair_case_pushed_out_past_its_own_nominal_is_wrong(slow, share, wrong):
    # each case is judged against its own nominal, whichever of the two is the longer
    after = dict(NOMINAL)
    after[slow] = NOMINAL[slow] * share
    found = pair_bench(TimedCycleSession(after)).wrong(0.4e-9, 0.2e-9, 0.05e-9, NOMINAL)
    assert found == ([slow] if wrong else [])


def test_pair_case_that_never_moves_is_wrong_and_fails_the_nominal():
    after = dict(NOMINAL)
    after[(1, 0, 0)] = None
    b = pair_bench(TimedCycleSession(after))
    assert b.wrong(0.4e-9, 0.2e-9, 0.05e-9, NOMINAL) == [(1, 0, 0)]
    with pytest.raises(sequential.NoPulse, match="case 10 at load 0"):
        b.delays(20e-9, 20e-9, 0.05e-9)


class FallingBackSession(TimedCycleSession):
    """As TimedCycleSession, with case (0, 1) falling back to 0 BACK after the last CLK fall; records each
    run's stop, print step and largest step."""

    def __init__(self, after, back, vdd=1.2):
        super().__init__(after, vdd)
        self.back, self.runs = back, []

    def transient(self, alters, step, stop, vectors, largest=None, stops=()):
        self.runs.append((stop, step, largest))
        waves = super().transient(alters, step, stop, vectors, largest, stops)
        clock = sequential.Wave(1)
        clock.points = [(t, v / self.vdd) for t, v in pwl_points(alters[0])]
        last_fall = crossings(clock)[2]
        vector = vectors[sequential.pair_cases(1).index((0, 1, 0))]
        waves[vector] = np.where(waves["time"] >= last_fall + self.back, 0.0, waves[vector])
        return waves


# a capture that falls back before the judged time is wrong; one that would fall back only after it is not seen
@pytest.mark.parametrize("back, wrong", [(0.5e-9, True), (8e-9, True), (14.9e-9, True), (15.5e-9, False)])
def test_pair_case_that_falls_back_before_its_latch_has_settled_is_wrong(back, wrong):
    session = FallingBackSession(NOMINAL, back)
    found = pair_bench(session).wrong(0.4e-9, 0.2e-9, 0.05e-9, NOMINAL)
    assert found == ([(0, 1, 0)] if wrong else [])
    stop = session.runs[-1][0]
    clock_end = stop - sequential.CYCLE_SETTLED_S
    assert 0.4e-9 + 0.2e-9 < clock_end < 1e-8


def test_nominal_cycle_is_judged_at_its_own_settling_time():
    session = FallingBackSession(NOMINAL, 20e-9)
    b = pair_bench(session)
    b.delays(2e-9, 2e-9, 0.05e-9)
    b.wrong(2e-9, 2e-9, 0.05e-9, NOMINAL)
    (nominal_stop, _, _), (cycle_stop, _, _) = session.runs
    assert cycle_stop - nominal_stop == pytest.approx(sequential.CYCLE_SETTLED_S - sequential.CYCLE_SETTLE_S)


def test_pair_deck_runs_every_case_at_the_least_load_and_each_moving_case_at_every_load():
    cases = sequential.pair_cases(3)
    assert cases[:4] == tuple((p, d, 0) for p, d in sequential.CYCLE_CASES)
    assert cases[4:] == ((0, 1, 1), (1, 0, 1), (0, 1, 2), (1, 0, 2))
    assert len({sequential.pair_tag(case) for case in cases}) == len(cases)
    held = {0: {"m": 0.0}, 1: {"m": 1.2}}
    corner = config.read(WITH_DICE, ROOT).corners[0]
    the_kit = SimpleNamespace(models="m.lib", sections={corner.process: "tt"})
    deck = sequential.pair_deck("loads", the_kit, corner, ROOT / "cells/uguisu_acff_1.spice", acff(), held,
                                (0.001, 0.0234, 0.3))
    loads = {line.split()[1]: float(line.split()[3]) for line in deck.splitlines() if line.startswith("cload_")}
    assert loads == {"q_w00": 1e-15, "q_w01": 1e-15, "q_w10": 1e-15, "q_w11": 1e-15, "q_w01_l1": 2.34e-14,
                     "q_w10_l1": 2.34e-14, "q_w01_l2": 3e-13, "q_w10_l2": 3e-13}
    assert ".nodeset v(xw10_l2.m)=1.2" in deck and ".nodeset v(xw01_l2.m)=0" in deck
    with pytest.raises(sequential.FlopError, match="no load"):
        sequential.pair_deck("loads", the_kit, corner, ROOT / "cells/uguisu_acff_1.spice", acff(), held, ())


# CLK to Q of every case of a deck on two loads, the larger load slower
NOMINAL_TWO_LOADS = {**NOMINAL, (0, 1, 1): 600e-12, (1, 0, 1): 900e-12}


@pytest.mark.parametrize("slow", [(0, 1, 0), (0, 1, 1), (1, 0, 1)])
def test_pair_case_pushed_out_at_one_load_alone_is_wrong(slow):
    # the pair must write at every load: a push-out past 10 % at either load fails the cycle
    after = dict(NOMINAL_TWO_LOADS)
    after[slow] = NOMINAL_TWO_LOADS[slow] * 1.11
    found = pair_bench(TimedCycleSession(after), count=2).wrong(0.4e-9, 0.2e-9, 0.05e-9, NOMINAL_TWO_LOADS)
    assert found == [slow]
    # a moving case is judged against the nominal at its own load: 660 ps is within 10 % of 600 ps
    after = dict(NOMINAL_TWO_LOADS)
    after[(0, 1, 1)] = 660e-12 - 2e-12
    assert pair_bench(TimedCycleSession(after), count=2).wrong(0.4e-9, 0.2e-9, 0.05e-9, NOMINAL_TWO_LOADS) == []


def test_pair_case_that_keeps_its_value_at_a_larger_load_only_is_wrong():
    after = dict(NOMINAL_TWO_LOADS)
    after[(1, 0, 1)] = None
    b = pair_bench(TimedCycleSession(after), count=2)
    assert b.wrong(0.4e-9, 0.2e-9, 0.05e-9, NOMINAL_TWO_LOADS) == [(1, 0, 1)]
    with pytest.raises(sequential.NoPulse, match="case 10 at load 1"):
        b.delays(20e-9, 20e-9, 0.05e-9)


def test_pulse_pairs_of_each_clk_transition_are_merged_into_rising_tables():
    parts = [sequential.FlopResult(pulse={("low", 0): 1.2, ("high", 0): 0.5}),
             sequential.FlopResult(pulse={("low", 1): 1.1, ("high", 1): 0.7})]
    # in either order of the parts, the slower transition takes the faster one's longer low pulse
    for order in (parts, parts[::-1]):
        assert sequential.merged(order).pulse == {("low", 0): 1.2, ("high", 0): 0.5, ("low", 1): 1.2,
                                                  ("high", 1): 0.7}
    with pytest.raises(sequential.FlopError, match="not both levels"):
        sequential.merged([parts[0], sequential.FlopResult(pulse={("low", 1): 1.1, ("low", 2): 1.3})])
    assert [(job.name, job.index) for job in sequential.jobs(4) if job.kind == "pulse"] == [
        (f"pulse_pair_{j}", j) for j in range(4)]


def test_confirmation_takes_its_nominal_and_cycles_at_the_confirming_step():
    session = FallingBackSession(NOMINAL, 20e-9)
    assert pair_bench(session).confirmed(0.4e-9, 0.2e-9, 0.05e-9) == 1.0
    # the nominal, then the pair stretched by the resolution and as it is
    assert len(session.runs) == 3
    for _, step, largest in session.runs:
        assert step == largest
        assert sequential.CONFIRM_STEP_S * (1 - simulate.CLEAR_SHRINK) ** simulate.CLEAR_TRIES < step
        assert step <= sequential.CONFIRM_STEP_S


def test_confirmation_stretches_a_pair_that_is_pushed_out_at_the_confirming_step():
    # CLK to Q pushed out 15 % in every cycle shorter than the nominal's, so no stretch within reach writes
    after = dict(NOMINAL)
    after[(0, 1, 0)] = NOMINAL[(0, 1, 0)] * 1.15

    class Pushed(TimedCycleSession):
        def transient(self, alters, step, stop, vectors, largest=None, stops=()):
            self.after = NOMINAL if stop > 40e-9 else after
            return super().transient(alters, step, stop, vectors, largest, stops)
    with pytest.raises(sequential.NoPulse, match="2 ps steps"):
        pair_bench(Pushed(after)).confirmed(4e-9, 2e-9, 0.05e-9)


class Stretch:
    """A pair that writes from stretch LEAST on; records the factors asked for."""

    def __init__(self, least):
        self.least, self.asked = least, []

    def __call__(self, factor):
        self.asked.append(factor)
        return factor >= self.least


def test_pair_that_writes_at_the_confirming_step_keeps_its_widths():
    writes = Stretch(1.0)
    assert sequential.least_stretch(writes, 4e-9, 1.5e-9) == 1.0
    assert writes.asked == [1 + sequential.CONFIRM_RESOLUTION, 1.0]


def test_pair_just_short_of_writing_as_it_is_takes_two_runs():
    writes = Stretch(1.003)
    assert sequential.least_stretch(writes, 4e-9, 1.5e-9) == 1 + sequential.CONFIRM_RESOLUTION
    assert writes.asked == [1 + sequential.CONFIRM_RESOLUTION, 1.0]


@pytest.mark.parametrize("least, fails", [(1.0, False), (1.001, True)])
def test_pair_at_the_longest_pulse_is_tried_as_it_is_alone(least, fails):
    writes = Stretch(least)
    if fails:
        with pytest.raises(sequential.NoPulse, match="stretched past 20 ns"):
            sequential.least_stretch(writes, 20e-9, 1.5e-9, longest=20e-9)
    else:
        assert sequential.least_stretch(writes, 20e-9, 1.5e-9, longest=20e-9) == 1.0
    assert writes.asked == [1.0]


@pytest.mark.parametrize("least", [1.001, 1.0049, 1.0051, 1.0099, 1.0101, 1.013, 1.05, 1.33])
def test_confirming_stretch_is_the_least_within_its_resolution(least):
    writes = Stretch(least)
    found = sequential.least_stretch(writes, 4e-9, 1.5e-9)
    assert least <= found <= least + sequential.CONFIRM_RESOLUTION
    assert writes(found) and not writes(found - sequential.CONFIRM_RESOLUTION - 1e-9)


@pytest.mark.parametrize("low, high", [(15e-9, 1e-9), (1e-9, 15e-9)])
@pytest.mark.parametrize("least, fails", [(1.3, False), (1.34, True)])
def test_confirming_stretch_past_the_longest_pulse_is_no_pulse(low, high, least, fails):
    # the longer of the two levels, either way round, is held to the longest pulse: 15 ns x 1.32 < 20 ns, x 1.64 >
    writes = Stretch(least)
    if fails:
        with pytest.raises(sequential.NoPulse, match="stretched past 20 ns"):
            sequential.least_stretch(writes, low, high, longest=20e-9)
        assert max(writes.asked) * 15e-9 <= 20e-9
    else:
        assert sequential.least_stretch(writes, low, high, longest=20e-9) >= 1.3


def test_pair_that_never_writes_at_the_confirming_step_is_no_pulse():
    with pytest.raises(sequential.NoPulse):
        sequential.least_stretch(lambda factor: False, 4e-9, 1.5e-9)


@pytest.mark.parametrize("kind, edge, captured", [("setup", "rise", 1), ("setup", "fall", 0),
                                                  ("hold", "rise", 0), ("hold", "fall", 1)])
@pytest.mark.parametrize("start", [False, True])
def test_constraint_moves_d_by_the_offset_on_its_own_edge(kind, edge, captured, start):
    b = bench()
    if start:
        b.start = sequential.start_state(sequential.FlopJob(f"{kind}_{edge}", kind, edge))
    stimulus = b.constraint_stimulus(kind, captured, 0.1e-9, 0.2e-9, 0.3e-9, 1e-9)
    sign = -1 if kind == "setup" else 1
    cross = stimulus.clock_cross + sign * 0.3e-9
    before, after = level_at(stimulus.data, cross - 0.06e-9), level_at(stimulus.data, cross + 0.06e-9)
    assert (before, after) == ((0.0, 1.0) if edge == "rise" else (1.0, 0.0))
    assert level_at(stimulus.clock, stimulus.clock_start) == 0 and level_at(stimulus.clock, stimulus.stop) == 1
    # a setup edge brings the value to capture, a hold edge takes it away
    assert level_at(stimulus.data, stimulus.clock_cross) == (captured if kind == "hold" else 1 - captured) \
        or kind == "setup"
    assert (after if kind == "setup" else before) == captured


@pytest.mark.parametrize("start", [False, True])
def test_delay_edge_finds_d_at_the_new_value(start):
    b = bench()
    if start:
        b.start = sequential.start_state(sequential.FlopJob("delay_fall", "delay", "fall"))
    stimulus = b.delay_stimulus(0, 0.1e-9, 1e-9, 0.001)
    assert level_at(stimulus.data, stimulus.clock_start) == 0
    assert level_at(stimulus.clock, stimulus.clock_start) == 0
    assert level_at(stimulus.clock, stimulus.clock_cross) == pytest.approx(0.5)
    assert stimulus.stop - stimulus.clock_start >= sequential.ENERGY_WINDOW_S


def test_energy_leaves_out_the_held_state_and_the_load():
    b = bench()
    after = b.state(1, 1, 1)
    b.currents[after] = {"VDD": -1e-6}
    time = np.linspace(0, 1e-9, 1001)
    # 1 pC in the first 0.1 ns on top of the held state's 1 uA
    current = -np.where(time < 0.1e-9, 1e-2, 0.0) - 1e-6
    energy = b.energy({"time": time, "i(vvdd_l)": current}, 0.0, 1e-9, after, charged=0.4e-12)
    assert energy == pytest.approx(0.6 * 1.2, rel=0.01)


def test_energy_of_a_state_without_its_operating_point_fails():
    b = bench()
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(sequential.FlopError, match="operating point"):
        b.energy({"time": time, "i(vvdd_l)": time * 0}, 0.0, 1e-9, b.state(0, 1, 1))


def test_own_nets_keep_extracted_names_and_leave_out_device_nodes():
    vectors = {"time": 1.0, "x_l.m": 1.2, "x_l.a_10_20#": 0.1, "x_l.xmp.di": 0.5, "x_l.vx#branch": 1e-9,
               "x_s0.m": 0.0, "n.x_l.xmp.nsg13_lv_pmos#gp": 0.3, "q_l": 1.2}
    assert sequential.own_nets(vectors, "x_l") == {"m": 1.2, "a_10_20#": 0.1}


# Liberty of a flop

def made_up_result(read):
    result = sequential.FlopResult()
    square = range(len(read.constraint_slews))
    for edge in ("rise", "fall"):
        for i in range(len(read.slews)):
            for j in range(len(read.loads)):
                result.delay[(edge, i, j)] = 0.1 + i + j / 10
                result.transition[(edge, i, j)] = 0.05
                result.energy[(edge, i, j)] = 0.01
        for i in square:
            for j in square:
                result.setup[(edge, i, j)] = 0.2
                result.hold[(edge, i, j)] = -0.05
    for level in ("high", "low"):
        for j in square:
            result.pulse[(level, j)] = 0.3
    for clock in (0, 1):
        for data in (0, 1):
            for stored in (0, 1):
                result.leakage[(("CLK", clock), ("D", data), ("Q", stored))] = 100.0 + clock + data + stored
    energies = [0.001] * len(read.slews)
    for level in (0, 1):
        result.pin_energy[("D", (("CLK", level),), "rise")] = energies
        result.pin_energy[("D", (("CLK", level),), "fall")] = energies
        result.pin_energy[("CLK", (("D", level), ("Q", level)), "rise")] = energies
        result.pin_energy[("CLK", (("D", level), ("Q", level)), "fall")] = energies
        result.pin_energy[("CLK", (("D", 1 - level), ("Q", level)), "fall")] = energies
    for pin in ("CLK", "D"):
        for edge in ("rise", "fall"):
            result.capacitance.append((pin, edge, 0.005))
    return result


def flop_liberty(result):
    read = kit.load("ihp-sg13g2").grid
    corner = config.read(WITH_DICE, ROOT).corners[0]
    text = library.library_text(corner, read, "python -m uguisu.characterise", "schematic netlists",
                                [(acff(), result, None, 50.0)])
    return liberty.parse(text).children("cell", "uguisu_acff_1")[0]


def test_flop_liberty_follows_the_kit():
    cell = flop_liberty(made_up_result(kit.load("ihp-sg13g2").grid))
    ff = cell.children("ff")[0]
    assert ff.args == ["IQ", "IQN"]
    assert (ff.attribute("clocked_on"), ff.attribute("next_state")) == ("CLK", "D")
    pins = {p.args[0]: p for p in cell.children("pin")}
    assert pins["Q"].attribute("function") == "IQ"
    arc = pins["Q"].children("timing")[0]
    assert (arc.attribute("timing_type"), arc.attribute("timing_sense")) == ("rising_edge", "non_unate")
    assert {t.kind for t in arc.groups} == {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}
    assert pins["CLK"].attribute("clock") == "true"
    assert float(pins["CLK"].attribute("max_transition")) == sequential.CLOCK_MAX_TRANSITION_NS
    checks = {t.attribute("timing_type"): t for t in pins["D"].children("timing")}
    assert set(checks) == {"setup_rising", "hold_rising"}
    assert {t.kind for t in checks["setup_rising"].groups} == {"rise_constraint", "fall_constraint"}
    widths = pins["CLK"].children("timing")[0]
    assert widths.attribute("timing_type") == "min_pulse_width"
    assert len(cell.children("leakage_power")) == 8
    assert len(pins["CLK"].children("internal_power")) == 4
    assert len(pins["D"].children("internal_power")) == 2


def test_clock_max_transition_past_the_grid_fails(monkeypatch):
    read = kit.load("ihp-sg13g2").grid
    monkeypatch.setattr(sequential, "CLOCK_MAX_TRANSITION_NS", read.constraint_slews[-1] + 0.001)
    with pytest.raises(library.LibraryError, match="max_transition"):
        library.clock_max_transition(read)
    monkeypatch.setattr(sequential, "CLOCK_MAX_TRANSITION_NS", read.constraint_slews[-1])
    assert library.clock_max_transition(read) == read.constraint_slews[-1]


@pytest.mark.parametrize("remove", ["leakage", "pulse", "setup", "delay", "pin_energy"])
def test_flop_liberty_with_a_missing_figure_fails(remove):
    result = made_up_result(kit.load("ihp-sg13g2").grid)
    figures = getattr(result, remove)
    figures.pop(next(iter(figures)))
    with pytest.raises(library.LibraryError):
        flop_liberty(result)


# ngspice session

def test_session_answers_and_a_garbled_command_fails(work):
    the_kit = kit.load("ihp-sg13g2")
    deck = "* two resistors\nv1 a 0 dc 1\nr1 a b 1k\nr2 b 0 1k\n.end\n"
    with Session(work / "session", deck, the_kit) as session:
        assert session.operating_point(["v(b)"])["v(b)"] == pytest.approx(0.5)
        with pytest.raises(simulate.SimulationError):
            session.command(["tran 1p 1n 0 1p", "wrdata nothing.txt v(nowhere)"])


def test_session_whose_ngspice_stops_fails(work):
    the_kit = kit.load("ihp-sg13g2")
    with Session(work / "session", "* empty\nv1 a 0 dc 1\nr1 a 0 1k\n.end\n", the_kit) as session:
        with pytest.raises(simulate.SimulationError, match="stopped"):
            session.command(["quit"])


# netlists of a run

def test_netlists_are_named_in_the_header():
    lib = config.read(WITH_DICE, ROOT)
    assert run.described(lib, "extracted", ()) == "extracted netlists"
    assert run.described(lib, "schematic", ()) == "schematic netlists"
    assert run.described(lib, "extracted", ("uguisu_acff_1",)) == \
        "extracted netlists and the schematics of uguisu_acff_1"
    every = tuple(c.name for c in lib.cells)
    assert run.described(lib, "extracted", every) == "schematic netlists"


def test_schematic_of_an_unknown_cell_fails():
    lib = config.read(WITH_DICE, ROOT)
    with pytest.raises(run.RunError, match="no cell uguisu_nothing_1"):
        run.characterise(None, lib, ROOT, schematic_cells=("uguisu_nothing_1",))


def test_flop_without_extracted_netlist_fails_unless_its_schematic_is_asked_for(work):
    lib = config.read(WITH_DICE, ROOT)
    acff_only = dataclasses.replace(lib, cells=tuple(c for c in lib.cells if c.name == "uguisu_acff_1"))
    with pytest.raises(run.RunError, match="no netlist"):
        run.characterise(None, acff_only, work, areas={"uguisu_acff_1": 50})
    assert run.netlist_path(ROOT, acff_only.cells[0], "schematic") == ROOT / "cells" / "uguisu_acff_1.spice"


# a flip-flop without a pulse at a corner

COLD = "cold_1p08V_m40C"
OUTSIDE = {("uguisu_acff_1", COLD): "its master is not expected to write a 0 there"}


def planned(corner_name_without_pulse, failing=None, failing_kind=sequential.FlopError):
    """Jobs of the ACFF, with a pulse pair at each of two CLK transitions, in which the pair at the slower one
    finds no pulse at one corner (at none if None); FAILING names a part that fails with FAILING_KIND."""
    ran = []
    widths = {("low", 0): 1.2, ("low", 1): 1.5, ("high", 0): 0.4, ("high", 1): 0.6}

    def part_job(job, part):
        ran.append((job.corner.name, part.name))
        if part.kind == "pulse" and part.index == 1 and job.corner.name == corner_name_without_pulse:
            raise sequential.NoPulse("no CLK-low pulse up to 20 ns writes every case")
        if part.name == failing:
            raise failing_kind("the part did not settle")
        result = sequential.FlopResult()
        if part.kind == "pulse":
            result.pulse = {(level, j): value for (level, j), value in widths.items() if j == part.index}
        return result

    def jobs(kit_, corner, cell, netlist, work, reference=False):
        return [(part, part_job, SimpleNamespace(corner=corner), part) for part in sequential.jobs(2)]
    return jobs, ran


def acff_library(outside):
    lib = config.read(WITH_DICE, ROOT)
    return dataclasses.replace(lib, cells=tuple(c for c in lib.cells if c.name == "uguisu_acff_1"), outside=outside)


def characterised(monkeypatch, lib, jobs):
    """Cells and left-out cells of each corner's Liberty, and the notes of a run with JOBS."""
    monkeypatch.setattr(run, "_jobs", jobs)
    monkeypatch.setattr(run, "netlist_path", lambda root, cell, source: ROOT / cell.schematic)
    written = {}

    def library_text(corner, grid, command, source, parts, missing=()):
        written[corner.name] = ([cell.name for cell, *_ in parts], list(missing))
        return ""
    monkeypatch.setattr(run.library, "library_text", library_text)
    notes = []
    run.characterise(SimpleNamespace(grid=None), lib, ROOT, areas={}, notes=notes)
    return written, notes


def test_listed_flop_without_a_pulse_is_left_out_of_that_corner_alone(monkeypatch):
    jobs, ran = planned(COLD)
    written, notes = characterised(monkeypatch, acff_library(OUTSIDE), jobs)
    assert written[COLD][0] == []
    assert written[COLD][1][0][0] == "uguisu_acff_1"
    assert OUTSIDE[("uguisu_acff_1", COLD)] in written[COLD][1][0][1]
    assert all(written[name][0] == ["uguisu_acff_1"] for name in written if name != COLD)
    # only the pulse pairs ran at the corner where one of them found no pulse
    assert sorted(part for corner, part in ran if corner == COLD) == ["pulse_pair_0", "pulse_pair_1"]
    left = [note for note in notes if f"left out of {COLD}" in note]
    assert len(left) == 1 and OUTSIDE[("uguisu_acff_1", COLD)] in left[0] and "no CLK-low pulse" in left[0]


def test_unlisted_flop_without_a_pulse_fails_the_run(monkeypatch):
    jobs, ran = planned(COLD)
    with pytest.raises(run.RunError, match=f"uguisu_acff_1 at {COLD} does not write"):
        characterised(monkeypatch, acff_library({}), jobs)
    # the other parts of a corner start only once every pulse pair of it has found a pulse
    assert sorted(part for corner, part in ran if corner == COLD) == ["pulse_pair_0", "pulse_pair_1"]


def test_flop_listed_at_another_corner_without_a_pulse_fails_the_run(monkeypatch):
    jobs, _ = planned("typ_1p20V_25C")
    with pytest.raises(run.RunError, match="uguisu_acff_1 at typ_1p20V_25C does not write"):
        characterised(monkeypatch, acff_library(OUTSIDE), jobs)


def test_listed_flop_that_writes_is_left_out_and_named_for_pruning(monkeypatch):
    jobs, ran = planned(None)
    written, notes = characterised(monkeypatch, acff_library(OUTSIDE), jobs)
    reason = OUTSIDE[("uguisu_acff_1", COLD)]
    assert written[COLD] == ([], [("uguisu_acff_1", f"outside its write envelope ({reason})")])
    assert sorted(part for corner, part in ran if corner == COLD) == ["pulse_pair_0", "pulse_pair_1"]
    pruning = [note for note in notes if "taken off the list" in note]
    assert len(pruning) == 1 and COLD in pruning[0]
    # the widths named are the longest of the table, at the slowest CLK transition, from its own pulse pair
    assert "low 1.5 ns" in pruning[0] and "high 0.6 ns" in pruning[0]


def test_unlisted_flop_that_writes_is_written_at_every_corner(monkeypatch):
    jobs, _ = planned(None)
    written, notes = characterised(monkeypatch, acff_library({}), jobs)
    assert all(cells == ["uguisu_acff_1"] and missing == [] for cells, missing in written.values())
    assert not [note for note in notes if "envelope" in note]


def test_listed_flop_whose_pulse_pair_breaks_still_stops_the_run(monkeypatch):
    jobs, _ = planned(None, failing="pulse_pair_0", failing_kind=simulate.SimulationError)
    with pytest.raises(run.RunError, match="pulse_pair_0"):
        characterised(monkeypatch, acff_library(OUTSIDE), jobs)


def test_another_part_that_fails_still_stops_the_run(monkeypatch):
    jobs, _ = planned(COLD, failing="delay_rise")
    with pytest.raises(run.RunError, match="delay_rise"):
        characterised(monkeypatch, acff_library(OUTSIDE), jobs)


def test_pulse_pairs_of_the_slowest_clk_transition_start_first():
    ran = []

    def part(job, key):
        ran.append((job, key.name if isinstance(key, sequential.FlopJob) else key))
        if isinstance(key, sequential.FlopJob) and key.kind == "pulse":
            return sequential.FlopResult(pulse={("low", key.index): 1.0, ("high", key.index): 0.5})
        return sequential.FlopResult()
    plan = [(corner, "uguisu_acff_1", key, part, corner, key) for corner in ("typ", "cold")
            for key in sequential.jobs(2)]
    plan.insert(0, ("typ", "uguisu_half_c_1", "static", part, "typ", "static"))
    run._scheduled(plan, 1, {})
    assert ran[:5] == [("typ", "pulse_pair_1"), ("cold", "pulse_pair_1"), ("typ", "pulse_pair_0"),
                       ("cold", "pulse_pair_0"), ("typ", "static")]
    # a flip-flop's other parts come only after every pulse pair of it
    assert {name for _, name in ran[5:]} == {"delay_rise", "delay_fall", "setup_rise", "setup_fall", "hold_rise",
                                             "hold_fall", "static"}


def test_listed_pair_that_gave_no_widths_fails():
    outcomes = {(COLD, "uguisu_acff_1"): {sequential.FlopJob("pulse_pair_0", "pulse", index=0): sequential.FlopResult()}}
    with pytest.raises(run.RunError, match="no pulse widths"):
        run.envelope(outcomes, OUTSIDE)


def test_dice_acff_is_listed_outside_its_envelope_at_the_cold_corner():
    assert set(config.OUTSIDE_ENVELOPE) == {("uguisu_dice_acff_1", COLD)}
    lib = config.read(WITH_DICE, ROOT)
    in_library = {cell.name for cell in lib.cells}
    assert set(lib.outside) == {pair for pair in config.OUTSIDE_ENVELOPE if pair[0] in in_library}


@pytest.mark.parametrize("table, word", [
    ({("uguisu_acff_1", "cold_1p08V_m41C"): "a reason"}, "no corner"),
    ({("uguisu_half_c_1", COLD): "a reason"}, "only a flip-flop"),
    ({("uguisu_acff_1", COLD): " "}, "no reason"),
    ({("uguisu_acff_1", COLD): None}, "no reason"),
])
def test_garbled_envelope_table_fails(table, word):
    lib = config.read(WITH_DICE, ROOT)
    with pytest.raises(config.ConfigError, match=word):
        config.outside_envelope(lib.cells, lib.corners, table)


def test_envelope_pair_of_a_cell_outside_the_library_is_not_taken():
    lib = config.read(WITH_DICE, ROOT)
    table = {("uguisu_nothing_1", "no_corner"): "a reason", ("uguisu_acff_1", COLD): "a reason"}
    assert config.outside_envelope(lib.cells, lib.corners, table) == {("uguisu_acff_1", COLD): "a reason"}


def test_liberty_of_a_corner_names_the_cell_it_leaves_out():
    corner = SimpleNamespace(name="cold_1p08V_m40C", process="ss", vdd=1.08, temp=-40)
    with pytest.raises(library.LibraryError, match="no cell"):
        library.library_text(corner, grid(), "test", "extracted netlists", [],
                             [("uguisu_acff_1", "no CLK-low pulse up to 20 ns writes every case")])


# cost of a run

def test_costs_are_summed_by_corner_and_cell_beyond_the_first_ledger(tmp_path):
    corners = [SimpleNamespace(name="typ_1p20V_25C"), SimpleNamespace(name="cold_1p08V_m40C")]
    cells = [SimpleNamespace(name="uguisu_acff_1")]
    work = tmp_path.resolve()
    before = {work / "typ_1p20V_25C/uguisu_acff_1/delay_rise": 5.0}
    after = {work / "typ_1p20V_25C/uguisu_acff_1/delay_rise": 7.5,
             work / "typ_1p20V_25C/uguisu_acff_1/pulse_pair": 1.5,
             work / "cold_1p08V_m40C/uguisu_acff_1/pulse_pair_held": 0.25}
    costs = run.cell_costs(before, after, tmp_path, corners, cells)
    assert costs == {("typ_1p20V_25C", "uguisu_acff_1"): 4.0, ("cold_1p08V_m40C", "uguisu_acff_1"): 0.25}


@pytest.mark.parametrize("folder", ["/elsewhere/typ_1p20V_25C/uguisu_acff_1/delay_rise",
                                    "WORK/fast_1p32V_m40C/uguisu_acff_1/delay_rise"])
def test_cost_of_a_folder_outside_the_run_fails(tmp_path, folder):
    corners, cells = [SimpleNamespace(name="typ_1p20V_25C")], [SimpleNamespace(name="uguisu_acff_1")]
    path = Path(folder.replace("WORK", str(tmp_path.resolve())))
    with pytest.raises(run.RunError):
        run.cell_costs({}, {path: 1.0}, tmp_path, corners, cells)


def test_a_session_records_the_cpu_time_of_its_ngspice(work):
    folder = work / "ledger"
    with Session(folder, "* ledger\nv1 a 0 1\nr1 a 0 1k\n.end\n", kit.load("ihp-sg13g2")) as session:
        session.operating_point(["v(a)"])
    assert simulate.spent()[folder.resolve()] > 0


@pytest.mark.parametrize("low", [[1.447, 1.375, 2.2, 3.6], [1.0, 1.375, 2.2, 3.6]])
def test_a_pulse_table_never_falls_with_a_slower_edge(low):
    widths = {("low", j): v for j, v in enumerate(low)}
    widths.update({("high", j): v for j, v in enumerate([0.45, 0.99, 0.9, 2.9])})
    raised = sequential.rising_tables(widths, 4)
    assert [raised[("low", j)] for j in range(4)] == [low[0], max(low[:2]), 2.2, 3.6]
    assert [raised[("high", j)] for j in range(4)] == [0.45, 0.99, 0.99, 2.9]


# a flip-flop with Q and Q_N

def dice_acff():
    lib = config.read(WITH_DICE, ROOT)
    return next(c for c in lib.cells if c.name == "uguisu_dice_acff_1")


def test_dice_acff_is_a_flop_with_a_complementary_output():
    cell = dice_acff()
    assert (cell.output, cell.function, cell.complement, cell.state) == ("Q", "IQ", "Q_N", ("IQ", "IQN"))
    assert cell.inputs == ("CLK", "D")


@pytest.mark.parametrize("outputs, word", [
    ({"Q": ("IQ", None), "Q_N": ("IQ", None)}, "two outputs"),
    ({"Q": ("IQN", None), "Q_N": ("IQ", None)}, "two outputs"),
    ({"Q": ("IQ", None), "Q_N": ("IQN", "CLK")}, "two outputs"),
    ({"Q": ("IQ", None), "Q_N": ("IQN", None), "Q_X": ("IQN", None)}, "one or two"),
    ({"Q": ("IQ", None), "Q_M": ("IQN", None)}, "ports lack Q_M"),
])
def test_garbled_complementary_output_fails(monkeypatch, outputs, word):
    monkeypatch.setitem(config.OUTPUTS, "uguisu_dice_acff_1", outputs)
    with pytest.raises(config.ConfigError, match=word):
        config.read(WITH_DICE, ROOT)


def test_combinational_cell_with_two_outputs_fails(monkeypatch):
    monkeypatch.setitem(config.OUTPUTS, "uguisu_half_c_1", {"Y": ("!A", "A & !B"), "A": ("B", "0")})
    with pytest.raises(config.ConfigError, match="other cells one"):
        config.read(WITH_DICE, ROOT)


def dice_result(read):
    """Made-up figures in which every table of Q and Q_N differs from the others."""
    result = made_up_result(read)
    for i in range(len(read.slews)):
        for j in range(len(read.loads)):
            result.delay[("rise", i, j)] = 0.3 + i + j / 10
            result.delay[("fall", i, j)] = 0.5 + i + j / 10
            result.complement_delay[("rise", i, j)] = 0.2 + i + j / 10
            result.complement_delay[("fall", i, j)] = 0.7 + i + j / 10
            result.transition[("rise", i, j)] = 0.04
            result.transition[("fall", i, j)] = 0.06
            result.complement_transition[("rise", i, j)] = 0.08
            result.complement_transition[("fall", i, j)] = 0.03
            result.energy[("rise", i, j)] = 0.02
            result.energy[("fall", i, j)] = 0.01
    return result


def dice_liberty(result):
    read = kit.load("ihp-sg13g2").grid
    corner = config.read(WITH_DICE, ROOT).corners[0]
    text = library.library_text(corner, read, "python -m uguisu.characterise", "schematic netlists",
                                [(dice_acff(), result, None, 200.0)])
    return liberty.parse(text).children("cell", "uguisu_dice_acff_1")[0]


def first_value(group, kind):
    table = next(t for t in group.groups if t.kind == kind)
    return liberty.numbers(table.complex_values("values")[0], kind)[0]


def test_flop_liberty_holds_q_n_with_its_own_arcs():
    cell = dice_liberty(dice_result(kit.load("ihp-sg13g2").grid))
    pins = {p.args[0]: p for p in cell.children("pin")}
    assert list(pins) == ["CLK", "D", "Q", "Q_N"]
    assert (pins["Q"].attribute("function"), pins["Q_N"].attribute("function")) == ("IQ", "IQN")
    assert [p.attribute("direction") for p in pins.values()] == ["input", "input", "output", "output"]
    found = {}
    for name in ("Q", "Q_N"):
        arcs = pins[name].children("timing")
        assert len(arcs) == 1
        assert (arcs[0].attribute("related_pin"), arcs[0].attribute("timing_type"),
                arcs[0].attribute("timing_sense")) == ("CLK", "rising_edge", "non_unate")
        assert {t.kind for t in arcs[0].groups} == {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}
        assert float(pins[name].attribute("max_capacitance")) == kit.load("ihp-sg13g2").grid.loads[-1]
        found[name] = {kind: first_value(arcs[0], kind)
                       for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        power = pins[name].children("internal_power")
        assert len(power) == 1 and power[0].attribute("related_pin") == "CLK"
        found[name].update({kind: first_value(power[0], kind) for kind in ("rise_power", "fall_power")})
    # Q_N's rise is the edge on which Q falls, and each output carries half of the edge's energy
    assert found["Q"] == {"cell_rise": 0.3, "cell_fall": 0.5, "rise_transition": 0.04, "fall_transition": 0.06,
                          "rise_power": 0.01, "fall_power": 0.005}
    assert found["Q_N"] == {"cell_rise": 0.2, "cell_fall": 0.7, "rise_transition": 0.08, "fall_transition": 0.03,
                            "rise_power": 0.005, "fall_power": 0.01}
    checks = {t.attribute("timing_type") for t in pins["D"].children("timing")}
    assert checks == {"setup_rising", "hold_rising"}


def test_flop_liberty_without_a_q_n_table_fails():
    result = dice_result(kit.load("ihp-sg13g2").grid)
    result.complement_delay.pop(("fall", 3, 3))
    with pytest.raises(library.LibraryError, match="Q_N delay"):
        dice_liberty(result)


def test_acff_energy_stays_whole_on_its_single_output():
    read = kit.load("ihp-sg13g2").grid
    result = made_up_result(read)
    result.energy[("rise", 0, 0)] = 0.03
    power = {p.args[0]: p for p in flop_liberty(result).children("pin")}["Q"].children("internal_power")[0]
    assert first_value(power, "rise_power") == 0.03


class NoSession:
    def __init__(self, *arguments):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False


@pytest.mark.parametrize("failure, expected", [(sequential.FlopError("Q does not hold 1 with CLK 1 and D 1"),
                                                sequential.NoPulse),
                                               (simulate.SimulationError("ngspice stopped"), simulate.SimulationError)])
def test_pulse_pair_without_a_held_state_has_no_pulse_and_a_broken_run_still_fails(monkeypatch, failure, expected):
    def held_nodes(self, clock_level, data_level, stored):
        raise failure
    monkeypatch.setattr(sequential, "Session", NoSession)
    monkeypatch.setattr(sequential.Bench, "held_nodes", held_nodes)
    corner = config.read(WITH_DICE, ROOT).corners[0]
    job = SimpleNamespace(cell=dice_acff(), kit=SimpleNamespace(grid=grid(), models="m", sections={"tt": "tt"}),
                          corner=corner, netlist=ROOT / "cells" / "uguisu_dice_acff_1.spice",
                          folder=ROOT / "build" / "tests" / "no_session" / "pulse_pair")
    with pytest.raises(expected) as raised:
        sequential.pulse_job(job, "no held state", 0)
    assert type(raised.value) is expected
    if expected is sequential.NoPulse:
        assert "no held state" in str(raised.value) and "Q does not hold" in str(raised.value)


# time steps and early ends

def reference_bench(reference):
    job = SimpleNamespace(cell=acff(), kit=SimpleNamespace(grid=grid()), corner=SimpleNamespace(vdd=1.2),
                          reference=reference)
    return sequential.Bench(job, session=None, kind="setup")


def test_each_kind_of_run_takes_its_own_largest_step_and_a_reference_job_its_print_step():
    assert reference_bench(False).largest(10e-12) == pytest.approx(20e-12)
    assert reference_bench(False).largest(20e-12, "settle") == pytest.approx(100e-12)
    assert reference_bench(True).largest(10e-12) == 10e-12
    assert reference_bench(True).largest(20e-12, "settle") == 20e-12
    # a bench of no kind takes every run at its print step
    b = reference_bench(False)
    b.kind = None
    assert b.largest(10e-12) == 10e-12


@pytest.mark.parametrize("captured, sign", [(1, "<"), (0, ">")])
def test_a_late_run_ends_where_q_is_still_short_of_its_threshold(captured, sign):
    assert reference_bench(False).late("v(q_l)", captured, 1.5e-9, 3e-9, 20e-12) == \
        (f"time > 1.5e-09 when time < 2.98e-09 when v(q_l) {sign} 0.6",)
    assert reference_bench(True).late("v(q_l)", captured, 1.5e-9, 3e-9, 20e-12) == ()


@pytest.mark.parametrize("at, conditions", [(2.979e-9, 1), (2.981e-9, 0)])
def test_no_condition_can_be_met_within_the_last_largest_step(at, conditions):
    # ngspice would act on such a condition only by interrupting the next analysis
    assert len(sequential.late_conditions("v(q_l)", 1, 0.6, at, 3e-9, 20e-12)) == conditions


def test_a_capture_that_falls_back_behind_its_threshold_at_the_limit_fails():
    # Q passes 50 % well before the limit, is back below it at the limit and ends at its rail: the early end
    # would stop this run there, so the full run must fail it too
    b = bench()
    stimulus = sequential.Stimulus(None, None, 2e-9, clock_start=0.9e-9, clock_cross=1e-9)
    time = np.linspace(0, 2e-9, 2001)
    q = np.where(time < 1.02e-9, 0.0, 1.2)
    q = np.where((time >= 1.095e-9) & (time < 1.105e-9), 0.3, q)
    assert not b.captures_in_time({"time": time, "v(q_l)": q}, stimulus, 1, 0.1e-9)
    # a glitch that is over before the limit passes, and one after it fails
    q = np.where((time >= 1.05e-9) & (time < 1.06e-9), 0.3, np.where(time < 1.02e-9, 0.0, 1.2))
    assert b.captures_in_time({"time": time, "v(q_l)": q}, stimulus, 1, 0.1e-9)
    q = np.where((time >= 1.3e-9) & (time < 1.31e-9), 0.3, np.where(time < 1.02e-9, 0.0, 1.2))
    assert not b.captures_in_time({"time": time, "v(q_l)": q}, stimulus, 1, 0.1e-9)


@pytest.mark.parametrize("captured, level, behind", [(1, 0.59, True), (1, 0.61, False), (0, 0.61, True),
                                                     (0, 0.59, False)])
def test_behind_reads_every_point_from_the_limit_on(captured, level, behind):
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    wave = np.array([0.0 if captured else 1.2, level, 1.2 if captured else 0.0, 1.2 if captured else 0.0])
    assert sequential.behind(time, wave, captured, 0.6, 1e-9) is behind
    # a point before the limit is not read
    assert not sequential.behind(time, wave, captured, 0.6, 1.5e-9)


def test_pulse_pair_ends_a_cycle_at_each_moving_case_limit_and_a_reference_runs_to_the_end():
    seen = []

    class Recording(TimedCycleSession):
        def transient(self, alters, step, stop, vectors, largest=None, stops=()):
            seen.append((step, largest, stops, stop))
            return super().transient(alters, step, stop, vectors, largest, stops)

    b = pair_bench(Recording(dict(NOMINAL)))
    b.wrong(0.4e-9, 0.2e-9, 0.05e-9, NOMINAL)
    step, largest, stops, _ = seen[-1]
    assert largest == pytest.approx(sequential.LARGEST_STEP["pulse"] * step)
    fall_cross = sequential.runner.EDGE_START_S + sequential.CYCLE_DATA_LEAD_S + 0.5 * 0.05e-9
    rise = fall_cross + 0.4e-9
    until = f"when time < {seen[-1][3] - largest:.9g}"
    assert list(stops) == [f"time > {rise + sequential.pushed_out(200e-12):.9g} {until} when v(q_w01) < 0.6",
                           f"time > {rise + sequential.pushed_out(400e-12):.9g} {until} when v(q_w10) > 0.6"]
    # the nominal cycle has no limit to be late for; it ends once every Q is at its rail
    b.delays(2e-9, 2e-9, 0.05e-9)
    (settled,) = seen[-1][2]
    assert settled.startswith(f"time > {fall_cross + 2e-9:.9g} when")
    b.reference = True
    b.wrong(0.4e-9, 0.2e-9, 0.05e-9, NOMINAL)
    assert seen[-1][1] == seen[-1][0] and list(seen[-1][2]) == []


@pytest.mark.parametrize("transition, step, largest", [(400e-12, 20e-12, 30e-12), (250e-12, 20e-12, 25e-12),
                                                       (100e-12, 10e-12, 10e-12), (10e-12, 2e-12, 2e-12)])
def test_a_delay_point_keeps_ten_points_through_its_edge(transition, step, largest):
    assert sequential.delay_step(transition) == pytest.approx(step)
    assert sequential.delay_largest(step, transition, 1.5) == pytest.approx(largest)


@pytest.mark.parametrize("largest, refused", [(25.1e-12, True), (24.9e-12, False)])
def test_a_delay_point_refuses_a_step_past_a_tenth_of_its_transition(largest, refused):
    if refused:
        with pytest.raises(sequential.FlopError, match="longer than a tenth"):
            sequential.checked_delay_step(largest, 20e-12, 250e-12)
    else:
        assert sequential.checked_delay_step(largest, 20e-12, 250e-12) == largest


@pytest.mark.parametrize("reply, stops, fails", [
    (["2 : condition met: stop  when time > 1e-09 when v(q) < 0.6\n", "tran simulation interrupted\n"], True, False),
    (["tran simulation interrupted\n"], True, True),
    (["2 : condition met: stop  when time > 1e-09 when v(q) < 0.6\n", "tran simulation interrupted\n"], False, True),
    (["2 : condition met: stop  when time > 1e-09 when v(q) < 0.6\n", "tran simulation interrupted\n",
      "tran simulation interrupted\n"], True, True),
    (["Error: no such vector v(q)\n"], True, True),
    # met at the last time point, so the next analysis would be interrupted instead
    (["2 : condition met: stop  when time > 1e-09 when v(q) < 0.6\n", "No. of Data Rows : 209\n"], True, True),
])
def test_an_interrupted_transient_passes_only_after_its_met_stop_condition(reply, stops, fails):
    from uguisu.characterise import session
    if fails:
        with pytest.raises(simulate.SimulationError):
            session.checked(reply, stops, "here")
    else:
        session.checked(reply, stops, "here")


# pin capacitance

def test_pin_capacitance_takes_the_charge_of_the_ramp_alone_and_energy_the_whole_supply_window(monkeypatch):
    # CLK's source gives 1 fC during each ramp and 3 fC more in the 0.3 ns after it, as a cell's nodes switch
    # and pull on its gate; VDD gives 2 fC after each edge
    b = bench()
    b.currents = {state: {"VDD": 0.0, "CLK": 0.0, "D": 0.0}
                  for state in (b.state(1, 0, 0), b.state(0, 0, 0))}
    ramp = b.ramp(b.grid.slews[0], "rise")
    seen = {}

    def run(stimulus, load_pf, step, largest=None, stops=()):
        time = np.linspace(0, stimulus.stop, 400001)
        clock, supply = np.zeros_like(time), np.zeros_like(time)
        points = stimulus.clock.points
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if v0 == v1:
                continue
            sign = -1 if v1 > v0 else 1
            clock[(time >= t0) & (time < t1)] = sign * 1e-15 / (t1 - t0)
            clock[(time >= t1) & (time < t1 + 0.3e-9)] = sign * 3e-15 / 0.3e-9
            supply[(time >= t1) & (time < t1 + 0.2e-9)] = -2e-15 / 0.2e-9
        seen["stop"] = stimulus.stop
        return {"time": time, "i(vclk_l)": clock, "i(vvdd_l)": supply, "v(q_l)": np.zeros_like(time),
                "i(vd_l)": np.zeros_like(time)}

    monkeypatch.setattr(b, "run", run)
    found = b.toggles("CLK", 0, b.grid.slews[0])
    for edge in ("rise", "fall"):
        charge, energy = found[edge]
        assert charge / 1.2 / sequential.PF == pytest.approx(1e-15 / 1.2 / 1e-12, rel=0.01)
        # the supply's 2 fC at 1.2 V, whatever the pin's driver gave after its ramp
        assert energy == pytest.approx(2e-15 * 1.2 / sequential.PJ, rel=0.01)
    assert ramp < 0.3e-9


# the end of a 2.105 ns CLK ramp 1052.5 steps of 2 ps after its start stopped ngspice; a stretch just off the
# half-step grid, beyond the share that clear_step keeps clear, does not move the step
@pytest.mark.parametrize("stretch, moved", [(2.105e-9, True), (2.104e-9, True), (2.1e-9, True),
                                            (2.105e-9 + 0.0011 * 2e-12, False), (2.105e-9 - 0.0011 * 2e-12, False),
                                            (2.1033e-9, False)])
def test_confirming_step_keeps_stretches_between_breakpoints_off_its_grid(stretch, moved):
    step = simulate.clear_step([1.1e-9, 1.1e-9 + stretch], 2e-12)
    assert (step < 2e-12) is moved
    ratio = 2 * stretch / step
    assert abs(ratio - round(ratio)) >= 2 * simulate.CLEAR_SHARE


def test_confirming_step_takes_every_stretch_and_the_run_end():
    # 1 ns then 2.105 ns: the second stretch alone moves the step, in either order of the stretches
    for times in ([0.0, 1e-9, 3.105e-9], [0.0, 2.105e-9, 3.105e-9]):
        assert simulate.clear_step(times, 2e-12) < 2e-12


def test_confirming_step_without_a_clear_choice_or_a_stretch_fails():
    # stretches that are whole numbers of every step tried
    steps = [2e-12 * (1 - simulate.CLEAR_SHRINK) ** k for k in range(simulate.CLEAR_TRIES)]
    times = np.cumsum([0.0] + [100 * s for s in steps])
    with pytest.raises(simulate.SimulationError, match="off the steps' grid"):
        simulate.clear_step(times, 2e-12)
    with pytest.raises(simulate.SimulationError, match="no stretch"):
        simulate.clear_step([1e-9, 1e-9], 2e-12)


def test_nominal_cycle_ends_once_every_q_is_at_its_rail():
    vectors = ["v(q_w00)", "v(q_w01)", "v(q_w10)", "v(q_w11)"]
    (condition,) = sequential.settled_conditions(vectors, sequential.pair_cases(1), 1.2, 21e-9, 44e-9, 70e-12)
    clauses = condition.split(" when ")
    assert clauses[:2] == ["time > 2.1e-08", "time < 4.393e-08"]
    assert clauses[2:] == ["v(q_w00) < 0.12", "v(q_w01) > 1.08", "v(q_w10) < 0.12", "v(q_w11) > 1.08"]
    # nothing is asked within the last largest step
    assert sequential.settled_conditions(vectors, sequential.pair_cases(1), 1.2, 43.95e-9, 44e-9, 70e-12) == ()


def test_reference_pair_runs_take_no_stop_conditions():
    session = FallingBackSession(NOMINAL, 20e-9)
    recorded = []
    original = session.transient

    def transient(alters, step, stop, vectors, largest=None, stops=()):
        recorded.append(stops)
        return original(alters, step, stop, vectors, largest, stops)
    session.transient = transient
    b = pair_bench(session)
    b.delays(20e-9, 20e-9, 0.05e-9)
    assert len(recorded[-1]) == 1
    b.reference = True
    b.delays(20e-9, 20e-9, 0.05e-9)
    b.wrong(0.4e-9, 0.2e-9, 0.05e-9, NOMINAL)
    assert [list(stops) for stops in recorded[-2:]] == [[], []]


def test_a_cycle_judged_without_a_nominal_is_not_ended_once_its_q_is_at_its_rail():
    # only the nominal cycle ends once every Q is at its rail; a judged cycle runs to its settled end
    session = FallingBackSession(NOMINAL, 20e-9)
    recorded = []
    original = session.transient

    def transient(alters, step, stop, vectors, largest=None, stops=()):
        recorded.append(list(stops))
        return original(alters, step, stop, vectors, largest, stops)
    session.transient = transient
    b = pair_bench(session)
    b.wrong(0.4e-9, 0.2e-9, 0.05e-9)
    b.delays(0.4e-9, 0.2e-9, 0.05e-9)
    assert recorded[0] == [] and len(recorded[1]) == 1
