import re
from pathlib import Path

import pytest

from uguisu.studies import acff_sizing, bench, dice_envelope

ROOT = Path(__file__).resolve().parents[1]
CELL = dice_envelope.CELL


def test_clock_to_output_delays_agree_with_ngspice_measures(tmp_path):
    # the same deck, measured once from the written table and once by ngspice's own meas
    text = (ROOT / "cells" / f"{CELL}.spice").read_text()
    loaded = dice_envelope.loaded_schematic(text, CELL, dice_envelope.SCHEMATIC_LOAD_F, tmp_path / "loaded.spice")
    found = dice_envelope.clock_to_outputs(loaded, tmp_path / "table")

    process, vdd, temp = dice_envelope.DELAY_POINT
    kit_facts = bench.kit()
    condition = bench.Condition(process, process, vdd, temp,
                                acff_sizing.header(tmp_path / "meas", kit_facts, process, vdd, temp), loaded,
                                tmp_path / "meas" / "run")
    deck, rises = dice_envelope.delay_deck(condition, bench.fastest_ramp(kit_facts.grid, "rise"))
    half = vdd / 2
    measures = [f"meas tran q_rise trig v(clk) val={half} rise=1 targ v(q_t) val={half} rise=1",
                f"meas tran q_n_fall trig v(clk) val={half} rise=1 targ v(q_n_t) val={half} fall=1",
                f"meas tran q_fall trig v(clk) val={half} rise=2 targ v(q_t) val={half} fall=1",
                f"meas tran q_n_rise trig v(clk) val={half} rise=2 targ v(q_n_t) val={half} rise=1",
                "print q_rise q_n_fall q_fall q_n_rise > measured.txt"]
    deck = re.sub(r"^wrdata .*$", "\n".join(measures), deck, flags=re.M)
    bench.run(condition.folder, deck, [], kit_facts)
    printed = (condition.folder / "measured.txt").read_text()
    measured = {name: float(value) for name, value in re.findall(r"(q(?:_n)?_(?:rise|fall))\s*=\s*(\S+)", printed)}
    assert len(measured) == 4
    for (pin, direction), delay in found.items():
        assert delay == pytest.approx(measured[f"{pin.lower()}_{direction}"], rel=0.02)
