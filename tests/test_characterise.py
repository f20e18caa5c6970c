import dataclasses
import os
import shutil
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from uguisu.characterise import arcs, config, kit, liberty, library, logic, measure, run, runner
from uguisu.characterise.__main__ import main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURES = CASES.parent / "fixtures"


def read_case(name):
    return config.read(f"tests/cases/{name}", ROOT)


def half_c():
    return read_case("characterise_config.toml").cells[0]


def clocked_half_c():
    return config.read("signoff/uguisu.toml", ROOT).cells[1]


# configuration and corners

def test_corners_are_those_of_the_limits_file():
    limits = tomllib.loads((ROOT / "signoff/uguisu.limits.toml").read_text())["corner"]
    corners = config.read("signoff/uguisu.toml", ROOT).corners
    assert [(c.name, c.process, c.vdd, c.temp) for c in corners] == \
        [(c["name"], c["process"], c["vdd"], c["temp"]) for c in limits]


@pytest.mark.parametrize("case, word", [("characterise_no_vdd.toml", "vdd"), ("characterise_garbled_vdd.toml", "vdd")])
def test_garbled_corner_fails(case, word):
    with pytest.raises(config.ConfigError, match=word):
        read_case(case)


def _corner_config(folder, key, value):
    limits = (CASES / "characterise_config.limits.toml").read_text()
    line = {"vdd": "vdd = 1.20", "temp": "temp = 25"}[key]
    (folder / "limits.toml").write_text(limits.replace(line, f"{key} = {value}"))
    text = (CASES / "characterise_config.toml").read_text()
    (folder / "config.toml").write_text(text.replace("tests/cases/characterise_config.limits.toml", "limits.toml"))
    return config.read("config.toml", folder)


@pytest.mark.parametrize("key, inside, outside", [("vdd", 2.0, 2.001), ("vdd", 0.5, 0.499),
                                                  ("temp", 175, 175.1), ("temp", -55, -55.1)])
def test_corner_just_past_its_range_fails(work, key, inside, outside):
    assert getattr(_corner_config(work, key, inside).corners[0], key) == inside
    with pytest.raises(config.ConfigError, match=key):
        _corner_config(work, key, outside)


def test_unknown_kit_fails():
    lib = read_case("characterise_nokit.toml")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.load(lib.kit)


# the kit's grid

def test_kit_grid_is_read():
    grid = kit.read_grid(FIXTURES / "sg13g2_stdcell_header.lib")
    assert grid.slews == (0.02, 0.1, 0.5)
    assert grid.loads == (0.001, 0.01, 0.1)
    assert grid.thresholds["slew_upper_threshold_pct_rise"] == 80
    assert [t.name for t in grid.templates] == ["TIMING_DELAY_7x7ds1", "POWER_7x7ds1", "passive_POWER_7x1ds1"]


@pytest.mark.parametrize("case", ["characterise_kit_no_power_template.lib", "characterise_kit_garbled_index.lib",
                                  "characterise_kit_unclosed.lib", "no_such_kit.lib"])
def test_garbled_kit_table_fails(case):
    with pytest.raises(kit.KitError):
        kit.read_grid(CASES / case)


@pytest.mark.parametrize("value, fails", [("99.9", False), ("100", True), ("0.1", False), ("0", True)])
def test_threshold_just_past_a_percentage_fails(work, value, fails):
    text = (FIXTURES / "sg13g2_stdcell_header.lib").read_text()
    path = work / "kit.lib"
    path.write_text(text.replace("slew_upper_threshold_pct_fall : 80;", f"slew_upper_threshold_pct_fall : {value};"))
    if fails:
        with pytest.raises(kit.KitError, match="percentage"):
            kit.read_grid(path)
    else:
        assert kit.read_grid(path).thresholds["slew_upper_threshold_pct_fall"] == float(value)


def test_index_that_does_not_increase_fails(work):
    text = (FIXTURES / "sg13g2_stdcell_header.lib").read_text()
    path = work / "kit.lib"
    path.write_text(text.replace('index_2 ("0.001, 0.01, 0.1");', 'index_2 ("0.001, 0.001, 0.1");', 1))
    with pytest.raises(kit.KitError, match="increasing"):
        kit.read_grid(path)


# expressions and arcs

def test_expression_evaluates():
    node = logic.parse("(CLK ^ CLK_N) & (!CLK | A | B')")
    assert logic.evaluate(node, {"CLK": 1, "CLK_N": 0, "A": 0, "B": 0})
    assert not logic.evaluate(node, {"CLK": 1, "CLK_N": 0, "A": 0, "B": 1})
    assert not logic.evaluate(node, {"CLK": 1, "CLK_N": 1, "A": 1, "B": 0})


@pytest.mark.parametrize("text", ["A & (B", "A $ B", "", "A B"])
def test_garbled_expression_fails(text):
    with pytest.raises(logic.ExpressionError):
        logic.parse(text)


def _arc_table(cell):
    return {key: (sense, {table: sorted(e.label() for e in events) for table, events in tables.items()})
            for key, (sense, tables) in arcs.arc_sets(arcs.events(cell)).items()}


def test_half_c_arcs_follow_its_legal_states():
    assert _arc_table(half_c()) == {
        ("A", "three_state_enable"): ("negative_unate", {"rise": ["A_fall_B0"]}),
        ("A", "three_state_disable"): ("positive_unate", {"fall": ["A_rise_B0"]}),
        ("B", "three_state_enable"): ("positive_unate", {"fall": ["B_rise_A1"]}),
        ("B", "three_state_disable"): ("negative_unate", {"rise": ["B_fall_A1"]}),
    }


def test_clocked_half_c_arcs_follow_its_legal_states():
    table = _arc_table(clocked_half_c())
    assert table[("CLK", "three_state_enable")] == ("positive_unate", {"rise": ["CLK_rise_A0_B0"],
                                                                       "fall": ["CLK_rise_A1_B1"]})
    assert table[("CLK", "three_state_disable")] == ("negative_unate", {"fall": ["CLK_fall_A0_B0"],
                                                                        "rise": ["CLK_fall_A1_B1"]})
    assert set(table) == {(p, k) for p in ("A", "B", "CLK") for k in ("three_state_enable", "three_state_disable")}


def test_clock_pair_switches_together_and_enabled_output_starts_at_other_rail():
    events = {e.label(): e for e in arcs.events(clocked_half_c())}
    rise = events["CLK_rise_A0_B0"]
    assert rise.moved == ("CLK", "CLK_N")
    assert dict(rise.before)["CLK_N"] and not dict(rise.after)["CLK_N"]
    assert (rise.out_before, rise.out_after, rise.start) == ("Z", "1", "0")
    assert events["CLK_rise_A1_B1"].start == "1"


def test_contention_state_is_never_simulated():
    for event in arcs.events(half_c()):
        assert dict(event.before) != {"A": False, "B": True} and dict(event.after) != {"A": False, "B": True}


def test_no_legal_state_fails():
    cell = dataclasses.replace(half_c(), legal="A & !A")
    with pytest.raises(arcs.ArcError):
        arcs.events(cell)


def test_pair_named_twice_in_the_function_fails():
    cell = dataclasses.replace(clocked_half_c(), three_state="!CLK | CLK_N")
    with pytest.raises(arcs.ArcError, match="both"):
        arcs.events(cell)


# waveforms

def test_crossing_is_interpolated_after_a_time():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossing(time, values, 0.25, "rise") == pytest.approx(0.25)
    assert measure.crossing(time, values, 0.25, "rise", after=1.5) == pytest.approx(2.25)
    assert measure.crossing(time, values, 0.25, "fall") == pytest.approx(1.75)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, values, 1.5, "rise")


def test_transition_between_slew_thresholds():
    time = np.linspace(0, 1, 101)
    assert measure.transition(time, 1.2 * time, 1.2, "rise", 20, 80) == pytest.approx(0.6)
    assert measure.transition(time, 1.2 * (1 - time), 1.2, "fall", 20, 80) == pytest.approx(0.6)


@pytest.mark.parametrize("share, inside", [(0.99e-6, True), (1.01e-6, False)])
def test_integral_stop_just_past_the_last_point(share, inside):
    time = np.array([0.0, 1e-9, 2e-9])
    values = np.ones(3)
    stop = 2e-9 * (1 + share)
    if inside:
        assert measure.integral(time, values, 0.0, stop) == pytest.approx(2e-9)
    else:
        with pytest.raises(measure.MeasureError):
            measure.integral(time, values, 0.0, stop)


@pytest.mark.parametrize("offset, settled", [(0.0099, True), (0.0101, False)])
def test_settled_within_a_hundredth_of_the_supply(offset, settled):
    assert measure.settled(np.array([0.0, 1.2 - offset * 1.2]), 1.2, 1.2) is settled


@pytest.mark.parametrize("text", ["time v(y)\n0 0\n1 x\n", "time v(a)\n0 0\n1 1\n", "time v(y)\n0 0\n"])
def test_garbled_waveform_fails(work, text):
    (work / "wave.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(work / "wave.txt", ["v(y)"])


def _disable_waves(held, end_share):
    time = np.linspace(0, 2e-9, 201)
    current = np.where(time < 1e-9, held, held * end_share)
    return {"time": time, "v(a_h)": np.where(time < 1e-9, 0.0, 1.2), "i(vclamp_h)": current}


@pytest.mark.parametrize("held, fails", [(1.01e-7, False), (0.99e-7, True)])
def test_disable_needs_a_current_to_turn_off(held, fails):
    grid = kit.read_grid(FIXTURES / "sg13g2_stdcell_header.lib")
    job = SimpleNamespace(kit=SimpleNamespace(grid=grid), corner=SimpleNamespace(vdd=1.2))
    event = {e.label(): e for e in arcs.events(half_c())}["A_rise_B0"]
    result = runner.EventResult(event)
    if fails:
        with pytest.raises(runner.JobError, match="carries only"):
            runner._disable(job, event, 0, 0.5e-9, _disable_waves(held, 0.0), result)
    else:
        assert runner._disable(job, event, 0, 0.5e-9, _disable_waves(held, 0.0), result)
        assert result.delay[(0, 2)] == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("end_share, settled", [(0.099, True), (0.101, False)])
def test_disable_current_must_fall_below_a_tenth(end_share, settled):
    grid = kit.read_grid(FIXTURES / "sg13g2_stdcell_header.lib")
    job = SimpleNamespace(kit=SimpleNamespace(grid=grid), corner=SimpleNamespace(vdd=1.2))
    event = {e.label(): e for e in arcs.events(half_c())}["A_rise_B0"]
    waves = _disable_waves(1e-5, end_share)
    assert runner._disable(job, event, 0, 0.5e-9, waves, runner.EventResult(event)) is settled


# choices between side states

def _result(delay):
    event = arcs.events(half_c())[0]
    return runner.EventResult(event, delay={(0, 0): delay})


def test_slowest_side_state_is_taken_in_either_order():
    slow, fast = _result(0.3), _result(0.1)
    assert library.slowest([slow, fast], (0, 0)) is slow
    assert library.slowest([fast, slow], (0, 0)) is slow


def test_capacitance_figures_in_either_order():
    assert library.capacitance_figures([0.001, 0.003], "A") == pytest.approx((0.001, 0.002, 0.003))
    assert library.capacitance_figures([0.003, 0.001], "A") == pytest.approx((0.001, 0.002, 0.003))
    with pytest.raises(library.LibraryError):
        library.capacitance_figures([0.001, 0.0], "A")
    with pytest.raises(library.LibraryError):
        library.capacitance_figures([], "A")


def test_pair_shares_its_energy():
    assert library.energy_share("CLK", {"CLK_N": "CLK"}) == 0.5
    assert library.energy_share("CLK_N", {"CLK_N": "CLK"}) == 0.5
    assert library.energy_share("A", {"CLK_N": "CLK"}) == 1.0


# area

def test_area_from_lef():
    assert library.lef_area(CASES / "characterise_half_c.lef", "uguisu_half_c_1") == pytest.approx(7.2576)


@pytest.mark.parametrize("case", ["characterise_two_sizes.lef", "characterise_garbled_size.lef", "no_such.lef"])
def test_garbled_lef_fails(case):
    with pytest.raises(library.LibraryError):
        library.lef_area(CASES / case, "uguisu_half_c_1")


def test_area_is_given_only_while_no_lef_exists():
    cell = half_c()
    assert run.cell_area(ROOT, cell, {}) == pytest.approx(7.2576)
    with pytest.raises(run.RunError, match="has one"):
        run.cell_area(ROOT, cell, {cell.name: 7.0})
    missing = dataclasses.replace(cell, lefs=("tests/cases/no_such.lef",))
    assert run.cell_area(ROOT, missing, {cell.name: 7.0}) == 7.0
    with pytest.raises(run.RunError, match="no LEF"):
        run.cell_area(ROOT, missing, {})
    with pytest.raises(run.RunError, match="not positive"):
        run.cell_area(ROOT, missing, {cell.name: 0.0})


# netlists and workers

@pytest.mark.parametrize("case, word", [("characterise_unclosed.spice", "never closed"),
                                        ("characterise_swapped_ports.spice", "ports"),
                                        ("characterise_no_devices.spice", "no transistor")])
def test_garbled_netlist_fails(case, word):
    with pytest.raises(run.RunError, match=word):
        run.check_netlist(CASES / case, half_c())


def test_missing_extracted_netlist_fails(work):
    with pytest.raises(run.RunError, match="signoff extract"):
        run.netlist_path(work, half_c(), "extracted")


def test_extracted_netlist_older_than_layout_fails(work):
    netlist = work / "build/extracted/uguisu_half_c_1.spice"
    layout = work / "build/gds/uguisu_half_c_1.gds"
    for path in (netlist, layout):
        path.parent.mkdir(parents=True)
        path.write_text("")
    os.utime(netlist, (1_000_000, 1_000_000))
    os.utime(layout, (1_000_001, 1_000_001))
    with pytest.raises(run.RunError, match="older"):
        run.netlist_path(work, half_c(), "extracted")
    os.utime(netlist, (1_000_002, 1_000_002))
    assert run.netlist_path(work, half_c(), "extracted") == netlist


@pytest.mark.parametrize("workers", [0, 3])
def test_workers_outside_the_usable_cpus_fail(monkeypatch, workers):
    monkeypatch.setattr(run.os, "sched_getaffinity", lambda pid: {0, 1})
    lib = read_case("characterise_config.toml")
    with pytest.raises(run.RunError, match=f"{workers} workers asked for; this process may use 1 to 2 CPUs"):
        run.characterise(None, lib, ROOT, source="schematic", workers=workers)


def test_a_run_takes_a_worker_on_each_usable_cpu(monkeypatch):
    monkeypatch.setattr(run.os, "sched_getaffinity", lambda pid: {0, 1})
    started = []

    class Pool(run.ThreadPoolExecutor):
        def __init__(self, max_workers):
            started.append(max_workers)
            super().__init__(max_workers=max_workers)

    monkeypatch.setattr(run, "ThreadPoolExecutor", Pool)
    run._scheduled([], run.worker_count(), {})
    run._scheduled([], run.worker_count(1), {})
    assert started == [2, 1]


def test_the_command_refuses_no_workers(capsys):
    assert main(["tests/cases/characterise_config.toml", "--workers", "0"]) == 1
    assert "0 workers asked for" in capsys.readouterr().err


# the command

def _project(folder, netlist=None):
    """A copy of the project's inputs under FOLDER, with its own extracted netlist."""
    shutil.copytree(CASES, folder / "tests/cases")
    shutil.copytree(ROOT / "cells", folder / "cells")
    if netlist:
        (folder / "build/extracted").mkdir(parents=True)
        shutil.copy(CASES / netlist, folder / "build/extracted/uguisu_half_c_1.spice")


@pytest.mark.parametrize("case, netlist", [("characterise_config.toml", "characterise_unclosed.spice"),
                                           ("characterise_config.toml", None),
                                           ("characterise_no_vdd.toml", "characterise_swapped_ports.spice"),
                                           ("characterise_nokit.toml", "characterise_unclosed.spice")])
def test_failed_run_writes_nothing(work, monkeypatch, capsys, case, netlist):
    _project(work, netlist)
    monkeypatch.chdir(work)
    assert main([f"tests/cases/{case}"]) == 1
    assert capsys.readouterr().err.startswith("characterise: ")
    assert not (work / "build/tests/lib").exists()


def test_schematic_run_writes_liberty(work, monkeypatch):
    _project(work)
    monkeypatch.chdir(work)
    assert main(["tests/cases/characterise_config.toml", "--schematic", "--out", "built"]) == 0
    assert not (work / "build/tests/lib").exists()
    text = (work / "built/uguisu_typ_1p20V_25C.lib").read_text()
    assert text.startswith("/* uguisu_typ_1p20V_25C: written by python -m uguisu.characterise "
                           "tests/cases/characterise_config.toml --schematic --out built, from schematic netlists")
    cell = liberty.parse(text).children("cell", "uguisu_half_c_1")[0]
    assert float(cell.attribute("area")) == pytest.approx(7.2576)
    assert len(cell.children("leakage_power")) == 3
    y = cell.children("pin", "Y")[0]
    assert y.attribute("three_state") == "A & !B"
    kinds = sorted((t.attribute("related_pin"), t.attribute("timing_type"), t.attribute("timing_sense"))
                   for t in y.children("timing"))
    assert kinds == [("A", "three_state_disable", "positive_unate"), ("A", "three_state_enable", "negative_unate"),
                     ("B", "three_state_disable", "negative_unate"), ("B", "three_state_enable", "positive_unate")]
    for pin in ("A", "B"):
        assert 0.0005 < float(cell.children("pin", pin)[0].attribute("capacitance")) < 0.005


def test_a_run_of_some_cells_keeps_their_order_and_refuses_an_unknown_one():
    lib = config.read("tests/cases/library_with_dice.toml", ROOT)
    names = [cell.name for cell in lib.cells]
    chosen = config.only(lib, [names[-1], names[0]])
    assert [cell.name for cell in chosen.cells] == [names[0], names[-1]]
    assert all(place[0] in (names[0], names[-1]) for place in chosen.outside)
    with pytest.raises(config.ConfigError, match="no cell uguisu_nothing_1"):
        config.only(lib, ["uguisu_nothing_1"])


def test_an_input_pin_takes_the_charge_of_its_ramp_less_the_current_it_settles_at():
    # 2 fC over a 30 ps ramp, 5 fC in the 0.5 ns after it, and a leakage of 1 nA throughout
    time = np.linspace(0, 1e-9, 100001)
    current = np.full_like(time, -1e-9)
    current[(time >= 0.1e-9) & (time < 0.13e-9)] -= 2e-15 / 0.03e-9
    current[(time >= 0.13e-9) & (time < 0.63e-9)] -= 5e-15 / 0.5e-9
    ramp_only = runner._window_charge(time, current, 0.1e-9, 0.13e-9, 0.9e-9)
    assert ramp_only == pytest.approx(2e-15, rel=0.01)
    assert runner._window_charge(time, current, 0.1e-9, 0.9e-9) == pytest.approx(7e-15, rel=0.01)
