"""Switch-level equivalence of the netlists"""
import argparse
import itertools
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ilex import boolean, cdl, names, verilog

GENERATOR = "ilex.equivalence"
SUPPLIES = {"VDD": "1", "VSS": "0"}
MAX_INPUTS = 8
LISTED_ORDERS = 4
# top module and instance of the name check's testbench
TESTBENCH = "names_tb"
INSTANCE = "cell0"
SCOPE = re.compile(r'^S_0x[0-9a-f]+ \.scope module, "(\w+)" "(\w+)"')
SHOWN = {"Z": "Z (floating)", "X": "X"}


class EquivalenceError(RuntimeError):
    pass


@dataclass
class Network:
    source: str
    inputs: list
    outputs: list
    free: list
    devices: list


@dataclass
class Result:
    cell: str
    status: str
    line: str
    details: list = field(default_factory=list)

    @property
    def passed(self):
        return self.status == "pass"


# netlist
def network(subckt, cell, ports, path):
    """The devices of SUBCKT as switches, checked against the cell's ports and pins."""
    signals = [port for port in subckt.ports if port not in SUPPLIES]
    if signals != ports or len(subckt.ports) != len(ports) + len(SUPPLIES):
        raise EquivalenceError(f"{path}: ports {' '.join(subckt.ports)} differ from "
                               f"{' '.join(ports)} and the supplies of {cell.path}")
    if subckt.others:
        kinds = sorted({words[0] for words in subckt.others})
        raise EquivalenceError(f"{path}: {subckt.name} holds elements other than MOS devices ({', '.join(kinds)})")
    if not subckt.devices:
        raise EquivalenceError(f"{path}: {subckt.name} has no devices")
    directions = {pin: "I" for pin in cell.inputs}
    directions.update({pin: "O" for pin in cell.outputs})
    directions.update({pin: "B" for pin in SUPPLIES})
    wrong = [pin for pin, letter in subckt.pininfo.items() if directions[pin] != letter]
    if wrong:
        raise EquivalenceError(f"{path}: *.PININFO gives {', '.join(wrong)} another direction than {cell.path}")

    # bulks carry no current in this model, so only channels and gates count
    fixed = set(SUPPLIES) | set(cell.inputs)
    devices = [(device.kind, device.gate, device.drain, device.source) for device in subckt.devices]
    touched = {net for _, gate, drain, source in devices for net in (gate, drain, source)}
    free = sorted((touched | set(cell.outputs)) - fixed)
    return Network(str(path), list(cell.inputs), list(cell.outputs), free, devices)


def conduction(kind, level):
    """on, off or maybe for a device of KIND whose gate is at LEVEL."""
    if level in "01":
        return "on" if (level == "1") == (kind == "nmos") else "off"
    return "maybe"


class Groups:
    """Union-find over the free nets, each group keeping the levels of the fixed nets it reaches."""

    def __init__(self, nets):
        self.parent = {net: net for net in nets}
        self.levels = {net: set() for net in nets}

    def find(self, net):
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[second] = first
            self.levels[first] |= self.levels.pop(second)

    def reach(self, net, level):
        self.levels[self.find(net)].add(level)

    def of(self, net):
        return self.levels[self.find(net)]


def step(network, fixed, values):
    """New levels of the free nets from the gate levels in VALUES, and the nets that fight."""
    sure = Groups(network.free)
    possible = Groups(network.free)
    for kind, gate, drain, source in network.devices:
        state = conduction(kind, fixed.get(gate) or values[gate])
        if state == "off":
            continue
        ends = [net for net in (drain, source) if net not in fixed]
        levels = [fixed[net] for net in (drain, source) if net in fixed]
        groups = (sure, possible) if state == "on" else (possible,)
        for group in groups:
            if len(ends) == 2:
                group.join(*ends)
            elif len(ends) == 1:
                group.reach(ends[0], levels[0])

    new = {}
    fights = set()
    for net in network.free:
        driven, reachable = sure.of(net), possible.of(net)
        if driven == {"0", "1"}:
            new[net] = "X"
            fights.add(net)
        elif len(reachable) == 1 and driven == reachable:
            new[net] = next(iter(driven))
        elif not reachable:
            new[net] = "Z"
        else:
            new[net] = "X"
    return new, fights


def shorts(network, fixed, values):
    """Fixed nets at different levels that a device joins (on) or may join while its gate is X or Z (maybe)."""
    found = set()
    for kind, gate, drain, source in network.devices:
        if drain in fixed and source in fixed and fixed[drain] != fixed[source]:
            state = conduction(kind, fixed.get(gate) or values[gate])
            if state != "off":
                found.add((*sorted((drain, source)), state))
    return found


def settle(network, vector, rounds=None):
    """Levels of every free net for one input vector, from a fixed point reached from all X."""
    fixed = dict(SUPPLIES)
    fixed.update({pin: str(level) for pin, level in zip(network.inputs, vector)})

    # Every net moves at most once away from X, so the free net count plus one round always suffices.
    limit = len(network.free) + 1 if rounds is None else rounds
    values = {net: "X" for net in network.free}
    for _ in range(limit):
        new, fights = step(network, fixed, values)
        if new == values:
            return values, fights, shorts(network, fixed, values)
        values = new
    shown = " ".join(f"{pin}={level}" for pin, level in zip(network.inputs, vector))
    raise EquivalenceError(f"{network.source}: the nets do not settle within {limit} rounds at {shown}")


def vectors(count):
    """Every input vector, bit i of the index on input i, as boolean.truth_table orders them."""
    return [tuple((index >> bit) & 1 for bit in range(count)) for index in range(1 << count)]


def switch_tables(network, rounds=None):
    """Output levels (0, 1, X, Z) for every vector, with the nets that fight and the shorted pins."""
    tables = {output: [] for output in network.outputs}
    fights, shorted = [], []
    for vector in vectors(len(network.inputs)):
        values, fought, joined = settle(network, vector, rounds)
        for output in network.outputs:
            tables[output].append(values[output])
        fights.append(fought)
        shorted.append(joined)
    return {output: "".join(levels) for output, levels in tables.items()}, fights, shorted


# Verilog model
def parse_simulation(text, cell, log):
    """Output levels of CELL for every vector, from the name check's testbench output."""
    try:
        tables = names.parse_simulation(text, [cell], log)
    except names.NameCheckError as error:
        raise EquivalenceError(str(error)) from None
    return {output: levels.upper() for output, levels in tables[cell.name].items()}


def model_ports(vvp_text, name):
    """Directions, names and widths of the ports of the testbench's instance of NAME, as Icarus compiled them."""
    ports = []
    inside = False
    for line in vvp_text.splitlines():
        match = SCOPE.match(line)
        if match:
            inside = match.groups() == (INSTANCE, name)
            continue
        match = names.PORT.match(line)
        if match and inside:
            ports.append((match.group(1).lower(), match.group(3), match.group(2)))
    return ports


def simulate(cell, ports, model, folder):
    """Output levels of the Verilog MODEL for every vector, simulated in Icarus Verilog."""
    model = Path(model)
    if not model.is_file():
        raise EquivalenceError(f"Verilog model {model} does not exist")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tb.v").write_text(names.write_testbench([cell]))
    command = ["iverilog", "-g2005", "-Wall", "-s", TESTBENCH, "-o", "tb.vvp", str(model.resolve()), "tb.v"]
    try:
        compiled = names.run(command, folder, "iverilog.log")
    except names.NameCheckError as error:
        raise EquivalenceError(f"Verilog model {model} with its testbench: {error}") from None

    # Fail the model on any word from Icarus, because a wrong port width or a missing timescale is only a
    # warning there. The model is named before the testbench, since a timescale carries over into later files.
    said = (compiled.stdout + compiled.stderr).strip()
    if said:
        raise EquivalenceError(f"Verilog model {model}: iverilog warns, see {folder / 'iverilog.log'}:\n{said}")
    wanted = [("output", pin, "1") for pin in cell.outputs] + [("input", pin, "1") for pin in cell.inputs]
    wanted.sort(key=lambda port: ports.index(port[1]))
    found = model_ports((folder / "tb.vvp").read_text(), cell.name)
    if found != wanted:
        shown = ", ".join(f"{direction} {pin}" for direction, pin, _ in found)
        raise EquivalenceError(f"Verilog model {model}: ports ({shown}) differ from {cell.path}")

    try:
        result = names.run(["vvp", "-n", "tb.vvp"], folder, "vvp.log")
    except names.NameCheckError as error:
        raise EquivalenceError(f"Verilog model {model}: {error}") from None
    if result.stderr.strip():
        raise EquivalenceError(f"Verilog model {model}: vvp wrote to stderr, see {folder / 'vvp.log'}")
    return parse_simulation(result.stdout, cell, folder / "vvp.log")


# comparison
def function_tables(cell):
    return {output: "".join(map(str, boolean.truth_table(expr, cell.inputs)))
            for output, expr in cell.functions.items()}


def fitting_orders(tables, wanted, inputs):
    """Input orders under which TABLES compute WANTED, fewest moved pins first, identity left out.

    In an order, CDL pin inputs[i] carries the declared input inputs[order[i]].
    """
    width = len(inputs)
    found = []
    for order in itertools.permutations(range(width)):
        if list(order) == list(range(width)):
            continue
        fits = True
        for index in range(1 << width):
            source = 0
            for bit, position in enumerate(order):
                source |= ((index >> position) & 1) << bit
            if any(tables[output][source] != wanted[output][index] for output in wanted):
                fits = False
                break
        if fits:
            found.append(order)
    found.sort(key=lambda order: (moved(order), [bit for bit, position in enumerate(order) if position != bit]))
    return found


def moved(order):
    return sum(position != bit for bit, position in enumerate(order))


def describe(order, inputs):
    pairs = [(inputs[bit], inputs[position]) for bit, position in enumerate(order) if position != bit]
    if len(pairs) == 2:
        return f"pins {pairs[0][0]} and {pairs[0][1]} are swapped"
    return ", ".join(f"pin {pin} carries {declared}" for pin, declared in pairs)


def diagnosis(tables, wanted, inputs):
    """A phrase naming the least input reorders that make TABLES compute WANTED, or None."""
    orders = fitting_orders(tables, wanted, inputs)
    if not orders:
        return None
    least = [order for order in orders if moved(order) == moved(orders[0])]
    phrases = [describe(order, inputs) for order in least[:LISTED_ORDERS]]
    if len(least) > LISTED_ORDERS:
        phrases.append(f"{len(least) - LISTED_ORDERS} more orders")
    return " or ".join(phrases)


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def level_text(level, fought):
    if level == "X" and fought:
        return "X (fight)"
    return SHOWN.get(level, level)


def compare(cell, switch, fights, shorted, declared, simulated):
    """The report line and detail lines of one evaluated cell."""
    inputs, width = cell.inputs, len(cell.inputs)
    count = 1 << width
    problems, details = [], []

    # per output
    for output in cell.outputs:
        netlist, function, model = switch[output], declared[output], simulated[output]
        against_function = [index for index in range(count) if netlist[index] != function[index]]
        against_model = [index for index in range(count) if netlist[index] != model[index]]
        if against_function:
            problems.append(f"{output} differs from the declared function at {len(against_function)} of {count} vectors")
        if against_model:
            problems.append(f"{output} differs from the Verilog model at {len(against_model)} of {count} vectors")
        fought = sum(level == "X" and output in nets for level, nets in zip(netlist, fights))
        for hits, what in ((netlist.count("Z"), "floats (Z)"), (fought, "fights (X)"),
                           (netlist.count("X") - fought, "is unknown (X)")):
            if hits:
                problems.append(f"{output} {what} at {plural(hits, 'vector')}")
        for index in sorted(set(against_function) | set(against_model)):
            shown = " ".join(f"{pin}={(index >> bit) & 1}" for bit, pin in enumerate(inputs))
            details.append(f"  {shown}: {output} netlist {level_text(netlist[index], output in fights[index])}, "
                           f"function {function[index]}, Verilog {level_text(model[index], False)}")

    # inner nets and pins
    fought = sorted({net for nets in fights for net in nets} - set(cell.outputs))
    if fought:
        problems.append(f"inner nets {', '.join(fought)} fight (X)")
    for state, what in (("on", "shorts"), ("maybe", "may short")):
        for first, second in sorted({(first, second) for joined in shorted for first, second, found in joined
                                     if found == state}):
            hits = sum((first, second, state) in joined for joined in shorted)
            problems.append(f"a device {what} {first} to {second} at {plural(hits, 'vector')}")

    # reorders that would fit
    if switch != declared:
        found = diagnosis(switch, declared, inputs)
        if found:
            problems.append(f"the netlist matches the declared function if {found}")
    if simulated != declared:
        problems.append("the Verilog model differs from the declared function")
        found = diagnosis(simulated, declared, inputs)
        if found:
            problems.append(f"the Verilog model matches the declared function if {found}")

    if problems:
        return Result(cell.name, "fail", f"{cell.name} fail: {'; '.join(problems)}", details)
    verb = "matches" if len(cell.outputs) == 1 else "match"
    return Result(cell.name, "pass", f"{cell.name} pass: {', '.join(cell.outputs)} {verb} the declared function "
                                     f"and the Verilog model at {plural(count, 'vector')}")


def check(name, cdl_dir, cells_dir, verilog_dir, run_dir, rounds=None):
    """Result of one cell, with status pass, fail, not evaluated or error."""
    try:
        cell, ports = verilog.read_cell(Path(cells_dir) / f"{name}.json")
    except verilog.VerilogError as error:
        return Result(name, "error", f"{name} error: {error}")
    if cell.kind != "combinational":
        return Result(name, "not evaluated", f"{name} not combinational, not evaluated ({cell.kind})")
    if len(cell.inputs) > MAX_INPUTS:
        return Result(name, "error", f"{name} error: {len(cell.inputs)} inputs, at most {MAX_INPUTS} are evaluated")
    try:
        path = Path(cdl_dir) / f"{name}.cdl"
        switch, fights, shorted = switch_tables(network(cdl.read(path, name), cell, ports, path), rounds)
        simulated = simulate(cell, ports, Path(verilog_dir) / f"{name}.v", Path(run_dir) / name)
    except (EquivalenceError, cdl.CdlError) as error:
        return Result(name, "error", f"{name} error: {error}")
    return compare(cell, switch, fights, shorted, function_tables(cell), simulated)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ilex.equivalence",
                                     description="Compare each cell's CDL with its declared function and Verilog model.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--cdl-dir", required=True, type=Path)
    parser.add_argument("--cells-dir", required=True, type=Path)
    parser.add_argument("--verilog-dir", required=True, type=Path)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--run-dir", type=Path, help="folder for the testbenches, next to the report unless given")
    args = parser.parse_args(argv)

    # drop a stale report so that a failed run never leaves a pass behind
    args.out.unlink(missing_ok=True)
    run_dir = args.run_dir or args.out.parent / "run"
    lines = [f"# generated by {GENERATOR}: switch-level CDL against the declared function and the Verilog model"]
    results = []
    for name in args.cells:
        result = check(name, args.cdl_dir, args.cells_dir, args.verilog_dir, run_dir)
        results.append(result)
        print(result.line, file=sys.stderr if result.status == "error" else sys.stdout)
        lines += [result.line] + result.details

    passed = sum(result.passed for result in results)
    summary = f"{passed} of {len(results)} cells match both references"
    lines.append(summary)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(lines) + "\n")
    print(f"{summary}, report in {args.out}")
    if any(result.status == "error" for result in results):
        return 2
    return 0 if passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
