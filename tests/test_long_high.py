"""Long CLK-high strike bench"""
from pathlib import Path

import pytest

from ilex import cdl, kit, writebench

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "long_high.sp"


def run_bench(folder, netlist):
    # add the models and the cell that signoff supplies, then run the deck as it stands
    subckt = cdl.read(netlist)
    title, body = DECK.read_text().split("\n", 1)
    body = body.replace(" ilex_dfsei_1\n", f" {subckt.name}\n")
    header = f'.lib "{kit.corner_lib()}" mos_tt\n.include "dut.sp"\n.param vdd=1.2\n.temp 25\n'
    writebench.prepare(folder, subckt, netlist, f"{title}\n{header}{body}")
    result = writebench.run_ngspice(folder)
    return writebench.parse(result.stdout, result.stderr, netlist, names=("flips", "cases"), may_fail=())


def test_cell_keeps_its_data(tmp_path):
    print("striking the schematic of ilex_dfsei_1")
    values = run_bench(tmp_path / "cell", ROOT / "views" / "cdl" / "ilex_dfsei_1.cdl")
    assert values == {"flips": 0, "cases": 4}


def test_bench_sees_the_latched_master(tmp_path):
    # the first cut, with a clocked inverter as master feedback, holds h wrong until CLK falls
    print("striking the rejected first cut")
    values = run_bench(tmp_path / "first_cut", ROOT / "benches" / "tristate_master_reference.cdl")
    assert values["cases"] == 4
    assert values["flips"] >= 1


def test_garbled_output_fails():
    with pytest.raises(writebench.BenchError):
        writebench.parse("flips = oops\ncases = 4\n", "", "bench", names=("flips", "cases"), may_fail=())
