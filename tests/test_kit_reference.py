from datetime import datetime, timezone
from pathlib import Path

import numpy as np
import pytest

from uguisu import netlist
from uguisu.characterise import config, kit, run, runner, sequential, simulate
from uguisu.characterise.session import Session
from uguisu.studies import kit_reference
from uguisu.views import compare

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "kit_reference"

# the delay point at which the delay job of sg13g2_dfrbp_1 stopped with "timestep too small" (review W3): the
# slowest CLK transition of the grid, 1 fF on Q and Q_N, at a 2 ps print and largest step
W3_SLEW_NS = 2.5074
W3_LOAD_PF = 0.001
W3_STEP_S = 2e-12


def the_kit():
    return kit.load("ihp-sg13g2")


def wrapper_job(work, name, text=None):
    """A job of the wrapper at typ_1p20V_25C, with the wrapper (or TEXT in its place) written under WORK."""
    lib = config.read(kit_reference.CONFIG, ROOT)
    cell = lib.cells[0]
    corner = next(c for c in lib.corners if c.name == kit_reference.CORNER)
    path = kit_reference.write_wrapper(kit_reference.kit_netlist(the_kit()), work)
    if text is not None:
        path.write_text(text)
    return runner.Job(the_kit(), corner, cell, path, work / name)


def held_bench(work, part):
    """A bench of the wrapper whose session starts in PART's held state, as flop_job opens one."""
    job = wrapper_job(work, part.name)
    start = sequential.start_state(part)
    deck = sequential.flop_deck(part.name, job.kit, job.corner, job.netlist, job.cell)
    with Session(work / f"{part.name}_held", deck, job.kit) as session:
        held = sequential.Bench(job, session).held_nodes(*start)
    deck = sequential.flop_deck(part.name, job.kit, job.corner, job.netlist, job.cell, held)
    session = Session(job.folder, deck, job.kit)
    return sequential.Bench(job, session, start, part.kind), session


def kit_liberty():
    return the_kit().root / kit.KITS["ihp-sg13g2"]["liberty"]


# configuration and wrapper

def test_the_wrapper_is_a_flop_with_both_outputs():
    cell = config.read(kit_reference.CONFIG, ROOT).cells[0]
    assert cell.name == kit_reference.WRAPPER and cell.sequential
    assert (cell.clock, cell.next_state, cell.output, cell.complement) == ("CLK", "D", "Q", "Q_N")
    assert cell.ports == kit_reference.WRAPPER_PORTS


def test_the_wrapper_includes_the_kits_own_file_and_copies_no_cell(work):
    source = kit_reference.kit_netlist(the_kit())
    path = kit_reference.write_wrapper(source, work)
    text = path.read_text()
    assert f".include {source.resolve()}" in text.splitlines()
    assert ".subckt sg13g2_dfrbp_1" not in text.lower()
    subcircuits = netlist.read_subcircuits(text)
    assert list(subcircuits) == [kit_reference.WRAPPER]
    # the kit's port order is Q Q_N CLK D RESET_B VDD VSS, and RESET_B is held at VDD
    ports, instances = subcircuits[kit_reference.WRAPPER]
    assert instances == [["xkit", "Q", "Q_N", "CLK", "D", "VDD", "VDD", "VSS", "sg13g2_dfrbp_1"]]
    assert tuple(ports) == kit_reference.WRAPPER_PORTS


def test_the_wrapped_cell_has_the_kits_34_devices():
    subcircuits = netlist.read_subcircuits(kit_reference.kit_netlist(the_kit()).read_text())
    assert netlist.device_count(subcircuits, kit_reference.KIT_CELL) == 34


@pytest.mark.parametrize("case, word", [("no_dfrbp.spice", "no subcircuit"), ("dfrbp_no_reset.spice", "ports"),
                                        ("unclosed_dfrbp.spice", "never closed"), ("missing.spice", "No such file")])
def test_a_kit_netlist_without_the_cell_as_expected_fails(case, word):
    with pytest.raises(kit_reference.StudyError, match=word):
        kit_reference.wrapper_text(CASES / case)


# the delay point of W3

def test_stop_is_moved_a_quarter_step_past_the_step_grid():
    assert sequential.off_grid(5.1e-9, 4.279e-9, 2e-12) == pytest.approx(4.279e-9 + 411.25 * 2e-12, abs=1e-21)
    # a stop already a quarter step past the grid stays, and one just past it goes to the next such time
    assert sequential.off_grid(1e-9 + 10.25e-12, 1e-9, 1e-12) == pytest.approx(1e-9 + 10.25e-12, abs=1e-21)
    assert sequential.off_grid(1e-9 + 10.26e-12, 1e-9, 1e-12) == pytest.approx(1e-9 + 11.25e-12, abs=1e-21)


def test_stop_follows_the_step_as_the_tran_line_gives_it():
    # 1.40867e-11 is written 1.409e-11, and 400 steps of each differ by a tenth of a step
    stop = sequential.off_grid(1e-9 + 400 * 1.409e-11, 1e-9, 1.40867e-11)
    assert (stop - 1e-9) / 1.409e-11 == pytest.approx(400.25, abs=1e-6)


@pytest.mark.parametrize("largest", [0.0, -1e-12, float("nan")])
def test_stop_off_a_grid_of_no_step_fails(largest):
    with pytest.raises(sequential.FlopError, match="not positive"):
        sequential.off_grid(5e-9, 1e-9, largest)


def test_delay_stimulus_stops_off_the_grid_of_its_largest_step():
    part = sequential.FlopJob("delay_rise", "delay", "rise")
    lib = config.read(kit_reference.CONFIG, ROOT)
    job = runner.Job(the_kit(), lib.corners[0], lib.cells[0], Path("unused.spice"), Path("unused"))
    bench = sequential.Bench(job, None, sequential.start_state(part), "delay")
    ramp = bench.ramp(W3_SLEW_NS, "rise")
    window = runner.settle_time(W3_LOAD_PF * sequential.PF, 1.2)
    plain = bench.delay_stimulus(1, ramp, window, W3_LOAD_PF)
    moved = bench.delay_stimulus(1, ramp, window, W3_LOAD_PF, W3_STEP_S)
    assert plain.stop == pytest.approx(5.1e-9, abs=1e-18)
    assert plain.stop <= moved.stop < plain.stop + W3_STEP_S
    steps = (moved.stop - moved.clock.end) / W3_STEP_S
    assert steps - np.floor(steps) == pytest.approx(0.25, abs=1e-6)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_w3_delay_point_completes_on_the_kit_cell(work, edge):
    part = sequential.FlopJob(f"delay_{edge}", "delay", edge)
    captured = int(edge == "rise")
    bench, session = held_bench(work, part)
    with session:
        bench.hold_states([bench.state(1, captured, captured)])
        found = bench.settled_clock_to_outputs(captured, W3_SLEW_NS, W3_LOAD_PF, W3_STEP_S, W3_STEP_S)
    # the kit's Liberty gives 0.536 ns (Q rising) and 0.481 ns (Q falling) at this point
    kit_delay = {1: 0.535888e-9, 0: 0.480969e-9}[captured]
    assert found.delay == pytest.approx(kit_delay, rel=0.1)
    assert found.complement_delay > 0 and found.energy > 0


def test_the_w3_run_at_its_old_stop_is_still_an_error(work):
    part = sequential.FlopJob("delay_rise", "delay", "rise")
    bench, session = held_bench(work, part)
    ramp = bench.ramp(W3_SLEW_NS, "rise")
    stimulus = bench.delay_stimulus(1, ramp, runner.settle_time(W3_LOAD_PF * sequential.PF, 1.2), W3_LOAD_PF)
    assert stimulus.stop == pytest.approx(5.1e-9, abs=1e-18)
    with session:
        with pytest.raises(simulate.SimulationError, match="(?i)timestep too small"):
            bench.run(stimulus, W3_LOAD_PF, W3_STEP_S, W3_STEP_S)


# held state below the wrapper

@pytest.mark.parametrize("stored", [0, 1])
def test_a_held_state_of_the_wrapper_reaches_the_nets_of_the_kit_cell(work, stored):
    job = wrapper_job(work, "held")
    deck = sequential.flop_deck("held", job.kit, job.corner, job.netlist, job.cell)
    with Session(work / "held", deck, job.kit) as session:
        nets = sequential.Bench(job, session).held_nodes(0, stored, stored)
    vdd = job.corner.vdd
    # Q follows net5 through net1, and CLK low leaves clkneg high and clkpos low
    expected = {"xkit.net5": stored, "xkit.net1": 1 - stored, "xkit.clkneg": 1, "xkit.clkpos": 0}
    for net, level in expected.items():
        assert abs(nets[net] - level * vdd) < 0.1 * vdd, net
    assert all(net.startswith("xkit.") and net.count(".") == 1 for net in nets)


def test_a_cell_instance_with_no_net_in_the_transient_is_refused(work):
    text = kit_reference.wrapper_text(kit_reference.kit_netlist(the_kit())).replace(
        f".ends {kit_reference.WRAPPER}", f"xspare Q VSS spare_load\n.ends {kit_reference.WRAPPER}")
    text += ".subckt spare_load A B\nrspare A B 1e12\n.ends spare_load\n"
    job = wrapper_job(work, "held", text)
    assert sequential.cell_instances(job.netlist, kit_reference.WRAPPER) == ("xkit", "xspare")
    deck = sequential.flop_deck("held", job.kit, job.corner, job.netlist, job.cell)
    with Session(work / "held", deck, job.kit) as session:
        with pytest.raises(sequential.FlopError, match="x_l.xspare"):
            sequential.Bench(job, session).held_nodes(0, 1, 1)


def test_own_nets_take_one_instance_level_below_and_no_device_node():
    vectors = {"x_l.xkit.net5": 1.2, "x_l.xkit.xn11.di": 0.3, "x_l.xkit.vx#branch": 1e-9, "x_l.m": 0.1,
               "x_s0.xkit.net5": 0.0, "q_l": 1.2}
    assert sequential.own_nets(vectors, "x_l", ("xkit",)) == {"xkit.net5": 1.2, "m": 0.1}
    with pytest.raises(sequential.FlopError, match="x_l.xspare"):
        sequential.own_nets(vectors, "x_l", ("xkit", "xspare"))


# the reader

def test_the_case_flop_reads_back():
    found = kit_reference.figures(CASES / "flop.lib", "uguisu_case_1")
    assert (found["clock_ff"], found["clock_rise_ff"], found["clock_fall_ff"], found["data_ff"]) == \
        pytest.approx((3.0, 3.2, 2.8, 1.5))
    assert (found["clock_to_qn_rise_ns"], found["clock_to_qn_fall_ns"]) == (0.45, 0.55)
    assert (found["q_rise_transition_ns"], found["q_fall_transition_ns"]) == (0.11, 0.09)
    assert (found["qn_rise_transition_ns"], found["qn_fall_transition_ns"]) == (0.12, 0.08)
    # Q rising is Q's rise_power and Q_N's fall_power, and the RESET_B table is left out
    assert found["energy_q_rise_fj"] == pytest.approx(40 + 6)
    assert found["energy_q_fall_fj"] == pytest.approx(50 + 7)
    assert found["leakage_pw"] == 500 and found["leakage_reset_high_pw"] == pytest.approx(650)


def test_kit_figures_are_its_table_entries():
    found = kit_reference.figures(kit_liberty(), kit_reference.KIT_CELL)
    # read from the kit's typical Liberty at row 0.0966 ns and column 0.0234 pF
    assert found["clock_to_qn_rise_ns"] == pytest.approx(0.256026)
    assert found["q_rise_transition_ns"] == pytest.approx(0.10332)
    assert found["energy_q_rise_fj"] == pytest.approx(1000 * (0.0465533 + 0.0464979))
    assert found["leakage_reset_high_pw"] == pytest.approx((652.115 + 517.585 + 630.512 + 637.229 + 638.576 + 522
                                                             + 649.088 + 603.053) / 8)


def edited(work, old, new):
    text = (CASES / "flop.lib").read_text()
    assert old in text
    path = work / "edited.lib"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("case, cell", [("garbled.lib", "uguisu_case_1"), ("missing.lib", "uguisu_case_1"),
                                        ("flop.lib", "sg13g2_dfrbp_1")])
def test_a_garbled_or_missing_liberty_or_one_without_the_cell_fails(case, cell):
    with pytest.raises(compare.CompareError):
        kit_reference.figures(CASES / case, cell)


@pytest.mark.parametrize("old, new, word", [
    ('when : "CLK&D&RESET_B&Q*!Q_N";', 'when : "CLK&D&Q*!Q_N";', "leave RESET_B out"),
    ('when : "CLK&D&RESET_B&Q*!Q_N";', 'when : "CLK&D&RESET_B&!RESET_B";', "both high and low"),
    ("value : 600;", "value : six;", "leakage_power"),
    ('when : "!CLK&D&RESET_B&!Q*Q_N";', 'value2 : 1;', "no when"),
])
def test_a_garbled_leakage_state_fails(work, old, new, word):
    with pytest.raises(compare.CompareError, match=word):
        kit_reference.figures(edited(work, old, new), "uguisu_case_1")


def test_energy_on_one_output_alone_fails():
    with pytest.raises(compare.CompareError, match="only one"):
        kit_reference.figures(CASES / "one_output.lib", "uguisu_case_1")


def test_a_file_without_edge_energies_or_reset_says_so():
    found = kit_reference.figures(CASES / "plain.lib", "uguisu_case_1")
    assert found["energy_q_rise_fj"] is None and found["leakage_reset_high_pw"] is None
    rows = kit_reference.table(found, found)
    assert "| internal energy of the CLK edge that makes Q rise (fJ) | not in the file | not in the file | none |" \
        in rows


def test_the_measured_leakage_stands_for_the_reset_high_states():
    theirs = {key: 1.0 for key, *_ in kit_reference.ROWS}
    ours = {key: 2.0 for key, *_ in kit_reference.ROWS}
    ours["leakage_pw"], ours["leakage_reset_high_pw"] = 3.0, None
    rows = kit_reference.table(theirs, ours)
    assert "| leakage, mean of the states with RESET_B high (pW) | 1 | 3 | 3.00 |" in rows
    assert "| CLK pin capacitance (fF) | 1 | 2 | 2.00 |" in rows


# the report

def test_the_report_names_its_command_and_run():
    theirs = kit_reference.figures(CASES / "flop.lib", "uguisu_case_1")
    ours = kit_reference.figures(CASES / "plain.lib", "uguisu_case_1")
    began = datetime(2026, 12, 24, 1, 8, 48, tzinfo=timezone.utc)
    ended = datetime(2026, 12, 24, 1, 10, 13, tzinfo=timezone.utc)
    text = kit_reference.report("python -m uguisu.studies.kit_reference --workers 2", began, ended,
                                run.Timing(85.04, 129.93, 2), 2, {("typ_1p20V_25C", "w"): 126.9},
                                Path("build/w.spice"), Path("build/w.lib"), CASES / "flop.lib", 34, theirs, ours,
                                ["a note"])
    assert "\n    python -m uguisu.studies.kit_reference --workers 2\n" in text
    assert "started at 2026-12-24 01:08:48 UTC and ended at 01:10:13 UTC" in text
    assert "85.0 s of wall time and 129.9 CPU-seconds (126.9 s of them in ngspice) with 2 workers" in text
    assert "| least CLK-low pulse (ns) | 0.5 | 0.5 | 1.00 |" in text
    assert "10 %" in text and "input ramp" in text and "\n    a note\n" in text


def test_a_run_that_cannot_start_fails_with_its_reason(capsys):
    assert kit_reference.main(["--workers", "0", "--report", "build/tests/never_written.md"]) == 1
    assert "workers" in capsys.readouterr().err
    assert not (ROOT / "build/tests/never_written.md").exists()
