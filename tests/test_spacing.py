"""Gate spacing from the rules, measured on drawn cells"""
import json
from pathlib import Path

import klayout.db as db
import pytest

from ilex import cdl, layout, sticks
from ilex.layers import layer
from ilex.place import NMOS, PMOS, Grid, read_frame, read_rules

CASES = Path(__file__).parent / "cases"
CELL = "ilex_try_spacing_1"


def draw(folder, rules_path, frame_path):
    """Sticks and GDS of the spacing cell with the given rule table."""
    print(f"drawing {CELL} with {rules_path}")
    out = folder / f"{CELL}.json"
    assert sticks.main([str(CASES / "layout" / f"{CELL}.cdl"), "--out", str(out),
                        "--rules", str(rules_path), "--frame", str(frame_path)]) == 0
    assert layout.main([str(out), "--rules", str(rules_path), "--frame", str(frame_path),
                        "--out", str(folder / f"{CELL}.gds")]) == 0
    return json.loads(out.read_text()), folder / f"{CELL}.gds"


def channels(gds_path, frame):
    """Centres of every gate channel and of every source and drain contact (the ties left out), from the GDS."""
    gds = db.Layout()
    gds.read(str(gds_path))
    top = gds.top_cell()
    poly = db.Region(top.begin_shapes_rec(layer(gds, "GatPoly"))).merged()
    activ = db.Region(top.begin_shapes_rec(layer(gds, "Activ"))).merged()
    cont = db.Region(top.begin_shapes_rec(layer(gds, "Cont"))).merged()
    found = []
    for polygon in (poly & activ).each():
        box = polygon.bbox()
        found.append((box.center().x, box.center().y))
    low, high = frame["ties"]["VSS"]["activ"][1], frame["ties"]["VDD"]["activ"][0]
    contacts = [(box.center().x, box.center().y) for box in (polygon.bbox() for polygon in (cont & activ).each())
                if low < box.center().y < high]
    return found, contacts


def measured(result, gds_path, frame):
    """Gate-to-gate distances on the GDS of adjacent columns that share a diffusion, by case."""
    found, contacts = channels(gds_path, frame)
    middle = frame["nwell"]["y0"]
    xs = result["grid"]["xs"]
    columns = result["columns"]
    cases = {"contacted": [], "uncontacted": []}
    for left, right in zip(columns, columns[1:]):
        if right["lane"] - left["lane"] != 2:
            continue
        for row in (NMOS, PMOS):
            if not left[row] or not right[row] or left[row]["right"] != right[row]["left"]:
                continue
            lane = left["lane"] + 1
            room = result["plan"]["rooms"][lane][row]

            def centre(column):
                rect = next(rect for net, rect in result["plan"]["gates"]
                            if rect[0] <= xs[column["lane"]] <= rect[2] and (rect[1] < middle) == (row == NMOS))
                return next(x for x, y in found if rect[0] < x < rect[2] and rect[1] < y < rect[3])

            distance = centre(right) - centre(left)
            between = [x for x, y in contacts if centre(left) < x < centre(right) and (y < middle) == (row == NMOS)]
            kind = "contacted" if between else "uncontacted"
            print(f"{left[row]['device']} to {right[row]['device']} ({row}, {room}): {distance} nm, {kind}")
            cases[kind].append(distance)
    return cases


@pytest.fixture(scope="module")
def kit_rules(kit_files):
    return read_rules(kit_files[0])


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, kit_files):
    folder = tmp_path_factory.mktemp("spacing")
    return draw(folder, *kit_files)


@pytest.fixture(scope="module")
def drawn_wider_cnt_f(tmp_path_factory, kit_files):
    # the same cell with Cnt_f 5 nm larger in the rule table
    folder = tmp_path_factory.mktemp("spacing_cnt_f")
    document = json.loads(kit_files[0].read_text())
    document["rules"]["Cnt_f"] = round(document["rules"]["Cnt_f"] + 0.005, 4)
    rules_path = folder / "rules.json"
    rules_path.write_text(json.dumps(document))
    return draw(folder, rules_path, kit_files[1])


def test_spacing_is_the_rule_sum(drawn, kit_rules, kit_files):
    r = kit_rules
    frame = read_frame(kit_files[1])
    cases = measured(*drawn, frame)
    assert cases["uncontacted"], "the series stack gives two gates on an uncontacted diffusion"
    assert cases["contacted"], "the parallel pair gives two gates on a contacted diffusion"
    assert set(cases["uncontacted"]) == {r["Gat_a"] + r["Gat_b"]}
    assert set(cases["contacted"]) == {r["Gat_a"] + 2 * r["Cnt_f"] + r["Cnt_a"]}


def test_transmission_gate_contacts_stand_a_pitch_from_its_gate(drawn, kit_rules, kit_files):
    # a split column stays open: its source and drain contacts stand one Metal1 pitch from its gate
    result, gds_path = drawn
    frame = read_frame(kit_files[1])
    grid = Grid(kit_rules, frame)
    found, contacts = channels(gds_path, frame)
    split = next(column for column in result["columns"]
                 if column[PMOS] and column[NMOS] and column[PMOS]["gate"] != column[NMOS]["gate"])
    x = result["grid"]["xs"][split["lane"]]
    nearest = sorted({abs(cx - x) for cx, cy in contacts})[0]
    print(f"split column at {x} nm, nearest contact {nearest} nm away, pitch {grid.pitch} nm")
    assert nearest == grid.pitch


def test_larger_cnt_f_moves_only_the_contacted_spacing(drawn, drawn_wider_cnt_f, kit_rules, kit_files):
    frame = read_frame(kit_files[1])
    before = measured(*drawn, frame)
    after = measured(*drawn_wider_cnt_f, frame)
    assert after["contacted"] and after["uncontacted"]
    assert set(after["contacted"]) == {value + 10 for value in set(before["contacted"])}
    assert set(after["uncontacted"]) == set(before["uncontacted"])


@pytest.mark.parametrize("name, folder, sites", [
    # 2 x margin + 2 x (Cnt_a / 2 + Cnt_f) + 2 Gat_a + Gat_b = 1.33 um, so 3 sites
    ("ilex_try_nand2_1", "layout", 3),
    # three columns, and one break as each row needs two trails: 1.33 + 0.31 + 0.71 = 2.35 um, so 5 sites
    ("ilex_try_inv3_1", "sticks", 5),
])
def test_lower_bound_from_the_rule_values(kit_rules, kit_files, tmp_path, name, folder, sites):
    r = kit_rules
    grid = Grid(r, read_frame(kit_files[1]))
    contact_to_gate = r["Cnt_a"] // 2 + r["Cnt_f"]
    width = 2 * grid.margin + 2 * contact_to_gate + 2 * r["Gat_a"] + r["Gat_b"]
    if name == "ilex_try_inv3_1":
        # a third column, and a break in place of an uncontacted diffusion
        width += r["Gat_a"] + r["Gat_b"]
        width += 2 * contact_to_gate + 2 * grid.activ_half + r["Act_b"] - r["Gat_b"]
    worked_out = -(-width // grid.frame["site"])
    out = tmp_path / f"{name}.json"
    assert sticks.main([str(CASES / folder / f"{name}.cdl"), "--out", str(out),
                        "--rules", str(kit_files[0]), "--frame", str(kit_files[1])]) == 0
    assert sticks.main(["report", str(out), "--out", str(tmp_path / "report.txt")]) == 0
    printed = (tmp_path / "report.txt").read_text().splitlines()[1].split()
    print(f"{name}: {width} nm from the rule values, {worked_out} sites; report {printed}")
    assert worked_out == sites
    assert int(printed[-1]) == sites


def test_garbled_sticks_file_stops_the_report(tmp_path, capsys):
    broken = tmp_path / "broken.json"
    broken.write_text('{"cell": "ilex_try_nand2_1"}')
    assert sticks.main(["report", str(broken), "--out", str(tmp_path / "report.txt")]) == 1
    assert "broken.json" in capsys.readouterr().err
    assert not (tmp_path / "report.txt").exists()


@pytest.mark.parametrize("rule", ["Cnt_f", "Gat_b", "Act_b"])
def test_rule_the_table_lacks_stops_the_sticks(kit_files, tmp_path, capsys, rule):
    document = json.loads(kit_files[0].read_text())
    del document["rules"][rule]
    broken = tmp_path / "rules.json"
    broken.write_text(json.dumps(document))
    code = sticks.main([str(CASES / "layout" / "ilex_try_nand2_1.cdl"), "--out", str(tmp_path / "out.json"),
                        "--rules", str(broken), "--frame", str(kit_files[1])])
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert f"lacks the rule {rule}" in error
    assert not (tmp_path / "out.json").exists()


@pytest.mark.parametrize("name, fuller", [("ilex_try_rows_uneven", "pmos"),
                                          ("ilex_try_rows_uneven_mirrored", "nmos")])
def test_lower_bound_takes_the_fuller_row(kit_rules, kit_files, name, fuller):
    # three fingers in a star (two trails) in one row against one finger in the other, both ways round
    grid = Grid(kit_rules, read_frame(kit_files[1]))
    subckt = cdl.read(CASES / "sticks" / f"{name}.cdl")
    counts = {kind: sum(1 for device in subckt.devices if device.kind == kind) for kind in ("nmos", "pmos")}
    units = sticks.pair(sticks.fingers(subckt, grid))
    sites, columns, breaks = sticks.lower_bound(units, grid)
    print(f"{name}: {counts}, bound {sites} sites from {columns} columns and {breaks} breaks")
    assert counts[fuller] == 3
    assert (columns, breaks) == (3, 1)
