"""Verilog model writer"""
import json
import re
import shutil
import subprocess
import warnings
from decimal import Decimal
from pathlib import Path

import pytest

from ilex import verilog

CASES = Path(__file__).parent / "cases" / "verilog"
LIBERTY = CASES / "ilex_typ_cases.lib"
A1_RISE_VALUES = """          values ( \\
            "0.1023, 0.1339, 0.16", \\
            "0.1451, 0.186, 0.2176", \\
            "0.1804, 0.2251, 0.2604" \\
          );"""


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


def timed(name, folder, liberty=LIBERTY):
    print(f"writing the model of {name} with delays from {liberty.name}")
    assert verilog.main([str(CASES / f"{name}.json"), "--liberty", str(liberty), "--out-dir", str(folder)]) == 0
    return folder / f"{name}.v"


def edited(folder, edits):
    """The case Liberty with each (old, new) text of EDITS replaced once, written to FOLDER."""
    text = LIBERTY.read_text()
    for old, new in edits:
        assert old in text, f"{old!r} is not in {LIBERTY.name}"
        text = text.replace(old, new, 1)
    liberty = folder / "edited" / LIBERTY.name
    liberty.parent.mkdir(parents=True, exist_ok=True)
    liberty.write_text(text)
    return liberty


def compiled(folder, bench, *models, options=()):
    """What iverilog says while it compiles BENCH with MODELS."""
    (folder / "tb.v").write_text(bench)
    result = subprocess.run(["iverilog", "-g2005", *options, "-s", "tb", "-o", str(folder / "tb.vvp"),
                             str(folder / "tb.v"), *map(str, models)], capture_output=True, text=True)
    said = (result.stdout + result.stderr).strip()
    print(said)
    assert result.returncode == 0, said
    return said


def ran(folder):
    result = subprocess.run(["vvp", "-n", str(folder / "tb.vvp")], capture_output=True, text=True, check=True)
    assert result.stderr == ""
    return result.stdout.splitlines()


def simulate(folder, bench, *models, options=()):
    compiled(folder, bench, *models, options=options)
    return ran(folder)


# combinational models

def test_aoi22_model_in_kit_form(tmp_path):
    text = written("ilex_try_aoi22_1", tmp_path).read_text()
    print(text)
    lines = text.splitlines()
    assert lines[0] == f"// ilex.verilog from {(CASES / 'ilex_try_aoi22_1.json').as_posix()}"
    assert lines[1:4] == ["`timescale 1ps/1ps", "`celldefine", "module ilex_try_aoi22_1 (Y, A1, A2, B1, B2);"]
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


@pytest.mark.parametrize("mode", ["function", "timed"])
def test_flip_flop_captures_at_the_rising_edge_only(tmp_path, mode):
    model = (written if mode == "function" else timed)("ilex_try_dff_1", tmp_path)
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
    ("ilex_try_notifier_1", "pin notifier clashes"),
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


# specify blocks from the typical Liberty

def test_gate_delays_are_the_table_point(tmp_path):
    text = timed("ilex_try_aoi22_1", tmp_path).read_text()
    print(text)
    lines = text.splitlines()
    assert lines[0] == (f"// ilex.verilog from {(CASES / 'ilex_try_aoi22_1.json').as_posix()} "
                        f"and {LIBERTY.as_posix()}")
    assert "\t// delays: ilex_typ_cases.lib at input slew 0.0966 ns and load 0.0234 pF, in ps" in lines

    # rise above fall on A1, below it on B2, so a swap of rise and fall or of the sense shows
    assert "\t\t(A1 => Y) = (186, 93);" in lines
    assert "\t\t(B2 => Y) = (71, 128);" in lines

    # 0.17351 ns lies just past the half picosecond, 0.08749 ns just short of it
    assert "\t\t(A2 => Y) = (174, 101);" in lines
    assert "\t\t(B1 => Y) = (158, 87);" in lines
    assert text.count("=>") == 4 and "notifier" not in text


def test_non_unate_delays_keep_rise_and_fall(tmp_path):
    lines = timed("ilex_try_xor2_1", tmp_path).read_text().splitlines()
    print("\n".join(lines))
    assert "\t\t(A => X) = (142, 97);" in lines
    assert "\t\t(B => X) = (83, 119);" in lines


def test_flip_flop_delays_and_checks(tmp_path):
    text = timed("ilex_try_dff_1", tmp_path).read_text()
    print(text)
    lines = text.splitlines()
    assert "\treg notifier;" in lines
    assert "\t\t(CLK => Q) = (312, 287);" in lines
    assert "\t\t(CLK => Q_N) = (335, 301);" in lines
    assert ("\t// setup and hold: larger of rise and fall constraint at data slew 0.0186 ns and CLK slew 0.0186 ns, "
            "in ps") in lines
    assert "\t// pulse widths: at CLK slew 0.0186 ns, in ps" in lines

    # Setup takes the fall table (0.118 over 0.061) and hold the rise table (-0.012 over -0.034). Both tables
    # hold larger and smaller values further on, so neither a largest nor a least pick passes.
    assert "\t\t$setuphold(posedge CLK, D, 118, -12, notifier);" in lines
    assert "\t\t$setuphold(posedge CLK, D, 118, -12);" in lines

    # the high width table grows after its first point, the low width table shrinks
    assert "\t\t$width(posedge CLK, 180, 0, notifier);" in lines
    assert "\t\t$width(negedge CLK, 280, 0, notifier);" in lines


def test_flip_flop_on_an_inverted_clock_checks_the_falling_edge(tmp_path):
    lines = timed("ilex_try_dffn_1", tmp_path).read_text().splitlines()
    print("\n".join(lines))
    assert "\t\t(CLK => Q) = (298, 276);" in lines

    # here setup takes the rise table (0.124 over 0.072) and hold the fall table (-0.015 over -0.037)
    assert "\t\t$setuphold(negedge CLK, D, 124, -15, notifier);" in lines
    assert "\t\t$width(posedge CLK, 190, 0, notifier);" in lines
    assert "\t\t$width(negedge CLK, 220, 0, notifier);" in lines


@pytest.mark.parametrize("value, values, expected", [
    # nearest picosecond, halves away from zero
    ("0.1864999", ("0.1", "0.3"), "186"),
    ("0.1865", ("0.1", "0.3"), "187"),
    ("-0.0414999", ("-0.1", "0.02"), "-41"),
    ("-0.0415", ("-0.1", "0.02"), "-42"),
    ("2.5074", ("0.0186", "4.179"), "2507"),
    # back inside the table when rounding leaves it
    ("0.1235", ("0.1", "0.124"), "124"),
    ("0.1235", ("0.1", "0.12399"), "123"),
    ("0.14125", ("0.14125", "4.179"), "142"),
    ("0.14125", ("0.141", "4.179"), "141"),
    ("-0.0415", ("-0.0415", "0.02"), "-41"),
    ("-0.0415", ("-0.042", "0.02"), "-42"),
    ("-0.0004", ("-0.001", "0.001"), "0"),
])
def test_values_are_rounded_into_their_table_range(value, values, expected):
    result = verilog.rounded(Decimal(value), [Decimal(number) for number in values], "case")
    print(f"{value} ns within {values} ns is written {result} ps")
    assert result == expected


@pytest.mark.parametrize("values, expected", [
    (("0.12341", "0.12349"), None),
    (("0.12341", "0.1239999"), None),
    (("0.12341", "0.124"), "124"),
])
def test_table_without_a_whole_picosecond_is_refused(values, expected):
    values = [Decimal(number) for number in values]
    print(f"rounding 0.1235 ns within {values} ns")
    if expected is None:
        with pytest.raises(verilog.VerilogError, match=f"no whole ps lies between {values[0]} and {values[1]} ns"):
            verilog.rounded(Decimal("0.1235"), values, "case")
    else:
        assert verilog.rounded(Decimal("0.1235"), values, "case") == expected


def test_path_delays_apply_in_simulation(tmp_path):
    print("Q and Q_N move by their CLK arcs, Y by its A1 arc")
    flip_flop = timed("ilex_try_dff_1", tmp_path)
    gate = timed("ilex_try_aoi22_1", tmp_path)
    rows = simulate(tmp_path, (
        "`timescale 1ns/1ps\n"
        "module tb;\n"
        "  reg CLK = 0, D = 1, A1 = 1, A2 = 1, B1 = 0, B2 = 0;\n"
        "  wire Q, Q_N, Y;\n"
        "  ilex_try_dff_1 register (.Q(Q), .Q_N(Q_N), .CLK(CLK), .D(D));\n"
        "  ilex_try_aoi22_1 gate (.Y(Y), .A1(A1), .A2(A2), .B1(B1), .B2(B2));\n"
        "  initial begin\n"
        "    #1 CLK = 1; #1 CLK = 0; D = 0; #1 CLK = 1;\n"
        "    #1 A1 = 0; #1 A1 = 1;\n"
        "  end\n"
        '  always @(Q) $display("%.3f Q %b", $realtime, Q);\n'
        '  always @(Q_N) $display("%.3f Q_N %b", $realtime, Q_N);\n'
        '  always @(Y) $display("%.3f Y %b", $realtime, Y);\n'
        "endmodule\n"), flip_flop, gate, options=["-gspecify"])
    print("\n".join(rows))

    # Y leaves X at time 0 by the least of its four fall delays, so that row is left out
    assert rows[1:] == ["1.301 Q_N 0", "1.312 Q 1", "3.287 Q 0", "3.335 Q_N 1", "4.186 Y 1", "5.093 Y 0"]


def test_miss_setuphold_notifier_fires_inside_the_setup_window(tmp_path):
    # Listed miss: Icarus Verilog 13 compiles $setuphold under -gspecify but never runs it, so the notifier
    # keeps its value.
    model = timed("ilex_try_dff_1", tmp_path)
    cell, _ = verilog.read_cell(CASES / "ilex_try_dff_1.json")
    setup = int(verilog.cell_timing(verilog.read_liberty(LIBERTY), cell).checks[0].setup)
    assert setup > 1
    early = setup // 2
    print(f"setup is {setup} ps, D moves {early} ps before the second rising edge")
    said = compiled(tmp_path, (
        "`timescale 1ps/1ps\n"
        "module tb;\n"
        "  reg CLK = 0, D = 0;\n"
        "  wire Q, Q_N;\n"
        "  ilex_try_dff_1 dut (.Q(Q), .Q_N(Q_N), .CLK(CLK), .D(D));\n"
        "  initial begin\n"
        "    dut.notifier = 1'b0;\n"
        '    #2000 CLK = 1; #1000 $display("D settled early, notifier %b", dut.notifier);\n'
        f"    #1000 CLK = 0; #{2000 - early} D = 1; #{early} CLK = 1;\n"
        '    #1000 $display("D inside the setup window, notifier %b", dut.notifier);\n'
        "  end\n"
        "endmodule\n"), model, options=["-gspecify"])
    rows = ran(tmp_path)
    print("\n".join(rows))
    assert rows[0] == "D settled early, notifier 0"
    if rows[1:] == ["D inside the setup window, notifier 1"]:
        print("the notifier fires, so Icarus Verilog runs timing checks now and this is no longer a miss")
        return

    assert rows[1:] == ["D inside the setup window, notifier 0"]
    assert "warning: Timing checks are not supported" in said
    miss = f"iverilog does not run timing checks, so $setuphold of ilex_try_dff_1 leaves the notifier at 0 " \
           f"when D moves {early} ps before CLK"
    print(f"MISS: {miss}")
    # show the miss in the summary of every run, which pytest -q keeps
    warnings.warn(f"listed miss: {miss}")


# tools that read the models

READERS = {
    "iverilog": ["iverilog", "-g2005", "-Wall", "-o", "model.vvp", "{model}"],
    "iverilog -gspecify": ["iverilog", "-g2005", "-Wall", "-gspecify", "-o", "model.vvp", "{model}"],
    "yosys": ["yosys", "-p", "read_verilog {model}"],
    "yosys -specify": ["yosys", "-p", "read_verilog -specify {model}"],
}


def read_by(reader, model, folder):
    """Exit code of READER on MODEL and what it said."""
    command = [word.format(model=model) for word in READERS[reader]]
    assert shutil.which(command[0]) is not None, f"{command[0]} is not on PATH"
    print(f"running {' '.join(command)}")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    said = (result.stdout + result.stderr).strip()
    print(said)
    return result.returncode, said


# the flip-flop under iverilog -gspecify is a listed miss of its own
@pytest.mark.parametrize("name, reader", [
    (name, reader) for name in ("ilex_try_aoi22_1", "ilex_try_dff_1") for reader in READERS
    if (name, reader) != ("ilex_try_dff_1", "iverilog -gspecify")
])
def test_tools_read_the_model_without_a_word(tmp_path, name, reader):
    code, said = read_by(reader, timed(name, tmp_path), tmp_path)
    assert code == 0
    if reader.startswith("iverilog"):
        assert said == ""
    else:
        assert not [line for line in said.splitlines() if "warning" in line.lower() or "error" in line.lower()]


def test_miss_iverilog_gspecify_reads_the_flip_flop_without_a_word(tmp_path):
    # Listed miss: Icarus Verilog 13 warns once for every timing check it will not run.
    model = timed("ilex_try_dff_1", tmp_path)
    code, said = read_by("iverilog -gspecify", model, tmp_path)
    assert code == 0
    if said == "":
        print("iverilog -gspecify reads the timing checks without a word now, so this is no longer a miss")
        return

    # every warning names one timing check that Icarus reads
    lines = model.read_text().splitlines()
    checks = {number for number, line in enumerate(lines, 1)
              if line.strip().startswith(("$setuphold(", "$width(")) and "notifier" in line}
    warned = set()
    for line in said.splitlines():
        match = re.fullmatch(rf"{re.escape(str(model))}:(\d+): warning: Timing checks are not supported\.", line.strip())
        assert match, line
        warned.add(int(match.group(1)))
    assert warned == checks and len(checks) == 3
    miss = f"iverilog -gspecify warns that timing checks are not supported on lines {sorted(warned)} of {model.name}"
    print(f"MISS: {miss}")
    # show the miss in the summary of every run, which pytest -q keeps
    warnings.warn(f"listed miss: {miss}")


# Liberty that cannot give a model

def refused_by_liberty(name, liberty, folder, capsys, words):
    print(f"refusing {name} with {liberty}")
    stale = folder / f"{name}.v"
    stale.write_text("// left from an earlier run\n")
    assert verilog.main([str(CASES / f"{name}.json"), "--liberty", str(liberty), "--out-dir", str(folder)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert words in error
    assert not stale.exists()


def test_missing_liberty_fails(tmp_path, capsys):
    refused_by_liberty("ilex_try_aoi22_1", tmp_path / "absent.lib", tmp_path, capsys,
                       f"Liberty {tmp_path / 'absent.lib'} does not exist")


@pytest.mark.parametrize("name, edits, words", [
    # whole library
    ("ilex_try_aoi22_1", [("  cell (ilex_try_xor2_1) {", "  cell (ilex_try_xor2_1) {{")], "cannot be parsed"),
    ("ilex_try_aoi22_1", [('time_unit : "1ns";', 'time_unit : "1ps";')], "time_unit is 1ps, not 1ns"),
    ("ilex_try_aoi22_1", [("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);")], "not (1,pf)"),
    ("ilex_try_aoi22_1", [("cell (ilex_try_xor2_1)", "cell (ilex_try_aoi22_1)")], "cell ilex_try_aoi22_1 is defined twice"),
    # cell and arcs
    ("ilex_try_aoi22_1", [("cell (ilex_try_aoi22_1)", "cell (ilex_try_other_1)")], "has no cell ilex_try_aoi22_1"),
    ("ilex_try_aoi22_1", [('related_pin : "B2";', 'related_pin : "B9";')],
     "ilex_try_aoi22_1: no combinational timing group for arc B2 => Y"),
    ("ilex_try_aoi22_1", [('related_pin : "B2";', 'related_pin : "B2 C1";')],
     "ilex_try_aoi22_1: timing groups the model has no place for: combinational C1 => Y"),
    ("ilex_try_aoi22_1", [('related_pin : "A2";', 'related_pin : "A1";')],
     "ilex_try_aoi22_1: 2 combinational timing groups for arc A1 => Y, not one"),
    ("ilex_try_aoi22_1", [('        related_pin : "A1";\n', "")], "a timing group of pin Y has no related_pin"),
    ("ilex_try_aoi22_1", [("timing_type : combinational;", "timing_type : combinational;\n timing_type : combinational;")],
     "timing_type is given 2 times"),
    ("ilex_try_dff_1", [("timing_type : rising_edge;", "timing_type : falling_edge;")],
     "ilex_try_dff_1: no rising_edge timing group for arc CLK => Q"),
    ("ilex_try_dff_1", [("timing_type : setup_rising;", "timing_type : recovery_rising;")],
     "ilex_try_dff_1: no setup_rising timing group for D against CLK"),
    ("ilex_try_dff_1", [("timing_type : min_pulse_width;", "timing_type : minimum_period;")],
     "ilex_try_dff_1: no min_pulse_width timing group for pin CLK"),
    # tables
    ("ilex_try_aoi22_1", [("cell_fall (TIMING_DELAY_3x3)", "cell_fail (TIMING_DELAY_3x3)")],
     "arc A1 => Y has 0 cell_fall tables, not one"),
    ("ilex_try_aoi22_1", [("cell_rise (TIMING_DELAY_3x3)", "cell_rise (TIMING_DELAY_9x9)")],
     "arc A1 => Y, cell_rise: no lu_table_template TIMING_DELAY_9x9"),
    ("ilex_try_aoi22_1", [("variable_1 : input_net_transition;", "variable_1 : total_output_net_capacitance;"),
                          ("variable_2 : total_output_net_capacitance;", "variable_2 : input_net_transition;")],
     "template TIMING_DELAY_3x3 has variables"),
    ("ilex_try_aoi22_1", [('"0.1451, 0.186, 0.2176"', '"0.1451, 0.1B6, 0.2176"')], "unparsed numbers '0.1451, 0.1B6, 0.2176'"),
    ("ilex_try_aoi22_1", [('"0.1451, 0.186, 0.2176"', '"0.1451, NaN, 0.2176"')], "are not all finite"),
    ("ilex_try_aoi22_1", [('"0.1451, 0.186, 0.2176"', '"0.1451, 0.186"')], "cell_rise: rows of unequal length"),
    ("ilex_try_aoi22_1", [('index_2 ("0.001, 0.0234, 0.039");\n          values', 'index_2 ("0.001, 0.0234");\n          values')],
     "cell_rise: values are 3 by 3, the indices 3 by 2"),
    ("ilex_try_aoi22_1", [('    index_2 ("0.001, 0.0234, 0.039");\n', ""),
                          ('          index_2 ("0.001, 0.0234, 0.039");\n', "")], "cell_rise: no index_2"),
    ("ilex_try_aoi22_1", [('index_1 ("0.0186, 0.0966, 0.174");\n          index_2',
                           'index_1 ("0.0186, 0.0966, 0.174", "0.0186, 0.0966, 0.174");\n          index_2')],
     "cell_rise: index_1 has more than one row"),
    ("ilex_try_aoi22_1", [('index_1 ("0.0186, 0.0966, 0.174");\n          index_2 ("0.001, 0.0234, 0.039");\n'
                           + A1_RISE_VALUES, 'index_1 ("0.0186");\n          index_2 ("0.001");\n          values ("0.1023");')],
     "cell_rise: the table is too small for point (1, 1)"),
    ("ilex_try_aoi22_1", [('index_2 ("0.001, 0.0234, 0.039");\n          values ( \\\n            "0.05115',
                           'index_2 ("0.001, 0.0300, 0.039");\n          values ( \\\n            "0.05115')],
     "arc A1 => Y cell_fall has its point at slew 0.0966 and load 0.0300, arc A1 => Y cell_rise at slew 0.0966 and load 0.0234"),
    ("ilex_try_dff_1", [('values ("0.180, 0.250");', 'points ("0.180, 0.250");')],
     "rise_constraint has 0 values attributes, not one"),
    # check tables
    ("ilex_try_dff_1", [("variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;",
                         "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;")],
     "setup_rising of D against CLK, rise_constraint: template CONSTRAINT_2x2 has variables"),
    ("ilex_try_dff_1", [("  lu_table_template (mpw_CONSTRAINT_2x2) {\n    variable_1 : constrained_pin_transition;\n",
                         "  lu_table_template (mpw_CONSTRAINT_2x2) {\n    variable_1 : constrained_pin_transition;\n"
                         "    variable_2 : related_pin_transition;\n")],
     "min_pulse_width of CLK, rise_constraint: template mpw_CONSTRAINT_2x2 has variables"),
    ("ilex_try_dff_1", [('"0.061, 0.094"', '"0.061, 0.O94"')], "unparsed numbers '0.061, 0.O94'"),
    ("ilex_try_dff_1", [('values ("0.061, 0.094", "0.052, 0.083");', 'values ("0.061, 0.094");')],
     "setup_rising of D against CLK, rise_constraint: values are 1 by 2, the indices 2 by 2"),
    ("ilex_try_dff_1", [('values ("0.180, 0.250");', 'values ("0.180, 0.250", "0.180, 0.250");')],
     "min_pulse_width of CLK, rise_constraint: values are 2 by 2, the indices 1 by 2"),
    ("ilex_try_dff_1", [('index_2 ("0.0186, 0.51636");\n          values ("0.061',
                         'index_2 ("0.0200, 0.51636");\n          values ("0.061')],
     "setup_rising of D against CLK fall_constraint has its point at data slew 0.0186 and CLK slew 0.0186, "
     "setup_rising of D against CLK rise_constraint at data slew 0.0186 and CLK slew 0.0200"),
    ("ilex_try_dff_1", [('index_1 ("0.0186, 0.51636");\n          values ("0.280',
                         'index_1 ("0.0200, 0.51636");\n          values ("0.280')],
     "min_pulse_width of CLK fall_constraint has its point at CLK slew 0.0200, "
     "min_pulse_width of CLK rise_constraint at CLK slew 0.0186"),
    # values at the limits
    ("ilex_try_aoi22_1", [('"0.1451, 0.186, 0.2176"', '"0.1451, 0, 0.2176"')],
     "arc A1 => Y: cell_rise is 0 ns at the table point, not positive"),
    ("ilex_try_dff_1", [('values ("0.180, 0.250");', 'values ("0, -0.010");')],
     "min_pulse_width of CLK: rise_constraint is 0 ns at the table point, not positive"),
    ("ilex_try_dff_1", [('values ("0.180, 0.250");', 'values ("0, 0.250");')],
     "min_pulse_width of CLK: rise_constraint is 0 ns at the table point, not positive"),
    ("ilex_try_dff_1", [('values ("0.280, 0.210");', 'values ("-0.001, 0.210");')],
     "min_pulse_width of CLK: fall_constraint is -0.001 ns at the table point, not positive"),
])
def test_liberty_without_a_model_is_refused(tmp_path, capsys, name, edits, words):
    refused_by_liberty(name, edited(tmp_path, edits), tmp_path, capsys, words)


def test_smallest_positive_values_are_kept(tmp_path):
    liberty = edited(tmp_path, [('"0.1451, 0.186, 0.2176"', '"0.1451, 0.0001, 0.2176"'),
                                ('values ("0.180, 0.250");', 'values ("0.001, 0.0005");')])
    lines = timed("ilex_try_dff_1", tmp_path, liberty).read_text().splitlines() + \
        timed("ilex_try_aoi22_1", tmp_path, liberty).read_text().splitlines()
    print("\n".join(lines))
    assert "\t\t(A1 => Y) = (1, 93);" in lines
    assert "\t\t$width(posedge CLK, 1, 0, notifier);" in lines


@pytest.mark.parametrize("change, words", [
    ({"ff": {"clocked_on": "CLK&D", "next_state": "D"}}, "clock CLK & D has no edge a specify block can name"),
    ({"function": {"Q": "IQ&D", "Q_N": "IQN"}}, "output Q of a flip-flop depends on inputs"),
    ({"ff": {"clocked_on": "CLK", "next_state": "D", "clear": "D"}}, "clear and preset have no specify form yet"),
])
def test_flip_flop_without_a_specify_form_is_refused(tmp_path, capsys, change, words):
    record = json.loads((CASES / "ilex_try_dff_1.json").read_text())
    record.update(change)
    path = tmp_path / "cells" / "ilex_try_dff_1.json"
    path.parent.mkdir()
    path.write_text(json.dumps(record))
    print(f"refusing {record}")
    assert verilog.main([str(path), "--liberty", str(LIBERTY), "--out-dir", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "ilex_try_dff_1.json" in error and words in error


def test_cell_missing_from_the_liberty_fails_the_run_but_not_the_others(tmp_path, capsys):
    liberty = edited(tmp_path, [("cell (ilex_try_xor2_1)", "cell (ilex_try_other_1)")])
    arguments = [str(CASES / "ilex_try_aoi22_1.json"), str(CASES / "ilex_try_xor2_1.json")]
    assert verilog.main(arguments + ["--liberty", str(liberty), "--out-dir", str(tmp_path)]) == 1
    output = capsys.readouterr()
    print(output.out, output.err)
    assert "ilex_try_aoi22_1: combinational model with delays from" in output.out
    assert "has no cell ilex_try_xor2_1" in output.err and "1 of 2 models not written" in output.err
    assert (tmp_path / "ilex_try_aoi22_1.v").is_file() and not (tmp_path / "ilex_try_xor2_1.v").exists()
