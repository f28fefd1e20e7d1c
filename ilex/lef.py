"""LEF abstracts of generated cells"""
import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ilex import cdl
from ilex.layers import layer

GENERATOR = "ilex.lef"
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
POWER = {"VDD", "VPWR", "VCC"}
GROUND = {"VSS", "VGND", "GND"}
AREA_DIGITS = 4


class LefError(RuntimeError):
    pass


def macro_size(path, macro):
    """Width and height (um) of MACRO from its SIZE line in the LEF at PATH."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path} does not exist")
    text = path.read_text(errors="replace")
    block = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$", text, re.S | re.M)
    if not block:
        raise LefError(f"{path} has no MACRO {macro}")
    size = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block.group(1), re.M)
    if len(size) != 1:
        raise LefError(f"{path}: MACRO {macro} has {len(size)} SIZE lines, not one")
    try:
        width, height = (float(value) for value in size[0])
    except ValueError:
        raise LefError(f"{path}: cannot read the SIZE {' BY '.join(size[0])} of {macro}") from None
    if not all(math.isfinite(value) and value > 0 for value in (width, height)):
        raise LefError(f"{path}: the SIZE {' BY '.join(size[0])} of {macro} is no positive size")
    return width, height


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    layers: dict = field(default_factory=dict)
    gate_area: float = 0.0
    diff_area: float = 0.0


@dataclass
class Macro:
    name: str
    width: int
    height: int
    dbu: float
    pins: list
    obstructions: dict


# CDL pin directions

def pin_directions(path, subckt):
    """LEF directions of SUBCKT's ports from its *.PININFO line."""
    if not subckt.pininfo:
        raise LefError(f"{path}: .SUBCKT {subckt.name} has no *.PININFO line")
    missing = [port for port in subckt.ports if port not in subckt.pininfo]
    if missing:
        raise LefError(f"{path}: *.PININFO of {subckt.name} lacks {' '.join(missing)}")
    return {port: DIRECTIONS[letter] for port, letter in subckt.pininfo.items()}


def pin_use(name):
    if name in POWER:
        return "POWER"
    if name in GROUND:
        return "GROUND"
    return "SIGNAL"


# GDS

def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise LefError(f"GDS file {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"GDS file {path} cannot be read: {error}") from None
    tops = list(layout.top_cells())
    if not tops:
        raise LefError(f"GDS file {path} holds no cell")
    if len(tops) > 1:
        named = [cell for cell in tops if cell.name == path.stem]
        if not named:
            names = " ".join(sorted(cell.name for cell in tops))
            raise LefError(f"GDS file {path} has several top cells ({names}) and none is named {path.stem}")
        tops = named
    return layout, tops[0]


def flat(layout, top, name):
    return db.Region(top.begin_shapes_rec(layer(layout, name)))


def boundary(layout, top, path):
    region = flat(layout, top, "prBoundary")
    if region.is_empty():
        raise LefError(f"GDS file {path}: cell {top.name} has no prBoundary (189/4)")
    box = region.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"GDS file {path}: the prBoundary of {top.name} starts at "
                       f"{box.left * layout.dbu:g},{box.bottom * layout.dbu:g} um, not at 0,0")
    return box


def nets(layout, top):
    """Extracted nets of the cell, with the layers that antenna areas and pins need."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    activ = extractor.make_polygon_layer(layer(layout, "Activ"), "activ")
    poly = extractor.make_polygon_layer(layer(layout, "GatPoly"), "poly")
    contact = extractor.make_polygon_layer(layer(layout, "Cont"), "contact")
    metal1 = extractor.make_polygon_layer(layer(layout, "Metal1"), "metal1")
    via1 = extractor.make_polygon_layer(layer(layout, "Via1"), "via1")
    metal2 = extractor.make_polygon_layer(layer(layout, "Metal2"), "metal2")

    # split Activ into channels and source/drain
    gate = activ & poly
    diffusion = activ - poly
    extractor.register(gate, "gate")
    extractor.register(diffusion, "diffusion")

    for region in (gate, diffusion, poly, contact, metal1, via1, metal2):
        extractor.connect(region)
    extractor.connect(gate, poly)
    extractor.connect(poly, contact)
    extractor.connect(diffusion, contact)
    extractor.connect(contact, metal1)
    extractor.connect(metal1, via1)
    extractor.connect(via1, metal2)
    extractor.extract_netlist()

    circuit = extractor.netlist().circuit_by_name(top.name)
    found = []
    if circuit is None:
        return found
    for net in circuit.each_net():
        shapes = {name: extractor.shapes_of_net(net, region, True)
                  for name, region in (("gate", gate), ("diffusion", diffusion),
                                       ("Metal1", metal1), ("Metal2", metal2))}
        found.append(shapes)
    return found


def labels(layout, top, name):
    """Texts of the kit layer NAME in the top cell, as {string: [points]}."""
    found = {}
    for shape in top.shapes(layer(layout, name)).each():
        if shape.is_text():
            text = shape.text
            found.setdefault(text.string, []).append(db.Point(text.x, text.y))
    return found


def pin_marks(pins, point):
    """The pin shapes that hold POINT, on their edge included."""
    marks = db.Region()
    for polygon in pins.each():
        if polygon.inside(point):
            marks.insert(polygon)
    return marks


# LEF geometry

def rectangles(polygon):
    """Maximal rectangles that together cover a Manhattan POLYGON, the way the kit's LEF draws pins."""
    xs = sorted({point.x for point in polygon.each_point_hull()}
                | {point.x for hole in range(polygon.holes()) for point in polygon.each_point_hole(hole)})
    ys = sorted({point.y for point in polygon.each_point_hull()}
                | {point.y for hole in range(polygon.holes()) for point in polygon.each_point_hole(hole)})

    # test grid cells at their centres, on a doubled grid to stay on integers
    doubled = polygon.transformed(db.ICplxTrans(2.0))
    columns, rows = len(xs) - 1, len(ys) - 1
    inside = [[doubled.inside(db.Point(xs[i] + xs[i + 1], ys[j] + ys[j + 1])) for j in range(rows)]
              for i in range(columns)]

    # list every rectangle of grid cells that cannot grow
    candidates = []
    for bottom in range(rows):
        full = [True] * columns
        for top in range(bottom, rows):
            full = [full[i] and inside[i][top] for i in range(columns)]
            i = 0
            while i < columns:
                if not full[i]:
                    i += 1
                    continue
                left = i
                while i < columns and full[i]:
                    i += 1
                right = i - 1
                grows_down = bottom > 0 and all(inside[k][bottom - 1] for k in range(left, right + 1))
                grows_up = top < rows - 1 and all(inside[k][top + 1] for k in range(left, right + 1))
                if not grows_down and not grows_up:
                    candidates.append((left, bottom, right, top))

    def cells(candidate):
        left, bottom, right, top = candidate
        return {(i, j) for i in range(left, right + 1) for j in range(bottom, top + 1)}

    def area(cell_set):
        return sum((xs[i + 1] - xs[i]) * (ys[j + 1] - ys[j]) for i, j in cell_set)

    # pick the rectangle that covers the most uncovered area, then drop any made redundant
    uncovered = {(i, j) for i in range(columns) for j in range(rows) if inside[i][j]}
    chosen = []
    while uncovered:
        best = max(candidates, key=lambda c: (area(cells(c) & uncovered), area(cells(c)), -c[0], -c[1]))
        chosen.append(best)
        uncovered -= cells(best)
    for candidate in list(reversed(chosen)):
        others = set().union(*(cells(c) for c in chosen if c != candidate))
        if cells(candidate) <= others:
            chosen.remove(candidate)
    return [db.Box(xs[left], ys[bottom], xs[right + 1], ys[top + 1]) for left, bottom, right, top in chosen]


def figures(region):
    """Rectangles and polygons that draw REGION, in a fixed order."""
    boxes, polygons = [], []
    for polygon in region.merged().each():
        if polygon.is_rectilinear():
            boxes.extend(rectangles(polygon))
        else:
            polygons.extend(piece for piece in polygon.decompose_convex())
    boxes.sort(key=lambda box: (-box.width(), -box.height(), box.left, box.bottom))
    polygons.sort(key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom, str(polygon)))
    return boxes, polygons


def number(value, dbu):
    digits = max(0, -int(f"{dbu:e}".split("e")[1]))
    text = f"{value * dbu:.{digits}f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def area_text(value):
    return f"{value:.{AREA_DIGITS}f}".rstrip("0").rstrip(".")


# cell to macro

def macro(gds, cdl_path):
    gds, cdl_path = Path(gds), Path(cdl_path)
    layout, top = read_layout(gds)
    box = boundary(layout, top, gds)
    subckt = cdl.read(cdl_path, top.name)
    directions = pin_directions(cdl_path, subckt)

    metal = {"Metal1": flat(layout, top, "Metal1").merged(), "Metal2": flat(layout, top, "Metal2").merged()}
    via1 = flat(layout, top, "Via1").merged()
    pin_marks_of = {"Metal1": flat(layout, top, "Metal1.pin"), "Metal2": flat(layout, top, "Metal2.pin")}
    texts = {"Metal1": labels(layout, top, "Metal1.text"), "Metal2": labels(layout, top, "Metal2.text")}
    extracted = nets(layout, top)
    dbu = layout.dbu

    pins = []
    claimed = {}
    for port in subckt.ports:
        shapes = {}
        for name in ("Metal1", "Metal2"):
            points = texts[name].get(port, [])
            if not points:
                continue
            marks = db.Region()
            for point in points:
                found = pin_marks(pin_marks_of[name], point)
                if found.is_empty():
                    where = point.to_dtype(dbu)
                    raise LefError(f"GDS file {gds}: label {port} on {name}.text at {where} um "
                                   f"has no {name}.pin shape under it")
                marks += found
            bare = marks.not_overlapping(metal[name])
            if not bare.is_empty():
                where = bare.bbox().center().to_dtype(dbu)
                raise LefError(f"GDS file {gds}: pin label {port} has no {name} under it (near {where} um)")
            shapes[name] = metal[name].overlapping(marks)
        if not shapes:
            raise LefError(f"GDS file {gds}: port {port} of {cdl_path} has no pin shape and label "
                           f"(Metal1.pin with Metal1.text, or Metal2.pin with Metal2.text) in cell {top.name}")

        # take the vias and first metal under a second-metal pin into its port
        if "Metal2" in shapes:
            vias = via1 & shapes["Metal2"]
            if not vias.is_empty():
                shapes["Via1"] = vias
                shapes["Metal1"] = (shapes.get("Metal1", db.Region()) + metal["Metal1"].interacting(vias)).merged()

        for name, region in shapes.items():
            for other, taken in claimed.items():
                if name in taken and not (taken[name] & region).is_empty():
                    raise LefError(f"GDS file {gds}: ports {other} and {port} share {name} shapes")
        claimed[port] = shapes

        # sum antenna areas over the nets under the pin
        touched = [net for net in extracted
                   if any(not (net[name] & region).is_empty()
                          for name, region in shapes.items() if name in net)]
        gate = sum((net["gate"] for net in touched), db.Region()).merged().area()
        diffusion = sum((net["diffusion"] for net in touched), db.Region()).merged().area()
        pins.append(Pin(port, directions[port], pin_use(port), shapes,
                        gate_area=round(gate * dbu * dbu, AREA_DIGITS),
                        diff_area=round(diffusion * dbu * dbu, AREA_DIGITS)))

    obstructions = {"Metal1": metal["Metal1"].dup(), "Via1": via1.dup(), "Metal2": metal["Metal2"].dup()}
    for shapes in claimed.values():
        for name, region in shapes.items():
            obstructions[name] -= region
    return Macro(top.name, box.width(), box.height(), dbu, pins, obstructions)


def geometry_lines(shapes, dbu, indent):
    lines = []
    for name in ("Metal1", "Via1", "Metal2"):
        region = shapes.get(name)
        if region is None or region.is_empty():
            continue
        boxes, polygons = figures(region)
        lines.append(f"{indent}LAYER {name} ;")
        for box in boxes:
            corners = " ".join(number(v, dbu) for v in (box.left, box.bottom, box.right, box.top))
            lines.append(f"{indent}  RECT {corners} ;")
        for polygon in polygons:
            points = " ".join(f"{number(p.x, dbu)} {number(p.y, dbu)}" for p in polygon.each_point())
            lines.append(f"{indent}  POLYGON {points} ;")
    return lines


def pin_lines(pin, dbu):
    lines = [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;"]
    metals = [name for name in ("Metal1", "Metal2") if name in pin.layers]
    if pin.use != "SIGNAL":
        lines.append("    SHAPE ABUTMENT ;")
        lines.append(f'    NETEXPR "{pin.name} {pin.name}!" ;')
    else:
        # write the nonzero areas only, as the kit does
        if pin.diff_area > 0:
            for name in metals:
                lines.append(f"    ANTENNADIFFAREA {area_text(pin.diff_area)} LAYER {name} ;")
        if pin.gate_area > 0:
            lines.append("    ANTENNAMODEL OXIDE1 ;")
            for name in metals:
                lines.append(f"      ANTENNAGATEAREA {area_text(pin.gate_area)} LAYER {name} ;")
    lines.append("    PORT")
    lines.extend(geometry_lines(pin.layers, dbu, "      "))
    lines.append("    END")
    lines.append(f"  END {pin.name}")
    return lines


def render(cell, gds):
    dbu = cell.dbu
    lines = [f"# Written by {GENERATOR} from {gds}",
             "VERSION 5.7 ;",
             'BUSBITCHARS "[]" ;',
             'DIVIDERCHAR "/" ;',
             "",
             f"MACRO {cell.name}",
             "  CLASS CORE ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {number(cell.width, dbu)} BY {number(cell.height, dbu)} ;",
             "  SYMMETRY X Y ;",
             "  SITE CoreSite ;"]
    for pin in cell.pins:
        lines.extend(pin_lines(pin, dbu))
    obstruction = geometry_lines(cell.obstructions, dbu, "    ")
    if obstruction:
        lines.append("  OBS")
        lines.extend(obstruction)
        lines.append("  END")
    lines.append(f"END {cell.name}")
    lines.append("")
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def write(gds, cdl_path, out):
    text = render(macro(gds, cdl_path), gds)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ilex.lef", description="Write the LEF abstract of a cell.")
    parser.add_argument("gds")
    parser.add_argument("--cdl", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        write(arguments.gds, arguments.cdl, arguments.out)
    except (LefError, cdl.CdlError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    print(f"lef: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
