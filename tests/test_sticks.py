"""Stick planner tests"""
import json
import os
import re
import subprocess
import sys
import warnings
from pathlib import Path

import pytest

from ilex import cdl, sticks
from ilex.place import NMOS, PMOS, Grid, InputError, read_frame, read_rules

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
METAL2_KINDS = {"n", "nh", "nv", "v"}


@pytest.fixture(scope="module")
def grid(kit_files):
    return Grid(read_rules(kit_files[0]), read_frame(kit_files[1]))


def plan(grid, name, folder="sticks"):
    print(f"planning {name}")
    return sticks.build(cdl.read(CASES / folder / f"{name}.cdl"), grid)


def test_no_common_path_needs_one_gap(grid):
    # Three inverters: each row is a star of three devices on its supply, with four odd nodes, so it
    # needs two trails. Two inverters share the supply between them; the third is cut off in both rows
    # at the same column boundary: one gap, one break per row.
    result = plan(grid, "ilex_try_inv3_1")
    assert result["trail_bounds"] == {PMOS: 2, NMOS: 2}
    assert result["breaks"]["gaps"] == 1
    assert result["breaks"][PMOS] == 1
    assert result["breaks"][NMOS] == 1
    assert sum(1 for column in result["columns"] if column["gap_before"]) == 1


@pytest.mark.parametrize("name, folder", [("ilex_try_nand2_1", "layout"), ("ilex_try_aoi22_1", "sticks")])
def test_common_path_has_no_gap(grid, name, folder):
    result = plan(grid, name, folder)
    assert result["breaks"]["gaps"] == 0
    assert result["breaks"][PMOS] == 0
    assert result["breaks"][NMOS] == 0


def test_transmission_gate_column_is_split_and_open(grid):
    # The two gates of a split column cannot both reach a contact in the channel at the least spacing,
    # so a split column stays open, one Metal1 pitch from the contacts beside it.
    result = plan(grid, "ilex_try_latch_1", "layout")
    split = [column for column in result["columns"]
             if column[PMOS] and column[NMOS] and column[PMOS]["gate"] != column[NMOS]["gate"]]
    assert {(column[PMOS]["gate"], column[NMOS]["gate"]) for column in split} == {("gb", "GATE"), ("GATE", "gb")}
    for column in split:
        kind = result["plan"]["kinds"][column["lane"]]
        print(f"split column at lane {column['lane']}: {kind}")
        assert kind["open"] and kind["split"]
        lane_x = result["grid"]["xs"][column["lane"]]
        rects = sorted(rect for net, rect in result["plan"]["gates"] if rect[0] < lane_x < rect[2])
        assert len(rects) == 2, "a split column has two gate rectangles"
        (low, high) = rects
        assert high[1] - low[3] >= grid.rules["Gat_b"], "the two gates keep the poly space apart"


def test_fingers_become_adjacent_columns(grid):
    result = plan(grid, "ilex_try_buf_3f")
    for device in ("MN1", "MP1"):
        row = NMOS if device.startswith("MN") else PMOS
        lanes = [column["lane"] for column in result["columns"]
                 if column[row] and column[row]["device"].split(".")[0] == device]
        assert len(lanes) == 3
        assert lanes == list(range(lanes[0], lanes[0] + 6, 2)), f"{device} fingers are not adjacent: {lanes}"
        widths = {column[row]["width"] for column in result["columns"]
                  if column[row] and column[row]["device"].split(".")[0] == device}
        assert widths == {500 if row == NMOS else 750}


def test_wide_device_is_folded(grid):
    # 1.48 um of NMOS is wider than the row, so it folds into two fingers of 0.74 um
    result = plan(grid, "ilex_try_aoi22_2", "layout")
    fingers = [column[NMOS] for column in result["columns"] if column[NMOS]]
    assert len(fingers) == 8
    assert {finger["width"] for finger in fingers} == {740}


def test_order_is_deterministic(grid):
    first = plan(grid, "ilex_try_aoi22_2", "layout")
    second = plan(grid, "ilex_try_aoi22_2", "layout")
    assert json.dumps(first, sort_keys=True) == json.dumps(second, sort_keys=True)


def test_garbled_cdl_stops(kit_files, tmp_path, capsys):
    source = CASES / "sticks" / "ilex_try_garbled.cdl"
    code = sticks.main([str(source), "--out", str(tmp_path / "out.json"),
                        "--rules", str(kit_files[0]), "--frame", str(kit_files[1])])
    assert code == 1
    assert "ilex_try_garbled.cdl" in capsys.readouterr().err
    assert not (tmp_path / "out.json").exists()


def test_missing_inputs_are_named(kit_files, tmp_path, capsys):
    source = CASES / "layout" / "ilex_try_inv_1.cdl"
    for flag, missing in (("--rules", tmp_path / "none.json"), ("--frame", tmp_path / "gone.json")):
        arguments = {"--rules": str(kit_files[0]), "--frame": str(kit_files[1])}
        arguments[flag] = str(missing)
        code = sticks.main([str(source), "--out", str(tmp_path / "out.json"),
                            *[word for pair in arguments.items() for word in pair]])
        assert code == 1
        assert str(missing) in capsys.readouterr().err


def test_rule_the_table_lacks_stops(kit_files, tmp_path):
    document = json.loads(kit_files[0].read_text())
    del document["rules"]["Cnt_e"]
    broken = tmp_path / "rules.json"
    broken.write_text(json.dumps(document))
    with pytest.raises(InputError, match="Cnt_e"):
        read_rules(broken)


@pytest.mark.parametrize("name, folder, gaps", [("ilex_try_inv3_1", "sticks", 1), ("ilex_try_nand2_1", "layout", 0)])
def test_device_order_does_not_change_the_gaps(grid, tmp_path, name, folder, gaps):
    # the same devices listed backwards give the same number of gaps
    lines = (CASES / folder / f"{name}.cdl").read_text().splitlines()
    devices = [line for line in lines if line.startswith("M")]
    others = [line for line in lines if not line.startswith("M")]
    ends = others.index(".ENDS")
    reversed_text = "\n".join(others[:ends] + devices[::-1] + others[ends:]) + "\n"
    (tmp_path / f"{name}.cdl").write_text(reversed_text)
    forward = sticks.build(cdl.read(CASES / folder / f"{name}.cdl"), grid)
    backward = sticks.build(cdl.read(tmp_path / f"{name}.cdl"), grid)
    print(f"{name}: {forward['breaks']['gaps']} gaps forward, {backward['breaks']['gaps']} backward")
    assert forward["breaks"]["gaps"] == backward["breaks"]["gaps"] == gaps


def test_longest_gate_comes_from_the_rules(grid):
    # Contacts on the diffusion lanes beside a gate keep Cnt_f: 2 x (0.34 - 0.11 - 0.08) um = 0.30 um. The next
    # gate (Gat_b), an activ bar beside the endcap (Gat_d) and the next finger's source stretched to Act_c
    # all leave more.
    print(f"longest gate {grid.longest_gate} nm on a pitch of {grid.pitch} nm")
    assert grid.longest_gate == 300


@pytest.mark.parametrize("name", ["ilex_try_inv_long", "ilex_try_celem_long"])
def test_long_gates_are_planned_their_length(grid, name):
    result = plan(grid, name)
    fingers = [column[row] for column in result["columns"] for row in (NMOS, PMOS) if column[row]]
    assert {finger["length"] for finger in fingers} == {260}
    for column in result["columns"]:
        lane_x = result["grid"]["xs"][column["lane"]]
        for net, rect in result["plan"]["gates"]:
            if rect[0] < lane_x < rect[2]:
                assert rect[2] - rect[0] == 260


def test_diffusion_beside_narrow_long_gates_has_room_for_a_dogbone(grid):
    # The narrow long MN1 and the wide long MN2 share VSS. No contact fits inside 0.15 um of activ, so the
    # lane stands far enough from both gates for a contact's activ to keep Gat_d from their endcaps.
    result = plan(grid, "ilex_try_celem_inv_long")
    r = grid.rules
    xs = result["grid"]["xs"]
    assert result["routing"][-1]["clean"]
    narrow = next(column for column in result["columns"] if column[NMOS] and column[NMOS]["device"] == "MN1")
    lane = next(lane for lane in (narrow["lane"] - 1, narrow["lane"] + 1)
                if (lane, NMOS, "VSS") in {tuple(item) for item in result["plan"]["diff_nets"]})
    assert result["plan"]["rooms"][lane][NMOS] == "dogbone"
    left, right = grid.gate_edges(xs[narrow["lane"]], narrow[NMOS]["length"])
    gap = xs[lane] - right if narrow["lane"] < lane else left - xs[lane]
    print(f"MN1 to its VSS lane: {gap} nm")
    assert gap >= r["Gat_d"] + grid.activ_half


def test_length_past_the_lanes_stops(kit_files, tmp_path, capsys):
    source = CASES / "sticks" / "ilex_try_inv_long_past.cdl"
    code = sticks.main([str(source), "--out", str(tmp_path / "out.json"),
                        "--rules", str(kit_files[0]), "--frame", str(kit_files[1])])
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert "device MN0 has l=0.305 um, longer than the 0.3 um" in error
    assert not (tmp_path / "out.json").exists()


def refused(kit_files, tmp_path, capsys, text, name):
    """Exit code and message of the sticks step on netlist TEXT, which must write nothing."""
    source = tmp_path / f"{name}.cdl"
    source.write_text(text)
    code = sticks.main([str(source), "--out", str(tmp_path / "out.json"),
                        "--rules", str(kit_files[0]), "--frame", str(kit_files[1])])
    error = capsys.readouterr().err
    print(error)
    assert not (tmp_path / "out.json").exists()
    return code, error


@pytest.mark.parametrize("length, says", [
    ("262.00n", ["device MN0 has l=0.262 um, off the 5 nm grid", "from 0.13 um to 0.3 um"]),
    ("120.00n", ["device MN0 has l=0.12 um, shorter than the kit's least gate length 0.13 um",
                 "from 0.13 um to 0.3 um"]),
    # the CDL reader stops this one before sticks sees it
    ("1e999", ["the length '1e999' is not a positive size"]),
])
def test_length_that_cannot_be_drawn_stops(kit_files, tmp_path, capsys, length, says):
    text = (CASES / "sticks" / "ilex_try_inv_long.cdl").read_text().replace("l=260.00n", f"l={length}")
    code, error = refused(kit_files, tmp_path, capsys, text, "ilex_try_inv_long")
    assert code == 1
    for words in says:
        assert words in error


def test_device_wider_than_the_row_stops(kit_files, tmp_path, capsys):
    text = (CASES / "layout" / "ilex_try_nand2_1.cdl").read_text().replace(
        "MN1 Y B net1 VSS sg13_lv_nmos m=1 w=740.00n", "MN1 Y B net1 VSS sg13_lv_nmos m=1 w=2.00u")
    code, error = refused(kit_files, tmp_path, capsys, text, "ilex_try_nand2_1")
    assert code == 1
    assert "device MN1 has fingers of 2 um, wider than the" in error


@pytest.mark.parametrize("first, expected", [((), ["VSS", "VDD", "many", "few"]),
                                             (("few",), ["VSS", "VDD", "few", "many"])])
def test_route_order_puts_the_named_nets_first(first, expected):
    nets = {"few": [1, 2], "many": [1, 2, 3], "VDD": [1, 2], "VSS": [1, 2]}
    order = sticks.route_order(nets, first)
    print(f"first {first}: {order}")
    assert order == expected


def test_gate_shut_in_by_its_neighbours_routes_after_widening(grid):
    # The middle gate B of three stacked columns sits one poly space from its neighbours with uncontacted
    # diffusions between them, so no gate contact fits beside it until a lane pair moves them apart.
    result = plan(grid, "ilex_try_stack3")
    for attempt in result["routing"]:
        print(attempt)
    first, last = result["routing"][0], result["routing"][-1]
    assert first["unreached"] == "B" and not first["clean"]
    assert last["clean"] and "unreached" not in last
    assert last["lanes"] > first["lanes"]


def test_terminal_lanes_take_gates_and_the_gates_beside_a_diffusion():
    terminals = [{"kind": "gate", "name": "MN0.g", "nodes": [[5, 0], [5, 1]]},
                 {"kind": "diff", "name": "pmos.10", "lanes": [10, 12]},
                 {"kind": "pin", "name": "A.pin"}, {"kind": "rail", "name": "VDD", "side": "VDD"}]
    lanes = sticks.terminal_lanes(terminals)
    print(f"lanes {sorted(lanes)}")
    assert lanes == {5, 9, 10, 11, 12, 13}
    assert sticks.terminal_lanes([{"kind": "pin", "name": "A.pin"}]) == set()


def test_net_that_no_widening_helps_stops_in_one_line(kit_files, tmp_path, grid):
    # Both rows of the transmission gate are as wide as the rows allow. The NMOS gate's poly then meets
    # activ on every side and a contact in the channel comes too near the PMOS gate, at any cell width.
    source = CASES / "sticks" / "ilex_try_tgate_full.cdl"
    widths = {device.name: round(device.w * 1000) for device in cdl.read(source).devices}
    assert widths["MN0"] == grid.max_width(NMOS) and widths["MP0"] == grid.max_width(PMOS)
    out = tmp_path / "out.json"
    print(f"running python -m ilex.sticks on {source.name}")
    result = subprocess.run([sys.executable, "-m", "ilex.sticks", str(source), "--out", str(out),
                             "--rules", str(kit_files[0]), "--frame", str(kit_files[1])],
                            cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)}, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    errors = [line for line in result.stderr.splitlines() if line.startswith("ilex.sticks: error:")]
    assert len(errors) == 1 and result.stderr.rstrip("\n").endswith(errors[0])
    message = errors[0]
    assert f"ilex_try_tgate_full: routing still fails after {sticks.WIDENINGS} widenings" in message
    assert "net G cannot reach all its terminals" in message
    tried = [int(count) for count in re.search(r"lanes tried ([0-9, ]+)\)", message).group(1).split(", ")]
    print(f"lanes tried {tried}")
    assert len(tried) == sticks.WIDENINGS + 1
    assert tried == sorted(tried) and tried[-1] > tried[0]
    assert not out.exists()


def sticks_of_inverter(kit_files, folder, record):
    """Sticks and review print of the test inverter with the cell JSON RECORD."""
    cell_json = folder / "cell.json"
    cell_json.write_text(json.dumps(record))
    out, review = folder / "out.json", folder / "out.txt"
    code = sticks.main([str(CASES / "layout" / "ilex_try_inv_1.cdl"), "--out", str(out), "--text", str(review),
                        "--rules", str(kit_files[0]), "--frame", str(kit_files[1]), "--cell-json", str(cell_json)])
    assert code == 0
    return json.loads(out.read_text()), review.read_text()


def test_metal2_reason_comes_from_the_cell_json(kit_files, tmp_path):
    reason = "a reason that only this test gives"
    result, review = sticks_of_inverter(kit_files, tmp_path, {"labels": [], "route_first": [], "metal2": reason})
    print(review.splitlines()[2])
    assert result["plan"]["metal2"] is True
    assert f"Metal2 straps allowed: {reason}\n" in review


def test_cell_without_metal2_gets_none(kit_files, tmp_path):
    result, review = sticks_of_inverter(kit_files, tmp_path, {"labels": [], "route_first": []})
    kinds = {key[0] for keys in result["routes"].values() for key in keys}
    print(f"route elements {sorted(kinds)}")
    assert result["plan"]["metal2"] is False
    assert "Metal2" not in review
    assert not kinds & METAL2_KINDS


@pytest.mark.parametrize("text, says", [('{"metal2": ""}', "metal2 must give the reason"),
                                         ('{"metal2": 7}', "metal2 must give the reason"),
                                         ('{"metal2": ', "is not valid JSON")])
def test_metal2_that_is_no_reason_stops(kit_files, tmp_path, capsys, text, says):
    cell_json = tmp_path / "cell.json"
    cell_json.write_text(text)
    code = sticks.main([str(CASES / "layout" / "ilex_try_inv_1.cdl"), "--out", str(tmp_path / "out.json"),
                        "--rules", str(kit_files[0]), "--frame", str(kit_files[1]), "--cell-json", str(cell_json)])
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert str(cell_json) in error and says in error
    assert not (tmp_path / "out.json").exists()


def test_review_of_metal2_plan_without_reason_stops(grid):
    result = plan(grid, "ilex_try_inv3_1")
    result["plan"]["metal2"] = True
    with pytest.raises(sticks.SticksError, match="no reason was given"):
        sticks.text(result)


def test_miss_flipflop_with_one_finger_master_pmos(one_finger):
    # Listed miss: with the master PMOS at one finger, xb first cannot reach its terminals, the widening
    # then reaches it, but the clashes outlast the widening count. The run starts with the session.
    print("waiting for the sticks of ilex_dfsei_1 with a one-finger master PMOS")
    steps = one_finger.wait()
    for step in ("rules", "frame", "export"):
        assert step in steps and steps[step][0] == 0, f"{step} failed: {steps.get(step)}"
    master = [device for device in cdl.read(one_finger.folder / "ilex_dfsei_1.cdl").devices
              if device.kind == "pmos" and re.search(r"_p[12]\b", device.source + " " + device.drain)]
    print(f"{len(master)} master PMOS, fingers {sorted({device.ng for device in master})}")
    assert master and all(device.ng == 1 for device in master)

    assert "sticks" in steps, "the sticks step did not run"
    code, error = steps["sticks"]
    print(error)
    assert "Traceback" not in error
    if code == 0:
        print("the one-finger flip-flop routes, so this is no longer a miss")
        assert json.loads((one_finger.folder / "out.json").read_text())["routing"][-1]["clean"]
        return

    # stop only after the widening count, with every lane count tried
    last = error.strip().splitlines()[-1]
    assert code == 1
    assert re.match(rf"ilex.sticks: error: ilex_dfsei_1: routing still fails after {sticks.WIDENINGS} widenings "
                    rf"\(lanes tried [0-9, ]+\), last with ", last), last
    assert len(re.search(r"lanes tried ([0-9, ]+)\)", last).group(1).split(", ")) == sticks.WIDENINGS + 1
    print(f"MISS: {last}")
    # show the miss in the summary of every run, which pytest -q keeps
    warnings.warn(f"listed miss: {last}")
