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


@pytest.mark.parametrize("value, past", [("0.35349", False), ("0.35351", True), ("0.34651", False),
                                         ("0.34649", True)])
def test_a_timing_value_just_inside_and_just_past_one_percent(tmp_path, value, past):
    new = BASE.replace(SETUP, f'values ("0.25, 0.3", "{value}, 0.4");')
    _, failures = libdiff.compare(tables(BASE, tmp_path, "a.lib"), tables(new, tmp_path, "b.lib"))
    assert bool(failures) is past


@pytest.mark.parametrize("value, past", [("0.10049", False), ("0.10051", True)])
def test_a_small_delay_takes_half_a_picosecond(tmp_path, value, past):
    # 1 % of 0.1 ns is 1 ps, so the floor here is the share; the 0.5 ps floor shows on a 0.01 ns entry
    new = BASE.replace(DELAY, f'values ("{value}, 0.2", "0.25, 0.3");')
    _, failures = libdiff.compare(tables(BASE, tmp_path, "a.lib"), tables(new, tmp_path, "b.lib"))
    assert bool(failures) is (float(value) - 0.1 > 0.001)
    small_old = BASE.replace(DELAY, 'values ("0.01, 0.2", "0.25, 0.3");')
    for shifted, expected in (("0.01049", False), ("0.01051", True)):
        small_new = BASE.replace(DELAY, f'values ("{shifted}, 0.2", "0.25, 0.3");')
        _, failures = libdiff.compare(tables(small_old, tmp_path, "c.lib"), tables(small_new, tmp_path, "d.lib"))
        assert bool(failures) is expected


@pytest.mark.parametrize("value, past", [("-0.00299", False), ("-0.00301", True)])
def test_a_power_entry_near_zero_takes_one_percent_of_its_table(tmp_path, value, past):
    new = BASE.replace(POWER, f'values ("{value}, 0.001", "0.05, 0.1");')
    _, failures = libdiff.compare(tables(BASE, tmp_path, "a.lib"), tables(new, tmp_path, "b.lib"))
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
