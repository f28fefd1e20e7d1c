"""Verilog models of the cells"""
import argparse
import json
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from decimal import ROUND_CEILING, ROUND_FLOOR, ROUND_HALF_UP, Decimal
from pathlib import Path

from ilex import liberty, names

GENERATOR = "ilex.verilog"
SUPPLIES = ("VDD", "VSS")
KINDS = ("combinational", "flipflop")
STATE = "IQ"
STATE_INVERTED = "IQN"
CLOCK_WIRE = "int_fwire_clk"
NOTIFIER = "notifier"
TIMESCALE = "`timescale 1ps/1ps"
PICOSECONDS_PER_NS = Decimal(1000)
# positions of the delay point in index_1 (input slew) and index_2 (load)
POINT = (1, 1)
# Take the checks at the fastest slews, because the largest values sit at the slowest ones and would flag
# false violations in every simulation with fast edges.
CHECK_POINT = (0, 0)
WIDTH_POINT = (0,)
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CHECK_VARIABLES = ("constrained_pin_transition", "related_pin_transition")
WIDTH_VARIABLES = ("constrained_pin_transition",)
EDGE_WORDS = {"posedge": "rising", "negedge": "falling"}


class VerilogError(RuntimeError):
    pass


def read_cell(path):
    """The cell of a netlist-step JSON and its ports without supplies, refusing what has no model."""
    path = Path(path)
    try:
        cell = names.read_cell(path)
    except names.NameCheckError as error:
        raise VerilogError(str(error)) from None

    def fail(message):
        raise VerilogError(f"cell description {path}: {message}")

    if cell.name != path.stem:
        fail(f"names the cell {cell.name}, the file is named for {path.stem}")
    if cell.kind not in KINDS:
        fail(f"kind {cell.kind!r} has no model yet, only {', '.join(KINDS)}")

    # supplies stay out of the model
    ports = json.loads(path.read_text())["ports"]
    others = [port for port in ports if port not in cell.inputs + cell.outputs]
    if sorted(others) != sorted(SUPPLIES):
        fail(f"ports besides the inputs and outputs are {others}, not {list(SUPPLIES)}")
    if cell.kind == "flipflop":
        taken = {STATE, STATE_INVERTED, CLOCK_WIRE, NOTIFIER} & set(cell.inputs + cell.outputs)
        if taken:
            fail(f"pin {', '.join(sorted(taken))} clashes with a name the model uses")
    return cell, [port for port in ports if port not in SUPPLIES]


# typical Liberty
@dataclass
class Liberty:
    path: Path
    cells: dict
    templates: dict


@dataclass
class Arc:
    source: str
    output: str
    rise: str
    fall: str


@dataclass
class SetupHold:
    data: str
    setup: str
    hold: str


@dataclass
class Timing:
    source: str
    slew: str = None
    load: str = None
    arcs: list = field(default_factory=list)
    clock: str = None
    edge: str = None
    checks: list = field(default_factory=list)
    check_slews: tuple = None
    widths: tuple = None
    width_slew: str = None


@liberty.raised_as(VerilogError)
def read_liberty(path):
    """Cells and table templates of a Liberty file in ns and pF."""
    path = Path(path)
    where = f"Liberty {path}"
    library = liberty.parse(path, where)

    # units
    time_unit = liberty.text(library, "time_unit", where)
    if time_unit != "1ns":
        raise VerilogError(f"{where}: time_unit is {time_unit}, not 1ns")
    load_units = library.get_attributes("capacitive_load_unit")
    if len(load_units) != 1 or [str(part).strip().lower() for part in load_units[0]] != ["1", "pf"]:
        shown = ", ".join(",".join(map(str, unit)) for unit in load_units) or "missing"
        raise VerilogError(f"{where}: capacitive_load_unit is ({shown}), not (1,pf)")

    cells = {}
    for group in library.get_groups("cell"):
        name = liberty.text_of(group.args[0]) if group.args else ""
        if name in cells:
            raise VerilogError(f"{where}: cell {name} is defined twice")
        cells[name] = group
    return Liberty(path, cells, liberty.templates(library, where))


def table_point(library, group, name, where, variables, position):
    """Value of a table at POSITION, the index values there, and every value of the table."""
    found = liberty.one_table(group, name, library.templates, where, variables)
    where = f"{where}, {name}"
    if any(len(index) <= place for index, place in zip(found.indices, position)):
        raise VerilogError(f"{where}: the table is too small for point {position}")

    point = tuple(index[place] for index, place in zip(found.indices, position))
    row, column = position if len(position) == 2 else (0, position[0])
    return found.values[row][column], point, [value for row in found.values for value in row]


def one_point(points, where, words):
    """The index values shared by every table of POINTS, each a (point, label), named by WORDS."""
    def shown(point):
        return " and ".join(f"{word} {format(number, 'f')}" for word, number in zip(words, point))

    first, first_label = points[0]
    for point, label in points:
        if point != first:
            raise VerilogError(f"{where}: {label} has its point at {shown(point)}, {first_label} at {shown(first)}")
    return tuple(format(number, "f") for number in first)


def rounded(value, values, where):
    """VALUE in ns as whole ps, moved back into the range of VALUES if rounding left it."""
    low = (min(values) * PICOSECONDS_PER_NS).to_integral_value(ROUND_CEILING)
    high = (max(values) * PICOSECONDS_PER_NS).to_integral_value(ROUND_FLOOR)
    if low > high:
        raise VerilogError(f"{where}: no whole ps lies between {min(values)} and {max(values)} ns")
    picoseconds = (value * PICOSECONDS_PER_NS).to_integral_value(ROUND_HALF_UP)
    # Add zero to turn a rounded -0 into 0.
    return format(min(max(picoseconds, low), high) + 0, "f")


def clock_edge(cell):
    clock = cell.storage[1]["clocked_on"]
    if clock.op == "var":
        return clock.args[0], "posedge"
    if clock.op == "not" and clock.args[0].op == "var":
        return clock.args[0].args[0], "negedge"
    raise VerilogError(f"cell description {cell.path}: clock {clock} has no edge a specify block can name")


@liberty.raised_as(VerilogError)
def cell_timing(library, cell):
    """Delays at the chosen point, and the flip-flop's checks, of CELL in LIBRARY."""
    group = library.cells.get(cell.name)
    if group is None:
        raise VerilogError(f"Liberty {library.path} has no cell {cell.name}")
    where = f"Liberty {library.path}, {cell.name}"

    # timing groups by related pin, pin and type
    groups = {}
    for pin in group.get_groups("pin"):
        pin_name = liberty.text_of(pin.args[0]) if pin.args else ""
        for timing in pin.get_groups("timing"):
            kind = liberty.text(timing, "timing_type", where, required=False) or "combinational"
            related = (liberty.text(timing, "related_pin", where, required=False) or "").split()
            if not related:
                raise VerilogError(f"{where}: a timing group of pin {pin_name} has no related_pin")
            for source in related:
                groups.setdefault((source, pin_name, kind), []).append(timing)

    def take(source, pin, kind, label):
        found = groups.pop((source, pin, kind), [])
        if not found:
            raise VerilogError(f"{where}: no {kind} timing group for {label}")
        if len(found) > 1:
            raise VerilogError(f"{where}: {len(found)} {kind} timing groups for {label}, not one")
        return found[0]

    # delay arcs
    if cell.kind == "combinational":
        wanted = [(source, output, "combinational") for output in cell.outputs for source in cell.inputs
                  if source in cell.functions[output].variables()]
    else:
        clock, edge = clock_edge(cell)
        for output in cell.outputs:
            if cell.functions[output].variables() - {STATE, STATE_INVERTED}:
                raise VerilogError(f"cell description {cell.path}: output {output} of a flip-flop depends on "
                                   f"inputs, which the model cannot time")
        wanted = [(clock, output, f"{EDGE_WORDS[edge]}_edge") for output in cell.outputs]
    timing = Timing(library.path.as_posix())
    points = []
    for source, output, kind in wanted:
        label = f"arc {source} => {output}"
        found = take(source, output, kind, label)
        delays = {}
        for name in ("cell_rise", "cell_fall"):
            value, point, values = table_point(library, found, name, f"{where}, {label}", DELAY_VARIABLES, POINT)
            if value <= 0:
                raise VerilogError(f"{where}, {label}: {name} is {value} ns at the table point, not positive")
            delays[name] = rounded(value, values, f"{where}, {label}, {name}")
            points.append((point, f"{label} {name}"))
        timing.arcs.append(Arc(source, output, delays["cell_rise"], delays["cell_fall"]))
    if points:
        timing.slew, timing.load = one_point(points, where, ("slew", "load"))

    # setup, hold and pulse widths
    if cell.kind == "flipflop":
        expressions = cell.storage[1]
        if set(expressions) - {"clocked_on", "next_state"}:
            raise VerilogError(f"cell description {cell.path}: clear and preset have no specify form yet")
        timing.clock, timing.edge = clock, edge
        points = []
        for data in [pin for pin in cell.inputs if pin in expressions["next_state"].variables()]:
            limits = {}
            for check in ("setup", "hold"):
                kind = f"{check}_{EDGE_WORDS[edge]}"
                label = f"{kind} of {data} against {clock}"
                found = take(clock, data, kind, f"{data} against {clock}")

                # larger of rise and fall
                picks = []
                for name in ("rise_constraint", "fall_constraint"):
                    value, point, values = table_point(library, found, name, f"{where}, {label}",
                                                       CHECK_VARIABLES, CHECK_POINT)
                    picks.append((value, values, name))
                    points.append((point, f"{label} {name}"))
                value, values, name = max(picks, key=lambda pick: pick[0])
                limits[check] = rounded(value, values, f"{where}, {label}, {name}")
            timing.checks.append(SetupHold(data, limits["setup"], limits["hold"]))
        if points:
            timing.check_slews = one_point(points, where, ("data slew", f"{clock} slew"))

        # pulse widths
        found = take(clock, clock, "min_pulse_width", f"pin {clock}")
        label = f"min_pulse_width of {clock}"
        widths, points = [], []
        for name in ("rise_constraint", "fall_constraint"):
            value, point, values = table_point(library, found, name, f"{where}, {label}", WIDTH_VARIABLES, WIDTH_POINT)
            if value <= 0:
                raise VerilogError(f"{where}, {label}: {name} is {value} ns at the table point, not positive")
            widths.append(rounded(value, values, f"{where}, {label}, {name}"))
            points.append((point, f"{label} {name}"))
        timing.widths = tuple(widths)
        (timing.width_slew,) = one_point(points, where, (f"{clock} slew",))

    # timing the model leaves out
    if groups:
        shown = ", ".join(f"{kind} {source} => {pin}" for source, pin, kind in sorted(groups))
        raise VerilogError(f"{where}: timing groups the model has no place for: {shown}")
    return timing


# model text
def specify_lines(timing):
    if not timing.arcs:
        return []
    lines = ["", "\t// Timing", f"\t// delays: {Path(timing.source).name} at input slew {timing.slew} ns "
                                f"and load {timing.load} pF, in ps"]
    if timing.checks:
        data_slew, clock_slew = timing.check_slews
        lines.append(f"\t// setup and hold: larger of rise and fall constraint at data slew {data_slew} ns "
                     f"and {timing.clock} slew {clock_slew} ns, in ps")
        lines.append(f"\t// pulse widths: at {timing.clock} slew {timing.width_slew} ns, in ps")
    lines.append("\tspecify")
    for arc in timing.arcs:
        lines.append(f"\t\t({arc.source} => {arc.output}) = ({arc.rise}, {arc.fall});")
    if timing.checks:
        edge, clock = timing.edge, timing.clock
        high, low = timing.widths
        # Yosys reads neither a notifier nor $width, so it gets the setup and hold limits alone.
        lines.append("`ifdef YOSYS")
        for check in timing.checks:
            lines.append(f"\t\t$setuphold({edge} {clock}, {check.data}, {check.setup}, {check.hold});")
        lines.append("`else")
        for check in timing.checks:
            lines.append(f"\t\t$setuphold({edge} {clock}, {check.data}, {check.setup}, {check.hold}, {NOTIFIER});")
        lines.append(f"\t\t$width(posedge {clock}, {high}, 0, {NOTIFIER});")
        lines.append(f"\t\t$width(negedge {clock}, {low}, 0, {NOTIFIER});")
        lines.append("`endif")
    lines.append("\tendspecify")
    return lines


def model_text(cell, ports, source, timing=None):
    """Verilog text of CELL in the form of the kit's sg13g2_stdcell models, with a specify block from TIMING."""
    sources = Path(source).as_posix() + (f" and {timing.source}" if timing else "")
    lines = [
        f"// {GENERATOR} from {sources}",
        TIMESCALE,
        "`celldefine",
        f"module {cell.name} ({', '.join(ports)});",
        "",
        f"\toutput {', '.join(cell.outputs)};",
    ]
    if cell.inputs:
        lines.append(f"\tinput {', '.join(cell.inputs)};")
    body = []
    if cell.kind == "flipflop":
        _, expressions = cell.storage
        used = set().union(*(expr.variables() for expr in cell.functions.values()))
        lines.append(f"\treg {STATE};")
        if timing and timing.checks:
            lines.append(f"\treg {NOTIFIER};")
        if STATE_INVERTED in used:
            body.append(f"\twire {STATE_INVERTED};")
            body.append(f"\tassign {STATE_INVERTED} = ~{STATE};")
        clock = expressions["clocked_on"]
        if clock.op == "var":
            edge = clock.args[0]
        else:
            edge = CLOCK_WIRE
            body.append(f"\twire {CLOCK_WIRE};")
            body.append(f"\tassign {CLOCK_WIRE} = {clock.verilog()};")
        body.append(f"\talways @(posedge {edge})")
        body.append(f"\t\t{STATE} <= {expressions['next_state'].verilog()};")
    for output in cell.outputs:
        body.append(f"\tassign {output} = {cell.functions[output].verilog()};")

    lines += ["", "\t// Function"] + body
    if timing:
        lines += specify_lines(timing)
    lines += ["", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def compile_check(text, name, source):
    """Stop unless Icarus Verilog compiles TEXT with module NAME on top and says nothing."""
    if shutil.which("iverilog") is None:
        raise VerilogError(f"{source}: iverilog is not on PATH, so the model cannot be checked")
    with tempfile.TemporaryDirectory(prefix="ilex_verilog_") as folder:
        model = Path(folder) / f"{name}.v"
        model.write_text(text)
        result = subprocess.run(
            ["iverilog", "-g2005", "-Wall", "-s", name, "-o", str(Path(folder) / "model.vvp"), str(model)],
            capture_output=True, text=True,
        )
    said = (result.stdout + result.stderr).strip()
    if result.returncode != 0 or said:
        tail = "\n".join(said.splitlines()[-5:])
        raise VerilogError(f"{source}: iverilog refuses the model of {name} (exit code {result.returncode}):\n{tail}")


def write(json_path, out_dir, library=None):
    cell, ports = read_cell(json_path)
    timing = cell_timing(library, cell) if library else None
    text = model_text(cell, ports, json_path, timing)
    compile_check(text, cell.name, json_path)
    out = Path(out_dir) / f"{cell.name}.v"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return cell, out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ilex.verilog",
                                     description="Write Verilog models from the cells' declared functions, "
                                                 "with specify blocks when a typical Liberty is given.")
    parser.add_argument("cells", nargs="+", type=Path, help="JSON files of the netlist step")
    parser.add_argument("--out-dir", required=True, type=Path)
    parser.add_argument("--liberty", type=Path, help="typical Liberty that the specify blocks are taken from")
    args = parser.parse_args(argv)

    # drop stale models so that a failed run leaves nothing behind
    for json_path in args.cells:
        (args.out_dir / f"{json_path.stem}.v").unlink(missing_ok=True)

    library = None
    if args.liberty:
        try:
            library = read_liberty(args.liberty)
        except VerilogError as error:
            print(f"verilog: error: {error}", file=sys.stderr)
            print(f"verilog: none of {len(args.cells)} models written", file=sys.stderr)
            return 1

    failed = 0
    for json_path in args.cells:
        try:
            cell, out = write(json_path, args.out_dir, library)
        except VerilogError as error:
            print(f"verilog: error: {error}", file=sys.stderr)
            failed += 1
            continue
        timed = f" with delays from {library.path}" if library else ""
        print(f"verilog: {cell.name}: {cell.kind} model{timed} written to {out}, iverilog compiles it")
    if failed:
        print(f"verilog: {failed} of {len(args.cells)} models not written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
