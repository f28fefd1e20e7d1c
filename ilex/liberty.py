"""Liberty conventions of the kit and the library writer"""
import math
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from ilex import kit

GENERATOR = "ilex.char"
UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library")
TEMPLATES = {
    "delay": ("lu_table_template", "TIMING_DELAY_7x7ds1"),
    "power": ("power_lut_template", "POWER_7x7ds1"),
    "constraint": ("lu_table_template", "CONSTRAINT_4x4"),
    "width": ("lu_table_template", "mpw_CONSTRAINT_4x4"),
    "passive": ("power_lut_template", "passive_POWER_7x1ds1"),
}


class LibertyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Template:
    kind: str
    name: str
    variables: tuple
    indices: tuple


@dataclass(frozen=True)
class Conventions:
    """Units, thresholds and table templates taken from the kit's typical Liberty."""
    source: str
    units: dict
    capacitive_load_unit: tuple
    thresholds: dict
    max_transition: float
    max_capacitance: float
    templates: dict

    @property
    def slews(self):
        return self.templates["delay"].indices[0]

    @property
    def loads(self):
        return self.templates["delay"].indices[1]

    @property
    def constraint_slews(self):
        return self.templates["constraint"].indices[0]

    def fraction(self, name):
        return self.thresholds[name] / 100.0


def numbers(text, where):
    try:
        values = tuple(float(word) for word in str(text).replace('"', "").split(","))
    except ValueError:
        raise LibertyError(f"{where}: cannot read the numbers {text!r}") from None
    if not values or not all(math.isfinite(value) for value in values):
        raise LibertyError(f"{where}: no finite numbers in {text!r}")
    return values


def header_text(text):
    """The library group of a Liberty text up to its first cell, closed, so that it parses quickly."""
    match = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    return (text[:match.start()] if match else text.rstrip().rstrip("}")) + "\n}\n"


def conventions(path=None):
    """Units, thresholds and templates of the kit's typical Liberty."""
    path = Path(path) if path else kit.stdcell("lib_typ")
    if not path.is_file():
        raise LibertyError(f"kit Liberty {path} does not exist")
    try:
        library = parse_liberty(header_text(path.read_text()))
    except Exception as error:
        raise LibertyError(f"cannot read the kit Liberty {path}: {error}") from None
    attributes = {attribute.name: attribute.value for attribute in library.attributes}

    def attribute(name):
        if name not in attributes:
            raise LibertyError(f"kit Liberty {path} has no {name}")
        return attributes[name]

    units = {name: str(attribute(name)).strip('"') for name in UNITS}
    if units["time_unit"] != "1ns" or units["voltage_unit"] != "1V" or units["leakage_power_unit"] != "1pW":
        raise LibertyError(f"kit Liberty {path}: units {units} are not the 1ns, 1V and 1pW that the writer uses")
    load_unit = tuple(attribute("capacitive_load_unit"))
    if [str(part).lower() for part in load_unit] != ["1", "pf"]:
        raise LibertyError(f"kit Liberty {path}: capacitive_load_unit {load_unit} is not 1 pF")
    thresholds = {name: float(attribute(name)) for name in THRESHOLDS}

    templates = {}
    for kind, (group_name, name) in TEMPLATES.items():
        found = [group for group in library.get_groups(group_name) if group.args and group.args[0] == name]
        if len(found) != 1:
            raise LibertyError(f"kit Liberty {path}: expected one {group_name} ({name}), found {len(found)}")
        group = found[0]
        variables, indices = [], []
        for number in (1, 2, 3):
            variable = group.get(f"variable_{number}")
            if variable is None:
                break
            variables.append(str(variable))
            index = group.get(f"index_{number}")
            if index is None:
                raise LibertyError(f"kit Liberty {path}: {name} has variable_{number} and no index_{number}")
            indices.append(numbers(index[0] if isinstance(index, list) else index, f"{path}: {name}"))
        templates[kind] = Template(kind, name, tuple(variables), tuple(indices))
    return Conventions(str(path), units, load_unit, thresholds, float(attribute("default_max_transition")),
                       float(attribute("default_max_capacitance")), templates)


# writing

def row(values, digits=5):
    return '"' + ", ".join(f"{value:.{digits}g}" for value in values) + '"'


class Writer:
    """Liberty text, two spaces for each level of groups."""

    def __init__(self):
        self.lines = []
        self.depth = 0

    def open(self, head):
        self.lines.append("  " * self.depth + head + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.lines.append("  " * self.depth + "}")

    def attribute(self, name, value):
        self.lines.append("  " * self.depth + f"{name} : {value};")

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def table(self, head, template, values):
        """A table group; VALUES is a list of rows, or a flat list for a one-index template."""
        self.open(f"{head} ({template.name})")
        for number, index in enumerate(template.indices, 1):
            self.line(f"index_{number} ({row(index)});")
        if len(template.indices) == 2:
            rows = [list(values_row) for values_row in values]
            shape = (len(template.indices[0]), len(template.indices[1]))
        else:
            rows = [list(values)]
            shape = (1, len(template.indices[0]))
        if len(rows) != shape[0] or any(len(values_row) != shape[1] for values_row in rows):
            raise LibertyError(f"{head}: the values do not have the shape {shape[0]} by {shape[1]} of {template.name}")
        for values_row in rows:
            for value in values_row:
                if not math.isfinite(value):
                    raise LibertyError(f"{head}: value {value} is not a finite number")
        if len(rows) == 1:
            self.line(f"values ({row(rows[0])});")
        else:
            self.line("values ( \\")
            for number, values_row in enumerate(rows):
                tail = ", \\" if number < len(rows) - 1 else " \\"
                self.line("  " + row(values_row) + tail)
            self.line(");")
        self.close()

    def text(self):
        return "\n".join(self.lines) + "\n"


def library_text(name, corner, conventions, cells, source):
    """The whole library NAME at CORNER with the cell groups CELLS (texts), in the kit's units."""
    writer = Writer()
    writer.line(f"/* Generated by {GENERATOR} from {source} at {corner.name}; make liberty remakes it. */")
    writer.open(f"library ({name})")
    writer.attribute("delay_model", "table_lookup")
    writer.line(f"capacitive_load_unit ({conventions.capacitive_load_unit[0]},{conventions.capacitive_load_unit[1]});")
    for unit in UNITS:
        writer.attribute(unit, f'"{conventions.units[unit]}"')
    writer.attribute("default_max_transition", f"{conventions.max_transition:g}")
    writer.attribute("default_max_capacitance", f"{conventions.max_capacitance:g}")
    for threshold in THRESHOLDS:
        writer.attribute(threshold, f"{conventions.thresholds[threshold]:g}")
    writer.attribute("nom_process", "1")
    writer.attribute("nom_temperature", f"{corner.temp:g}")
    writer.attribute("nom_voltage", f"{corner.vdd:g}")
    writer.open(f"operating_conditions ({corner.name})")
    writer.attribute("process", "1")
    writer.attribute("temperature", f"{corner.temp:g}")
    writer.attribute("voltage", f"{corner.vdd:g}")
    writer.close()
    writer.attribute("default_operating_conditions", corner.name)
    for kind, (group_name, _) in TEMPLATES.items():
        template = conventions.templates[kind]
        writer.open(f"{group_name} ({template.name})")
        for number, (variable, index) in enumerate(zip(template.variables, template.indices), 1):
            writer.attribute(f"variable_{number}", variable)
        for number, index in enumerate(template.indices, 1):
            writer.line(f"index_{number} ({row(index)});")
        writer.close()
    text = writer.text()
    for cell in cells:
        text += "\n".join("  " + line if line else line for line in cell.rstrip("\n").split("\n")) + "\n"
    return text + "}\n"
