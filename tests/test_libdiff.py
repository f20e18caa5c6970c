"""Liberty equality within 1 % or 0.5 ps, for a change of characterisation method."""

from pathlib import Path

import pytest

from uguisu.views import libdiff

CASE = Path(__file__).parent / "cases" / "libdiff" / "flop.lib"
BASE = CASE.read_text()
SETUP = 'values ("0.25, 0.3", "0.35, 0.4");'
DELAY = 'values ("0.1, 0.2", "0.25, 0.3");'
POWER = 'values ("-0.002, 0.001", "0.05, 0.1");'


def tables(text, tmp_path, name="x.lib"):
    path = tmp_path / name
    path.write_text(text)
    return libdiff.read(path)


def test_a_file_equals_itself(tmp_path):
    old = tables(BASE, tmp_path)
    (share, _), failures = libdiff.compare(old, old)
    assert share == 0 and failures == []


def replaced(table, row):
    return BASE.replace(table, f'values ({row});')


# (old table, new values, past): a timing entry takes 1 % (0.35 ns) or 0.5 ps (0.01 ns, where 1 % is 0.1 ps);
# a power entry near zero takes 1 % of its table's largest magnitude (0.1 pJ, so 1 fJ)
EDGES = [
    (SETUP, '"0.25, 0.3", "0.35349, 0.4"', False), (SETUP, '"0.25, 0.3", "0.35351, 0.4"', True),
    (SETUP, '"0.25, 0.3", "0.34651, 0.4"', False), (SETUP, '"0.25, 0.3", "0.34649, 0.4"', True),
    (DELAY, '"0.01049, 0.2", "0.25, 0.3"', False), (DELAY, '"0.01051, 0.2", "0.25, 0.3"', True),
    (POWER, '"-0.00299, 0.001", "0.05, 0.1"', False), (POWER, '"-0.00301, 0.001", "0.05, 0.1"', True),
]


@pytest.mark.parametrize("table, row, past", EDGES)
def test_an_entry_just_inside_and_just_past_its_allowance(tmp_path, table, row, past):
    old = replaced(DELAY, '"0.01, 0.2", "0.25, 0.3"') if table == DELAY else BASE
    new = replaced(table, row)
    _, failures = libdiff.compare(tables(old, tmp_path, "a.lib"), tables(new, tmp_path, "b.lib"))
    assert bool(failures) is past


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_largest_difference_is_named_whichever_table_holds_it(tmp_path, order):
    changes = [(SETUP, 'values ("0.25, 0.3", "0.352, 0.4");'), (DELAY, 'values ("0.1, 0.2", "0.25, 0.3025");')]
    new = BASE
    for k in order:
        new = new.replace(*changes[k])
    (share, where), _ = libdiff.compare(tables(BASE, tmp_path, "a.lib"), tables(new, tmp_path, "b.lib"))
    assert "cell_rise" in where and share == pytest.approx(0.0025 / 0.003, rel=1e-6)


def test_a_table_in_one_file_only_fails(tmp_path):
    start = BASE.index("      internal_power () {")
    end = BASE.index(POWER) + len(POWER + "\n        }\n      }\n")
    with pytest.raises(libdiff.DiffError, match="one file only"):
        libdiff.compare(tables(BASE, tmp_path, "a.lib"), tables(BASE[:start] + BASE[end:], tmp_path, "b.lib"))


def test_other_indices_fail(tmp_path):
    new = BASE.replace('index_2 ("0.001, 0.0234");', 'index_2 ("0.001, 0.039");', 1)
    with pytest.raises(libdiff.DiffError, match="indices"):
        libdiff.compare(tables(BASE, tmp_path, "a.lib"), tables(new, tmp_path, "b.lib"))


@pytest.mark.parametrize("text", [BASE.replace(SETUP, 'values ("0.25, 0.3", "0.35, x");'), BASE[:-40], ""])
def test_a_garbled_or_cut_file_fails(tmp_path, text):
    with pytest.raises(libdiff.DiffError):
        tables(text, tmp_path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(libdiff.DiffError):
        libdiff.read(tmp_path / "none.lib")
    assert libdiff.main([str(CASE), str(tmp_path / "none.lib")]) == 1
