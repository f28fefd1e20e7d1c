"""Characteriser"""
import re
import shutil
from pathlib import Path

import pytest

from ilex import cdl, char, flipflop, liberty, spice
from ilex.char import CharError
from ilex.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
BUILD = ROOT / "build"
TYPICAL = spice.corners()[0]
GATE = "ilex_oai22_1"
FLOP = "ilex_dfsei_1"



@pytest.fixture(scope="module")
def conventions():
    return liberty.conventions()


def session(tmp_path, name, conventions, corner=TYPICAL):
    """A session on the built and extracted cell NAME, and its bench."""
    cell = char.read_cell(BUILD / "cells", name)
    netlist = BUILD / "extracted" / f"{name}.spice"
    schematic = char.check_ports(name, netlist, BUILD / "cdl" / f"{name}.cdl")
    extra = flipflop.deck_lines(BUILD / "cells" / f"{name}.json") if cell.kind == "flipflop" else ()
    text = char.deck(cell, schematic, corner, netlist, f"test {name}", extra)
    opened = spice.Session(tmp_path / name, text)
    return opened, char.Bench(opened, cell, corner, conventions, f"test {name}")


# picking the slowest side state

@pytest.mark.parametrize("delays, index", [([0.10, 0.12], 1), ([0.12, 0.10], 0), ([0.10, 0.10, 0.11], 2)])
def test_slowest_side_state_has_the_larger_delay(delays, index):
    print(f"delays {delays}")
    assert char.slowest([{"delay": delay} for delay in delays]) == index


def test_slowest_of_nothing_fails():
    with pytest.raises(CharError, match="no results"):
        char.slowest([])


def test_arcs_take_every_sensitising_state():
    cell = char.read_cell(BUILD / "cells", GATE)
    found = {arc.pin: arc for arc in char.arcs(cell)}
    print({pin: [char.state_text(state) for state in arc.states] for pin, arc in found.items()})
    assert found["A1"].sense == "negative_unate"
    # A1 counts when A2 is low and B1 or B2 is high
    assert found["A1"].states == [{"A2": 0, "B1": 0, "B2": 1}, {"A2": 0, "B1": 1, "B2": 0},
                                  {"A2": 0, "B1": 1, "B2": 1}]


# the growth rule and the searches

def found_at(cq, settled=True, agree=True):
    return {"cq": cq, "settled": settled, "agree": agree}


@pytest.mark.parametrize("cq, passes", [(1.1 * (1 - 1e-6), True), (1.1 * (1 + 1e-6), False)])
def test_growth_rule_just_inside_and_just_past(cq, passes):
    print(f"clock-to-Q {cq:.7f} against a reference of 1")
    assert flipflop.captured(found_at(cq), 1.0) is passes


@pytest.mark.parametrize("found", [found_at(None), found_at(1.0, settled=False), found_at(1.0, agree=False)])
def test_growth_rule_refuses_a_wrong_capture(found):
    print(found)
    assert not flipflop.captured(found, 1.0)


def test_capture_rule_ignores_growth_and_agreement():
    assert flipflop.captured(found_at(5.0, agree=False), 1.0, rule="capture")


def fake_curve(edge):
    """Clock-to-Q of a fake cell that captures when D settles more than EDGE before the clock, slower near it."""
    def clock_to_q(offset):
        return None if offset <= edge else 1e-9 * (1 + 0.05e-9 / (offset - edge))
    return clock_to_q


@pytest.mark.parametrize("guess", [0.0, 0.3e-9, -0.2e-9])
def test_search_finds_the_growth_limit_of_a_fake_curve(guess):
    # growth reaches 10 % where 0.05 ns / (offset - edge) = 0.1, 0.5 ns past the edge
    curve = fake_curve(0.1e-9)
    passes = lambda offset: flipflop.captured(found_at(curve(offset)), 1e-9)
    value = flipflop.search(passes, guess, "fake")
    print(f"guess {guess * 1e9:g} ns: setup {value * 1e9:.4f} ns")
    assert 0.6e-9 <= value <= 0.6e-9 + flipflop.RESOLUTION
    assert passes(value) and not passes(value - flipflop.RESOLUTION)


def test_search_that_does_not_close_within_its_count_fails(monkeypatch):
    monkeypatch.setattr(flipflop, "BISECT_COUNT", 3)
    passes = lambda offset: offset >= 0.123e-9
    with pytest.raises(CharError, match="does not close to 2 ps within 3 halvings"):
        flipflop.search(passes, 1.0e-9, "fake")


def test_search_without_a_bracket_fails():
    with pytest.raises(CharError, match="no bracket"):
        flipflop.search(lambda offset: False, 0.0, "fake")


def test_width_rule_wants_hb_and_hbr_written_when_clk_falls():
    reference = {"q": 1.2, "h": 1.2, "hr": 1.2, "hb": 0.0, "hbr": 0.0}
    late = dict(reference, hb_falls=0.5, hbr_falls=0.0)
    print(f"hb at {late['hb_falls']} V where CLK falls")
    assert flipflop.written(late, reference, 1.2, rule="q")
    assert not flipflop.written(late, reference, 1.2, rule="hold")
    just_inside = dict(reference, hb_falls=0.1 * 1.2 * (1 - 1e-6), hbr_falls=0.0)
    assert flipflop.written(just_inside, reference, 1.2)


# bad input

@pytest.mark.parametrize("lines, says", [
    (["delay = 1.2e-1x"], "cannot read the value of delay"),
    (["delay = nan"], "not a finite number"),
    (["delay = 1e-10", "delay = 2e-10"], "expected one line 'delay = value', found 2"),
    (["slew = 1e-10"], "expected one line 'delay = value', found 0"),
    (["Error: no such vector y"], "ngspice reported: Error: no such vector y"),
    (["Error: measure  delay  trig(TRIG) : out of interval"], "measure delay failed"),
])
def test_garbled_session_output_fails(lines, says):
    print(lines)
    with pytest.raises(SpiceError, match=re.escape(says)):
        spice.read_values(lines, "case", ["delay"])


def test_missing_netlist_fails_naming_the_cell(tmp_path):
    with pytest.raises(CharError, match=f"{GATE}: extracted netlist .*nothere.spice does not exist"):
        char.check_ports(GATE, tmp_path / "nothere.spice", BUILD / "cdl" / f"{GATE}.cdl")


def test_ports_that_differ_from_the_cdl_fail(tmp_path):
    text = (BUILD / "extracted" / f"{GATE}.spice").read_text()
    swapped = tmp_path / f"{GATE}.spice"
    swapped.write_text(re.sub(rf"^\.subckt {GATE} Y A1 A2", f".subckt {GATE} Y A2 A1", text, flags=re.MULTILINE))
    with pytest.raises(CharError, match="the extracted ports Y A2 A1 B1 B2 VDD VSS differ from the CDL's"):
        char.check_ports(GATE, swapped, BUILD / "cdl" / f"{GATE}.cdl")


def test_job_with_a_missing_netlist_reports_its_error(tmp_path, conventions):
    job = char.Job(GATE, TYPICAL.name, "pin_A1_Y", "arc", detail={"pin": "A1", "output": "Y"})
    context = {"run_dir": tmp_path, "cells_dir": BUILD / "cells", "extracted_dir": tmp_path,
               "cdl_dir": BUILD / "cdl", "limits": spice.LIMITS, "conventions": conventions}
    outcome = char.run_job(job, context)
    print(outcome)
    assert "does not exist" in outcome["error"] and "result" not in outcome


# one point against an independent deck

def test_edge_against_a_plain_deck(tmp_path, conventions):
    slew, load = conventions.slews[1] * 1e-9, conventions.loads[1] * 1e-12
    state = {"A2": 0, "B1": 1, "B2": 1}
    print(f"{GATE} A1 falling, {char.state_text(state)}, slew {slew * 1e9:g} ns, load {load * 1e12:g} pF")
    opened, bench = session(tmp_path, GATE, conventions)
    with opened:
        found = bench.edge("A1", False, "Y", True, state, slew, load, 0.5e-9, "test")
    print(f"characteriser: delay {found['delay'] * 1e12:.3f} ps, energy {found['energy'] * 1e15:.6f} fJ "
          f"over {found['window'] * 1e9:.3g} ns after the ramp")

    # the plain deck: one batch run over the same window, leakage of the state before the edge
    vdd = TYPICAL.vdd
    end = char.START + slew / 0.6
    stop = end + found["window"]
    values = {"HEADER": spice.header(TYPICAL), "NETLIST": str(BUILD / "extracted" / f"{GATE}.spice"),
              "VDD": f"{vdd}", "T_START": f"{char.START}", "T_END": f"{end}", "LOAD": f"{load}",
              "STEP": f"{stop / 200}", "T_STOP": f"{stop}", "MAX_STEP": f"{stop / 20}", "HALF": f"{vdd / 2}"}
    template = (CASES / "edge.sp").read_text()
    schematic = cdl.read(BUILD / "cdl" / f"{GATE}.cdl", GATE)
    deck = spice.fill(spice.place(template, schematic, CASES / "edge.sp"), values, CASES / "edge.sp")
    plain = spice.simulate(tmp_path / "plain", deck, ["delay", "charge", "leak_start"])
    leakage = -vdd * plain["leak_start"]
    energy = -vdd * plain["charge"] - leakage * stop - load * vdd ** 2
    print(f"plain deck: delay {plain['delay'] * 1e12:.3f} ps, energy {energy * 1e15:.6f} fJ")
    assert found["delay"] == pytest.approx(plain["delay"], rel=0.01, abs=0)
    assert found["energy"] == pytest.approx(energy, rel=0.01, abs=0)


# a set with one cell that never settles

def unsettled_copy(folder):
    """ilex_oai22_1 renamed, with 10 MOhm between its output devices and the pin Y in its extracted netlist, so
    that Y rests at its rail but never gets there within the windows."""
    name = "ilex_try_unsettled_1"
    for kind, suffix in (("cells", "json"), ("cdl", "cdl"), ("lef", "lef"), ("extracted", "spice")):
        (folder / kind).mkdir(exist_ok=True)
        for cell in (GATE, name):
            text = (BUILD / kind / f"{GATE}.{suffix}").read_text().replace(GATE, cell)
            if kind == "extracted" and cell == name:
                head, body = text.split("\n", 2)[:2], text.split("\n", 2)[2]
                body = re.sub(r"(?<=\s)Y(?=\s)", "y_inner", body).replace("\n.ends", "\nRslow y_inner Y 10Meg\n.ends")
                text = "\n".join(head) + "\n" + body
            (folder / kind / f"{cell}.{suffix}").write_text(text)
    return name


def test_one_unsettled_cell_leaves_the_others_in_the_library(tmp_path):
    name = unsettled_copy(tmp_path)
    arguments = [GATE, name, "--corner", TYPICAL.name, "--out-dir", str(tmp_path / "lib"),
                 "--run-dir", str(tmp_path / "run")]
    for kind in ("cells", "cdl", "lef", "extracted"):
        arguments += [f"--{kind}-dir", str(tmp_path / kind)]
    print("characterising", GATE, "and", name)
    assert char.main(arguments) == 0

    library = (tmp_path / "lib" / f"ilex_{TYPICAL.name}.lib").read_text()
    failed = (tmp_path / "lib" / "failed.txt").read_text()
    print(failed)
    assert f"cell ({GATE})" in library and f"cell ({name})" not in library
    assert re.search(rf"^{name} {TYPICAL.name}: pin_A1_Y: .*{name} at {TYPICAL.name}, A1 .* does not settle",
                     failed, re.MULTILINE)
    assert GATE not in failed.replace(name, "")
    # the library that is left is whole: the kit's reader takes it
    assert liberty.header_text(library).startswith("/* Generated by ilex.char")
    from liberty.parser import parse_liberty
    cells = [group.args[0] for group in parse_liberty(library).get_groups("cell")]
    assert [str(cell).strip('"') for cell in cells] == [GATE]


# the flip-flop rules change the figures

def test_setup_rule_lengthens_setup(tmp_path, conventions):
    opened, bench = session(tmp_path, FLOP, conventions)
    with opened:
        flop = flipflop.Flop(bench, bench.cell)
        slew = conventions.constraint_slews[0] * 1e-9
        ruled = flipflop.constraint_point(flop, "setup", 1, slew, slew, 0.0, "test")
        plain = flipflop.constraint_point(flop, "setup", 1, slew, slew, 0.0, "test", rule="capture")
    print(f"setup with the growth rule {ruled * 1e12:.1f} ps, with capture alone {plain * 1e12:.1f} ps")
    assert ruled >= plain + 5 * flipflop.RESOLUTION


def test_width_rule_lengthens_the_high_pulse(tmp_path, conventions):
    opened, bench = session(tmp_path, FLOP, conventions)
    with opened:
        flop = flipflop.Flop(bench, bench.cell)
        slew = conventions.templates["width"].indices[0][0] * 1e-9
        ruled = flipflop.width_point(flop, "high", 1, slew, 0.1e-9, "test")
        plain = flipflop.width_point(flop, "high", 1, slew, 0.1e-9, "test", rule="q")
    print(f"CLK high width with hb and hbr written {ruled * 1e12:.1f} ps, with Q alone {plain * 1e12:.1f} ps")
    assert ruled >= plain + 5 * flipflop.RESOLUTION


def test_output_held_off_its_rail_fails(tmp_path, conventions):
    # a 20 kOhm pull-down on Y keeps its high level about 0.2 V below VDD
    text = (BUILD / "extracted" / f"{GATE}.spice").read_text().replace("\n.ends", "\nRpull Y VSS 20k\n.ends")
    netlist = tmp_path / f"{GATE}.spice"
    netlist.write_text(text)
    cell = char.read_cell(BUILD / "cells", GATE)
    schematic = char.check_ports(GATE, netlist, BUILD / "cdl" / f"{GATE}.cdl")
    with spice.Session(tmp_path / "run", char.deck(cell, schematic, TYPICAL, netlist, "pulled")) as opened:
        bench = char.Bench(opened, cell, TYPICAL, conventions, "pulled")
        with pytest.raises(CharError, match=r"the output rests at 1\.0\d* V after the edge, more than 1% of VDD"):
            bench.edge("A1", False, "Y", True, {"A2": 0, "B1": 1, "B2": 1}, 0.1e-9, 1e-15, 0.5e-9, "pulled")


def test_side_state_that_does_not_sensitise_is_named(tmp_path, conventions):
    # with A2 high, A1 cannot move Y of an OAI22
    state = {"A2": 1, "B1": 1, "B2": 1}
    opened, bench = session(tmp_path, GATE, conventions)
    with opened:
        with pytest.raises(CharError, match="side state A2=1 B1=1 B2=1 does not sensitise the arc"):
            bench.edge("A1", False, "Y", True, state, 0.1e-9, 1e-15, 0.5e-9, "A1 falling")
