import dataclasses
import shutil
import subprocess
from pathlib import Path

import pytest

from uguisu.characterise import config
from uguisu.views import verilog

ROOT = Path(__file__).resolve().parents[1]
# the library with the DICE ACFF, which signoff/uguisu.toml lists once its layout exists
WITH_DICE = "tests/cases/library_with_dice.toml"
CASES = ROOT / "tests" / "cases"

BENCH = """`timescale 1ns / 1ps
module bench;
  reg a, b;
  wire y;
  uguisu_half_c_1 element (.A(a), .B(b), .Y(y));
  initial begin
    a = 1; b = 1;
    #1 $display("%b", y);
    b = 0;
    #1 $display("%b", y);
    a = 0;
    #0.05 $display("%b", y);
    #1 $display("%b", y);
    $finish(0);
  end
endmodule
"""


def library_with(case):
    """The project's cells, with the typical corner's Liberty taken from a test case."""
    lib = config.read(WITH_DICE, ROOT)
    corners = tuple(dataclasses.replace(c, lib=f"tests/cases/{case}") if c.process == "tt" else c
                    for c in lib.corners)
    return dataclasses.replace(lib, corners=corners)


def texts(case="verilog_typ.lib"):
    found = verilog.verilog_texts(library_with(case), ROOT, "python -m uguisu.views.verilog")
    return {path.stem: text for path, text in found.items()}


def test_model_holds_function_three_state_and_table_delays():
    text = texts()["uguisu_half_c_1"]
    assert text.startswith("// uguisu_half_c_1: written by python -m uguisu.views.verilog from "
                           "tests/cases/verilog_typ.lib")
    assert "module uguisu_half_c_1 (A, B, Y);" in text
    assert "assign Y = (A & ~B) ? 1'bz : ~A;" in text
    assert "(A => Y) = (0.114, -0.027);" in text
    assert "(B => Y) = (-0.038, 0.101);" in text


@pytest.mark.parametrize("enable, disable", [("0.15, 0.3", "0.05, 0.1"), ("0.15, 0.1", "0.05, 0.3")])
def test_greatest_rise_table_is_taken_in_either_order(work, enable, disable):
    text = (CASES / "verilog_typ.lib").read_text()
    text = text.replace('"0.15, 0.3"', f'"{enable}"').replace('"0.05, 0.1"', f'"{disable}"')
    (work / "typ.lib").write_text(text)
    lib = library_with("verilog_typ.lib")
    lib = dataclasses.replace(lib, corners=tuple(dataclasses.replace(c, lib="typ.lib") if c.process == "tt" else c
                                                 for c in lib.corners))
    found = verilog.verilog_texts(lib, work, "python -m uguisu.views.verilog")
    assert "(CLK => Y) = (0.3, 0.142);" in found[work / "verilog" / "uguisu_clocked_half_c_1.v"]


@pytest.mark.parametrize("case, word", [("verilog_off_grid.lib", "grid"), ("verilog_short_row.lib", "values"),
                                        ("no_such.lib", "no Liberty")])
def test_garbled_or_missing_table_fails(case, word):
    with pytest.raises(verilog.VerilogError, match=word):
        texts(case)


def test_ports_that_differ_from_liberty_fail():
    lib = library_with("verilog_typ.lib")
    cell = dataclasses.replace(lib.cells[0], ports=("A", "B", "C", "Y", "VDD", "VSS"))
    with pytest.raises(verilog.VerilogError, match="ports"):
        verilog.verilog_texts(dataclasses.replace(lib, cells=(cell,)), ROOT, "python -m uguisu.views.verilog")


def test_liberty_and_models_in_folders_of_their_own(work, monkeypatch):
    shutil.copytree(ROOT / "signoff", work / "signoff")
    (work / "built").mkdir()
    shutil.copy(CASES / "verilog_typ.lib", work / "built/uguisu_typ_1p20V_25C.lib")
    monkeypatch.chdir(work)
    assert verilog.main(["--lib-dir", "built", "--out", "models"]) == 0
    text = (work / "models/uguisu_half_c_1.v").read_text()
    assert text.startswith("// uguisu_half_c_1: written by python -m uguisu.views.verilog --lib-dir built --out models "
                           "from built/uguisu_typ_1p20V_25C.lib")
    assert not (work / "verilog").exists()


def test_missing_liberty_writes_nothing(work, monkeypatch, capsys):
    shutil.copytree(ROOT / "signoff", work / "signoff")
    monkeypatch.chdir(work)
    assert verilog.main([]) == 1
    assert "no Liberty" in capsys.readouterr().err
    assert not (work / "verilog").exists()


def icarus(work, cell, bench_text):
    """What the bench prints with the cell's generated model, run through Icarus with its specify delays."""
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    (work / "cell.v").write_text(texts()[cell])
    (work / "bench.v").write_text(bench_text)
    subprocess.run(["iverilog", "-gspecify", "-o", "bench.vvp", "bench.v", "cell.v"], cwd=work, check=True,
                   capture_output=True)
    shown = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=work, check=True, capture_output=True, text=True)
    return shown.stdout.split()


def test_icarus_floats_and_drives_the_output(work):
    assert icarus(work, "uguisu_half_c_1", BENCH) == ["0", "z", "z", "1"]


FLOP_BENCH = """`timescale 1ns / 1ps
module bench;
  reg clk, d;
  wire q;
  uguisu_acff_1 flop (.CLK(clk), .D(d), .Q(q));
  initial begin
    clk = 0; d = 1;
    #2 clk = 1;
    #2 $display("%b", q);
    d = 0;
    #2 $display("%b", q);
    clk = 0;
    #2 clk = 1;
    #0.5 $display("%b", q);
    #2 $display("%b", q);
    $finish(0);
  end
endmodule
"""


def test_flop_model_holds_its_register_and_checks():
    text = texts()["uguisu_acff_1"]
    assert "module uguisu_acff_1 (CLK, D, Q);" in text
    assert "  always @(posedge CLK) IQ <= D;\n  assign Q = IQ;" in text
    assert "(posedge CLK => (Q : D)) = (0.255, 0.991);" in text
    assert "$setuphold(posedge CLK, posedge D, 0.484, -0.069);" in text
    assert "$setuphold(posedge CLK, negedge D, 0.319, -0.072);" in text
    assert "$width(posedge CLK, 0.134);" in text
    assert "$width(negedge CLK, 0.317);" in text


def test_icarus_captures_on_the_rising_edge_after_its_delay(work):
    # the fall takes 0.991 ns, so Q is still 1 half a nanosecond after the edge
    assert icarus(work, "uguisu_acff_1", FLOP_BENCH) == ["1", "1", "1", "0"]


def test_flop_with_two_outputs_drives_both_with_their_own_delays():
    text = texts()["uguisu_dice_acff_1"]
    assert "module uguisu_dice_acff_1 (CLK, D, Q, Q_N);" in text
    assert "  input CLK;\n  input D;\n  output Q;\n  output Q_N;\n" in text
    assert "  wire IQN = ~IQ;\n" in text
    assert "  always @(posedge CLK) IQ <= D;\n  assign Q = IQ;\n  assign Q_N = IQN;\n" in text
    assert "(posedge CLK => (Q : D)) = (0.412, 0.667);" in text
    assert "(posedge CLK => (Q_N : D)) = (0.278, 0.845);" in text
    assert text.count("$setuphold") == 2 and text.count("$width") == 2


DICE_BENCH = """`timescale 1ns / 1ps
module bench;
  reg clk, d;
  wire q, q_n;
  uguisu_dice_acff_1 flop (.CLK(clk), .D(d), .Q(q), .Q_N(q_n));
  initial begin
    clk = 0; d = 1;
    #2 clk = 1;
    #2 $display("%b%b", q, q_n);
    d = 0;
    clk = 0;
    #2 clk = 1;
    #0.5 $display("%b%b", q, q_n);
    #0.4 $display("%b%b", q, q_n);
    #2 $display("%b%b", q, q_n);
    $finish(0);
  end
endmodule
"""


def test_icarus_moves_q_n_against_q_after_its_own_delay(work):
    # Q_N rises 0.278 ns and Q falls 0.667 ns after the edge, so both are 1 half a nanosecond after it
    assert icarus(work, "uguisu_dice_acff_1", DICE_BENCH) == ["10", "11", "01", "01"]


RISING_Q_N = '''        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ("0.2, 0.25"'''


def garbled_library(work, liberty_text):
    """The project's cells, with the typical corner's Liberty written into WORK from LIBERTY_TEXT."""
    (work / "typ.lib").write_text(liberty_text)
    lib = library_with("verilog_typ.lib")
    return dataclasses.replace(lib, corners=tuple(dataclasses.replace(c, lib="typ.lib") if c.process == "tt" else c
                                                  for c in lib.corners))


@pytest.mark.parametrize("old, new, word", [
    ('      function : "IQN";', '      function : "IQ";', "not the ff group's IQN"),
    ('    pin (Q_N) {\n      direction : output;', '    pin (Q_N) {\n      direction : input;', "outputs"),
    ('        cell_fall (TIMING_DELAY_7x7ds1) {\n          values ("0.7, 0.8", "0.75, 0.845");\n        }\n', '',
     "Q_N has no cell_fall"),
    (RISING_Q_N, RISING_Q_N.replace("rising_edge", "falling_edge"), "Q_N has no single rising_edge"),
])
def test_garbled_complement_fails(work, old, new, word):
    text = (CASES / "verilog_typ.lib").read_text()
    assert text.count(old) == 1
    with pytest.raises(verilog.VerilogError, match=word):
        verilog.verilog_texts(garbled_library(work, text.replace(old, new)), work, "python -m uguisu.views.verilog")


@pytest.mark.parametrize("old, new, word", [
    ("    ff (IQ, IQN) {\n      clocked_on", "    ffx (IQ, IQN) {\n      clocked_on", "0 ff groups"),
    ('timing_type : setup_rising;', 'timing_type : recovery_rising;', "recovery_rising"),
    ('      clocked_on : "CLK";', '      clocked_on : "D";', "clocked_on"),
    ('      function : "IQ";', '      function : "D";', "names D"),
    ('        fall_constraint (mpw_CONSTRAINT_4x4) {\n          values ("0.317, 0.9");\n        }\n', '',
     "fall_constraint"),
    ('    index_1 ("0.0186, 0.51636");\n  }\n  cell', '    index_1 ("0.02, 0.51636");\n  }\n  cell', "grid"),
])
def test_garbled_flop_liberty_fails(work, old, new, word):
    text = (CASES / "verilog_typ.lib").read_text()
    assert old in text
    with pytest.raises(verilog.VerilogError, match=word):
        verilog.verilog_texts(garbled_library(work, text.replace(old, new)), work, "python -m uguisu.views.verilog")
