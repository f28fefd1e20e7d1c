"""Liberty reader, kit conventions and library writer"""
import functools
import math
import re
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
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
TEMPLATE_GROUPS = ("lu_table_template", "power_lut_template")
POWER_TABLES = ("rise_power", "fall_power", "power")


class LibertyError(RuntimeError):
    pass


class ParseError(LibertyError):
    """A Liberty file that the parser refuses, with the first line of the parser's reason."""

    def __init__(self, where, reason):
        super().__init__(f"{where} cannot be parsed: {reason}")
        self.reason = reason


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


# reading

@dataclass(frozen=True)
class Table:
    """A table in the file's units, a one-index table as a single row of values."""
    template: str
    variables: tuple
    indices: tuple
    values: tuple


def raised_as(error_class):
    """Decorator that raises every LibertyError of a function again as ERROR_CLASS with the same text."""
    def decorate(function):
        @functools.wraps(function)
        def wrapper(*args, **kwargs):
            try:
                return function(*args, **kwargs)
            except LibertyError as error:
                raise error_class(str(error)) from None
        return wrapper
    return decorate


def text_of(value):
    return str(getattr(value, "value", value)).strip().strip('"').strip()


def parse(path, where):
    """The library group of the Liberty file at PATH, which messages call WHERE."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{where} does not exist")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        lines = str(error).strip().splitlines()
        raise ParseError(where, lines[0] if lines else type(error).__name__) from None


def attribute(group, key, where, required=True):
    """The one value of attribute KEY of GROUP, None when it is missing and not required."""
    values = group.get_attributes(key)
    if len(values) > 1:
        raise LibertyError(f"{where}: {key} is given {len(values)} times")
    if values:
        return values[0]
    if required:
        raise LibertyError(f"{where}: has no {key}")
    return None


def text(group, key, where, required=True, default=None):
    value = attribute(group, key, where, required)
    return default if value is None else text_of(value)


def finite(value):
    # Refuse what overflows a float as well, because the callers that work in float would get an infinity.
    return value.is_finite() and math.isfinite(float(value))


def number(value, where):
    """One Liberty number as a Decimal."""
    word = text_of(value)
    try:
        result = Decimal(word)
    except InvalidOperation:
        raise LibertyError(f"{where}: {word!r} is not a number") from None
    if not finite(result):
        raise LibertyError(f"{where}: {word} is not a finite number")
    return result


def rows(value, where, equal=True):
    """Rows of Decimal numbers of an index or values attribute, of equal length unless EQUAL is false."""
    found = []
    for item in value if isinstance(value, list) else [value]:
        line = text_of(item).replace("\\\n", "")
        row = []
        for word in (word.strip() for word in line.split(",")):
            try:
                row.append(Decimal(word))
            except InvalidOperation:
                raise LibertyError(f"{where}: unparsed numbers {line!r}, {word!r} is not a number") from None
        if not all(finite(entry) for entry in row):
            raise LibertyError(f"{where}: numbers {line!r} are not all finite")
        found.append(tuple(row))
    if not found:
        raise LibertyError(f"{where}: has no rows of numbers")
    if equal and len({len(row) for row in found}) != 1:
        raise LibertyError(f"{where}: rows of unequal length")
    return tuple(found)


def templates(library, where):
    """Table templates of LIBRARY by name."""
    found = {}
    for kind in TEMPLATE_GROUPS:
        for group in library.get_groups(kind):
            if not group.args:
                raise LibertyError(f"{where}: one {kind} has no name")
            name = text_of(group.args[0])
            if name in found:
                raise LibertyError(f"{where}: template {name} is defined twice")
            found[name] = group
    return found


def variables(template, where):
    """Variables of a template from variable_1 up to the first one missing."""
    found = []
    for axis in (1, 2, 3):
        variable = text(template, f"variable_{axis}", where, required=False)
        if variable is None:
            break
        found.append(variable)
    return tuple(found)


def table(group, templates, where, wanted=None):
    """The table GROUP, with each index it lacks taken from its template.

    The template must have the variables WANTED when they are given.
    """
    if not group.args:
        raise LibertyError(f"{where}: names no template")
    name = text_of(group.args[0])
    kind = "power_lut_template" if group.group_name in POWER_TABLES else "lu_table_template"
    template = templates.get(name)
    if template is None or template.group_name != kind:
        raise LibertyError(f"{where}: no {kind} {name}")

    # variables of the template
    found = variables(template, f"{where}: template {name}")
    if wanted is not None and found != tuple(wanted):
        raise LibertyError(f"{where}: template {name} has variables {found}, not {tuple(wanted)}")
    if not found:
        raise LibertyError(f"{where}: template {name} has no variable_1")
    if len(found) > 2:
        raise LibertyError(f"{where}: tables of {len(found)} variables are not read")

    # indices of the table, else of its template
    indices = []
    for axis in range(1, len(found) + 1):
        key = f"index_{axis}"
        value = attribute(group, key, where, required=False)
        if value is None:
            value = attribute(template, key, f"{where}: template {name}", required=False)
        if value is None:
            raise LibertyError(f"{where}: no {key} in the table or its template {name}")
        index = rows(value, f"{where}: {key}")
        if len(index) != 1:
            raise LibertyError(f"{where}: {key} has more than one row")
        indices.append(index[0])

    # values against the indices
    given = group.get_attributes("values")
    if len(given) != 1:
        raise LibertyError(f"{where} has {len(given)} values attributes, not one")
    values = rows(given[0], f"{where}: values", equal=False)
    shape = (len(indices[0]), len(indices[1])) if len(indices) == 2 else (1, len(indices[0]))
    if len({len(row) for row in values}) != 1:
        raise LibertyError(f"{where}: rows of unequal length, so the values are not {shape[0]} rows of {shape[1]}")
    if (len(values), len(values[0])) != shape:
        raise LibertyError(f"{where}: values are {len(values)} by {len(values[0])}, "
                           f"the indices {shape[0]} by {shape[1]}")
    return Table(name, found, tuple(indices), values)


def one_table(group, name, templates, where, wanted=None):
    """The one table NAME of GROUP."""
    found = group.get_groups(name)
    if len(found) != 1:
        raise LibertyError(f"{where} has {len(found)} {name} tables, not one")
    return table(found[0], templates, f"{where}, {name}", wanted)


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
