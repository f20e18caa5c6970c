import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from uguisu.studies import acff_sizing, bench, falling_edge, hold_margin, write

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells/uguisu_acff_1.spice"
CELL = "uguisu_acff_1"


def condition(folder, process, vdd, temp):
    kit_facts = bench.kit()
    header = acff_sizing.header(folder, kit_facts, process, vdd, temp)
    return bench.Condition(process, process, vdd, temp, header, SCHEMATIC, folder), kit_facts


def plain(folder, text, kit_facts):
    """A deck run by ngspice alone; returns its measures."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_facts.spiceinit, folder / ".spiceinit")
    (folder / "plain.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": kit_facts.name})
    assert result.returncode == 0, result.stdout[-2000:]
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+)\s*=\s*([-+\d.eE]+)", result.stdout, re.M)}


def device_lines(names, kit_nets):
    found = {d.name: d for d in acff_sizing.devices(SCHEMATIC.read_text())}
    lines = []
    for name in names:
        d = found[name]
        nets = [kit_nets.get(net, net.lower()) for net in (d.drain, d.gate, d.source)]
        body = "vdd" if d.pmos else "0"
        lines.append(f"{name} {' '.join(nets)} {body} {d.model} {' '.join(d.parameters)}")
    return lines


def test_output_inverter_trip_against_a_lone_inverter(work):
    cond, kit_facts = condition(work / "bench", "tt", 1.2, 25)
    found = [case for case in hold_margin.cases(CELL) if case[0] == "c0q1d0sn"]
    tables = bench.run(work / "bench/run", hold_margin.margin_deck(CELL, cond, found), ["held.txt", "swept.txt"])
    margin = hold_margin.margins(CELL, cond, tables["held.txt"], tables["swept.txt"], found)[("c0q1d0sn", "SN", "Q")]

    # the output inverter alone, from the schematic's two devices; SN rests at 0, so the margin is the trip point
    lines = device_lines(["XOP", "XON"], {"SN": "in", "Q": "out", "VDD": "vdd", "VSS": "0"})
    text = "\n".join([f"* lone output inverter", f".include {cond.header}", "vdd vdd 0 1.2", "vin in 0 0",
                      *lines, ".control", "set num_threads=1", "dc vin 0 1.2 0.001", "let gap = v(out) - v(in)",
                      "meas dc trip when gap=0", "quit", ".endc", ".end"]) + "\n"
    trip = plain(work / "plain", text, kit_facts)["trip"]
    assert margin == pytest.approx(trip, abs=0.01)


def cycle_plain(cond, kit_facts, folder, low, high):
    """Previous state 0, D = 1, one CLK cycle of LOW then HIGH; returns Q at the end."""
    ramp = 0.03e-9
    fall = 1.5e-9
    rise = fall + low
    again = rise + high
    end = again + 3e-9
    text = "\n".join([
        "* one write cycle, previous Q = 0 and D = 1",
        f".include {cond.header}", f".include {SCHEMATIC}",
        "x1 clk d q vdd 0 uguisu_acff_1", "vdd vdd 0 1.2", "cq q 0 1f",
        "vd d 0 pwl(0 0 0.5n 0 0.53n 1.2)",
        f"vclk clk 0 pwl(0 1.2 {fall - ramp / 2:.6g} 1.2 {fall + ramp / 2:.6g} 0 {rise - ramp / 2:.6g} 0 "
        f"{rise + ramp / 2:.6g} 1.2 {again - ramp / 2:.6g} 1.2 {again + ramp / 2:.6g} 0)",
        ".ic v(x1.m)=1.2 v(x1.mn)=0 v(x1.s)=0 v(x1.sn)=1.2",
        ".control", "set num_threads=1", f"tran 5p {end:.6g} 0 5p", f"meas tran qend find v(q) at={end - 1e-10:.6g}",
        "quit", ".endc", ".end"]) + "\n"
    return plain(folder, text, kit_facts)["qend"]


@pytest.mark.parametrize("low, captured", [(2e-9, True), (0.06e-9, False)])
def test_write_verdict_against_a_plain_deck(work, low, captured):
    cond, kit_facts = condition(work / "bench", "tt", 1.2, 25)
    ramp = bench.fastest_ramp(kit_facts.grid, "rise")
    wrong = write.failures(CELL, cond, write.Cycle(low, 2e-9), work / "bench/run", ramp, kit_facts)
    q = cycle_plain(cond, kit_facts, work / "plain", low, 2e-9)
    assert ((0, 1) not in wrong) is captured
    assert (q > 1.08) is captured and (q < 0.12) is not captured


# the first sizing raced from a 2.5 ns CLK fall with D falling 40 % into it; the front sizing (candidate c04)
# races at 5 ns where D falls as CLK starts to fall, and not where D falls 40 % into it
@pytest.mark.parametrize("transition, share, racing", [(5e-9, 0.0, True), (2.5e-9, 0.4, False),
                                                       (0.25e-9, 0.4, False)])
def test_race_verdict_against_a_plain_deck(work, transition, share, racing):
    cond, kit_facts = condition(work / "bench", "ff", 1.32, 125)
    found = falling_edge.races(CELL, cond, transition, work / "bench/run", kit_facts)
    assert (found > 0) is racing

    # Q stored 1; D falls when the slowly falling CLK is SHARE of the way down its ramp, while both passes
    # conduct
    ramp = bench.ramp_time(kit_facts.grid, transition, "fall")
    start = 1e-9
    toggle = start + share * ramp
    end = start + ramp + 3e-9
    text = "\n".join([
        "* falling-edge race, Q stored 1 and D falling during the CLK fall",
        f".include {cond.header}", f".include {SCHEMATIC}",
        "x1 clk d q vdd 0 uguisu_acff_1", "vdd vdd 0 1.32", "cq q 0 1f",
        f"vd d 0 pwl(0 1.32 {toggle:.6g} 1.32 {toggle + 3e-11:.6g} 0)",
        f"vclk clk 0 pwl(0 1.32 {start:.6g} 1.32 {start + ramp:.6g} 0)",
        ".ic v(x1.m)=0 v(x1.mn)=1.32 v(x1.s)=1.32 v(x1.sn)=0",
        ".control", "set num_threads=1", f"tran 10p {end:.6g} 0 10p",
        f"meas tran qmin min v(q) from={start:.6g} to={end - 1e-10:.6g}", "quit", ".endc", ".end"]) + "\n"
    qmin = plain(work / "plain", text, kit_facts)["qmin"]
    assert (qmin < 0.66) is racing


EXTRACTED = ROOT / "build/extracted/uguisu_acff_1.spice"


def test_write_bench_loses_the_capture_of_the_bare_edge_cold_pair(work):
    # the cold pair that lib/ held before its confirmation at 2 ps steps, on the extracted netlist that `make`
    # builds: CLK through CLOCK_SOURCE_OHM, steps of at most 2 ps and Q judged again at SETTLED_S lose the
    # capture of 1 over a stored 0, which Q still held 3 ns after the cycle
    assert EXTRACTED.is_file(), "run make first: the bench needs the extracted netlist"
    kit_facts = bench.kit()
    root = work / "root"
    (root / "lib").mkdir(parents=True)
    shutil.copy(ROOT / "tests/cases/benches/bare_edge_cold.lib", root / "lib/uguisu_cold_1p08V_m40C.lib")
    header = acff_sizing.header(work / "bench", kit_facts, "ss", 1.08, -40)
    cond = bench.Condition("cold_1p08V_m40C", "ss", 1.08, -40, header, EXTRACTED, work / "bench")
    figures, reason = write.measure(CELL, cond, root, work / "bench/write")
    assert reason is None
    assert figures["acff_liberty_high_pulse_ps"] == pytest.approx(1571.88)
    assert figures["acff_failures"] == 1
