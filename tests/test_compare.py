from pathlib import Path

import pytest

from uguisu.characterise import kit
from uguisu.views import compare

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/compare"


def kit_liberty():
    return kit.load("ihp-sg13g2").root / kit.KITS["ihp-sg13g2"]["liberty"]


def test_kit_flop_figures_are_the_table_entries_at_the_readme_point():
    found = compare.figures(kit_liberty(), "sg13g2_dfrbp_1")
    # read by hand from the kit's typical Liberty: row 0.0966 ns, column 0.0234 pF of cell_rise and cell_fall
    assert found["clock_to_q_rise_ns"] == pytest.approx(0.286641)
    assert found["clock_to_q_fall_ns"] == pytest.approx(0.261551)
    assert found["area_um2"] == pytest.approx(52.6176)
    assert found["clock_ff"] == pytest.approx(2.79631)
    assert found["pulse_high_ns"] < found["clock_to_q_rise_ns"]


@pytest.mark.parametrize("case, cell", [("flop.lib", "uguisu_other_1"), ("no_setup.lib", "uguisu_case_1"),
                                        ("garbled_delay.lib", "uguisu_case_1"), ("off_grid.lib", "uguisu_case_1"),
                                        ("missing.lib", "uguisu_case_1")])
def test_a_missing_or_garbled_figure_fails(case, cell):
    with pytest.raises(compare.CompareError):
        compare.figures(CASES / case, cell)


def test_the_case_flop_reads_back():
    found = compare.figures(CASES / "flop.lib", "uguisu_case_1")
    assert found["clock_to_q_rise_ns"] == 0.3 and found["clock_to_q_fall_ns"] == 0.4
    assert (found["pulse_high_ns"], found["pulse_low_ns"]) == (0.2, 0.5)
    assert found["clock_ff"] == pytest.approx(5.0)


def test_the_measured_columns_give_each_ratio_against_their_own_figure():
    ours = compare.figures(CASES / "flop.lib", "uguisu_case_1")
    theirs = {key: 2 * value for key, value in ours.items()}
    measured = {key: 4 * value for key, value in ours.items()}
    text = compare.table(ours, theirs, "ours", "kit", measured)
    row = text.split("   * - CLK pin capacitance (fF)\n")[1].split("   * - ")[0].split("\n")
    assert [line.strip() for line in row if line.strip()] == ["- 5", "- 10", "- 0.50", "- 20", "- 0.25"]
    assert "kit, project's characteriser" in text
    assert "project's characteriser" not in compare.table(ours, theirs, "ours", "kit")
