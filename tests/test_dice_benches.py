import argparse
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from uguisu import netlist
from uguisu.studies import bench, dice_envelope, falling_edge, hold_margin, write

ROOT = Path(__file__).resolve().parents[1]
CELL = "uguisu_dice_acff_1"
VDD = 1.2


def condition(tmp_path):
    return bench.Condition("typ", "tt", VDD, 25, tmp_path / "h.spice", tmp_path / "n.spice", tmp_path)


def cycle_table(ends, columns=None):
    """A written cycle table past the cycle's judged end: every output holds its previous state, then from 5 ns
    on sits at ENDS[(case, pin)] in volts."""
    time = np.linspace(0, 25e-9, 251)
    table = {"time": time}
    for previous, data in write.CASES:
        for pin, sense in bench.cell_facts(CELL)["outputs"].items():
            held = (previous if sense else 1 - previous) * VDD
            final = ends.get(((previous, data), pin), (data if sense else 1 - data) * VDD)
            table[f"v({bench.output_net(pin, f'w{previous}{data}')})"] = np.where(time < 5e-9, held, final)
    if columns is not None:
        table = {k: v for k, v in table.items() if k in columns or k == "time"}
    return table


def judge(monkeypatch, tmp_path, table):
    monkeypatch.setattr(bench, "run", lambda folder, text, files, kit_facts=None: {"cycle.txt": table})
    return write.failures(CELL, condition(tmp_path), write.Cycle(1e-9, 1e-9), tmp_path / "w", 0.03e-9, object())


def test_the_write_deck_joins_both_outputs_and_sets_eight_storage_nodes(tmp_path):
    text, _ = write.cycle_deck(CELL, condition(tmp_path), write.Cycle(1e-9, 1e-9), 0.03e-9)
    instance = next(line for line in text.splitlines() if line.startswith("xw10 "))
    assert instance.split() == ["xw10", "clk", "d_w10", "q_w10", "q_n_w10", "vdd", "0", CELL]
    ic = next(line for line in text.splitlines() if line.startswith(".ic"))
    assert ic.count("v(xw10.") == 8 and "v(xw10.sn_u)=0" in ic and "v(xw10.mn_l)=1.2" in ic


def test_every_output_right_is_no_failure(monkeypatch, tmp_path):
    assert judge(monkeypatch, tmp_path, cycle_table({})) == []


@pytest.mark.parametrize("pin", ["Q", "Q_N"])
def test_one_wrong_output_is_a_failure(monkeypatch, tmp_path, pin):
    # Q_N of the case 1 -> 0 must rise; either output stuck at its old value fails the capture
    stuck = VDD if pin == "Q" else 0.0
    assert judge(monkeypatch, tmp_path, cycle_table({((1, 0), pin): stuck})) == [(1, 0)]


def test_an_output_between_the_rails_is_a_failure(monkeypatch, tmp_path):
    assert judge(monkeypatch, tmp_path, cycle_table({((0, 1), "Q_N"): 0.5 * VDD})) == [(0, 1)]


def timed_table(tmp_path, rises_at, falls_at=None):
    """A cycle table to the deck's own end in which Q of case 0 -> 1 reaches VDD at RISES_AT and, with FALLS_AT,
    falls back to 0 there; every other output is right from 5 ns on."""
    _, end = write.cycle_deck(CELL, condition(tmp_path), write.Cycle(1e-9, 1e-9), 0.03e-9)
    table = cycle_table({})
    time = np.linspace(0, end, 2001)
    table = {name: np.interp(time, table["time"], values) if name != "time" else time
             for name, values in table.items()}
    q = np.where(time >= rises_at, VDD, 0.0)
    if falls_at is not None:
        q = np.where(time >= falls_at, 0.0, q)
    table[f"v({bench.output_net('Q', 'w01')})"] = q
    return table, end


# Q is judged SETTLE_S after the last CLK fall and again at the end, SETTLED_S after it
@pytest.mark.parametrize("rises_before_first, wrong", [(True, False), (False, True)])
def test_a_capture_must_stand_at_the_first_judged_time(monkeypatch, tmp_path, rises_before_first, wrong):
    _, end = timed_table(tmp_path, 0.0)
    first = end - write.SETTLED_S + write.SETTLE_S
    table, _ = timed_table(tmp_path, first - 0.1e-9 if rises_before_first else first + 0.1e-9)
    assert judge(monkeypatch, tmp_path, table) == ([(0, 1)] if wrong else [])


@pytest.mark.parametrize("falls_before_end, wrong", [(True, True), (False, False)])
def test_a_capture_that_falls_back_before_the_end_is_a_failure(monkeypatch, tmp_path, falls_before_end, wrong):
    _, end = timed_table(tmp_path, 0.0)
    table, _ = timed_table(tmp_path, 5e-9, end - 0.1e-9 if falls_before_end else None)
    assert judge(monkeypatch, tmp_path, table) == ([(0, 1)] if wrong else [])


def test_a_missing_output_vector_fails(monkeypatch, tmp_path):
    table = cycle_table({}, columns=[f"v({bench.output_net('Q', f'w{p}{d}')})" for p, d in write.CASES])
    with pytest.raises(bench.BenchError):
        judge(monkeypatch, tmp_path, table)


def test_a_stored_state_that_did_not_take_fails(monkeypatch, tmp_path):
    table = cycle_table({})
    table["v(q_n_w01)"] = np.full_like(table["time"], 0.0)
    with pytest.raises(bench.BenchError):
        judge(monkeypatch, tmp_path, table)


def test_loaded_schematic_puts_one_capacitor_on_each_storage_node(tmp_path):
    text = (ROOT / "cells" / f"{CELL}.spice").read_text()
    path = dice_envelope.loaded_schematic(text, CELL, 1e-15, tmp_path / "loaded.spice")
    subcircuits = netlist.read_subcircuits(path.read_text())
    loads = [words for words in subcircuits[CELL][1] if words[0].startswith("cstore_")]
    assert sorted(words[1] for words in loads) == netlist.storage_nodes(netlist.read_subcircuits(text), CELL)
    assert all(words[2] == "VSS" and words[3] == "1e-15" for words in loads)


def test_loaded_schematic_refuses_a_netlist_without_the_cell(tmp_path):
    text = (ROOT / "cells/uguisu_acff_1.spice").read_text()
    with pytest.raises((bench.BenchError, netlist.NetlistError)):
        dice_envelope.loaded_schematic(text, CELL, 1e-15, tmp_path / "loaded.spice")


@pytest.mark.parametrize("threshold, expected", [(1.12, 1.12), (1.119, 1.12), (1.44, 1.44), (1.441, None)])
def test_least_supply_steps_up_to_the_highest(monkeypatch, tmp_path, threshold, expected):
    tried = []

    def failures(cell, condition, cycle, folder, ramp, kit_facts):
        tried.append(condition.vdd)
        return [] if condition.vdd >= threshold - 1e-9 else [(0, 1)]
    monkeypatch.setattr(write, "failures", failures)
    monkeypatch.setattr(dice_envelope.acff_sizing, "header", lambda folder, kit_facts, process, vdd, temp: folder)
    found = dice_envelope.least_supply(("ss", 1.08, -40), tmp_path / "n.spice", tmp_path, object(), 0.03e-9)
    assert found == expected
    assert tried[0] == pytest.approx(1.10) and all(b - a == pytest.approx(0.02) for a, b in zip(tried, tried[1:]))


def test_hold_margin_forces_a_node_and_its_twin_with_one_sweep(tmp_path):
    found = hold_margin.cases(CELL)
    assert len(found) == 2 * 2 * 2 * 2
    text = hold_margin.margin_deck(CELL, condition(tmp_path), found)
    tag = next(tag for tag, _, _, _, node in found if node == "MN_u")
    forces = [line.split() for line in text.splitlines() if line.startswith("rforce") and f"_{tag} " in line]
    assert sorted(words[2] for words in forces) == [f"x{tag}.mn_l", f"x{tag}.mn_u"]
    assert {words[1] for words in forces} == {f"force_{tag}"}
    assert sum(line.startswith("alter rforce") for line in text.splitlines()) == 2 * len(found)


def test_hold_margin_reads_the_lower_copy_output_on_its_own_net():
    assert hold_margin.reader_net(CELL, "Q_N", "c0q1d0s_u") == "q_n_c0q1d0s_u"
    assert hold_margin.reader_net(CELL, "S_l", "c0q1d0s_u") == "xc0q1d0s_u.s_l"
    assert hold_margin.forced_nodes("uguisu_acff_1", "M") == ("M",)


@pytest.mark.parametrize("pin", ["Q", "Q_N"])
def test_a_race_on_either_output_counts(monkeypatch, tmp_path, pin):
    kit_facts = SimpleNamespace(grid=None)
    monkeypatch.setattr(bench, "ramp_time", lambda grid, transition, edge: 0.5e-9)
    monkeypatch.setattr(bench, "fastest_ramp", lambda grid, edge: 0.03e-9)
    _, tags, end = falling_edge.race_deck(CELL, condition(tmp_path), 0.5e-9, 0.03e-9)
    time = np.linspace(0, end, 50)

    def run(folder, text, files, kit_facts=None):
        table = {"time": time}
        for tag, stored in tags:
            for name in bench.cell_facts(CELL)["outputs"]:
                value = bench.output_value(CELL, name, stored) * VDD
                wave = np.full_like(time, value)
                if tag == tags[3][0] and name == pin:
                    wave[20:25] = VDD - value
                table[f"v({bench.output_net(name, tag)})"] = wave
        return {"race.txt": table}
    monkeypatch.setattr(bench, "run", run)
    assert falling_edge.races(CELL, condition(tmp_path), 0.5e-9, tmp_path / "r", kit_facts) == 1


def test_resized_changes_both_copies_of_a_device_only():
    text = (ROOT / "cells" / f"{CELL}.spice").read_text()
    changed = dice_envelope.resized(text, CELL, {"XSFP": (0.3, 0.25)})
    devices = {d.name: d for d in netlist.transistors(netlist.read_subcircuits(changed), CELL)}
    before = {d.name: d for d in netlist.transistors(netlist.read_subcircuits(text), CELL)}
    assert (devices["XSFP_u"].w, devices["XSFP_u"].l) == (0.3, 0.25) == (devices["XSFP_l"].w, devices["XSFP_l"].l)
    assert {k: v for k, v in devices.items() if not k.startswith("XSFP")} == \
        {k: v for k, v in before.items() if not k.startswith("XSFP")}


def test_resized_refuses_an_unknown_device():
    text = (ROOT / "cells" / f"{CELL}.spice").read_text()
    with pytest.raises(bench.BenchError):
        dice_envelope.resized(text, CELL, {"XNOPE": (0.3, 0.25)})


@pytest.mark.parametrize("text", ["XSFP", "XSFP=0.3", "XSFP=0.3/x", "XSFP=0/0.13", "=0.3/0.13"])
def test_a_garbled_size_is_refused(text):
    with pytest.raises(argparse.ArgumentTypeError):
        dice_envelope.size(text)


def delay_table(q_rise=0.3e-9, q_fall=0.5e-9, n_rise=0.2e-9, n_fall=0.4e-9, drop=None):
    rises = (2e-9, 12e-9)
    time = np.linspace(0, 20e-9, 20001)
    clock = np.zeros_like(time)
    for edge in rises:
        clock[(time >= edge) & (time < edge + 5e-9)] = VDD
    q = np.where(time < rises[0] + q_rise, 0, np.where(time < rises[1] + q_fall, VDD, 0))
    q_n = np.where(time < rises[0] + n_fall, VDD, np.where(time < rises[1] + n_rise, 0, VDD))
    table = {"time": time, "v(clk)": clock, "v(q_t)": q.astype(float), "v(q_n_t)": q_n.astype(float)}
    if drop:
        del table[drop]
    return table, rises


def test_delays_take_each_output_edge_from_its_own_clock_edge():
    table, rises = delay_table()
    found = dice_envelope.delays(table, rises, VDD)
    expected = {("Q", "rise"): 0.3e-9, ("Q", "fall"): 0.5e-9, ("Q_N", "rise"): 0.2e-9, ("Q_N", "fall"): 0.4e-9}
    assert found == {key: pytest.approx(value, abs=2e-12) for key, value in expected.items()}


@pytest.mark.parametrize("drop", ["v(q_n_t)", "v(clk)"])
def test_delays_refuse_a_missing_vector(drop):
    table, rises = delay_table(drop=drop)
    with pytest.raises(bench.BenchError):
        dice_envelope.delays(table, rises, VDD)


@pytest.mark.parametrize("late, fails", [(4.9e-9, False), (5.1e-9, True)])
def test_a_delay_past_the_clock_high_half_fails(late, fails):
    table, rises = delay_table(q_fall=late)
    if fails:
        with pytest.raises(bench.BenchError):
            dice_envelope.delays(table, rises, VDD)
    else:
        assert dice_envelope.delays(table, rises, VDD)[("Q", "fall")] == pytest.approx(late, abs=2e-12)


def test_an_output_that_never_switches_fails():
    table, rises = delay_table()
    table["v(q_t)"] = np.zeros_like(table["time"])
    with pytest.raises(bench.BenchError):
        dice_envelope.delays(table, rises, VDD)
