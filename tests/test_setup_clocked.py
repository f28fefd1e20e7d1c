"""Clocked setup bench against the Liberty"""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "setup_clocked"


def check(log, *extra, liberty=CASES / "setup.lib"):
    arguments = [sys.executable, "-m", "ilex.setup_clocked", "ilex_dfsei_1", "--log", str(CASES / log)]
    if liberty is not None:
        arguments += ["--liberty", str(liberty)]
    return subprocess.run(arguments + list(extra), cwd=ROOT, capture_output=True, text=True)


def figures(result):
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


# the Liberty gives 100 ps for D rise and 20 ps for D fall, so the bounds are 5 ps and 2 ps
@pytest.mark.parametrize("case, outside", [
    ("inside.txt", 0),
    ("rise_past_share.txt", 1),
    ("fall_past_floor.txt", 1),
    ("rise_below.txt", 1),
])
def test_edges_outside_5_percent_or_2_ps_are_counted(case, outside):
    print(f"comparing {case}")
    result = check(case)
    assert result.returncode == 0, result.stderr
    found = figures(result)
    print(found)
    assert found["outside"] == outside
    assert found["edges"] == 2
    assert found["liberty_rise_ps"] == pytest.approx(100.0)
    assert found["liberty_fall_ps"] == pytest.approx(20.0)


def test_differences_keep_their_edge_and_sign():
    found = figures(check("rise_past_share.txt"))
    assert found["difference_rise_ps"] == pytest.approx(5.1)
    assert found["difference_rise_pct"] == pytest.approx(5.1)
    found = figures(check("rise_below.txt"))
    assert found["difference_rise_ps"] == pytest.approx(-5.1)
    assert found["difference_fall_ps"] == pytest.approx(0.0)
    found = figures(check("fall_past_floor.txt"))
    assert found["difference_fall_ps"] == pytest.approx(2.1)
    assert found["difference_fall_pct"] == pytest.approx(10.5)


@pytest.mark.parametrize("case, liberty, says", [
    ("missing.txt", "setup.lib", "expected one line 'setup_fall_ps = value', found 0"),
    ("garbled.txt", "setup.lib", "cannot read the value of setup_rise_ps"),
    ("ngspice_error.txt", "setup.lib", "ngspice reported: Error: no such vector"),
    ("twice.txt", "setup.lib", "expected one line 'setup_rise_ps = value', found 2"),
    ("no_bracket.txt", "setup.lib", "D fall: an offset of 0 did not fail"),
    ("no_such_file.txt", "setup.lib", "no bench output"),
    ("inside.txt", "no_such_file.lib", "does not exist"),
    ("inside.txt", "garbled.lib", "cannot be parsed"),
    ("inside.txt", "no_arc.lib", "0 setup_rising arcs"),
    ("inside.txt", "other_slew.lib", "is not the bench's 18.6 ps"),
])
def test_unusable_input_fails(case, liberty, says):
    print(f"comparing {case} with {liberty}")
    result = check(case, liberty=CASES / liberty)
    print(result.stderr)
    assert result.returncode == 1
    assert says in result.stderr
    assert "outside" not in result.stdout


def test_corner_is_looked_up_in_the_configuration():
    result = check("inside.txt", "--corner", "nocorner", liberty=None)
    assert result.returncode == 1
    assert "no Liberty for corner nocorner" in result.stderr
    result = check("inside.txt", "--config", str(CASES / "no_such_file.toml"), "--corner", "nocorner", liberty=None)
    assert result.returncode == 1
    assert "does not exist" in result.stderr
