"""Name check against the kit's standard cells"""
import argparse
import itertools
import json
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from ilex import boolean, kit

KIT_CELL_COUNT = 84
STATE_VARIABLES = ("IQ", "IQN")
STORAGE = {
    "ff": (("clocked_on", "next_state"), ("clear", "preset")),
    "latch": (("enable", "data_in"), ("clear", "preset")),
}
KINDS = {"combinational": None, "flipflop": "ff", "latch": "latch"}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


class NameCheckError(RuntimeError):
    pass


@dataclass
class KitCell:
    name: str
    inputs: list
    outputs: list
    inouts: list
    sequential: bool
    tables: dict = field(default_factory=dict)
    storage: tuple = None

    @property
    def drive(self):
        return drive_of(self.name)

    @property
    def simulated(self):
        return not self.sequential and not self.inouts and bool(self.outputs)


@dataclass
class Kit:
    cells: dict
    liberty: dict
    sources: dict


@dataclass
class Cell:
    name: str
    path: Path
    inputs: list
    outputs: list
    drive: int
    kind: str
    functions: dict
    storage: tuple = None


def drive_of(name):
    match = re.search(r"_(\d+)$", name)
    return int(match.group(1)) if match else None


def text_of(value):
    return str(getattr(value, "value", value)).strip().strip('"')


# kit files
def kit_sources(pdk_root=None, kit_name=kit.KIT, **overrides):
    """Paths of the kit files the check reads, each taken from ilex.kit unless overridden."""
    kinds = {"verilog": "verilog", "udp": "udp", "liberty": "lib_typ", "celllist": "celllist"}
    sources = {}
    for key, kind in kinds.items():
        path = overrides.get(key)
        if path is None:
            try:
                path = kit.stdcell(kind, pdk_root=pdk_root, kit=kit_name)
            except kit.KitError as error:
                raise NameCheckError(f"kit {kit_name} has no {key} file: {error}") from None
        path = Path(path)
        if not path.is_file():
            raise NameCheckError(f"kit {key} file {path} does not exist")
        sources[key] = path
    return sources


def read_celllist(path):
    names = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(names) != KIT_CELL_COUNT or len(set(names)) != len(names):
        raise NameCheckError(f"kit cell list {path} names {len(set(names))} distinct cells, not {KIT_CELL_COUNT}")
    return names


# Icarus Verilog
def run(command, folder, log_name):
    """Run COMMAND in FOLDER, keep its output in LOG_NAME and stop unless it exits cleanly."""
    if shutil.which(command[0]) is None:
        raise NameCheckError(f"{command[0]} is not on PATH")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = folder / log_name
    log.write_text(f"$ {' '.join(map(str, command))}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise NameCheckError(f"{command[0]} failed with exit code {result.returncode}, see {log}:\n{tail}")
    return result


SCOPE = re.compile(r'^(S_0x[0-9a-f]+) \.scope module, "(\w+)" "(\w+)" \d+ \d+;$')
PORT = re.compile(r'^\s+\.port_info \d+ /(INPUT|OUTPUT|INOUT) (\d+) "(\w+)";$')
UDP_DEFINITION = re.compile(r'^(UDP_\w+) \.udp/(sequ|comb) "(\w+)"')
UDP_INSTANCE = re.compile(r"^\S+ \.udp (UDP_\w+),")


def read_modules(sources, folder):
    """Kit cells with their ports, as Icarus Verilog compiles the kit models."""
    run(["iverilog", "-g2005", "-o", "kit.vvp", str(sources["verilog"]), str(sources["udp"])], folder, "kit_iverilog.log")
    cells = {}
    sequential_udps = set()
    current = None
    for line in (folder / "kit.vvp").read_text().splitlines():
        if ".scope" in line:
            match = SCOPE.match(line)
            if not match or match.group(2) != match.group(3):
                raise NameCheckError(f"unexpected scope in {folder / 'kit.vvp'}: {line.strip()}")
            current = KitCell(match.group(2), [], [], [], False)
            if current.name in cells:
                raise NameCheckError(f"kit Verilog {sources['verilog']} defines {current.name} twice")
            cells[current.name] = current
            continue
        match = PORT.match(line)
        if match:
            direction, width, port = match.groups()
            if current is None or width != "1":
                raise NameCheckError(f"unexpected port in {folder / 'kit.vvp'}: {line.strip()}")
            {"INPUT": current.inputs, "OUTPUT": current.outputs, "INOUT": current.inouts}[direction].append(port)
            continue
        match = UDP_DEFINITION.match(line)
        if match and match.group(2) == "sequ":
            sequential_udps.add(match.group(1))
        match = UDP_INSTANCE.match(line)
        if match and current is None:
            raise NameCheckError(f"primitive outside any module in {folder / 'kit.vvp'}: {line.strip()}")
        if match and match.group(1) in sequential_udps:
            current.sequential = True
    return cells


def write_testbench(cells):
    """One testbench that applies every input vector to every simulated cell, one cell after another."""
    declarations = []
    stimulus = []
    rows = 0
    for number, cell in enumerate(cells):
        width = len(cell.inputs)
        outputs = len(cell.outputs)
        if width:
            declarations.append(f"  reg [{width - 1}:0] in{number};")
        declarations.append(f"  wire [{outputs - 1}:0] out{number};")
        connections = [f".{port}(out{number}[{bit}])" for bit, port in enumerate(cell.outputs)]
        connections += [f".{port}(in{number}[{bit}])" for bit, port in enumerate(cell.inputs)]
        declarations.append(f"  {cell.name} cell{number} ({', '.join(connections)});")
        output_format = "%b" * outputs
        output_bits = ", ".join(f"out{number}[{bit}]" for bit in range(outputs))
        if width:
            input_format = "%b" * width
            input_bits = ", ".join(f"in{number}[{bit}]" for bit in range(width))
            stimulus.append(
                f"    for (i = 0; i < {1 << width}; i = i + 1) begin\n"
                f"      in{number} = i;\n"
                f'      #1 $display("ROW {cell.name} %0d {input_format} {output_format}", i, {input_bits}, {output_bits});\n'
                f"    end"
            )
        else:
            stimulus.append(f'    #1 $display("ROW {cell.name} 0 - {output_format}", {output_bits});')
        rows += 1 << width
    return (
        "`timescale 1ns/10ps\n"
        "module names_tb;\n"
        "  integer i;\n"
        + "\n".join(declarations)
        + "\n  initial begin\n"
        + "\n".join(stimulus)
        + f'\n    $display("END %0d", {rows});\n'
        "  end\n"
        "endmodule\n"
    )


ROW = re.compile(r"^ROW (\w+) (\d+) ([01]+|-) ([01xz]+)$")
END = re.compile(r"^END (\d+)$")


def parse_simulation(text, cells, log):
    """Truth tables per cell and output from the testbench output, refusing any line it cannot place."""
    by_name = {cell.name: cell for cell in cells}
    rows = {cell.name: [] for cell in cells}
    ended = None
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{log} line {number}"
        if ended is not None:
            raise NameCheckError(f"{where}: output after the end line: {line!r}")
        match = END.match(line)
        if match:
            ended = int(match.group(1))
            continue
        match = ROW.match(line)
        if not match:
            raise NameCheckError(f"{where}: unparsed simulation line {line!r}")
        name, index, vector, values = match.groups()
        cell = by_name.get(name)
        if cell is None:
            raise NameCheckError(f"{where}: unknown cell {name}")
        index = int(index)
        expected = "".join(str((index >> bit) & 1) for bit in range(len(cell.inputs))) or "-"
        if index != len(rows[name]) or vector != expected or len(values) != len(cell.outputs):
            raise NameCheckError(f"{where}: row out of order or of the wrong width for {name}: {line!r}")
        rows[name].append(values)
    total = sum(len(values) for values in rows.values())
    if ended is None:
        raise NameCheckError(f"{log}: the simulation output has no end line")
    if ended != total:
        raise NameCheckError(f"{log}: the end line counts {ended} rows, {total} were read")
    tables = {}
    for cell in cells:
        if len(rows[cell.name]) != 1 << len(cell.inputs):
            raise NameCheckError(f"{log}: {cell.name} has {len(rows[cell.name])} rows, not {1 << len(cell.inputs)}")
        tables[cell.name] = {
            output: "".join(values[bit] for values in rows[cell.name]) for bit, output in enumerate(cell.outputs)
        }
    return tables


def simulate(cells, sources, folder):
    (folder / "names_tb.v").write_text(write_testbench(cells))
    run(
        ["iverilog", "-g2005", "-s", "names_tb", "-o", "names_tb.vvp", "names_tb.v",
         str(sources["verilog"]), str(sources["udp"])],
        folder, "names_tb_iverilog.log",
    )
    result = run(["vvp", "-n", "names_tb.vvp"], folder, "names_tb_vvp.log")
    if result.stderr.strip():
        raise NameCheckError(f"vvp wrote to stderr, see {folder / 'names_tb_vvp.log'}")
    return parse_simulation(result.stdout, cells, folder / "names_tb_vvp.log")


# typical Liberty
def read_liberty(path):
    """Pins, functions and storage groups of every cell in a Liberty file."""
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise NameCheckError(f"Liberty {path} cannot be parsed: {error}") from None
    cells = {}
    for group in library.get_groups("cell"):
        name = text_of(group.args[0])
        pins = {}
        for pin in group.get_groups("pin"):
            direction = text_of(pin.get("direction"))
            if direction == "internal":
                continue
            entry = {"direction": direction}
            for key in ("function", "three_state"):
                value = pin.get(key)
                if value is not None:
                    try:
                        entry[key] = boolean.parse(text_of(value))
                    except boolean.BooleanError as error:
                        raise NameCheckError(f"Liberty {path}, {name} pin {text_of(pin.args[0])}: {error}") from None
            pins[text_of(pin.args[0])] = entry
        storage = None
        for kind in ("ff", "latch", "statetable"):
            groups = group.get_groups(kind)
            if len(groups) > 1:
                raise NameCheckError(f"Liberty {path}: {name} has {len(groups)} {kind} groups")
            if groups and storage is not None:
                raise NameCheckError(f"Liberty {path}: {name} has more than one storage group")
            if groups and kind == "statetable":
                storage = (kind, None)
            elif groups:
                storage = (kind, storage_expressions(groups[0], kind, f"Liberty {path}, {name}"))
        cells[name] = {"pins": pins, "storage": storage}
    return cells


def storage_expressions(group, kind, where):
    required, optional = STORAGE[kind]
    expressions = {}
    for key in required + optional:
        value = group.get(key)
        if value is None:
            if key in required:
                raise NameCheckError(f"{where}: {kind} group has no {key}")
            continue
        try:
            expressions[key] = boolean.parse(text_of(value))
        except boolean.BooleanError as error:
            raise NameCheckError(f"{where}: {kind} {key}: {error}") from None
    return expressions


def cross_check(cells, liberty, path):
    """Stop unless the typical Liberty agrees with the Verilog models on pins, storage and every simulated table."""
    missing = sorted(set(cells) ^ set(liberty))
    if missing:
        raise NameCheckError(f"Liberty {path} and the kit Verilog disagree on cells {', '.join(missing)}")
    for name, cell in sorted(cells.items()):
        entry = liberty[name]
        directions = {pin: values["direction"] for pin, values in entry["pins"].items()}
        expected = {port: "input" for port in cell.inputs}
        expected.update({port: "output" for port in cell.outputs})
        expected.update({port: "inout" for port in cell.inouts})
        if directions != expected:
            raise NameCheckError(f"Liberty {path}: {name} pins {directions} differ from the Verilog ports {expected}")
        if (entry["storage"] is not None) != cell.sequential:
            raise NameCheckError(f"Liberty {path}: {name} is sequential in only one of Liberty and Verilog")
        if not cell.simulated:
            continue
        for output in cell.outputs:
            pin = entry["pins"][output]
            if "function" not in pin:
                raise NameCheckError(f"Liberty {path}: {name} output {output} has no function")
            try:
                values = boolean.truth_table(pin["function"], cell.inputs)
                enables = boolean.truth_table(pin.get("three_state", boolean.const(0)), cell.inputs)
            except boolean.BooleanError as error:
                raise NameCheckError(f"Liberty {path}: {name} output {output}: {error}") from None
            table = "".join("z" if off else str(value) for value, off in zip(values, enables))
            simulated = cell.tables.get(output)
            if simulated != table:
                raise NameCheckError(
                    f"Liberty {path}: {name} output {output} is {table} by its function "
                    f"but {simulated} in simulation"
                )


_KIT_CACHE = {}


def load_kit(sources, folder):
    """Kit cells with simulated truth tables and Liberty storage groups, read once per process."""
    key = tuple((str(path.resolve()), path.stat().st_mtime_ns, path.stat().st_size) for path in sources.values())
    if key in _KIT_CACHE:
        return _KIT_CACHE[key]

    # modules and cell list
    folder.mkdir(parents=True, exist_ok=True)
    cells = read_modules(sources, folder)
    listed = read_celllist(sources["celllist"])
    absent = [name for name in listed if name not in cells]
    if absent:
        raise NameCheckError(
            f"kit Verilog {sources['verilog']} has {len(listed) - len(absent)} of the {len(listed)} cells "
            f"of the kit's cell list, missing {', '.join(absent)}"
        )
    extra = sorted(set(cells) - set(listed))
    if extra:
        raise NameCheckError(f"kit Verilog {sources['verilog']} has cells outside the cell list: {', '.join(extra)}")

    # truth tables
    simulated = [cell for name, cell in sorted(cells.items()) if cell.simulated]
    for name, tables in simulate(simulated, sources, folder).items():
        cells[name].tables = tables

    # Liberty cross-check
    liberty = read_liberty(sources["liberty"])
    cross_check(cells, liberty, sources["liberty"])
    for name, cell in cells.items():
        cell.storage = liberty[name]["storage"]

    result = Kit(cells, liberty, dict(sources))
    _KIT_CACHE[key] = result
    return result


# own cells
def read_cell(path):
    """A planned cell from the netlist step's JSON, stopping on anything malformed."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise NameCheckError(f"cell description {path} does not exist") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise NameCheckError(f"cell description {path} is not valid JSON: {error}") from None

    def fail(message):
        raise NameCheckError(f"cell description {path}: {message}")

    if not isinstance(data, dict):
        fail("not a JSON object")
    for key, kind in (("name", str), ("ports", list), ("inputs", list), ("outputs", list),
                      ("drive", int), ("kind", str), ("function", dict)):
        if not isinstance(data.get(key), kind) or isinstance(data.get(key), bool):
            fail(f"{key} is missing or not a {kind.__name__}")
    name = data["name"]
    if not NAME.match(name):
        fail(f"name {name!r} is not an identifier")
    for key in ("ports", "inputs", "outputs"):
        if not all(isinstance(item, str) and NAME.match(item) for item in data[key]):
            fail(f"{key} holds something that is not a pin name")
        if len(set(data[key])) != len(data[key]):
            fail(f"{key} names a pin twice")
    inputs, outputs = data["inputs"], data["outputs"]
    if not outputs:
        fail("no outputs")
    if set(inputs) & set(outputs) or not set(inputs + outputs) <= set(data["ports"]):
        fail("inputs and outputs must be distinct ports")
    if data["drive"] < 1:
        fail(f"drive {data['drive']} is not positive")
    if drive_of(name) is not None and drive_of(name) != data["drive"]:
        fail(f"drive {data['drive']} differs from the suffix of {name}")
    if data["kind"] not in KINDS:
        fail(f"kind {data['kind']!r} is none of {', '.join(KINDS)}")
    if set(data["function"]) != set(outputs):
        fail(f"function covers {sorted(data['function'])}, not the outputs {outputs}")

    # functions
    group = KINDS[data["kind"]]
    known = set(inputs) | (set(STATE_VARIABLES) if group else set())
    functions = {}
    for output in outputs:
        try:
            functions[output] = boolean.parse(data["function"][output])
        except boolean.BooleanError as error:
            fail(f"function of {output}: {error}")
        unknown = functions[output].variables() - known
        if unknown:
            fail(f"function of {output} uses {', '.join(sorted(unknown))}, which are not inputs")

    # storage group
    storage = None
    if group:
        description = data.get(group)
        if not isinstance(description, dict):
            fail(f"a {data['kind']} needs a {group} object")
        required, optional = STORAGE[group]
        stray = set(description) - set(required + optional)
        if stray:
            fail(f"{group} has unknown keys {', '.join(sorted(stray))}")
        expressions = {}
        for key in required + optional:
            if key not in description:
                if key in required:
                    fail(f"{group} has no {key}")
                continue
            try:
                expressions[key] = boolean.parse(description[key])
            except boolean.BooleanError as error:
                fail(f"{group} {key}: {error}")
            unknown = expressions[key].variables() - set(inputs)
            if unknown:
                fail(f"{group} {key} uses {', '.join(sorted(unknown))}, which are not inputs")
        storage = (group, expressions)
    return Cell(name, path, list(inputs), list(outputs), data["drive"], data["kind"], functions, storage)


# comparison
def permuted(table, order):
    """TABLE re-indexed so that bit j of the new index drives the input at position ORDER[j]."""
    width = len(order)
    result = []
    for index in range(1 << width):
        source = 0
        for bit, position in enumerate(order):
            source |= ((index >> bit) & 1) << position
        result.append(table[source])
    return "".join(result)


def combinational_match(cell, tables, kit_cell):
    """Order of the cell's inputs (one per kit input) under which both cells compute the same, or None."""
    if len(cell.inputs) != len(kit_cell.inputs) or len(cell.outputs) != len(kit_cell.outputs):
        return None
    wanted = sorted(kit_cell.tables.values())
    for order in itertools.permutations(range(len(cell.inputs))):
        if sorted(permuted(table, order) for table in tables.values()) == wanted:
            return [cell.inputs[position] for position in order]
    return None


def storage_match(cell, kit_cell):
    """Renaming of the cell's inputs (one per kit input) under which both storage groups agree, or None."""
    if kit_cell.storage is None or cell.storage is None or len(cell.inputs) != len(kit_cell.inputs):
        return None
    group, expressions = cell.storage
    kit_group, kit_expressions = kit_cell.storage
    if group != kit_group or kit_expressions is None or set(expressions) != set(kit_expressions):
        return None
    wanted = {key: boolean.truth_table(expr, kit_cell.inputs) for key, expr in kit_expressions.items()}
    for order in itertools.permutations(cell.inputs):
        names = dict(zip(order, kit_cell.inputs))
        if all(boolean.truth_table(expr.rename(names), kit_cell.inputs) == wanted[key]
               for key, expr in expressions.items()):
            return list(order)
    return None


def tables_of(cell):
    return {output: "".join(map(str, boolean.truth_table(expr, cell.inputs))) for output, expr in cell.functions.items()}


def check_cell(cell, kit_cells):
    """Reasons to refuse CELL, empty when it is accepted."""
    reasons = []
    if cell.name in kit_cells:
        reasons.append(f"{cell.name} is a kit cell name")
    tables = None if cell.storage else tables_of(cell)
    for name, kit_cell in sorted(kit_cells.items()):
        if kit_cell.drive != cell.drive:
            continue
        if tables is not None and kit_cell.simulated:
            order = combinational_match(cell, tables, kit_cell)
            what = "function"
        elif tables is None and kit_cell.sequential:
            order = storage_match(cell, kit_cell)
            what = f"{cell.storage[0]} group"
        else:
            continue
        if order is not None:
            reasons.append(
                f"same {what} and drive {cell.drive} as {name} "
                f"with inputs ({', '.join(order)}) on its ({', '.join(kit_cell.inputs)})"
            )
    return reasons


def report(cells, kit_cells):
    lines = [f"# generated by ilex.names against the {len(kit_cells)} cells of {kit.LIBRARY}"]
    refused = 0
    for cell in cells:
        reasons = check_cell(cell, kit_cells)
        if reasons:
            refused += 1
            lines.append(f"{cell.name} refused: {'; '.join(reasons)}")
        else:
            lines.append(f"{cell.name} accepted")
    return lines, refused


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ilex.names", description=__doc__)
    parser.add_argument("cells", nargs="+", type=Path)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--run-dir", type=Path)
    parser.add_argument("--pdk-root")
    parser.add_argument("--kit", default=kit.KIT)
    for key in ("verilog", "udp", "liberty", "celllist"):
        parser.add_argument(f"--{key}", type=Path)
    args = parser.parse_args(argv)

    # drop a stale report so that a failed run never leaves a pass behind
    args.out.unlink(missing_ok=True)
    try:
        overrides = {key: getattr(args, key) for key in ("verilog", "udp", "liberty", "celllist")}
        sources = kit_sources(args.pdk_root, args.kit, **overrides)
        for key, path in sources.items():
            print(f"kit {key}: {path}")
        cells = [read_cell(path) for path in args.cells]
        names = [cell.name for cell in cells]
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise NameCheckError(f"cells described twice: {', '.join(twice)}")
        kit_data = load_kit(sources, args.run_dir or args.out.parent / "kit")
        simulated = sum(cell.simulated for cell in kit_data.cells.values())
        print(f"kit: {len(kit_data.cells)} cells, {simulated} truth tables simulated and matched to Liberty")
        lines, refused = report(cells, kit_data.cells)
    except NameCheckError as error:
        print(f"ilex.names: error: {error}", file=sys.stderr)
        return 2

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(lines) + "\n")
    for line in lines[1:]:
        print(line)
    print(f"{len(cells) - refused} accepted, {refused} refused, report in {args.out}")
    return 1 if refused else 0


if __name__ == "__main__":
    sys.exit(main())
