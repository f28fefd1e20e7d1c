"""LEF writer tests"""
import re
from pathlib import Path

import klayout.db as db
import pytest

from ilex import cdl, kit, lef
from ilex.layers import layer

CASES = Path(__file__).parent / "cases" / "lef"
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_a22oi_1"]

# lef_probe: pins as Metal1 box and label point, in dbu
PINS = {
    "VDD": ((0, 3560, 1440, 4000), (720, 3780)),
    "VSS": ((0, -220, 1440, 220), (720, 0)),
    "A": ((300, 1500, 600, 1900), (450, 1700)),
    "Y": ((900, 600, 1100, 3200), (1000, 1900)),
}
DEVICES = [
    ("Activ", (300, 600, 1200, 1340)),
    ("Activ", (300, 2080, 1200, 3200)),
    ("GatPoly", (650, 400, 780, 3400)),
    ("GatPoly", (300, 1520, 780, 1850)),
    ("Cont", (395, 1605, 555, 1765)),
    ("Cont", (950, 900, 1110, 1060)),
    ("Cont", (950, 2500, 1110, 2660)),
]
WIRES = [
    ("Metal1", (1180, 2000, 1380, 2800)),
    ("Via1", (1185, 2600, 1375, 2790)),
    ("Metal2", (150, 2550, 1420, 2830)),
]

# areas of lef_probe worked out from the drawn sizes: poly 0.13 wide over 0.74 and 1.12 of Activ, drains 0.42 long
PROBE_GATE_AREA = 0.13 * (0.74 + 1.12)
PROBE_DIFF_AREA = 0.42 * (0.74 + 1.12)


# LEF reading

def parse_lef(text):
    """Macros of a LEF text with size, pins (in order) and shapes as merged regions in dbu."""
    macros = {}
    macro = pin = section = layer_name = None
    for raw in text.splitlines():
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.replace(";", " ").split()
        head = words[0]
        if head == "MACRO":
            macro = {"name": words[1], "pins": {}, "order": [], "obs": {}}
            macros[words[1]] = macro
        elif macro is None:
            continue
        elif head == "SIZE":
            macro["size"] = (float(words[1]), float(words[3]))
        elif head == "PIN":
            pin = {"layers": {}, "gate": {}, "diff": {}}
            macro["pins"][words[1]] = pin
            macro["order"].append(words[1])
            section = pin["layers"]
        elif head == "OBS":
            section = macro["obs"]
        elif head in ("DIRECTION", "USE"):
            pin[head.lower()] = words[1]
        elif head == "ANTENNAGATEAREA":
            pin["gate"][words[3]] = float(words[1])
        elif head == "ANTENNADIFFAREA":
            pin["diff"][words[3]] = float(words[1])
        elif head == "LAYER":
            layer_name = words[1]
        elif head == "RECT":
            box = db.Box(*(round(float(value) * 1000) for value in words[1:5]))
            section.setdefault(layer_name, db.Region()).insert(box)
        elif head == "END" and len(words) == 2 and words[1] == macro["name"]:
            macro = None
    for macro in macros.values():
        for pin in macro["pins"].values():
            pin["layers"] = {name: region.merged() for name, region in pin["layers"].items()}
        macro["obs"] = {name: region.merged() for name, region in macro["obs"].items()}
    return macros


def same_region(first, second):
    return (first ^ second).is_empty()


def close(value, reference):
    return abs(value - reference) <= 0.01 * reference


# GDS drawing

@pytest.fixture(scope="module")
def kit_layout():
    layout = db.Layout()
    layout.read(str(kit.stdcell("gds")))
    return layout


def copy_kit_cell(kit_layout, name, path):
    layout = db.Layout()
    layout.dbu = kit_layout.dbu
    layout.create_cell(name).copy_tree(kit_layout.cell(name))
    layout.write(str(path))
    return path


def draw(path, leave_out=(), labels=None, metal2_input=False):
    """lef_probe without the parts named in LEAVE_OUT, with label points moved by LABELS."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lef_probe")

    def add(name, corners):
        top.shapes(layer(layout, name)).insert(db.Box(*corners))

    def text(name, string, point):
        top.shapes(layer(layout, name)).insert(db.Text(string, db.Trans(*point)))

    if "prBoundary" not in leave_out:
        add("prBoundary", (0, 0, 1440, 3780))
    for name, corners in DEVICES + WIRES:
        add(name, corners)
    text("Metal1.text", "n1", (1280, 2200))

    places = dict((port, point) for port, (_, point) in PINS.items())
    places.update(labels or {})
    for port, (corners, _) in PINS.items():
        if port == "A" and metal2_input:
            # put A on Metal2 over a via onto its Metal1 pad
            add("Metal1", corners)
            add("Via1", (355, 1605, 545, 1795))
            corners = (250, 1450, 650, 1950)
            add("Metal2", corners)
            add("Metal2.pin", corners)
            text("Metal2.text", port, places[port])
            continue
        if f"{port} metal" not in leave_out:
            add("Metal1", corners)
        if f"{port} pin" not in leave_out:
            add("Metal1.pin", corners)
        if f"{port} label" not in leave_out:
            text("Metal1.text", port, places[port])
    layout.write(str(path))
    return path


def probe_lef(tmp_path, cdl_name="lef_probe.cdl", **drawing):
    gds = draw(tmp_path / "lef_probe.gds", **drawing)
    text = lef.write(gds, CASES / cdl_name, tmp_path / "lef_probe.lef")
    return text, parse_lef(text)["lef_probe"]


# kit cells

@pytest.mark.parametrize("name", KIT_CELLS)
def test_kit_cell(kit_layout, name, tmp_path):
    print(f"writing LEF of the kit's {name}")
    gds = copy_kit_cell(kit_layout, name, tmp_path / f"{name}.gds")
    out = tmp_path / f"{name}.lef"
    assert lef.main([str(gds), "--cdl", str(kit.stdcell("cdl")), "--out", str(out)]) == 0
    text = out.read_text()
    assert text.splitlines()[0].startswith("#")
    assert "ilex.lef" in text.splitlines()[0] and str(gds) in text.splitlines()[0]

    mine = parse_lef(text)[name]
    theirs = parse_lef(kit.stdcell("lef").read_text())[name]
    assert mine["size"] == theirs["size"]

    # the kit's LEF lists pins in its own order, so order follows the CDL
    ports = cdl.read(kit.stdcell("cdl"), name).ports
    assert mine["order"] == ports
    assert set(mine["order"]) == set(theirs["order"])

    for port in ports:
        print(f"  pin {port}")
        got, want = mine["pins"][port], theirs["pins"][port]
        assert got["direction"] == want["direction"]
        assert got["use"] == want["use"]
        assert set(got["layers"]) == set(want["layers"])
        for name_of_layer, region in want["layers"].items():
            assert same_region(got["layers"][name_of_layer], region), f"{port} on {name_of_layer}"
        for kind in ("gate", "diff"):
            assert set(got[kind]) == set(want[kind]), f"{port} {kind} area layers"
            for name_of_layer, value in want[kind].items():
                assert close(got[kind][name_of_layer], value), f"{port} {kind} {got[kind]} against {want[kind]}"

    assert set(mine["obs"]) == set(theirs["obs"])
    for name_of_layer, region in theirs["obs"].items():
        assert same_region(mine["obs"][name_of_layer], region)

    # gate areas again from the schematic's W and L
    subckt = cdl.read(kit.stdcell("cdl"), name)
    for port in ports:
        expected = sum(device.w * device.l * device.m for device in subckt.devices if device.gate == port)
        if expected:
            assert close(mine["pins"][port]["gate"]["Metal1"], expected), port


def test_kit_inverter_figures(kit_layout, tmp_path):
    print("antenna figures of sg13g2_inv_1 against the kit's numbers")
    gds = copy_kit_cell(kit_layout, "sg13g2_inv_1", tmp_path / "sg13g2_inv_1.gds")
    cell = lef.macro(gds, kit.stdcell("cdl"))
    pins = {pin.name: pin for pin in cell.pins}
    assert close(pins["A"].gate_area, 0.2418)
    assert pins["A"].diff_area == 0
    assert close(pins["Y"].diff_area, 0.6324)
    assert pins["Y"].gate_area == 0


# drawn probe

def test_probe_areas_and_pins(tmp_path):
    print("lef_probe: antenna areas against the drawn sizes, pin shapes and obstructions")
    text, cell = probe_lef(tmp_path)
    assert cell["size"] == (1.44, 3.78)
    assert cell["order"] == ["Y", "A", "VDD", "VSS"]
    assert close(cell["pins"]["A"]["gate"]["Metal1"], PROBE_GATE_AREA)
    assert close(cell["pins"]["Y"]["diff"]["Metal1"], PROBE_DIFF_AREA)
    assert cell["pins"]["A"]["diff"] == {} and cell["pins"]["Y"]["gate"] == {}
    assert "ANTENNAMODEL OXIDE1" in text
    assert [cell["pins"][port]["direction"] for port in cell["order"]] == ["OUTPUT", "INPUT", "INOUT", "INOUT"]
    assert [cell["pins"][port]["use"] for port in cell["order"]] == ["SIGNAL", "SIGNAL", "POWER", "GROUND"]
    assert text.count("SHAPE ABUTMENT") == 2

    for port, (corners, _) in PINS.items():
        assert same_region(cell["pins"][port]["layers"]["Metal1"], db.Region(db.Box(*corners)))

    # every metal is under a PIN or OBS, and only once
    wires = dict((name, db.Region(db.Box(*corners))) for name, corners in WIRES)
    assert same_region(cell["obs"]["Metal1"], wires["Metal1"])
    assert same_region(cell["obs"]["Via1"], wires["Via1"])
    assert same_region(cell["obs"]["Metal2"], wires["Metal2"])


def test_probe_rail_rectangles(tmp_path):
    print("lef_probe: rails written as one rectangle across the cell")
    text, _ = probe_lef(tmp_path)
    assert "RECT 0 3.56 1.44 4 ;" in text
    assert "RECT 0 -0.22 1.44 0.22 ;" in text


def test_probe_deterministic(tmp_path):
    print("lef_probe: two runs give the same text")
    first, _ = probe_lef(tmp_path)
    second, _ = probe_lef(tmp_path)
    assert first == second


def test_probe_metal2_pin(tmp_path):
    print("lef_probe: A on Metal2 takes its via and Metal1 pad")
    text, cell = probe_lef(tmp_path, metal2_input=True)
    pin = cell["pins"]["A"]
    assert set(pin["layers"]) == {"Metal1", "Via1", "Metal2"}
    assert same_region(pin["layers"]["Metal2"], db.Region(db.Box(250, 1450, 650, 1950)))
    assert same_region(pin["layers"]["Metal1"], db.Region(db.Box(300, 1500, 600, 1900)))
    assert close(pin["gate"]["Metal1"], PROBE_GATE_AREA)
    assert close(pin["gate"]["Metal2"], PROBE_GATE_AREA)
    assert same_region(cell["obs"]["Metal1"], db.Region(db.Box(*WIRES[0][1])))


def test_rectangles_cover_shapes():
    print("maximal rectangles of an L and a ring")
    shapes = {
        "L": (db.Region(db.Box(0, 0, 100, 20)) + db.Region(db.Box(0, 0, 20, 100))).merged(),
        "ring": (db.Region(db.Box(0, 0, 100, 100)) - db.Region(db.Box(20, 20, 80, 80))).merged(),
    }
    counts = {"L": 2, "ring": 4}
    for name, region in shapes.items():
        polygon = next(iter(region.each()))
        boxes = lef.rectangles(polygon)
        assert len(boxes) == counts[name]
        assert same_region(db.Region(boxes).merged(), region)


def test_slanted_metal_as_polygon():
    print("a Metal1 shape with a 45 degree corner")
    corners = [(0, 0), (100, 0), (100, 50), (50, 100), (0, 100)]
    region = db.Region(db.Polygon([db.Point(x, y) for x, y in corners]))
    lines = lef.geometry_lines({"Metal1": region}, 0.001, "")
    assert lines == ["LAYER Metal1 ;", "  POLYGON 0 0 0 0.1 0.05 0.1 0.1 0.05 0.1 0 ;"]


def test_pin_order_follows_cdl(tmp_path):
    print("lef_probe: ports in another CDL order")
    _, cell = probe_lef(tmp_path, cdl_name="lef_probe_reordered.cdl")
    assert cell["order"] == ["VSS", "A", "VDD", "Y"]


def test_label_on_pin_edge(tmp_path):
    print("lef_probe: A's label on the edge of its pin shape")
    _, cell = probe_lef(tmp_path, labels={"A": (600, 1700)})
    assert "A" in cell["pins"]


# errors

def expect_error(tmp_path, pattern, cdl_name="lef_probe.cdl", error=lef.LefError, **drawing):
    with pytest.raises(error, match=pattern) as caught:
        probe_lef(tmp_path, cdl_name=cdl_name, **drawing)
    print(f"  refused: {caught.value}")
    return str(caught.value)


def test_label_just_off_pin(tmp_path):
    print("lef_probe: A's label 1 dbu right of its pin shape")
    message = expect_error(tmp_path, "label A", labels={"A": (601, 1700)})
    assert "lef_probe.gds" in message


def test_missing_gds(tmp_path):
    print("missing GDS")
    with pytest.raises(lef.LefError, match="nothing.gds"):
        lef.write(tmp_path / "nothing.gds", CASES / "lef_probe.cdl", tmp_path / "out.lef")


def test_missing_gds_on_command_line(tmp_path, capsys):
    print("missing GDS on the command line")
    out = tmp_path / "out.lef"
    assert lef.main([str(tmp_path / "nothing.gds"), "--cdl", str(CASES / "lef_probe.cdl"), "--out", str(out)]) == 1
    assert "nothing.gds" in capsys.readouterr().err
    assert not out.exists()


def test_unreadable_gds(tmp_path):
    print("GDS that is not a GDS")
    gds = tmp_path / "lef_probe.gds"
    gds.write_bytes(b"no stream here\n")
    with pytest.raises(lef.LefError, match="lef_probe.gds"):
        lef.write(gds, CASES / "lef_probe.cdl", tmp_path / "out.lef")


def test_no_boundary(tmp_path):
    print("lef_probe without prBoundary")
    assert "lef_probe.gds" in expect_error(tmp_path, "prBoundary", leave_out={"prBoundary"})


def test_port_without_label(tmp_path):
    print("lef_probe without A's label")
    assert "lef_probe.gds" in expect_error(tmp_path, "port A", leave_out={"A label"})


def test_port_without_pin_shape(tmp_path):
    print("lef_probe without A's pin shape")
    assert "lef_probe.gds" in expect_error(tmp_path, "label A", leave_out={"A pin"})


def test_cdl_port_not_drawn(tmp_path):
    print("CDL port B that the layout lacks")
    assert "lef_probe.gds" in expect_error(tmp_path, "port B", cdl_name="lef_probe_extra_port.cdl")


def test_label_without_metal(tmp_path):
    print("lef_probe with A's pin and label but no Metal1")
    assert "lef_probe.gds" in expect_error(tmp_path, "pin label A has no Metal1", leave_out={"A metal"})


def test_two_ports_on_one_shape(tmp_path):
    print("lef_probe with Y's label on A's pin shape")
    expect_error(tmp_path, "ports Y and A share Metal1", leave_out={"Y pin", "Y metal"}, labels={"Y": (500, 1800)})


def test_garbled_cdl(tmp_path):
    print("CDL with a broken device line")
    expect_error(tmp_path, "lef_probe_garbled.cdl", cdl_name="lef_probe_garbled.cdl", error=cdl.CdlError)


def test_binary_cdl(tmp_path):
    print("CDL that is not text")
    netlist = tmp_path / "lef_probe_binary.cdl"
    netlist.write_bytes(bytes(range(128, 256)))
    gds = draw(tmp_path / "lef_probe.gds")
    with pytest.raises(cdl.CdlError, match="lef_probe_binary.cdl"):
        lef.write(gds, netlist, tmp_path / "out.lef")


def test_missing_cdl(tmp_path):
    print("missing CDL")
    expect_error(tmp_path, "nothing.cdl", cdl_name="nothing.cdl", error=cdl.CdlError)


def test_cdl_without_pininfo(tmp_path):
    print("CDL without *.PININFO")
    expect_error(tmp_path, "lef_probe_no_pininfo.cdl.*PININFO", cdl_name="lef_probe_no_pininfo.cdl")


def test_cdl_with_bad_direction(tmp_path):
    print("CDL with an unknown pin direction")
    expect_error(tmp_path, "lef_probe_bad_pininfo.cdl.*A:X", cdl_name="lef_probe_bad_pininfo.cdl", error=cdl.CdlError)


# SIZE of one macro

def test_macro_size_of_the_kit_lef():
    width, height = lef.macro_size(kit.stdcell("lef"), "sg13g2_nand2_1")
    print(f"sg13g2_nand2_1 {width} by {height} um")
    assert (width, height) == (1.92, 3.78)


@pytest.mark.parametrize("text, says", [
    (None, "does not exist"),
    ("MACRO other\n  SIZE 1 BY 3.78 ;\nEND other\n", "has no MACRO case_1"),
    ("MACRO case_1\n  SIZE 1 BY 3.78 ;\n  SIZE 2 BY 3.78 ;\nEND case_1\n", "has 2 SIZE lines, not one"),
    ("MACRO case_1\nEND case_1\n", "has 0 SIZE lines, not one"),
    ("MACRO case_1\n  SIZE 1.9x BY 3.78 ;\nEND case_1\n", "cannot read the SIZE 1.9x BY 3.78"),
    ("MACRO case_1\n  SIZE 0 BY 3.78 ;\nEND case_1\n", "is no positive size"),
])
def test_macro_size_refused(tmp_path, text, says):
    path = tmp_path / "case.lef"
    if text is not None:
        path.write_text(text)
    print(f"LEF {text!r}")
    with pytest.raises(lef.LefError, match=re.escape(says)):
        lef.macro_size(path, "case_1")
