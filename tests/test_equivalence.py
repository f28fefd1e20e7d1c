"""Switch-level equivalence check"""
import json
import shutil
from pathlib import Path

import pytest

from ilex import cdl, equivalence, names, verilog

CASES = Path(__file__).parent / "cases" / "equivalence"
NMOS = "sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1"
PMOS = "sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1"


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    """Verilog models of every case, written by ilex.verilog from the case JSON files."""
    folder = tmp_path_factory.mktemp("models")
    print("writing the Verilog models of the cases")
    assert verilog.main([str(path) for path in sorted(CASES.glob("*.json"))] + ["--out-dir", str(folder)]) == 0
    return folder


def check(name, models, tmp_path, rounds=None, cdl_dir=CASES, cells_dir=CASES):
    result = equivalence.check(name, cdl_dir, cells_dir, models, tmp_path / "run", rounds)
    print("\n".join([result.line] + result.details))
    return result


def model_folder(tmp_path, name, case):
    """A folder holding the hand-written model CASE as the model of NAME."""
    folder = tmp_path / "models"
    folder.mkdir()
    shutil.copy(CASES / case, folder / f"{name}.v")
    return folder


def switch_levels(name):
    cell, ports = verilog.read_cell(CASES / f"{name}.json")
    path = CASES / f"{name}.cdl"
    tables, _, _ = equivalence.switch_tables(equivalence.network(cdl.read(path, name), cell, ports, path))
    print(f"{name} at switch level: {tables}")
    return tables


# cells that match

@pytest.mark.parametrize("name", ["ilex_try_aoi22_1", "ilex_try_oai22_1", "ilex_try_and2_1", "ilex_try_nor4_4",
                                  "ilex_try_inv3_1", "ilex_try_tiehi_1"])
def test_correct_cell_passes(models, tmp_path, name):
    result = check(name, models, tmp_path)
    assert result.status == "pass" and result.details == []


def test_two_stage_cells_settle_to_clean_levels():
    assert switch_levels("ilex_try_and2_1") == {"X": "0001"}
    assert switch_levels("ilex_try_nor4_4") == {"Y": "1" + "0" * 15}


# faulty netlists

def test_swapped_pins_are_named(models, tmp_path):
    result = check("ilex_try_aoi22swap_1", models, tmp_path)
    assert result.status == "fail"
    assert "Y differs from the declared function at 4 of 16 vectors" in result.line
    assert "pins A1 and B1 are swapped" in result.line
    assert "  A1=1 A2=1 B1=0 B2=0: Y netlist 1, function 0, Verilog 0" in result.details
    assert len(result.details) == 4


def test_floating_output_is_z_not_0(models, tmp_path):
    assert switch_levels("ilex_try_nand2float_1") == {"Y": "1Z10"}
    result = check("ilex_try_nand2float_1", models, tmp_path)
    assert result.status == "fail" and "Y floats (Z) at 1 vector" in result.line
    assert result.details == ["  A=1 B=0: Y netlist Z (floating), function 1, Verilog 1"]


def test_fight_is_x(models, tmp_path):
    assert switch_levels("ilex_try_nand2fight_1") == {"Y": "1XX0"}
    result = check("ilex_try_nand2fight_1", models, tmp_path)
    assert result.status == "fail" and "Y fights (X) at 2 vectors" in result.line
    assert "  A=1 B=0: Y netlist X (fight), function 1, Verilog 1" in result.details


def test_floating_inner_net_gives_x_and_never_a_clean_level(models, tmp_path):
    assert switch_levels("ilex_try_and2float_1") == {"X": "0X01"}
    result = check("ilex_try_and2float_1", models, tmp_path)
    assert result.status == "fail" and "X is unknown (X) at 1 vector" in result.line


def test_device_shorting_an_input_fails(models, tmp_path):
    result = check("ilex_try_invshort_1", models, tmp_path)
    assert result.status == "fail" and "a device shorts A to VSS at 1 vector" in result.line


def test_cross_coupled_pair_is_x_and_settled(tmp_path):
    print("a latch of two inverters holds no level the check can know")
    cell = names.Cell("ilex_try_pair_1", tmp_path, ["A"], ["Y"], 1, "combinational", {})
    subckt = cdl.parse(
        ".SUBCKT ilex_try_pair_1 Y A VDD VSS\n"
        f"MN0 Y yb VSS VSS {NMOS}\nMP0 Y yb VDD VDD {PMOS}\n"
        f"MN1 yb Y VSS VSS {NMOS}\nMP1 yb Y VDD VDD {PMOS}\n.ENDS\n")["ilex_try_pair_1"]
    tables, fights, _ = equivalence.switch_tables(equivalence.network(subckt, cell, ["Y", "A"], "pair"))
    print(tables, fights)
    assert tables == {"Y": "XX"} and fights == [set(), set()]


def test_rotated_pins_are_named():
    print("a netlist computing C & (A | !B) where A & (B | !C) is declared")
    inputs = ["A", "B", "C"]
    levels = [((index >> 0) & 1, (index >> 1) & 1, (index >> 2) & 1) for index in range(8)]
    wanted = {"Y": "".join(str(a & (b | 1 - c)) for a, b, c in levels)}
    netlist = {"Y": "".join(str(c & (a | 1 - b)) for a, b, c in levels)}
    found = equivalence.diagnosis(netlist, wanted, inputs)
    print(found)
    assert found == "pin A carries B, pin B carries C, pin C carries A"
    assert equivalence.diagnosis(wanted, wanted, inputs) is None


# settling rounds

def test_three_stages_settle_in_four_rounds_not_three(models, tmp_path):
    assert check("ilex_try_inv3_1", models, tmp_path, rounds=4).status == "pass"
    result = check("ilex_try_inv3_1", models, tmp_path, rounds=3)
    assert result.status == "error" and "ilex_try_inv3_1.cdl: the nets do not settle within 3 rounds" in result.line


# input count

def wide_nor(folder, width):
    name = f"ilex_try_nor{width}_1"
    pins = [f"A{index}" for index in range(width)]
    lines = [f"* {width}-input NOR", f".SUBCKT {name} Y {' '.join(pins)} VDD VSS"]
    for index, pin in enumerate(pins):
        upper = "VDD" if index == 0 else f"p{index}"
        lower = "Y" if index == width - 1 else f"p{index + 1}"
        lines.append(f"MP{index} {lower} {pin} {upper} VDD {PMOS}")
        lines.append(f"MN{index} Y {pin} VSS VSS {NMOS}")
    (folder / f"{name}.cdl").write_text("\n".join(lines + [".ENDS"]) + "\n")
    record = {"name": name, "ports": ["Y"] + pins + ["VDD", "VSS"], "inputs": pins, "outputs": ["Y"], "drive": 1,
              "kind": "combinational", "function": {"Y": f"!({' | '.join(pins)})"}}
    (folder / f"{name}.json").write_text(json.dumps(record) + "\n")
    assert verilog.main([str(folder / f"{name}.json"), "--out-dir", str(folder)]) == 0
    return name


def test_eight_inputs_pass_and_nine_are_refused(tmp_path):
    print(f"inputs allowed: {equivalence.MAX_INPUTS}")
    eight = wide_nor(tmp_path, equivalence.MAX_INPUTS)
    nine = wide_nor(tmp_path, equivalence.MAX_INPUTS + 1)
    assert check(eight, tmp_path, tmp_path, cdl_dir=tmp_path, cells_dir=tmp_path).status == "pass"
    result = check(nine, tmp_path, tmp_path, cdl_dir=tmp_path, cells_dir=tmp_path)
    assert result.status == "error" and "9 inputs, at most 8" in result.line


# broken inputs

@pytest.mark.parametrize("name, words", [
    ("ilex_try_garbled_1", "ilex_try_garbled_1.cdl:3"),
    ("ilex_try_nocdl_1", "ilex_try_nocdl_1.cdl does not exist"),
    ("ilex_try_ports_1", "ilex_try_ports_1.cdl: ports A Y VDD VSS differ"),
    ("ilex_try_absent_1", "ilex_try_absent_1.json does not exist"),
])
def test_broken_netlist_or_description_is_an_error(models, tmp_path, name, words):
    result = check(name, models, tmp_path)
    assert result.status == "error" and words in result.line


def test_garbled_json_is_an_error(models, tmp_path):
    shutil.copy(CASES / "ilex_try_aoi22_1.cdl", tmp_path)
    text = (CASES / "ilex_try_aoi22_1.json").read_text()
    (tmp_path / "ilex_try_aoi22_1.json").write_text(text[: text.index('"kind"')])
    result = check("ilex_try_aoi22_1", models, tmp_path, cells_dir=tmp_path)
    assert result.status == "error" and "ilex_try_aoi22_1.json is not valid JSON" in result.line


def test_missing_model_is_an_error(tmp_path):
    (tmp_path / "models").mkdir()
    result = check("ilex_try_aoi22_1", tmp_path / "models", tmp_path)
    assert result.status == "error" and "ilex_try_aoi22_1.v does not exist" in result.line


@pytest.mark.parametrize("case, words", [
    ("ilex_try_aoi22_1_garbled.v", "with its testbench: iverilog failed"),
    ("ilex_try_aoi22_1_extra_port.v", "dangling input port 6 (C1)"),
    ("ilex_try_aoi22_1_reordered.v", "ports (input A1, input A2, input B1, input B2, output Y) differ"),
    ("ilex_try_aoi22_1_no_timescale.v", "iverilog warns"),
])
def test_broken_model_is_an_error(tmp_path, case, words):
    result = check("ilex_try_aoi22_1", model_folder(tmp_path, "ilex_try_aoi22_1", case), tmp_path)
    assert result.status == "error" and "ilex_try_aoi22_1.v" in result.line and words in result.line


def test_model_with_another_function_fails_against_the_model_only(tmp_path):
    result = check("ilex_try_aoi22_1", model_folder(tmp_path, "ilex_try_aoi22_1", "ilex_try_aoi22_1_nand4.v"), tmp_path)
    assert result.status == "fail"
    assert "Y differs from the Verilog model at 6 of 16 vectors" in result.line
    assert "Y differs from the declared function" not in result.line
    assert "the Verilog model differs from the declared function" in result.line


def test_missing_iverilog_is_an_error(models, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    result = check("ilex_try_aoi22_1", models, tmp_path)
    assert result.status == "error" and "iverilog is not on PATH" in result.line


# simulation output

CELL = names.Cell("ilex_try_nand2_1", Path("case"), ["A", "B"], ["Y"], 1, "combinational", {})
ROWS = [f"ROW ilex_try_nand2_1 {row}" for row in ("0 00 1", "1 10 1", "2 01 1", "3 11 0")]


def test_simulation_rows_read():
    print("reading four good rows")
    assert equivalence.parse_simulation("\n".join(ROWS + ["END 4"]), CELL, "log") == {"Y": "1110"}


@pytest.mark.parametrize("lines, words", [
    (ROWS + ["END 4", "ROW ilex_try_nand2_1 4 00 1"], "output after the end line"),
    (ROWS[:2] + ["VCD info: dumpfile"] + ROWS[2:] + ["END 4"], "unparsed simulation line"),
    (ROWS[:3] + ["END 3"], "has 3 rows, not 4"),
    (ROWS, "no end line"),
    ([ROWS[1], ROWS[0]] + ROWS[2:] + ["END 4"], "row out of order"),
    (ROWS[:3] + ["ROW ilex_try_nand2_1 3 11 01", "END 4"], "wrong width"),
])
def test_bad_simulation_output_fails(lines, words):
    print(f"expecting {words!r}")
    with pytest.raises(equivalence.EquivalenceError, match=words):
        equivalence.parse_simulation("\n".join(lines), CELL, "log")


# command line

def test_command_line_passes_and_writes_the_report(models, tmp_path, capsys):
    out = tmp_path / "report.txt"
    arguments = ["ilex_try_aoi22_1", "ilex_try_nor4_4", "--cdl-dir", str(CASES), "--cells-dir", str(CASES),
                 "--verilog-dir", str(models), "--out", str(out)]
    assert equivalence.main(arguments) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "ilex_try_aoi22_1 pass" in printed and "ilex_try_nor4_4 pass" in printed
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# generated by ilex.equivalence")
    assert lines[-1] == "2 of 2 cells match both references"


def test_command_line_refuses_a_flip_flop(models, tmp_path, capsys):
    out = tmp_path / "report.txt"
    arguments = ["ilex_try_aoi22_1", "ilex_try_dff_1", "--cdl-dir", str(CASES), "--cells-dir", str(CASES),
                 "--verilog-dir", str(models), "--out", str(out)]
    assert equivalence.main(arguments) == 1
    printed = capsys.readouterr().out
    print(printed)
    assert "ilex_try_dff_1 not combinational, not evaluated" in printed
    assert out.read_text().splitlines()[-1] == "1 of 2 cells match both references"


def test_command_line_fails_on_a_mismatch_and_on_an_error(models, tmp_path, capsys):
    common = ["--cdl-dir", str(CASES), "--cells-dir", str(CASES), "--verilog-dir", str(models),
              "--out", str(tmp_path / "report.txt")]
    assert equivalence.main(["ilex_try_aoi22_1", "ilex_try_aoi22swap_1"] + common) == 1
    assert "pins A1 and B1 are swapped" in (tmp_path / "report.txt").read_text()
    assert equivalence.main(["ilex_try_aoi22_1", "ilex_try_nocdl_1"] + common) == 2
    error = capsys.readouterr().err
    print(error)
    assert "ilex_try_nocdl_1.cdl does not exist" in error
