import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from uguisu.characterise import arcs, config, kit, liberty, runner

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


def run_deck(folder, the_kit, name, deck, measures):
    """Run a plain ngspice deck of the test's own and return its .meas results by name."""
    (folder / f"{name}.sp").write_text(deck)
    shutil.copy(the_kit.spiceinit, folder / ".spiceinit")
    environment = {**os.environ, "PDK": the_kit.name, "PDK_ROOT": str(the_kit.root.parent)}
    log = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True,
                         text=True, check=True).stdout
    found = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.M))
    missing = [m for m in measures if m not in found]
    assert not missing, f"no {missing} in:\n{log}"
    return {m: float(found[m]) for m in measures}


def committed_table(kind_of_group, pin, table, row, **attributes):
    """One row of a table of uguisu_half_c_1 in the committed typical Liberty."""
    text = (ROOT / "lib" / "uguisu_typ_1p20V_25C.lib").read_text()
    cell = liberty.parse(text).children("cell", "uguisu_half_c_1")[0]
    group = cell.children("pin", pin)[0]
    found = [g for g in group.children(kind_of_group)
             if all(g.attributes.get(key, "").strip('"') == value for key, value in attributes.items())]
    assert len(found) == 1, f"{len(found)} {kind_of_group} groups on {pin} with {attributes}"
    tables = found[0].children(table)
    assert len(tables) == 1, f"{len(tables)} {table} tables"
    return liberty.numbers(tables[0].complex_values("values")[row], table)


@pytest.fixture
def extracted():
    path = ROOT / "build" / "extracted" / "uguisu_half_c_1.spice"
    assert path.is_file(), f"{path} is missing; run make extract first"
    return path


def test_disable_delay_matches_a_plain_ngspice_run(work, extracted):
    # A rises with B low: the PMOS lets go of Y, which a source holds at 90 % of VDD
    the_kit = kit.load("ihp-sg13g2")
    slew = the_kit.grid.slews[SLEW]
    ramp = slew / 0.6
    deck = f"""* Half-C disable from A, measured by ngspice itself
.lib {the_kit.models} mos_tt
.include {extracted}
.temp 25
x1 a 0 y vdd 0 uguisu_half_c_1
vdd vdd 0 1.2
va a 0 pwl(0 0 0.5n 0 {0.5 + ramp}n 1.2)
vclamp y 0 1.08
.control
set num_threads=1
tran 1p 3n 0 2p
meas tran held find i(vclamp) at=0.4n
let half = held / 2
meas tran t_in when v(a)=0.6 rise=1
meas tran t_off when i(vclamp)=$&half fall=1
.endc
.end
"""
    found = run_deck(work, the_kit, "disable", deck, ["held", "t_in", "t_off"])
    assert found["held"] > 1e-6
    plain = (found["t_off"] - found["t_in"]) * 1e9
    table = committed_table("timing", "Y", "cell_fall", SLEW, related_pin="A",
                            timing_type="three_state_disable")
    assert table[0] == pytest.approx(plain, rel=0.02, abs=0.001)


def test_input_energy_matches_a_plain_ngspice_run(work, extracted):
    # the third edge of a steady toggle of A with B low, as the characteriser takes it
    the_kit = kit.load("ihp-sg13g2")
    slew = the_kit.grid.slews[SLEW]
    ramp = slew / 0.6
    start = 0.5 + 2 * (2 * (ramp + 1.0))
    deck = f"""* Half-C input energy of A, measured by ngspice itself
.lib {the_kit.models} mos_tt
.include {extracted}
.temp 25
x1 a 0 y vdd 0 uguisu_half_c_1
vdd vdd 0 1.2
cl y 0 1f
va a 0 pulse(0 1.2 0.5n {ramp}n {ramp}n {1.0 + ramp}n {2 * (ramp + 1.0)}n)
.control
set num_threads=1
tran 1p {start + ramp + 1.0}n 0 2p
meas tran charge integ i(vdd) from={start}n to={start + ramp + 1.0}n
.endc
.end
"""
    found = run_deck(work, the_kit, "energy", deck, ["charge"])
    # ngspice's source current flows from + to - inside the source, so a supply that delivers charge reads negative
    plain_pj = -found["charge"] * 1.2 * 1e12
    table = committed_table("internal_power", "A", "rise_power", 0)
    assert table[SLEW] == pytest.approx(plain_pj, rel=0.10)
