import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from uguisu.characterise import config, kit, runner, sequential
from uguisu.characterise.session import Session

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "uguisu_acff_1.spice"
# setup offsets of the plain deck's instances, in ps
OFFSETS_PS = range(100, 1501, 20)


def typical():
    lib = config.read("signoff/uguisu.toml", ROOT)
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
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M)}


def test_clock_to_q_and_setup_match_a_plain_ngspice_run(work):
    # Q of the ACFF rises on a CLK edge of 0.174 ns into 39 fF; then D rises at a sweep of offsets before
    # an edge of 18.6 ps into 1 fF, and the least offset whose Q is pushed out by no more than 10 % is the setup
    cell, corner, the_kit = typical()
    grid = the_kit.grid
    slow_clock, fast = grid.slews[2], grid.constraint_slews[0]
    slow_ramp, fast_ramp = slow_clock / 0.6, fast / 0.6
    instances = [f"xd clkd dd qd vdd 0 uguisu_acff_1",
                 f"vclkd clkd 0 pwl(0 0 0.5n 0 {0.5 + fast_ramp}n 1.2 3n 1.2 {3 + fast_ramp}n 0 "
                 f"14n 0 {14 + slow_ramp}n 1.2)",
                 "vdd_ dd 0 pwl(0 0 4n 0 4.05n 1.2)", "cd qd 0 39f",
                 f"xn clk dn qn vdd 0 uguisu_acff_1", "vdn dn 0 pwl(0 0 4n 0 4.05n 1.2)", "cn qn 0 1f"]
    clock_cross = 14 + fast_ramp / 2
    measures = ["meas tran clock_slow when v(clkd)=0.6 rise=2", "meas tran q_slow when v(qd)=0.6 rise=1",
                "meas tran clock_fast when v(clk)=0.6 rise=2", "meas tran q_nominal when v(qn)=0.6 rise=1"]
    for k, offset in enumerate(OFFSETS_PS):
        start = clock_cross - offset / 1000 - fast_ramp / 2
        instances += [f"x{k} clk d{k} q{k} vdd 0 uguisu_acff_1",
                      f"vd{k} d{k} 0 pwl(0 0 {start:.4f}n 0 {start + fast_ramp:.4f}n 1.2)", f"c{k} q{k} 0 1f"]
        measures.append(f"meas tran q{k} when v(q{k})=0.6 rise=1")
    deck = "\n".join([
        "* ACFF clock to Q and setup, measured by ngspice itself",
        f".lib {the_kit.models} mos_tt",
        f".include {SCHEMATIC}",
        ".temp 25",
        "vdd vdd 0 1.2",
        f"vclk clk 0 pwl(0 0 0.5n 0 {0.5 + fast_ramp}n 1.2 3n 1.2 {3 + fast_ramp}n 0 14n 0 {14 + fast_ramp}n 1.2)",
        *instances,
        ".control",
        "set num_threads=1",
        "tran 2p 20n 0 2p",
        *measures,
        ".endc",
        ".end",
    ]) + "\n"
    found = plain_run(work, the_kit, deck)
    delay_ps = (found["q_slow"] - found["clock_slow"]) * 1e12
    nominal_ps = (found["q_nominal"] - found["clock_fast"]) * 1e12
    limit_ps = 1.1 * nominal_ps
    passing = [offset for k, offset in enumerate(OFFSETS_PS)
               if f"q{k}" in found and (found[f"q{k}"] - found["clock_fast"]) * 1e12 <= limit_ps]
    assert passing and passing[0] > OFFSETS_PS[0], "the sweep does not bracket the setup"
    plain_setup_ps = passing[0]

    job = runner.Job(the_kit, corner, cell, SCHEMATIC, work / "characteriser")
    text = sequential.flop_deck("crosscheck", the_kit, corner, SCHEMATIC, cell)
    with Session(job.folder, text, the_kit) as session:
        bench = sequential.Bench(job, session)
        delay, _, _ = bench.settled_clock_to_q(1, slow_clock, grid.loads[2], sequential.delay_step(50e-12))
        nominal = bench.nominal(1, fast, grid.loads[0])
        setup = bench.constraint_point("setup", "rise", fast, fast, grid.loads[0], nominal, 0.5e-9, 0.1e-9)

    assert delay * 1e12 == pytest.approx(delay_ps, rel=0.02, abs=2)
    assert nominal[0] * 1e12 == pytest.approx(nominal_ps, rel=0.02, abs=2)
    # the sweep's spacing is 20 ps, and its least passing offset lies at or just above the bisected limit
    assert plain_setup_ps - 20 - 2 <= setup * 1e12 <= plain_setup_ps + 2
