"""Long CLK-high strike bench"""
from pathlib import Path

import pytest

from ilex import cdl, spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "long_high.sp"
CORNERS = spice.corners()


def run_bench(folder, netlist, corner):
    # add the header and the cell that signoff supplies, with the cell put in by its own port order
    subckt = cdl.read(netlist)
    deck = spice.place(spice.bench_deck(DECK, corner, ["dut.sp"]), subckt, DECK)
    return spice.simulate(folder, deck, ("flips", "cases"), {"dut.sp": spice.netlist(subckt, netlist)})


@pytest.mark.parametrize("corner", CORNERS, ids=[corner.name for corner in CORNERS])
def test_cell_keeps_its_data(tmp_path, corner):
    print(f"striking the schematic of ilex_dfsei_1 at {corner.name}")
    values = run_bench(tmp_path / "cell", ROOT / "views" / "cdl" / "ilex_dfsei_1.cdl", corner)
    assert values == {"flips": 0, "cases": 4}


@pytest.mark.parametrize("corner", CORNERS, ids=[corner.name for corner in CORNERS])
def test_bench_sees_the_latched_master(tmp_path, corner):
    # the first cut, with a clocked inverter as master feedback, holds h wrong until CLK falls
    print(f"striking the rejected first cut at {corner.name}")
    values = run_bench(tmp_path / "first_cut", ROOT / "benches" / "tristate_master_reference.cdl", corner)
    assert values["cases"] == 4
    assert values["flips"] >= 1


def test_garbled_output_fails():
    with pytest.raises(spice.SpiceError):
        spice.parse("flips = oops\ncases = 4\n", "", "bench", names=("flips", "cases"))
