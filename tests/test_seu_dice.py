import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from uguisu.studies import acff_sizing, bench, seu_dice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/seu"
# the tables of CASES with the arming vector that the deck writes at the stated strike, 0 before and 1 from
# 1.05 ns, added as the last column
ARMED = CASES / "armed"
DICE = "uguisu_dice_acff_1"
ACFF = "uguisu_acff_1"
# the case of every recorded table: M_u struck while the master holds Q = 1, D opposite
STRUCK = seu_dice.Case("M_u", 1, 0, 20)
VDD = 1.2


def table(name):
    return bench.read_table(ARMED / name)


def judged(name, early_stop=True):
    return seu_dice.judge(DICE, STRUCK, table(name), VDD, early_stop)


# the judge

def test_a_run_settled_just_before_arming_stops_at_the_arming_time():
    verdict = judged("settles_before_arming.txt")
    assert (verdict.upset, verdict.stop) == (False, "recovered")
    assert verdict.judged_s == pytest.approx(seu_dice.ARM_S)
    # M_u crosses 0.12 V between 0.6 V at 1.0 ns and 0.05 V at 1.049 ns
    assert verdict.recovery_s == pytest.approx(1.0e-9 + 0.48 / 0.55 * 0.049e-9 - seu_dice.STRIKE_S)


def test_a_run_settled_just_after_arming_stops_where_it_settles():
    verdict = judged("settles_after_arming.txt")
    assert (verdict.upset, verdict.stop) == (False, "recovered")
    assert verdict.judged_s == pytest.approx(1.051e-9)
    assert verdict.recovery_s == pytest.approx(1.0505e-9 - seu_dice.STRIKE_S)


def test_a_node_near_the_wrong_rail_at_arming_that_recovers_later_is_no_upset():
    verdict = judged("wrong_rail_at_arming.txt")
    assert (verdict.upset, verdict.stop) == (False, "recovered")
    assert verdict.judged_s == pytest.approx(2.2e-9)


def test_a_struck_latch_at_its_flipped_rails_stops_as_an_upset():
    verdict = judged("flipped.txt")
    assert (verdict.upset, verdict.stop, verdict.recovery_s) == (True, "upset", None)


def test_a_struck_latch_just_short_of_its_flipped_rails_is_not_stopped():
    verdict = judged("nearly_flipped.txt")
    assert (verdict.upset, verdict.stop) == (True, "upset")
    assert verdict.judged_s == pytest.approx(1.3e-9)


def test_copies_that_disagree_at_the_end_are_an_upset():
    verdict = judged("disagreeing.txt")
    assert (verdict.upset, verdict.stop) == (True, "end")


def test_a_state_lost_before_the_strike_is_an_upset_that_says_so():
    verdict = judged("not_held.txt")
    assert (verdict.upset, verdict.held) == (True, False)
    assert judged("disagreeing.txt").held
    condition = bench.Condition("tt", "tt", VDD, 25, None, None, None)
    assert "not held before the strike" in seu_dice.upset_lines([(STRUCK, verdict)], condition)[0]


def test_a_settled_run_judged_without_early_stop_is_judged_at_the_end():
    with pytest.raises(bench.BenchError, match="before"):
        judged("settles_before_arming.txt", early_stop=False)
    assert judged("disagreeing.txt", early_stop=False).upset


@pytest.mark.parametrize("name, message", [
    ("unsettled_short.txt", "before"),
    ("ends_just_short.txt", "before"),
    ("flag_without_settling.txt", "disagree"),
    ("past_its_settling.txt", "not where it settled"),
    ("no_q_n.txt", "no vector"),
    ("not_finite.txt", "not finite"),
])
def test_a_run_without_a_verdict_fails(name, message):
    with pytest.raises(bench.BenchError, match=message):
        judged(name)


@pytest.mark.parametrize("name", ["garbled.txt", "empty.txt"])
def test_a_garbled_or_empty_table_fails(name):
    with pytest.raises(bench.BenchError):
        judged(name)


def test_settling_band_is_ten_percent_of_the_supply():
    rows = table("settles_after_arming.txt")
    # 0.13 V is just outside the band at the arming time and 0.11 V just inside one point later
    assert rows["v(xdut.m_u)"][-2] == pytest.approx(0.1 * VDD + 0.01)
    assert rows["v(xdut.m_u)"][-1] == pytest.approx(0.1 * VDD - 0.01)


# the arming vector

# verdicts of the judge that took the arming from the written time, on the tables of CASES, and where it
# failed the start of its message
EARLIER = {
    "disagreeing.txt": (seu_dice.Verdict(True, "end", 1.0005e-06, None, True),) * 2,
    "empty.txt": ("holds no data",) * 2,
    "ends_just_short.txt": ("the run ended at 1e-06 s, before",) * 2,
    "flag_without_settling.txt": ("the flag source and the judge disagree", "the run ended at 1.05e-09 s, before"),
    "flipped.txt": (seu_dice.Verdict(True, "upset", 1.2e-09, None, True), "the run ended at 1.2e-09 s, before"),
    "garbled.txt": ("a row is not numeric",) * 2,
    "nearly_flipped.txt": (seu_dice.Verdict(True, "upset", 1.3e-09, None, True),
                           "the run ended at 1.3e-09 s, before"),
    "no_q_n.txt": ("no vector v(q_n)",) * 2,
    "not_finite.txt": ("M_u is not finite",) * 2,
    "not_held.txt": (seu_dice.Verdict(True, "end", 1.0005e-06, None, False),) * 2,
    "past_its_settling.txt": ("the run ended at 1.15e-09 s, not where it settled (1.05e-09 s)",
                              "the run ended at 1.15e-09 s, before"),
    "settles_after_arming.txt": (seu_dice.Verdict(False, "recovered", 1.051e-09, 5.505e-10, True),
                                 "the run ended at 1.051e-09 s, before"),
    "settles_before_arming.txt": (seu_dice.Verdict(False, "recovered", 1.05e-09, 5.427636363636364e-10, True),
                                  "the run ended at 1.05e-09 s, before"),
    "unsettled_short.txt": ("the run ended at 5e-07 s, before",) * 2,
    "wrong_rail_at_arming.txt": (seu_dice.Verdict(False, "recovered", 2.2e-09, 1.6745454545454546e-09, True),
                                 "the run ended at 2.2e-09 s, before"),
}


def test_every_table_of_the_cases_is_re_recorded_with_its_arming():
    assert sorted(path.name for path in CASES.glob("*.txt")) == sorted(EARLIER)
    for name in EARLIER:
        earlier = (CASES / name).read_text().splitlines()
        lines = (ARMED / name).read_text().splitlines()
        assert len(lines) == len(earlier) and all(line.startswith(old) for line, old in zip(lines, earlier))
        if earlier:
            assert lines[0].split()[-1] == "v(arm)"
            assert [line.split()[-1] for line in lines[1:]] == [
                "1.0000000000e+00" if float(line.split()[0]) >= 1.05e-9 else "0.0000000000e+00"
                for line in lines[1:]]


@pytest.mark.parametrize("early_stop", [True, False])
@pytest.mark.parametrize("name", sorted(EARLIER))
def test_the_re_recorded_tables_keep_their_verdicts(name, early_stop):
    expected = EARLIER[name][0 if early_stop else 1]
    if isinstance(expected, str):
        with pytest.raises(bench.BenchError, match=re.escape(expected)):
            judged(name, early_stop)
    else:
        assert judged(name, early_stop) == expected


# the other four tables fail before the arming is read
@pytest.mark.parametrize("early_stop", [True, False])
@pytest.mark.parametrize("name", sorted(set(EARLIER) - {"empty.txt", "garbled.txt", "no_q_n.txt",
                                                        "not_finite.txt"}))
def test_a_table_without_the_arming_vector_fails(name, early_stop):
    with pytest.raises(bench.BenchError, match=re.escape("no vector v(arm)")):
        seu_dice.judge(DICE, STRUCK, bench.read_table(CASES / name), VDD, early_stop)


@pytest.mark.parametrize("name, message", [
    ("arming_half.txt", "not 0 or 1"),
    ("arming_not_finite.txt", "not 0 or 1"),
    ("arming_falls_back.txt", "falls back"),
    ("arming_garbled.txt", "not numeric"),
])
def test_a_garbled_arming_vector_fails(name, message):
    with pytest.raises(bench.BenchError, match=message):
        judged(name)


def settled(*rows):
    """The re-recorded settles_before_arming.txt up to 1 ns, then ROWS of (time, arming, flag) at its
    settled levels."""
    base = table("settles_before_arming.txt")
    built = {name: list(values[:4]) for name, values in base.items()}
    for stamp, arming, flag in rows:
        for name, values in base.items():
            built[name].append(values[-1])
        built["time"][-1], built["v(arm)"][-1], built["v(flag)"][-1] = stamp, arming, flag
    return {name: np.array(values) for name, values in built.items()}


THRESHOLD_S = seu_dice.ARM_S - seu_dice.ARM_EARLY_S


@pytest.mark.parametrize("rows, judged_s", [
    # at the threshold the written time cannot tell, and the vector decides in both ways
    ([(THRESHOLD_S, 1, 1)], THRESHOLD_S),
    ([(THRESHOLD_S, 0, 0), (seu_dice.ARM_S, 1, 1)], seu_dice.ARM_S),
    ([(THRESHOLD_S * (1 - 0.5e-9), 1, 1)], THRESHOLD_S * (1 - 0.5e-9)),
    ([(THRESHOLD_S * (1 + 0.5e-9), 0, 0), (seu_dice.ARM_S, 1, 1)], seu_dice.ARM_S),
    ([(seu_dice.ARM_S, 1 - 0.5e-6, 1)], seu_dice.ARM_S),
    # just past each limit
    ([(THRESHOLD_S * (1 - 2e-9), 1, 1)], None),
    ([(THRESHOLD_S * (1 + 2e-9), 0, 0), (seu_dice.ARM_S, 1, 1)], None),
    ([(seu_dice.ARM_S, 1 - 2e-6, 1)], None),
    ([(THRESHOLD_S * 0.99, 2e-6, 0), (seu_dice.ARM_S, 1, 1)], None),
])
def test_the_arming_is_read_from_its_vector_and_checked_against_the_time(rows, judged_s):
    if judged_s is None:
        with pytest.raises(bench.BenchError, match="arming vector"):
            seu_dice.judge(DICE, STRUCK, settled(*rows), VDD)
    else:
        verdict = seu_dice.judge(DICE, STRUCK, settled(*rows), VDD)
        assert (verdict.stop, verdict.judged_s) == ("recovered", judged_s)


def test_a_table_armed_for_another_strike_fails(monkeypatch):
    monkeypatch.setattr(seu_dice, "ARM_S", 1.55e-9)
    with pytest.raises(bench.BenchError, match="does not step at 1.549999e-09 s"):
        judged("settles_before_arming.txt")


# cases and figures

def test_the_grid_holds_256_cases_each_in_the_phase_where_its_latch_holds():
    found = seu_dice.cases(DICE)
    assert len(found) == 256 == len(set(found))
    assert {seu_dice.clock_level(DICE, case.node) for case in found if case.node.startswith("M")} == {1}
    assert {seu_dice.clock_level(DICE, case.node) for case in found if case.node.startswith("S")} == {0}
    assert max(case.charge_fc for case in found) == 200


def test_the_open_master_follows_d_while_the_slave_holds():
    targets = seu_dice.storage_targets(DICE, seu_dice.Case("S_u", 1, 0, 1))
    assert (targets["S_u"], targets["SN_l"]) == (1, 0)
    assert (targets["M_u"], targets["M_l"], targets["MN_u"], targets["MN_l"]) == (1, 1, 0, 0)
    assert seu_dice.output_targets(DICE, seu_dice.Case("S_u", 1, 0, 1)) == {"Q": 1, "Q_N": 0}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_recovery_max_is_the_longest_of_the_recovered_cases(order):
    times = (2e-9, 7e-9)
    results = [(seu_dice.Case("M_u", 0, 0, 1 + k), seu_dice.Verdict(False, "recovered", 1e-9, times[k]))
               for k in order]
    results.append((seu_dice.Case("M_u", 0, 0, 200), seu_dice.Verdict(True, "upset", 1e-9)))
    found = seu_dice.figures(results)
    assert found == {"single_node_upsets": 1, "sweep_max_fc": 200, "recovery_max_ns": pytest.approx(7.0)}


@pytest.mark.parametrize("late", ["M_u", "MN_u"])
def test_recovery_ends_at_the_latest_crossing_of_the_last_nodes_back(late):
    early = "MN_u" if late == "M_u" else "M_u"
    stamps = np.array([0, 0.5e-9, 0.6e-9, 0.7e-9])
    targets = {"M_u": 0, "MN_u": 1}
    # both nodes come back between 0.6 and 0.7 ns, the late one three quarters of the way, the early one half
    distance = {late: np.array([0, 0, 0.12 + 0.3, 0.12 - 0.1]), early: np.array([0, 0, 0.12 + 0.1, 0.12 - 0.1])}
    values = {"M_u": distance["M_u"], "MN_u": VDD - distance["MN_u"]}
    back = np.array([True, True, False, True])
    assert seu_dice.recovery(stamps, values, targets, back, VDD) == pytest.approx(0.675e-9 - seu_dice.STRIKE_S)


def test_no_case_gives_no_figures():
    with pytest.raises(bench.BenchError):
        seu_dice.figures([])


# the session and the bench command

def test_a_stop_without_a_met_condition_or_an_error_fails_the_log():
    seu_dice.check_log("1 : condition met: stop  when v(flag) > 0.5\ntran simulation interrupted\n", 0, "f")
    for log, status in [("tran simulation interrupted\n", 0), ("Error: no such vector v(x)\n", 0), ("", 1)]:
        with pytest.raises(bench.BenchError):
            seu_dice.check_log(log, status, "f")


def signoff_environment(monkeypatch, folder):
    header = folder / "header.spice"
    header.write_text("* header\n")
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": header, "SIGNOFF_DIR": folder,
                        "SIGNOFF_VDD": VDD, "SIGNOFF_TEMP": 25, "SIGNOFF_CORNER": "typ_1p20V_25C",
                        "SIGNOFF_PROCESS": "tt"}.items():
        monkeypatch.setenv(name, str(value))


def recorded_session(names):
    """A stand-in for the ngspice session that hands out the recorded tables NAMES in turn."""
    queue = list(names)

    def session(folder, text, files, kit_facts):
        Path(folder).mkdir(parents=True, exist_ok=True)
        for name in files:
            shutil.copy(ARMED / queue.pop(0), Path(folder) / name)
        return {name: bench.read_table(Path(folder) / name) for name in files}, 0.0
    return session


@pytest.mark.parametrize("names, printed", [
    (["settles_before_arming.txt", "flipped.txt"], "single_node_upsets = 1"),
    (["settles_before_arming.txt", "garbled.txt"], None),
    (["settles_before_arming.txt", "empty.txt"], None),
])
def test_the_bench_prints_upsets_only_from_a_verdict_on_every_case(monkeypatch, work, capsys, names, printed):
    signoff_environment(monkeypatch, work)
    monkeypatch.setattr(seu_dice, "cases", lambda cell: [STRUCK, seu_dice.Case("M_u", 1, 0, 200)])
    monkeypatch.setattr(seu_dice, "session", recorded_session(names))
    monkeypatch.setattr(bench, "kit", lambda: None)
    status = seu_dice.main([DICE, "--workers", "1"])
    out, err = capsys.readouterr()
    if printed is None:
        assert status == 1 and "single_node_upsets" not in out
    else:
        assert status == 0 and printed in out and "sweep_max_fc = 200" in out
        assert "upset: node M_u, Q = 1, D = 0, 200 fC, typ_1p20V_25C, 25 C" in err
        assert (work / "seu_dice/upsets.txt").read_text().count("upset:") == 1


def test_a_session_that_writes_too_few_tables_fails(work):
    text = "* two tables asked, one written\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nwrdata one.txt v(a)\nquit\n.endc\n.end\n"
    with pytest.raises(bench.BenchError, match="two.txt"):
        seu_dice.session(work / "run", text, ["one.txt", "two.txt"], bench.kit())


# simulations at schematic level, tt, 1.2 V, 25 C

def schematic_condition(folder, cell):
    kit_facts = bench.kit()
    netlist_path = seu_dice.schematic_copy(ROOT / f"cells/{cell}.spice", folder / "cell.spice", cell)
    header = acff_sizing.header(folder, kit_facts, "tt", 1.2, 25)
    return bench.Condition("tt", "tt", 1.2, 25, header, netlist_path, folder), kit_facts


@pytest.mark.parametrize("cell, case, stop", [
    (ACFF, seu_dice.Case("M", 1, 0, 200), "upset"),
    (DICE, seu_dice.Case("M_u", 1, 0, 200), "recovered"),
])
def test_an_early_stop_gives_the_verdict_of_a_run_to_one_microsecond(work, cell, case, stop):
    condition, kit_facts = schematic_condition(work, cell)
    (early, verdict), = seu_dice.measure(cell, condition, work / "early", 1, kit_facts, [case])[0]
    (_, full), = seu_dice.measure(cell, condition, work / "full", 1, kit_facts, [case], early_stop=False)[0]
    assert verdict.stop == stop and verdict.judged_s < 10e-9
    assert full.stop == "end" and full.upset == verdict.upset


@pytest.mark.parametrize("fall_ps", [50, 150])
def test_a_case_settled_by_the_arming_time_is_judged_recovered_there(work, monkeypatch, fall_ps):
    fall = fall_ps * seu_dice.PS
    monkeypatch.setattr(seu_dice, "FALL_S", fall)
    monkeypatch.setattr(seu_dice, "STRIKE_END_S", seu_dice.STRIKE_S + 5 * fall)
    monkeypatch.setattr(seu_dice, "ARM_S", seu_dice.STRIKE_END_S + 300 * seu_dice.PS)
    condition, kit_facts = schematic_condition(work, DICE)
    case = seu_dice.Case("M_u", 1, 0, 1)
    text = seu_dice.session_deck(DICE, condition, [(0, case)])
    tables, _ = seu_dice.session(work / "run", text, [seu_dice.case_file(0)], kit_facts)
    rows = tables[seu_dice.case_file(0)]
    verdict = seu_dice.judge(DICE, case, rows, condition.vdd)
    assert (verdict.upset, verdict.stop) == (False, "recovered")
    assert verdict.judged_s == pytest.approx(seu_dice.ARM_S, rel=1e-9)
    # the run stops at the time point of the arming breakpoint, the first one armed
    assert list(bench.vector(rows, "v(arm)")[-2:]) == [0, 1]
    assert list(bench.vector(rows, "v(flag)")[-2:]) == [0, 1]


@pytest.mark.parametrize("case", [seu_dice.Case("M_u", 0, 1, 1), seu_dice.Case("M_u", 1, 0, 20),
                                  seu_dice.Case("SN_l", 0, 1, 200)])
def test_injected_charge_is_the_integral_of_the_source_current(work, case):
    condition, kit_facts = schematic_condition(work, DICE)
    source = seu_dice.source_name(case.node, seu_dice.storage_targets(DICE, case)[case.node])
    probe = f"@{source}[current]"
    text = seu_dice.session_deck(DICE, condition, [(0, case)], probes=[probe])
    tables, _ = seu_dice.session(work / "run", text, [seu_dice.case_file(0)], kit_facts)
    rows = tables[seu_dice.case_file(0)]
    charge = np.trapezoid(bench.vector(rows, probe), bench.vector(rows, "time"))
    assert charge == pytest.approx(case.charge_fc * seu_dice.FC, rel=0.02)


def test_the_schematic_copy_loads_every_storage_node_inside_the_subcircuit(work):
    path = seu_dice.schematic_copy(ROOT / "cells/uguisu_dice_acff_1.spice", work / "cell.spice", DICE)
    text = path.read_text()
    loads = [line.split() for line in text.splitlines() if line.startswith("cstorage_")]
    assert sorted(words[1] for words in loads) == sorted(bench.cell_facts(DICE)["storage"])
    assert {words[2] for words in loads} == {"VSS"} and text.index("cstorage_") < text.index(".ends")


@pytest.mark.parametrize("source", ["cells/uguisu_acff_1.spice", "tests/cases/unclosed.spice", "no_such.spice"])
def test_the_schematic_copy_refuses_another_or_a_garbled_schematic(work, source):
    with pytest.raises(bench.BenchError):
        seu_dice.schematic_copy(ROOT / source, work / "cell.spice", DICE)
