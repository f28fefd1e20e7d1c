"""Characterisation of the flip-flop"""
import json

from ilex import liberty
from ilex.char import (LEVEL, OPTIONS, START, WINDOWS, CharError, Job, delay_tables, input_pin, leakage_groups,
                       options_line, power_tables, supply_power)

# clock-to-Q growth that bounds setup and hold, and the agreement of the redundant nodes after capture
GROWTH = 1.10
AGREE = 0.10
FAST = 0.0186e-9
GAP = 0.1e-9
# D settles this long before the clock edge where it counts as early
EARLY = 0.5e-9
# searches: a bracket grown by doubling steps, then halved to the resolution, each within its count
RESOLUTION = 2e-12
FIRST_STEP = 0.01e-9
BRACKET_COUNT = 10
BISECT_COUNT = 12
LONG = 2.0e-9
SEARCHES = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
# The searches only judge a capture or a pulse at a 10 % growth and a 2 ps step, so they run with a looser
# truncation error than the sign-off's. In a trial at the typical corner this took a third less time and
# moved each value by no more than 1.3 ps.
SEARCH_OPTIONS = options_line(trtol="1")
# Level of each hold node while the cell stores 1 (hb and hbr are the complements of h and hr). Every
# operating point starts from these nodesets. With CLK low, x and xb follow D, but the stack nodes of the
# clocked C-elements that drive x and xr keep what the last CLK-high phase left, and an operating point
# sets them by leakage instead. So the setup, hold and pulse-width runs first write the old value with a
# CLK pulse, as the cell sees it in use.
STORES_ONE = {"h": 1, "hr": 1, "hb": 0, "hbr": 0}
# nodes that a pulse must leave as a long pulse leaves them
WRITTEN = ("h", "hr", "hb", "hbr")


def deck_lines(cell_json):
    """The stored value as a parameter and the nodesets that select it."""
    labels = json.loads(cell_json.read_text()).get("labels", [])
    missing = sorted(set(STORES_ONE) - set(labels))
    if missing:
        raise CharError(f"{cell_json}: no labelled node {', '.join(missing)} to set the stored value on")
    sets = " ".join(f"v(xdut.{node})={{{'old' if one else '(1-old)'}*vdd}}" for node, one in STORES_ONE.items())
    return [".param old=0", f".nodeset {sets} v(q)={{old*vdd}}"]


def plan(cell, corner):
    if cell.storage is None or cell.storage[0] != "ff":
        raise CharError(f"{cell.name}: a flip-flop needs an ff group")
    names_of(cell)
    jobs = [Job(cell.name, corner, "clock_to_q", "clock_to_q", weight=60)]
    jobs += [Job(cell.name, corner, name, "search", weight=80) for name in SEARCHES]
    jobs += [Job(cell.name, corner, f"width_{level}", "width", weight=40) for level in ("high", "low")]
    jobs += [Job(cell.name, corner, "passive", "passive", weight=20)]
    return jobs


def options(job):
    return SEARCH_OPTIONS if job.kind in ("search", "width") else OPTIONS


def names_of(cell):
    _, expressions = cell.storage
    clock, data = expressions["clocked_on"], expressions["next_state"]
    if clock.op != "var" or data.op != "var":
        raise CharError(f"{cell.name}: only a plain clock pin and a plain data pin are characterised")
    if len(cell.outputs) != 1 or cell.functions[cell.outputs[0]].text() != "IQ" or cell.outputs[0] != "Q":
        raise CharError(f"{cell.name}: only one output Q = IQ is characterised")
    return clock.args[0], data.args[0]


def ramp(bench, slew):
    low = bench.conventions.fraction("slew_lower_threshold_pct_rise")
    high = bench.conventions.fraction("slew_upper_threshold_pct_rise")
    return slew / (high - low)


class Sequence:
    """Edges of every input, written as PWL lists."""

    def __init__(self, bench, levels):
        self.bench = bench
        self.points = {pin: [(0.0, level * bench.vdd)] for pin, level in levels.items()}

    def edge(self, pin, start, slew, rising):
        points = self.points[pin]
        if start < points[-1][0] - 1e-15:
            raise CharError(f"{self.bench.label}: edges of {pin} overlap at {start * 1e9:.4g} ns")
        new = self.bench.vdd if rising else 0.0
        end = start + ramp(self.bench, slew)
        if start > points[-1][0] + 1e-15:
            points.append((start, points[-1][1]))
        points.append((end, new))
        return end

    def lines(self):
        return [self.bench.pwl(pin, points + [(1.0, points[-1][1])]) for pin, points in self.points.items()]


class Flop:
    def __init__(self, bench, cell):
        self.bench = bench
        self.clock, self.data = names_of(cell)
        self.output = cell.outputs[0]
        self.clock_net, self.data_net, self.q = (name.lower() for name in (self.clock, self.data, self.output))
        self.vdd = bench.vdd
        self.middle = bench.level("input_threshold_pct_rise")
        self.stored = None
        self.references = {}

    def store(self, value):
        """Let the operating point start from VALUE stored."""
        if self.stored != value:
            self.bench.session.command([f"alterparam old={value}", "reset"])
            self.stored = value

    def start(self, old, clock=0):
        self.store(old)
        return Sequence(self.bench, {self.clock: clock, self.data: old})

    def cycle(self, old, slew, clock=0):
        """OLD written by a CLK pulse with D at OLD, and the time from which D may move: LONG after the pulse
        ends, or LONG after its rising edge where CLOCK is 1 and CLK stays high."""
        # Keep CLK low for LONG before D moves. In a trial at 18.6 ps, letting D move 0.1 ns after the fall
        # lengthened setup by another 1 to 10 ps, and the table holds setup after a settled CLK-low phase.
        sequence = self.start(old)
        rise_end = sequence.edge(self.clock, START, slew, True)
        if clock:
            return sequence, rise_end + LONG
        fall_end = sequence.edge(self.clock, rise_end + LONG, slew, False)
        return sequence, fall_end + LONG

    def run(self, sequence, load, stop, measures, names, may_fail=()):
        lines = sequence.lines() + [f"alter cload_{self.q} = {load:.6g}",
                                    f"tran {stop / 200:.6g} {stop:.6g} 0 {stop / 20:.6g}"]
        values = self.bench.session.command(lines + measures + ["destroy all"], names, may_fail)
        self.bench.runs += 1
        return values

    def clock_to_q(self, rising, td, name="cq", clock_edge="rise"):
        edge = "rise" if rising else "fall"
        return (f"meas tran {name} trig v({self.clock_net}) val={self.middle:.6g} {clock_edge}=1 td={td:.6g} "
                f"targ v({self.q}) val={self.middle:.6g} {edge}=1 td={td:.6g}")

    def find(self, node, at, name):
        return f"meas tran {name} find v({node}) at={at:.6g}"

    def check_old(self, value, old):
        if abs(value - old * self.vdd) > LEVEL * self.vdd:
            raise CharError(f"{self.bench.label}: Q starts at {value:.4g} V, not at the stored {old}")

    # capture with D at a given offset from the clock edge

    def capture(self, kind, new, clock_slew, data_slew, offset, load, window):
        """One capture of NEW: D settles OFFSET before the edge (setup) or leaves NEW OFFSET after it (hold).
        Clock-to-Q, whether Q settled, and x = xr and h = hr after capture."""
        old = 1 - new
        sequence, ready = self.cycle(old, clock_slew)
        clock_ramp, data_ramp = ramp(self.bench, clock_slew), ramp(self.bench, data_slew)
        if kind == "setup":
            middle = max(ready + offset + data_ramp / 2, ready + clock_ramp / 2)
            sequence.edge(self.data, middle - offset - data_ramp / 2, data_slew, bool(new))
            last_edge = middle - offset + data_ramp / 2
        else:
            data_end = sequence.edge(self.data, ready, FAST, bool(new))
            middle = max(data_end + EARLY + clock_ramp / 2, data_end + EARLY - offset + data_ramp / 2)
            sequence.edge(self.data, middle + offset - data_ramp / 2, data_slew, bool(old))
            last_edge = middle + offset + data_ramp / 2
        clock_start = middle - clock_ramp / 2
        clock_end = sequence.edge(self.clock, clock_start, clock_slew, True)
        stop = max(clock_end, last_edge) + window
        last = stop * (1 - 1e-4)
        measures = [self.clock_to_q(bool(new), clock_start), self.find(self.q, clock_start * 0.999, "before"),
                    self.find(self.q, last, "final")]
        measures += [self.find(f"xdut.{node}", last, node) for node in ("x", "xr", "h", "hr")]
        values = self.run(sequence, load, stop, measures, ["cq", "before", "final", "x", "xr", "h", "hr"],
                          may_fail=("cq",))
        self.check_old(values["before"], old)
        settled = abs(values["final"] - new * self.vdd) <= LEVEL * self.vdd
        agree = (abs(values["x"] - values["xr"]) <= AGREE * self.vdd
                 and abs(values["h"] - values["hr"]) <= AGREE * self.vdd)
        return {"cq": values["cq"], "settled": settled, "agree": agree}

    def reference(self, new, clock_slew, load):
        """Clock-to-Q with D settled early; the window grows until Q settles."""
        key = (new, clock_slew, load)
        if key not in self.references:
            window = 0.5e-9
            for _ in range(WINDOWS):
                found = self.capture("setup", new, clock_slew, FAST, LONG, load, window)
                if found["cq"] is not None and found["settled"] and found["agree"]:
                    break
                window *= 2
            else:
                raise CharError(f"{self.bench.label}: with D settled early Q does not settle at clock slew "
                                f"{clock_slew * 1e9:g} ns within {WINDOWS} windows")
            self.references[key] = (found["cq"], window)
        return self.references[key]


def search(passes, guess, where):
    """Least value at which PASSES holds, to RESOLUTION: a bracket by doubling steps from GUESS, then halving."""
    step = FIRST_STEP
    low = high = None
    value = guess
    for _ in range(BRACKET_COUNT):
        if passes(value):
            high = value
            if low is not None:
                break
            value -= step
        else:
            low = value
            if high is not None:
                break
            value += step
        step *= 2
    if low is None or high is None:
        raise CharError(f"{where}: no bracket of a failing and a passing value within {BRACKET_COUNT} runs")
    for _ in range(BISECT_COUNT):
        if high - low <= RESOLUTION:
            return high
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    if high - low <= RESOLUTION:
        return high
    raise CharError(f"{where}: the search does not close to {RESOLUTION * 1e12:g} ps within {BISECT_COUNT} halvings "
                    f"({low * 1e12:.4g} to {high * 1e12:.4g} ps)")


def captured(found, reference, rule="growth"):
    """Whether one capture passes: Q settles at the new value, and under the growth rule also within GROWTH of
    the clock-to-Q with D settled early, with x = xr and h = hr after capture."""
    if found["cq"] is None or not found["settled"]:
        return False
    if rule == "capture":
        return True
    return found["agree"] and found["cq"] <= GROWTH * reference


def constraint_point(flop, kind, new, clock_slew, data_slew, guess, where, rule="growth"):
    """Least setup or hold (s) at one pair of slews (s)."""
    load = flop.bench.conventions.loads[0] * 1e-12
    reference, window = flop.reference(new, clock_slew, load)

    def passes(offset):
        return captured(flop.capture(kind, new, clock_slew, data_slew, offset, load, window), reference, rule)

    return search(passes, guess, where)


def constraint_table(flop, name, progress):
    """Setup or hold of one D edge at every point of the constraint template."""
    kind, edge = name.split("_")
    data_rising = edge == "rise"
    # the D edge of a hold search leaves the captured value, so that value is the opposite one
    new = int(data_rising) if kind == "setup" else int(not data_rising)
    conventions = flop.bench.conventions
    slews = conventions.constraint_slews
    table = []
    above = None
    for data_slew in slews:
        row = []
        for clock_index, clock_slew in enumerate(slews):
            where = f"{flop.bench.label}, D slew {data_slew:g} ns, CLK slew {clock_slew:g} ns"
            # start from the row above, moved as its left neighbour moved
            if above and row:
                guess = above[clock_index] + row[-1] - above[clock_index - 1]
            elif above:
                guess = above[clock_index]
            else:
                guess = row[-1] if row else 0.0
            row.append(constraint_point(flop, kind, new, clock_slew * 1e-9, data_slew * 1e-9, guess, where))
        above = row
        table.append([value * 1e9 for value in row])
        progress(f"{name}: D slew {data_slew:g} ns done")
    return {"table": table, "load": conventions.loads[0], "growth": GROWTH}


def clock_to_q_table(flop, progress):
    """Q rise and fall after the clock edge at every slew and load, with energy."""
    conventions = flop.bench.conventions
    vdd = flop.vdd
    low, high = (flop.bench.level(f"slew_{side}_threshold_pct_rise") for side in ("lower", "upper"))
    result = {}
    for new in (1, 0):
        edge = "rise" if new else "fall"
        first, second = (low, high) if new else (high, low)
        tables = {name: [] for name in ("delay", "slew", "energy")}
        for slew in conventions.slews:
            rows = {name: [] for name in tables}
            window = 0.3e-9
            for load in conventions.loads:
                slew_s, load_f = slew * 1e-9, load * 1e-12
                window = max(window, 0.3e-9 + 6e3 * load_f)
                for _ in range(WINDOWS):
                    sequence = flop.start(1 - new)
                    data_end = sequence.edge(flop.data, START, FAST, bool(new))
                    clock_start = data_end + EARLY
                    clock_end = sequence.edge(flop.clock, clock_start, slew_s, True)
                    stop = clock_end + window
                    last = stop * (1 - 1e-4)
                    measures = [flop.clock_to_q(bool(new), clock_start, "delay"),
                                f"meas tran slew trig v({flop.q}) val={first:.6g} {edge}=1 td={clock_start:.6g} "
                                f"targ v({flop.q}) val={second:.6g} {edge}=1 td={clock_start:.6g}",
                                flop.find(flop.q, clock_start * 0.999, "before"), flop.find(flop.q, last, "final"),
                                f"meas tran charge integ i(vvdd) from={clock_start:.6g} to={last:.6g}",
                                f"meas tran leak_before find i(vvdd) at={clock_start:.6g}",
                                f"meas tran leak_after find i(vvdd) at={last:.6g}"]
                    values = flop.run(sequence, load_f, stop, measures,
                                      ["delay", "slew", "before", "final", "charge", "leak_before", "leak_after"],
                                      may_fail=("delay", "slew"))
                    flop.check_old(values["before"], 1 - new)
                    if abs(values["final"] - new * vdd) <= LEVEL * vdd and values["slew"] is not None:
                        break
                    window *= 2
                else:
                    raise CharError(f"{flop.bench.label}, CLK slew {slew:g} ns, load {load:g} pF: Q does not "
                                    f"settle within {WINDOWS} windows")
                leakage = -vdd * (values["leak_before"] + values["leak_after"]) / 2
                energy = -vdd * values["charge"] - leakage * (last - clock_start)
                if new:
                    energy -= load_f * vdd ** 2
                rows["delay"].append(values["delay"] * 1e9)
                rows["slew"].append(values["slew"] * 1e9)
                rows["energy"].append(energy * 1e12)
            for name in tables:
                tables[name].append(rows[name])
        result[f"cell_{edge}"] = tables["delay"]
        result[f"{edge}_transition"] = tables["slew"]
        result[f"{edge}_power"] = tables["energy"]
        progress(f"clock to Q {edge} done")
    return result


def pulse(flop, level, new, slew, width):
    """Levels of Q and the hold nodes after one CLK pulse of WIDTH (s, at 50 %) that should store NEW, and of hb
    and hbr where a high pulse ends."""
    load = flop.bench.conventions.loads[0] * 1e-12
    clock_ramp = ramp(flop.bench, slew)
    measures = []
    if level == "high":
        sequence, ready = flop.cycle(1 - new, slew)
        data_end = sequence.edge(flop.data, ready, FAST, bool(new))
        start = data_end + EARLY
        sequence.edge(flop.clock, start, slew, True)
        end = sequence.edge(flop.clock, start + width, slew, False)
        # T2 and T3 close as CLK falls, so the hold stage must be written by then
        falls = start + width + clock_ramp / 2
        measures = [flop.find(f"xdut.{node}", falls, f"{node}_falls") for node in ("hb", "hbr")]
    else:
        # D moves while CLK is high, so only the low pulse can take it in
        sequence, ready = flop.cycle(1 - new, slew, clock=1)
        data_end = sequence.edge(flop.data, ready, FAST, bool(new))
        start = data_end + GAP
        sequence.edge(flop.clock, start, slew, False)
        end = sequence.edge(flop.clock, start + width, slew, True)
    stop = end + LONG
    last = stop * (1 - 1e-4)
    measures += [flop.find(f"xdut.{node}", last, node) for node in WRITTEN] + [flop.find(flop.q, last, "q")]
    names = [measure.split()[2] for measure in measures]
    return flop.run(sequence, load, stop, measures, names)


def written(found, reference, vdd, rule="hold"):
    """Whether a pulse left Q as the long pulse REFERENCE did, and under the hold rule also h, hr, hb and hbr,
    with hb and hbr already written where a high pulse ends."""
    nodes = ["q"]
    if rule == "hold":
        nodes += list(WRITTEN)
        early = [node for node in ("hb", "hbr") if f"{node}_falls" in found]
        if any(abs(found[f"{node}_falls"] - reference[node]) > AGREE * vdd for node in early):
            return False
    return all(abs(found[node] - reference[node]) <= AGREE * vdd for node in nodes)


def width_point(flop, level, new, slew, guess, where, rule="hold"):
    """Least CLK high or low width (s) at one slew (s) that stores NEW."""
    clock_ramp = ramp(flop.bench, slew)
    reference = pulse(flop, level, new, slew, LONG + clock_ramp)
    if abs(reference["q"] - new * flop.vdd) > LEVEL * flop.vdd:
        raise CharError(f"{where}: a {LONG * 1e9:g} ns pulse does not store {new}")

    def passes(width):
        # a pulse narrower than its ramp never reaches the rail, so it is no pulse of this slew
        if width < clock_ramp:
            return False
        return written(pulse(flop, level, new, slew, width), reference, flop.vdd, rule)

    if passes(clock_ramp):
        return clock_ramp
    return search(passes, max(guess, clock_ramp), where)


def width_table(flop, level, progress):
    """Least CLK high or low width with both data values, at every slew of the template."""
    conventions = flop.bench.conventions
    values = []
    guess = 0.1e-9
    for slew in conventions.templates["width"].indices[0]:
        widest = 0.0
        for new in (1, 0):
            where = f"{flop.bench.label}, CLK slew {slew:g} ns, storing {new}"
            widest = max(widest, width_point(flop, level, new, slew * 1e-9, guess, where))
        guess = widest
        values.append(widest * 1e9)
        progress(f"CLK {level} width: slew {slew:g} ns done")
    return {"values": values, "load": conventions.loads[0]}


def passive(flop, progress):
    """Leakage in every state, CLK energy and capacitance with D steady, D energy and capacitance with CLK low."""
    conventions = flop.bench.conventions
    vdd = flop.vdd
    load = conventions.loads[0] * 1e-12
    result = {"leakage": [], "clock": {}, "data": {}}

    # leakage at the operating point of each stored value, CLK and D
    for stored in (0, 1):
        for clock_level in (0, 1):
            for data in (0, 1):
                flop.store(stored)
                state = {flop.clock: clock_level, flop.data: data}
                power, level = supply_power(flop.bench, state, probes=(flop.q,))
                if abs(level[flop.q] - stored * vdd) > LEVEL * vdd:
                    raise CharError(f"{flop.bench.label}: Q does not hold {stored} with CLK={clock_level} D={data}")
                result["leakage"].append({"state": dict(state, **{flop.output: stored}), "value": power})

    def two_edges(sequence, pin, slew_s, names_prefix=""):
        rise_start = START
        rise_end = sequence.edge(pin, rise_start, slew_s, True)
        fall_start = rise_end + LONG / 2
        fall_end = sequence.edge(pin, fall_start, slew_s, False)
        stop = fall_end + LONG / 2
        last = stop * (1 - 1e-4)
        net = pin.lower()
        measures = [f"meas tran rise_charge integ i(vvdd) from={rise_start:.6g} to={fall_start:.6g}",
                    f"meas tran fall_charge integ i(vvdd) from={fall_start:.6g} to={last:.6g}",
                    f"meas tran rise_drive integ i(v{net}) from={rise_start:.6g} to={fall_start:.6g}",
                    f"meas tran fall_drive integ i(v{net}) from={fall_start:.6g} to={last:.6g}",
                    f"meas tran leak_start find i(vvdd) at={rise_start:.6g}",
                    f"meas tran leak_high find i(vvdd) at={fall_start:.6g}",
                    f"meas tran leak_low find i(vvdd) at={last:.6g}", flop.find(flop.q, last, "final")]
        values = flop.run(sequence, load, stop, measures, ["rise_charge", "fall_charge", "rise_drive", "fall_drive",
                                                           "leak_start", "leak_high", "leak_low", "final"])
        rise_leak = -vdd * (values["leak_start"] + values["leak_high"]) / 2
        fall_leak = -vdd * (values["leak_high"] + values["leak_low"]) / 2
        rise = (-vdd * values["rise_charge"] - rise_leak * (fall_start - rise_start)) * 1e12
        fall = (-vdd * values["fall_charge"] - fall_leak * (last - fall_start)) * 1e12
        charges = {"rise": abs(values["rise_drive"]) / vdd * 1e12, "fall": abs(values["fall_drive"]) / vdd * 1e12}
        return rise, fall, charges, values["final"]

    passive_slews = conventions.templates["passive"].indices[0]
    # CLK edges that change nothing, each stored value
    for stored in (0, 1):
        entry = {"rise_power": [], "fall_power": []}
        for index, slew in enumerate(passive_slews):
            rise, fall, charges, final = two_edges(flop.start(stored), flop.clock, slew * 1e-9)
            if abs(final - stored * vdd) > LEVEL * vdd:
                raise CharError(f"{flop.bench.label}: a clock pulse with D steady at {stored} moves Q")
            entry["rise_power"].append(rise)
            entry["fall_power"].append(fall)
            if index == 1:
                entry["capacitance"] = charges
        result["clock"][stored] = entry

    # D edges with CLK low, where the master follows D
    entry = {"rise_power": [], "fall_power": []}
    for index, slew in enumerate(passive_slews):
        rise, fall, charges, _ = two_edges(flop.start(0), flop.data, slew * 1e-9)
        entry["rise_power"].append(rise)
        entry["fall_power"].append(fall)
        if index == 1:
            entry["capacitance"] = charges
    result["data"] = entry
    progress("leakage, CLK and D energy and capacitance done")
    return result


def run(job, bench, progress):
    flop = Flop(bench, bench.cell)
    if job.kind == "clock_to_q":
        return clock_to_q_table(flop, progress)
    if job.kind == "search":
        return constraint_table(flop, job.group, progress)
    if job.kind == "width":
        return width_table(flop, job.group.split("_")[1], progress)
    if job.kind == "passive":
        return passive(flop, progress)
    raise CharError(f"{job.name}: unknown kind {job.kind}")


# Liberty

def cell_text(cell, results, cell_area, conventions):
    clock, data = names_of(cell)
    output = cell.outputs[0]
    writer = liberty.Writer()
    writer.open(f"cell ({cell.name})")
    writer.attribute("area", f"{cell_area:.6g}")
    passive_result = results["passive"]
    leakage_groups(writer, passive_result["leakage"])
    writer.open("ff (IQ, IQN)")
    writer.attribute("clocked_on", f'"{clock}"')
    writer.attribute("next_state", f'"{data}"')
    writer.close()

    writer.open(f"pin ({output})")
    writer.attribute("direction", "output")
    writer.attribute("function", '"IQ"')
    writer.attribute("min_capacitance", f"{conventions.loads[0]:g}")
    writer.attribute("max_capacitance", f"{conventions.loads[-1]:g}")
    writer.open("timing ()")
    writer.attribute("related_pin", f'"{clock}"')
    writer.attribute("timing_sense", "non_unate")
    writer.attribute("timing_type", "rising_edge")
    delay_tables(writer, results["clock_to_q"], conventions)
    writer.close()
    writer.open("internal_power ()")
    writer.attribute("related_pin", f'"{clock}"')
    power_tables(writer, results["clock_to_q"], conventions)
    writer.close()
    writer.close()

    clock_result = passive_result["clock"]
    capacitance = {edge: max(clock_result[stored]["capacitance"][edge] for stored in clock_result)
                   for edge in ("rise", "fall")}
    input_pin(writer, clock, capacitance, conventions, extra=[("clock", "true")])
    writer.open("timing ()")
    writer.attribute("related_pin", f'"{clock}"')
    writer.attribute("timing_type", "min_pulse_width")
    width = conventions.templates["width"]
    writer.table("rise_constraint", width, results["width_high"]["values"])
    writer.table("fall_constraint", width, results["width_low"]["values"])
    writer.close()
    passive_template = conventions.templates["passive"]
    for stored in sorted(clock_result):
        writer.open("internal_power ()")
        condition = f"{data}&{output}" if int(stored) else f"!{data}&!{output}"
        writer.attribute("when", f'"{condition}"')
        writer.table("rise_power", passive_template, clock_result[stored]["rise_power"])
        writer.table("fall_power", passive_template, clock_result[stored]["fall_power"])
        writer.close()
    writer.close()

    data_result = passive_result["data"]
    input_pin(writer, data, data_result["capacitance"], conventions, extra=[("nextstate_type", "data")])
    constraint = conventions.templates["constraint"]
    for kind in ("setup", "hold"):
        writer.open("timing ()")
        writer.attribute("related_pin", f'"{clock}"')
        writer.attribute("timing_type", f"{kind}_rising")
        writer.table("rise_constraint", constraint, results[f"{kind}_rise"]["table"])
        writer.table("fall_constraint", constraint, results[f"{kind}_fall"]["table"])
        writer.close()
    writer.open("internal_power ()")
    writer.table("rise_power", passive_template, data_result["rise_power"])
    writer.table("fall_power", passive_template, data_result["fall_power"])
    writer.close()
    writer.close()
    writer.close()
    return writer.text()
