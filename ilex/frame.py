"""Kit cell frame"""
import argparse
import json
import re
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
from liberty.parser import parse_liberty

from ilex import kit, layers

SEQUENTIAL_GROUPS = ("ff", "latch", "ff_bank", "latch_bank", "statetable")

# fields that follow the majority of combinational cells
NWELL_FIELDS = ("y0", "y1", "x_reach_left", "x_reach_right", "edge_y0_left", "edge_y0_right")
PSD_FIELDS = ("y0", "y1", "x_reach_left", "x_reach_right")
TIE_PSD_FIELDS = ("x_reach_left", "x_reach_right")


class FrameError(RuntimeError):
    pass


def um(value, dbu):
    return round(value * dbu, 3)


# kit text files

def read_site(lef):
    lef = Path(lef)
    if not lef.is_file():
        raise FrameError(f"kit LEF {lef} does not exist")
    text = lef.read_text(errors="replace")
    match = re.search(r"^\s*SITE\s+CoreSite\b(.*?)^\s*END\s+CoreSite", text, re.S | re.M)
    if not match:
        raise FrameError(f"kit LEF {lef} has no SITE CoreSite")
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(1))
    if not size:
        raise FrameError(f"kit LEF {lef}: SITE CoreSite has no SIZE")
    return float(size.group(1)), float(size.group(2))


def read_celllist(path):
    path = Path(path)
    if not path.is_file():
        raise FrameError(f"kit cell list {path} does not exist")
    names = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not names:
        raise FrameError(f"kit cell list {path} names no cell")
    return names


def read_sequential(liberty):
    """Cells of a Liberty file with their ff, latch or statetable groups."""
    liberty = Path(liberty)
    if not liberty.is_file():
        raise FrameError(f"kit Liberty {liberty} does not exist")
    try:
        library = parse_liberty(liberty.read_text(errors="replace"))
    except Exception as error:
        raise FrameError(f"cannot parse the kit Liberty {liberty}: {error}") from error
    groups = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        groups[name] = sorted({group.group_name for group in cell.groups if group.group_name in SEQUENTIAL_GROUPS})
    if not groups:
        raise FrameError(f"kit Liberty {liberty} has no cell group")
    return groups


def read_gds(gds):
    gds = Path(gds)
    if not gds.is_file():
        raise FrameError(f"kit GDS {gds} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise FrameError(f"cannot read the kit GDS {gds}: {error}") from error
    return layout


# geometry helpers

def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layers.layer(layout, name))).merged()


def full_rows(shapes, x0, x1, y0, y1):
    """Y intervals over which SHAPES cover the whole span x0..x1."""
    gaps = (db.Region(db.Box(x0, y0, x1, y1)) - shapes).merged()
    cuts = sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in gaps.each())
    rows = []
    y = y0
    for bottom, top in cuts:
        if bottom > y:
            rows.append((y, bottom))
        y = max(y, top)
    if y < y1:
        rows.append((y, y1))
    return rows


def row_at(rows, y):
    found = [row for row in rows if row[0] <= y <= row[1]]
    return found[0] if found else None


def interacting_bbox(shapes, probe):
    hits = shapes.interacting(probe)
    return None if hits.is_empty() else hits.bbox()


# one cell

def measure_cell(layout, name, height):
    """Rails, ties, NWell and pSD of one kit cell, in database units, or None without rails."""
    cell = layout.cell(name)
    dbu = layout.dbu
    if cell is None:
        raise FrameError(f"cell {name} is not in the GDS")

    # cell box
    boundary = region(layout, cell, "prBoundary")
    if boundary.is_empty():
        raise FrameError(f"cell {name} has no prBoundary")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0 or box.height() != height:
        raise FrameError(f"cell {name}: prBoundary {shown((box.left, box.bottom, box.right, box.top), dbu)} "
                         f"is not at the origin with the site height {um(height, dbu)}")
    width = box.width()
    margin = height

    drawn = {layer_name: region(layout, cell, layer_name) for layer_name in ("Activ", "GatPoly", "Cont", "Metal1")}

    # drawn shapes past the side edges
    past_edges = {}
    for layer_name, shapes in drawn.items():
        if not shapes.is_empty() and (shapes.bbox().left < 0 or shapes.bbox().right > width):
            past_edges[layer_name] = (shapes.bbox().left, shapes.bbox().right)

    # rails
    metal1 = drawn["Metal1"]
    metal_rows = full_rows(metal1, 0, width, -margin, height + margin)
    rails = {"VSS": row_at(metal_rows, 0), "VDD": row_at(metal_rows, height)}
    if rails["VSS"] is None and rails["VDD"] is None:
        return None
    for net, rail in rails.items():
        if rail is None:
            raise FrameError(f"cell {name} has no full-width Metal1 rail for {net}")

    # ties under the rails
    activ = drawn["Activ"]
    activ_rows = full_rows(activ, 0, width, -margin, height + margin)
    contacts = [polygon.bbox() for polygon in drawn["Cont"].each()]
    psd = region(layout, cell, "pSD")
    ties = {}
    for net, (rail_bottom, rail_top) in rails.items():
        strips = [row for row in activ_rows if row[0] < rail_top and row[1] > rail_bottom]
        if len(strips) != 1:
            raise FrameError(f"cell {name}: expected one full-width Activ strip under the {net} rail, found {len(strips)}")
        strip = strips[0]
        inside = [c for c in contacts if c.bottom >= strip[0] and c.top <= strip[1]]
        if not inside:
            raise FrameError(f"cell {name}: no Cont in the {net} tie strip")
        sizes = {(c.width(), c.height()) for c in inside}
        spans = {(c.bottom, c.top) for c in inside}
        if len(sizes) != 1 or len(spans) != 1:
            listing = ", ".join(shown(size, dbu) for size in sorted(sizes | spans))
            raise FrameError(f"cell {name}: Cont in the {net} tie differ in size or height {listing}")
        size_x, size_y = sizes.pop()
        if size_x != size_y:
            raise FrameError(f"cell {name}: Cont in the {net} tie is not square ({um(size_x, dbu)} x {um(size_y, dbu)})")
        lefts = sorted(c.left for c in inside)
        steps = {b - a for a, b in zip(lefts, lefts[1:])}
        pitch = min(steps) if steps else None
        if pitch is not None and any(step % pitch for step in steps):
            raise FrameError(f"cell {name}: Cont in the {net} tie are not on one pitch (steps {shown(sorted(steps), dbu)} um)")
        tie_psd = interacting_bbox(psd, db.Region(db.Box(0, strip[0], width, strip[1])))
        ties[net] = {
            "activ": strip,
            "cont": spans.pop(),
            "cont_size": size_x,
            "cont_pitch": pitch,
            "cont_lefts": lefts,
            "psd": None if tie_psd is None else (tie_psd.bottom, tie_psd.top),
            "psd_reach": None if tie_psd is None else {"x_reach_left": -tie_psd.left, "x_reach_right": tie_psd.right - width},
        }

    # NWell around the VDD tie
    nwell = region(layout, cell, "NWell")
    vdd_strip = ties["VDD"]["activ"]
    well = nwell.interacting(db.Region(db.Box(0, vdd_strip[0], width, vdd_strip[1])))
    if well.is_empty():
        raise FrameError(f"cell {name} has no NWell over the VDD tie")
    well_box = well.bbox()
    edges = []
    for x0, x1 in ((0, 1), (width - 1, width)):
        column = well & db.Region(db.Box(x0, 0, x1, height))
        if column.is_empty():
            raise FrameError(f"cell {name}: NWell does not reach the cell edge at x={um(x0, dbu)}")
        edges.append(column.bbox().bottom)
    well_values = {
        "y0": well_box.bottom, "y1": well_box.top,
        "x_reach_left": -well_box.left, "x_reach_right": well_box.right - width,
        "edge_y0_left": edges[0], "edge_y0_right": edges[1],
    }

    # pSD over the PMOS
    vss_strip = ties["VSS"]["activ"]
    pmos_psd = psd.interacting(well).not_interacting(db.Region(db.Box(0, vss_strip[0], width, vss_strip[1])))
    if pmos_psd.is_empty():
        raise FrameError(f"cell {name} has no pSD over the PMOS")
    psd_box = pmos_psd.bbox()
    psd_values = {
        "y0": psd_box.bottom, "y1": psd_box.top,
        "x_reach_left": -psd_box.left, "x_reach_right": psd_box.right - width,
    }

    return {"width": width, "rails": rails, "ties": ties, "nwell": well_values, "psd": psd_values,
            "past_edges": past_edges}


# agreement and majority

def shown(value, dbu):
    """A measured value as text in um."""
    if value is None:
        return "none"
    if isinstance(value, (tuple, list)):
        return "(" + ", ".join(str(um(v, dbu)) for v in value) + ")"
    return str(um(value, dbu))


def agree(values, what, dbu):
    """The single value that every cell has, else an error naming the cells of each value."""
    groups = {}
    for cell, value in values.items():
        groups.setdefault(shown(value, dbu), (value, []))[1].append(cell)
    if len(groups) == 1:
        return next(iter(groups.values()))[0]
    listing = "; ".join(f"{key} in {', '.join(sorted(cells))}" for key, (value, cells) in sorted(groups.items()))
    raise FrameError(f"{what} (um) differs between cells: {listing}")


def majority(values, combinational, what, dbu):
    """The value most combinational cells share, and every cell whose value differs."""
    counts = Counter(value for cell, value in values.items() if cell in combinational)
    if not counts:
        raise FrameError(f"{what}: no combinational cell was read")
    ranked = counts.most_common()
    if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
        tied = ", ".join(shown(value, dbu) for value in sorted(value for value, count in ranked if count == ranked[0][1]))
        raise FrameError(f"{what}: no majority among combinational cells, values {tied} um have {ranked[0][1]} cells each")
    value = ranked[0][0]
    return value, {cell: other for cell, other in sorted(values.items()) if other != value}


def conventions(measured, combinational, part, fields, dbu):
    """Majority value of each field of PART, with the differing cells and their fields."""
    result = {}
    differ = {}
    for field in fields:
        values = {cell: data[part][field] for cell, data in measured.items()}
        value, others = majority(values, combinational, f"{part} {field}", dbu)
        result[field] = value
        for cell, other in others.items():
            differ.setdefault(cell, {})[field] = um(other, dbu)
    return result, dict(sorted(differ.items()))


def symmetric(values, part, dbu):
    if values["x_reach_left"] != values["x_reach_right"]:
        raise FrameError(f"{part}: the majority reach past the left edge ({um(values['x_reach_left'], dbu)}) "
                         f"and the right edge ({um(values['x_reach_right'], dbu)}) differ")
    return um(values["x_reach_left"], dbu)


def tie_frame(measured, net, pitch, dbu):
    ties = {cell: data["ties"][net] for cell, data in measured.items()}
    activ = agree({cell: tie["activ"] for cell, tie in ties.items()}, f"{net} tie Activ y range", dbu)
    cont = agree({cell: tie["cont"] for cell, tie in ties.items()}, f"{net} tie Cont y range", dbu)
    size = agree({cell: tie["cont_size"] for cell, tie in ties.items()}, f"{net} tie Cont size", dbu)
    offset = agree({cell: tie["cont_lefts"][0] % pitch for cell, tie in ties.items()}, f"{net} tie Cont offset", dbu)
    psd = agree({cell: tie["psd"] for cell, tie in ties.items()}, f"pSD y range over the {net} tie", dbu)
    return {
        "activ": [um(v, dbu) for v in activ],
        "cont": [um(v, dbu) for v in cont],
        "cont_size": um(size, dbu),
        "cont_pitch": um(pitch, dbu),
        "cont_offset": um(offset, dbu),
        "psd": None if psd is None else [um(v, dbu) for v in psd],
    }


def frame_of(measured, combinational, site, height, dbu):
    """The shared frame of the measured cells, in um."""
    if not measured:
        raise FrameError("no cell with rails was read")

    # rails and ties must agree
    rails = {}
    for net in ("VDD", "VSS"):
        rail = agree({cell: data["rails"][net] for cell, data in measured.items()}, f"{net} rail", dbu)
        rails[net] = [um(v, dbu) for v in rail]
    pitches = {(cell, net): data["ties"][net]["cont_pitch"] for cell, data in measured.items() for net in ("VDD", "VSS")}
    known = {f"{cell} {net}": pitch for (cell, net), pitch in pitches.items() if pitch is not None}
    if not known:
        raise FrameError("no tie strip has two contacts, so the Cont pitch is unknown")
    pitch = agree(known, "tie Cont pitch", dbu)
    ties = {net: tie_frame(measured, net, pitch, dbu) for net in ("VDD", "VSS")}

    # the VSS tie pSD reach follows the majority
    tie_reach = {cell: data["ties"]["VSS"]["psd_reach"] for cell, data in measured.items()}
    differ = {}
    if ties["VSS"]["psd"] is not None:
        tie_psd, differ["tie_psd"] = conventions({cell: {"tie_psd": reach} for cell, reach in tie_reach.items()},
                                                 combinational, "tie_psd", TIE_PSD_FIELDS, dbu)
        ties["VSS"]["psd"].append(symmetric(tie_psd, "pSD over the VSS tie", dbu))

    # NWell and pSD follow the majority
    nwell, differ["nwell"] = conventions(measured, combinational, "nwell", NWELL_FIELDS, dbu)
    psd, differ["psd"] = conventions(measured, combinational, "psd", PSD_FIELDS, dbu)
    if nwell["edge_y0_left"] != nwell["edge_y0_right"]:
        raise FrameError("nwell: the majority lower edges at the left and right cell edges differ")

    return {
        "generator": "ilex.frame",
        "height": round(height, 3),
        "site": round(site, 3),
        "rails": rails,
        "ties": ties,
        "nwell": {
            "y0": um(nwell["y0"], dbu), "y1": um(nwell["y1"], dbu),
            "x_reach": symmetric(nwell, "NWell", dbu), "edge_y0": um(nwell["edge_y0_left"], dbu),
        },
        "psd": {"y0": um(psd["y0"], dbu), "y1": um(psd["y1"], dbu), "x_reach": symmetric(psd, "pSD over the PMOS", dbu)},
        "cells_read": sorted(measured),
        "differ": {part: differ.get(part, {}) for part in ("nwell", "psd", "tie_psd")},
        "past_edges": {cell: {name: [um(x, dbu) for x in span] for name, span in data["past_edges"].items()}
                       for cell, data in sorted(measured.items()) if data["past_edges"]},
    }


# whole step

def kit_paths(args):
    paths = {}
    for kind, option in (("gds", args.gds), ("lef", args.lef), ("celllist", args.celllist), ("lib_typ", args.liberty)):
        paths[kind] = Path(option) if option else kit.stdcell(kind, pdk_root=args.pdk_root, kit=args.kit)
    return paths


def measure(layout, names, site, height, combinational):
    """Frame of the cells NAMES of LAYOUT (site and height in um), the cells left out and the values read."""
    dbu = layout.dbu
    site_dbu, height_dbu = round(site / dbu), round(height / dbu)
    measured = {}
    left_out = {}
    for name in names:
        values = measure_cell(layout, name, height_dbu)
        if values is None:
            left_out[name] = "no full-width Metal1 rail"
            continue
        if values["width"] % site_dbu:
            raise FrameError(f"cell {name}: width {um(values['width'], dbu)} is not a whole number of {site} um sites")
        measured[name] = values
    return frame_of(measured, combinational, site, height, dbu), left_out, measured


def build(gds, lef, celllist, liberty):
    """The frame and the report lines from the kit files."""
    site, height = read_site(lef)
    names = read_celllist(celllist)
    layout = read_gds(gds)
    sequential = read_sequential(liberty)

    # cells to read
    in_gds = {cell.name for cell in layout.each_cell()}
    missing = [name for name in names if name not in in_gds]
    if missing:
        raise FrameError(f"cells of the cell list {celllist} are not in the GDS {gds}: {', '.join(missing)}")
    no_liberty = sorted(name for name in names if name not in sequential)
    combinational = {name for name in names if not sequential.get(name, ["absent"])}

    frame, left_out, measured = measure(layout, names, site, height, combinational)
    left_out.update({name: "not in the cell list" for name in in_gds - set(names)})
    frame["sources"] = {"gds": str(gds), "lef": str(lef), "celllist": str(celllist), "liberty": str(liberty)}
    frame["combinational"] = sorted(combinational & set(measured))
    frame["left_out"] = dict(sorted(left_out.items()))
    return frame, report_lines(frame, measured, sequential, no_liberty, layout.dbu)


def report_lines(frame, measured, sequential, no_liberty, dbu):
    sources = frame["sources"]
    lines = [
        f"Generated by ilex.frame from {sources['gds']}",
        "",
        f"Site {frame['site']} um by {frame['height']} um, from SITE CoreSite of {sources['lef']}.",
        f"Cells read: {len(frame['cells_read'])} of the cell list {sources['celllist']}.",
    ]
    lines += [f"  {name}" for name in frame["cells_read"]]
    if frame["left_out"]:
        lines.append(f"Cells left out: {len(frame['left_out'])}.")
        lines += [f"  {name} ({reason})" for name, reason in frame["left_out"].items()]
    else:
        lines.append("Cells left out: none.")
    lines.append("")
    lines.append(f"Combinational cells are those without an ff, latch or statetable group in {sources['liberty']} "
                 f"(read with liberty-parser), {len(frame['combinational'])} of the cells read.")
    flagged = [f"{name} ({', '.join(groups)})" for name, groups in sorted(sequential.items()) if groups and name in measured]
    lines.append("Sequential cells: " + ", ".join(flagged) + ".")
    if no_liberty:
        lines.append("Not in the Liberty, so not counted as combinational: " + ", ".join(no_liberty) + ".")
    lines.append("")

    # shared values
    lines.append("Values every cell read shares (um):")
    lines.append(f"  VDD rail Metal1 y {frame['rails']['VDD']}, VSS rail Metal1 y {frame['rails']['VSS']}")
    for net in ("VDD", "VSS"):
        tie = frame["ties"][net]
        lines.append(f"  {net} tie Activ y {tie['activ']}, Cont y {tie['cont']}, Cont size {tie['cont_size']}, "
                     f"pitch {tie['cont_pitch']}, first Cont left edge at {tie['cont_offset']} + n x pitch")
    vss_psd = frame["ties"]["VSS"]["psd"]
    lines.append(f"  pSD over the VSS tie y {vss_psd[:2] if vss_psd else None}, none over the VDD tie"
                 if frame["ties"]["VDD"]["psd"] is None else f"  pSD over the VDD tie y {frame['ties']['VDD']['psd']}")
    lines.append("")

    # majority values
    lines.append("Values most combinational cells share (um):")
    nwell, psd = frame["nwell"], frame["psd"]
    lines.append(f"  NWell y {nwell['y0']} to {nwell['y1']}, reach past the cell edges {nwell['x_reach']}, "
                 f"lower edge at both cell edges {nwell['edge_y0']}")
    lines.append(f"  pSD over the PMOS y {psd['y0']} to {psd['y1']}, reach past the cell edges {psd['x_reach']}")
    if vss_psd:
        lines.append(f"  pSD over the VSS tie reach past the cell edges {vss_psd[2]}")
    lines.append("")

    # differing cells
    titles = {"nwell": "NWell", "psd": "pSD over the PMOS", "tie_psd": "pSD over the VSS tie"}
    for part, title in titles.items():
        cells = frame["differ"].get(part, {})
        lines.append(f"Cells whose {title} differs: {len(cells)}")
        for name, fields in cells.items():
            listing = ", ".join(f"{field} {value}" for field, value in fields.items())
            lines.append(f"  {name}: {listing}")

    # other shapes past the side edges
    lines.append(f"Cells with Activ, GatPoly, Cont or Metal1 past their side edges: {len(frame['past_edges'])}")
    for name, spans in frame["past_edges"].items():
        width = um(measured[name]["width"], dbu)
        listing = ", ".join(f"{layer_name} x {span[0]} to {span[1]}" for layer_name, span in spans.items())
        lines.append(f"  {name}: {listing} (cell width {width})")
    return lines


def parse_args(argv):
    parser = argparse.ArgumentParser(prog="python -m ilex.frame", description="Measure the kit's cell frame.")
    parser.add_argument("--out", required=True, help="frame JSON to write")
    parser.add_argument("--report", required=True, help="text report to write")
    parser.add_argument("--gds", help="kit GDS instead of the kit's own")
    parser.add_argument("--lef", help="LEF holding SITE CoreSite instead of the kit's cell LEF")
    parser.add_argument("--celllist", help="cell list instead of the kit's own")
    parser.add_argument("--liberty", help="Liberty instead of the kit's typical one")
    parser.add_argument("--pdk-root", help="folder holding the kit, default $PDK_ROOT")
    parser.add_argument("--kit", default=kit.KIT, help=argparse.SUPPRESS)
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)
    try:
        paths = kit_paths(args)
        frame, report = build(paths["gds"], paths["lef"], paths["celllist"], paths["lib_typ"])
    except (FrameError, kit.KitError) as error:
        print(f"ilex.frame: error: {error}", file=sys.stderr)
        return 1

    # write
    out, report_path = Path(args.out), Path(args.report)
    out.parent.mkdir(parents=True, exist_ok=True)
    report_path.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(frame, indent=1) + "\n")
    report_path.write_text("\n".join(report) + "\n")
    print(f"ilex.frame: {len(frame['cells_read'])} cells read, wrote {out} and {report_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
