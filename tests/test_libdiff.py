"""Liberty equality within the tolerance of each kind of figure, for a change of characterisation numerics."""

from pathlib import Path

import pytest

from uguisu.characterise import liberty
from uguisu.views import libdiff

CASE = Path(__file__).parent / "cases" / "libdiff" / "flop.lib"
BASE = CASE.read_text()
DELAY = 'values ("0.01, 0.2", "0.25, 0.3");'
FALL = 'values ("0.1, 0.2", "0.35, 0.4");'
SETUP = 'values ("0.25, 0.3", "0.35, 0.4");'
HOLD = 'values ("-0.05, 0.3", "0.35, 0.4");'
POWER = 'values ("-0.002, 0.001", "0.05, 0.1");'
LEAKAGE = "cell_leakage_power : 1000;"
STATE = "value : 200;"
PIN = "capacitance : 0.005;"
RANGE = "rise_capacitance_range (0.004, 0.006);"


def edited(text, *changes):
    """TEXT with each (old, new) of CHANGES made, where OLD stands exactly once."""
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def figures(text, tmp_path, name="x.lib"):
    path = tmp_path / name
    path.write_text(text)
    return libdiff.read(path)


def compared(old, new, tmp_path):
    return libdiff.compare(figures(old, tmp_path, "a.lib"), figures(new, tmp_path, "b.lib"))


def test_a_file_equals_itself(tmp_path):
    old = figures(BASE, tmp_path)
    worst, past = libdiff.compare(old, old)
    assert worst.share == 0 and past == []
    kinds = {figure.kind for figure in old.values()}
    assert set(libdiff.TOLERANCES) <= kinds


# (kind, text, edited text, past). The share is taken of the old value, so every pair below is chosen to give
# the stated verdict whichever file is old: an entry inside lies within the share of the smaller value, an entry
# past lies beyond the share of the larger one and beyond the floor.
EDGES = [
    # delay 0.3 ns: 1 % is 3 ps, above the 1 ps floor
    ("delay", DELAY, 'values ("0.01, 0.2", "0.25, 0.3029");', False),
    ("delay", DELAY, 'values ("0.01, 0.2", "0.25, 0.3031");', True),
    # delay 10 ps: 1 % is 0.1 ps, so the 1 ps floor decides
    ("delay", DELAY, 'values ("0.0109, 0.2", "0.25, 0.3");', False),
    ("delay", DELAY, 'values ("0.0111, 0.2", "0.25, 0.3");', True),
    # setup 0.4 ns: 2 % is 8 ps
    ("constraint", SETUP, 'values ("0.25, 0.3", "0.35, 0.4079");', False),
    ("constraint", SETUP, 'values ("0.25, 0.3", "0.35, 0.4083");', True),
    # hold -50 ps: 2 % is 1 ps, so the 2 ps floor decides
    ("constraint", HOLD, 'values ("-0.0519, 0.3", "0.35, 0.4");', False),
    ("constraint", HOLD, 'values ("-0.0521, 0.3", "0.35, 0.4");', True),
    # energy at the table's largest magnitude, 0.1 pJ: 3 % is 3 fJ
    ("energy", POWER, 'values ("-0.002, 0.001", "0.05, 0.1029");', False),
    ("energy", POWER, 'values ("-0.002, 0.001", "0.05, 0.1031");', True),
    # energy near zero: 3 % of the table's largest magnitude (3 fJ) decides
    ("energy", POWER, 'values ("-0.0049, 0.001", "0.05, 0.1");', False),
    ("energy", POWER, 'values ("-0.0051, 0.001", "0.05, 0.1");', True),
    # an energy table of zero has no allowance
    ("energy", 'values ("0");', 'values ("1e-06");', True),
    ("leakage", LEAKAGE, "cell_leakage_power : 1029;", False),
    ("leakage", LEAKAGE, "cell_leakage_power : 1031;", True),
    ("leakage", STATE, "value : 205.9;", False),
    ("leakage", STATE, "value : 206.2;", True),
    ("capacitance", PIN, "capacitance : 0.00514;", False),
    ("capacitance", PIN, "capacitance : 0.00516;", True),
    ("capacitance", RANGE, "rise_capacitance_range (0.004, 0.00617);", False),
    ("capacitance", RANGE, "rise_capacitance_range (0.004, 0.00619);", True),
    ("other", "area : 50;", "area : 50.00000004;", False),
    ("other", "area : 50;", "area : 50.00000006;", True),
]


@pytest.mark.parametrize("swapped", [False, True], ids=["base_old", "base_new"])
@pytest.mark.parametrize("kind, before, after, past", EDGES)
def test_an_entry_just_inside_and_just_past_its_tolerance(tmp_path, kind, before, after, past, swapped):
    old, new = BASE, edited(BASE, (before, after))
    if swapped:
        old, new = new, old
    worst, failures = compared(old, new, tmp_path)
    assert worst.kind == kind and worst.share > 0
    assert [entry.kind for entry in failures] == ([kind] if past else [])


def test_the_share_is_taken_of_the_old_value(tmp_path):
    # 4.02 ps from 0.4 ns: past 1 % of 0.4 ns, inside 1 % of 0.40402 ns
    new = edited(BASE, (FALL, 'values ("0.1, 0.2", "0.35, 0.40402");'))
    assert [entry.kind for entry in compared(BASE, new, tmp_path)[1]] == ["delay"]
    assert compared(new, BASE, tmp_path)[1] == []


# the leakage figure comes before the delay table in path order; each holds the larger difference once
WORST = [
    ("cell_leakage_power : 1024;", 'values ("0.1, 0.2", "0.35, 0.402");', "cell_leakage_power"),
    ("cell_leakage_power : 1015;", 'values ("0.1, 0.2", "0.35, 0.4032");', "cell_fall"),
]


@pytest.mark.parametrize("leakage, delay, named", WORST)
def test_the_largest_difference_is_named_wherever_it_stands(tmp_path, leakage, delay, named):
    new = edited(BASE, (LEAKAGE, leakage), (FALL, delay))
    worst, past = compared(BASE, new, tmp_path)
    assert named in worst.path and worst.share == pytest.approx(0.8, rel=1e-6) and past == []


def _cut(text, start, end):
    begin = text.index(start)
    return text[:begin] + text[text.index(end, begin) + len(end):]


MISSING = {
    "table": lambda text: _cut(text, "        fall_power (scalar) {", '"0");\n        }\n'),
    "leakage_group": lambda text: _cut(text, "    leakage_power () {\n      value : 1800;", "    }\n"),
    "pin_capacitance": lambda text: edited(text, ("      capacitance : 0.002;\n", "")),
    "capacitance_range": lambda text: edited(text, ("      " + RANGE + "\n", "")),
}


@pytest.mark.parametrize("swapped", [False, True], ids=["missing_new", "missing_old"])
@pytest.mark.parametrize("cut", MISSING, ids=list(MISSING))
def test_a_figure_in_one_file_only_fails(tmp_path, cut, swapped):
    old, new = BASE, MISSING[cut](BASE)
    assert new != old
    if swapped:
        old, new = new, old
    with pytest.raises(libdiff.DiffError, match="one file only"):
        compared(old, new, tmp_path)


def test_other_indices_fail(tmp_path):
    new = BASE.replace('index_2 ("0.001, 0.0234");', 'index_2 ("0.001, 0.039");', 1)
    with pytest.raises(libdiff.DiffError, match="indices"):
        compared(BASE, new, tmp_path)


def test_other_text_fails_and_the_comment_is_left_out(tmp_path):
    with pytest.raises(libdiff.DiffError, match="text differs"):
        compared(BASE, edited(BASE, ('function : "IQ";', 'function : "IQN";')), tmp_path)
    worst, past = compared(BASE, edited(BASE, ("libdiff case", "libdiff case, other netlists")), tmp_path)
    assert worst.share == 0 and past == []


BROKEN = {
    "garbled_table": edited(BASE, (SETUP, 'values ("0.25, 0.3", "0.35, x");')),
    "garbled_capacitance": edited(BASE, (PIN, "capacitance : 0.005x;")),
    "not_finite": edited(BASE, (SETUP, 'values ("0.25, 0.3", "0.35, nan");')),
    "values_past_indices": edited(BASE, (DELAY, 'values ("0.01, 0.2", "0.25");')),
    "time_unit": edited(BASE, ('time_unit : "1ns";', 'time_unit : "1ps";')),
    "cut": BASE[:-40],
    "empty": "",
}


@pytest.mark.parametrize("text", BROKEN.values(), ids=list(BROKEN))
def test_a_garbled_cut_or_empty_file_fails(tmp_path, text):
    with pytest.raises(libdiff.DiffError):
        figures(text, tmp_path)
    path = tmp_path / "broken.lib"
    path.write_text(text)
    assert libdiff.main([str(CASE), str(path)]) == 1
    assert libdiff.main([str(path), str(CASE)]) == 1


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(libdiff.DiffError):
        libdiff.read(tmp_path / "none.lib")
    assert libdiff.main([str(CASE), str(tmp_path / "none.lib")]) == 1
    assert libdiff.main([str(tmp_path / "none.lib"), str(CASE)]) == 1


UNKNOWN = {
    "timing_type": ("timing_type : setup_rising;", "timing_type : setup_sideways;"),
    "no_timing_type": ("        timing_type : hold_rising;\n", ""),
    "table_name": ("rise_power (TIMING_DELAY_7x7ds1)", "cell_rise (TIMING_DELAY_7x7ds1)"),
    "table_place": (STATE, STATE + '\n      values ("200");'),
}


@pytest.mark.parametrize("change", UNKNOWN.values(), ids=list(UNKNOWN))
def test_a_figure_of_no_known_kind_fails(tmp_path, change):
    with pytest.raises(libdiff.DiffError, match="no known kind|has no timing_type|not a table of"):
        figures(edited(BASE, change), tmp_path)


@pytest.mark.parametrize("timing_type, kind", [
    ("combinational", "delay"), ("rising_edge", "delay"), ("falling_edge", "delay"),
    ("three_state_enable", "delay"), ("three_state_disable_fall", "delay"),
    ("setup_falling", "constraint"), ("hold_rising", "constraint"), ("recovery_rising", "constraint"),
    ("removal_falling", "constraint"), ("min_pulse_width", "constraint"), ("non_seq_hold_rising", "constraint"),
    ("skew_falling", "constraint"),
    ("minimum_period", None), ("nochange_high_high", None), ("setup", None),
])
def test_the_timing_type_tells_the_kind(timing_type, kind):
    group = liberty.Group("timing", [], 1, attributes={"timing_type": timing_type})
    if kind is None:
        with pytest.raises(liberty.LibertyError, match="no known kind"):
            libdiff.timing_kind(group)
    else:
        assert libdiff.timing_kind(group) == kind


def test_the_closing_line_names_the_tolerances(tmp_path, capsys):
    assert libdiff.main([str(CASE), str(CASE)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith("EQUAL within 1 % or 1 ps (delays, transitions), 2 % or 2 ps (constraints), ")
    assert "3 % (leakage, pin capacitance)" in lines[-1] and "largest difference: none" in lines[0]

    path = tmp_path / "b.lib"
    path.write_text(edited(BASE, (STATE, "value : 210;")))
    assert libdiff.main([str(CASE), str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[1] == ("past: leakage cell(uguisu_case_1)/leakage_power()[when=!CLK & !D]/value: "
                        "200.0 against 210.0, allowed 6")
    assert lines[-1] == "DIFFERENT: 1 values past their tolerance"


# two entries of one delay table and a leakage figure move; the delay table's worst entry is either one
MOVED = [
    ('values ("0.01, 0.2", "0.26, 0.305");', "worst 0.25 against 0.26"),
    ('values ("0.01, 0.2", "0.2535, 0.32");', "worst 0.3 against 0.32"),
]


@pytest.mark.parametrize("delay, worst", MOVED)
def test_moved_lists_every_moved_figure_by_kind(tmp_path, capsys, delay, worst):
    path = tmp_path / "b.lib"
    path.write_text(edited(BASE, (DELAY, delay), (STATE, "value : 210;")))
    assert libdiff.main([str(CASE), str(path), "--moved"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[1:-1] == [
        "moved: delay cell(uguisu_case_1)/pin(Q)/timing()[related_pin=CLK timing_type=rising_edge "
        f"timing_sense=non_unate]/cell_rise(TIMING_DELAY_7x7ds1) (2 values, {worst})",
        "moved: leakage cell(uguisu_case_1)/leakage_power()[when=!CLK & !D]/value "
        "(1 values, worst 200.0 against 210.0)",
    ]
    assert lines[-1] == "DIFFERENT: 3 values past their tolerance"
