"""Cell datasheets"""
import argparse
import io
import json
import math
import re
import sys
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import klayout.db as db
import matplotlib
from matplotlib.figure import Figure
from matplotlib.lines import Line2D

from ilex import frame, kit, liberty, names, spice
from ilex.lef import LefError, macro_size
from ilex.layers import LAYERS

GENERATOR = "ilex.datasheet"
LIBERTY = "ilex_{corner}.lib"
SUPPLIES = ("VDD", "VSS")

# reading points, in ps and fF
SLEW = 18.6
LOADS = (1.0, 23.4, 300.0)
ENERGY_LOAD = 23.4

# display units against SI
PICO, FEMTO = 1e-12, 1e-15
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
UNIT = re.compile(r"^(\d+(?:\.\d*)?)\s*([fpnum]?)(s|V|W|f)$")

# table variables and the quantity each one holds
VARIABLES = {
    "input_net_transition": "time",
    "input_transition_time": "time",
    "constrained_pin_transition": "time",
    "related_pin_transition": "time",
    "total_output_net_capacitance": "capacitance",
}
SLEW_VARIABLES = ("input_net_transition", "input_transition_time", "constrained_pin_transition",
                  "related_pin_transition")
LOAD_VARIABLE = "total_output_net_capacitance"

ARC_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ARC_TYPES = {"combinational": "", "rising_edge": "rising ", "falling_edge": "falling "}
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
CONSTRAINT_TYPES = {
    "setup_rising": ("Setup", "rising"),
    "setup_falling": ("Setup", "falling"),
    "hold_rising": ("Hold", "rising"),
    "hold_falling": ("Hold", "falling"),
    "recovery_rising": ("Recovery", "rising"),
    "recovery_falling": ("Recovery", "falling"),
    "removal_rising": ("Removal", "rising"),
    "removal_falling": ("Removal", "falling"),
    "min_pulse_width": ("Minimum pulse width", None),
}
POWER_TABLES = ("rise_power", "fall_power")

# layout picture: drawn layers from the bottom up, fill colours, scale
DRAWN = (
    ("NWell", "#d9d9d9"),
    ("pSD", "#f4c7c3"),
    ("nSD", "#c3d9f4"),
    ("Activ", "#3cb371"),
    ("GatPoly", "#d62728"),
    ("Cont", "#202020"),
    ("Metal1", "#1f77b4"),
    ("Via1", "#8c564b"),
    ("Metal2", "#9467bd"),
)
LABEL_LAYERS = ("Metal1.text", "Metal2.text")
BOUNDARY = "prBoundary"
WIDTH = 720
MARGIN = 12
LEGEND = 28
FOOTER = 22

# delay plot
ARC_COLOURS = ("#1f77b4", "#d62728", "#2ca02c", "#ff7f0e", "#9467bd", "#8c564b", "#e377c2", "#17becf")
CORNER_STYLES = ("-", "--", ":", "-.")
STYLE_NAMES = ("solid", "dashed", "dotted", "dash-dotted")
PLOT_SIZE = (9.0, 4.2)
HASH_SALT = "ilex-datasheet"


class DatasheetError(RuntimeError):
    pass


def figure(value):
    """VALUE with three significant digits, never in exponent form."""
    # drop the last bits of the unit scaling, so that 0.001 pF shows as 1.00 fF, and round halves up
    exact = Decimal(f"{value:.9g}")
    if exact == 0:
        return "0"
    decimals = max(0, 2 - math.floor(math.log10(abs(exact))))
    text = format(exact.quantize(Decimal(1).scaleb(-decimals), rounding=ROUND_HALF_UP), "f")
    return "0" if Decimal(text) == 0 else text


def point(value):
    return f"{value:g}"


def shown(path):
    return spice.shown(path)


def shown_kit(path):
    """PATH from the kit folder on, so that pages do not carry this machine's PDK_ROOT."""
    path = Path(path)
    try:
        root = kit.kit_root()
        return path.resolve().relative_to(root.resolve().parent).as_posix()
    except (kit.KitError, ValueError):
        return shown(path)


# Liberty

@dataclass
class Table:
    where: str
    variables: tuple
    indices: tuple
    values: list

    def at(self, points):
        """The value at POINTS, one for each variable by name, each of which must be an index point."""
        row = 0
        column = 0
        for axis, variable in enumerate(self.variables):
            wanted = points.get(variable)
            if wanted is None:
                raise DatasheetError(f"{self.where}: no reading point for {variable}")
            found = [i for i, value in enumerate(self.indices[axis]) if math.isclose(value, wanted, rel_tol=1e-6)]
            if not found:
                shown_index = ", ".join(figure(value) for value in self.indices[axis])
                raise DatasheetError(f"{self.where}: {variable} has no index point at {point(wanted)} "
                                     f"(index {shown_index})")
            if axis == 0:
                row = found[0]
            else:
                column = found[0]
        return self.values[row][column]

    def column(self, variable, points):
        """Index points of VARIABLE and the values along it, the other variables held at POINTS."""
        axis = self.variables.index(variable)
        values = [self.at({**points, variable: index}) for index in self.indices[axis]]
        return list(self.indices[axis]), values


@dataclass
class Library:
    path: Path
    corner: object
    group: object
    scales: dict
    templates: dict

    @property
    def where(self):
        return shown(self.path)


@dataclass
class CellData:
    """One cell at one corner, in ps, fF, fJ and pW."""
    library: Library
    name: str
    functions: dict
    ff: tuple
    pins: dict
    arcs: dict
    constraints: dict
    energies: dict
    leakage: list
    load_ranges: dict


@liberty.raised_as(DatasheetError)
def number(value, where):
    return float(liberty.number(value, where))


def unit_scale(text, base, where):
    """SI value of one Liberty unit such as 1ns, 1pW or (1, pf)."""
    match = UNIT.match(text.strip())
    if not match or match.group(3) != base:
        raise DatasheetError(f"{where}: unit {text!r} is not a unit of {base}")
    return float(match.group(1)) * PREFIXES[match.group(2)]


@liberty.raised_as(DatasheetError)
def read_library(path, corner):
    path = Path(path)
    where = shown(path)
    try:
        group = liberty.parse(path, f"Liberty file {where} of corner {corner.name}")
    except liberty.ParseError as error:
        raise DatasheetError(f"cannot parse the Liberty file {where}: {error.reason}") from None
    if group.group_name != "library" or not group.args:
        raise DatasheetError(f"{where}: is not a Liberty library")
    if liberty.text_of(group.args[0]) != path.stem:
        raise DatasheetError(f"{where}: holds library {liberty.text_of(group.args[0])}, not {path.stem}")

    # corner
    for key, wanted in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        value = number(liberty.attribute(group, key, where), f"{where}: {key}")
        if not math.isclose(value, wanted, rel_tol=1e-9, abs_tol=1e-9):
            raise DatasheetError(f"{where}: {key} is {point(value)}, corner {corner.name} has {point(wanted)}")

    # units
    load = liberty.attribute(group, "capacitive_load_unit", where)
    if not isinstance(load, list) or len(load) != 2:
        raise DatasheetError(f"{where}: capacitive_load_unit {load!r} is not (number, unit)")
    capacitance = number(load[0], f"{where}: capacitive_load_unit") * unit_scale(
        f"1{liberty.text_of(load[1]).lower()}", "f", f"{where}: capacitive_load_unit")
    voltage = unit_scale(liberty.text(group, "voltage_unit", where), "V", f"{where}: voltage_unit")
    scales = {
        "time": unit_scale(liberty.text(group, "time_unit", where), "s", f"{where}: time_unit") / PICO,
        "capacitance": capacitance / FEMTO,
        "energy": capacitance * voltage * voltage / FEMTO,
        "leakage": unit_scale(liberty.text(group, "leakage_power_unit", where), "W",
                              f"{where}: leakage_power_unit") / PICO,
    }

    # variables of the table templates
    templates = liberty.templates(group, where)
    for name, template in templates.items():
        variables = liberty.variables(template, f"{where}: template {name}")
        if not variables:
            raise DatasheetError(f"{where}: template {name} has no variable_1")
        for variable in variables:
            if variable not in VARIABLES:
                raise DatasheetError(f"{where}: template {name} has variable {variable}, "
                                     f"which {GENERATOR} does not read")
    return Library(path, corner, group, scales, templates)


def tables(group, kinds, library, quantity, where):
    """The one table of each of KINDS in GROUP, in the page's units."""
    found = {}
    for kind in kinds:
        table = liberty.one_table(group, kind, library.templates, where)
        indices = tuple(tuple(float(value) * library.scales[VARIABLES[variable]] for value in index)
                        for variable, index in zip(table.variables, table.indices))
        scale = library.scales[quantity]
        values = [[float(value) * scale for value in row] for row in table.values]
        # one value for each point of a one-index table
        if len(indices) == 1:
            values = [[value] for value in values[0]]
        found[kind] = Table(f"{where}: {kind}", table.variables, indices, values)
    return found


def when_of(group, where):
    return liberty.text(group, "when", where, required=False, default="")


@liberty.raised_as(DatasheetError)
def read_cell(library, name):
    cells = [cell for cell in library.group.get_groups("cell")
             if cell.args and liberty.text_of(cell.args[0]) == name]
    if not cells:
        raise DatasheetError(f"cell {name} is not in the Liberty file {library.where}")
    if len(cells) > 1:
        raise DatasheetError(f"cell {name} is in the Liberty file {library.where} {len(cells)} times")
    cell = cells[0]
    where = f"{library.where}: cell {name}"
    scales = library.scales

    # state
    ff = None
    storage = cell.get_groups("ff")
    if len(storage) > 1:
        raise DatasheetError(f"{where}: has {len(storage)} ff groups")
    if storage:
        group = storage[0]
        states = tuple(liberty.text_of(arg) for arg in group.args)
        ff = (states, liberty.text(group, "clocked_on", f"{where}: ff"),
              liberty.text(group, "next_state", f"{where}: ff"))
    for other in ("latch", "statetable", "ff_bank", "latch_bank", "bus", "bundle"):
        if cell.get_groups(other):
            raise DatasheetError(f"{where}: {other} groups are not read by {GENERATOR}")

    functions, pins, arcs, constraints, energies, ranges = {}, {}, {}, {}, {}, {}
    for pin in cell.get_groups("pin"):
        pin_name = liberty.text_of(pin.args[0]) if pin.args else ""
        pin_where = f"{where}: pin {pin_name}"
        if pin_name in pins:
            raise DatasheetError(f"{pin_where}: is given twice")
        direction = liberty.text(pin, "direction", pin_where)
        if direction not in ("input", "output"):
            raise DatasheetError(f"{pin_where}: direction {direction} is neither input nor output")
        entry = {"direction": direction}
        if direction == "input":
            entry["rise"] = number(liberty.attribute(pin, "rise_capacitance", pin_where),
                                   f"{pin_where}: rise_capacitance") * scales["capacitance"]
            entry["fall"] = number(liberty.attribute(pin, "fall_capacitance", pin_where),
                                   f"{pin_where}: fall_capacitance") * scales["capacitance"]
        else:
            functions[pin_name] = liberty.text(pin, "function", pin_where)
            ranges[pin_name] = tuple(
                number(liberty.attribute(pin, key, pin_where), f"{pin_where}: {key}") * scales["capacitance"]
                for key in ("min_capacitance", "max_capacitance"))
        pins[pin_name] = entry

        # timing groups
        for timing in pin.get_groups("timing"):
            related = liberty.text(timing, "related_pin", f"{pin_where}: timing")
            kind = liberty.text(timing, "timing_type", f"{pin_where}: timing", required=False,
                                default="combinational")
            when = when_of(timing, f"{pin_where}: timing")
            key = (pin_name, related, kind, when)
            timing_where = f"{pin_where}: timing {kind} from {related}" + (f" when {when}" if when else "")
            if direction == "output" and kind in ARC_TYPES:
                target, kinds, quantity = arcs, ARC_TABLES, "time"
            elif direction == "input" and kind in CONSTRAINT_TYPES:
                target, kinds, quantity = constraints, CONSTRAINT_TABLES, "time"
            else:
                raise DatasheetError(f"{timing_where}: timing_type {kind} on an {direction} "
                                     f"is not read by {GENERATOR}")
            if key in target:
                raise DatasheetError(f"{timing_where}: is given twice")
            target[key] = tables(timing, kinds, library, quantity, timing_where)

        # energy
        for power in pin.get_groups("internal_power"):
            related = liberty.text(power, "related_pin", f"{pin_where}: internal_power", required=False, default="")
            when = when_of(power, f"{pin_where}: internal_power")
            key = (pin_name, related, when)
            power_where = f"{pin_where}: internal_power" + (f" from {related}" if related else "") + \
                (f" when {when}" if when else "")
            if key in energies:
                raise DatasheetError(f"{power_where}: is given twice")
            energies[key] = tables(power, POWER_TABLES, library, "energy", power_where)

    # leakage
    leakage = []
    for group in cell.get_groups("leakage_power"):
        state = when_of(group, f"{where}: leakage_power")
        leakage.append((state, number(liberty.attribute(group, "value", f"{where}: leakage_power"),
                                      f"{where}: leakage_power") * scales["leakage"]))
    if not leakage:
        raise DatasheetError(f"{where}: has no leakage_power states")
    if len({state for state, _ in leakage}) != len(leakage):
        raise DatasheetError(f"{where}: gives a leakage_power state twice")
    if not functions:
        raise DatasheetError(f"{where}: has no output pin")
    return CellData(library, name, functions, ff, pins, arcs, constraints, energies, leakage, ranges)


def same_across(cells):
    """Stop unless every corner gives the cell the same pins, functions, state and arcs."""
    first = cells[0]
    for other in cells[1:]:
        for what, mine, theirs in (
            ("pins", {name: pin["direction"] for name, pin in first.pins.items()},
             {name: pin["direction"] for name, pin in other.pins.items()}),
            ("functions", {pin: re.sub(r"\s", "", text) for pin, text in first.functions.items()},
             {pin: re.sub(r"\s", "", text) for pin, text in other.functions.items()}),
            ("ff group", first.ff, other.ff),
            ("timing arcs", sorted(first.arcs), sorted(other.arcs)),
            ("constraints", sorted(first.constraints), sorted(other.constraints)),
            ("internal_power groups", sorted(first.energies), sorted(other.energies)),
        ):
            if mine != theirs:
                raise DatasheetError(f"cell {first.name}: {what} of {first.library.where} and "
                                     f"{other.library.where} differ")


# cell files

@dataclass
class Cell:
    name: str
    path: Path
    kind: str
    drive: int
    transistors: int
    inputs: list
    outputs: list
    ports: list
    kit_cell: str


def read_description(path, name):
    path = Path(path)
    try:
        cell = names.read_cell(path)
    except names.NameCheckError as error:
        raise DatasheetError(str(error)) from None
    if cell.name != name:
        raise DatasheetError(f"cell description {shown(path)} is for {cell.name}, not {name}")
    data = json.loads(path.read_text())
    kit_cell = data.get("kit_cell")
    if not isinstance(kit_cell, str) or not kit_cell:
        raise DatasheetError(f"cell description {shown(path)} has no kit_cell, so {name} has no kit cell to "
                             f"compare with (add \"kit_cell\" to the description in cells/{name}.py)")
    transistors = data.get("transistors")
    if not isinstance(transistors, int) or isinstance(transistors, bool):
        raise DatasheetError(f"cell description {shown(path)} has no transistor count")
    ports = [port for port in data["ports"] if port not in SUPPLIES]
    return Cell(name, path, cell.kind, cell.drive, transistors, cell.inputs, cell.outputs, ports, kit_cell)


def lef_size(path, macro, what):
    """Width and height in um of MACRO from the SIZE line of the LEF at PATH."""
    try:
        return macro_size(path, macro)
    except LefError as error:
        raise DatasheetError(f"{what} {str(error).replace(str(path), shown_kit(path), 1)}") from None


def sites(width, site, what):
    count = width / site
    if abs(count - round(count)) > 1e-6:
        raise DatasheetError(f"{what} is {width} um wide, not a whole number of {site} um sites")
    return round(count)


# layout picture

def read_gds(path, name):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"GDS {shown(path)} of {name} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise DatasheetError(f"cannot read the GDS {shown(path)}: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise DatasheetError(f"GDS {shown(path)} has no cell {name}")
    return layout, cell


def shapes(layout, cell, name):
    """Merged polygons of the kit layer NAME, flattened and in a fixed order."""
    gds_layer, datatype = LAYERS[name]
    index = layout.find_layer(gds_layer, datatype)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    found = []
    for polygon in region.each():
        hull = [(p.x, p.y) for p in polygon.each_point_hull()]
        holes = [[(p.x, p.y) for p in polygon.each_point_hole(h)] for h in range(polygon.holes())]
        found.append((hull, holes))
    return sorted(found, key=lambda item: (min(item[0]), item[0], item[1]))


def labels(layout, cell):
    found = set()
    for name in LABEL_LAYERS:
        gds_layer, datatype = LAYERS[name]
        index = layout.find_layer(gds_layer, datatype)
        if index is None:
            continue
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                position = iterator.trans() * db.Point(shape.text.x, shape.text.y)
                found.add((shape.text_string, position.x, position.y))
            iterator.next()
    return sorted(found)


def layout_svg(gds, name):
    layout, cell = read_gds(gds, name)
    boundary = shapes(layout, cell, BOUNDARY)
    if not boundary:
        raise DatasheetError(f"GDS {shown(gds)}: cell {name} has no {BOUNDARY} shape")
    drawn = [(layer, colour, shapes(layout, cell, layer)) for layer, colour in DRAWN]
    points = [xy for _, _, found in drawn for hull, _ in found for xy in hull]
    points += [xy for hull, _ in boundary for xy in hull]
    left, right = min(x for x, _ in points), max(x for x, _ in points)
    bottom, top = min(y for _, y in points), max(y for _, y in points)
    scale = WIDTH / (right - left)
    height = (top - bottom) * scale

    def x_of(x):
        return f"{MARGIN + (x - left) * scale:.2f}"

    def y_of(y):
        return f"{MARGIN + (top - y) * scale:.2f}"

    def path(hull, holes):
        loops = []
        for loop in [hull, *holes]:
            loops.append("M " + " L ".join(f"{x_of(x)} {y_of(y)}" for x, y in loop) + " Z")
        return " ".join(loops)

    total_width = WIDTH + 2 * MARGIN
    total_height = height + 2 * MARGIN + LEGEND + FOOTER
    # the note comes first, so the file says in its first line that it is generated
    lines = [
        f"<!-- {generated_note(gds)} -->",
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{total_width:.0f}" height="{total_height:.0f}" '
        f'viewBox="0 0 {total_width:.2f} {total_height:.2f}" font-family="sans-serif">',
        f'<rect x="0" y="0" width="{total_width:.2f}" height="{total_height:.2f}" fill="#ffffff"/>',
    ]

    # layers from the bottom up
    for layer, colour, found in drawn:
        if not found:
            continue
        lines.append(f'<g id="{layer}">')
        lines += [f'<path d="{path(hull, holes)}" fill="{colour}" fill-opacity="0.6" stroke="{colour}" '
                  f'stroke-width="0.5" fill-rule="evenodd"/>' for hull, holes in found]
        lines.append("</g>")

    # boundary and pin labels on top
    lines.append(f'<g id="{BOUNDARY}">')
    lines += [f'<path d="{path(hull, holes)}" fill="none" stroke="#000000" stroke-width="1.5"/>'
              for hull, holes in boundary]
    lines.append("</g>")
    lines.append('<g id="labels" font-size="11" text-anchor="middle" fill="#000000">')
    lines += [f'<text x="{x_of(x)}" y="{y_of(y)}">{escape(text)}</text>' for text, x, y in labels(layout, cell)]
    lines.append("</g>")

    # legend and source
    y = 2 * MARGIN + height + 14
    lines.append('<g id="legend" font-size="11">')
    for position, (layer, colour) in enumerate(DRAWN):
        x = MARGIN + position * (WIDTH / len(DRAWN))
        lines.append(f'<rect x="{x:.2f}" y="{y - 10:.2f}" width="12" height="12" fill="{colour}" '
                     f'fill-opacity="0.6" stroke="{colour}"/>')
        lines.append(f'<text x="{x + 16:.2f}" y="{y:.2f}">{layer}</text>')
    lines.append("</g>")
    lines.append(f'<text x="{MARGIN}" y="{y + LEGEND - 4:.2f}" font-size="11">{escape(name)} as drawn in '
                 f'{escape(shown(gds))}, {BOUNDARY} outlined in black</text>')
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


def escape(text):
    return str(text).replace("&", "&amp;").replace("<", "&lt;").replace(">", "&gt;").replace('"', "&quot;")


def generated_note(*sources):
    paths = [shown(source) for source in sources]
    listed = paths[0] if len(paths) == 1 else f"{', '.join(paths[:-1])} and {paths[-1]}"
    note = f"Generated by {GENERATOR} from {listed}"
    # a comment may not hold a double hyphen
    return note.replace("--", "- -")


# delay plot

def arc_label(key):
    output, related, kind, when = key
    text = f"{related} {ARC_TYPES[kind]}to {output}"
    return text + (f" when {when}" if when else "")


def delay_svg(cell, corners_data, sources):
    keys = ordered_arcs(cell, corners_data[0])
    if len(keys) > len(ARC_COLOURS):
        raise DatasheetError(f"cell {cell.name}: {len(keys)} arcs, the plot has colours for {len(ARC_COLOURS)}")
    if len(corners_data) > len(CORNER_STYLES):
        raise DatasheetError(f"{len(corners_data)} corners, the plot has line styles for {len(CORNER_STYLES)}")
    settings = {"svg.hashsalt": HASH_SALT, "svg.fonttype": "none", "font.family": "DejaVu Sans",
                "font.size": 9, "axes.grid": True, "grid.color": "#dddddd"}
    with matplotlib.rc_context(settings):
        plot = Figure(figsize=PLOT_SIZE)
        axes = plot.subplots(1, 2, sharey=True)
        for panel, (table, edge) in zip(axes, (("cell_rise", "rises"), ("cell_fall", "falls"))):
            for position, key in enumerate(keys):
                for style, data in zip(CORNER_STYLES, corners_data):
                    found = data.arcs[key][table]
                    loads, delays = found.column(LOAD_VARIABLE, slew_points(found))
                    panel.plot(loads, delays, linestyle=style, marker="o", markersize=3, color=ARC_COLOURS[position])
            panel.set_title(f"Output {edge}")
            panel.set_xlabel("Load (fF)")
        axes[0].set_ylabel(f"Delay (ps) at {point(SLEW)} ps input slew")
        handles = [Line2D([], [], color=ARC_COLOURS[position], label=arc_label(key))
                   for position, key in enumerate(keys)]
        handles += [Line2D([], [], color="#000000", linestyle=style, label=data.library.corner.name)
                    for style, data in zip(CORNER_STYLES, corners_data)]
        axes[0].legend(handles=handles, loc="upper left", fontsize=8)
        plot.suptitle(f"{cell.name} delay against load")
        source = ", ".join(f"{data.library.where} ({data.library.corner.name})" for data in corners_data)
        plot.text(0.01, 0.01, f"From {source}", fontsize=7)
        plot.subplots_adjust(left=0.08, right=0.98, bottom=0.2, top=0.86, wspace=0.08)
        buffer = io.StringIO()
        plot.savefig(buffer, format="svg", metadata={"Date": None})
    text = buffer.getvalue()
    # drop the XML declaration, which would have to stand before the note; UTF-8 is the default without it
    head, rest = text.split("\n", 1)
    if not head.startswith("<?xml"):
        raise DatasheetError(f"matplotlib wrote an SVG without an XML declaration for {cell.name}")
    return f"<!-- {generated_note(*sources)} -->\n{rest}"


def slew_points(table):
    return {variable: SLEW for variable in table.variables if variable in SLEW_VARIABLES}


# page

def ordered_arcs(cell, data):
    order = {port: position for position, port in enumerate(cell.ports)}
    return sorted(data.arcs, key=lambda key: (order.get(key[0], len(order)), order.get(key[1], len(order)),
                                              key[2], key[3]))


def ordered(keys, cell):
    order = {port: position for position, port in enumerate(cell.ports)}
    return sorted(keys, key=lambda key: tuple((order.get(part, len(order)), part) for part in key))


def table_lines(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell_text(value) for value in row) + " |" for row in rows]
    return lines


def cell_text(value):
    return str(value).replace("|", "\\|")


def function_lines(cell, data):
    lines = ["## Function", ""]
    if data.ff:
        states, clocked_on, next_state = data.ff
        edge = f"falling edge of {clocked_on[1:]}" if re.fullmatch(r"!\s*\w+", clocked_on) else \
            f"rising edge of {clocked_on}"
        state = states[0] if states else "the state"
        lines += [f"The cell is a flip-flop. Its state {state} takes the value of {next_state} at every {edge}"
                  + (f", and {states[1]} is the complement of {state}." if len(states) > 1 else "."), ""]
    else:
        lines += ["The cell is a combinational gate.", ""]
    rows = [(pin, data.functions[pin].replace(" ", "")) for pin in cell.outputs]
    lines += table_lines(("Output", "Function (Liberty)"), rows)
    return lines + [""]


def pin_lines(cell, corners_data):
    header = ["Pin", "Direction"]
    for data in corners_data:
        header += [f"Rise capacitance at {data.library.corner.name} (fF)",
                   f"Fall capacitance at {data.library.corner.name} (fF)"]
    rows = []
    for pin in cell.ports:
        row = [pin, corners_data[0].pins[pin]["direction"]]
        for data in corners_data:
            entry = data.pins[pin]
            row += [figure(entry["rise"]), figure(entry["fall"])] if entry["direction"] == "input" else ["", ""]
        rows.append(row)
    lines = ["## Pins", ""]
    lines += table_lines(header, rows)
    limits = []
    for pin in cell.outputs:
        ranges = {data.load_ranges[pin] for data in corners_data}
        if len(ranges) == 1:
            low, high = ranges.pop()
            limits.append(f"{pin} drives loads of {figure(low)} to {figure(high)} fF at every corner")
            continue
        for data in corners_data:
            low, high = data.load_ranges[pin]
            limits.append(f"{pin} drives loads of {figure(low)} to {figure(high)} fF at {data.library.corner.name}")
    lines += ["", ", and ".join(limits) + " (min_capacitance and max_capacitance)."]
    return lines + [""]


def size_lines(cell, size, kit_size, site, lef, kit_lef):
    width, height = size
    kit_width, kit_height = kit_size
    rows = [
        (cell.name, sites(width, site, f"{cell.name} in {shown(lef)}"), f"{width:.2f}", f"{height:.2f}",
         f"{width * height:.2f}"),
        (f"{cell.kit_cell} (kit cell of the same class)",
         sites(kit_width, site, f"{cell.kit_cell} in {shown_kit(kit_lef)}"), f"{kit_width:.2f}",
         f"{kit_height:.2f}", f"{kit_width * kit_height:.2f}"),
    ]
    lines = ["## Size", "", f"The widths come from the SIZE lines of {shown(lef)} and of the kit's "
             f"{shown_kit(kit_lef)}, on the kit's {site:g} um CoreSite.", ""]
    lines += table_lines(("Cell", "Width (sites)", "Width (um)", "Height (um)", "Area (um2)"), rows)
    return lines + [""]


def source_text(corners_data):
    return " and ".join(f"{data.library.where} (corner {data.library.corner.name})" for data in corners_data)


def timing_lines(cell, corners_data):
    loads = ", ".join(point(load) for load in LOADS[:-1]) + f" and {point(LOADS[-1])}"
    lines = ["## Timing", "",
             f"Delays and output slews are read at an input slew of {point(SLEW)} ps and at loads of {loads} fF "
             f"from {source_text(corners_data)}. {threshold_text(corners_data)}", ""]
    header = ["Arc", "Output edge", "Corner"]
    header += [f"Delay at {point(load)} fF (ps)" for load in LOADS]
    header += [f"Slew at {point(load)} fF (ps)" for load in LOADS]
    rows = []
    for key in ordered_arcs(cell, corners_data[0]):
        for edge, delay, slew in (("rise", "cell_rise", "rise_transition"), ("fall", "cell_fall", "fall_transition")):
            for data in corners_data:
                arc = data.arcs[key]
                row = [arc_label(key), edge, data.library.corner.name]
                for name in (delay, slew):
                    points = slew_points(arc[name])
                    row += [figure(arc[name].at({**points, LOAD_VARIABLE: load})) for load in LOADS]
                rows.append(row)
    lines += table_lines(header, rows)
    lines += [""]

    # constraints of sequential cells
    if corners_data[0].constraints:
        lines += ["Setup, hold and minimum pulse width are read with a slew of "
                  f"{point(SLEW)} ps on both the constrained pin and its clock.", ""]
        header = ["Constraint", "Pin", "Edge", "Clock edge"]
        header += [f"{data.library.corner.name} (ps)" for data in corners_data]
        rows = []
        kinds = list(CONSTRAINT_TYPES)
        order = {port: position for position, port in enumerate(cell.ports)}
        for key in sorted(corners_data[0].constraints,
                          key=lambda key: (kinds.index(key[2]), order[key[0]], key[1], key[3])):
            pin, related, kind, when = key
            name, clock = CONSTRAINT_TYPES[kind]
            for table, edge in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
                if clock is None:
                    edge = "high pulse" if table == "rise_constraint" else "low pulse"
                row = [name + (f" when {when}" if when else ""), pin, edge,
                       f"{clock} edge of {related}" if clock else ""]
                for data in corners_data:
                    found = data.constraints[key][table]
                    row.append(figure(found.at({variable: SLEW for variable in found.variables})))
                rows.append(row)
        lines += table_lines(header, rows)
        lines += [""]
    return lines


@liberty.raised_as(DatasheetError)
def threshold_text(corners_data):
    values = {}
    for data in corners_data:
        where = data.library.where
        for key in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                    "slew_upper_threshold_pct"):
            for edge in ("rise", "fall"):
                value = number(liberty.attribute(data.library.group, f"{key}_{edge}", where), f"{where}: {key}_{edge}")
                values.setdefault(key, set()).add(value)
    uneven = sorted(key for key, found in values.items() if len(found) > 1)
    if uneven:
        raise DatasheetError(f"{', '.join(uneven)} differ between edges or corners in {source_text(corners_data)}")
    value = {key: point(found.pop()) for key, found in values.items()}
    return (f"Delays run from {value['input_threshold_pct']} % of the input swing to "
            f"{value['output_threshold_pct']} % of the output swing, and slews from "
            f"{value['slew_lower_threshold_pct']} % to {value['slew_upper_threshold_pct']} %.")


def energy_lines(cell, corners_data):
    lines = ["## Energy and leakage", "",
             f"The internal energy of each transition is read at an input slew of {point(SLEW)} ps and, for "
             f"output pins, at a load of {point(ENERGY_LOAD)} fF from {source_text(corners_data)}.",
             ""]
    header = ["Pin", "Related pin", "Condition", "Edge of the pin"]
    header += [f"{data.library.corner.name} (fJ)" for data in corners_data]
    rows = []
    for key in ordered(corners_data[0].energies, cell):
        pin, related, when = key
        for table, edge in (("rise_power", "rise"), ("fall_power", "fall")):
            row = [pin, related, when, edge]
            for data in corners_data:
                found = data.energies[key][table]
                points = slew_points(found)
                if LOAD_VARIABLE in found.variables:
                    points[LOAD_VARIABLE] = ENERGY_LOAD
                row.append(figure(found.at(points)))
            rows.append(row)
    lines += table_lines(header, rows)

    # leakage over the states
    lines += ["", "Leakage is given over the states that the Liberty files list.", ""]
    rows = []
    for data in corners_data:
        values = [value for _, value in data.leakage]
        least = min(data.leakage, key=lambda item: item[1])
        greatest = max(data.leakage, key=lambda item: item[1])
        rows.append((data.library.corner.name, len(values), figure(sum(values) / len(values)),
                     figure(least[1]), least[0], figure(greatest[1]), greatest[0]))
    lines += table_lines(("Corner", "States", "Mean (pW)", "Least (pW)", "State of the least",
                          "Greatest (pW)", "State of the greatest"), rows)
    return lines + [""]


def page(cell, corners_data, size, kit_size, site, paths):
    kind = "flip-flop" if cell.kind == "flipflop" else "combinational cell"
    lines = [
        f"<!-- {generated_note(*paths['sources'])} -->",
        f"# {cell.name}",
        "",
        f"{cell.name} is a {kind} of drive {cell.drive} with {cell.transistors} transistors, "
        f"{len(cell.ports) - len(cell.outputs)} inputs and {len(cell.outputs)} "
        f"output{'s' if len(cell.outputs) > 1 else ''}.",
        "",
    ]
    lines += function_lines(cell, corners_data[0])
    lines += pin_lines(cell, corners_data)
    lines += size_lines(cell, size, kit_size, site, paths["lef"], paths["kit_lef"])
    lines += timing_lines(cell, corners_data)
    lines += energy_lines(cell, corners_data)
    styles = " and ".join(f"{data.library.where} (corner {data.library.corner.name}, {name} lines)"
                          for data, name in zip(corners_data, STYLE_NAMES))
    lines += [
        "## Layout", "",
        f"![Layout of {cell.name}]({cell.name}_layout.svg)", "",
        f"The picture is drawn from {shown(paths['gds'])} with the cell boundary ({BOUNDARY}) in black.", "",
        "## Delay against load", "",
        f"![Delay of {cell.name} against load]({cell.name}_delay.svg)", "",
        f"The plot shows the delay of every arc against the load at an input slew of {point(SLEW)} ps, "
        f"from {styles}.",
    ]
    return "\n".join(lines) + "\n"


# whole step

def outputs(out_dir, name):
    out_dir = Path(out_dir)
    return out_dir / f"{name}.md", out_dir / f"{name}_layout.svg", out_dir / f"{name}_delay.svg"


def liberty_path(liberty_dir, corner):
    return Path(liberty_dir) / LIBERTY.format(corner=corner.name)


def build(name, liberty_dir, json_path, gds, lef, kit_lef=None, limits=spice.LIMITS):
    """Texts of the page, the layout picture and the delay plot of cell NAME."""
    try:
        corners = spice.corners(limits)
    except spice.SpiceError as error:
        raise DatasheetError(str(error)) from None
    if kit_lef is None:
        try:
            kit_lef = kit.stdcell("lef")
        except kit.KitError as error:
            raise DatasheetError(f"no kit LEF: {error}") from None
    cell = read_description(json_path, name)

    # Liberty of every corner
    corners_data = []
    for corner in corners:
        library = read_library(liberty_path(liberty_dir, corner), corner)
        corners_data.append(read_cell(library, name))
    same_across(corners_data)
    pins = corners_data[0].pins
    if sorted(pins) != sorted(cell.ports):
        raise DatasheetError(f"cell {name}: pins {', '.join(sorted(pins))} of {corners_data[0].library.where} "
                             f"are not the ports {', '.join(sorted(cell.ports))} of {shown(json_path)}")
    wrong = [pin for pin in cell.ports if pins[pin]["direction"] != ("output" if pin in cell.outputs else "input")]
    if wrong:
        raise DatasheetError(f"cell {name}: pins {', '.join(wrong)} of {corners_data[0].library.where} have "
                             f"another direction than in {shown(json_path)}")

    # widths
    try:
        site, _ = frame.read_site(kit_lef)
    except frame.FrameError as error:
        raise DatasheetError(str(error)) from None
    size = lef_size(lef, name, "LEF")
    kit_size = lef_size(kit_lef, cell.kit_cell, "kit LEF")

    layout = layout_svg(gds, name)
    sources = [data.library.path for data in corners_data]
    delay = delay_svg(cell, corners_data, sources)
    paths = {"sources": [*sources, json_path, gds, lef], "lef": lef, "kit_lef": kit_lef, "gds": gds}
    text = page(cell, corners_data, size, kit_size, site, paths)
    return text, layout, delay


def write(name, liberty_dir, json_path, gds, lef, out_dir, kit_lef=None, limits=spice.LIMITS):
    files = outputs(out_dir, name)
    # drop stale outputs, so that a failed run leaves nothing behind
    for path in files:
        path.unlink(missing_ok=True)
    texts = build(name, liberty_dir, json_path, gds, lef, kit_lef, limits)
    Path(out_dir).mkdir(parents=True, exist_ok=True)
    for path, text in zip(files, texts):
        path.write_text(text)
    return files


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ilex.datasheet",
                                     description="Write a cell's datasheet page, layout picture and delay plot.")
    parser.add_argument("cell")
    parser.add_argument("--liberty-dir", required=True, type=Path, help="folder of the Liberty file of each corner")
    parser.add_argument("--json", required=True, type=Path, help="JSON of the netlist step")
    parser.add_argument("--gds", required=True, type=Path)
    parser.add_argument("--lef", required=True, type=Path)
    parser.add_argument("--out-dir", required=True, type=Path)
    parser.add_argument("--kit-lef", type=Path, help="the kit's LEF, taken from the kit unless given")
    parser.add_argument("--limits", type=Path, default=spice.LIMITS, help="corner table")
    args = parser.parse_args(argv)
    try:
        files = write(args.cell, args.liberty_dir, args.json, args.gds, args.lef, args.out_dir, args.kit_lef,
                      args.limits)
    except DatasheetError as error:
        print(f"datasheet: error: {args.cell}: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: {args.cell}: wrote {', '.join(shown(path) for path in files)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
