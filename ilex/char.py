"""Characterisation of the extracted cells"""
import argparse
import itertools
import json
import re
import sys
import time
import traceback
from concurrent.futures import as_completed
from dataclasses import dataclass, field
from pathlib import Path

from ilex import cdl, lef, liberty, names, spice

GENERATOR = "ilex.char"
SUPPLIES = ("VDD", "VSS")
# simulator settings of the sign-off's arcs decks, so that both simulate the same way
SIMULATOR = {"method": "gear", "reltol": "1e-3", "chgtol": "1e-16", "trtol": "0.15", "abstol": "1.2e-09"}


def options_line(**changes):
    return ".option klu " + " ".join(f"{key}={value}" for key, value in {**SIMULATOR, **changes}.items())


OPTIONS = options_line()
START = 0.05e-9
STEPS = 200
TMAXDIV = 20
# An output is settled within 1 % of VDD of its resting level at the end of the window, and a level within
# 1 % of a rail is logic. A tighter bound waits on sub-threshold tails of several nanoseconds at 125 C.
SETTLE = 0.01
LEVEL = 0.01
WINDOWS = 4
FIRST_WINDOW = 0.1e-9
WINDOW_PER_FARAD = 12e3
PROBES = "corners and centre"


class CharError(RuntimeError):
    pass


@dataclass
class Job:
    cell: str
    corner: str
    group: str
    kind: str
    weight: float = 1.0
    detail: dict = field(default_factory=dict)

    @property
    def name(self):
        return f"{self.cell}/{self.corner}/{self.group}"


# cell and netlist

def read_cell(cells_dir, name):
    try:
        return names.read_cell(Path(cells_dir) / f"{name}.json")
    except names.NameCheckError as error:
        raise CharError(str(error)) from None


def extracted_ports(path, name):
    """Ports of subcircuit NAME in an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{name}: extracted netlist {spice.shown(path)} does not exist; run signoff extract")
    found = re.findall(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", path.read_text(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise CharError(f"{name}: {spice.shown(path)} holds {len(found)} subcircuits named {name}, not one")
    return found[0].split()


def check_ports(name, extracted, cdl_path):
    """Stop when the extracted netlist's ports differ from the CDL's, in names or in order."""
    try:
        schematic = cdl.read(cdl_path, name)
    except cdl.CdlError as error:
        raise CharError(f"{name}: {error}") from None
    ports = extracted_ports(extracted, name)
    if ports != schematic.ports:
        raise CharError(f"{name}: the extracted ports {' '.join(ports)} differ from the CDL's {' '.join(schematic.ports)}")
    return schematic


def net(port):
    return port.lower()


def deck(cell, schematic, corner, netlist, title, extra=(), options=OPTIONS):
    """The cell with one PWL source on every input and one load on every output."""
    lines = [f"* {title}", spice.header(corner), f'.include "{Path(netlist).resolve()}"']
    nets = {port: net(port) for port in schematic.ports}
    lines.append(f"* Xdut by port: {' '.join(f'{port}={nets[port]}' for port in schematic.ports)}")
    lines.append(spice.instance(schematic, nets))
    lines += ["Vvdd vdd 0 {vdd}", "Vvss vss 0 0"]
    for pin in cell.inputs:
        lines.append(f"V{net(pin)} {net(pin)} 0 pwl(0 0 1 0)")
    for pin in cell.outputs:
        lines.append(f"Cload_{net(pin)} {net(pin)} 0 1f")
    lines += list(extra) + [options, ".end"]
    return "\n".join(lines) + "\n"


# arcs of a combinational cell

@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    states: list


def arcs(cell):
    """Each input-to-output arc with the side states that sensitise it."""
    found = []
    for output in cell.outputs:
        function = cell.functions[output]
        for pin in cell.inputs:
            others = [other for other in cell.inputs if other != pin]
            states, senses = [], set()
            for values in itertools.product((0, 1), repeat=len(others)):
                state = dict(zip(others, values))
                low = function.evaluate({**state, pin: 0})
                high = function.evaluate({**state, pin: 1})
                if low != high:
                    states.append(state)
                    senses.add("positive_unate" if high > low else "negative_unate")
            if not states:
                continue
            if len(senses) != 1:
                raise CharError(f"{cell.name}: arc {pin} to {output} is not unate, which the characteriser does not handle")
            found.append(Arc(pin, output, senses.pop(), states))
    return found


def state_text(state):
    return " ".join(f"{pin}={value}" for pin, value in state.items()) or "no side inputs"


def slowest(results):
    """Index of the result with the largest delay; RESULTS are dicts with 'delay'."""
    if not results:
        raise CharError("no results to pick the slowest from")
    best = 0
    for index, result in enumerate(results):
        if result["delay"] > results[best]["delay"]:
            best = index
    return best


# one transition

class Bench:
    """A session on one cell at one corner."""

    def __init__(self, session, cell, corner, conventions, label):
        self.session = session
        self.cell = cell
        self.corner = corner
        self.conventions = conventions
        self.label = label
        self.runs = 0
        self.currents = {}

    @property
    def vdd(self):
        return self.corner.vdd

    def level(self, name):
        return self.conventions.fraction(name) * self.vdd

    def pwl(self, pin, points):
        values = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
        return f"alter @v{net(pin)}[pwl] = [ {values} ]"

    def steady(self, pin, value):
        return self.pwl(pin, [(0, value * self.vdd), (1, value * self.vdd)])

    def ramp(self, pin, rising, slew, start=START):
        """Straight ramp whose 20 % to 80 % time is SLEW (s)."""
        low = self.conventions.fraction("slew_lower_threshold_pct_rise")
        high = self.conventions.fraction("slew_upper_threshold_pct_rise")
        full = slew / (high - low)
        first, last = (0.0, self.vdd) if rising else (self.vdd, 0.0)
        return self.pwl(pin, [(0, first), (start, first), (start + full, last), (1, last)]), start + full

    def operating(self, inputs):
        """Power (W) drawn from VDD and the output levels (V) at the operating point with INPUTS {pin: 0 or 1},
        kept for the session."""
        key = tuple(sorted(inputs.items()))
        if key not in self.currents:
            lines = [self.steady(pin, value) for pin, value in inputs.items()]
            lines += ["op", "let current = i(vvdd)", "print current"]
            outputs = {output: f"level_{net(output)}" for output in self.cell.outputs}
            for output, name in outputs.items():
                lines += [f"let {name} = v({net(output)})", f"print {name}"]
            values = self.session.command(lines + ["destroy all"], ["current"] + list(outputs.values()))
            self.currents[key] = (-self.vdd * values["current"], {output: values[name] for output, name in outputs.items()})
        return self.currents[key]

    def edge(self, pin, rising, output, output_rising, state, slew, load, window, where):
        """Delay, slew, energy and input charge of one input edge, the window grown until the output settles."""
        direction = "rise" if rising else "fall"
        out_direction = "rise" if output_rising else "fall"
        middle_in = self.level(f"input_threshold_pct_{direction}")
        middle_out = self.level(f"output_threshold_pct_{out_direction}")
        low = self.level(f"slew_lower_threshold_pct_{out_direction}")
        high = self.level(f"slew_upper_threshold_pct_{out_direction}")
        first, second = (low, high) if output_rising else (high, low)
        # settle on the output's level at the operating point after the edge, which leakage holds a little
        # off the rail at the hot corner
        before, after = {**state, pin: int(not rising)}, {**state, pin: int(rising)}
        target = self.operating(after)[1][output]
        rail = self.vdd if output_rising else 0.0
        if abs(target - (self.vdd - rail)) <= LEVEL * self.vdd:
            raise CharError(f"{where}: side state {state_text(state)} does not sensitise the arc, the output rests "
                            f"at {target:.4g} V after the edge as before it")
        if abs(target - rail) > LEVEL * self.vdd:
            raise CharError(f"{where}: the output rests at {target:.4g} V after the edge, more than {LEVEL:.0%} of "
                            f"VDD from its rail")

        for _ in range(WINDOWS):
            ramp, end = self.ramp(pin, rising, slew)
            stop = end + window
            # read the end values just inside the window, where ngspice still interpolates
            last = stop * (1 - 1e-4)
            lines = [ramp] + [self.steady(other, value) for other, value in state.items()]
            lines += [f"alter cload_{net(output)} = {load:.6g}",
                      f"tran {stop / STEPS:.6g} {stop:.6g} 0 {stop / TMAXDIV:.6g}",
                      f"meas tran delay trig v({net(pin)}) val={middle_in:.6g} {direction}=1 "
                      f"targ v({net(output)}) val={middle_out:.6g} {out_direction}=1",
                      f"meas tran slew trig v({net(output)}) val={first:.6g} {out_direction}=1 "
                      f"targ v({net(output)}) val={second:.6g} {out_direction}=1",
                      f"meas tran final find v({net(output)}) at={last:.6g}",
                      f"meas tran supply integ i(vvdd) from=0 to={stop:.6g}",
                      f"meas tran drive integ i(v{net(pin)}) from=0 to={stop:.6g}",
                      "destroy all"]
            values = self.session.command(lines, ["delay", "slew", "final", "supply", "drive"],
                                          may_fail=("delay", "slew"))
            self.runs += 1
            settled = abs(values["final"] - target) <= SETTLE * self.vdd
            if settled and values["delay"] is not None and values["slew"] is not None:
                break
            window *= 2
        else:
            if abs(values["final"] - target) > (1 - LEVEL) * self.vdd:
                raise CharError(f"{where}: the output does not switch within {WINDOWS} windows "
                                f"(last {stop * 1e9:.3g} ns)")
            raise CharError(f"{where}: the output does not settle within {WINDOWS} windows "
                            f"(last {stop * 1e9:.3g} ns, {values['final']:.4g} V at its end)")

        # Take off the mean leakage of the states before and after the edge, from their operating points,
        # because the current at the end of the window still holds the tail of the edge.
        leakage = (self.operating(before)[0] + self.operating(after)[0]) / 2
        energy = -self.vdd * values["supply"] - leakage * stop
        if output_rising:
            energy -= load * self.vdd ** 2
        return {"delay": values["delay"], "slew": values["slew"], "energy": energy,
                "charge": abs(values["drive"]), "window": stop - end}


def first_window(load):
    return FIRST_WINDOW + WINDOW_PER_FARAD * load


def next_window(done, slew_index, load_index, load):
    """A window from the nearest point done: three times its delay plus slew, scaled up to this load."""
    if not done:
        return first_window(load)
    nearest = min(done, key=lambda point: (abs(point[0] - slew_index) + abs(point[1] - load_index)))
    result, near_load = done[nearest]
    out = result["delay"] + result["slew"]
    return max(FIRST_WINDOW, 3 * out * max(1.0, load / near_load))


def table_points(conventions):
    return [(i, j) for i in range(len(conventions.slews)) for j in range(len(conventions.loads))]


def probe_points(conventions):
    last_slew, last_load = len(conventions.slews) - 1, len(conventions.loads) - 1
    return [(0, 0), (0, last_load), (last_slew, 0), (last_slew, last_load), (last_slew // 2, last_load // 2)]


def direction(bench, arc, rising, progress):
    """Tables of one arc and input edge: every side state at the probe points, the full table for each
    state slowest at any probe, and at each point the slowest of those."""
    conventions = bench.conventions
    output_rising = rising == (arc.sense == "positive_unate")
    edge_name = "rise" if rising else "fall"
    done = [dict() for _ in arc.states]

    def run(index, point):
        if point in done[index]:
            return done[index][point][0]
        slew, load = conventions.slews[point[0]] * 1e-9, conventions.loads[point[1]] * 1e-12
        where = (f"{bench.cell.name} at {bench.corner.name}, {arc.pin} {edge_name} to {arc.output}, "
                 f"{state_text(arc.states[index])}, slew {slew * 1e9:g} ns, load {load * 1e12:g} pF")
        window = next_window(done[index], point[0], point[1], load)
        result = bench.edge(arc.pin, rising, arc.output, output_rising, arc.states[index], slew, load, window, where)
        done[index][point] = (result, load)
        return result

    kept = {0}
    if len(arc.states) > 1:
        kept = set()
        for point in probe_points(conventions):
            results = [run(index, point) for index in range(len(arc.states))]
            kept.add(slowest(results))
    kept = sorted(kept)
    table = {}
    for point in table_points(conventions):
        results = [run(index, point) for index in kept]
        pick = slowest(results)
        table[point] = dict(results[pick], state=kept[pick])
    progress(f"{arc.pin} {edge_name}: {len(arc.states)} side states, {len(kept)} in full")
    return {"output_rising": output_rising, "table": table,
            "states": [arc.states[index] for index in kept]}


def grid(table, conventions, key, scale):
    return [[table[(i, j)][key] * scale for j in range(len(conventions.loads))] for i in range(len(conventions.slews))]


def characterise_pin(bench, arc, progress):
    """Both edges of one arc and the pin's capacitance, as plain numbers in Liberty units."""
    conventions = bench.conventions
    result = {"pin": arc.pin, "output": arc.output, "sense": arc.sense}
    capacitance = {}
    for rising in (True, False):
        found = direction(bench, arc, rising, progress)
        edge = "rise" if found["output_rising"] else "fall"
        table = found["table"]
        result[f"cell_{edge}"] = grid(table, conventions, "delay", 1e9)
        result[f"{edge}_transition"] = grid(table, conventions, "slew", 1e9)
        result[f"{edge}_power"] = grid(table, conventions, "energy", 1e12)
        result[f"{edge}_states"] = found["states"]
        # charge over swing at the table's second slew and load, in the slowest state there
        capacitance["rise" if rising else "fall"] = table[(1, 1)]["charge"] / bench.vdd * 1e12
    result["capacitance"] = capacitance
    return result


def supply_power(bench, state, probes=()):
    """Power (pW) from every source at the operating point of STATE (VDD and each input held high), and the
    voltages of the nodes PROBES there."""
    lines = [bench.steady(pin, value) for pin, value in state.items()] + ["op"]
    sources = ["vdd"] + [net(pin) for pin in state]
    printed = [f"current_{source}" for source in sources]
    for source, name in zip(sources, printed):
        lines += [f"let {name} = i(v{source})", f"print {name}"]
    for number, node in enumerate(probes):
        lines += [f"let probe_{number} = v({node})", f"print probe_{number}"]
    values = bench.session.command(lines + ["destroy all"], printed + [f"probe_{number}" for number in range(len(probes))])
    levels = [bench.vdd] + [value * bench.vdd for value in state.values()]
    power = -sum(level * values[name] for level, name in zip(levels, printed)) * 1e12
    return power, {node: values[f"probe_{number}"] for number, node in enumerate(probes)}


def leakage(bench, progress):
    """Power from all sources in every input state (pW)."""
    found = []
    for values in itertools.product((0, 1), repeat=len(bench.cell.inputs)):
        state = dict(zip(bench.cell.inputs, values))
        found.append({"state": state, "value": supply_power(bench, state)[0]})
    progress(f"leakage: {len(found)} states")
    return found


# jobs

def plan(cell, corner_name):
    if cell.kind == "combinational":
        jobs = [Job(cell.name, corner_name, f"pin_{arc.pin}_{arc.output}", "arc", weight=len(arc.states),
                    detail={"pin": arc.pin, "output": arc.output}) for arc in arcs(cell)]
        return jobs + [Job(cell.name, corner_name, "leakage", "leakage", weight=0.1)]
    if cell.kind == "flipflop":
        from ilex import flipflop
        return flipflop.plan(cell, corner_name)
    raise CharError(f"{cell.name}: kind {cell.kind} is not characterised")


def run_job(job, context):
    """One session for JOB; its result or its error, never an exception."""
    started = time.time()
    folder = Path(context["run_dir"]) / job.corner / job.cell / job.group
    messages = []

    def progress(text):
        line = f"char: {job.name}: {text}"
        messages.append(line)
        print(line, flush=True)

    try:
        cell = read_cell(context["cells_dir"], job.cell)
        netlist = Path(context["extracted_dir"]) / f"{job.cell}.spice"
        schematic = check_ports(job.cell, netlist, Path(context["cdl_dir"]) / f"{job.cell}.cdl")
        corner = spice.corner(job.corner, context["limits"])
        extra, options = (), OPTIONS
        if cell.kind == "flipflop":
            from ilex import flipflop
            extra = flipflop.deck_lines(Path(context["cells_dir"]) / f"{job.cell}.json")
            options = flipflop.options(job)
        text = deck(cell, schematic, corner, netlist, f"{GENERATOR} {job.name}", extra, options)
        with spice.Session(folder, text) as session:
            bench = Bench(session, cell, corner, context["conventions"], job.name)
            if job.kind == "arc":
                chosen = [arc for arc in arcs(cell) if (arc.pin, arc.output) == (job.detail["pin"], job.detail["output"])]
                result = characterise_pin(bench, chosen[0], progress)
            elif job.kind == "leakage":
                result = {"leakage": leakage(bench, progress)}
            else:
                from ilex import flipflop
                result = flipflop.run(job, bench, progress)
        return {"job": job.name, "cell": job.cell, "corner": job.corner, "group": job.group, "kind": job.kind,
                "result": result, "runs": bench.runs, "seconds": round(time.time() - started, 1)}
    except (CharError, spice.SpiceError, liberty.LibertyError) as error:
        return {"job": job.name, "cell": job.cell, "corner": job.corner, "group": job.group, "error": str(error)}
    except Exception:
        return {"job": job.name, "cell": job.cell, "corner": job.corner, "group": job.group,
                "error": "crash:\n" + traceback.format_exc()}


# Liberty cell groups

def area(lef_path, name):
    """Width times height of the cell's SIZE line in its LEF (um2)."""
    try:
        width, height = lef.macro_size(lef_path, name)
    except lef.LefError as error:
        raise CharError(f"{name}: LEF {error}") from None
    return width * height


def when(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


def leakage_groups(writer, states):
    values = [entry["value"] for entry in states]
    writer.attribute("cell_leakage_power", f"{sum(values) / len(values):.6g}")
    for entry in states:
        writer.open("leakage_power ()")
        writer.attribute("value", f"{entry['value']:.6g}")
        writer.attribute("when", f'"{when(entry["state"])}"')
        writer.close()


def input_pin(writer, pin, capacitance, conventions, extra=()):
    writer.open(f"pin ({pin})")
    writer.attribute("direction", "input")
    for name, value in extra:
        writer.attribute(name, value)
    writer.attribute("capacitance", f"{(capacitance['rise'] + capacitance['fall']) / 2:.6g}")
    writer.attribute("rise_capacitance", f"{capacitance['rise']:.6g}")
    writer.attribute("fall_capacitance", f"{capacitance['fall']:.6g}")
    writer.attribute("max_transition", f"{conventions.max_transition:g}")


def delay_tables(writer, result, conventions):
    delay = conventions.templates["delay"]
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        writer.table(name, delay, result[name])


def power_tables(writer, result, conventions):
    power = conventions.templates["power"]
    for name in ("rise_power", "fall_power"):
        writer.table(name, power, result[name])


def combinational_text(cell, results, cell_area, conventions):
    writer = liberty.Writer()
    writer.open(f"cell ({cell.name})")
    writer.attribute("area", f"{cell_area:.6g}")
    leakage_groups(writer, results["leakage"]["leakage"])
    pins = [results[group] for group in sorted(results) if group.startswith("pin_")]
    for output in cell.outputs:
        writer.open(f"pin ({output})")
        writer.attribute("direction", "output")
        writer.attribute("function", f'"{cell.functions[output].text()}"')
        writer.attribute("min_capacitance", f"{conventions.loads[0]:g}")
        writer.attribute("max_capacitance", f"{conventions.loads[-1]:g}")
        for result in pins:
            if result["output"] != output:
                continue
            writer.open("timing ()")
            writer.attribute("related_pin", f'"{result["pin"]}"')
            writer.attribute("timing_sense", result["sense"])
            writer.attribute("timing_type", "combinational")
            delay_tables(writer, result, conventions)
            writer.close()
        for result in pins:
            if result["output"] != output:
                continue
            writer.open("internal_power ()")
            writer.attribute("related_pin", f'"{result["pin"]}"')
            power_tables(writer, result, conventions)
            writer.close()
        writer.close()
    for pin in cell.inputs:
        found = [result["capacitance"] for result in pins if result["pin"] == pin]
        if not found:
            raise CharError(f"{cell.name}: input {pin} reaches no output")
        capacitance = {edge: max(entry[edge] for entry in found) for edge in ("rise", "fall")}
        input_pin(writer, pin, capacitance, conventions)
        writer.close()
    writer.close()
    return writer.text()


def cell_text(cell, results, cell_area, conventions):
    if cell.kind == "combinational":
        return combinational_text(cell, results, cell_area, conventions)
    from ilex import flipflop
    return flipflop.cell_text(cell, results, cell_area, conventions)


# the whole stage

def library_name(corner):
    return f"ilex_{corner}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ilex.char",
                                     description="Characterise extracted cells and write one Liberty per corner.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--cells-dir", type=Path, default=Path("build/cells"))
    parser.add_argument("--extracted-dir", type=Path, default=Path("build/extracted"))
    parser.add_argument("--cdl-dir", type=Path, default=Path("build/cdl"))
    parser.add_argument("--lef-dir", type=Path, default=Path("build/lef"))
    parser.add_argument("--limits", type=Path, default=spice.LIMITS)
    parser.add_argument("--out-dir", type=Path, default=Path("build/lib"))
    parser.add_argument("--run-dir", type=Path, default=Path("build/char"))
    parser.add_argument("--corner", action="append", help="one corner of the limits (default: every corner)")
    parser.add_argument("--workers", type=int, help="at most this many sessions at once")
    args = parser.parse_args(argv)
    started = time.time()

    try:
        conventions = liberty.conventions()
        corners = [corner.name for corner in spice.corners(args.limits)]
    except (liberty.LibertyError, spice.SpiceError) as error:
        print(f"char: error: {error}", file=sys.stderr)
        return 1
    chosen = args.corner or corners
    unknown = [name for name in chosen if name not in corners]
    if unknown:
        print(f"char: error: no corner {', '.join(unknown)} in {args.limits}", file=sys.stderr)
        return 1

    # plan each cell at each corner; a cell that cannot be planned fails alone
    failures = {}
    jobs = []
    cells = {}
    for name in args.cells:
        try:
            cells[name] = read_cell(args.cells_dir, name)
            for corner in chosen:
                jobs += plan(cells[name], corner)
        except CharError as error:
            for corner in chosen:
                failures[(name, corner)] = [str(error)]
    jobs.sort(key=lambda job: -job.weight)
    context = {"run_dir": args.run_dir, "cells_dir": args.cells_dir, "extracted_dir": args.extracted_dir,
               "cdl_dir": args.cdl_dir, "limits": args.limits, "conventions": conventions}
    workers = spice.workers(args.workers)
    print(f"char: {len(jobs)} sessions of {len(cells)} cells at {len(chosen)} corners on {workers} workers", flush=True)

    # sessions side by side
    results = {}
    finished = 0
    with spice.pool(args.workers) as executor:
        pending = [executor.submit(run_job, job, context) for job in jobs]
        for future in as_completed(pending):
            outcome = future.result()
            finished += 1
            key = (outcome["cell"], outcome["corner"])
            if "error" in outcome:
                failures.setdefault(key, []).append(f"{outcome['group']}: {outcome['error']}")
                print(f"char: {outcome['job']}: FAILED: {outcome['error'].splitlines()[0]}", flush=True)
            else:
                results.setdefault(key, {})[outcome["group"]] = outcome["result"]
                print(f"char: {outcome['job']}: done, {outcome['runs']} transients in {outcome['seconds']} s "
                      f"({finished} of {len(jobs)} sessions, {time.time() - started:.0f} s)", flush=True)

    # one library per corner from the cells that finished
    args.out_dir.mkdir(parents=True, exist_ok=True)
    for corner_name in chosen:
        corner = spice.corner(corner_name, args.limits)
        texts = []
        for name in args.cells:
            key = (name, corner_name)
            if key in failures:
                continue
            try:
                cell_area = area(args.lef_dir / f"{name}.lef", name)
                texts.append(cell_text(cells[name], results[key], cell_area, conventions))
                (args.run_dir / corner_name / name).mkdir(parents=True, exist_ok=True)
                (args.run_dir / corner_name / name / "results.json").write_text(
                    json.dumps(results[key], indent=1, sort_keys=True) + "\n")
            except (CharError, liberty.LibertyError, KeyError) as error:
                failures[key] = [f"writing its Liberty: {error}"]
        path = args.out_dir / f"{library_name(corner_name)}.lib"
        path.write_text(liberty.library_text(library_name(corner_name), corner, conventions, texts,
                                             spice.shown(args.extracted_dir)))
        print(f"char: {spice.shown(path)}: {len(texts)} of {len(args.cells)} cells", flush=True)

    lines = [f"# Written by {GENERATOR}: cells left out of the corner libraries, with their errors"]
    for (name, corner_name), errors in sorted(failures.items()):
        for error in errors:
            lines.append(f"{name} {corner_name}: {error}")
    if not failures:
        lines.append("# none")
    (args.out_dir / "failed.txt").write_text("\n".join(lines) + "\n")
    print(f"char: {len(failures)} cell and corner pairs failed, see {spice.shown(args.out_dir / 'failed.txt')}; "
          f"{time.time() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
