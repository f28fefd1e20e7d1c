"""Verilog model writer"""
import shutil
import subprocess
from pathlib import Path

import pytest

from ilex import verilog

CASES = Path(__file__).parent / "cases" / "verilog"


def written(name, folder):
    print(f"writing the model of {name}")
    assert verilog.main([str(CASES / f"{name}.json"), "--out-dir", str(folder)]) == 0
    return folder / f"{name}.v"


def refused(name, folder, capsys, words):
    print(f"refusing {name}")
    stale = folder / f"{name}.v"
    stale.parent.mkdir(parents=True, exist_ok=True)
    stale.write_text("// left from an earlier run\n")
    assert verilog.main([str(CASES / f"{name}.json"), "--out-dir", str(folder)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert f"{name}.json" in error
    assert words in error
    assert not stale.exists()


def simulate(folder, bench, model):
    (folder / "tb.v").write_text(bench)
    subprocess.run(["iverilog", "-g2005", "-s", "tb", "-o", str(folder / "tb.vvp"), str(folder / "tb.v"), str(model)],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(folder / "tb.vvp")], capture_output=True, text=True, check=True)
    assert result.stderr == ""
    return result.stdout.splitlines()


# combinational models

def test_aoi22_model_in_kit_form(tmp_path):
    text = written("ilex_try_aoi22_1", tmp_path).read_text()
    print(text)
    lines = text.splitlines()
    assert lines[0] == f"// ilex.verilog from {(CASES / 'ilex_try_aoi22_1.json').as_posix()}"
    assert lines[1:4] == ["`timescale 1ns/10ps", "`celldefine", "module ilex_try_aoi22_1 (Y, A1, A2, B1, B2);"]
    assert "\tassign Y = ~(A1 & A2 | B1 & B2);" in lines
    assert lines[-2:] == ["endmodule", "`endcelldefine"]
    assert "VDD" not in text and "specify" not in text


def test_xor_model_simulates(tmp_path):
    model = written("ilex_try_xor2_1", tmp_path)
    rows = simulate(tmp_path, (
        "`timescale 1ns/10ps\n"
        "module tb;\n"
        "  reg A, B; wire X; integer i;\n"
        "  ilex_try_xor2_1 dut (.X(X), .A(A), .B(B));\n"
        '  initial for (i = 0; i < 4; i = i + 1) begin {B, A} = i; #1 $display("%b%b %b", A, B, X); end\n'
        "endmodule\n"), model)
    print(rows)
    assert rows == ["00 0", "10 1", "01 1", "11 0"]


# flip-flops

FLIP_FLOP_BENCH = """`timescale 1ns/10ps
module tb;
  reg CLK = 0, D = 0;
  wire Q, Q_N;
  ilex_try_dff_1 dut (.Q(Q), .Q_N(Q_N), .CLK(CLK), .D(D));
  initial begin
    #1 $display("start %b%b", Q, Q_N);
    D = 1; #1 CLK = 1; #1 $display("rise D=1 %b%b", Q, Q_N);
    D = 0; #1 $display("D falls while CLK is high %b%b", Q, Q_N);
    CLK = 0; #1 $display("fall %b%b", Q, Q_N);
    CLK = 1; #1 $display("rise D=0 %b%b", Q, Q_N);
    D = 1; #1 CLK = 0; #1 $display("fall with D=1 %b%b", Q, Q_N);
    CLK = 1; #1 $display("rise D=1 %b%b", Q, Q_N);
  end
endmodule
"""


def test_flip_flop_captures_at_the_rising_edge_only(tmp_path):
    model = written("ilex_try_dff_1", tmp_path)
    print(model.read_text())
    rows = simulate(tmp_path, FLIP_FLOP_BENCH, model)
    print("\n".join(rows))
    assert rows == [
        "start xx",
        "rise D=1 10",
        "D falls while CLK is high 10",
        "fall 10",
        "rise D=0 01",
        "fall with D=1 01",
        "rise D=1 10",
    ]


def test_flip_flop_on_an_inverted_clock_captures_at_the_falling_edge(tmp_path):
    model = written("ilex_try_dffn_1", tmp_path)

    # Start the clock high, because a clock leaving X towards 0 is already a rising edge of !CLK.
    rows = simulate(tmp_path, (
        "`timescale 1ns/10ps\n"
        "module tb;\n"
        "  reg CLK = 1, D = 0;\n"
        "  wire Q;\n"
        "  ilex_try_dffn_1 dut (.Q(Q), .CLK(CLK), .D(D));\n"
        "  initial begin\n"
        '    #1 $display("start %b", Q);\n'
        '    D = 1; #1 CLK = 0; #1 $display("fall D=1 %b", Q);\n'
        '    D = 0; #1 $display("D falls while CLK is low %b", Q);\n'
        '    CLK = 1; #1 $display("rise %b", Q);\n'
        '    CLK = 0; #1 $display("fall D=0 %b", Q);\n'
        "  end\n"
        "endmodule\n"), model)
    print("\n".join(rows))
    assert rows == ["start x", "fall D=1 1", "D falls while CLK is low 1", "rise 1", "fall D=0 0"]


# refusals

@pytest.mark.parametrize("name, words", [
    ("ilex_try_garbled_1", "function of Y"),
    ("ilex_try_unknown_1", "C1, C2, which are not inputs"),
    ("ilex_try_broken_1", "not valid JSON"),
    ("ilex_try_absent_1", "does not exist"),
    ("ilex_try_latch_1", "kind 'latch' has no model yet"),
    ("ilex_try_noff_1", "needs a ff object"),
    ("ilex_try_named_1", "ilex_try_other_1"),
    ("ilex_try_supply_1", "VPWR"),
    ("ilex_try_keyword_1", "iverilog refuses the model"),
])
def test_bad_description_is_refused(tmp_path, capsys, name, words):
    refused(name, tmp_path, capsys, words)


def test_one_bad_cell_fails_the_run_but_not_the_others(tmp_path, capsys):
    arguments = [str(CASES / "ilex_try_aoi22_1.json"), str(CASES / "ilex_try_garbled_1.json")]
    assert verilog.main(arguments + ["--out-dir", str(tmp_path)]) == 1
    output = capsys.readouterr()
    print(output.out, output.err)
    assert "ilex_try_aoi22_1: combinational model written" in output.out and "iverilog compiles it" in output.out
    assert (tmp_path / "ilex_try_aoi22_1.v").is_file() and not (tmp_path / "ilex_try_garbled_1.v").exists()


def test_missing_iverilog_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert shutil.which("iverilog") is None
    refused("ilex_try_aoi22_1", tmp_path, capsys, "iverilog is not on PATH")
