import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from uguisu.studies import bench, falling_edge, hold_margin, write

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/benches"


def environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
              "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "-40", "SIGNOFF_CORNER": "sf_1p08V_m40C",
              "SIGNOFF_PROCESS": "sf"}
    values.update(changes)
    return {k: v for k, v in values.items() if v is not None}


def test_condition_reads_signoff_environment(tmp_path):
    condition = bench.condition(environment(tmp_path))
    assert (condition.vdd, condition.temp, condition.process) == (1.08, -40.0, "sf")


@pytest.mark.parametrize("changes", [{"SIGNOFF_NETLIST": None}, {"SIGNOFF_VDD": "1,08"}, {"SIGNOFF_TEMP": "cold"},
                                     {"SIGNOFF_VDD": "2.5"}, {"SIGNOFF_HEADER": "no_such_header.spice"}])
def test_condition_refuses_missing_or_garbled_environment(tmp_path, changes):
    with pytest.raises(bench.BenchError):
        bench.condition(environment(tmp_path, **changes))


def library_folder(tmp_path, *names):
    (tmp_path / "lib").mkdir()
    for i, name in enumerate(names):
        shutil.copy(CASES / name, tmp_path / "lib" / f"uguisu_{i}.lib")
    return tmp_path


def point(tmp_path, corner, vdd, temp):
    return bench.condition(environment(tmp_path, SIGNOFF_CORNER=corner, SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp)))


@pytest.mark.parametrize("names", [("slow_library.lib", "cold_library.lib"), ("cold_library.lib", "slow_library.lib")])
def test_pulses_off_a_liberty_corner_are_the_longest_of_each_level(tmp_path, names):
    root = library_folder(tmp_path, "typical_library.lib", *names)
    pulses, reason = bench.cell_pulses(root, point(tmp_path, "sf_1p08V_m40C", 1.08, -40), "uguisu_acff_1")
    # the high pulse comes from the slow file and the low pulse from the cold one
    assert reason is None
    assert pulses == {"high": pytest.approx(0.25e-9), "low": pytest.approx(0.9e-9)}


@pytest.mark.parametrize("corner, temp, pulses", [("cold_1p08V_m40C", -40, (0.9e-9, 0.2e-9)),
                                                   ("slow_1p08V_125C", 125, (0.3e-9, 0.25e-9))])
def test_pulses_at_a_liberty_corner_are_its_own_file_among_files_of_one_supply(tmp_path, corner, temp, pulses):
    root = library_folder(tmp_path, "slow_library.lib", "cold_library.lib", "typical_library.lib")
    found, _ = bench.cell_pulses(root, point(tmp_path, corner, 1.08, temp), "uguisu_acff_1")
    assert (found["low"], found["high"]) == (pytest.approx(pulses[0]), pytest.approx(pulses[1]))


def test_a_liberty_corner_away_from_its_temperature_takes_every_file(tmp_path):
    root = library_folder(tmp_path, "slow_library.lib", "cold_library.lib")
    found, _ = bench.cell_pulses(root, point(tmp_path, "slow_1p08V_125C", 1.08, -40), "uguisu_acff_1")
    assert found["low"] == pytest.approx(0.9e-9)


@pytest.mark.parametrize("corner, temp", [("cold_1p08V_m40C", -40), ("sf_1p08V_m40C", -40)])
def test_a_cell_missing_from_a_file_that_must_hold_it_has_no_pulse(tmp_path, corner, temp):
    root = library_folder(tmp_path, "slow_library.lib", "other_cell_library.lib")
    shutil.copy(CASES / "other_cell_library.lib", root / "lib" / "uguisu_1.lib")
    text = (root / "lib" / "uguisu_1.lib").read_text()
    (root / "lib" / "uguisu_1.lib").write_text(text.replace("nom_temperature : 125", "nom_temperature : -40")
                                               .replace("slow_1p08V_125C", "cold_1p08V_m40C"))
    pulses, reason = bench.cell_pulses(root, point(tmp_path, corner, 1.08, temp), "uguisu_acff_1")
    assert pulses is None and "uguisu_1.lib" in reason
    transition, reason = bench.clock_transition(root, point(tmp_path, corner, 1.08, temp), "uguisu_acff_1")
    assert transition is None and "uguisu_1.lib" in reason


@pytest.mark.parametrize("names", [("slow_library.lib", "no_low_pulse.lib"), ("garbled_pulse.lib",),
                                   ("unclosed.lib",), ()])
def test_pulses_refuse_a_missing_or_garbled_library(tmp_path, names):
    with pytest.raises(bench.BenchError):
        bench.cell_pulses(library_folder(tmp_path, *names), point(tmp_path, "sf_1p08V_m40C", 1.08, -40),
                          "uguisu_acff_1")


def test_two_files_for_one_corner_fail(tmp_path):
    root = library_folder(tmp_path, "slow_library.lib", "slow_library.lib")
    with pytest.raises(bench.BenchError):
        bench.cell_pulses(root, point(tmp_path, "slow_1p08V_125C", 1.08, 125), "uguisu_acff_1")


def test_a_corner_file_at_another_supply_fails(tmp_path):
    root = library_folder(tmp_path, "slow_library.lib")
    with pytest.raises(bench.BenchError):
        bench.cell_pulses(root, point(tmp_path, "slow_1p08V_125C", 1.2, 125), "uguisu_acff_1")


def test_a_cell_without_a_pulse_fails_its_own_row_only(tmp_path, monkeypatch, capsys):
    root = library_folder(tmp_path, "slow_library.lib")
    monkeypatch.chdir(root)
    for name, value in environment(tmp_path, SIGNOFF_CORNER="slow_1p08V_125C", SIGNOFF_TEMP="125").items():
        monkeypatch.setenv(name, value)
    monkeypatch.setitem(bench.CELLS, "uguisu_other_1", {**bench.CELLS["uguisu_acff_1"], "figure": "other"})
    monkeypatch.setattr(bench, "kit", lambda: SimpleNamespace(grid=None))
    monkeypatch.setattr(bench, "fastest_ramp", lambda grid, edge: 0.031e-9)
    applied = []

    def failures(cell, condition, cycle, folder, ramp, kit_facts):
        applied.append((cell, cycle))
        return []
    monkeypatch.setattr(write, "failures", failures)
    assert write.main(["uguisu_other_1", "uguisu_acff_1"]) == 0
    printed = capsys.readouterr()
    assert "acff_failures = 0" in printed.out
    assert "other_failures" not in printed.out and "uguisu_other_1 has no pulse" in printed.err
    # one transient for each cell and point, at the promised pulses; the least-pulse search is not run in CI
    assert applied == [("uguisu_acff_1", write.Cycle(pytest.approx(0.3e-9), pytest.approx(0.25e-9)))]
    assert "least" not in printed.out


def test_shortest_pulses_are_the_least_table_values():
    pulses = bench.shortest_pulses(CASES / "slow_library.lib", "uguisu_acff_1")
    assert pulses["high"] == pytest.approx(0.25e-9)
    assert pulses["low"] == pytest.approx(0.3e-9)


@pytest.mark.parametrize("name, cell", [("no_low_pulse.lib", "uguisu_acff_1"), ("garbled_pulse.lib", "uguisu_acff_1"),
                                        ("slow_library.lib", "uguisu_dice_acff_1")])
def test_shortest_pulses_refuse_missing_or_garbled_tables(name, cell):
    with pytest.raises(bench.BenchError):
        bench.shortest_pulses(CASES / name, cell)


def test_clock_max_transition():
    assert bench.clock_max_transition(CASES / "slow_library.lib", "uguisu_acff_1") == pytest.approx(0.5e-9)


@pytest.mark.parametrize("name", ["no_max_transition.lib", "negative_max_transition.lib"])
def test_clock_max_transition_must_be_stated_and_positive(name):
    with pytest.raises(bench.BenchError):
        bench.clock_max_transition(CASES / name, "uguisu_acff_1")


@pytest.mark.parametrize("value, expected", [(0.9 * 1.2 + 1e-6, 1), (0.9 * 1.2 - 1e-6, None),
                                             (0.1 * 1.2 - 1e-6, 0), (0.1 * 1.2 + 1e-6, None)])
def test_level_just_past_each_limit(value, expected):
    assert bench.level(value, 1.2) == expected


def test_pwl_times_must_rise():
    with pytest.raises(bench.BenchError):
        bench.pwl([(0, 0), (1e-9, 1), (1e-9, 0)])


def test_instance_needs_every_port():
    with pytest.raises(bench.BenchError):
        bench.instance("uguisu_acff_1", "a", {"CLK": "clk", "D": "d", "VDD": "vdd"})


@pytest.mark.parametrize("text", ["", "time v(q)\n1e-9 abc\n", "time v(q)\n1e-9 0.1 0.2\n"])
def test_read_table_refuses_garbled_output(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_table(path)


@pytest.mark.parametrize("threshold", [0.333e-9, 7.7e-9])
def test_least_pulse_brackets_the_threshold(threshold):
    found = write.least_pulse(lambda pulse: pulse >= threshold, 0.03e-9)
    grid = [g * write.NS for g in write.PULSE_GRID_S]
    above = min(g for g in grid if g >= threshold)
    below = max([g for g in grid if g < threshold], default=0.03e-9)
    assert threshold <= found <= threshold + (above - below) / 2 ** write.BISECTIONS


def test_least_pulse_never_goes_below_the_ramp():
    assert write.least_pulse(lambda pulse: True, 0.03e-9) >= 0.03e-9


def test_least_pulse_past_the_grid_is_none():
    assert write.least_pulse(lambda pulse: pulse >= 21e-9, 0.03e-9) is None


@pytest.mark.parametrize("forced, output, expected", [
    ([1.2, 0.8, 0.4, 0.0], [0.0, 0.2, 0.6, 1.2], 0.5),
    ([0.0, 0.4, 0.8, 1.2], [1.2, 1.0, 0.2, 0.0], 0.6),
])
def test_trip_in_either_sweep_direction(forced, output, expected):
    assert hold_margin.trip(forced, output) == pytest.approx(expected)


def test_trip_that_never_comes_is_none():
    assert hold_margin.trip([1.2, 0.6, 0.0], [0.0, 0.1, -0.1]) is None


def case_tables(held_value, swept_output):
    found = [("c1q1d0m", 1, 0, {"M": 1, "MN": 0, "S": 0, "SN": 1}, "M")]
    held = {"v(xc1q1d0m.m)": np.array([held_value])}
    swept = {"v(xc1q1d0m.m)": np.linspace(1.2, 0.0, 7), "v(xc1q1d0m.mn)": np.array(swept_output)}
    return found, held, swept


def test_margins_of_a_held_node():
    condition = bench.Condition("c", "tt", 1.2, 25, Path("h"), Path("n"), Path("f"))
    found, held, swept = case_tables(1.19, [0.0, 0.0, 0.1, 0.3, 1.0, 1.2, 1.2])
    result = hold_margin.margins("uguisu_acff_1", condition, held, swept, found)
    # MN meets M a third of the way from the 0.6 V point to the 0.4 V point
    assert result[("c1q1d0m", "M", "MN")] == pytest.approx(1.19 - (0.6 - 0.2 / 3))


@pytest.mark.parametrize("held_value, swept_output", [(0.5, [0.0] * 7), (1.19, [0.0] * 7)])
def test_margins_refuse_a_state_that_did_not_hold_or_never_trips(held_value, swept_output):
    condition = bench.Condition("c", "tt", 1.2, 25, Path("h"), Path("n"), Path("f"))
    found, held, swept = case_tables(held_value, swept_output)
    with pytest.raises(bench.BenchError):
        hold_margin.margins("uguisu_acff_1", condition, held, swept, found)


def test_hold_margin_cases_cover_both_levels_values_and_data():
    found = hold_margin.cases("uguisu_acff_1")
    assert len(found) == 16
    open_master = [values for _, clock, data, values, _ in found if clock == 0]
    assert all(values["M"] == 1 - data and values["MN"] == data
               for values, (_, _, data, _, _) in zip(open_master, [f for f in found if f[1] == 0]))


@pytest.mark.parametrize("q, stored, expected", [
    ([1.2, 1.2, 1.19], 1, False), ([1.2, 0.5, 1.19], 1, True), ([1.2, 1.2, 0.7], 1, True),
    ([0.0, 0.0, 0.01], 0, False), ([0.0, 0.7, 0.01], 0, True), ([0.0, 0.0, 0.5], 0, True),
])
def test_disturbed(q, stored, expected):
    assert falling_edge.disturbed(q, stored, 1.2) is expected


def test_unknown_cell_fails():
    with pytest.raises(bench.BenchError):
        bench.cell_facts("uguisu_nokit_1")
