import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from uguisu.characterise import config, kit, runner, sequential
from uguisu.studies import bench
from uguisu.characterise.session import Session

ROOT = Path(__file__).resolve().parents[1]
# the library with the DICE ACFF, which signoff/uguisu.toml lists once its layout exists
WITH_DICE = "tests/cases/library_with_dice.toml"
SCHEMATIC = ROOT / "cells" / "uguisu_acff_1.spice"


def typical():
    lib = config.read(WITH_DICE, ROOT)
    cell = next(c for c in lib.cells if c.name == "uguisu_acff_1")
    corner = next(c for c in lib.corners if c.process == "tt")
    assert (corner.vdd, corner.temp) == (1.2, 25)
    return cell, corner, kit.load(lib.kit)


def plain_run(folder, the_kit, deck):
    (folder / "plain.sp").write_text(deck)
    shutil.copy(the_kit.spiceinit, folder / ".spiceinit")
    environment = {**os.environ, "PDK": the_kit.name, "PDK_ROOT": str(the_kit.root.parent)}
    log = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, env=environment, capture_output=True,
                         text=True, check=True).stdout
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)}


def test_clock_to_q_and_setup_match_a_plain_ngspice_run(work):
    # Q of the ACFF rises on a CLK edge of 0.174 ns into 39 fF, measured by .meas. Then D rises before an
    # edge of 18.6 ps into 1 fF, and ngspice's own control loop halves the offset ten times between 0 and
    # 3 ns, keeping the least offset at which Q has passed 50 % by 1.1 times its delay with D long settled.
    cell, corner, the_kit = typical()
    grid = the_kit.grid
    slow, fast = grid.slews[2] / 0.6 * 1e-9, grid.constraint_slews[0] / 0.6 * 1e-9
    deck = f"""* ACFF clock to Q and setup, measured by ngspice itself
.lib {the_kit.models} mos_tt
.include {SCHEMATIC}
.temp 25
vdd vdd 0 1.2
xslow clk_slow d_early q_slow vdd 0 uguisu_acff_1
vclk_slow clk_slow 0 pwl(0 0 0.5n 0 {0.5e-9 + fast} 1.2 3n 1.2 {3e-9 + fast} 0 14n 0 {14e-9 + slow} 1.2)
cslow q_slow 0 39f
x1 clk d q vdd 0 uguisu_acff_1
vclk clk 0 pwl(0 0 0.5n 0 {0.5e-9 + fast} 1.2 3n 1.2 {3e-9 + fast} 0 14n 0 {14e-9 + fast} 1.2)
vd_early d_early 0 pwl(0 0 4n 0 {4e-9 + fast} 1.2)
vd d 0 pwl(0 0 4n 0 {4e-9 + fast} 1.2)
cq q 0 1f
.control
set num_threads=1
tran 5p 18n 0 5p
meas tran clock_slow when v(clk_slow)=0.6 rise=2
meas tran q_slow when v(q_slow)=0.6 rise=1
meas tran clock_fast when v(clk)=0.6 rise=2
meas tran q_nominal when v(q)=0.6 rise=1
let limit = clock_fast + 1.1 * (q_nominal - clock_fast)
set limit = "$&limit"
set clock = "$&clock_fast"
set lo = 0
set hi = 3e-9
repeat 10
  let mid = ($lo + $hi) / 2
  let dstart = $clock - mid - {fast / 2}
  let dend = dstart + {fast}
  set mid = "$&mid"
  alter @vd[pwl] = [ 0 0 $&dstart 0 $&dend 1.2 ]
  tran 5p 18n 0 5p
  meas tran q_at_limit find v(q) at=$limit
  meas tran q_end find v(q) at=17.9n
  if q_at_limit > 0.6 & q_end > 1.08
    set hi = "$mid"
  else
    set lo = "$mid"
  end
end
echo setup_least = $hi
.endc
.end
"""
    found = plain_run(work, the_kit, deck)
    assert {"clock_slow", "q_slow", "clock_fast", "q_nominal", "setup_least"} <= set(found), found
    plain_delay = found["q_slow"] - found["clock_slow"]
    plain_nominal = found["q_nominal"] - found["clock_fast"]
    plain_setup = found["setup_least"]
    assert 0 < plain_setup < 3e-9 - 2 * 3e-9 / 2 ** 10, "the plain bisection did not close inside 0 to 3 ns"

    job = runner.Job(the_kit, corner, cell, SCHEMATIC, work / "characteriser")
    text = sequential.flop_deck("crosscheck", the_kit, corner, SCHEMATIC, cell)
    with Session(job.folder, text, the_kit) as session:
        bench = sequential.Bench(job, session)
        delay, _, _ = bench.settled_clock_to_q(1, grid.slews[2], grid.loads[2], sequential.delay_step(50e-12))
        nominal = bench.nominal(1, grid.constraint_slews[0], grid.loads[0])
        setup = bench.constraint_point("setup", "rise", grid.constraint_slews[0], grid.constraint_slews[0],
                                       grid.loads[0], nominal, 0.0, sequential.CONSTRAINT_SPAN_S)

    assert delay == pytest.approx(plain_delay, rel=0.02, abs=2e-12)
    assert nominal[0] == pytest.approx(plain_nominal, rel=0.02, abs=2e-12)
    # the plain bisection ends within 3 ps of its limit, and the two runs take different time steps
    assert setup == pytest.approx(plain_setup, rel=0.02, abs=3e-12)


DICE = ROOT / "cells" / "uguisu_dice_acff_1.spice"


def test_clock_to_q_n_matches_a_plain_ngspice_run(work):
    # Two DICE ACFFs capture 0 and then 1 (and the reverse) on CLK edges of 0.174 ns, with 39 fF on Q and Q_N
    # as the characteriser loads them. ngspice's .meas takes both outputs of the second capture, so a table of
    # Q_N filled from the wrong edge of Q_N, or from Q, shows as a rise and fall that trade places.
    lib = config.read(WITH_DICE, ROOT)
    cell = next(c for c in lib.cells if c.name == "uguisu_dice_acff_1")
    corner = next(c for c in lib.corners if c.process == "tt")
    the_kit = kit.load(lib.kit)
    grid = the_kit.grid
    ramp = grid.slews[2] / 0.6 * 1e-9
    clock = f"pwl(0 0 0.5n 0 {0.5e-9 + ramp} 1.2 3n 1.2 {3e-9 + ramp} 0 14n 0 {14e-9 + ramp} 1.2)"
    deck = f"""* DICE ACFF clock to Q and Q_N, measured by ngspice itself
.lib {the_kit.models} mos_tt
.include {DICE}
.temp 25
vdd vdd 0 1.2
vclk clk 0 {clock}
xup clk d_up q_up qn_up vdd 0 uguisu_dice_acff_1
vd_up d_up 0 pwl(0 0 5n 0 5.05n 1.2)
cq_up q_up 0 39f
cqn_up qn_up 0 39f
xdown clk d_down q_down qn_down vdd 0 uguisu_dice_acff_1
vd_down d_down 0 pwl(0 1.2 5n 1.2 5.05n 0)
cq_down q_down 0 39f
cqn_down qn_down 0 39f
.control
set num_threads=1
tran 5p 20n 0 5p
meas tran edge when v(clk)=0.6 rise=2
meas tran q_rise when v(q_up)=0.6 rise=1 td=13n
meas tran qn_fall when v(qn_up)=0.6 fall=1 td=13n
meas tran q_fall when v(q_down)=0.6 fall=1 td=13n
meas tran qn_rise when v(qn_down)=0.6 rise=1 td=13n
.endc
.end
"""
    found = plain_run(work, the_kit, deck)
    assert {"edge", "q_rise", "qn_fall", "q_fall", "qn_rise"} <= set(found), found
    plain = {key: found[key] - found["edge"] for key in ("q_rise", "qn_fall", "q_fall", "qn_rise")}

    job = runner.Job(the_kit, corner, cell, DICE, work / "characteriser")
    text = sequential.flop_deck("crosscheck", the_kit, corner, DICE, cell)
    with Session(job.folder, text, the_kit) as session:
        bench = sequential.Bench(job, session)
        step = sequential.delay_step(50e-12)
        up = bench.settled_clock_to_outputs(1, grid.slews[2], grid.loads[2], step)
        down = bench.settled_clock_to_outputs(0, grid.slews[2], grid.loads[2], step)

    # a swap would move each value by at least five times the tolerance
    assert abs(plain["qn_rise"] - plain["qn_fall"]) > 5 * max(0.02 * plain["qn_rise"], 2e-12)
    assert abs(plain["qn_rise"] - plain["q_rise"]) > 5 * max(0.02 * plain["qn_rise"], 2e-12)
    assert up.delay == pytest.approx(plain["q_rise"], rel=0.02, abs=2e-12)
    assert up.complement_delay == pytest.approx(plain["qn_fall"], rel=0.02, abs=2e-12)
    assert down.delay == pytest.approx(plain["q_fall"], rel=0.02, abs=2e-12)
    assert down.complement_delay == pytest.approx(plain["qn_rise"], rel=0.02, abs=2e-12)


EXTRACTED = ROOT / "build/extracted/uguisu_acff_1.spice"


# The pulse pair must write at every load of the grid, since min_pulse_width has no load index. A pair judged
# with 1 fF alone pushed CLK to Q rising out by 115 % at 64.8 fF at cold_1p08V_m40C (issue 31); this runs the
# shipped cold pair at 18.6 ps with 64.8 fF on Q, at 2 ps steps, on a deck of its own.
def test_cold_pulse_pair_keeps_its_push_out_at_a_grid_load(work):
    if not EXTRACTED.is_file():
        pytest.fail("run make first: the case needs the extracted netlist")
    lib = config.read("signoff/uguisu.toml", ROOT)
    cell = next(c for c in lib.cells if c.name == "uguisu_acff_1")
    corner = next(c for c in lib.corners if c.name == "cold_1p08V_m40C")
    the_kit = kit.load(lib.kit)
    pulses = bench.shortest_pulses(ROOT / "lib/uguisu_cold_1p08V_m40C.lib", cell.name)
    job = runner.Job(the_kit, corner, cell, EXTRACTED, work / "pair")
    with Session(work / "held", sequential.flop_deck("held states", the_kit, corner, EXTRACTED, cell),
                 the_kit) as session:
        held = {q: sequential.Bench(job, session).held_nodes(1, q, q) for q in (0, 1)}
    load_pf = 0.0648
    if load_pf not in the_kit.grid.loads:
        pytest.fail(f"{load_pf} pF is not a load of the kit's grid {the_kit.grid.loads}")
    deck = sequential.pair_deck("pulse pair at a grid load", the_kit, corner, EXTRACTED, cell, held, (load_pf,))
    ramp = runner.ramp_time(the_kit.grid, the_kit.grid.constraint_slews[0] * sequential.NS, "rise")
    with Session(work / "pair", deck, the_kit) as session:
        pair = sequential.PairBench(job, session, 1)
        nominal = pair.delays(sequential.LONGEST_PULSE_S, sequential.LONGEST_PULSE_S, ramp, confirm=True)
        wrong = pair.wrong(pulses["low"], pulses["high"], ramp, nominal, confirm=True)
    assert wrong == []
