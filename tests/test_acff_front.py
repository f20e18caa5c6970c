import math
from pathlib import Path

import pytest

from uguisu.studies import acff_front

ROOT = Path(__file__).resolve().parents[1]
SS, FS = acff_front.CONDITIONS


def candidate(label, ss, fs, gate=3.6, width=30.0):
    return acff_front.Candidate(label, {}, width_um=width, clock_gate_um=gate, pulses={SS: ss, FS: fs})


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unequal_worst_pulses_rank_alike_in_either_order(order):
    better = candidate("better", (2.9e-9, 0.5e-9), (1.0e-9, 0.3e-9))
    worse = candidate("worse", (3.1e-9, 0.5e-9), (1.0e-9, 0.3e-9))
    pair = [better, worse]
    assert [c.label for c in acff_front.ranked([pair[k] for k in order])] == ["better", "worse"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_high_pulse_counts_against_its_own_aim(order):
    # 1.05 ns high is 5 % past its 1 ns aim, which weighs more than a low pulse 2 % past its 3 ns aim
    high_late = candidate("high_late", (1.0e-9, 1.05e-9), (1.0e-9, 0.3e-9))
    low_late = candidate("low_late", (3.06e-9, 0.5e-9), (1.0e-9, 0.3e-9))
    pair = [high_late, low_late]
    assert [c.label for c in acff_front.ranked([pair[k] for k in order])] == ["low_late", "high_late"]


def test_a_write_that_never_completes_ranks_last_and_is_not_zero():
    never = candidate("never", (None, None), (1.0e-9, 0.3e-9), gate=1.0, width=10.0)
    slow = candidate("slow", (19e-9, 5e-9), (10e-9, 3e-9))
    assert never.score() == math.inf
    assert [c.label for c in acff_front.ranked([never, slow])] == ["slow", "never"]


def test_a_candidate_without_layout_ranks_last():
    lost = acff_front.Candidate("lost", {}, clock_gate_um=1.0, failure="no layout: no routing")
    slow = candidate("slow", (19e-9, 5e-9), (10e-9, 3e-9))
    assert [c.label for c in acff_front.ranked([lost, slow])] == ["slow", "lost"]


def test_ties_go_to_the_least_clock_gate():
    light = candidate("light", (2e-9, 0.5e-9), (1e-9, 0.3e-9), gate=3.0)
    heavy = candidate("heavy", (2e-9, 0.5e-9), (1e-9, 0.3e-9), gate=4.0)
    assert [c.label for c in acff_front.ranked([heavy, light])] == ["light", "heavy"]


def test_draws_are_fixed_by_the_seed_and_lie_on_the_drawing_grid():
    start = acff_front.sizes_of((ROOT / "cells/uguisu_acff_1.spice").read_text())
    first = acff_front.candidates(start, 4, 17)
    again = acff_front.candidates(start, 4, 17)
    assert [c.sizes for c in first] == [c.sizes for c in again]
    assert first[0].sizes == start
    for c in first[1:]:
        for name, (w, l) in c.sizes.items():
            grid = 0.01 if w < acff_front.NARROW else 0.005
            assert abs(w / grid - round(w / grid)) < 1e-6 and w >= acff_front.LEAST_W
            assert acff_front.LEAST_L <= l <= acff_front.MOST_L
            if name not in acff_front.MOVED:
                assert (w, l) == start[name]
            else:
                # every move goes the way that its sign gives, and no further than the spread
                for value, old, sign in ((w, start[name][0], acff_front.MOVED[name][0]),
                                         (l, start[name][1], acff_front.MOVED[name][1])):
                    ratio = value / old
                    assert (ratio >= 0.99 if sign > 0 else ratio <= 1.01 if sign < 0 else abs(ratio - 1) < 0.05)
                    assert 1 / acff_front.SPREAD - 0.05 <= ratio <= acff_front.SPREAD + 0.05
        assert c.sizes["XMP"][0] + c.sizes["XSP"][0] <= acff_front.MOST_CLOCK_GATE_UM + 1e-9


def test_schematic_text_takes_the_new_sizes_only_on_their_devices():
    text = (ROOT / "cells/uguisu_acff_1.spice").read_text()
    start = acff_front.sizes_of(text)
    changed = dict(start, XMP=(2.5, 0.13), XSDW=(0.15, 6.0))
    again = acff_front.sizes_of(acff_front.schematic_text(text, changed))
    assert again == changed


def test_clock_gate_sums_the_devices_that_clk_drives():
    text = (ROOT / "cells/uguisu_acff_1.spice").read_text()
    sizes = acff_front.sizes_of(text)
    assert acff_front.clock_gate(text) == pytest.approx(sizes["XMP"][0] + sizes["XSP"][0])
