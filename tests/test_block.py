"""Routed block: views check, netlist counts, slack parsing and the report"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ilex import block

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
LIMITS = ROOT / "signoff" / "ilex.limits.toml"
CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.py"))
PROJECT = ("Makefile", "ilex", "cells", "block", "signoff", "scripts")
FACTS = {"seconds": 300, "cores": 2, "commit": "0123abc"}
FIGURES = {"core_area": 15747.2, "utilisation": 0.4873, "setup": 1.05, "hold": 0.36}


def fake_views(root, cells=CELLS, skip=()):
    """Empty LEF and GDS files and a Liberty file that names every cell, for each corner."""
    for cell in cells:
        for pattern in (block.LEF, block.GDS):
            path = root / pattern.format(cell=cell)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("")
    for name, _ in block.corners(LIMITS):
        path = root / block.LIBERTY.format(corner=name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("library (ilex) {\n" + "".join(f"  cell ({cell}) {{\n  }}\n" for cell in cells) + "}\n")
    for path in skip:
        (root / path).unlink()


# instance counts, each fixture counted by reading each line
def test_counts_with_the_kit_cell_ahead():
    counts = block.instances(CASES / "more_kit.v")
    print(counts)
    assert counts == {"sg13g2_inv_1": 3, "ilex_oai22_1": 1, "ilex_dfsei_1": 1}


def test_counts_with_the_own_cell_ahead():
    counts = block.instances(CASES / "more_own.v")
    print(counts)
    assert counts == {"sg13g2_inv_1": 2, "ilex_oai22_1": 3}


@pytest.mark.parametrize("case, message", [
    ("garbled.v", "cannot read the statement"),
    ("empty.v", "has no instances"),
    ("two_modules.v", "2 modules"),
    ("unended.v", "does not end with endmodule"),
    ("absent.v", "does not exist"),
])
def test_netlist_refused(case, message):
    print(case)
    with pytest.raises(block.BlockError, match=message):
        block.instances(CASES / case)


@pytest.mark.parametrize("case, first", [("more_kit.v", "sg13g2_inv_1"), ("more_own.v", "ilex_oai22_1")])
def test_report_lists_the_larger_count_first(case, first):
    counts = block.instances(CASES / case)
    text = block.report(["ilex_oai22_1", "ilex_aoi22_2"], counts, FACTS, FIGURES, 5.0,
                        {"typ_1p20V_25C": {"setup": 2.1, "hold": 0.36}})
    print(text)
    table = text.split("## Instances by cell")[1]
    rows = re.findall(r"^\| (\w+) \| (\d+) \|$", table, re.MULTILINE)
    assert rows[0][0] == first
    assert {cell: int(count) for cell, count in rows} == counts
    assert f"| Instances, filler left out | {sum(counts.values())} |" in text

    print("an own cell that the netlist lacks is listed with 0")
    own = text.split("## Own cells")[1].split("## Instances by cell")[0]
    assert "| ilex_aoi22_2 | 0 |" in own
    assert f"| ilex_oai22_1 | {counts['ilex_oai22_1']} |" in own


# slack from OpenSTA's output
GOOD = """OpenSTA 3.1.0
ilex_check setup
worst slack max 1.1198
ilex_check hold
worst slack min -0.0123
"""


def test_slacks_read():
    assert block.slacks(GOOD) == {"setup": 1.1198, "hold": -0.0123}


@pytest.mark.parametrize("output, message", [
    (GOOD.replace("worst slack min -0.0123\n", ""), "no hold slack"),
    (GOOD + "ilex_check hold\nworst slack min 0.2\n", "hold slack twice"),
    (GOOD.replace("1.1198", "INF?"), "no number"),
    (GOOD.replace("ilex_check setup\n", ""), "where no max slack was asked for"),
    (GOOD.replace("worst slack max", "worst slack min"), "where no min slack was asked for"),
    ("", "no setup or hold slack"),
])
def test_slacks_refused(output, message):
    with pytest.raises(block.BlockError, match=message):
        block.slacks(output)


def test_clock_period(tmp_path):
    sdc = tmp_path / "final.sdc"
    sdc.write_text("create_clock -name core_clock -period 5.0000 [get_ports {clk}]\n")
    assert block.clock_period(sdc) == 5.0
    sdc.write_text("create_clock -name a -period 5 [get_ports {a}]\ncreate_clock -name b -period 4 [get_ports {b}]\n")
    with pytest.raises(block.BlockError, match="2 clocks"):
        block.clock_period(sdc)
    sdc.write_text("set_input_delay 1.0 [all_inputs]\n")
    with pytest.raises(block.BlockError, match="0 clocks"):
        block.clock_period(sdc)


# the own views
def test_views_found(tmp_path):
    fake_views(tmp_path)
    lefs, gds, libraries = block.views(tmp_path, CELLS, LIMITS)
    assert len(lefs) == len(gds) == len(CELLS)
    assert sorted(libraries) == ["slow", "typ"]


@pytest.mark.parametrize("kind", ["lef", "gds", "lib"])
def test_views_missing_named(tmp_path, kind):
    missing = {"lef": block.LEF.format(cell=CELLS[-1]), "gds": block.GDS.format(cell=CELLS[0]),
               "lib": block.LIBERTY.format(corner=block.corners(LIMITS)[-1][0])}[kind]
    fake_views(tmp_path, skip=[missing])
    with pytest.raises(block.BlockError, match=re.escape(f"missing {missing}")):
        block.views(tmp_path, CELLS, LIMITS)


def test_liberty_without_a_cell_named(tmp_path):
    fake_views(tmp_path)
    name = block.corners(LIMITS)[0][0]
    path = tmp_path / block.LIBERTY.format(corner=name)
    path.write_text(path.read_text().replace(f"cell ({CELLS[1]})", "cell (ilex_other_1)"))
    with pytest.raises(block.BlockError, match=re.escape(f"has no cell {CELLS[1]}")):
        block.views(tmp_path, CELLS, LIMITS)


def test_corner_without_a_platform_corner(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace('process = "ss"', 'process = "sf"', 1))
    assert limits.read_text() != LIMITS.read_text()
    with pytest.raises(block.BlockError, match="model section sf has no corner"):
        block.corners(limits)


# the flow
def test_failed_flow_shows_its_log(tmp_path, monkeypatch):
    fake_views(tmp_path)
    home = tmp_path / "flow"
    (home / "platforms" / block.PLATFORM).mkdir(parents=True)
    logs = f"$(WORK_HOME)/logs/{block.PLATFORM}/{block.DESIGN}/{block.VARIANT}"
    (home / "Makefile").write_text(
        "all:\n"
        f"\tmkdir -p {logs}\n"
        f"\tprintf 'step started\\n[ERROR GPL-0302] placement density too high\\n' > {logs}/3_3_place_gp.log\n"
        "\texit 2\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    with pytest.raises(block.BlockError) as error:
        block.run_flow(tmp_path, CELLS, LIMITS)
    print(error.value)
    assert "3_3_place_gp.log" in str(error.value)
    assert "placement density too high" in str(error.value)


def test_flow_needs_flow_home(tmp_path, monkeypatch):
    fake_views(tmp_path)
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(block.BlockError, match="FLOW_HOME is not set"):
        block.run_flow(tmp_path, CELLS, LIMITS)


def test_make_block_stops_before_synthesis_without_a_lef(tmp_path):
    for name in PROJECT:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, tmp_path / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, tmp_path / name)
    missing = block.LEF.format(cell="ilex_aoi22_2")
    fake_views(tmp_path, skip=[missing])

    print("make block in a copy of the project without", missing)
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    result = subprocess.run(["make", "--no-print-directory", "-C", str(tmp_path), "block"],
                            env=environment, capture_output=True, text=True)
    print(result.stdout[-2000:], result.stderr[-2000:])
    assert result.returncode != 0
    assert missing in result.stderr
    assert not (tmp_path / block.WORK / "flow.log").exists()
    assert not (tmp_path / block.WORK / "results").exists()


# the block's function, in Icarus Verilog with the own cells' models
ADDRESS = 5
BENCH = """`timescale 1ps/1ps
module bench;
    reg clk = 0, rst_n = 0, rx_valid = 0;
    reg [7:0] rx_data = 0;
    reg [2:0] rd_sel = 3'b001;
    wire [7:0] rd_data, ctrl_out;
    wire frame_ok, frame_bad, irq_n, wake_n, stall_n, fault_n, idle;
    ilex_block dut (.clk(clk), .rst_n(rst_n), .rx_data(rx_data), .rx_valid(rx_valid), .my_addr(4'd@ADDRESS@),
                    .rd_sel(rd_sel), .rd_data(rd_data), .ctrl_out(ctrl_out), .frame_ok(frame_ok),
                    .frame_bad(frame_bad), .irq_n(irq_n), .wake_n(wake_n), .stall_n(stall_n),
                    .fault_n(fault_n), .idle(idle));
    always #5000 clk = !clk;
    integer oks = 0, bads = 0;
    always @(posedge clk)
        if (rst_n) begin
            oks <= oks + frame_ok;
            bads <= bads + frame_bad;
        end
    task send(input [7:0] value);
        begin
            @(negedge clk) rx_data = value; rx_valid = 1;
            @(negedge clk) rx_valid = 0;
        end
    endtask
    task show(input [8*8-1:0] label);
        begin
            repeat (3) @(negedge clk);
            rd_sel = 3'b010;
            #1 $display("%0s ctrl=%b errors=%0d oks=%0d bads=%0d", label, ctrl_out, rd_data[7:4], oks, bads);
            rd_sel = 3'b001;
        end
    endtask
    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1;
@FRAMES@
        $finish;
    end
endmodule
"""


def crc8(data, value=0xFF):
    for byte in data:
        for bit in range(7, -1, -1):
            top = (value >> 7) ^ ((byte >> bit) & 1)
            value = ((value << 1) & 0xFF) ^ (0x07 if top else 0)
    return value


def frame(address, opcode, bad=False):
    header = (address << 4) | opcode
    check = crc8([header]) ^ (0x10 if bad else 0)
    return "".join(f"        send(8'h{byte:02X});\n" for byte in (0x7E, header, check))


def test_crc_of_frame_and_check_byte_is_zero():
    for header in (0x00, 0x5B, 0xFF):
        assert crc8([header, crc8([header])]) == 0
    print("with initial value 0, the check value of CRC-8/SMBUS over the digits 1 to 9")
    assert crc8(b"123456789", 0x00) == 0xF4


def test_block_carries_out_frames(tmp_path):
    steps = [
        ("set 3", frame(ADDRESS, 0b1011)),
        ("set 0", frame(ADDRESS, 0b1000)),
        ("other", frame(ADDRESS + 1, 0b1111)),
        ("bad", frame(ADDRESS, 0b1111, bad=True)),
        ("bad", frame(ADDRESS, 0b1111, bad=True)),
        ("clear 3", frame(ADDRESS, 0b0011)),
    ]
    frames = "".join(text + f"        show(\"{label}\");\n" for label, text in steps)
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH.replace("@ADDRESS@", str(ADDRESS)).replace("@FRAMES@", frames))
    models = sorted(str(path) for path in (ROOT / "views" / "verilog").glob("ilex_*.v"))
    compiled = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(bench), str(ROOT / "block" / "ilex_block.v"), *models],
                   check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True).stdout
    print(output)
    lines = [line for line in output.splitlines() if "ctrl=" in line]
    assert len(lines) == len(steps)
    ctrl = [re.search(r"ctrl=(\S+)", line).group(1) for line in lines]
    errors = [re.search(r"errors=(\S+)", line).group(1) for line in lines]

    print("bits set and cleared by good frames, the counter cleared by them")
    assert ctrl[0][7 - 3] == "1" and errors[0] == "0"
    assert ctrl[1][7 - 0] == "1" and ctrl[1][7 - 3] == "1"
    print("a frame for another address changes nothing")
    assert ctrl[2] == ctrl[1] and errors[2] == "0"
    print("bad frames count, change no bit, and the next good frame clears the count")
    assert errors[3:5] == ["1", "2"] and ctrl[4] == ctrl[1]
    assert ctrl[5][7 - 3] == "0" and ctrl[5][7 - 0] == "1" and errors[5] == "0"
    assert lines[-1].endswith("oks=3 bads=2")
