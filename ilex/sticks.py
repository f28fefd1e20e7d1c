"""Stick diagrams of cells"""
import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import networkx as nx

from ilex import cdl
from ilex.route import NMOS, PMOS, ROWS, Grid, InputError, RouteError, Router, read_frame, read_rules

SUPPLIES = {"VSS": NMOS, "VDD": PMOS}

# search limits, by count
BEAM = 120
WIDENINGS = 8
# tracks kept free of crossing nets for stubs and gate contacts
SPARE_TRACKS = 3

# clashes this close (in lanes) count as one place to widen, and a round widens at most this many places
CLUSTER_LANES = 3
WIDEN_PER_ROUND = 3

# cells that may close nets with Metal2 straps, which their LEF declares as obstructions
METAL2_CELLS = ("ilex_dfsei_1",)


class SticksError(RuntimeError):
    pass


@dataclass
class Finger:
    name: str
    row: str
    gate: str
    source: str
    drain: str
    width: int
    length: int


@dataclass
class Unit:
    """Devices that sit in adjacent columns: one PMOS and one NMOS chain of fingers, either may be absent."""
    name: str
    chains: dict   # row -> list of Finger, in chain order

    @property
    def columns(self):
        return max(len(chain) for chain in self.chains.values())

    def ends(self, row, flip):
        """Left and right diffusion nets of ROW's chain, or None when the row is empty."""
        chain = self.chains.get(row)
        if not chain:
            return None
        left, right = chain[0].source, chain[-1].drain
        return (right, left) if flip else (left, right)


# devices

def fingers(subckt, grid):
    """Every device split into fingers that fit its row, as (device, [Finger])."""
    if subckt.others:
        raise SticksError(f"{subckt.name}: only MOS devices can be drawn, found {subckt.others[0][0]}")
    out = []
    for device in subckt.devices:
        row = PMOS if device.kind == "pmos" else NMOS
        length = gate_length(subckt, device, grid)
        if device.bulk != ("VDD" if row == PMOS else "VSS"):
            raise SticksError(f"{subckt.name}: device {device.name} has bulk {device.bulk}")
        total = round(device.w * 1000)
        count = max(device.ng, math.ceil(total / grid.max_width(row)))
        width = total / count
        step = grid.step
        if abs(width / step - round(width / step)) > 1e-6:
            raise SticksError(f"{subckt.name}: device {device.name} of w={device.w} um does not split into "
                              f"{count} fingers on the {step} nm grid")
        for copy in range(device.m):
            chain = []
            for index in range(count):
                source, drain = (device.source, device.drain) if index % 2 == 0 else (device.drain, device.source)
                suffix = "" if count == 1 and device.m == 1 else f".{copy}.{index}"
                chain.append(Finger(device.name + suffix, row, device.gate, source, drain, int(round(width)), length))
            out.append((device, chain))
    return out


def gate_length(subckt, device, grid):
    """DEVICE's gate length in nm, between the kit's least and the longest that the lanes hold."""
    least, longest, step = grid.rules["Gat_a"], grid.longest_gate, grid.step
    length = device.l * 1000
    if abs(length - round(length)) > 1e-6 or round(length) % step:
        problem = f"off the {step} nm grid"
    elif round(length) < least:
        problem = f"shorter than the kit's least gate length {least / 1000:g} um"
    elif round(length) > longest:
        problem = f"longer than the {longest / 1000:g} um that fits the lane grid"
    else:
        return int(round(length))
    raise SticksError(f"{subckt.name}: device {device.name} has l={device.l:g} um, {problem} (lengths from "
                      f"{least / 1000:g} um to {longest / 1000:g} um in steps of {step} nm are drawn)")


def pair(chains):
    """Units of a PMOS and an NMOS chain: transmission gates, then shared gates, then shared diffusion."""
    pmos = [item for item in chains if item[1][0].row == PMOS]
    nmos = [item for item in chains if item[1][0].row == NMOS]
    units = []
    taken = set()

    def diffusion(device):
        return {device.source, device.drain}

    def match(test):
        for upper, upper_chain in pmos:
            for lower, lower_chain in nmos:
                if upper.name in taken or lower.name in taken:
                    continue
                if test(upper, lower, upper_chain, lower_chain):
                    taken.update((upper.name, lower.name))
                    units.append(Unit(f"{upper.name}/{lower.name}", {PMOS: upper_chain, NMOS: lower_chain}))

    # transmission gates
    match(lambda upper, lower, upper_chain, lower_chain: upper.gate != lower.gate
          and diffusion(upper) == diffusion(lower) and len(upper_chain) == len(lower_chain))
    # shared gate with a shared signal net first
    match(lambda upper, lower, upper_chain, lower_chain: upper.gate == lower.gate
          and diffusion(upper) & diffusion(lower) - set(SUPPLIES))
    match(lambda upper, lower, upper_chain, lower_chain: upper.gate == lower.gate)
    # left-overs that share a signal net become split columns
    match(lambda upper, lower, upper_chain, lower_chain: diffusion(upper) & diffusion(lower) - set(SUPPLIES)
          and len(upper_chain) == len(lower_chain))

    for device, chain in pmos + nmos:
        if device.name not in taken:
            taken.add(device.name)
            units.append(Unit(device.name, {chain[0].row: chain}))
    return units


# ordering

def trails_bound(units, row):
    """Fewest diffusion trails that cover ROW's devices (each component needs max(1, odd/2))."""
    graph = nx.MultiGraph()
    for unit in units:
        for finger in unit.chains.get(row, []):
            graph.add_edge(finger.source, finger.drain)
    total = 0
    for component in nx.connected_components(graph):
        odd = sum(1 for node in component if graph.degree(node) % 2)
        total += max(1, odd // 2)
    return total


def order(units, weigh_cut=False):
    """Order and flips of UNITS with the fewest gaps, then the narrowest cut, then the fewest breaks.

    A beam search: every step extends the kept partial orders by one unit and keeps the best BEAM of
    them. The cut at a column boundary counts the nets that run across it. With WEIGH_CUT the widest
    cut comes first, because a cut wider than the tracks cannot be routed at any width.
    """
    count = len(units)
    totals = {}
    for unit in units:
        for net in unit_nets(unit):
            totals[net] = totals.get(net, 0) + 1
    variants = []
    for index, unit in enumerate(units):
        for flips in ((False, False), (True, False), (False, True), (True, True)):
            flip = dict(zip(ROWS, flips))
            if any(not unit.chains.get(row) and flip[row] for row in ROWS):
                continue
            nets = [net for net in unit_nets(unit) if totals[net] > 1]
            variants.append((index, flips, {row: unit.ends(row, flip[row]) for row in ROWS}, nets))

    def rank(state):
        gaps, breaks, widest, total = state[0]
        head = (widest, gaps) if weigh_cut else (gaps, widest)
        return head + (breaks, -continuations(state, variants, cache), total, state[1])

    # a state holds its counts, sequence, used units, right-hand nets, rows of its last unit and placed nets
    beam = [((0, 0, 0, 0), (), frozenset(), (None, None), (), {})]
    cache = {}
    steps = 0
    for depth in range(count):
        grown = {}
        for (gaps, breaks, widest, total), sequence, used, right, last_rows, placed in beam:
            for index, flips, ends, nets in variants:
                if index in used:
                    continue
                steps += 1
                gap = 0
                new_breaks = 0
                new_right = list(right)
                for position, row in enumerate(ROWS):
                    if ends[row] is None:
                        continue
                    if right[position] is not None and right[position] != ends[row][0]:
                        new_breaks += 1
                        if row in last_rows:
                            gap = 1
                    new_right[position] = ends[row][1]
                new_placed = dict(placed)
                for net in nets:
                    new_placed[net] = new_placed.get(net, 0) + 1
                cut = sum(1 for net, done in new_placed.items() if done < totals[net])
                state = ((gaps + gap, breaks + new_breaks, max(widest, cut), total + cut),
                         sequence + ((index, flips),), used | {index}, tuple(new_right),
                         tuple(row for row in ROWS if ends[row]), new_placed)
                signature = (state[2], state[3])
                if signature not in grown or rank(state) < rank(grown[signature]):
                    grown[signature] = state
        beam = sorted(grown.values(), key=rank)[:BEAM]
    (gaps, breaks, widest, total), sequence = beam[0][:2]
    return list(sequence), {"gaps": gaps, "breaks": breaks, "widest_cut": widest, "summed_cut": total}, steps


def unit_nets(unit):
    nets = set()
    for chain in unit.chains.values():
        for finger in chain:
            nets |= {finger.gate, finger.source, finger.drain}
    return sorted(nets - set(SUPPLIES))


def continuations(state, variants, cache):
    """Units left that could follow STATE without a gap."""
    used, right = state[2], state[3]
    if right not in cache:
        cache[right] = {index for index, flips, ends, nets in variants
                        if all(ends[row] is None or right[position] is None or right[position] == ends[row][0]
                               for position, row in enumerate(ROWS))}
    return len(cache[right] - used)


# lanes and the router's plan

def columns_of(units, sequence):
    """Columns in order: per row the finger (with its left and right nets) or None, and the gaps."""
    columns = []
    previous = None
    for index, flips in sequence:
        unit = units[index]
        flip = dict(zip(ROWS, flips))
        gap = False
        if previous is not None:
            for row in ROWS:
                ends = unit.ends(row, flip[row])
                before = previous.get(row)
                if ends is not None and before is not None and before["right"] != ends[0]:
                    gap = True
        for position in range(unit.columns):
            column = {"unit": unit.name, "gap_before": gap and position == 0}
            for row in ROWS:
                chain = unit.chains.get(row, [])
                if flip[row]:
                    chain = list(reversed(chain))
                if position < len(chain):
                    finger = chain[position]
                    left, right = (finger.drain, finger.source) if flip[row] else (finger.source, finger.drain)
                    column[row] = {"device": finger.name, "gate": finger.gate, "left": left, "right": right,
                                   "width": finger.width, "length": finger.length}
                else:
                    column[row] = None
            columns.append(column)
            previous = {row: column[row] for row in ROWS}
    return columns


def lanes_of(columns, widened):
    """Gate lane of every column and the lane count; WIDENED maps a column to empty lane pairs before it."""
    lane = 0
    for index, column in enumerate(columns):
        pairs = widened.get(index, 0) + (1 if column["gap_before"] else 0)
        lane += 2 * pairs
        column["lane"] = lane + 1
        lane += 2
    return lane + 1 + 2 * widened.get(len(columns), 0)


def plan_of(grid, subckt, columns, lanes, labels):
    """Gates, activ, diffusion lanes and the terminals of every net, on the grid."""
    r = grid.rules
    offset = grid.offset(lanes)
    x = lambda lane: grid.lane_x(lane, offset)
    gates, activ, diff_lanes, diff_nets = [], [], [], []
    terminals = {}

    def add(net, terminal):
        terminals.setdefault(net, []).append(terminal)

    for row in ROWS:
        # net and span of every diffusion lane of the row
        lane_net, lane_spans = {}, {}
        for column in columns:
            finger = column[row]
            if finger is None:
                continue
            split = all(column[side] for side in ROWS) and column[PMOS]["gate"] != column[NMOS]["gate"]
            span = grid.gate_span(row, finger["width"], split)
            finger["span"] = list(span)
            g = column["lane"]
            for lane, net in ((g - 1, finger["left"]), (g + 1, finger["right"])):
                if lane in lane_net and lane_net[lane] != net:
                    raise SticksError(f"lane {lane} of the {row} row holds {lane_net[lane]} and {net}")
                lane_net[lane] = net
                lane_spans.setdefault(lane, []).append(span)
            start, end = grid.activ_edges(x(g), finger["length"])
            activ.append((start, span[0], end, span[1]))
            left, right = grid.gate_edges(x(g), finger["length"])
            rect = (left, span[0] - r["Gat_c"], right, span[1] + r["Gat_c"])
            gates.append((finger["gate"], rect))
            nodes = [(g, j) for j, y in enumerate(grid.tracks)
                     if rect[1] <= y - r["Gat_a"] // 2 and y + r["Gat_a"] // 2 <= rect[3]]
            add(finger["gate"], {"kind": "gate", "name": f"{finger['device']}.g", "nodes": nodes,
                                 "row": row, "split": split})

        # Keep only the height that both gates of a lane share. Gates of no common height meet in a narrow
        # bar instead, which keeps the gate contacts beside the lane clear of it.
        lane_span = {}
        for lane, spans in lane_spans.items():
            shared = (max(low for low, _ in spans), min(high for _, high in spans))
            if shared[1] - shared[0] >= r["Act_a"]:
                lane_span[lane] = shared
            else:
                union = (min(low for low, _ in spans), max(high for _, high in spans))
                lane_span[lane] = union
                activ.append((x(lane) - grid.bar_half, union[0], x(lane) + grid.bar_half, union[1]))

        # bridge equal nets across empty gate lanes where their gates share some height
        groups = []
        for lane in sorted(lane_net):
            if groups and lane_net[groups[-1][-1]] == lane_net[lane] and not any(
                    column["lane"] in range(groups[-1][-1] + 1, lane) and column[row] is not None
                    for column in columns):
                low = max(lane_span[groups[-1][-1]][0], lane_span[lane][0])
                high = min(lane_span[groups[-1][-1]][1], lane_span[lane][1])
                if high - low >= r["Act_a"]:
                    groups[-1].append(lane)
                    continue
            groups.append([lane])
        for group in groups:
            net = lane_net[group[0]]
            if len(group) > 1:
                low = max(lane_span[lane][0] for lane in group)
                high = min(lane_span[lane][1] for lane in group)
                activ.append((x(group[0]), low, x(group[-1]), high))
                for lane in range(group[0] + 2, group[-1], 2):
                    lane_span[lane] = (low, high)
                    lane_net[lane] = net
                group = list(range(group[0], group[-1] + 1, 2))
            for lane in group:
                low, high = lane_span[lane]
                diff_lanes.append((lane, row, [low, high]))
                diff_nets.append((lane, row, net))
            add(net, {"kind": "diff", "name": f"{row}.{group[0]}", "row": row, "lanes": group})

    # which nets to route, with their rails, pins and labels
    nets = {}
    ports = [port for port in subckt.ports]
    for net, items in sorted(terminals.items()):
        items = sorted(items, key=lambda t: (t["kind"] != "gate", t["name"]))
        if net in SUPPLIES:
            items = [{"kind": "rail", "name": net, "side": net}] + [t for t in items if t["kind"] == "diff"]
        elif net in ports:
            items = items + [{"kind": "pin", "name": f"{net}.pin"}]
        elif net in labels:
            if not any(t["kind"] == "diff" for t in items):
                items = items + [{"kind": "label", "name": f"{net}.label"}]
        if len(items) >= 2:
            nets[net] = items
    missing = [port for port in ports if port not in terminals]
    if missing:
        raise SticksError(f"{subckt.name}: port {', '.join(missing)} reaches no device")
    return {"lanes": lanes, "gates": gates, "activ": activ, "diff_lanes": diff_lanes,
            "diff_nets": diff_nets, "nets": nets, "metal2": subckt.name in METAL2_CELLS}


def route_order(nets):
    supplies = [net for net in ("VSS", "VDD") if net in nets]
    others = sorted((net for net in nets if net not in SUPPLIES), key=lambda n: (-len(nets[n]), n))
    return supplies + others


def widen_at(columns, conflicts):
    """Column boundaries where an empty lane pair relieves the clashing elements: one per cluster of clashes."""
    lanes = sorted({key[1] for key in conflicts})
    clusters = []
    for lane in lanes:
        if clusters and lane - clusters[-1][-1] <= CLUSTER_LANES:
            clusters[-1].append(lane)
        else:
            clusters.append([lane])
    clusters.sort(key=lambda cluster: (-len(cluster), cluster[0]))
    boundaries = []
    for cluster in clusters[:WIDEN_PER_ROUND]:
        middle = cluster[len(cluster) // 2]
        index = min(range(len(columns) + 1),
                    key=lambda k: (abs((columns[k]["lane"] - 1 if k < len(columns) else columns[-1]["lane"] + 1)
                                       - middle), k))
        if index not in boundaries:
            boundaries.append(index)
    return boundaries


def splits_for_contacts(subckt, plan, router, columns):
    """Column boundaries where a diffusion that no contact fits on is shared by two fingers.

    A long gate leaves no room for a contact beside it outside its own activ, so the diffusion that a narrow
    long finger shares with another finger may have none. An empty lane pair at the boundary moves the two
    gates apart, and the diffusion is bridged across it.
    """
    splits = []
    for net, terminals in sorted(plan["nets"].items()):
        for terminal in terminals:
            if terminal["kind"] != "diff" or router.accesses(terminal, net):
                continue
            row = terminal["row"]
            shared = [index for index in range(1, len(columns))
                      if columns[index - 1][row] and columns[index][row]
                      and columns[index - 1]["lane"] + 1 == columns[index]["lane"] - 1 in terminal["lanes"]]
            if not shared:
                raise SticksError(f"{subckt.name}: no contact fits on the {row} diffusion of {net} at lane "
                                  f"{', '.join(map(str, terminal['lanes']))}, beside its long gates")
            splits += [index for index in shared if index not in splits]
    return sorted(splits)


def build(subckt, grid, labels=()):
    """Sticks of SUBCKT: columns in order, and every net routed on the grid."""
    units = pair(fingers(subckt, grid))
    # take the fewest gaps unless that order crosses more nets than the tracks can carry
    sequence, counts, steps = order(units)
    if counts["widest_cut"] > len(grid.tracks) - SPARE_TRACKS:
        sequence, counts, more = order(units, weigh_cut=True)
        steps += more
    columns = columns_of(units, sequence)

    # route, widening where the nets clash
    widened = {}
    attempts = []
    conflicts = set()
    for attempt in range(WIDENINGS + 1):
        lanes = lanes_of(columns, widened)
        plan = plan_of(grid, subckt, columns, lanes, set(labels))
        router = Router(grid, plan)
        splits = splits_for_contacts(subckt, plan, router, columns)
        if splits:
            attempts.append({"lanes": lanes, "rounds": 0, "clean": False, "split": splits})
            print(f"ilex.sticks: {subckt.name} with {lanes} lanes: no contact fits on a shared diffusion, "
                  f"splitting it before column {', '.join(map(str, splits))}", file=sys.stderr)
            for index in splits:
                widened[index] = widened.get(index, 0) + 1
            continue
        done = router.run(route_order(plan["nets"]))
        attempts.append({"lanes": lanes, "rounds": router.iterations, "clean": done})
        print(f"ilex.sticks: {subckt.name} with {lanes} lanes: "
              f"{'routed' if done else 'clashes'} after {router.iterations} rounds", file=sys.stderr)
        if done:
            break
        conflicts = router.last_conflicts
        for index in widen_at(columns, conflicts):
            widened[index] = widened.get(index, 0) + 1
    else:
        raise RouteError(f"{subckt.name}: routing still clashes after {WIDENINGS} widenings "
                         f"(elements {sorted(conflicts)[:6]})")

    pairs = list(zip(columns, columns[1:]))
    return {
        "cell": subckt.name,
        "generator": "ilex.sticks",
        "ports": list(subckt.ports),
        "labels": sorted(set(labels)),
        "grid": grid.describe(lanes),
        "columns": columns,
        "cut": {"widest": counts["widest_cut"], "summed": counts["summed_cut"]},
        "breaks": {"gaps": counts["gaps"], "total": counts["breaks"],
                   PMOS: sum(1 for left, right in pairs if breaks_between(left, right, PMOS)),
                   NMOS: sum(1 for left, right in pairs if breaks_between(left, right, NMOS))},
        "trail_bounds": {row: trails_bound(units, row) for row in ROWS},
        "order_steps": steps,
        "routing": attempts,
        "plan": {name: plan[name] for name in ("gates", "activ", "diff_lanes", "diff_nets", "metal2")},
        "routes": {net: sorted(list(element) for element in router.routes[net]) for net in sorted(router.routes)},
    }


def breaks_between(left, right, row):
    a, b = left[row], right[row]
    return a is not None and b is not None and a["right"] != b["left"]


def text(sticks, least=None):
    """A review print of the columns and routes; gates longer than LEAST (nm) show their length."""
    lines = [f"{sticks['cell']}: {len(sticks['columns'])} columns, {sticks['grid']['lanes']} lanes, "
             f"width {sticks['grid']['width'] / 1000:.2f} um, gaps {sticks['breaks']['gaps']}, "
             f"breaks pmos {sticks['breaks']['pmos']} nmos {sticks['breaks']['nmos']}"]
    for row in (PMOS, NMOS):
        cells = []
        for column in sticks["columns"]:
            finger = column[row]
            mark = "| " if column["gap_before"] else ""
            if finger is None:
                cells.append(mark + "-")
            else:
                cells.append(f"{mark}{finger['left']} [{finger['gate']}] {finger['right']}")
        lines.append(f"{row}: " + "  ".join(cells))
    for column in sticks["columns"]:
        split = column[PMOS] and column[NMOS] and column[PMOS]["gate"] != column[NMOS]["gate"]
        names = [column[row]["device"] + (f" (l {column[row]['length'] / 1000:g} um)"
                                          if least is not None and column[row]["length"] > least else "")
                 for row in ROWS if column[row]]
        lines.append(f"  lane {column['lane']:3d}: {' '.join(names)}{'  split gate' if split else ''}")
    for net, keys in sticks["routes"].items():
        counts = {}
        for key in keys:
            counts[key[0]] = counts.get(key[0], 0) + 1
        summary = ", ".join(f"{kind} {count}" for kind, count in sorted(counts.items()))
        lines.append(f"  route {net}: {summary}")
    return "\n".join(lines) + "\n"


def cell_labels(cdl_path, explicit):
    """Inner nets to label: from the cell JSON beside build/cdl, if there is one."""
    if explicit:
        path = Path(explicit)
        if not path.is_file():
            raise SticksError(f"cell file {path} does not exist")
    else:
        path = Path(cdl_path).parent.parent / "cells" / (Path(cdl_path).stem + ".json")
        if not path.is_file():
            return []
    try:
        return list(json.loads(path.read_text()).get("labels", []))
    except ValueError as error:
        raise SticksError(f"cell file {path} is not valid JSON: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ilex.sticks", description="Plan a cell as sticks.")
    parser.add_argument("cdl", help="CDL netlist of the cell")
    parser.add_argument("--out", required=True, help="sticks JSON to write")
    parser.add_argument("--text", help="review print to write")
    parser.add_argument("--rules", default="build/kit/rules.json")
    parser.add_argument("--frame", default="build/kit/frame.json")
    parser.add_argument("--cell-json", help="cell JSON with the labels (default: build/cells/CELL.json)")
    args = parser.parse_args(argv)
    try:
        rules = read_rules(args.rules)
        frame = read_frame(args.frame)
        grid = Grid(rules, frame)
        subckt = cdl.read(args.cdl)
        labels = cell_labels(args.cdl, args.cell_json)
        sticks = build(subckt, grid, labels)
    except (cdl.CdlError, InputError, SticksError, RouteError) as error:
        print(f"ilex.sticks: error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(sticks, indent=1) + "\n")
    review = text(sticks, grid.rules["Gat_a"])
    if args.text:
        Path(args.text).parent.mkdir(parents=True, exist_ok=True)
        Path(args.text).write_text(review)
    print(review, end="")
    print(f"ilex.sticks: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
