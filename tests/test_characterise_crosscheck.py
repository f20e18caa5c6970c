import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from uguisu.characterise import arcs, config, kit, runner

ROOT = Path(__file__).resolve().parents[1]
SLEW, LOAD = 2, 2


@pytest.fixture
def work():
    folder = ROOT / "build" / "tests" / "crosscheck"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def plain_ngspice(folder, the_kit, slew_ns, load_pf):
    """A deck of its own with .meas: Y of the Half-C rises from 0 V as A falls with B low."""
    ramp = slew_ns / 0.6
    deck = f"""* Half-C enable from A, measured by ngspice itself
.lib {the_kit.models} mos_tt
.include {ROOT / 'cells' / 'uguisu_half_c_1.spice'}
.temp 25
x1 a 0 y vdd 0 uguisu_half_c_1
vdd vdd 0 1.2
va a 0 pwl(0 1.2 0.2n 1.2 {0.2 + ramp}n 0)
cl y 0 {load_pf}p
.ic v(y)=0
.control
set num_threads=1
tran 1p 20n 0 2p
meas tran t_in when v(a)=0.6 fall=1
meas tran t_out when v(y)=0.6 rise=1
meas tran t_low when v(y)=0.24 rise=1
meas tran t_high when v(y)=0.96 rise=1
print t_in t_out t_low t_high
.endc
.end
"""
    (folder / "plain.sp").write_text(deck)
    shutil.copy(the_kit.spiceinit, folder / ".spiceinit")
    environment = {**os.environ, "PDK": the_kit.name, "PDK_ROOT": str(the_kit.root.parent)}
    log = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, env=environment, capture_output=True,
                         text=True, check=True).stdout
    found = dict(re.findall(r"^(t_\w+)\s*=\s*(\S+)", log, re.M))
    assert set(found) == {"t_in", "t_out", "t_low", "t_high"}, log
    values = {name: float(value) for name, value in found.items()}
    return (values["t_out"] - values["t_in"]) * 1e9, (values["t_high"] - values["t_low"]) * 1e9


def test_enable_delay_matches_a_plain_ngspice_run(work):
    lib = config.read("signoff/uguisu.toml", ROOT)
    cell, corner = lib.cells[0], lib.corners[0]
    assert (cell.name, corner.process, corner.vdd) == ("uguisu_half_c_1", "tt", 1.2)
    the_kit = kit.load(lib.kit)
    event = {e.label(): e for e in arcs.events(cell)}["A_fall_B0"]
    job = runner.Job(the_kit, corner, cell, ROOT / cell.schematic, work / "characteriser")
    result = runner.event_job(job, event)

    slew, load = the_kit.grid.slews[SLEW], the_kit.grid.loads[LOAD]
    delay, transition = plain_ngspice(work, the_kit, slew, load)
    assert result.delay[(SLEW, LOAD)] == pytest.approx(delay, rel=0.02, abs=0.001)
    assert result.transition[(SLEW, LOAD)] == pytest.approx(transition, rel=0.02, abs=0.001)
