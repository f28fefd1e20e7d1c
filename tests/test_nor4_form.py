"""nor4_4 form study"""
import os
import re
import subprocess
from importlib.machinery import SourceFileLoader
from importlib.util import module_from_spec, spec_from_loader
from pathlib import Path

import pytest

from ilex import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "nor4_form"
CHOSEN = "nor4_buffered_nand2_2"

# load the script, which has no .py suffix
loader = SourceFileLoader("nor4_form", str(ROOT / "scripts" / "nor4_form"))
study = module_from_spec(spec_from_loader("nor4_form", loader))
loader.exec_module(study)


def printout(name):
    return (CASES / name).read_text()


def crossing(times, volts, level, rising, after):
    """First time after `after` where the waveform passes level in the given direction, interpolated."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        low, high = volts[index - 1], volts[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return times[index - 1] + (level - low) / (high - low) * (times[index] - times[index - 1])
    raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level} V after {after} s")


def devices(text, name):
    """Sorted (model, d, g, s, b, w, l, ng, m) of one subcircuit, w and l in nm."""
    body = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    assert body, f"no subcircuit {name}"
    scale = {"u": 1000, "n": 1}
    found = []
    for line in body.group(0).splitlines()[1:-1]:
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        params = dict(word.split("=") for word in words[6:])
        w, l = (round(float(params[key][:-1]) * scale[params[key][-1]]) for key in ("w", "l"))
        found.append((words[5], *words[1:5], w, l, int(params["ng"]), int(params["m"])))
    return sorted(found)


# parsing

def test_good_printout_parses():
    values = spice.parse(printout("good.txt"), "", "good.txt", study.NAMES)
    print(values)
    assert values["delay_fall"] == pytest.approx(1.58763e-10)
    assert values["charge_rise"] == pytest.approx(-4.33432e-15)
    assert set(values) == set(study.NAMES)


def test_missing_measure_fails():
    with pytest.raises(spice.SpiceError, match="delay_rise"):
        spice.parse(printout("missing.txt"), printout("missing.err"), "missing.txt", study.NAMES)

    # drop the echo line as well, so only the count of lines can catch it
    text = "\n".join(line for line in printout("good.txt").splitlines() if not line.startswith("delay_rise = "))
    with pytest.raises(spice.SpiceError, match="found 0"):
        spice.parse(text, "", "good.txt without delay_rise", study.NAMES)


def test_garbled_number_fails():
    with pytest.raises(spice.SpiceError, match="cannot read the value of delay_fall"):
        spice.parse(printout("garbled.txt"), "", "garbled.txt", study.NAMES)


# one run against its own waveform

def test_delays_match_the_waveform(tmp_path):
    case = study.Case(CHOSEN, spice.corner("typ_1p20V_25C"), "18.6ps", "20fF", "C")
    print(f"running {case.name} with waves")
    values = study.run_case(case, tmp_path, waves=True)

    # wrdata writes a time column before each vector
    rows = [[float(word) for word in line.split()]
            for line in (tmp_path / case.name / "waves.txt").read_text().splitlines() if line.strip()]
    times, source, output = [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]
    half = 0.5 * case.corner.vdd
    input_rise = crossing(times, source, half, True, 0)
    input_fall = crossing(times, source, half, False, input_rise)
    fall = crossing(times, output, half, False, input_rise) - input_rise
    rise = crossing(times, output, half, True, input_fall) - input_fall
    print(f"bench {values['delay_fall'] * 1e12:.2f}/{values['delay_rise'] * 1e12:.2f} ps, "
          f"waveform {fall * 1e12:.2f}/{rise * 1e12:.2f} ps (fall/rise)")
    assert values["delay_fall"] == pytest.approx(fall, rel=0.02, abs=1e-12)
    assert values["delay_rise"] == pytest.approx(rise, rel=0.02, abs=1e-12)


# the cell is the chosen candidate

def test_cell_is_the_chosen_candidate(tmp_path):
    print(f"exporting ilex_nor4_4 and comparing it with {CHOSEN}")
    result = subprocess.run(
        [str(ROOT / ".venv-hdl21" / "bin" / "python"), "-m", "ilex.export", "ilex_nor4_4",
         "--cdl", str(tmp_path / "ilex_nor4_4.cdl"), "--json", str(tmp_path / "ilex_nor4_4.json")],
        cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    cell = devices((tmp_path / "ilex_nor4_4.cdl").read_text(), "ilex_nor4_4")
    candidate = devices(study.CANDIDATES.read_text(), CHOSEN)
    assert len(cell) == 14
    assert cell == candidate
