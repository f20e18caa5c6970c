from pathlib import Path

import pytest

from uguisu.characterise import config, kit, runner, sequential
from uguisu.characterise.session import Session
from uguisu.views import libdiff

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "uguisu_acff_1.spice"
REFERENCE = ROOT / "tests" / "cases" / "reference_lib"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "cold_1p08V_m40C", "fast_1p32V_m40C")


def typical():
    lib = config.read("signoff/uguisu.toml", ROOT)
    cell = next(c for c in lib.cells if c.name == "uguisu_acff_1")
    corner = next(c for c in lib.corners if c.name == "typ_1p20V_25C")
    return cell, corner, kit.load(lib.kit)


def bench_in(work, name, part, reference=False):
    """A session of the ACFF's extracted netlist that starts in PART's held state, as flop_job opens one."""
    cell, corner, the_kit = typical()
    if not EXTRACTED.is_file():
        raise AssertionError(f"{EXTRACTED} is missing; run make extract first")
    job = runner.Job(the_kit, corner, cell, EXTRACTED, work / name, reference)
    start = sequential.start_state(part)
    with Session(work / f"{name}_held", sequential.flop_deck(name, the_kit, corner, EXTRACTED, cell),
                 the_kit) as session:
        held = sequential.Bench(job, session).held_nodes(*start)
    session = Session(job.folder, sequential.flop_deck(name, the_kit, corner, EXTRACTED, cell, held), the_kit)
    return sequential.Bench(job, session, start, part.kind), session


def test_a_delay_point_at_its_largest_step_matches_a_run_at_2_ps(work):
    part = sequential.FlopJob("delay_rise", "delay", "rise")
    bench, session = bench_in(work, "delay", part)
    grid = bench.grid
    slew, load = grid.slews[3], grid.loads[5]
    with session:
        fine = bench.settled_clock_to_outputs(1, slew, load, 2e-12)
        step = sequential.delay_step(fine.fastest)
        largest = sequential.delay_largest(step, fine.fastest, sequential.LARGEST_STEP["delay"])
        coarse = bench.settled_clock_to_outputs(1, slew, load, step, largest)
    # the point is one where the largest step is well past 2 ps
    assert largest >= 20e-12
    assert coarse.delay == pytest.approx(fine.delay, abs=1e-12)
    assert coarse.transition == pytest.approx(fine.transition, rel=0.01)


# setup of D rising at 18.6 ps transitions is 0.594 ns in the reference set: one offset passes, one fails with
# Q captured late, and one fails with nothing captured
@pytest.mark.parametrize("offset, passes", [(0.70e-9, True), (0.57e-9, False), (0.30e-9, False)])
def test_a_setup_run_ended_by_its_stop_condition_gives_the_verdict_of_the_full_run(work, offset, passes):
    part = sequential.FlopJob("setup_rise", "setup", "rise")
    found = {}
    for reference in (False, True):
        bench, session = bench_in(work, f"setup_{reference}", part, reference)
        slew = bench.grid.constraint_slews[0]
        with session:
            nominal = bench.nominal(1, slew, bench.grid.loads[0])
            stimulus = bench.constraint_stimulus("setup", 1, bench.ramp(slew, "rise"), bench.ramp(slew, "rise"),
                                                 offset, nominal[1])
            found[reference] = bench.constraint_run("setup", 1, bench.ramp(slew, "rise"), bench.ramp(slew, "rise"),
                                                    bench.grid.loads[0], nominal, offset)
    assert found[True][0] is found[False][0] is passes
    # the full run goes to its end (ngspice's last point can lie a step past it), and a failing run with its
    # stop condition ends at the pushed-out limit
    assert found[True][1] >= stimulus.stop * (1 - 1e-9)
    if passes:
        assert found[False][1] >= stimulus.stop * (1 - 1e-9)
    else:
        limit = stimulus.clock_cross + sequential.pushed_out(nominal[0])
        assert limit < found[False][1] < limit + 2 * sequential.LARGEST_STEP["setup"] * sequential.CONSTRAINT_STEP_S


@pytest.mark.parametrize("corner", CORNERS)
def test_the_built_liberty_matches_the_reference_set(corner):
    # build/lib is made by `make lib` before the tests in CI; a missing file fails
    name = f"uguisu_{corner}.lib"
    old, new = libdiff.read(REFERENCE / name), libdiff.read(ROOT / "build" / "lib" / name)
    _, failures = libdiff.compare(old, new)
    assert failures == []


def test_the_reference_set_names_the_command_that_made_it():
    for corner in CORNERS:
        first = (REFERENCE / f"uguisu_{corner}.lib").read_text().splitlines()[0]
        assert "written by python -m uguisu.characterise --reference " in first
