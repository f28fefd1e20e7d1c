"""Speed bench against sg13g2_dfrbp_1"""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ilex import cdl, kit, speed, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "speed"
POST = ROOT / "benches" / "speed_ratio.py"

# 18.6 ps clock slew and 20 fF on Q, as the speed deck drives the kit cell
SLEW_NS, LOAD_PF = 0.0186, 0.020


def post(log):
    return subprocess.run([sys.executable, str(POST), str(log)], capture_output=True, text=True)


@pytest.mark.parametrize("case, rise, fall, worst", [
    ("rise_larger", 2.0, 1.5, 2.0),
    ("fall_larger", 1.5, 2.0, 2.0),
])
def test_larger_ratio_is_taken(case, rise, fall, worst):
    print(f"ratios of {case}")
    result = post(CASES / f"{case}.txt")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["rise_ratio"]) == pytest.approx(rise)
    assert float(figures["fall_ratio"]) == pytest.approx(fall)
    assert float(figures["clock_to_q_ratio"]) == pytest.approx(worst)


@pytest.mark.parametrize("case, says", [
    ("missing", "no kit_fall_ps"),
    ("garbled", "is not a number"),
    ("failed_measure", "is not a positive delay"),
    ("twice", "printed twice"),
    ("no_such_file", "no bench output"),
])
def test_unusable_output_fails(case, says):
    print(f"ratios of {case}")
    result = post(CASES / f"{case}.txt")
    assert result.returncode == 1
    assert says in result.stderr
    assert "clock_to_q_ratio" not in result.stdout


def liberty_delays(path, cell, pin, related):
    """cell_rise and cell_fall of one timing arc at the first slew, linear in load, as a timer reads them."""
    text = path.read_text()
    start = text.index(f"cell ({cell})")
    end = text.index("\n  cell (", start + 1)
    body = text[start:end]
    output = body[body.index(f"pin ({pin})"):]
    timing = output[output.index(f'related_pin : "{related}"'):]
    delays = {}
    for table in ("cell_rise", "cell_fall"):
        block = timing[timing.index(table):]
        slews = [float(value) for value in re.search(r'index_1 \("([^"]+)"\)', block).group(1).split(",")]
        loads = [float(value) for value in re.search(r'index_2 \("([^"]+)"\)', block).group(1).split(",")]
        row = [float(value) for value in re.search(r'values \( \\\s*"([^"]+)"', block).group(1).split(",")]
        assert slews[0] == SLEW_NS
        upper = next(index for index, load in enumerate(loads) if load >= LOAD_PF)
        share = (LOAD_PF - loads[upper - 1]) / (loads[upper] - loads[upper - 1])
        delays[table] = 1000 * (row[upper - 1] + share * (row[upper] - row[upper - 1]))
    return delays["cell_rise"], delays["cell_fall"]


def test_kit_flip_flop_matches_its_liberty(tmp_path):
    print("extracting the kit cells and running the speed deck at the typical corner")
    kit_paths = speed.kit_netlists(tmp_path)
    netlist = ROOT / "views" / "cdl" / "ilex_dfsei_1.cdl"
    dut = spice.netlist(cdl.read(netlist, "ilex_dfsei_1"), netlist)
    values = speed.run(tmp_path / "typ", spice.corner("typ_1p20V_25C"), dut, kit_paths)

    rise, fall = liberty_delays(kit.stdcell("lib_typ"), "sg13g2_dfrbp_1", "Q", "CLK")
    print(f"sg13g2_dfrbp_1 CLK to Q rise {values['kit_rise_ps']:.1f} ps against {rise:.1f} ps in Liberty, "
          f"fall {values['kit_fall_ps']:.1f} ps against {fall:.1f} ps")
    assert values["kit_rise_ps"] == pytest.approx(rise, rel=0.10)
    assert values["kit_fall_ps"] == pytest.approx(fall, rel=0.10)
    # the slower edge must be the same one
    assert (values["kit_rise_ps"] > values["kit_fall_ps"]) == (rise > fall)


def test_liberty_reader_interpolates_the_load():
    # hand value: 0.172332 + (0.020 - 0.001) / (0.0234 - 0.001) * (0.223679 - 0.172332) ns
    rise, fall = liberty_delays(kit.stdcell("lib_typ"), "sg13g2_dfrbp_1", "Q", "CLK")
    assert fall == pytest.approx(215.88, abs=0.01)
    assert rise > fall
