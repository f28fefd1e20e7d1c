"""Cell layout tests"""
import json
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from ilex import cdl, layout, sticks
from ilex.layers import layer
from ilex.place import read_frame

CASES = Path(__file__).parent / "cases" / "layout"
BUILD = Path(__file__).resolve().parent.parent / "build"
CELLS = ["ilex_try_inv_1", "ilex_try_nand2_1", "ilex_try_latch_1"]


@pytest.fixture(scope="module")
def built(tmp_path_factory, kit_files):
    """Rules, frame, sticks and GDS of the test cells, made by the project's own steps."""
    folder = tmp_path_factory.mktemp("layout")
    for path in kit_files:
        shutil.copy(path, folder / path.name)
    labels = folder / "labels.json"
    labels.write_text(json.dumps({"labels": ["m", "mb"]}))
    for cell in CELLS:
        print(f"drawing {cell}")
        arguments = [str(CASES / f"{cell}.cdl"), "--out", str(folder / f"{cell}.json"),
                     "--rules", str(folder / "rules.json"), "--frame", str(folder / "frame.json")]
        if cell == "ilex_try_latch_1":
            arguments += ["--cell-json", str(labels)]
        assert sticks.main(arguments) == 0
        assert layout.main([str(folder / f"{cell}.json"), "--rules", str(folder / "rules.json"),
                            "--frame", str(folder / "frame.json"), "--out", str(folder / f"{cell}.gds")]) == 0
    return folder


def read(path):
    gds = db.Layout()
    gds.read(str(path))
    return gds, gds.top_cell()


def shapes(gds, cell, name):
    return db.Region(cell.begin_shapes_rec(layer(gds, name))).merged()


def texts(gds, cell, name):
    found = {}
    for shape in cell.shapes(layer(gds, name)).each():
        if shape.is_text():
            found[shape.text_string] = shape.text_pos
    return found


@pytest.mark.parametrize("cell", CELLS)
def test_size_is_whole_sites(built, cell):
    gds, top = read(built / f"{cell}.gds")
    boundary = shapes(gds, top, "prBoundary").bbox()
    frame_values = json.loads((built / "frame.json").read_text())
    site = round(frame_values["site"] * 1000)
    print(f"{cell}: {boundary.width()} nm by {boundary.height()} nm")
    assert (boundary.left, boundary.bottom) == (0, 0)
    assert boundary.height() == round(frame_values["height"] * 1000) == 3780
    assert boundary.width() % site == 0


@pytest.mark.parametrize("cell", CELLS)
def test_every_port_has_pin_and_label(built, cell):
    gds, top = read(built / f"{cell}.gds")
    ports = cdl.read(CASES / f"{cell}.cdl").ports
    pins = shapes(gds, top, "Metal1.pin")
    metal = shapes(gds, top, "Metal1")
    labels = texts(gds, top, "Metal1.text")
    for port in ports:
        assert port in labels, f"{cell}: no label {port}"
        point = labels[port]
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (probe & pins).is_empty(), f"{cell}: label {port} is not on a pin shape"
        assert not (probe & metal).is_empty(), f"{cell}: label {port} is not on Metal1"
    assert (pins - metal).is_empty(), "pin shapes reach beyond Metal1"


def test_inner_labels(built):
    gds, top = read(built / "ilex_try_latch_1.gds")
    labels = texts(gds, top, "Metal1.text")
    pins = shapes(gds, top, "Metal1.pin")
    for net in ("m", "mb"):
        assert net in labels
        point = labels[net]
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert (probe & pins).is_empty(), f"inner label {net} sits on a pin shape"


def test_flip_flop_labels():
    # the built cell of make layout, so that a stale or missing GDS fails here too
    gds_path = BUILD / "gds" / "ilex_dfsei_1.gds"
    cell_path = BUILD / "cells" / "ilex_dfsei_1.json"
    for path in (gds_path, cell_path):
        assert path.is_file(), f"{path} does not exist, run make layout first"
    wanted = json.loads(cell_path.read_text())["labels"]
    gds, top = read(gds_path)
    labels = texts(gds, top, "Metal1.text")
    pins = shapes(gds, top, "Metal1.pin")
    pieces = list(shapes(gds, top, "Metal1").each())
    print(f"ilex_dfsei_1: labels {', '.join(sorted(set(labels) - {'Q', 'CLK', 'D', 'VDD', 'VSS'}))}")

    # each label on Metal1, off the pins, and no two on one Metal1 piece
    owners = {}
    for net in wanted:
        assert net in labels, f"ilex_dfsei_1: no Metal1 label {net}"
        point = labels[net]
        probe = db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
        assert (db.Region(probe) & pins).is_empty(), f"inner label {net} sits on a pin shape"
        touched = [index for index, piece in enumerate(pieces) if piece.touches(probe)]
        assert touched, f"inner label {net} is not on Metal1"
        for index in touched:
            assert index not in owners, f"labels {owners.get(index)} and {net} sit on one Metal1 piece"
            owners[index] = net


@pytest.mark.parametrize("cell", CELLS)
def test_only_frame_reaches_the_sides(built, cell):
    gds, top = read(built / f"{cell}.gds")
    width = shapes(gds, top, "prBoundary").bbox().width()
    frame_values = read_frame(built / "frame.json")
    rails = frame_values["rails"]
    ties = frame_values["ties"]
    allowed = {
        "Metal1": [(rails[net][0], rails[net][1]) for net in rails],
        "Activ": [tuple(ties[net]["activ"]) for net in ties],
    }
    for name in ("Activ", "GatPoly", "Cont", "Metal1", "Metal2", "Via1"):
        region = shapes(gds, top, name)
        for side in (0, width):
            strip = db.Region(db.Box(side - 1, -1000, side + 1, 5000))
            touching = region.interacting(strip)
            for polygon in touching.each():
                box = (strip & db.Region(polygon)).bbox()
                spans = allowed.get(name, [])
                assert any(low <= box.bottom and box.top <= high for low, high in spans), \
                    f"{cell}: {name} at {box} touches the side x={side}"
    # wells and implants reach past both sides as the frame says
    nwell = shapes(gds, top, "NWell").bbox()
    assert nwell.left == -frame_values["nwell"]["x_reach"]
    assert nwell.right == width + frame_values["nwell"]["x_reach"]


def test_missing_inputs_stop_with_their_name(built, tmp_path, capsys):
    sticks_file = built / "ilex_try_inv_1.json"
    cases = [
        ([str(tmp_path / "nosticks.json"), "--rules", str(built / "rules.json"), "--frame", str(built / "frame.json")],
         "nosticks.json"),
        ([str(sticks_file), "--rules", str(tmp_path / "norules.json"), "--frame", str(built / "frame.json")],
         "norules.json"),
        ([str(sticks_file), "--rules", str(built / "rules.json"), "--frame", str(tmp_path / "noframe.json")],
         "noframe.json"),
    ]
    for arguments, name in cases:
        out = tmp_path / "out.gds"
        assert layout.main(arguments + ["--out", str(out)]) == 1
        assert name in capsys.readouterr().err
        assert not out.exists()


def test_rule_the_table_lacks_stops(built, tmp_path, capsys):
    document = json.loads((built / "rules.json").read_text())
    del document["rules"]["M1_b"]
    broken = tmp_path / "rules.json"
    broken.write_text(json.dumps(document))
    code = layout.main([str(built / "ilex_try_inv_1.json"), "--rules", str(broken),
                        "--frame", str(built / "frame.json"), "--out", str(tmp_path / "out.gds")])
    assert code == 1
    assert "M1_b" in capsys.readouterr().err


def test_garbled_frame_stops(built, tmp_path, capsys):
    broken = tmp_path / "frame.json"
    broken.write_text('{"height": 3.78, "site": 0.48}')
    code = layout.main([str(built / "ilex_try_inv_1.json"), "--rules", str(built / "rules.json"),
                        "--frame", str(broken), "--out", str(tmp_path / "out.gds")])
    assert code == 1
    assert "frame.json" in capsys.readouterr().err


def test_other_grid_stops(built, tmp_path, capsys):
    # sticks planned on one frame cannot be drawn on another
    values = json.loads((built / "frame.json").read_text())
    values["rails"]["VSS"] = [-0.25, 0.25]
    moved = tmp_path / "frame.json"
    moved.write_text(json.dumps(values))
    code = layout.main([str(built / "ilex_try_inv_1.json"), "--rules", str(built / "rules.json"),
                        "--frame", str(moved), "--out", str(tmp_path / "out.gds")])
    assert code == 1
    assert "another grid" in capsys.readouterr().err


def test_same_input_same_gds(built, tmp_path):
    out = tmp_path / "again.gds"
    assert layout.main([str(built / "ilex_try_nand2_1.json"), "--rules", str(built / "rules.json"),
                        "--frame", str(built / "frame.json"), "--out", str(out)]) == 0
    first, top_first = read(built / "ilex_try_nand2_1.gds")
    second, top_second = read(out)
    for name in ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin"):
        assert (shapes(first, top_first, name) ^ shapes(second, top_second, name)).is_empty()


def test_garbled_sticks_stop(built, tmp_path, capsys):
    broken = tmp_path / "broken.json"
    broken.write_text('{"cell": "ilex_try_inv_1", "ports": [')
    code = layout.main([str(broken), "--rules", str(built / "rules.json"), "--frame", str(built / "frame.json"),
                        "--out", str(tmp_path / "out.gds")])
    assert code == 1
    assert "broken.json" in capsys.readouterr().err


def test_least_area_is_checked():
    # 0.09 um2 is the least Metal1 area: a piece of 300 nm by 300 nm passes, one 1 nm shorter fails
    least = 90000
    layout.check_area({"A": layout.region([(0, 0, 300, 300)])}, least, "Metal1")
    with pytest.raises(layout.LayoutError, match="Metal1 of A"):
        layout.check_area({"A": layout.region([(0, 0, 300, 299)])}, least, "Metal1")


def test_touching_nets_stop():
    apart = {"A": layout.region([(0, 0, 100, 100)]), "B": layout.region([(101, 0, 200, 100)])}
    layout.check_apart(apart, "Metal1")
    for first, second in (("A", "B"), ("B", "A")):
        touching = {first: layout.region([(0, 0, 100, 100)]), second: layout.region([(100, 0, 200, 100)])}
        with pytest.raises(layout.LayoutError, match="touch"):
            layout.check_apart(touching, "Metal1")


LONG_CELLS = ["ilex_try_inv_long", "ilex_try_celem_long", "ilex_try_celem_inv_long"]


@pytest.fixture(scope="module")
def long_built(tmp_path_factory, kit_files):
    """Sticks and GDS of the cells with 0.26 um gates."""
    folder = tmp_path_factory.mktemp("long")
    for cell in LONG_CELLS:
        print(f"drawing {cell}")
        assert sticks.main([str(CASES.parent / "sticks" / f"{cell}.cdl"), "--out", str(folder / f"{cell}.json"),
                            "--rules", str(kit_files[0]), "--frame", str(kit_files[1])]) == 0
        assert layout.main([str(folder / f"{cell}.json"), "--rules", str(kit_files[0]),
                            "--frame", str(kit_files[1]), "--out", str(folder / f"{cell}.gds")]) == 0
    return folder


@pytest.mark.parametrize("cell", LONG_CELLS)
def test_long_gate_is_its_length_over_activ(long_built, cell):
    gds, top = read(long_built / f"{cell}.gds")
    channels = shapes(gds, top, "GatPoly") & shapes(gds, top, "Activ")
    devices = len(cdl.read(CASES.parent / "sticks" / f"{cell}.cdl").devices)
    widths = sorted(polygon.bbox().width() for polygon in channels.each())
    print(f"{cell}: channels {widths} nm long")
    assert len(widths) == devices
    assert set(widths) == {260}
    assert all(polygon.is_box() for polygon in channels.each())


@pytest.mark.parametrize("cell", LONG_CELLS)
def test_long_gate_keeps_its_spacings(long_built, kit_files, cell):
    # the kit's deck checks that a long gate's shapes could break, with the deck's metrics
    rules = json.loads(kit_files[0].read_text())["rules"]
    value = {name: round(rules[name] * 1000) for name in ("Act_a", "Act_b", "Act_c", "Gat_b", "Gat_d", "Cnt_f")}
    gds, top = read(long_built / f"{cell}.gds")
    poly, activ, cont = (shapes(gds, top, name) for name in ("GatPoly", "Activ", "Cont"))
    found = {
        "Act.a": activ.width_check(value["Act_a"], False, db.Metrics.Euclidian),
        "Act.b": activ.space_check(value["Act_b"], False, db.Metrics.Euclidian),
        "Act.c": poly.enclosed_check(activ, value["Act_c"], False, db.Metrics.Projection),
        "Gat.b": poly.space_check(value["Gat_b"], False, db.Metrics.Euclidian),
        "Gat.d": poly.separation_check(activ, value["Gat_d"], False, db.Metrics.Euclidian),
        "Cnt.f": (cont & activ).separation_check(poly, value["Cnt_f"], False, db.Metrics.Euclidian),
    }
    for rule, pairs in found.items():
        print(f"{cell} {rule}: {pairs.count()} violations")
        assert pairs.is_empty(), f"{cell}: {rule} at {[str(pair) for pair in pairs.each()][:3]}"


def test_length_the_gate_lacks_stops(long_built, kit_files, tmp_path, capsys):
    # sticks whose finger claims another length than its gate rectangle holds
    document = json.loads((long_built / "ilex_try_inv_long.json").read_text())
    document["columns"][0]["nmos"]["length"] = 250
    edited = tmp_path / "edited.json"
    edited.write_text(json.dumps(document))
    out = tmp_path / "out.gds"
    code = layout.main([str(edited), "--rules", str(kit_files[0]), "--frame", str(kit_files[1]), "--out", str(out)])
    assert code == 1
    assert "drawn 260 nm long over its activ, not 250 nm" in capsys.readouterr().err
    assert not out.exists()
